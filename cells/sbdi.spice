.subckt sbdi D0 D1 D2 D3 INN OTAO INT SKB VDUMP SEL0 SEL1 SEL2 SEL3 STEER VCM VDD VSS
* steer non-overlap, shared by the four slices
* P enables dsel and QB releases dump. The L = 1 um delay pairs keep dsel and dump
* apart by more than a switch edge, so INT and VDUMP are never joined.
XIST  STB  STEER VDD VSS sbdi_inv
XNRP  P    STB   QD  VDD VSS sbdi_nor2
XNRQ  Q    STEER PD  VDD VSS sbdi_nor2
XIPB  PB   P     VDD VSS sbdi_invslow
XIPD  PD   PB    VDD VSS sbdi_invslow
XIQB  QB   Q     VDD VSS sbdi_invslow
XIQD  QD   QB    VDD VSS sbdi_invslow

XS0 D0 INN OTAO INT SKB VDUMP VCM SEL0 P QB VDD VSS sbdi_slice
XS1 D1 INN OTAO INT SKB VDUMP VCM SEL1 P QB VDD VSS sbdi_slice
XS2 D2 INN OTAO INT SKB VDUMP VCM SEL2 P QB VDD VSS sbdi_slice
XS3 D3 INN OTAO INT SKB VDUMP VCM SEL3 P QB VDD VSS sbdi_slice

* WIRE-EST: OTAO route to the four gsel switches, about 60 um
CWOTAO OTAO VSS 15f
* WIRE-EST: INT route from the four dsel switches, about 40 um
CWINT  INT  VSS 8f
* WIRE-EST: skim bus from the skimmer to the four ssel switches, about 40 um
CWSKB  SKB  VSS 8f
* WIRE-EST: VCM route to the four cascode gates, about 60 um
CWVCM  VCM  VSS 10f

* VCM decoupling, 1 pF
* When SKIM opens, the selected X falls by up to 0.3 V and kicks VCM through its cascode,
* which moves the drain of every held MI. Without it the kick was about 90 mV and a held
* detector moved 1.2 mV; with it 3 mV (sbdi_park).
XCVCM VCM VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
.ends sbdi

.subckt sbdi_slice D INN OTAO INT SKB VDUMP VCM SEL P QB VDD VSS
* local logic: dsel = SEL and P, dump = not SEL or not QB
XISL SELB SEL VDD VSS sbdi_inv
XISD SELD SELB VDD VSS sbdi_inv
XNDS DSB  SEL P  VDD VSS sbdi_nand2
XIDS DS   DSB    VDD VSS sbdi_inv
XNDP DP   SEL QB VDD VSS sbdi_nand2
XIDP DPB  DP     VDD VSS sbdi_inv

* injection device
* W/L 12/1 in moderate inversion: OTAO from 0.64 V at 50 nA (ff_hot) to 0.94 V at 1.4 uA
* (fs_cold), inside 0.45 to 0.95 V. W 8 read 0.956 V at fs_cold, where the cascode leaves
* MI only 4 to 5 UT of VDS in memorize.
XMI X G D VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* drain cascode
* X's charge, INT's swing over the cascode's gain, is lost from the signal, so MC needs
* both gain and little capacitance on X. W/L 4/1 nfet_01v8 has a gain of about 140 and
* adds about 15 fF to the 45 fF that the skimmer and the bus put on X. lvt W/L 4/1 has a
* gain of 90, and lvt W/L 24/4 put 240 fF of gate capacitance on X.
XMC DR VCM X VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* osel: gate load only, D sits at 0.35 V
XMOS INN SEL D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ssel: in series with the skimmer's current source, at most 1 uA; X is 0.45 to 0.85 V
XMSS SKB SEL X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gsel and the gate hold capacitor
* W 0.84 puts the pole of its resistance with CG near 12 MHz, a few degrees at the loop's
* 1 MHz crossover. Half-size dummies take back the channel charge at deselect: the n
* dummy closes on SELB and the p dummy on SELD, each after its main device has opened.
* CG 0.5 pF holds the gate over a 500 us frame at 85 C (sbdi_park).
XMGN OTAO SEL  G VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGP OTAO SELB G VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGND G SELB G VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGPD G SELD G VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCG G VSS sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* dsel: lvt pair over INT's 0.5 to 1.3 V at 1.62 V, ss, -40 C; 24.8 kohm at its worst
* (sbdi_switches), 10 mV at 0.4 uA, which the cascode does not see.
XMDN DR DS  INT VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDP DR DSB INT VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dump: holds the drain at VDUMP outside the integration window
XMPN DR DP  VDUMP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP DR DPB VDUMP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE-EST: D bump via and route to MI, osel
CWD  D  VSS 10f
* WIRE-EST: X between MI, MC and ssel
CWX  X  VSS 3f
* WIRE-EST: G between gsel, CG and MI
CWG  G  VSS 2f
* WIRE-EST: DR between MC, dsel and dump
CWDR DR VSS 2f
.ends sbdi_slice

* logic: minimum size, each drives a few fF of switch gate
.subckt sbdi_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sbdi_inv

* L 1 for about 0.4 ns a stage
.subckt sbdi_invslow Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sbdi_invslow

.subckt sbdi_nand2 Y A B VDD VSS
XMN1 Y  A N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 Y  A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 Y  B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sbdi_nand2

.subckt sbdi_nor2 Y A B VDD VSS
XMN1 Y  A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 Y  B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 Y  B N1  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sbdi_nor2
