skimmer_error -- bias and skimmer: the first sub-frame after a preset frame, both ranges
.include $ROOT/benches/lib/timing.spice

* preset, low 50 nA, preset, high 1 uA
.param t_lo = {4*tsub_lo}
.param t_pre_hi = {t_lo + tsub_lo}
.param t_hi = {t_pre_hi + 4*tsub_hi}
.param tstop = {t_hi + tsub_hi}
Vp_tlo p_tlo 0 {t_lo}
Vp_thi p_thi 0 {t_hi}

* ends of the windows inside a sub-frame
.param tphi1_lo = {tmem_lo} tphi2_lo = {tmem_lo + tfine_lo} tskim_on_lo = {tmem_lo + tfine_lo + thold_lo}
.param tphi1_hi = {tmem_hi} tphi2_hi = {tmem_hi + tfine_hi} tskim_on_hi = {tmem_hi + tfine_hi + thold_hi}
.param tcal_lo = {tskim_on_lo + tmbb} tskim_off_lo = {tskimend_lo + trso + tint + tsamp + tskoff}
.param tcal_hi = {tskim_on_hi + tmbb} tskim_off_hi = {tskimend_hi + trso + tint + tsamp + tskoff}

* logic levels
Vcal lcal 0 PWL(0 0 {t_lo} 0 {t_lo+tr} {vdd} {t_lo+tcal_lo} {vdd} {t_lo+tcal_lo+tr} 0
+ {t_hi} 0 {t_hi+tr} {vdd} {t_hi+tcal_hi} {vdd} {t_hi+tcal_hi+tr} 0)
Vphi1 lphi1 0 PWL(0 0 {t_lo} 0 {t_lo+tr} {vdd} {t_lo+tphi1_lo} {vdd} {t_lo+tphi1_lo+tr} 0
+ {t_hi} 0 {t_hi+tr} {vdd} {t_hi+tphi1_hi} {vdd} {t_hi+tphi1_hi+tr} 0)
Vphi2 lphi2 0 PWL(0 0 {t_lo} 0 {t_lo+tr} {vdd} {t_lo+tphi2_lo} {vdd} {t_lo+tphi2_lo+tr} 0
+ {t_hi} 0 {t_hi+tr} {vdd} {t_hi+tphi2_hi} {vdd} {t_hi+tphi2_hi+tr} 0)
Vskim lskim 0 PWL(0 0 {t_lo+tskim_on_lo} 0 {t_lo+tskim_on_lo+tr} {vdd} {t_lo+tskim_off_lo} {vdd}
+ {t_lo+tskim_off_lo+tr} 0 {t_hi+tskim_on_hi} 0 {t_hi+tskim_on_hi+tr} {vdd} {t_hi+tskim_off_hi} {vdd}
+ {t_hi+tskim_off_hi+tr} 0)
Vpre lpre 0 PWL(0 {vdd} {t_lo-tnov-tr} {vdd} {t_lo-tnov} 0 {t_pre_hi-tnov} 0 {t_pre_hi-tnov+tr} {vdd}
+ {t_hi-tnov-tr} {vdd} {t_hi-tnov} 0)
Vrng lrng 0 PWL(0 0 {t_pre_hi} 0 {t_pre_hi+tr} {vdd})

* calibration source, ten times the current to be memorized, with the cell's 0.2 pF on ICAL
Iical 0 ICAL PWL(0 0 {t_lo} 0 {t_lo+tr} 500n {t_lo+tcal_lo} 500n {t_lo+tcal_lo+tr} 0
+ {t_hi} 0 {t_hi+tr} 10u {t_hi+tcal_hi} 10u {t_hi+tcal_hi+tr} 0)
Cical ICAL 0 0.2p

VDD VDD 0 {vdd}
VDDSK VDDSK 0 {vdd}
VDDL VDDL 0 {vdd}
VSKB SKB 0 0.5
Iref 0 IBIAS 1u
XB IBIAS VBP VCP VCN VCS VCM VPRE VDD 0 bias
XBC lcal 0 0 VDDL VDDL CAL sky130_fd_sc_hd__buf_2
XB1 lphi1 0 0 VDDL VDDL PHI1 sky130_fd_sc_hd__buf_2
XB2 lphi2 0 0 VDDL VDDL PHI2 sky130_fd_sc_hd__buf_2
XBS lskim 0 0 VDDL VDDL SKIM sky130_fd_sc_hd__buf_2
XBP lpre 0 0 VDDL VDDL PRESET sky130_fd_sc_hd__buf_2
XBR lrng 0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2
XS ICAL SKB CAL PHI1 PHI2 SKIM PRESET RANGE VCS VPRE VDDSK VDD 0 skimmer

.tran 20n {tstop} 0 100n
.options reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear
.control
save i(vddsk) p_tlo p_thi p_tskimend_lo p_tskimend_hi
run

* skimmed current over the last 0.5 us of skim, against ICAL / 10
let end_lo = v(p_tlo)[0] + v(p_tskimend_lo)[0]
let end_hi = v(p_thi)[0] + v(p_tskimend_hi)[0]
let start_lo = end_lo - 0.5u
let start_hi = end_hi - 0.5u
meas tran iskim_lo avg i(vddsk) from=$&start_lo to=$&end_lo
meas tran iskim_hi avg i(vddsk) from=$&start_hi to=$&end_hi
let error_lo = 100*(-iskim_lo - 50n)/50n
let error_hi = 100*(-iskim_hi - 1u)/1u
let worst = error_lo
if abs(error_hi) gt abs(error_lo)
  let worst = error_hi
end
echo "mem_error_pct_50n = $&error_lo"
echo "mem_error_pct_1u = $&error_hi"
echo "mem_error_worst_pct = $&worst"
.endc
.end
