* sbdi.spice -- shared buffered direct injection front end of the Lewskim cell
*
* Four injection transistors MI_k (one per detector of the 2x2 group) share one OTA
* (outside this block). Photocurrent leaves the cell into each detector cathode D_k,
* so MI_k is an NMOS with its source on D_k: it pulls charge from INT (reset high,
* falls) while its detector is selected and STEER is high, and from VDUMP otherwise.
* Per detector k (SEL_k one-hot, active high):
*   osel  D_k   -> INN     OTA's (-) input senses the selected detector
*   gsel  OTAO  -> G_k     OTA output drives the selected MI gate        (TG, lvt)
*   park  VGPARK-> G_k     non-selected gates parked: plain direct injection (TG, lvt)
*   dsel  DR_k  -> INT     selected drain on INT while STEER is high      (TG, lvt)
*   dump  DR_k  -> VDUMP   every other time                               (TG, lvt)
*   ssel  D_k   -> SKB     skimmer current into the selected detector
* The integration window is set by STEER (dsel/dump), so RST opens and SH samples on a
* static INT (R4). A non-overlap generator on STEER makes dsel and dump break before
* make: at the end of integration INT (~0.65 V) and VDUMP (~1.2 V) are never joined.
*
* Ports: D0 D1 D2 D3 INN OTAO INT SKB VGPARK VDUMP SEL0 SEL1 SEL2 SEL3 STEER VDD VSS
* Sized for: VDD 1.62-1.98 V, -40..85 C, D_k at 0.35 V (detector bias 0 V), MI current
* 5 nA (ff_hot, smallest skimmed signal) to 1.4 uA (ss_cold), INT 0.45-1.3 V,
* OTAO 0.45-0.95 V, VDUMP = VRST ~ 1.2 V, VGPARK ~ 0.75-0.84 V (see the bench notes).
* Switch sizes come from benches/blocks/int_switches.sp (ron over 0.5-1.3 V at ss_cold).

.subckt sbdi D0 D1 D2 D3 INN OTAO INT SKB VGPARK VDUMP SEL0 SEL1 SEL2 SEL3 STEER VDD VSS
* --- STEER non-overlap generator, shared by the four slices -------------------------
* P  = dsel enable: rises after Q has fallen, falls before Q rises again.
* QB = complement of Q (Q = dump enable of the selected slice).
* The P->PD and Q->QD delay pairs use L = 1 um inverters (about 0.3-0.5 ns each), so the
* gap between dsel off and dump on is well above the TG gate edge times.
XIST  STB  STEER VDD VSS sbdi_inv
XNRP  P    STB   QD  VDD VSS sbdi_nor2
XNRQ  Q    STEER PD  VDD VSS sbdi_nor2
XIPB  PB   P     VDD VSS sbdi_invslow
XIPD  PD   PB    VDD VSS sbdi_invslow
XIQB  QB   Q     VDD VSS sbdi_invslow
XIQD  QD   QB    VDD VSS sbdi_invslow
* --- four detector slices ---------------------------------------------------------
XS0 D0 INN OTAO INT SKB VGPARK VDUMP SEL0 P QB VDD VSS sbdi_slice
XS1 D1 INN OTAO INT SKB VGPARK VDUMP SEL1 P QB VDD VSS sbdi_slice
XS2 D2 INN OTAO INT SKB VGPARK VDUMP SEL2 P QB VDD VSS sbdi_slice
XS3 D3 INN OTAO INT SKB VGPARK VDUMP SEL3 P QB VDD VSS sbdi_slice
* --- estimated wire loads ---------------------------------------------------------
* WIRE-EST: estimated wire load, removed when drawn (OTAO route to four gsel TGs, ~60 um M1/M2)
CWOTAO OTAO VSS 15f
* WIRE-EST: estimated wire load, removed when drawn (INT route from the four dsel TGs, ~40 um)
CWINT  INT  VSS 8f
.ends sbdi

* One detector's slice: MI, its six switches and their local gate logic.
.subckt sbdi_slice D INN OTAO INT SKB VGPARK VDUMP SEL P QB VDD VSS
* --- local logic: SELB; DS/DSB = dsel (SEL and P); DP/DPB = dump (not SEL or Q) ------
XISL SELB SEL VDD VSS sbdi_inv
XNDS DSB  SEL P  VDD VSS sbdi_nand2
XIDS DS   DSB    VDD VSS sbdi_inv
XNDP DP   SEL QB VDD VSS sbdi_nand2
XIDP DPB  DP     VDD VSS sbdi_inv
* --- injection transistor -----------------------------------------------------------
* MI: W/L = 8/1. With VSB = 0.35 V it needs VGS 0.58 V at 1.4 uA at ss_cold (OTAO 0.934 V,
* 16 mV under the 0.95 V ceiling of R6) and 0.21 V at 5 nA at ff_hot (OTAO 0.564 V,
* 114 mV over the 0.45 V floor): int_chain prints 0.932 V and 0.563 V. gm/ID 22-34
* over 40 nA..1.4 uA (moderate to weak inversion), so gm_inj stays high for injection
* efficiency while the OTA keeps its output range. L = 1 um: gm/gds 75-89 with the drain
* between 0.65 and 1.2 V (dc sweeps, all corners). The drain ramps 0.55 V with INT, so the OTA must
* ramp OTAO by 0.55 V/(gm/gds) ~ 7 mV, which costs an input error ramp/(2 pi GBW) and a
* loss of that over Rd from the signal: 1/((gm/gds) 2 pi GBW Rd Cint) = 1.9 % on the low
* range with a 1 MHz OTA, 0.9 % at 2.5 MHz (int_chain q_inj_low_pct, tt). L = 2 buys only
* 25 % more gm/gds for 4x the gate load on OTAO; a cascode on MI's drain would be the cure
* (needs a bias; not in this first cut).
XMI DR G D VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- osel: D_k to the OTA (-) input. D_k sits at 0.35 V, so an nfet_01v8 with VGS >= 1.27 V
* is well on at every corner; no DC current (gate input), min size for least charge on D_k.
XMOS INN SEL D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
* --- ssel: D_k to the skimmer. Carries at most 1 uA at 0.35 V: nfet_01v8 W/L 1/0.15 with
* VGS >= 1.27 V is ~1-2 kohm (hand estimate), a few mV, and the skimmer is a current source.
XMSS SKB SEL D VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- gsel: OTAO to G_k, 0.45-0.95 V: TG of lvt devices (R4); gate node only, so min
* size (L 0.35 is the lvt minimum); ron <= 51 kohm over 0.45-0.95 V at ss_cold
* (int_switches), tau with MI's ~60 fF gate ~3 ns.
XMGN OTAO SEL  G VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
XMGP OTAO SELB G VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
* --- park: VGPARK to G_k when not selected; same TG as gsel (same voltage range).
XMKN VGPARK SELB G VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1
XMKP VGPARK SEL  G VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1
* --- dsel: DR to INT, 0.45-1.3 V: lvt TG (a plain nfet_01v8 goes dark above ~0.8 V at
* 1.62 V, ss, -40 C). It carries MI's current (<= 1.4 uA); its ron over 0.5-1.3 V at
* ss_cold peaks at ~0.9 V, where both devices are weakest: W/L 0.84/0.35 gives ~26 kohm
* (0.42/0.35 gave 51 kohm), < 40 mV at 1.4 uA, so MI's drain stays >= 0.2 V over its
* source at the bottom of the swing. Small W keeps its junctions (part of INT's
* 0.88 pF) and its charge injection onto INT (~1 fC, mostly a gain term) small.
XMDN DR DS  INT VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDP DR DSB INT VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* --- dump: DR to VDUMP (~1.2 V, where the lvt TG is ~21 kohm at ss_cold: < 30 mV at 1.4 uA);
* min size, it only has to hold the parked drain near VDUMP.
XMPN DR DP  VDUMP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP DR DPB VDUMP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- estimated wire loads ---------------------------------------------------------
* WIRE-EST: estimated wire load, removed when drawn (D_k: bump pad via and route to MI, osel, ssel)
CWD  D  VSS 10f
* WIRE-EST: estimated wire load, removed when drawn (drain node DR_k between MI, dsel and dump)
CWDR DR VSS 2f
.ends sbdi_slice

* Local logic. Minimum-size static CMOS (nfet W 0.42, pfet W 0.84, L 0.15): they drive
* only switch gates (< 5 fF), so a few tens of ps per stage is plenty.
.subckt sbdi_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends sbdi_inv

* Delay inverter of the non-overlap generator: L = 1 um for ~0.3-0.5 ns per stage.
.subckt sbdi_invslow Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
.ends sbdi_invslow

* Y = not (A and B): series nfets W 0.42 (twice the inverter's width would only speed a
* gate that needs none), parallel pfets W 0.84.
.subckt sbdi_nand2 Y A B VDD VSS
XMN1 Y  A N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP1 Y  A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMP2 Y  B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends sbdi_nand2

* Y = not (A or B): parallel nfets W 0.42, series pfets W 0.84.
.subckt sbdi_nor2 Y A B VDD VSS
XMN1 Y  A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMN2 Y  B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMP2 Y  B N1  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends sbdi_nor2
