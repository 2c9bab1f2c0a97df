.subckt skimmer ICAL SKB CAL PHI1 PHI2 SKIM PRESET RANGE VCS VPRE VDDSK VDD VSS

* local logic
* PHI1 is also held closed while PRESET is high, so MEMG follows MEMF to VPRE
* P1B comes one stage after P1, so the nfet switch opens before its dummy closes
XNP1 P1N  PHI1 PRESET VDD VSS skimmer_nor2
XIP1 P1   P1N    VDD VSS skimmer_inv
XIP1B P1B P1     VDD VSS skimmer_inv
XIP2 PHI2B PHI2  VDD VSS skimmer_inv
XIPR PRESETB PRESET VDD VSS skimmer_inv
XIRG RANGEB RANGE VDD VSS skimmer_inv

* 10:1 calibration mirror, units w/l 72/10
* 720 um2 a unit for a sigma of about 0.4 % at 50 nA at -40 C, w/l 7.2 for weak inversion at 50 nA
XMN_IN0 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN1 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN2 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN3 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN4 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN5 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN6 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN7 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN8 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_IN9 XD XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMN_OUT MO XG VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=10 ad=20.88 as=20.88 pd=144.58 ps=144.58

* drain-matching cascodes, same 10:1 units, gates on ICAL
* the kit's weak-inversion Early voltage of 5 to 9.5 V at any L would leave 1 to 11 % of
* ratio error from the drain difference, so MO is held at XD. w/l 10 stays in weak inversion.
XMN_CI0 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI1 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI2 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI3 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI4 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI5 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI6 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI7 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI8 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CI9 ICAL ICAL XD VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN_CO MCD ICAL MO VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror gate hold
* the input diode is closed only while CAL is high, so the 19 pF gate keeps its level between
* memorize phases instead of running down with no current in it
XMS_DG XD CAL XG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration switch
* w 2 keeps its drop small enough for MN_CO at ss_cold in the high range
XMS_CAL SKO CAL MCD VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset path: the memory, its gate on VPRE, feeds the output unit as a diode
* this sets XG to the mid-background level of the range in force while PRESET is high,
* and the memory's current has a sink, so nothing drifts
XMS_PA SKO PRESET XG VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS_PB XG PRESET MO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* memory, pfet_01v8_lvt w/l 1/20
* pfet_01v8 would need VSG 1.24 to 1.31 V at ss_cold. w/l 1/20 keeps gm/ID at 5 to 10, and the
* VSG it leaves at ff_hot (0.48 V at 50 nA) is what the memory and its cascode share in memorize.
XMP_MEM1 A1 MEMG VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 9x section, nine units of the 1x, so both sections run at one density; gate on G9
XMP_MEM9_1 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_2 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_3 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_4 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_5 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_6 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_7 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_8 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_MEM9_9 A9 G9 VDDSK VDDSK sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 9x gate: on MEMG in the high range, on VPRE in the low range
* in the low range its 1.5 pF of channel then stays off the memorize, and it comes back at a
* range change already near MEMG. minimum size, since its junctions leak onto MEMG.
XMG9N MEMG RANGE G9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG9P MEMG RANGEB G9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMV9N VPRE RANGEB G9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMV9P VPRE RANGE G9 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascodes, gate VCS, one a section so both carry the same density
* w/l 8/3 stays in weak inversion, so VSG moves little between 50 and 100 nA. L 3 holds the
* memory's drain better than L 1 or 2 when SKO drops from the memorize level to SKB.
* in the high range the 1x cascode's VSG also sets the 9x drain, since both run at one density.
XMP_CAS1 SKO VCS A1 VDDSK sky130_fd_pr__pfet_01v8_lvt W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP_CAS9 N9 VCS A9 VDDSK sky130_fd_pr__pfet_01v8_lvt W=72 L=3 ad=20.88 as=20.88 pd=144.58 ps=144.58

* range switch after the 9x cascode
* in the low range the 9x section and its cascode then sit at VDDSK with no current, and no
* node of theirs drifts onto SKO. a transmission gate, since SKO spans 0.4 to 1.5 V. L 0.5 and
* pfet_01v8 keep its off leakage into SKO well under 1 pA at 85 C.
XMR9N N9 RANGE SKO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR9P N9 RANGEB SKO VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* memory capacitors, 1 pF and 50 fF
XC0 MEMG VDDSK sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC1 MEMF VDDSK sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XC2 MEMG MEMF sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* PHI1 between MEMG and MEMF, half-width dummies on MEMG
* a transmission gate, because MEMG spans 0.7 to 1.5 V over the corners
XMS1N MEMF P1 MEMG VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS1P MEMF P1B MEMG VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD1N MEMG P1B MEMG VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P MEMG P1 MEMG VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PHI2 between MEMF and SKO, half-width dummies on MEMF
XMS2N SKO PHI2 MEMF VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2P SKO PHI2B MEMF VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD2N MEMF PHI2B MEMF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P MEMF PHI2 MEMF VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preset of MEMF to VPRE
XMSPN VPRE PRESET MEMF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSPP VPRE PRESETB MEMF VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* skim switch into X_k
* SKB sits at 0.4 to 0.7 V, so an nfet keeps VGS of 0.9 V or more at 1.62 V
XMS_SKIM SKO SKIM SKB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends skimmer

* minimum-size local logic
.subckt skimmer_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends skimmer_inv

.subckt skimmer_nor2 Y A B VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA M A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPB Y B M VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends skimmer_nor2
