Lewskim recovery bench: a normal sub-frame after a faulty one
* Low range, backgrounds 75 nA, half-well signal (20 nA) on every detector. A background
* frame, then frames a, b, c, d. In frame c detector 0 memorizes with no calibration current
* (the skimmer then returns nothing and INT runs to the bottom), and detector 2's background
* has fallen 20 % below its calibration with no signal (over-skim: MC_2 is cut off and X_2
* rises). recovery_mv is OUT of each detector's next normal sub-frame (detectors 1 and 3
* right after, in frame c; detectors 0 and 2 in frame d) less its OUT in frame b.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg = 75n sig = 20n
.param t_b = 1u
.param t_fa = {t_b + 4*tsub_lo}
.param t_fb = {t_fa + 4*tsub_lo}
.param t_fc = {t_fb + 4*tsub_lo}
.param t_fd = {t_fc + 4*tsub_lo}
.param tstop = {t_fd + 4*tsub_lo + 6u}
Vp_tfb p_tfb 0 {t_fb}
Vp_tfc p_tfc 0 {t_fc}
Vp_tfd p_tfd 0 {t_fd}

.param u = {bg*1e6} s = {sig*1e6}
.param c2a = {t_fc + 2*tsub_lo} c2b = {t_fc + 3*tsub_lo}
Vph0 ph0 0 PWL(0 {u} {t_fa} {u} {t_fa+tr} {u+s})
Vph1 ph1 0 PWL(0 {u} {t_fa} {u} {t_fa+tr} {u+s})
Vph2 ph2 0 PWL(0 {u} {t_fa} {u} {t_fa+tr} {u+s} {c2a-tr} {u+s} {c2a} {0.8*u} {c2b-tr} {0.8*u} {c2b} {u+s})
Vph3 ph3 0 PWL(0 {u} {t_fa} {u} {t_fa+tr} {u+s})

* no calibration current for detector 0's sub-frame of frame c
Icalx 0 calx PWL(0 0 {t_fc} 0 {t_fc+tr} {vdd} {t_fc+tsub_lo-tr} {vdd} {t_fc+tsub_lo} 0)

Xb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_b} hi=0 sk=0 integ=0 calm=1
Xa s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_fa} hi=0
Xbb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_fb} hi=0
Xc s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_fc} hi=0
Xd s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_fd} hi=0

.tran {tstep} {tstop} 0 {tmax}
.control
save v(out) p_tfb p_tfc p_tfd p_tsub_lo p_tread_out
run
let tsub = v(p_tsub_lo)[0]
let tro = v(p_tread_out)[0]
* OUT while HOLD holds each sample, early in the next sub-frame
let ref = vector(4)
let k = 0
while k < 4
  let t = v(p_tfb)[0] + (k + 1)*tsub + tro
  meas tran o find v(out) at=$&t
  let ref[k] = o
  let k = k + 1
end
let tc = v(p_tfc)[0]
let td = v(p_tfd)[0]
let t1 = tc + 2*tsub + tro
let t3 = tc + 4*tsub + tro
let t0 = td + tsub + tro
let t2 = td + 3*tsub + tro
meas tran o1 find v(out) at=$&t1
meas tran o3 find v(out) at=$&t3
meas tran o0 find v(out) at=$&t0
meas tran o2 find v(out) at=$&t2
let r0 = 1e3*(o0 - ref[0])
let r1 = 1e3*(o1 - ref[1])
let r2 = 1e3*(o2 - ref[2])
let r3 = 1e3*(o3 - ref[3])
echo "recovery_mv = $&r1"
echo "recovery_mv = $&r0"
echo "recovery_mv = $&r3"
echo "recovery_mv = $&r2"
let tm = tc + tsub + tro
meas tran om find v(out) at=$&tm
let mm = 1e3*(om - ref[0])
echo "missing_cal_mv = $&mm"
.endc
.end
