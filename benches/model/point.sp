Lewskim model point: the whole cell, low range, half well, a steady sub-frame
* From power-up, a background frame at 100 nA on every detector, then skimming frames with a
* half-well signal of 22 nA on every detector from the first. INT is read tread_int after the
* drain is steered back in detector 0's sub-frame of the second skimming frame, and OUT
* tread_out into the sub-frame after it.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg = 100n sig = 22n
.param tpup = 2u
.param t_b = 5u
.param t_f = {t_b + 4*tsub_lo}
.param t_m = {t_f + 4*tsub_lo}
.param tstop = {t_m + tsub_lo + tread_out + 1u}
Vp_tm p_tm 0 {t_m}
Vp_bg p_bg 0 {bg}
Vp_sig p_sig 0 {sig}
Vph0 ph0 0 PWL(0 {bg*1e6} {t_f-tr} {bg*1e6} {t_f} {(bg+sig)*1e6})
Vph1 ph1 0 PWL(0 {bg*1e6} {t_f-tr} {bg*1e6} {t_f} {(bg+sig)*1e6})
Vph2 ph2 0 PWL(0 {bg*1e6} {t_f-tr} {bg*1e6} {t_f} {(bg+sig)*1e6})
Vph3 ph3 0 PWL(0 {bg*1e6} {t_f-tr} {bg*1e6} {t_f} {(bg+sig)*1e6})
Xb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_b} hi=0 sk=0 integ=0 calm=1
Xf1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_f} hi=0
Xm s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_m} hi=0 det=0

.tran {tstep} {tstop} 0 {tmax}
.control
save v(out) v(xcell.int) p_tm p_bg p_sig p_tintend_lo p_tsub_lo p_tread_int p_tread_out
run
let a = v(p_tm)[0] + v(p_tintend_lo)[0] + v(p_tread_int)[0]
let b = v(p_tm)[0] + v(p_tsub_lo)[0] + v(p_tread_out)[0]
meas tran vi find v(xcell.int) at=$&a
meas tran vo find v(out) at=$&b
let x = v(p_bg)[0]
echo "point_bg = $&x"
let x = v(p_sig)[0]
echo "point_sig = $&x"
echo "point_int = $&vi"
echo "point_out = $&vo"
.endc
.end
