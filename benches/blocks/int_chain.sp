int_chain: bias, ota, sbdi, integrator, sample_hold and follower on detector 0, both ranges
* The skimmer is absent: a current source into SKB stands in for it (block bench only).
* Detectors 1 to 3 are visited once; detector 0 then runs, at each of four backgrounds, a
* background sub-frame, the zero-signal sub-frame right after it, and its signal steps.

.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/phases.spice
.include $ROOT/benches/lib/detector.spice

.param vref = 0.35 rcom = 1k vrst = 1.3 iref = 1u
.param t1 = 1u
.param t2 = {t1 + tsub_hi}
.param t3 = {t2 + tsub_hi}
.param t4 = {t3 + tsub_hi}
.param t5 = {t4 + tsub_lo}
.param t6 = {t5 + tsub_lo}
.param t7 = {t6 + tsub_lo}
.param t8 = {t7 + tsub_lo}
.param t9 = {t8 + tsub_lo}
.param t10 = {t9 + tsub_lo}
.param t11 = {t10 + tsub_lo}
.param t12 = {t11 + tsub_hi}
.param t13 = {t12 + tsub_hi}
.param t14 = {t13 + tsub_hi}
.param t15 = {t14 + tsub_hi}
.param t16 = {t15 + tsub_hi}
.param t17 = {t16 + tsub_hi}
.param tend = {t17 + tsub_hi}
* detector 0 photocurrent in each sub-frame (uA), changed in the reset gaps
.param p4 = 0.05 p5 = 0.05 p6 = 0.09 p7 = 0.1 p8 = 0.1 p9 = 0.105 p10 = 0.14
.param p11 = 0.5 p12 = 0.5 p13 = 0.9 p14 = 1.0 p15 = 1.0 p16 = 1.05 p17 = 1.4

VDD VDD 0 {vdd}
VRST VRST 0 {vrst}
VDUMP VDUMP 0 {vrst}
Iref 0 IBIAS {iref}

* detector common through its real impedance; the OTA's (+) input is the common itself
Vref vrefn 0 {vref}
Rcom vrefn DETCOM {rcom}
Vdet0 D0 k0 0
Vdet1 D1 k1 0
Vdet2 D2 k2 0
Vdet3 D3 k3 0
Xdet0 k0 DETCOM ph0 detector
Xdet1 k1 DETCOM ph1 detector
Xdet2 k2 DETCOM ph2 detector
Xdet3 k3 DETCOM ph3 detector
Vph0 ph0 phx0 PWL(0 0 {t4-0.3u} 0 {t4-0.2u} {p4} {t5-0.3u} {p4} {t5-0.2u} {p5}
+ {t6-0.3u} {p5} {t6-0.2u} {p6} {t7-0.3u} {p6} {t7-0.2u} {p7} {t8-0.3u} {p7} {t8-0.2u} {p8}
+ {t9-0.3u} {p8} {t9-0.2u} {p9} {t10-0.3u} {p9} {t10-0.2u} {p10} {t11-0.3u} {p10} {t11-0.2u} {p11}
+ {t12-0.3u} {p11} {t12-0.2u} {p12} {t13-0.3u} {p12} {t13-0.2u} {p13} {t14-0.3u} {p13} {t14-0.2u} {p14}
+ {t15-0.3u} {p14} {t15-0.2u} {p15} {t16-0.3u} {p15} {t16-0.2u} {p16} {t17-0.3u} {p16} {t17-0.2u} {p17})
Vphx0 phx0 0 0
Vph1 ph1 0 0.075
Vph2 ph2 0 0.75
Vph3 ph3 0 0.1

XBIAS IBIAS VBP VCP VCN VCS VCM VPRE VDD 0 bias
XOTA DETCOM INN OTAO VBP VCP VCN VDD 0 ota
XSBDI D0 D1 D2 D3 INN OTAO INT SKB VDUMP lSEL0 lSEL1 lSEL2 lSEL3 lSTEER VCM VDD 0 sbdi
XINT INT lRANGE lRST VRST VDD 0 integrator
XSH INT HOLD lSH VDD 0 sample_hold
XSF HOLD OUT lRSEL VDD 0 follower
Icol OUT 0 1u
Ccol OUT 0 2p
* keeps the OTA's input defined before the first select (its gate only, 1 pA per mV)
Rinn INN DETCOM 1e9

* skimmer stand-in: while SKIM is closed it returns the background that the calibration
* sampled in the detector's background sub-frame (CALM), 1 V = 1 uA
.model calsw sw(vt={vdd/2} vh=0.05 ron=100 roff=1e13)
Hib0 ib0 0 Vdet0 1e6
Scal0 ib0 ibh0 cm0 0 calsw
Bcm0 cm0 0 V = v(lCALM) * v(lSEL0) / vdd
Cibh0 ibh0 0 1n
Bskim 0 SKB I = 1e-6 * v(ibh0) * v(lSKIM) / vdd * v(lSEL0) / vdd
* the skimmer's output capacitance in skim, 29.5 fF at tt from an AC run of its netlist
Cskim SKB 0 30f

* control phases (logic levels from phases.spice, straight onto the pins)
* forces SEL0 for the operating points before the transient
Iselop 0 s0 0
Xf1 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t1} hi=1 det=1 sk=0 integ=0
Xf2 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t2} hi=1 det=2 sk=0 integ=0
Xf3 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t3} hi=1 det=3 sk=0 integ=0
Xf4 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t4} hi=0 det=0 sk=0 integ=0 calm=1
Xf5 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t5} hi=0 det=0
Xf6 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t6} hi=0 det=0
Xf7 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t7} hi=0 det=0 sk=0 integ=0 calm=1
Xf8 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t8} hi=0 det=0
Xf9 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t9} hi=0 det=0
Xf10 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t10} hi=0 det=0
Xf11 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t11} hi=1 det=0 sk=0 integ=0 calm=1
Xf12 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t12} hi=1 det=0
Xf13 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t13} hi=1 det=0
Xf14 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t14} hi=1 det=0 sk=0 integ=0 calm=1
Xf15 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t15} hi=1 det=0
Xf16 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t16} hi=1 det=0
Xf17 s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm spre subframe t0={t17} hi=1 det=0

* steering instants (STEER rises) of the measured sub-frames, and the temperature, for .control
Vs_lo50_0 p_lo50_0 0 {t5 + tskimend_lo + trso}
Vs_lo50_40 p_lo50_40 0 {t6 + tskimend_lo + trso}
Vs_lo100_0 p_lo100_0 0 {t8 + tskimend_lo + trso}
Vs_lo100_5 p_lo100_5 0 {t9 + tskimend_lo + trso}
Vs_lo100_40 p_lo100_40 0 {t10 + tskimend_lo + trso}
Vs_hi500_0 p_hi500_0 0 {t12 + tskimend_hi + trso}
Vs_hi500_400 p_hi500_400 0 {t13 + tskimend_hi + trso}
Vs_hi1000_0 p_hi1000_0 0 {t15 + tskimend_hi + trso}
Vs_hi1000_50 p_hi1000_50 0 {t16 + tskimend_hi + trso}
Vs_hi1000_400 p_hi1000_400 0 {t17 + tskimend_hi + trso}
Vp_tend p_tend 0 {tend}
Btemp p_temp 0 V = temper

* gmin down from 1e-12: the default leaks about 1 pA from each held gate and from HOLD
.option gmin=1e-15

.control
set noaskquit

* OTAO and X at the extremes of MI's current, detector 0 selected, drain dumped
alter iselop dc = 1.8
op
echo "vcm_v = $&v(vcm)"
echo "vcn_v = $&v(vcn)"
alter vphx0 dc = 0.05
op
let vds = (v(xsbdi.xs0.x) - v(d0)) / (8.617e-5 * (v(p_temp) + 273.15))
echo "otao_50na_v = $&v(otao)"
echo "x_50na_v = $&v(xsbdi.xs0.x)"
alter vphx0 dc = 1.4
op
let vds = (v(xsbdi.xs0.x) - v(d0)) / (8.617e-5 * (v(p_temp) + 273.15))
echo "otao_1u4_v = $&v(otao)"
echo "x_1u4_v = $&v(xsbdi.xs0.x)"
echo "mi_vds_1u4_ut = $&vds"
let tx = v(p_tend)
set tstop = $&tx
alter vphx0 dc = 0
alter iselop dc = 0

save int out vcm vcn d0 detcom ibh0 xsbdi.xs0.x xsbdi.xs0.dr xsbdi.xs1.g
save @m.xsbdi.xs0.xmc.msky130_fd_pr__nfet_01v8[id] @m.xsbdi.xs0.xmc.msky130_fd_pr__nfet_01v8[vdsat]
save p_lo50_0 p_lo50_40 p_lo100_0 p_lo100_5 p_lo100_40 p_hi500_0 p_hi500_400 p_hi1000_0 p_hi1000_50 p_hi1000_400 p_tend p_temp p_tint
tran 10n $tstop 0 50n
let imc = @m.xsbdi.xs0.xmc.msky130_fd_pr__nfet_01v8[id]
let vdsat = @m.xsbdi.xs0.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let tint = v(p_tint)[0]

foreach c lo50_0 lo50_40 lo100_0 lo100_5 lo100_40 hi500_0 hi500_400 hi1000_0 hi1000_50 hi1000_400
  let ts = v(p_$c)[0]
  let ta = ts - 10e-9
  let tb = ts + tint + 1.5e-6
  let tc = ts + tint - 10e-9
  let tq = ts + tint
  meas tran va find v(int) at=$&ta
  meas tran vb find v(int) at=$&tb
  meas tran xa find v(xsbdi.xs0.x) at=$&ta
  meas tran xb find v(xsbdi.xs0.x) at=$&tc
  meas tran drb find v(xsbdi.xs0.dr) at=$&tc
  meas tran dsb find vdsat at=$&tc
  meas tran qq integ imc from=$&ts to=$&tq
  let tp = ts - 1e-6
  meas tran ip avg imc from=$&tp to=$&ta
  meas tran ib find v(ibh0) at=$&ts
  meas tran de avg v(d0) from=$&ts to=$&tq
  meas tran dcm avg v(detcom) from=$&ts to=$&tq
  let sw_$c = va - vb
  let q_$c = qq
  let r_$c = 100 * (1 - qq / (ip * tint))
  let ib_$c = ib * 1e-6
  let xa_$c = xa
  let xb_$c = xb
  let mm_$c = 1e3 * (drb - xb - dsb)
  let de_$c = 1e6 * (de - dcm)
  let dd_$c = de
end

let cl = q_lo100_40 / sw_lo100_40
let ch = q_hi1000_400 / sw_hi1000_400
let v1 = 1e12 * cl
let v2 = 1e12 * ch
echo "c_int_low_pf = $&v1"
echo "c_int_high_pf = $&v2"

* zero signal right after the background sub-frame: INT's droop against Ibg
foreach c lo50 lo100
  let v1 = 1e9 * ib_{$c}_0
  let v2 = 100 * sw_{$c}_0 * cl / (ib_{$c}_0 * tint)
  echo "ibg_{$c}_na = $&v1"
  echo "dark_{$c}_pct = $&v2"
end
foreach c hi500 hi1000
  let v1 = 1e9 * ib_{$c}_0
  let v2 = 100 * sw_{$c}_0 * ch / (ib_{$c}_0 * tint)
  echo "ibg_{$c}_na = $&v1"
  echo "dark_{$c}_pct = $&v2"
end

* ramp loss: charge through MC over the window against the current it carried just
* before it, with the drain on VDUMP at INT's starting level
let v1 = 100 - r_lo100_40
echo "q_inj_low_pct = $&v1"
let v1 = 100 - r_lo50_40
echo "q_inj_low50_pct = $&v1"
let v1 = 100 - r_hi1000_400
echo "q_inj_high_pct = $&v1"
let v1 = 100 - r_hi500_400
echo "q_inj_high500_pct = $&v1"

* signal steps at the highest background, against the step's photocurrent
let v1 = 100 * (q_lo100_40 - q_lo100_0) / (40e-9 * tint)
echo "step_low_pct = $&v1"
let v1 = 100 * (q_lo100_5 - q_lo100_0) / (5e-9 * tint)
echo "step_low_5n_pct = $&v1"
let v1 = 100 * (q_lo100_40 - q_lo100_5) / (35e-9 * tint)
echo "step_low_5to40_pct = $&v1"
let v1 = 100 * (q_hi1000_400 - q_hi1000_0) / (0.4e-6 * tint)
echo "step_high_pct = $&v1"
let v1 = 100 * (q_hi1000_50 - q_hi1000_0) / (50e-9 * tint)
echo "step_high_50n_pct = $&v1"
let v1 = 100 * (q_hi1000_400 - q_hi1000_50) / (350e-9 * tint)
echo "step_high_50to400_pct = $&v1"

* MI's drain at 1.4 uA while integrating, in UT
let v1 = (xa_hi1000_400 - dd_hi1000_400) / (8.617e-5 * (v(p_temp)[0] + 273.15))
echo "mi_vds_hi1000_400_ut = $&v1"

foreach c lo50_40 lo100_5 lo100_40 hi500_400 hi1000_50 hi1000_400
  let v1 = sw_$c
  echo "int_swing_{$c}_v = $&v1"
end
foreach c lo100_0 lo100_40 hi1000_0 hi1000_400
  let v1 = xa_$c
  let v2 = xb_$c
  let v3 = mm_$c
  let v4 = de_$c
  echo "x0_start_{$c}_v = $&v1"
  echo "x0_end_{$c}_v = $&v2"
  echo "mc_margin_{$c}_mv = $&v3"
  echo "d0_err_{$c}_uv = $&v4"
end
.endc

.end
