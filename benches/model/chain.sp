Lewskim model fit: injection, integration, sample and follower on detector 0, both ranges
* Bias, OTA, SBDI, integrator, sample-and-hold and follower with the column load, the
* detectors on the common through 1 kohm. The skimmer is absent: while SKIM and SEL0 are high a
* current source returns into SKB the current that the calibration sampled in detector 0's
* background sub-frame, so a zero signal integrates nothing but the cell's own offsets.
* Each range: detectors 1 to 3 visited once, detector 0's background sub-frame, three
* sub-frames at zero, half and full signal, and one with the drain dumped and a known current
* into INT over the integration window, which gives INT's capacitance.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/common.spice

.param bg_lo = 100n bg_hi = 1u
.param half_lo = 22n half_hi = 220n
.param ik_lo = 22n ik_hi = 220n
.param t_v1 = 1u
.param t_v2 = {t_v1 + tsub_hi}
.param t_v3 = {t_v2 + tsub_hi}
.param t_lb = {t_v3 + tsub_hi}
.param t_l0 = {t_lb + tsub_lo}
.param t_l1 = {t_l0 + tsub_lo}
.param t_l2 = {t_l1 + tsub_lo}
.param t_lk = {t_l2 + tsub_lo}
.param t_hb = {t_lk + tsub_lo}
.param t_h0 = {t_hb + tsub_hi}
.param t_h1 = {t_h0 + tsub_hi}
.param t_h2 = {t_h1 + tsub_hi}
.param t_hk = {t_h2 + tsub_hi}
.param tstop = {t_hk + tsub_hi + tread_out + 1u}
Vp_t00 p_t00 0 {t_l0}
Vp_t01 p_t01 0 {t_l1}
Vp_t02 p_t02 0 {t_l2}
Vp_tk0 p_tk0 0 {t_lk}
Vp_t10 p_t10 0 {t_h0}
Vp_t11 p_t11 0 {t_h1}
Vp_t12 p_t12 0 {t_h2}
Vp_tk1 p_tk1 0 {t_hk}
Vp_half0 p_half0 0 {half_lo}
Vp_half1 p_half1 0 {half_hi}
Vp_ik0 p_ik0 0 {ik_lo}
Vp_ik1 p_ik1 0 {ik_hi}
Vp_bg0 p_bg0 0 {bg_lo}
Vp_bg1 p_bg1 0 {bg_hi}
Vp_vrst p_vrst 0 {vrst}

* detector 0: background, then zero, half and full signal, changed in the reset gaps
.param b0 = {bg_lo*1e6} b1 = {bg_hi*1e6} hl = {half_lo*1e6} hh = {half_hi*1e6}
Vph0 ph0 0 PWL(0 {b0} {t_l1-tr} {b0} {t_l1} {b0+hl} {t_l2-tr} {b0+hl} {t_l2} {b0+2*hl}
+ {t_lk-tr} {b0+2*hl} {t_lk} {b0} {t_hb-tr} {b0} {t_hb} {b1} {t_h1-tr} {b1} {t_h1} {b1+hh}
+ {t_h2-tr} {b1+hh} {t_h2} {b1+2*hh} {t_hk-tr} {b1+2*hh} {t_hk} {b1})
Vph1 ph1 0 0.075
Vph2 ph2 0 0.75
Vph3 ph3 0 0.1

VDD VDD 0 {vdd}
VRST VRST 0 {vrst}
VDUMP VDUMP 0 {vrst}
Iref 0 IBIAS {iref}
XBIAS IBIAS VBP VCP VCN VCS VCM VPRE VDD 0 bias
XOTA DETCOM INN OTAO VBP VCP VCN VDD 0 ota
XSBDI D0 D1 D2 D3 INN OTAO INT SKB VDUMP SEL0 SEL1 SEL2 SEL3 STEER VCM VDD 0 sbdi
XINT INT RANGE RST VRST VDD 0 integrator
XSH INT HOLD SH VDD 0 sample_hold
XSF HOLD OUT RSEL VDD 0 follower

* column load and control buffers as in every whole-cell bench, supplies settled
.param tpup = 0 vup = 1
.include $ROOT/benches/lib/cell_drive.spice

* skimmer stand-in (block bench only), 1 V = 1 uA, with the skimmer's 30 fF on SKB
.model calsw sw(vt={vdd/2} vh=0.05 ron=100 roff=1e13)
Hib0 ib0 0 Vdet0 1e6
Scal0 ib0 ibh0 cm0 0 calsw
Bcm0 cm0 0 V = v(lCALM) * v(lSEL0) / vdd
Cibh0 ibh0 0 1n
Bskim 0 SKB I = 1e-6 * v(ibh0) * v(lSKIM) / vdd * v(lSEL0) / vdd
Cskim SKB 0 30f

* the known current into INT over the dumped sub-frames' integration windows
Vkw kw 0 PWL(0 0 {t_lk+tskimend_lo+trso} 0 {t_lk+tskimend_lo+trso+tr} {ik_lo*1e6}
+ {t_lk+tintend_lo} {ik_lo*1e6} {t_lk+tintend_lo+tr} 0
+ {t_hk+tskimend_hi+trso} 0 {t_hk+tskimend_hi+trso+tr} {ik_hi*1e6}
+ {t_hk+tintend_hi} {ik_hi*1e6} {t_hk+tintend_hi+tr} 0)
Gk INT 0 kw 0 1e-6

* keeps the OTA's input defined before the first select (its gate only)
Rinn INN DETCOM 1e9

Xv1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_v1} hi=1 det=1 sk=0 integ=0
Xv2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_v2} hi=1 det=2 sk=0 integ=0
Xv3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_v3} hi=1 det=3 sk=0 integ=0
Xlb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_lb} hi=0 det=0 sk=0 integ=0 calm=1
Xl0 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_l0} hi=0 det=0
Xl1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_l1} hi=0 det=0
Xl2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_l2} hi=0 det=0
Xlk s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_lk} hi=0 det=0 integ=0
Xhb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_hb} hi=1 det=0 sk=0 integ=0 calm=1
Xh0 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_h0} hi=1 det=0
Xh1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_h1} hi=1 det=0
Xh2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_h2} hi=1 det=0
Xhk s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_hk} hi=1 det=0 integ=0

.tran {tstep} {tstop} 0 {tmax}
.control
save v(int) v(hold) v(out) p_t00 p_t01 p_t02 p_tk0 p_t10 p_t11 p_t12 p_tk1 p_half0 p_half1
+ p_ik0 p_ik1 p_bg0 p_bg1 p_vrst p_tskimend_lo p_tskimend_hi p_tintend_lo p_tintend_hi
+ p_tsub_lo p_tsub_hi p_trso p_tint p_tread_int p_tread_out
run
let x = v(p_vrst)[0]
echo "fit_vrst = $&x"
let r = 0
while r < 2
  if r = 0
    let te = v(p_tskimend_lo)[0]
    let tg = v(p_tintend_lo)[0]
    let ts = v(p_tsub_lo)[0]
  else
    let te = v(p_tskimend_hi)[0]
    let tg = v(p_tintend_hi)[0]
    let ts = v(p_tsub_hi)[0]
  end
  let x = v(p_bg$&r)[0]
  echo "fit_bg_$&r = $&x"
  let x = v(p_half$&r)[0]
  echo "fit_half_$&r = $&x"
  let n = 0
  while n < 3
    let t0 = v(p_t$&r$&n)[0]
    let a = t0 + tg + v(p_tread_int)[0]
    let c = t0 + ts + v(p_tread_out)[0]
    meas tran vi find v(int) at=$&a
    meas tran vh find v(hold) at=$&c
    meas tran vo find v(out) at=$&c
    echo "fit_int_$&r$&n = $&vi"
    echo "fit_hold_$&r$&n = $&vh"
    echo "fit_out_$&r$&n = $&vo"
    let n = n + 1
  end
  let t0 = v(p_tk$&r)[0]
  let a = t0 + te + v(p_trso)[0]
  let b = t0 + tg
  meas tran va find v(int) at=$&a
  meas tran vb find v(int) at=$&b
  let cint = v(p_ik$&r)[0] * v(p_tint)[0] / (va - vb)
  echo "fit_cint_$&r = $&cint"
  let r = r + 1
end
.endc
.end
