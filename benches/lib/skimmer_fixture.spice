* One sub-frame's control windows (currents into 1 ohm sums) and its calibration current
.subckt subframe scal sphi1 sphi2 sskim sical params: t0=1u hi=0 ib=50n
.param tm = {hi ? tmem_hi : tmem_lo}
.param tf = {hi ? tfine_hi : tfine_lo}
.param th = {hi ? thold_hi : thold_lo}
.param ts = {hi ? tskim_hi : tskim_lo}
.param ta = {t0+tm}
.param tb = {ta+tf}
.param tc = {tb+th}
.param td = {tc+tmbb}
.param te = {tc+ts}
.param tk = {te+trso+tint+tsamp+tskoff}
Ical 0 scal PWL(0 0 {t0} 0 {t0+tr} {vdd} {td} {vdd} {td+tr} 0)
Iphi1 0 sphi1 PWL(0 0 {t0} 0 {t0+tr} {vdd} {ta} {vdd} {ta+tr} 0)
Iphi2 0 sphi2 PWL(0 0 {t0} 0 {t0+tr} {vdd} {tb} {vdd} {tb+tr} 0)
Iskim 0 sskim PWL(0 0 {tc} 0 {tc+tr} {vdd} {tk} {vdd} {tk+tr} 0)
* 1 V on sical is 1 uA of ICAL
Iical 0 sical PWL(0 0 {t0} 0 {t0+tr} {10e6*ib} {td} {10e6*ib} {td+tr} 0)
.ends subframe

* one bias and skimmer pair with its buffers
.subckt dut acal aphi1 aphi2 askim apre arng sical SKB VDDSK VDD VDDB VDDL
Iref 0 IBIAS 1u
XB IBIAS VBP VCP VCN VCS VCM VPRE VDDB 0 bias
* VCM has no load here
Rvcm VCM 0 1G
Bical 0 ICAL I = 1e-6*v(sical)
XBC acal 0 0 VDDL VDDL CAL sky130_fd_sc_hd__buf_2
XB1 aphi1 0 0 VDDL VDDL PHI1 sky130_fd_sc_hd__buf_2
XB2 aphi2 0 0 VDDL VDDL PHI2 sky130_fd_sc_hd__buf_2
XBS askim 0 0 VDDL VDDL SKIM sky130_fd_sc_hd__buf_2
XBP apre 0 0 VDDL VDDL PRESET sky130_fd_sc_hd__buf_2
XBR arng 0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2
X1 ICAL SKB CAL PHI1 PHI2 SKIM PRESET RANGE VCS VPRE VDDSK VDD 0 skimmer
.ends dut
