* integrator.spice -- integration node INT of the Lewskim cell: capacitors, range switch, reset
*
* INT is reset high to VRST and falls while the selected injection drain is steered onto
* it (sbdi). INT's total capacitance -- CINT, the hold cap Ch of sample_hold while it
* tracks, switch junctions, the follower's input and wire -- is 0.88 pF with RANGE low and
* 8.8 pF with RANGE high, so 40 nA or 0.4 uA for 12 us gives 0.545 V at INT.
*   CRNG (7.92 pF) is switched at its bottom plate PL by MRG to VSS (gate RANGE), so the
*   switch sits at ~0 V whatever INT does (R4).
*   RST: PMOS (lvt) from VRST to INT, gate from a local inverter of RST. It opens while
*   INT is static and carries no current (the drain is on VDUMP then), so its charge
*   injection is a fixed offset at the reset level.
*   Issue 4, case 1 (history): in low range PL floats and follows INT's fall. Had it been
*   left at 0 V (high range during reset, then RANGE low), it would swing to about
*   -0.5 V, MRG would conduct (its drain becomes a source below VSS) and CRNG would load
*   INT again. Cure at the cause: while RST is on and RANGE is low, MPC precharges PL to
*   VRST, so CRNG starts every low-range integration with zero charge and PL then falls
*   with INT from VRST, staying above VSS. In high range MPC is off and MRG holds PL at VSS.
*   Change RANGE only while RST is on: the plate's 1.2 V step couples into INT and RST
*   restores it (tau about 0.2 us with 8.8 pF at ss_cold).
*
* Ports: INT RANGE RST VRST VDD VSS
* Sized for: VDD 1.62-1.98 V, -40..85 C, VRST ~ 1.2 V, INT 0.6-1.2 V (at most 0.62 V swing).
* Capacitor values were trimmed with benches/blocks/int_chain.sp at tt (full signal at INT).

.subckt integrator INT RANGE RST VRST VDD VSS
* --- local logic ---------------------------------------------------------------------
XIR  RSTB  RST   VDD VSS integrator_inv
XIG  RNGB  RANGE VDD VSS integrator_inv
* PCB low (precharge on) only while RST is high and RANGE is low.
XNPC PCB   RST RNGB VDD VSS integrator_nand2
* --- capacitors ---------------------------------------------------------------------
* CINT: the low-range MIM, 2 fF/um2 (W+0.15)(L+0.15) = 0.649 pF: 0.88 pF less Ch (0.102 pF),
* the floating plate's series load (~0.085 pF) and ~0.045 pF of junctions, follower input
* and wire. Trimmed at tt on INT's capacitance as int_chain measures it (charge MI drew
* through dsel over INT's swing), not on the swing, which also carries the loop's loss.
XCINT INT VSS sky130_fd_pr__cap_mim_m3_1 W=17.87 L=17.87
* CRNG: 2 fF/um2 x 63.25^2 = 8.00 pF: 7.92 pF plus the plate's series load that INT no longer
* sees once PL is grounded; trimmed at tt to 8.80 pF total (int_chain). Drawn as an array.
XCRNG INT PL sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
* --- range switch on the bottom plate -----------------------------------------------------
* MRG: nfet_01v8 W/L 2/0.5 at PL ~ 0 V with VGS = VDD: ron 0.85-1.1 kohm over corners
* (int_switches), tau with 7.92 pF < 10 ns. Its IR drop (<= 1 mV at 0.4 uA) vanishes once the current stops,
* so ron does not enter the sample. L = 0.5 (not 0.15) cuts its off-state leakage from PL
* in low range at 85 C, which would otherwise discharge INT through CRNG.
XMRG PL RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPC: plate precharge to VRST (low range, during reset). Weak on purpose (lvt W/L 0.42/1,
* 54-94 kohm at VRST over corners, int_switches): when RANGE falls during reset, PL charges
* through MPC while RST holds INT, so INT rises only ron_RST/(ron_RST + ron_MPC) of the
* plate's step: +47 mV at tt, +60 mV at ff_hot (int_chain), never above VDD. Tau ~ (ron_MPC
* + ron_RST) x 7.92 pF ~ 0.8 us at ss_cold: RANGE must fall >= 8 us before RST opens (the
* bench gives 10 us; the issue-4 swing then matches within 0.003 mV at ss_cold). lvt: VSG =
* VRST ~ 1.2 V at ss_cold needs the low VT. Body on VDD: PL's p+ junction stays reverse biased.
XMPC PL PCB VRST VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- reset switch ----------------------------------------------------------------------
* MRST: pfet_01v8_lvt (pfet_01v8 has VT ~ 1.17 V at ss_cold, dark at VSG = 1.2 V). W/L 1/0.35:
* ron 8.5 kohm at VRST = 1.2 V at ss_cold, 17.6 kohm large-signal from INT = 0.65 V
* (int_switches); 8.8 pF resets with tau ~ 0.1-0.15 us, far inside the reset + memorize
* window (>= 15 us). Kept small: its channel charge at opening puts INT 1.3-2.6 mV above
* VRST (a fixed offset at the reset level, int_chain) and its junction sits on INT.
XMRST INT RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- estimated wire loads -------------------------------------------------------------
* WIRE-EST: estimated wire load, removed when drawn (INT over the MIM array to RST and SH, ~50 um)
CWINT INT VSS 10f
* WIRE-EST: estimated wire load, removed when drawn (bottom plate PL of CRNG (M3, ~4000 um2) to substrate)
CWPL  PL  VSS 80f
.ends integrator

* Local logic, minimum size: drives one switch gate each.
.subckt integrator_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends integrator_inv

.subckt integrator_nand2 Y A B VDD VSS
XMN1 Y  A N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP1 Y  A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMP2 Y  B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends integrator_nand2
