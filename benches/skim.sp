Lewskim skim bench: skimming error at the reset level, both ranges
* Each range: a background frame (the skimmer idle under PRESET, the calibration source
* taking each detector's Ibg), one skimming frame of four sub-frames, and detector 0 once
* more. Backgrounds 75, 100, 50, 100 nA (ten times that on the high range), so the lowest
* is memorized right after the highest and the highest right after the lowest. Detector 0's
* first sub-frame is the first memorize after calibration and counts like the others;
* first_minus_steady_pct is its error less that of detector 0's next sub-frame.
* Every skimming sub-frame carries the smallest signal step, so MC_k conducts and X_k sits
* where it does in use. With no signal an over-skim would push X_k up to the skimmer's
* compliance and read as no error; zero signal is the dark bench's case. Iskim is the
* skimmer's supply current at the end of skim.
* The saturation margins (|VDS| - |VDsat|, the device's own) of the memory, its cascode and
* the mirror's output cascode are printed at the end of memorize and of skim of the lowest
* and highest backgrounds, the smallest of each kept.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg0 = 75n bg1 = 100n bg2 = 50n bg3 = 100n
.param step_lo = 5n step_hi = 50n
.param t_lb = 1u
.param t_ls = {t_lb + 4*tsub_lo}
.param t_hb = {t_ls + 5*tsub_lo}
.param t_hs = {t_hb + 4*tsub_hi}
.param tstop = {t_hs + 5*tsub_hi + 1u}
Vp_tlb p_tlb 0 {t_lb}
Vp_tls p_tls 0 {t_ls}
Vp_thb p_thb 0 {t_hb}
Vp_ths p_ths 0 {t_hs}

* background, background and step, ten times the background, that and step
.param u0 = {bg0*1e6} u1 = {bg1*1e6} u2 = {bg2*1e6} u3 = {bg3*1e6} sl = {step_lo*1e6} sh = {step_hi*1e6}
Vph0 ph0 0 PWL(0 {u0} {t_ls} {u0} {t_ls+tr} {u0+sl} {t_hb} {u0+sl} {t_hb+tr} {10*u0} {t_hs} {10*u0} {t_hs+tr} {10*u0+sh})
Vph1 ph1 0 PWL(0 {u1} {t_ls} {u1} {t_ls+tr} {u1+sl} {t_hb} {u1+sl} {t_hb+tr} {10*u1} {t_hs} {10*u1} {t_hs+tr} {10*u1+sh})
Vph2 ph2 0 PWL(0 {u2} {t_ls} {u2} {t_ls+tr} {u2+sl} {t_hb} {u2+sl} {t_hb+tr} {10*u2} {t_hs} {10*u2} {t_hs+tr} {10*u2+sh})
Vph3 ph3 0 PWL(0 {u3} {t_ls} {u3} {t_ls+tr} {u3+sl} {t_hb} {u3+sl} {t_hb+tr} {10*u3} {t_hs} {10*u3} {t_hs+tr} {10*u3+sh})

Xlb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_lb} hi=0 sk=0 integ=0 calm=1
Xls s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_ls} hi=0
Xls4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_ls+4*tsub_lo} hi=0 det=0
Xhb s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hb} hi=1 sk=0 integ=0 calm=1
Xhs s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre frame t0={t_hs} hi=1
Xhs4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t_hs+4*tsub_hi} hi=1 det=0

* margin replicas on sensing E sources, since the skimmer's device names do not survive extraction
Esense_vddsk sense_vddsk 0 VDDSK 0 1
Esense_a1 sense_a1 0 xcell.xskim.a1 0 1
Esense_memg sense_memg 0 xcell.xskim.memg 0 1
Esense_sko sense_sko 0 xcell.xskim.sko 0 1
Esense_vcs sense_vcs 0 xcell.vcs 0 1
Esense_mcd sense_mcd 0 xcell.xskim.mcd 0 1
Esense_ical sense_ical 0 ICAL 0 1
Esense_mo sense_mo 0 xcell.xskim.mo 0 1
XREP_MEM1 sense_a1 sense_memg sense_vddsk sense_vddsk sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREP_CAS1 sense_sko sense_vcs sense_a1 sense_vddsk sky130_fd_pr__pfet_01v8_lvt W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XREP_CO sense_mcd sense_ical sense_mo 0 sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.tran {tstep} {tstop} 0 {tmax}
.control
save i(vddsk) i(vdet0) i(vdet1) i(vdet2) i(vdet3) v(d2) v(detcom)
+ @m.xrep_mem1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrep_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrep_cas1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrep_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrep_co.msky130_fd_pr__nfet_01v8[vds] @m.xrep_co.msky130_fd_pr__nfet_01v8[vdsat]
+ p_tsub_lo p_tsub_hi p_tskimend_lo p_tskimend_hi p_tmem_lo p_tmem_hi p_tcalm p_tlb p_tls p_thb p_ths
run
set wr_singlescale
set wr_vecnames
wrdata skim.dat i(vddsk) i(vdet0) i(vdet1) i(vdet2) i(vdet3)
let tsl = v(p_tsub_lo)[0]
let tsh = v(p_tsub_hi)[0]
let tw = v(p_tcalm)[0]

* end of skim of each sub-frame: background frame (b) and skim frame (s), low and high
let lb = v(p_tlb)[0] + v(p_tskimend_lo)[0]
let ls = v(p_tls)[0] + v(p_tskimend_lo)[0]
let hb = v(p_thb)[0] + v(p_tskimend_hi)[0]
let hs = v(p_ths)[0] + v(p_tskimend_hi)[0]
let lb1 = lb + tsl
let lb2 = lb + 2*tsl
let lb3 = lb + 3*tsl
let ls1 = ls + tsl
let ls2 = ls + 2*tsl
let ls3 = ls + 3*tsl
let ls4 = ls + 4*tsl
let hb1 = hb + tsh
let hb2 = hb + 2*tsh
let hb3 = hb + 3*tsh
let hs1 = hs + tsh
let hs2 = hs + 2*tsh
let hs3 = hs + 3*tsh
let hs4 = hs + 4*tsh
let a_lb = lb - tw
let a_lb1 = lb1 - tw
let a_lb2 = lb2 - tw
let a_lb3 = lb3 - tw
let a_ls = ls - tw
let a_ls1 = ls1 - tw
let a_ls2 = ls2 - tw
let a_ls3 = ls3 - tw
let a_ls4 = ls4 - tw
let a_hb = hb - tw
let a_hb1 = hb1 - tw
let a_hb2 = hb2 - tw
let a_hb3 = hb3 - tw
let a_hs = hs - tw
let a_hs1 = hs1 - tw
let a_hs2 = hs2 - tw
let a_hs3 = hs3 - tw
let a_hs4 = hs4 - tw
echo "lo_first 0 $&a_lb $&lb $&a_ls $&ls figure steady=lo_steady" > skim_cases.txt
echo "lo_max 1 $&a_lb1 $&lb1 $&a_ls1 $&ls1 figure" >> skim_cases.txt
echo "lo_min 2 $&a_lb2 $&lb2 $&a_ls2 $&ls2 figure" >> skim_cases.txt
echo "lo_max_after_min 3 $&a_lb3 $&lb3 $&a_ls3 $&ls3 figure" >> skim_cases.txt
echo "lo_steady 0 $&a_lb $&lb $&a_ls4 $&ls4 figure" >> skim_cases.txt
echo "hi_first 0 $&a_hb $&hb $&a_hs $&hs figure steady=hi_steady" >> skim_cases.txt
echo "hi_max 1 $&a_hb1 $&hb1 $&a_hs1 $&hs1 figure" >> skim_cases.txt
echo "hi_min 2 $&a_hb2 $&hb2 $&a_hs2 $&hs2 figure" >> skim_cases.txt
echo "hi_max_after_min 3 $&a_hb3 $&hb3 $&a_hs3 $&hs3 figure" >> skim_cases.txt
echo "hi_steady 0 $&a_hb $&hb $&a_hs4 $&hs4 figure" >> skim_cases.txt

* saturation margins at the end of memorize and of skim, sub-frames 1 and 2 of each range
let mm = abs(@m.xrep_mem1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep_mem1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mc = abs(@m.xrep_cas1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep_cas1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mo = abs(@m.xrep_co.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrep_co.msky130_fd_pr__nfet_01v8[vdsat])
let tml = v(p_tmem_lo)[0]
let tmh = v(p_tmem_hi)[0]
let skl = v(p_tskimend_lo)[0]
let skh = v(p_tskimend_hi)[0]
let ends = vector(8)
let ends[0] = v(p_tls)[0] + tsl + tml
let ends[1] = v(p_tls)[0] + 2*tsl + tml
let ends[2] = v(p_ths)[0] + tsh + tmh
let ends[3] = v(p_ths)[0] + 2*tsh + tmh
let ends[4] = v(p_tls)[0] + tsl + skl
let ends[5] = v(p_tls)[0] + 2*tsl + skl
let ends[6] = v(p_ths)[0] + tsh + skh
let ends[7] = v(p_ths)[0] + 2*tsh + skh
let marg = vector(5)
let marg = marg + 10
let k = 0
while k < 8
  let tk = ends[k]
  meas tran a1 find mm at=$&tk
  meas tran a2 find mc at=$&tk
  meas tran a3 find mo at=$&tk
  if k < 4
    let marg[0] = min(marg[0], a1)
    let marg[1] = min(marg[1], a2)
    let marg[2] = min(marg[2], a3)
  else
    let marg[3] = min(marg[3], a1)
    let marg[4] = min(marg[4], a2)
  end
  let k = k + 1
end
let x0 = 1e3*marg[0]
let x1 = 1e3*marg[1]
let x2 = 1e3*marg[2]
let x3 = 1e3*marg[3]
let x4 = 1e3*marg[4]
echo "memory_margin_memorize_mv = $&x0"
echo "memory_cascode_margin_memorize_mv = $&x1"
echo "mirror_cascode_margin_memorize_mv = $&x2"
echo "memory_margin_skim_mv = $&x3"
echo "memory_cascode_margin_skim_mv = $&x4"

* D_k settling over the last 5 us of skim at the lowest background
let a2 = ls2 - 5u
let a6 = hs2 - 5u
meas tran dka find v(d2) at=$&a2
meas tran dkb find v(d2) at=$&ls2
meas tran dkc find v(d2) at=$&a6
meas tran dkd find v(d2) at=$&hs2
meas tran dsl find v(detcom) at=$&ls2
let s1 = 1e6*abs(dkb - dka)
let s2 = 1e6*abs(dkd - dkc)
let e1 = 1e6*(dkb - dsl)
echo "dk_settle_uv = $&s1"
echo "dk_settle_uv = $&s2"
echo "dk_minus_dsense_uv = $&e1"
.endc
.end
