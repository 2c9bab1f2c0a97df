Lewskim model fit: the skimmer's mirror, switch and droop terms at both ends of each range
* SKB is held at 0.5 V, X_k's level in the cell.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/skimmer_fixture.spice

.param t_1 = {tsub_lo}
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

VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VDDL VDDL 0 {vdd}
VDDSK VDDSK 0 {vdd}
VSKB SKB 0 0.5

* windows and calibration of the four sub-frames; PRESET falls tnov before the first memorize
Rs1 scal 0 1
Rs2 sphi1 0 1
Rs3 sphi2 0 1
Rs4 sskim 0 1
Rs5 sical 0 1
Bcal acal 0 V = min(vdd, v(scal))
Bphi1 aphi1 0 V = min(vdd, v(sphi1))
Bphi2 aphi2 0 V = min(vdd, v(sphi2))
Bskim askim 0 V = min(vdd, v(sskim))
Vpre apre 0 PWL(0 {vdd} {t_1-tnov-tr} {vdd} {t_1-tnov} 0)
Vrng arng 0 PWL(0 0 {t_3-tres/2} 0 {t_3-tres/2+tr} {vdd})
X1 scal sphi1 sphi2 sskim sical subframe t0={t_1} hi=0 ib={i_1}
X2 scal sphi1 sphi2 sskim sical subframe t0={t_2} hi=0 ib={i_2}
X3 scal sphi1 sphi2 sskim sical subframe t0={t_3} hi=1 ib={i_3}
X4 scal sphi1 sphi2 sskim sical subframe t0={t_4} hi=1 ib={i_4}
XD acal aphi1 aphi2 askim apre arng sical SKB VDDSK VDD VDDB VDDL dut

.tran 20n {tstop} 0 100n
.control
save i(vddsk) v(xd.ical) p_t1 p_t2 p_t3 p_t4 p_i1 p_i2 p_i3 p_i4 p_tmem_lo p_tmem_hi p_tfine_lo p_tfine_hi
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
  meas tran vical avg v(xd.ical) from=$&a to=$&b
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
