skimmer_error -- bias and skimmer: memorized-current error of the first sub-frame after a preset frame, 50 nA and 1 uA
* SKB is held at 0.5 V, X_k's level in the cell.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice

.param ib_lo = 50n ib_hi = 1u
.param t_lb = 1u
.param t_ls = {t_lb + 4*tsub_lo}
.param t_hb = {t_ls + tsub_lo}
.param t_hs = {t_hb + 4*tsub_hi}
.param tstop = {t_hs + tsub_hi}
Vp_tls p_tls 0 {t_ls}
Vp_ths p_ths 0 {t_hs}
Vp_iblo p_iblo 0 {ib_lo}
Vp_ibhi p_ibhi 0 {ib_hi}

Xlb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_lb} hi=0 sk=0 integ=0
Xls s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_ls} hi=0 det=0
Xhb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hb} hi=1 sk=0 integ=0
Xhs s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_hs} hi=1 det=0

* calibration source, ten times the current to be memorized while CAL is high, with the
* cell's 0.2 pF on ICAL; 1 V on ical_level is 1 uA
Vical_level ical_level 0 PWL(0 {10e6*ib_lo} {t_hb} {10e6*ib_lo} {t_hb+tr} {10e6*ib_hi})
Bical 0 ICAL I = 1e-6 * v(ical_level) * v(lCAL) / vdd
Cical ICAL 0 0.2p

VDD VDD 0 {vdd}
VDDSK VDDSK 0 {vdd}
VDDL VDDL 0 {vdd}
VSKB SKB 0 0.5
Iref 0 IBIAS 1u
XB IBIAS VBP VCP VCN VCS VCM VPRE VDD 0 bias
XBC lCAL 0 0 VDDL VDDL CAL sky130_fd_sc_hd__buf_2
XB1 lPHI1 0 0 VDDL VDDL PHI1 sky130_fd_sc_hd__buf_2
XB2 lPHI2 0 0 VDDL VDDL PHI2 sky130_fd_sc_hd__buf_2
XBS lSKIM 0 0 VDDL VDDL SKIM sky130_fd_sc_hd__buf_2
XBP lPRESET 0 0 VDDL VDDL PRESET sky130_fd_sc_hd__buf_2
XBR lRANGE 0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2
XS ICAL SKB CAL PHI1 PHI2 SKIM PRESET RANGE VCS VPRE VDDSK VDD 0 skimmer

.tran 20n {tstop} 0 100n
.control
save i(vddsk) p_tls p_ths p_iblo p_ibhi p_tskimend_lo p_tskimend_hi
run

let ib_lo = v(p_iblo)[0]
let ib_hi = v(p_ibhi)[0]
let end_lo = v(p_tls)[0] + v(p_tskimend_lo)[0]
let end_hi = v(p_ths)[0] + v(p_tskimend_hi)[0]
let start_lo = end_lo - 0.5u
let start_hi = end_hi - 0.5u
meas tran iskim_lo avg i(vddsk) from=$&start_lo to=$&end_lo
meas tran iskim_hi avg i(vddsk) from=$&start_hi to=$&end_hi
let error_lo = 100*(-iskim_lo - ib_lo)/ib_lo
let error_hi = 100*(-iskim_hi - ib_hi)/ib_hi
let worst = error_lo
if abs(error_hi) gt abs(error_lo)
  let worst = error_hi
end
echo "mem_error_pct_50n = $&error_lo"
echo "mem_error_pct_1u = $&error_hi"
echo "mem_error_worst_pct = $&worst"
.endc
.end
