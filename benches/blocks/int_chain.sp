int_chain: sbdi + integrator + sample_hold + follower, one detector, both ranges and the issue-4 case
* Plain deck for tools/blocksim, CELLS="sbdi integrator sample_hold follower".
* No skimmer: detector 0 carries the signal current alone (0.4 uA high range, 40 nA low).
* Three sub-frames, each: reset (RST), RST opens, STEER high 12 us (drain on INT), STEER low,
* SH falls 2 us later, HOLD read through the follower.
*   A  high range (RANGE high all along).
*   B  issue 4, case 1: RANGE falls during B's reset, right after the high-range frame A,
*      so the bottom plate starts at 0 V; then a low-range full-signal integration.
*   C  low range after a low-range reset: must give B's swing (history-free).
* Before the transient two operating points give OTAO at 5 nA and at 1.4 uA (R6: read the
* 5 nA one at ff_hot and the 1.4 uA one at ss_cold).
* Prints (V unless named): int_swing_high_v, int_swing_low_after_high_v, int_swing_low_v,
*   full_err_high_pct, full_err_low_pct (vs 0.545 V), issue4_diff_mv (B - C), out_swing_*_v,
*   c_int_*_pf (charge MI drew through dsel over INT's swing: INT's capacitance),
*   q_inj_*_pct (that charge over Iph x 12 us: what the loop delivered of the signal),
*   hold_ped_*_mv (HOLD - INT after SH falls), int_reset_offset_mv (INT after RST opens - VRST),
*   pl_min_low_v (bottom plate's lowest level in B), d0_err_*_mv (D_k - DETCOM while integrating),
*   hold_droop_70us_mv (HOLD 81.9..151.9 us, INT at VRST),
*   otao_*_v, vd1_parked_v (detector 1, parked at VGPARK with 75 nA), otao_5na_v, otao_1u4_v.

.param tr=2n
* VGPARK at the tt value for the low range's mid background (75 nA): see the hand-back table.
.param vgpark=0.75

VDD   vdd    0 {vdd}
VRST  vrst   0 1.2
VDUMP vdump  0 1.2
VDET  detcom 0 0.35
VGP   vgpark 0 {vgpark}

* --- control pins (0/VDD logic) -----------------------------------------------------
* RST high 0..8u, 25u..36u, 53u..64u, from 81u. SH follows RST's rise (A, B) and falls 2 us
* after STEER ends; after C it stays low to 152u: HOLD's droop over 70 us with INT back at VRST.
VRSTC rst 0 PWL(0 {vdd} 8u {vdd} {8u+tr} 0 25u 0 {25u+tr} {vdd} 36u {vdd} {36u+tr} 0
+ 53u 0 {53u+tr} {vdd} 64u {vdd} {64u+tr} 0 81u 0 {81u+tr} {vdd})
VSTEER steer 0 PWL(0 0 9u 0 {9u+tr} {vdd} 21u {vdd} {21u+tr} 0
+ 37u 0 {37u+tr} {vdd} 49u {vdd} {49u+tr} 0 65u 0 {65u+tr} {vdd} 77u {vdd} {77u+tr} 0)
VSH   sh 0 PWL(0 {vdd} 23u {vdd} {23u+tr} 0 25u 0 {25u+tr} {vdd} 51u {vdd} {51u+tr} 0
+ 53u 0 {53u+tr} {vdd} 79u {vdd} {79u+tr} 0)
* RANGE falls 1 us into B's reset, 10 us before RST opens.
VRANGE range 0 PWL(0 {vdd} 26u {vdd} {26u+tr} 0)
VSEL0 sel0 0 {vdd}
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VRSEL rsel 0 {vdd}

* --- detector stand-ins: 100 kohm || 1 pF || photocurrent, cathode D_k, anode DETCOM -------
* Photocurrent leaves D_k. Detector 0: signal only; it drops to 40 nA at 25 us (B's reset).
ISIG0 d0 detcom PWL(0 0.4u 25u 0.4u 25.1u 40n)
IX0   d0 detcom DC 0
RD0   d0 detcom 100k
CD0   d0 detcom 1p
* Detectors 1..3: parked in plain direct injection at a mid low-range background.
IB1 d1 detcom 75n
RD1 d1 detcom 100k
CD1 d1 detcom 1p
IB2 d2 detcom 75n
RD2 d2 detcom 100k
CD2 d2 detcom 1p
IB3 d3 detcom 75n
RD3 d3 detcom 100k
CD3 d3 detcom 1p

* --- OTA: BEHAVIOURAL STAND-IN (not the real ota block, which another helper writes) -------
* Gain 1e4, one pole at 100 Hz (GBW 1 MHz), output limited to 0.2..1.5 V; (+) is DSENSE
* (the detector common, 0.35 V), (-) is INN.
GOTA 0 ota1 detcom inn 1e-4
ROTA ota1 vmid 1e8
COTA ota1 vmid 15.915p
VMID vmid 0 0.7
BCLP ota1 0 I = (v(ota1) > 1.5 ? (v(ota1)-1.5)*1e-3 : 0) + (v(ota1) < 0.2 ? (v(ota1)-0.2)*1e-3 : 0)
BOUT otao 0 V = max(0.2, min(1.5, v(ota1)))

* --- blocks under test ---------------------------------------------------------------------
XSBDI d0 d1 d2 d3 inn otao int skb vgpark vdump sel0 sel1 sel2 sel3 steer vdd 0 sbdi
XINT  int range rst vrst vdd 0 integrator
XSH   int hold sh vdd 0 sample_hold
XSF   hold out rsel vdd 0 follower
* skimmer absent: SKB only sees the selected detector through ssel
RSKB skb 0 1e12
* column load: 1 uA sink and 2 pF
ICOL out 0 1u
CCOL out 0 2p

* gmin down from 1e-12: the default puts ~1 pA of numerical leakage across the junctions on HOLD
* (1 mV of false droop in 70 us); the kit's own junction leakage is left to act.
.option gmin=1e-15

.control
set noaskquit
* --- R6: OTAO at the extremes of MI's current (dump on, RST on, op) --------------------------
alter ix0 dc = -0.395e-6
op
echo "otao_5na_v = $&v(otao)"
alter ix0 dc = 1.0e-6
op
echo "otao_1u4_v = $&v(otao)"
alter ix0 dc = 0
* --- transient ------------------------------------------------------------------------------
save int hold out otao d0 d1 xint.pl @m.xsbdi.xs0.xmi.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5n 152u 0 50n
* A: high range
meas tran ia0 find v(int) at=8.9u
meas tran ia1 find v(int) at=22.9u
meas tran oa0 find v(out) at=8.9u
meas tran oa1 find v(out) at=24.9u
meas tran ha1 find v(hold) at=24.9u
meas tran ea avg v(d0) from=10u to=21u
meas tran ta avg v(otao) from=10u to=21u
* B: low range right after a high-range frame (issue 4)
meas tran ib0 find v(int) at=36.9u
meas tran ib1 find v(int) at=50.9u
meas tran ob0 find v(out) at=36.9u
meas tran ob1 find v(out) at=52.9u
meas tran hb1 find v(hold) at=52.9u
meas tran plb min v(xint.pl) from=36u to=52u
meas tran eb avg v(d0) from=38u to=49u
meas tran tb avg v(otao) from=38u to=49u
* C: low range after a low-range reset
meas tran ic0 find v(int) at=64.9u
meas tran ic1 find v(int) at=78.9u
meas tran oc0 find v(out) at=64.9u
meas tran oc1 find v(out) at=81.9u
meas tran hc1 find v(hold) at=81.9u
meas tran vp1 avg v(d1) from=60u to=80u
* charge MI drew while its drain was steered onto INT (STEER windows 9..21, 37..49, 65..77 us)
let imi = @m.xsbdi.xs0.xmi.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran qa integ imi from=9.001u to=21.001u
meas tran qb integ imi from=37.001u to=49.001u
meas tran qc integ imi from=65.001u to=77.001u
meas tran hc2 find v(hold) at=151.9u
let swa = ia0 - ia1
let swb = ib0 - ib1
let swc = ic0 - ic1
let erra = 100*(swa/0.545 - 1)
let errc = 100*(swc/0.545 - 1)
let dbc = 1e3*(swb - swc)
let cha = 1e12*qa/swa
let chc = 1e12*qc/swc
let inja = 100*qa/(0.4e-6*12e-6)
let injc = 100*qc/(40e-9*12e-6)
let osa = oa0 - oa1
let osb = ob0 - ob1
let osc = oc0 - oc1
let pa = 1e3*(ha1 - ia1)
let pb = 1e3*(hb1 - ib1)
let pc = 1e3*(hc1 - ic1)
let roff = 1e3*(ic0 - 1.2)
let droop = 1e3*(hc2 - hc1)
let dea = 1e3*(ea - 0.35)
let dec = 1e3*(eb - 0.35)
echo "int_swing_high_v = $&swa"
echo "int_swing_low_after_high_v = $&swb"
echo "int_swing_low_v = $&swc"
echo "full_err_high_pct = $&erra"
echo "full_err_low_pct = $&errc"
echo "issue4_diff_mv = $&dbc"
echo "c_int_high_pf = $&cha"
echo "c_int_low_pf = $&chc"
echo "q_inj_high_pct = $&inja"
echo "q_inj_low_pct = $&injc"
echo "out_swing_high_v = $&osa"
echo "out_swing_low_after_high_v = $&osb"
echo "out_swing_low_v = $&osc"
echo "out_reset_level_v = $&oc0"
echo "hold_ped_high_mv = $&pa"
echo "hold_ped_low_after_high_mv = $&pb"
echo "hold_ped_low_mv = $&pc"
echo "int_reset_offset_mv = $&roff"
echo "hold_droop_70us_mv = $&droop"
echo "pl_min_low_v = $&plb"
echo "d0_err_high_mv = $&dea"
echo "d0_err_low_mv = $&dec"
echo "otao_high_v = $&ta"
echo "otao_low_v = $&tb"
echo "vd1_parked_v = $&vp1"
wrdata int_chain.dat v(int) v(hold) v(out) v(otao) v(xint.pl) v(d0)
.endc
.end
