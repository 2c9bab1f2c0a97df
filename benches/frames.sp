Lewskim frames bench: frame-to-frame output difference at half well over 8 frames (stretch)
* From power-up (supplies ramped from 0 over 2 us): a background frame, then 8 low-range
* frames of four sub-frames at 75 nA of background and half-well signal (20 nA) on every
* detector, the common fed through 1 kohm. OUT is read while HOLD holds each sample, tread_out
* into the next sub-frame. frame_diff_mv is the largest |OUT(frame n) - OUT(frame n-1)|
* over detectors and frames, the first frame after calibration included.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg = 75n sig = 20n
.param tpup = 2u
.param t_b = 5u
.param t_f = {t_b + 4*tsub_lo}
.param tstop = {t_f + 32*tsub_lo + 6u}
Vp_tf p_tf 0 {t_f}
Vph0 ph0 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Vph1 ph1 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Vph2 ph2 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Vph3 ph3 0 PWL(0 {bg*1e6} {t_f} {bg*1e6} {t_f+tr} {(bg+sig)*1e6})
Xb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_b} hi=0 sk=0 integ=0 calm=1
Xf1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+0*tsub_lo} hi=0
Xf2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+4*tsub_lo} hi=0
Xf3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+8*tsub_lo} hi=0
Xf4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+12*tsub_lo} hi=0
Xf5 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+16*tsub_lo} hi=0
Xf6 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+20*tsub_lo} hi=0
Xf7 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+24*tsub_lo} hi=0
Xf8 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f+28*tsub_lo} hi=0

.tran {tstep} {tstop} 0 {tmax}
.control
save v(out) p_tf p_tsub_lo p_tread_out
run
let t0 = v(p_tf)[0]
let tsub = v(p_tsub_lo)[0]
let y = vector(32)
let j = 0
while j < 32
  let tread = t0 + (j + 1)*tsub + v(p_tread_out)[0]
  meas tran o find v(out) at=$&tread
  let y[j] = o
  let j = j + 1
end
let worst = 0
let spread = 0
let k = 0
while k < 4
  let hi = y[k]
  let lo = y[k]
  let n = 1
  while n < 8
    let d = abs(y[4*n + k] - y[4*(n - 1) + k])
    if d gt worst
      let worst = d
    end
    if y[4*n + k] gt hi
      let hi = y[4*n + k]
    end
    if y[4*n + k] lt lo
      let lo = y[4*n + k]
    end
    let n = n + 1
  end
  if hi - lo gt spread
    let spread = hi - lo
  end
  let k = k + 1
end
let fd = 1e3*worst
let sp = 1e3*spread
echo "frame_diff_mv = $&fd"
echo "out_spread_mv = $&sp"
.endc
.end
