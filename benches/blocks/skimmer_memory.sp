* skimmer_memory -- unit bench of cells/skimmer.spice: memorize/fine/hold/skim over back-to-back sub-frames
* Skimmer alone: VDD = VDDSK = {vdd}; SKB held by an ideal 0.35 V source (stand-in for the detector node);
* VCS ideal at VDD - xcs; controls from PWL sources. One transient, sub-frames back to back so that each
* memorize starts from the previous one's state:
*   0 warm-up, low range, 50 nA (not reported)   1 low, 100 nA   2 low, 50 nA   3 high, 1 uA   4 high, 0.5 uA
* RANGE rises in the reset gap before sub-frame 3.
* Prints per case (suffix lo_100n, lo_50n, hi_1u, hi_500n):
*   skim_error_pct      100 (Iskim - Ibg)/Ibg, Iskim = -I(VDDSK) averaged over the last 0.5 us of skim
*   memo_error_pct      the same over the last 0.5 us of memorize (mirror and settling only)
*   sko_v, ical_v, sko_minus_ical_mv   V(SKO), V(ICAL) and 1000 (V(SKO)-V(ICAL)) at the end of memorize;
*                       ICAL is the top of the cascoded mirror input, so the mirror pair's own drain
*                       difference is mir_dd_mv = 1000 (V(MO)-V(X)); mco_vds_mv is the output cascode's VDS
*   vsg_mem_v, gmid_mem VSG and gm/ID of the 1x memory section at the end of memorize
*   vsd_mem_v, vsd_cas_memo_v          memory and cascode VSD at the end of memorize
*   memdrain_shift_uv, memg_shift_uv   memory drain and MEMG change from end of memorize to end of skim
* xcs = VDD - VCS; 0.9 V passes all five corners (window per corner in cells/skimmer.spice).
* Run: tools/blocksim benches/blocks/skimmer_memory.sp CORNER build/work/<name>/<run>

.param xcs=0.9
.param tr=10n
* phase durations (architecture's sequence table)
.param tmlo=60u tmhi=15u tfine=10u thold=0.5u tmbb=0.2u tslo=40u tshi=10u tintg=14u treset=0.5u
.param ib0=50n ib1=100n ib2=50n ib3=1u ib4=0.5u

* sub-frame k: ta = memorize start, tb = PHI1 falls, tc = PHI2 falls, td = SKIM rises,
* te = CAL falls and ICAL ends, tf = end of skim (measure), tg = SKIM falls (reset)
.param ta0=1u      tb0={ta0+tmlo} tc0={tb0+tfine} td0={tc0+thold} te0={td0+tmbb} tf0={td0+tslo} tg0={tf0+tintg}
.param ta1={tg0+treset} tb1={ta1+tmlo} tc1={tb1+tfine} td1={tc1+thold} te1={td1+tmbb} tf1={td1+tslo} tg1={tf1+tintg}
.param ta2={tg1+treset} tb2={ta2+tmlo} tc2={tb2+tfine} td2={tc2+thold} te2={td2+tmbb} tf2={td2+tslo} tg2={tf2+tintg}
.param ta3={tg2+treset} tb3={ta3+tmhi} tc3={tb3+tfine} td3={tc3+thold} te3={td3+tmbb} tf3={td3+tshi} tg3={tf3+tintg}
.param ta4={tg3+treset} tb4={ta4+tmhi} tc4={tb4+tfine} td4={tc4+thold} te4={td4+tmbb} tf4={td4+tshi} tg4={tf4+tintg}
.param tend={tg4+treset}
.param trng={tg2+treset/2}

VDD VDD 0 {vdd}
VDDSK VDDSK 0 {vdd}
VSKB SKB 0 0.35
VCS VCS 0 {vdd-xcs}

VRANGE RANGE 0 PWL(0 0 {trng} 0 {trng+tr} {vdd})
VCAL CAL 0 PWL(0 0
+ {ta0} 0 {ta0+tr} {vdd} {te0} {vdd} {te0+tr} 0
+ {ta1} 0 {ta1+tr} {vdd} {te1} {vdd} {te1+tr} 0
+ {ta2} 0 {ta2+tr} {vdd} {te2} {vdd} {te2+tr} 0
+ {ta3} 0 {ta3+tr} {vdd} {te3} {vdd} {te3+tr} 0
+ {ta4} 0 {ta4+tr} {vdd} {te4} {vdd} {te4+tr} 0)
VPHI1 PHI1 0 PWL(0 0
+ {ta0} 0 {ta0+tr} {vdd} {tb0} {vdd} {tb0+tr} 0
+ {ta1} 0 {ta1+tr} {vdd} {tb1} {vdd} {tb1+tr} 0
+ {ta2} 0 {ta2+tr} {vdd} {tb2} {vdd} {tb2+tr} 0
+ {ta3} 0 {ta3+tr} {vdd} {tb3} {vdd} {tb3+tr} 0
+ {ta4} 0 {ta4+tr} {vdd} {tb4} {vdd} {tb4+tr} 0)
VPHI2 PHI2 0 PWL(0 0
+ {ta0} 0 {ta0+tr} {vdd} {tc0} {vdd} {tc0+tr} 0
+ {ta1} 0 {ta1+tr} {vdd} {tc1} {vdd} {tc1+tr} 0
+ {ta2} 0 {ta2+tr} {vdd} {tc2} {vdd} {tc2+tr} 0
+ {ta3} 0 {ta3+tr} {vdd} {tc3} {vdd} {tc3+tr} 0
+ {ta4} 0 {ta4+tr} {vdd} {tc4} {vdd} {tc4+tr} 0)
VSKIM SKIM 0 PWL(0 0
+ {td0} 0 {td0+tr} {vdd} {tg0} {vdd} {tg0+tr} 0
+ {td1} 0 {td1+tr} {vdd} {tg1} {vdd} {tg1+tr} 0
+ {td2} 0 {td2+tr} {vdd} {tg2} {vdd} {tg2+tr} 0
+ {td3} 0 {td3+tr} {vdd} {tg3} {vdd} {tg3+tr} 0
+ {td4} 0 {td4+tr} {vdd} {tg4} {vdd} {tg4+tr} 0)
* calibration current INTO ICAL, 10 x Ibg, memorize to make-before-break only (100 ns edges)
Ical 0 ICAL PWL(0 0
+ {ta0} 0 {ta0+100n} {10*ib0} {te0} {10*ib0} {te0+100n} 0
+ {ta1} 0 {ta1+100n} {10*ib1} {te1} {10*ib1} {te1+100n} 0
+ {ta2} 0 {ta2+100n} {10*ib2} {te2} {10*ib2} {te2+100n} 0
+ {ta3} 0 {ta3+100n} {10*ib3} {te3} {10*ib3} {te3+100n} 0
+ {ta4} 0 {ta4+100n} {10*ib4} {te4} {10*ib4} {te4+100n} 0)

X1 ICAL SKO SKB CAL PHI1 PHI2 SKIM RANGE VCS VDDSK VDD 0 skimmer

* time markers (a source's value carries a .param into the control block): ends of memorize and skim
VTB1 TB1 0 {tb1}
VTB2 TB2 0 {tb2}
VTB3 TB3 0 {tb3}
VTB4 TB4 0 {tb4}
VTF1 TF1 0 {tf1}
VTF2 TF2 0 {tf2}
VTF3 TF3 0 {tf3}
VTF4 TF4 0 {tf4}

.options reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear
.control
save i(VDDSK) v(VDDSK) v(SKO) v(ICAL) v(X1.MEMG) v(X1.MEMF) v(X1.MO) v(X1.X) v(X1.MCD) v(X1.A1) v(X1.A9) v(TB1) v(TB2) v(TB3) v(TB4) v(TF1) v(TF2) v(TF3) v(TF4)
save @m.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[id]
* tend = 1 + 3 x 125 + 2 x 50 us = 476 us (the .param tend)
tran 20n 476u 0 100n
let vdds = v(VDDSK)[0]
let ibs = vector(4)
let ibs[0] = 100e-9
let ibs[1] = 50e-9
let ibs[2] = 1e-6
let ibs[3] = 0.5e-6
set names = ( lo_100n lo_50n hi_1u hi_500n )
let k = 0
foreach n $names
  let kk = k + 1
  let tb = v(TB$&kk)[0]
  let tf = v(TF$&kk)[0]
  let tb0 = tb - 0.5e-6
  let tf0 = tf - 0.5e-6
  meas tran iskim avg i(VDDSK) from=$&tf0 to=$&tf
  meas tran imemo avg i(VDDSK) from=$&tb0 to=$&tb
  meas tran msko find v(SKO) at=$&tb
  meas tran mical find v(ICAL) at=$&tb
  meas tran memg find v(X1.MEMG) at=$&tb
  meas tran vmo find v(X1.MO) at=$&tb
  meas tran vx find v(X1.X) at=$&tb
  meas tran vmcd find v(X1.MCD) at=$&tb
  meas tran am find v(X1.A1) at=$&tb
  meas tran as find v(X1.A1) at=$&tf
  meas tran gs find v(X1.MEMG) at=$&tf
  meas tran gmm find @m.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&tb
  meas tran idm find @m.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[id] at=$&tb
  let ib = ibs[k]
  let e = 100*(-iskim-ib)/ib
  let em = 100*(-imemo-ib)/ib
  let d = 1000*(msko-mical)
  let vsg = vdds - memg
  let dd = 1000*(vmo-vx)
  let cv = 1000*(vmcd-vmo)
  let vsdm = vdds - am
  let vsdc = am - msko
  let da = 1e6*(as-am)
  let dg = 1e6*(gs-memg)
  let gmid = gmm/abs(idm)
  echo "skim_error_pct_$n = $&e"
  echo "memo_error_pct_$n = $&em"
  echo "sko_v_$n = $&msko"
  echo "ical_v_$n = $&mical"
  echo "sko_minus_ical_mv_$n = $&d"
  echo "vsg_mem_v_$n = $&vsg"
  echo "gmid_mem_$n = $&gmid"
  echo "mir_dd_mv_$n = $&dd"
  echo "mco_vds_mv_$n = $&cv"
  echo "vsd_mem_v_$n = $&vsdm"
  echo "vsd_cas_memo_v_$n = $&vsdc"
  echo "memdrain_shift_uv_$n = $&da"
  echo "memg_shift_uv_$n = $&dg"
  let k = k + 1
end
.endc
.end
