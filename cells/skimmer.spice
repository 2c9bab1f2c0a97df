* skimmer -- memory-function current skimmer of the Lewskim cell (first cut, schematic)
*
* Ports (in order):
*   ICAL   calibration current input: the bench pushes 10 x Ibg INTO this pin during memorize only
*   SKO    skimmer output node (drain of the cascodes; diode node of the memory in memorize)
*   SKB    skim bus: to the select switches and the selected detector node (held near 0.35 V)
*   CAL    high: mirror output connected to SKO (memorize)
*   PHI1   high: MEMG-MEMF switch closed (memorize)
*   PHI2   high: MEMF-SKO switch closed (memorize and fine)
*   SKIM   high: SKO connected to SKB (skim, integrate, sample)
*   RANGE  low: 50-100 nA (1x section); high: 0.5-1 uA (1x + 9x sections)
*   VCS    cascode gate bias, VDD - x (see the window below)
*   VDDSK  source supply of the memory (same voltage as VDD; the skimmed current is I(VDDSK))
*   VDD    supply of switches, dummies and local inverters
*   VSS    ground
* Sized for: 1.62-1.98 V, -40 to 85 C, tt/ss/ff/sf/fs; Ibg 50-100 nA (RANGE=0) and 0.5-1 uA (RANGE=1).
*
* Topology: ICAL -> 10:1 nfet_01v8 mirror (MN_IN x10 : MN_OUT x1, separate units); the mirror pair's
* drains are matched by a self-biased nfet cascode pair (MN_CI x10 : MN_CO x1, gates on ICAL), because
* the kit's nfet_01v8 has VA of only about 9 V in weak inversion at every L (1 to 20 um, tt, 50 nA:
* about 10 %/V of drain difference) while SKO sits 0.1 to 1.1 V above the mirror's gate over the
* corners. Mirror output -> CAL -> SKO. Memory: MP_MEM1 (1x) and MP_MEM9 (9x, enabled by RANGE through
* MP_RNG in its drain leg) share MEMG; each section has its own cascode (MP_CAS1, MP_CAS9, gate VCS),
* so the cascode's current density, hence its VSG, is the same on both ranges.
* Memory gate held by C0 (MEMG-VDDSK), C1 (MEMF-VDDSK), C2 (MEMG-MEMF). PHI1 between MEMG and MEMF,
* PHI2 between MEMF and SKO: transmission gates, because MEMG/MEMF sit 0.69 V (ss_cold) to 1.50 V
* (ff_hot) and neither device alone conducts over that span; each with half-width dummies on the held
* side driven by the complement.

.subckt skimmer ICAL SKO SKB CAL PHI1 PHI2 SKIM RANGE VCS VDDSK VDD VSS

* ---------------- local inverters (complements) ----------------
* minimum devices: they drive only switch and dummy gates (a few fF)
XIP1 PHI1B PHI1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIN1 PHI1B PHI1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIP2 PHI2B PHI2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIN2 PHI2B PHI2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIPR RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XINR RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* ---------------- 10:1 calibration mirror ----------------
* Units W=72 L=10 (720 um2): sigma(dVT) = 3.4 mV um / sqrt(720 um2) = 0.13 mV a unit; at gm/ID 30
* (ss_cold, 50 nA, weak inversion) the 10:1 pair gives sigma(dI/I) about 0.4 %. W/L 7.2 keeps 50 nA in
* weak inversion (gm/ID 25 tt) and holds VGS at 1 uA a unit to 0.51 V tt (0.57 V with W=36 L=20), which
* leaves MN_CO 0.1 V of VDS at ss_cold, high range; a longer L buys nothing here, VA stays 9-12 V.
XMN_IN0 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN1 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN2 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN3 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN4 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN5 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN6 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN7 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN8 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_IN9 X X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
XMN_OUT MO X VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10
* Drain-matching cascodes, same 10:1 units: MO = V(ICAL) - VGS(MN_CO) = V(X) at equal current density
* (bench: |V(MO)-V(X)| <= 4.5 mV at every corner, against 0.2-1.1 V without them).
* W/L 10 keeps them in weak inversion up to 1 uA a unit (VDS(sat) about 0.1 V, so MN_CO needs
* SKO >= V(X) + 0.1 V: 0.1 V left at ss_cold, 1 uA); L=2 for a cascode gain of about 200.
XMN_CI0 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI1 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI2 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI3 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI4 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI5 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI6 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI7 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI8 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CI9 ICAL ICAL X VSS sky130_fd_pr__nfet_01v8 W=20 L=2
XMN_CO MCD ICAL MO VSS sky130_fd_pr__nfet_01v8 W=20 L=2
* CAL switch: carries the mirror current SKO -> MCD in memorize; where VDD - SKO is small it works as
* one more cascode (MCD drops, MN_CO stays saturated), so plain NMOS is enough.
XMS_CAL SKO CAL MCD VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15

* ---------------- memory ----------------
* pfet_01v8_lvt: pfet_01v8 needs VSG 1.24-1.31 V at ss_cold at 50-100 nA (W=1 L=20), which leaves SKO
* at 0.31-0.38 V, below the mirror's gate (R1). W=1 L=20 lvt: gm/ID 6.5 (tt) to 7.9 (ss_cold) at 100 nA,
* 8.4 to 10.3 at 50 nA; VSG 0.65-0.75 V tt, 0.84-0.91 V ss_cold, 0.48-0.59 V ff_hot: the lowest gm/ID
* that keeps SKO >= V(X) + 0.1 V at ss_cold (W=0.5 leaves SKO at 0.6 V there). Bench, end of memorize:
* VSG 0.48-0.93 V, gm/ID 5.3-10.1 over the five corners and both ranges.
XMP_MEM1 A1 MEMG VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20
* 9x section: same density as the 1x (W 9x), so both ranges hold MEMG at the same voltage span.
XMP_MEM9 D9 MEMG VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=9 L=20
* RANGE switch in the 9x leg, between the 9x drain and its cascode: inside the memorized loop, so its
* drop (about 10 mV at 0.9 uA) cancels. Not in the source leg: there, with RANGE low, the off section's
* source and drain float and drift at 85 C, and the drift reaches MEMG through the 9x gate capacitance
* (first cut, ff_hot: -0.3 mV on MEMG over the skim, 0.3-0.5 % on the low range). Here the off section
* sits at VSD = 0 with its drain held at VDDSK by its own channel, so its gate charge stays put.
XMP_RNG A9 RANGEB D9 VDDSK sky130_fd_pr__pfet_01v8 W=2 L=0.5
* Cascodes (gate VCS), one a section so each carries 50-100 nA on both ranges (one shared cascode
* would swing its VSG by 0.16 V between 50 nA and 1 uA and close the VCS window): W/L 2 puts them in
* weak inversion (VDS(sat) about 0.05 V), L=2 for gain; their source fixes the memory's drain in both
* phases. VCS = VDD - x: x must exceed VSG(CAS) + 0.3 V (memory saturated) and stay below
* VSG(MEM) + VSG(CAS) (cascode out of deep triode in memorize). Bench windows for |skim error| <= 1 %:
* x 0.7-1.3 tt, 0.8-1.5 ss_cold, 0.55-1.1 ff_hot, 0.7-1.3 sf_hot, 0.7-1.3 fs_cold; fixed x = 0.9
* passes all five (<= 0.33 %). Both edges follow the lvt threshold, so VCS is best made by a diode-
* connected pfet_01v8_lvt W=0.5 L=20 at 150 nA (x = 0.96 tt, 1.10 ss_cold, 0.82 ff_hot, 1.02 sf_hot,
* 0.91 fs_cold), a replica of the memory at 3 to 6 times its current density.
XMP_CAS1 SKO VCS A1 VDDSK sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XMP_CAS9 SKO VCS A9 VDDSK sky130_fd_pr__pfet_01v8_lvt W=36 L=2

* ---------------- memory capacitors (cap_mim_m3_1, top plate first) ----------------
* (W+0.15)(L+0.15) x 2 fF/um2: 22.21 -> 1.000 pF; 4.85 -> 50 fF
XC0 MEMG VDDSK sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC1 MEMF VDDSK sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC2 MEMG MEMF sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* ---------------- PHI1: MEMG <-> MEMF (transmission gate, dummies on MEMG) ----------------
* W=0.84 so that the half-width dummy is the minimum 0.42; nfet_01v8 L=0.15 conducts for MEMG below
* about VDD-0.8 V, pfet_01v8_lvt (L >= 0.35) above about 0.6 V. Junctions: 0.29 um diffusion length.
XMS1N MEMF PHI1 MEMG VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1P MEMF PHI1B MEMG VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD1N MEMG PHI1B MEMG VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P MEMG PHI1 MEMG VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- PHI2: MEMF <-> SKO (transmission gate, dummies on MEMF) ----------------
XMS2N SKO PHI2 MEMF VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2P SKO PHI2B MEMF VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD2N MEMF PHI2B MEMF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P MEMF PHI2 MEMF VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- SKIM: SKO <-> SKB ----------------
* SKB sits at 0.35 V, so an NMOS has VGS >= 1.27 V: W=1 gives some kohm against the 1 uA it carries.
XMS_SKIM SKO SKIM SKB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15

* ---------------- wire loads ----------------
* WIRE-EST: estimated wire load, removed when drawn
CW_MEMG MEMG VSS 10f
* WIRE-EST: estimated wire load, removed when drawn
CW_MEMF MEMF VSS 10f
* WIRE-EST: estimated wire load, removed when drawn
CW_SKO SKO VSS 20f

.ends skimmer
