Lewskim model fit: the skimmer's memorized current at both ends of each range
* Bias and skimmer alone, SKB held at 0.5 V (X_k's level). A preset sub-frame, then memorize
* 100 and 50 nA in the low range and 1 and 0.5 uA in the high range, each from the state the
* last one left. Per sub-frame, from the skimmer's supply current:
*   mirror   memory current at the end of memorize against ICAL/10
*   switch   start of skim (2 to 3 us after SKIM closes) against the end of memorize
*   droop    slope from the start of skim to the end of integration
*   ical     ICAL's voltage at the end of memorize, the compliance the calibration source needs
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice

.param t_p = 1u
.param t_1 = {t_p + tsub_lo}
.param t_2 = {t_1 + tsub_lo}
.param t_3 = {t_2 + tsub_lo}
.param t_4 = {t_3 + tsub_hi}
.param tstop = {t_4 + tsub_hi}
.param i_1 = 100n i_2 = 50n i_3 = 1u i_4 = 0.5u
Vp_t1 p_t1 0 {t_1}
Vp_t2 p_t2 0 {t_2}
Vp_t3 p_t3 0 {t_3}
Vp_t4 p_t4 0 {t_4}
Vp_i1 p_i1 0 {i_1}
Vp_i2 p_i2 0 {i_2}
Vp_i3 p_i3 0 {i_3}
Vp_i4 p_i4 0 {i_4}
Vp_tfine_lo p_tfine_lo 0 {tfine_lo}
Vp_tfine_hi p_tfine_hi 0 {tfine_hi}
Vp_thold_lo p_thold_lo 0 {thold_lo}
Vp_thold_hi p_thold_hi 0 {thold_hi}

Xp s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_p} hi=0 det=0 sk=0 integ=0
X1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_1} hi=0 det=0
X2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_2} hi=0 det=0
X3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_3} hi=1 det=0
X4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_4} hi=1 det=0

* calibration source: ten times the current to be memorized while CAL is high, through the
* cell's 0.2 pF on ICAL; 1 V on ical_level is 1 uA
Vical_level ical_level 0 PWL(0 {10e6*i_1} {t_2-tr} {10e6*i_1} {t_2} {10e6*i_2} {t_3-tr} {10e6*i_2}
+ {t_3} {10e6*i_3} {t_4-tr} {10e6*i_3} {t_4} {10e6*i_4})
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
.options reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear
.control
save i(vddsk) v(ical) p_t1 p_t2 p_t3 p_t4 p_i1 p_i2 p_i3 p_i4 p_tmem_lo p_tmem_hi p_tfine_lo p_tfine_hi
+ p_thold_lo p_thold_hi p_tskimend_lo p_tskimend_hi p_tintend_lo p_tintend_hi
run
let n = 1
while n <= 4
  if n <= 2
    let tm = v(p_tmem_lo)[0]
    let tc = tm + v(p_tfine_lo)[0] + v(p_thold_lo)[0]
    let te = v(p_tskimend_lo)[0]
    let tg = v(p_tintend_lo)[0]
  else
    let tm = v(p_tmem_hi)[0]
    let tc = tm + v(p_tfine_hi)[0] + v(p_thold_hi)[0]
    let te = v(p_tskimend_hi)[0]
    let tg = v(p_tintend_hi)[0]
  end
  let t0 = v(p_t$&n)[0]
  let iref = v(p_i$&n)[0]
  let a = t0 + tm - 1u
  let b = t0 + tm
  meas tran imem avg i(vddsk) from=$&a to=$&b
  meas tran vical avg v(ical) from=$&a to=$&b
  let a = t0 + tc + 2u
  let b = t0 + tc + 3u
  meas tran istart avg i(vddsk) from=$&a to=$&b
  let a = t0 + te - 0.5u
  let b = t0 + te
  meas tran iend avg i(vddsk) from=$&a to=$&b
  let a = t0 + tg - 0.5u
  let b = t0 + tg
  meas tran iint avg i(vddsk) from=$&a to=$&b
  let mirror = -imem/iref - 1
  let switch = istart/imem - 1
  let droop = (istart - iint)/(tg - tc - 2.75u)
  let skim = -iend/iref - 1
  echo "fit_current_$&n = $&iref"
  echo "fit_mirror_$&n = $&mirror"
  echo "fit_switch_$&n = $&switch"
  echo "fit_droop_$&n = $&droop"
  echo "fit_skim_$&n = $&skim"
  echo "fit_ical_v_$&n = $&vical"
  let n = n + 1
end
.endc
.end
