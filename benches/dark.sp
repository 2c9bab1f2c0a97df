Lewskim dark bench: zero signal after a background frame, both ranges
* Each range: a background frame, then a frame of four skimming sub-frames with no signal at
* backgrounds 50, 100, 65 and 85 nA (ten times that on the high range), the first of them the
* first memorize after calibration; then detector 0 once more with a known signal (the full
* signal, 40 nA or 0.4 uA). dark_residual_pct is INT's fall over the 12 us of each dark
* sub-frame as a share of that detector's Ibg, converted to current by the known signal's
* extra fall: 100 droop / ((droop_known - droop_dark0) / Isig) / Ibg.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg0 = 50n bg1 = 100n bg2 = 65n bg3 = 85n
.param sig_lo = 40n sig_hi = 0.4u
.param t_lb = 1u
.param t_ld = {t_lb + 4*tsub_lo}
.param t_hb = {t_ld + 5*tsub_lo}
.param t_hd = {t_hb + 4*tsub_hi}
.param tstop = {t_hd + 5*tsub_hi + 1u}
Vp_tld p_tld 0 {t_ld}
Vp_thd p_thd 0 {t_hd}
Vp_bg0 p_bg0 0 {bg0}
Vp_bg1 p_bg1 0 {bg1}
Vp_bg2 p_bg2 0 {bg2}
Vp_bg3 p_bg3 0 {bg3}
Vp_siglo p_siglo 0 {sig_lo}
Vp_sighi p_sighi 0 {sig_hi}

.param u0 = {bg0*1e6} u1 = {bg1*1e6} u2 = {bg2*1e6} u3 = {bg3*1e6}
.param kl = {t_ld + 4*tsub_lo} kh = {t_hd + 4*tsub_hi}
Vph0 ph0 0 PWL(0 {u0} {kl} {u0} {kl+tr} {u0+sig_lo*1e6} {t_hb} {u0+sig_lo*1e6} {t_hb+tr} {10*u0}
+ {kh} {10*u0} {kh+tr} {10*u0+sig_hi*1e6})
Vph1 ph1 0 PWL(0 {u1} {t_hb} {u1} {t_hb+tr} {10*u1})
Vph2 ph2 0 PWL(0 {u2} {t_hb} {u2} {t_hb+tr} {10*u2})
Vph3 ph3 0 PWL(0 {u3} {t_hb} {u3} {t_hb+tr} {10*u3})

Xlb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_lb} hi=0 sk=0 integ=0 calm=1
Xld s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_ld} hi=0
Xld4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_ld+4*tsub_lo} hi=0 det=0
Xhb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hb} hi=1 sk=0 integ=0 calm=1
Xhd s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hd} hi=1
Xhd4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_hd+4*tsub_hi} hi=1 det=0

.tran {tstep} {tstop} 0 {tmax}
.control
save v(xcell.int) p_tld p_thd p_tsub_lo p_tsub_hi p_tskimend_lo p_tskimend_hi p_trso p_tint p_tread_int
+ p_bg0 p_bg1 p_bg2 p_bg3 p_siglo p_sighi
run
let bgs = vector(4)
let bgs[0] = v(p_bg0)[0]
let bgs[1] = v(p_bg1)[0]
let bgs[2] = v(p_bg2)[0]
let bgs[3] = v(p_bg3)[0]
let r = 0
while r < 2
  if r = 0
    let t0 = v(p_tld)[0]
    let tsub = v(p_tsub_lo)[0]
    let tis = v(p_tskimend_lo)[0] + v(p_trso)[0]
    let isig = v(p_siglo)[0]
    let scale = 1
  else
    let t0 = v(p_thd)[0]
    let tsub = v(p_tsub_hi)[0]
    let tis = v(p_tskimend_hi)[0] + v(p_trso)[0]
    let isig = v(p_sighi)[0]
    let scale = 10
  end
  let drop = vector(5)
  let j = 0
  while j < 5
    let ta = t0 + j*tsub + tis
    let tb = ta + v(p_tint)[0] + v(p_tread_int)[0]
    meas tran va find v(xcell.int) at=$&ta
    meas tran vb find v(xcell.int) at=$&tb
    let drop[j] = va - vb
    let j = j + 1
  end
  let gain = (drop[4] - drop[0])/isig
  let j = 0
  while j < 4
    let res = 100*drop[j]/gain/(scale*bgs[j])
    echo "dark_residual_pct = $&res"
    let mv = 1e3*drop[j]
    echo "dark_droop_mv = $&mv"
    let j = j + 1
  end
  let gm = gain*1e-9*1e3
  echo "dark_gain_mv_per_na = $&gm"
  let r = r + 1
end
.endc
.end
