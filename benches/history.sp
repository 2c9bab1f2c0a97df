Lewskim history bench: range history on INT (second review, case 1)
* Skimmer off (sk=0): the case concerns only the integrator's 7.92 pF plate. Detector 0
* carries 40 nA, the low range's full signal (0.545 V at INT). Sub-frames: low, low (the
* steady reading), high (RANGE high: the plate is held at VSS), low (the first integration
* after a high-to-low RANGE change). Without its precharge the plate would start that last
* integration at VSS, swing about 0.5 V below it, and the range switch would conduct.
* range_change_mv = INT's swing after the change less the steady low-range swing, in mV.
* Prints: range_change_mv; swing_steady_v; plate_min_v (the plate's lowest level during the
* integration after the change: above VSS when the precharge works).
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param isig = 40n
.param t1 = 1u
.param t2 = {t1 + tsub_lo}
.param t3 = {t2 + tsub_lo}
.param t4 = {t3 + tsub_hi}
.param tstop = {t4 + tsub_lo + 1u}
Vp_t2 p_t2 0 {t2}
Vp_t4 p_t4 0 {t4}
Vph0 ph0 0 {isig*1e6}
Vph1 ph1 0 {isig*1e6}
Vph2 ph2 0 {isig*1e6}
Vph3 ph3 0 {isig*1e6}
X1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t1} hi=0 det=0 sk=0
X2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t2} hi=0 det=0 sk=0
X3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t3} hi=1 det=0 sk=0
X4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t4} hi=0 det=0 sk=0

.tran {tstep} {tstop} 0 {tmax}
.control
save v(xcell.int) v(xcell.xint.pl) p_t2 p_t4 p_tskimend_lo p_trso p_tint p_tread_int
run
let tis = v(p_tskimend_lo)[0] + v(p_trso)[0]
let a2 = v(p_t2)[0] + tis
let b2 = a2 + v(p_tint)[0] + v(p_tread_int)[0]
let a4 = v(p_t4)[0] + tis
let b4 = a4 + v(p_tint)[0] + v(p_tread_int)[0]
meas tran ia2 find v(xcell.int) at=$&a2
meas tran ib2 find v(xcell.int) at=$&b2
meas tran ia4 find v(xcell.int) at=$&a4
meas tran ib4 find v(xcell.int) at=$&b4
let sw2 = ia2 - ib2
let sw4 = ia4 - ib4
let rc = 1e3*(sw4 - sw2)
echo "range_change_mv = $&rc"
echo "swing_steady_v = $&sw2"
meas tran plmin min v(xcell.xint.pl) from=$&a4 to=$&b4
echo "plate_min_v = $&plmin"
.endc
.end
