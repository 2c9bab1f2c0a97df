Lewskim inj bench: injection efficiency at 50 nA, skimmer off, detector common through 1 kohm
* The whole cell integrating for real: skimmer off (sk=0), detector 0 selected and its drain
* steered to INT for the 12 us window, once at 47.5 nA and once at 52.5 nA (50 nA +- 5 %),
* in the high range (8.8 pF: 50 nA unskimmed would overrun the 0.88 pF). A third sub-frame
* repeats 47.5 nA and adds an ideal 5 nA straight into INT, gated by the same STEER window:
* the same 5 nA step with no loss, and every fixed charge (switch edges) the same in all three.
*   inj_eff = (swing(52.5 nA) - swing(47.5 nA)) / (swing(47.5 nA + 5 nA ideal) - swing(47.5 nA)).
* It includes the loss while INT ramps: MI's drain follows INT and the OTA's finite speed
* leaves D_k off its bias, so the detector's shunt takes part of the signal.
* The same is run in the low range at 40 nA +- 5 % (its full signal), printed apart.
* Prints: inj_eff_pct (50 nA, high range); inj_eff_low40_pct (40 nA, low range).
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param ih = 50n il = 40n
.param t1 = 1u
.param t2 = {t1 + tsub_hi}
.param t3 = {t2 + tsub_hi}
.param t4 = {t3 + tsub_hi}
.param t5 = {t4 + tsub_lo}
.param t6 = {t5 + tsub_lo}
.param tstop = {t6 + tsub_lo + 1u}
Vp_t1 p_t1 0 {t1}
Vp_t4 p_t4 0 {t4}
* detector 0: 47.5, 52.5, 47.5 nA (high range), then 38, 42, 38 nA (low range)
Vph0 ph0 0 PWL(0 {0.95*ih*1e6} {t2} {0.95*ih*1e6} {t2+tr} {1.05*ih*1e6} {t3} {1.05*ih*1e6} {t3+tr} {0.95*ih*1e6}
+ {t4} {0.95*ih*1e6} {t4+tr} {0.95*il*1e6} {t5} {0.95*il*1e6} {t5+tr} {1.05*il*1e6} {t6} {1.05*il*1e6} {t6+tr} {0.95*il*1e6})
Vph1 ph1 0 {ih*1e6}
Vph2 ph2 0 {ih*1e6}
Vph3 ph3 0 {ih*1e6}
* reference: an ideal 10 % step into INT during STEER of the third sub-frames (1 V = 1 uA)
Vref_i refi 0 PWL(0 0 {t3} 0 {t3+tr} {0.1*ih*1e6} {t4} {0.1*ih*1e6} {t4+tr} 0 {t6} 0 {t6+tr} {0.1*il*1e6})
Bref_i xcell.int 0 I = 1e-6 * v(refi) * v(STEER) / vdd
Xh1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t1} hi=1 det=0 sk=0
Xh2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t2} hi=1 det=0 sk=0
Xh3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t3} hi=1 det=0 sk=0
Xl1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t4} hi=0 det=0 sk=0
Xl2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t5} hi=0 det=0 sk=0
Xl3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t6} hi=0 det=0 sk=0

.tran 20n {tstop}
.control
save v(xcell.int) p_t1 p_t4 p_tsub_lo p_tsub_hi p_tskimend_lo p_tskimend_hi p_trso p_tint
run
let sw = vector(6)
let k = 0
while k < 6
  if k < 3
    let ts = v(p_t1)[0] + k*v(p_tsub_hi)[0]
    let ta = ts + v(p_tskimend_hi)[0] + v(p_trso)[0]
  else
    let ts = v(p_t4)[0] + (k - 3)*v(p_tsub_lo)[0]
    let ta = ts + v(p_tskimend_lo)[0] + v(p_trso)[0]
  end
  let tb = ta + v(p_tint)[0] + 1u
  meas tran va find v(xcell.int) at=$&ta
  meas tran vb find v(xcell.int) at=$&tb
  let sw[k] = va - vb
  let k = k + 1
end
let effh = 100*(sw[1] - sw[0])/(sw[2] - sw[0])
let effl = 100*(sw[4] - sw[3])/(sw[5] - sw[3])
echo "inj_eff_pct = $&effh"
echo "inj_eff_low40_pct = $&effl"
let s1 = sw[1]
let s2 = sw[4]
echo "swing_high_v = $&s1"
echo "swing_low_v = $&s2"
.endc
.end
