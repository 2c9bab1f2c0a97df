skimmer_memory -- skimmer and bias blocks through preset frames and back-to-back sub-frames
* Three bias and skimmer pairs run on the same controls, each with its own 1 uA reference, with
* SKB at 0.5 V (copy 1), 0.4 V (copy 2) and 0.7 V (copy 3); every control pin through a kit buffer.
* Sequence (each preset frame four low-range sub-frames long, PRESET falling tnov before the
* memorize, as in benches/lib/phases.spice):
*   preset, L 100n, 50n, 100n, 50n, preset, L 50n, 100n, H 1u, 0.5u, 1u, 0.5u,
*   preset, H 1u, 0.5u, preset, H 0.5u, 1u, L 50n, 100n
* Iskim is -I(VDDSK) over the last 0.5 us of skim, against ICAL / 10. first_minus_steady takes
* the same background memorized in normal operation (cases 3, 4, 9 and 10).
.include $ROOT/benches/lib/timing.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tpre = {4*tsub_lo}
.param t1 = {tpre}
.param t2 = {t1+tsub_lo}
.param t3 = {t2+tsub_lo}
.param t4 = {t3+tsub_lo}
.param tp2 = {t4+tsub_lo}
.param t5 = {tp2+tpre}
.param t6 = {t5+tsub_lo}
.param t7 = {t6+tsub_lo}
.param t8 = {t7+tsub_hi}
.param t9 = {t8+tsub_hi}
.param t10 = {t9+tsub_hi}
.param tp3 = {t10+tsub_hi}
.param t11 = {tp3+tpre}
.param t12 = {t11+tsub_hi}
.param tp4 = {t12+tsub_hi}
.param t13 = {tp4+tpre}
.param t14 = {t13+tsub_hi}
.param t15 = {t14+tsub_hi}
.param t16 = {t15+tsub_lo}
.param tstop = {t16+tsub_lo}

.include $ROOT/benches/lib/skimmer_fixture.spice

VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VDDL VDDL 0 {vdd}
VSK1 VDDSK1 0 {vdd}
VSK2 VDDSK2 0 {vdd}
VSK3 VDDSK3 0 {vdd}
VSKB1 SKB1 0 0.5
VSKB2 SKB2 0 0.4
VSKB3 SKB3 0 0.7

Rs1 scal 0 1
Rs2 sphi1 0 1
Rs3 sphi2 0 1
Rs4 sskim 0 1
Rs5 sical 0 1
Bcal acal 0 V = min(vdd, v(scal))
Bphi1 aphi1 0 V = min(vdd, v(sphi1))
Bphi2 aphi2 0 V = min(vdd, v(sphi2))
Bskim askim 0 V = min(vdd, v(sskim))
Vpre apre 0 PWL(0 {vdd} {t1-tnov-tr} {vdd} {t1-tnov} 0 {tp2-tnov} 0 {tp2-tnov+tr} {vdd}
+ {t5-tnov-tr} {vdd} {t5-tnov} 0 {tp3-tnov} 0 {tp3-tnov+tr} {vdd} {t11-tnov-tr} {vdd} {t11-tnov} 0
+ {tp4-tnov} 0 {tp4-tnov+tr} {vdd} {t13-tnov-tr} {vdd} {t13-tnov} 0)
* RANGE changes in the reset gap before case 7 and before case 15
Vrng arng 0 PWL(0 0 {t7-tres/2} 0 {t7-tres/2+tr} {vdd} {t15-tres/2} {vdd} {t15-tres/2+tr} 0)

Xs1 scal sphi1 sphi2 sskim sical subframe t0={t1} hi=0 ib=100n
Xs2 scal sphi1 sphi2 sskim sical subframe t0={t2} hi=0 ib=50n
Xs3 scal sphi1 sphi2 sskim sical subframe t0={t3} hi=0 ib=100n
Xs4 scal sphi1 sphi2 sskim sical subframe t0={t4} hi=0 ib=50n
Xs5 scal sphi1 sphi2 sskim sical subframe t0={t5} hi=0 ib=50n
Xs6 scal sphi1 sphi2 sskim sical subframe t0={t6} hi=0 ib=100n
Xs7 scal sphi1 sphi2 sskim sical subframe t0={t7} hi=1 ib=1u
Xs8 scal sphi1 sphi2 sskim sical subframe t0={t8} hi=1 ib=0.5u
Xs9 scal sphi1 sphi2 sskim sical subframe t0={t9} hi=1 ib=1u
Xs10 scal sphi1 sphi2 sskim sical subframe t0={t10} hi=1 ib=0.5u
Xs11 scal sphi1 sphi2 sskim sical subframe t0={t11} hi=1 ib=1u
Xs12 scal sphi1 sphi2 sskim sical subframe t0={t12} hi=1 ib=0.5u
Xs13 scal sphi1 sphi2 sskim sical subframe t0={t13} hi=1 ib=0.5u
Xs14 scal sphi1 sphi2 sskim sical subframe t0={t14} hi=1 ib=1u
Xs15 scal sphi1 sphi2 sskim sical subframe t0={t15} hi=0 ib=50n
Xs16 scal sphi1 sphi2 sskim sical subframe t0={t16} hi=0 ib=100n

XD1 acal aphi1 aphi2 askim apre arng sical SKB1 VDDSK1 VDD VDDB VDDL dut
XD2 acal aphi1 aphi2 askim apre arng sical SKB2 VDDSK2 VDD VDDB VDDL dut
XD3 acal aphi1 aphi2 askim apre arng sical SKB3 VDDSK3 VDD VDDB VDDL dut

* start times as node voltages, for the control block
Vt1 n_t1 0 {t1}
Vt2 n_t2 0 {t2}
Vt3 n_t3 0 {t3}
Vt4 n_t4 0 {t4}
Vt5 n_t5 0 {t5}
Vt6 n_t6 0 {t6}
Vt7 n_t7 0 {t7}
Vt8 n_t8 0 {t8}
Vt9 n_t9 0 {t9}
Vt10 n_t10 0 {t10}
Vt11 n_t11 0 {t11}
Vt12 n_t12 0 {t12}
Vt13 n_t13 0 {t13}
Vt14 n_t14 0 {t14}
Vt15 n_t15 0 {t15}
Vt16 n_t16 0 {t16}

.tran 20n {tstop} 0 100n
* gmin 1e-14: the default 1e-12 S on every junction would pull about 1 pA each off the held
* gates, several times their real leakage at 85 C
.options gmin=1e-14 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear
.control
save i(vsk1) i(vsk2) i(vsk3) i(vddb) v(vdd)
save n_t1 n_t2 n_t3 n_t4 n_t5 n_t6 n_t7 n_t8 n_t9 n_t10 n_t11 n_t12 n_t13 n_t14 n_t15 n_t16
save p_tmem_lo p_tmem_hi p_tskimend_lo p_tskimend_hi
save v(xd1.vcs) v(xd1.vpre) v(xd1.x1.memg) v(xd1.x1.sko) v(xd1.x1.a1) v(xd1.x1.a9) v(xd1.x1.n9)
save v(xd1.x1.mcd) v(xd1.x1.mo) v(xd1.x1.xd) v(xd1.x1.xg) v(xd1.ical)
save @m.xd1.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xd1.x1.xmp_mem9_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xd1.x1.xmp_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xd1.x1.xmp_cas9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save v(xd2.vcs) v(xd2.vpre) v(xd2.x1.memg) v(xd2.x1.sko) v(xd2.x1.a1) v(xd2.x1.a9) v(xd2.x1.n9)
save v(xd2.x1.mcd) v(xd2.x1.mo) v(xd2.x1.xd) v(xd2.x1.xg) v(xd2.ical)
save @m.xd2.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xd2.x1.xmp_mem9_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xd2.x1.xmp_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xd2.x1.xmp_cas9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save v(xd3.vcs) v(xd3.vpre) v(xd3.x1.memg) v(xd3.x1.sko) v(xd3.x1.a1) v(xd3.x1.a9) v(xd3.x1.n9)
save v(xd3.x1.mcd) v(xd3.x1.mo) v(xd3.x1.xd) v(xd3.x1.xg) v(xd3.ical)
save @m.xd3.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xd3.x1.xmp_mem9_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xd3.x1.xmp_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xd3.x1.xmp_cas9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xd1.x1.xmn_co.msky130_fd_pr__nfet_01v8[vdsat] @m.xd1.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xd1.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[id]
run
let vdds = v(vdd)[0]

* bias levels and currents late in the first preset frame (low range) and the third (high range)
let tb0 = v(n_t1)[0] - 20e-6
let tb1 = v(n_t1)[0] - 10e-6
meas tran vcsq find v(xd1.vcs) at=$&tb1
meas tran vpreq find v(xd1.vpre) at=$&tb1
meas tran ibq avg i(vddb) from=$&tb0 to=$&tb1
let vcs_sg = vdds - vcsq
let vpre_sg = vdds - vpreq
let ibt = (-ibq/3 + 1e-6)*1e6
echo "vcs_sg_v = $&vcs_sg"
echo "vpre_sg_v = $&vpre_sg"
echo "bias_total_ua = $&ibt"
meas tran ipl avg i(vsk1) from=$&tb0 to=$&tb1
let tb2 = v(n_t11)[0] - 20e-6
let tb3 = v(n_t11)[0] - 10e-6
meas tran iph avg i(vsk1) from=$&tb2 to=$&tb3
let ipln = -ipl*1e9
let iphn = -iph*1e9
echo "preset_iddsk_na_lo = $&ipln"
echo "preset_iddsk_na_hi = $&iphn"

set names = ( lo_100n_first lo_50n lo_100n lo_50n_2 lo_50n_first lo_100n_2 hi_1u_range hi_500n hi_1u hi_500n_2 hi_1u_first hi_500n_3 hi_500n_first hi_1u_2 lo_50n_range lo_100n_3 )
let ibs = vector(16)
let ibs[0] = 100e-9
let ibs[1] = 50e-9
let ibs[2] = 100e-9
let ibs[3] = 50e-9
let ibs[4] = 50e-9
let ibs[5] = 100e-9
let ibs[6] = 1e-6
let ibs[7] = 0.5e-6
let ibs[8] = 1e-6
let ibs[9] = 0.5e-6
let ibs[10] = 1e-6
let ibs[11] = 0.5e-6
let ibs[12] = 0.5e-6
let ibs[13] = 1e-6
let ibs[14] = 50e-9
let ibs[15] = 100e-9
let his = 0*vector(16)
let his[6] = 1
let his[7] = 1
let his[8] = 1
let his[9] = 1
let his[10] = 1
let his[11] = 1
let his[12] = 1
let his[13] = 1
let errs = 0*vector(16)
let worst = 0
let mmem_memo = 1000
let mcas_memo = 1000
let mmco_memo = 1000
let mmem_skim = 1000
let mcas_skim = 1000
let dskb_worst = 0

let k = 0
foreach n $names
  let kk = k + 1
  let t0 = v(n_t$&kk)[0]
  let hi = his[k]
  let ib = ibs[k]
  if hi gt 0.5
    let tm = v(p_tmem_hi)[0]
    let tse = v(p_tskimend_hi)[0]
  else
    let tm = v(p_tmem_lo)[0]
    let tse = v(p_tskimend_lo)[0]
  end
  let tme = t0 + tm - 50e-9
  let tsk = t0 + tse
  let tsk0 = tsk - 0.5e-6

  * skim error in the three copies
  meas tran isk1 avg i(vsk1) from=$&tsk0 to=$&tsk
  meas tran isk2 avg i(vsk2) from=$&tsk0 to=$&tsk
  meas tran isk3 avg i(vsk3) from=$&tsk0 to=$&tsk
  meas tran imem find i(vsk1) at=$&tme
  let tme10 = tme - 10e-6
  meas tran imem10 find i(vsk1) at=$&tme10
  let e1 = 100*(-isk1-ib)/ib
  let e2 = 100*(-isk2-ib)/ib
  let e3 = 100*(-isk3-ib)/ib
  let errs[k] = e1
  let dskb = 100*(isk2-isk3)/ib
  echo "skim_error_pct_$n = $&e1"
  if abs(e1) gt abs(worst)
    let worst = e1
  end
  if abs(e2) gt abs(worst)
    let worst = e2
  end
  if abs(e3) gt abs(worst)
    let worst = e3
  end
  if abs(dskb) gt abs(dskb_worst)
    let dskb_worst = dskb
  end

  * margins at the end of memorize, copy 1
  meas tran va1 find v(xd1.x1.a1) at=$&tme
  meas tran va9 find v(xd1.x1.a9) at=$&tme
  meas tran vn9 find v(xd1.x1.n9) at=$&tme
  meas tran vsko find v(xd1.x1.sko) at=$&tme
  meas tran vmcd find v(xd1.x1.mcd) at=$&tme
  meas tran vmo find v(xd1.x1.mo) at=$&tme
  meas tran vxd find v(xd1.x1.xd) at=$&tme
  meas tran vmemg find v(xd1.x1.memg) at=$&tme
  meas tran dm1 find @m.xd1.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tme
  meas tran dm9 find @m.xd1.x1.xmp_mem9_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tme
  meas tran dc1 find @m.xd1.x1.xmp_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tme
  meas tran dc9 find @m.xd1.x1.xmp_cas9.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tme
  meas tran dco find @m.xd1.x1.xmn_co.msky130_fd_pr__nfet_01v8[vdsat] at=$&tme
  meas tran gmm find @m.xd1.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[gm] at=$&tme
  meas tran idm find @m.xd1.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[id] at=$&tme
  let mm = 1000*(vdds - va1 - abs(dm1))
  let mc = 1000*(va1 - vsko - abs(dc1))
  if hi gt 0.5
    let mm9 = 1000*(vdds - va9 - abs(dm9))
    let mc9 = 1000*(va9 - vn9 - abs(dc9))
    if mm9 lt mm
      let mm = mm9
    end
    if mc9 lt mc
      let mc = mc9
    end
  end
  let mco = 1000*(vmcd - vmo - abs(dco))
  let ddr = 1000*(vmo - vxd)
  let vsg = vdds - vmemg
  let gmid = gmm/abs(idm)
  let em = 100*(-imem-ib)/ib
  let est = 100*(imem10-imem)/ib
  if mm lt mmem_memo
    let mmem_memo = mm
  end
  if mc lt mcas_memo
    let mcas_memo = mc
  end
  if mco lt mmco_memo
    let mmco_memo = mco
  end

  * margins at the end of skim, all three copies; the mirror idles in skim
  meas tran svmcd find v(xd1.x1.mcd) at=$&tsk
  meas tran svmo find v(xd1.x1.mo) at=$&tsk
  meas tran sdco find @m.xd1.x1.xmn_co.msky130_fd_pr__nfet_01v8[vdsat] at=$&tsk
  let smco = 1000*(svmcd - svmo - abs(sdco))
  let cmm = 1000
  let cmc = 1000
  meas tran sa1 find v(xd1.x1.a1) at=$&tsk
  meas tran sa9 find v(xd1.x1.a9) at=$&tsk
  meas tran sn9 find v(xd1.x1.n9) at=$&tsk
  meas tran ssko find v(xd1.x1.sko) at=$&tsk
  meas tran sdm1 find @m.xd1.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdm9 find @m.xd1.x1.xmp_mem9_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdc1 find @m.xd1.x1.xmp_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdc9 find @m.xd1.x1.xmp_cas9.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  let smm = 1000*(vdds - sa1 - abs(sdm1))
  let smc = 1000*(sa1 - ssko - abs(sdc1))
  if hi gt 0.5
    let smm9 = 1000*(vdds - sa9 - abs(sdm9))
    let smc9 = 1000*(sa9 - sn9 - abs(sdc9))
    if smm9 lt smm
      let smm = smm9
    end
    if smc9 lt smc
      let smc = smc9
    end
  end
  if smm lt cmm
    let cmm = smm
  end
  if smc lt cmc
    let cmc = smc
  end
  meas tran sa1 find v(xd2.x1.a1) at=$&tsk
  meas tran sa9 find v(xd2.x1.a9) at=$&tsk
  meas tran sn9 find v(xd2.x1.n9) at=$&tsk
  meas tran ssko find v(xd2.x1.sko) at=$&tsk
  meas tran sdm1 find @m.xd2.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdm9 find @m.xd2.x1.xmp_mem9_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdc1 find @m.xd2.x1.xmp_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdc9 find @m.xd2.x1.xmp_cas9.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  let smm = 1000*(vdds - sa1 - abs(sdm1))
  let smc = 1000*(sa1 - ssko - abs(sdc1))
  if hi gt 0.5
    let smm9 = 1000*(vdds - sa9 - abs(sdm9))
    let smc9 = 1000*(sa9 - sn9 - abs(sdc9))
    if smm9 lt smm
      let smm = smm9
    end
    if smc9 lt smc
      let smc = smc9
    end
  end
  if smm lt cmm
    let cmm = smm
  end
  if smc lt cmc
    let cmc = smc
  end
  meas tran sa1 find v(xd3.x1.a1) at=$&tsk
  meas tran sa9 find v(xd3.x1.a9) at=$&tsk
  meas tran sn9 find v(xd3.x1.n9) at=$&tsk
  meas tran ssko find v(xd3.x1.sko) at=$&tsk
  meas tran sdm1 find @m.xd3.x1.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdm9 find @m.xd3.x1.xmp_mem9_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdc1 find @m.xd3.x1.xmp_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  meas tran sdc9 find @m.xd3.x1.xmp_cas9.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&tsk
  let smm = 1000*(vdds - sa1 - abs(sdm1))
  let smc = 1000*(sa1 - ssko - abs(sdc1))
  if hi gt 0.5
    let smm9 = 1000*(vdds - sa9 - abs(sdm9))
    let smc9 = 1000*(sa9 - sn9 - abs(sdc9))
    if smm9 lt smm
      let smm = smm9
    end
    if smc9 lt smc
      let smc = smc9
    end
  end
  if smm lt cmm
    let cmm = smm
  end
  if smc lt cmc
    let cmc = smc
  end

  if cmm lt mmem_skim
    let mmem_skim = cmm
  end
  if cmc lt mcas_skim
    let mcas_skim = cmc
  end

  * detail for the four steady cases
  if k eq 1 or k eq 2 or k eq 7 or k eq 8
    echo "memo_error_pct_$n = $&em"
    echo "memo_settle_pct_$n = $&est"
    echo "skim_error_skb04_pct_$n = $&e2"
    echo "skim_error_skb07_pct_$n = $&e3"
    echo "iskim_skb_pct_$n = $&dskb"
    echo "mem_margin_memo_mv_$n = $&mm"
    echo "cas_margin_memo_mv_$n = $&mc"
    echo "mco_margin_memo_mv_$n = $&mco"
    echo "mem_margin_skim_mv_$n = $&cmm"
    echo "cas_margin_skim_mv_$n = $&cmc"
    echo "mco_margin_skim_mv_$n = $&smco"
    echo "mir_dd_mv_$n = $&ddr"
    echo "sko_memo_v_$n = $&vsko"
    echo "vsg_mem_v_$n = $&vsg"
    echo "gmid_mem_$n = $&gmid"
  end
  let k = k + 1
end

let fs1 = errs[0] - errs[2]
let fs2 = errs[4] - errs[3]
let fs3 = errs[10] - errs[8]
let fs4 = errs[12] - errs[9]
echo "first_minus_steady_pct_lo_100n = $&fs1"
echo "first_minus_steady_pct_lo_50n = $&fs2"
echo "first_minus_steady_pct_hi_1u = $&fs3"
echo "first_minus_steady_pct_hi_500n = $&fs4"
echo "skim_worst_pct = $&worst"
echo "iskim_skb_worst_pct = $&dskb_worst"
echo "mem_margin_memo_min_mv = $&mmem_memo"
echo "cas_margin_memo_min_mv = $&mcas_memo"
echo "mco_margin_memo_min_mv = $&mmco_memo"
echo "mem_margin_skim_min_mv = $&mmem_skim"
echo "cas_margin_skim_min_mv = $&mcas_skim"
.endc
.end
