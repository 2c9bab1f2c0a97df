skimmer_mismatch -- one sample of device mismatch in the skimmer and bias blocks
* The skimmer memory bench's sequence, cut to what mismatch needs: a preset frame, then low
* range 100 nA, 50 nA, 100 nA, 50 nA and high range 1 uA, 0.5 uA, SKB at 0.5 V. Each run is
* one sample; the seed is the .option seed line of the run's deck.
.include $ROOT/benches/lib/timing.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* mismatch on; this later .param wins over the MC_MM_SWITCH=0 that tools/blocksim writes
.param MC_MM_SWITCH=1

.param tpre = {4*tsub_lo}
.param t1 = {tpre}
.param t2 = {t1+tsub_lo}
.param t3 = {t2+tsub_lo}
.param t4 = {t3+tsub_lo}
.param t5 = {t4+tsub_lo}
.param t6 = {t5+tsub_hi}
.param tstop = {t6+tsub_hi}

.include $ROOT/benches/lib/skimmer_fixture.spice

VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VDDL VDDL 0 {vdd}
VSK1 VDDSK1 0 {vdd}
VSKB1 SKB1 0 0.5

Rs1 scal 0 1
Rs2 sphi1 0 1
Rs3 sphi2 0 1
Rs4 sskim 0 1
Rs5 sical 0 1
Bcal acal 0 V = min(vdd, v(scal))
Bphi1 aphi1 0 V = min(vdd, v(sphi1))
Bphi2 aphi2 0 V = min(vdd, v(sphi2))
Bskim askim 0 V = min(vdd, v(sskim))
Vpre apre 0 PWL(0 {vdd} {t1-tnov-tr} {vdd} {t1-tnov} 0)
Vrng arng 0 PWL(0 0 {t5-tres/2} 0 {t5-tres/2+tr} {vdd})

Xs1 scal sphi1 sphi2 sskim sical subframe t0={t1} hi=0 ib=100n
Xs2 scal sphi1 sphi2 sskim sical subframe t0={t2} hi=0 ib=50n
Xs3 scal sphi1 sphi2 sskim sical subframe t0={t3} hi=0 ib=100n
Xs4 scal sphi1 sphi2 sskim sical subframe t0={t4} hi=0 ib=50n
Xs5 scal sphi1 sphi2 sskim sical subframe t0={t5} hi=1 ib=1u
Xs6 scal sphi1 sphi2 sskim sical subframe t0={t6} hi=1 ib=0.5u

XD1 acal aphi1 aphi2 askim apre arng sical SKB1 VDDSK1 VDD VDDB VDDL dut

Vt3 n_t3 0 {t3}
Vt4 n_t4 0 {t4}
Vt5 n_t5 0 {t5}
Vt6 n_t6 0 {t6}

.tran 20n {tstop} 0 100n
* gmin 1e-14, as in the memory bench
.options gmin=1e-14 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear
.control
save i(vsk1) n_t3 n_t4 n_t5 n_t6 p_tskimend_lo p_tskimend_hi
run
set names = ( lo_100n lo_50n hi_1u hi_500n )
let ibs = vector(4)
let ibs[0] = 100e-9
let ibs[1] = 50e-9
let ibs[2] = 1e-6
let ibs[3] = 0.5e-6
let k = 0
foreach n $names
  let kk = k + 3
  let ib = ibs[k]
  if k gt 1.5
    let tsk = v(n_t$&kk)[0] + v(p_tskimend_hi)[0]
  else
    let tsk = v(n_t$&kk)[0] + v(p_tskimend_lo)[0]
  end
  let tsk0 = tsk - 0.5e-6
  meas tran isk avg i(vsk1) from=$&tsk0 to=$&tsk
  let e = 100*(-isk-ib)/ib
  echo "skim_error_pct_$n = $&e"
  let k = k + 1
end
.endc
.end
