Lewskim skim bench: skimming error at the reset level, both ranges' extremes
* Frames: low background, low skim, high background, high skim; four sub-frames each
* (D0..D3), so each memorize starts from the previous sub-frame's state (R3) and the
* high range starts from the low range's memory (R1).
* Backgrounds, low: D0 75 nA, D1 100 nA (highest), D2 50 nA (lowest, memorized right
* after the highest), D3 60 nA; high: ten times. In a background frame the skimmer
* idles, the detectors carry their background only, and the calibration DAC takes each
* one's own current, Ibg; in the skim frame ICAL = 10 Ibg, and each detector carries its
* background plus the smallest signal step (5 nA low, 50 nA high), so the loop settles
* as at the first INL step.
* tools/skim_error.py (post) reads skim.dat and skim_cases.txt: Iskim = -I(VDDSK) at the
* end of skim, Ibg from the background frame over the same place in the sub-frame.
* Prints: skim_error_pct x4 (low lowest, low highest, high lowest, high highest) and
* skim_worst_pct (post), and the first sub-frame after each background frame (detector 0,
* a start-up case, printed apart); sko_minus_ical_mv and vsg_mem_v x4; mirror_dd_mv x2 (the 10:1 pair's
* drain difference, R5); dk_settle_uv x2 (R3).
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/cell_env.spice

.param bg_l0 = 75n  bg_l1 = 100n bg_l2 = 50n  bg_l3 = 60n
.param bg_h0 = 0.75u bg_h1 = 1u  bg_h2 = 0.5u bg_h3 = 0.6u
.param step_lo = 5n step_hi = 50n
.param t_lb = 1u
.param t_ls = {t_lb + 4*tsub_lo}
.param t_hb = {t_ls + 4*tsub_lo}
.param t_hs = {t_hb + 4*tsub_hi}
.param tstop = {t_hs + 4*tsub_hi + 1u}
Vp_tls p_tls 0 {t_ls}
Vp_thb p_thb 0 {t_hb}
Vp_ths p_ths 0 {t_hs}

* photocurrents (1 V = 1 uA): background, background + step, high background, high + step
Vph0 ph0 0 PWL(0 {bg_l0*1e6} {t_ls} {bg_l0*1e6} {t_ls+tr} {(bg_l0+step_lo)*1e6} {t_hb} {(bg_l0+step_lo)*1e6}
+ {t_hb+tr} {bg_h0*1e6} {t_hs} {bg_h0*1e6} {t_hs+tr} {(bg_h0+step_hi)*1e6})
Vph1 ph1 0 PWL(0 {bg_l1*1e6} {t_ls} {bg_l1*1e6} {t_ls+tr} {(bg_l1+step_lo)*1e6} {t_hb} {(bg_l1+step_lo)*1e6}
+ {t_hb+tr} {bg_h1*1e6} {t_hs} {bg_h1*1e6} {t_hs+tr} {(bg_h1+step_hi)*1e6})
Vph2 ph2 0 PWL(0 {bg_l2*1e6} {t_ls} {bg_l2*1e6} {t_ls+tr} {(bg_l2+step_lo)*1e6} {t_hb} {(bg_l2+step_lo)*1e6}
+ {t_hb+tr} {bg_h2*1e6} {t_hs} {bg_h2*1e6} {t_hs+tr} {(bg_h2+step_hi)*1e6})
Vph3 ph3 0 PWL(0 {bg_l3*1e6} {t_ls} {bg_l3*1e6} {t_ls+tr} {(bg_l3+step_lo)*1e6} {t_hb} {(bg_l3+step_lo)*1e6}
+ {t_hb+tr} {bg_h3*1e6} {t_hs} {bg_h3*1e6} {t_hs+tr} {(bg_h3+step_hi)*1e6})

Xlb0 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_lb} hi=0 det=0 sk=0 integ=0 calm=1
Xlb1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_lb+tsub_lo} hi=0 det=1 sk=0 integ=0 calm=1
Xlb2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_lb+2*tsub_lo} hi=0 det=2 sk=0 integ=0 calm=1
Xlb3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_lb+3*tsub_lo} hi=0 det=3 sk=0 integ=0 calm=1
Xls0 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_ls} hi=0 det=0
Xls1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_ls+tsub_lo} hi=0 det=1
Xls2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_ls+2*tsub_lo} hi=0 det=2
Xls3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_ls+3*tsub_lo} hi=0 det=3
Xhb0 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hb} hi=1 det=0 sk=0 integ=0 calm=1
Xhb1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hb+tsub_hi} hi=1 det=1 sk=0 integ=0 calm=1
Xhb2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hb+2*tsub_hi} hi=1 det=2 sk=0 integ=0 calm=1
Xhb3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hb+3*tsub_hi} hi=1 det=3 sk=0 integ=0 calm=1
Xhs0 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hs} hi=1 det=0
Xhs1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hs+tsub_hi} hi=1 det=1
Xhs2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hs+2*tsub_hi} hi=1 det=2
Xhs3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm subframe t0={t_hs+3*tsub_hi} hi=1 det=3

.tran 20n {tstop}
.control
save i(vddsk) i(vdet0) i(vdet1) i(vdet2) i(vdet3) v(d2) v(dsense) v(ical) v(vdd) v(xcell.sko) v(xcell.xskim.memg)
+ v(xcell.xskim.mo) v(xcell.xskim.x)
+ p_tsub_lo p_tsub_hi p_tskimend_lo p_tskimend_hi p_tmem_lo p_tmem_hi p_tcalm p_tls p_thb p_ths
run
set wr_singlescale
set wr_vecnames
wrdata skim.dat i(vddsk) i(vdet0) i(vdet1) i(vdet2) i(vdet3)
let tsl = v(p_tsub_lo)[0]
let tsh = v(p_tsub_hi)[0]
let tw = v(p_tcalm)[0]
* end of skim of detector k in each frame: background (b) and skim (s), low and high
let lb = 1u + v(p_tskimend_lo)[0]
let ls = v(p_tls)[0] + v(p_tskimend_lo)[0]
let hb = v(p_thb)[0] + v(p_tskimend_hi)[0]
let hs = v(p_ths)[0] + v(p_tskimend_hi)[0]
let lb1 = lb + tsl
let lb1a = lb1 - tw
let ls1 = ls + tsl
let ls1a = ls1 - tw
let lb2 = lb + 2*tsl
let lb2a = lb2 - tw
let ls2 = ls + 2*tsl
let ls2a = ls2 - tw
let hb1 = hb + tsh
let hb1a = hb1 - tw
let hs1 = hs + tsh
let hs1a = hs1 - tw
let hb2 = hb + 2*tsh
let hb2a = hb2 - tw
let hs2 = hs + 2*tsh
let hs2a = hs2 - tw
echo "lo_min 2 $&lb2a $&lb2 $&ls2a $&ls2 figure" > skim_cases.txt
echo "lo_max 1 $&lb1a $&lb1 $&ls1a $&ls1 figure" >> skim_cases.txt
echo "hi_min 2 $&hb2a $&hb2 $&hs2a $&hs2 figure" >> skim_cases.txt
echo "hi_max 1 $&hb1a $&hb1 $&hs1a $&hs1 figure" >> skim_cases.txt
* detector 0, the first memorize after the idle background frame (a start-up case, printed only)
let lb0a = lb - tw
let ls0a = ls - tw
let hb0a = hb - tw
let hs0a = hs - tw
echo "lo_first 0 $&lb0a $&lb $&ls0a $&ls" >> skim_cases.txt
echo "hi_first 0 $&hb0a $&hb $&hs0a $&hs" >> skim_cases.txt
* mirror output against its input at the end of memorize (R5), and the memory's VSG (R1)
let m_lmin = v(p_tls)[0] + 2*tsl + v(p_tmem_lo)[0]
let m_lmax = v(p_tls)[0] + tsl + v(p_tmem_lo)[0]
let m_hmin = v(p_ths)[0] + 2*tsh + v(p_tmem_hi)[0]
let m_hmax = v(p_ths)[0] + tsh + v(p_tmem_hi)[0]
meas tran sko1 find v(xcell.sko) at=$&m_lmin
meas tran cal1 find v(ical) at=$&m_lmin
meas tran g1 find v(xcell.xskim.memg) at=$&m_lmin
meas tran sko2 find v(xcell.sko) at=$&m_lmax
meas tran cal2 find v(ical) at=$&m_lmax
meas tran g2 find v(xcell.xskim.memg) at=$&m_lmax
meas tran sko3 find v(xcell.sko) at=$&m_hmin
meas tran cal3 find v(ical) at=$&m_hmin
meas tran g3 find v(xcell.xskim.memg) at=$&m_hmin
meas tran sko4 find v(xcell.sko) at=$&m_hmax
meas tran cal4 find v(ical) at=$&m_hmax
meas tran g4 find v(xcell.xskim.memg) at=$&m_hmax
meas tran vddv find v(vdd) at=$&m_lmin
let dd1 = 1000*(sko1 - cal1)
let dd2 = 1000*(sko2 - cal2)
let dd3 = 1000*(sko3 - cal3)
let dd4 = 1000*(sko4 - cal4)
echo "sko_minus_ical_mv = $&dd1"
echo "sko_minus_ical_mv = $&dd2"
echo "sko_minus_ical_mv = $&dd3"
echo "sko_minus_ical_mv = $&dd4"
* the 10:1 pair's own drains (output MO, input X): the difference R5 is about, now that
* drain-matching cascodes stand between the pair and SKO, ICAL
meas tran mo1 find v(xcell.xskim.mo) at=$&m_lmin
meas tran mx1 find v(xcell.xskim.x) at=$&m_lmin
meas tran mo4 find v(xcell.xskim.mo) at=$&m_hmax
meas tran mx4 find v(xcell.xskim.x) at=$&m_hmax
let md1 = 1000*(mo1 - mx1)
let md4 = 1000*(mo4 - mx4)
echo "mirror_dd_mv = $&md1"
echo "mirror_dd_mv = $&md4"
echo "sko_memorize_v = $&sko1"
echo "sko_memorize_v = $&sko2"
echo "sko_memorize_v = $&sko3"
echo "sko_memorize_v = $&sko4"
let v1 = vddv - g1
let v2 = vddv - g2
let v3 = vddv - g3
let v4 = vddv - g4
echo "vsg_mem_v = $&v1"
echo "vsg_mem_v = $&v2"
echo "vsg_mem_v = $&v3"
echo "vsg_mem_v = $&v4"
* D_k settling: its change over the last 5 us of skim at the lowest background (smallest step)
let a2 = ls2 - 5u
let a6 = hs2 - 5u
meas tran dka find v(d2) at=$&a2
meas tran dkb find v(d2) at=$&ls2
meas tran dkc find v(d2) at=$&a6
meas tran dkd find v(d2) at=$&hs2
meas tran dsl find v(dsense) at=$&ls2
let s1 = 1e6*abs(dkb - dka)
let s2 = 1e6*abs(dkd - dkc)
let e1 = 1e6*(dkb - dsl)
echo "dk_settle_uv = $&s1"
echo "dk_settle_uv = $&s2"
echo "dk_minus_dsense_uv = $&e1"
.endc
.end
