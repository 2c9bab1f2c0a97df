skimmer_fine -- time constant of the fine phase, both ranges, lowest and highest background
* Two bias and skimmer pairs on the same controls. At PHI1's fall a charge of +q goes into
* MEMG of copy 1 and -q into MEMG of copy 2, and half their MEMG difference is the error that
* the fine loop (PHI2 and CAL closed) has to pull back. Everything else the two copies share,
* PHI1's own charge included, drops out of the difference.
.include $ROOT/benches/lib/timing.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lib/skimmer_fixture.spice

* each fine phase is held open for tobs, far past the sequencer's
.param tobs_lo = 400u tobs_hi = 100u
.param tgap = 1u
.param qpert = 2f
.param tinj = 0.2u tpw = 0.1u
.param tpre = 20u

* case starts and PHI1 falls
.param t1 = {tpre}
.param ta1 = {t1 + tmem_lo}
.param t2 = {ta1 + tobs_lo + tgap}
.param ta2 = {t2 + tmem_lo}
.param t3 = {ta2 + tobs_lo + tgap}
.param ta3 = {t3 + tmem_hi}
.param t4 = {ta3 + tobs_hi + tgap}
.param ta4 = {t4 + tmem_hi}
.param tstop = {ta4 + tobs_hi}

VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VDDL VDDL 0 {vdd}
VSK1 VDDSK1 0 {vdd}
VSK2 VDDSK2 0 {vdd}
VSKB1 SKB1 0 0.5
VSKB2 SKB2 0 0.5

* controls; CAL stays closed from the first memorize on, so SKO always has its sink
Vpre apre 0 PWL(0 {vdd} {t1-tnov-tr} {vdd} {t1-tnov} 0)
Vcal acal 0 PWL(0 0 {t1} 0 {t1+tr} {vdd})
Vskim askim 0 0
Vrng arng 0 PWL(0 0 {t3-tgap/2} 0 {t3-tgap/2+tr} {vdd})
Vphi1 aphi1 0 PWL(0 0 {t1} 0 {t1+tr} {vdd} {ta1} {vdd} {ta1+tr} 0
+ {t2} 0 {t2+tr} {vdd} {ta2} {vdd} {ta2+tr} 0
+ {t3} 0 {t3+tr} {vdd} {ta3} {vdd} {ta3+tr} 0
+ {t4} 0 {t4+tr} {vdd} {ta4} {vdd} {ta4+tr} 0)
Vphi2 aphi2 0 PWL(0 0 {t1} 0 {t1+tr} {vdd} {ta1+tobs_lo} {vdd} {ta1+tobs_lo+tr} 0
+ {t2} 0 {t2+tr} {vdd} {ta2+tobs_lo} {vdd} {ta2+tobs_lo+tr} 0
+ {t3} 0 {t3+tr} {vdd} {ta3+tobs_hi} {vdd} {ta3+tobs_hi+tr} 0
+ {t4} 0 {t4+tr} {vdd} {ta4+tobs_hi} {vdd} {ta4+tobs_hi+tr} 0)
* 1 V on sical is 1 uA of ICAL
Vical sical 0 PWL(0 0 {t1-tgap} 0 {t1-tgap+tr} 1
+ {t2-tgap} 1 {t2-tgap+tr} 0.5 {t3-tgap} 0.5 {t3-tgap+tr} 10 {t4-tgap} 10 {t4-tgap+tr} 5)

* the known charge at PHI1's fall, once the switch is open
.param ipert = {qpert/tpw}
.param tq1 = {ta1+tinj} tq2 = {ta2+tinj} tq3 = {ta3+tinj} tq4 = {ta4+tinj}
Ipert1 0 xd1.x1.memg PWL(0 0 {tq1} 0 {tq1+1n} {ipert} {tq1+tpw} {ipert} {tq1+tpw+1n} 0
+ {tq2} 0 {tq2+1n} {ipert} {tq2+tpw} {ipert} {tq2+tpw+1n} 0
+ {tq3} 0 {tq3+1n} {ipert} {tq3+tpw} {ipert} {tq3+tpw+1n} 0
+ {tq4} 0 {tq4+1n} {ipert} {tq4+tpw} {ipert} {tq4+tpw+1n} 0)
Ipert2 xd2.x1.memg 0 PWL(0 0 {tq1} 0 {tq1+1n} {ipert} {tq1+tpw} {ipert} {tq1+tpw+1n} 0
+ {tq2} 0 {tq2+1n} {ipert} {tq2+tpw} {ipert} {tq2+tpw+1n} 0
+ {tq3} 0 {tq3+1n} {ipert} {tq3+tpw} {ipert} {tq3+tpw+1n} 0
+ {tq4} 0 {tq4+1n} {ipert} {tq4+tpw} {ipert} {tq4+tpw+1n} 0)

XD1 acal aphi1 aphi2 askim apre arng sical SKB1 VDDSK1 VDD VDDB VDDL dut
XD2 acal aphi1 aphi2 askim apre arng sical SKB2 VDDSK2 VDD VDDB VDDL dut

* times as node voltages, for the control block
Vta1 n_ta1 0 {ta1}
Vta2 n_ta2 0 {ta2}
Vta3 n_ta3 0 {ta3}
Vta4 n_ta4 0 {ta4}
Vq n_q 0 {qpert}
Vtread n_tread 0 {tinj+tpw+20n}
Vtobs_lo n_tobs_lo 0 {tobs_lo}
Vtobs_hi n_tobs_hi 0 {tobs_hi}
Vtf_lo n_tf_lo 0 {tfine_lo}
Vtf_hi n_tf_hi 0 {tfine_hi}
Bd d 0 V = (v(xd1.x1.memg) - v(xd2.x1.memg))/2

.tran 20n {tstop} 0 100n
.options gmin=1e-14 reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-17 method=gear
.control
save d
save n_ta1 n_ta2 n_ta3 n_ta4 n_q n_tread n_tobs_lo n_tobs_hi n_tf_lo n_tf_hi
run
let q = v(n_q)[0]
let tin = v(n_tread)[0]

set names = ( lo_100n lo_50n hi_1u hi_500n )
let k = 1
foreach n $names
  let ta = v(n_ta$&k)[0]
  if k gt 2.5
    let tobs = v(n_tobs_hi)[0]
    let tf = v(n_tf_hi)[0]
  else
    let tobs = v(n_tobs_lo)[0]
    let tf = v(n_tf_lo)[0]
  end
  let t0 = ta + tin
  let tend = ta + tobs - 0.1e-6
  let tfe = ta + tf
  meas tran kick_v find v(d) at=$&t0
  meas tran fine_v find v(d) at=$&tfe
  meas tran end_v find v(d) at=$&tend

  * tau is the time to 1/e of the error; fine_e2 is the fine phase that leaves e^-2 of it
  let d1 = kick_v*exp(-1)
  let d2 = kick_v*exp(-2)
  meas tran t_e1 when v(d)=$&d1 fall=1 from=$&t0
  meas tran t_e2 when v(d)=$&d2 fall=1 from=$&t0
  let tau1 = 1e6*(t_e1 - t0)
  let te2 = 1e6*(t_e2 - ta)
  let left = 100*fine_v/kick_v
  let leftend = 100*end_v/kick_v
  let cmemg = 1e12*q/kick_v
  echo "fine_tau_us_$n = $&tau1"
  echo "fine_e2_us_$n = $&te2"
  echo "fine_left_pct_$n = $&left"
  echo "fine_left_end_pct_$n = $&leftend"
  echo "memg_cap_pf_$n = $&cmemg"
  let k = k + 1
end
.endc
.end
