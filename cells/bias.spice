* bias -- Lewskim bias generator: OTA tail, OTA cascode gates, skimmer cascode gate.
* Ports: IBIAS VBP VCP VCN VCS VDD VSS
*   IBIAS  reference input: 1 uA pushed INTO this pin by the bench (Iref 0 IBIAS 1u)
*   VBP    OTA tail gate (pfet_01v8 diode, 0.2 uA; tail is 200/2 against 7/2)
*   VCP    OTA PMOS cascode gate, 0.063 (fs_cold) to 0.084 V (sf_hot), tap of the reference stack
*   VCN    OTA NMOS cascode gate and gate of the OTA's triode degeneration (= IBIAS node),
*          0.855 (sf_hot) to 0.921 V (fs_cold)
*   VCS    skimmer PMOS cascode gate, VDD - 0.96 V at tt (pfet_01v8_lvt diode, 0.1 uA)
* Sized for VDD 1.62 to 1.98 V, -40 to 85 C, sky130A corners tt ss ff sf fs.
* Current: 1 uA (IBIAS) + 0.2 uA (VBP) + 0.1 uA (VCS): 1.280 uA at tt (2.30 uW), 1.252 ss_cold,
* 1.303 ff_hot, 1.294 sf_hot, 1.261 fs_cold (ota_ac bench, from a transient); budget 1.5 uA.
*
* Reference stack (all gates at VCN): IBIAS -> MA (saturated, replica of OTA cascode M6 at the
* same current density) -> X -> MB1 -> VCP -> MB2 -> VSS (both triode). VCN = VGS(MA) + X, so
* the OTA's mirror node N2 sits at about X (0.225 V cold to 0.281 V hot): X rises with the
* same triode devices (gate VCN) that degenerate the OTA mirror, keeping M7/M8 0.14-0.17 V above
* their degeneration. VCP is the MB1/MB2 tap: the input common mode (DSENSE, 0.35 V) is
* VSS-referenced and pair and cascode are the same device type, so a VSS-referenced VCP keeps
* the pair's VSD at 0.175-0.20 V at every corner.
* Copies 2 and 3 repeat the stack scaled 1/5 and 1/10 (W at the 0.42 um minimum, L scaled,
* each L at most 20 um per device, so long legs are split in series).
.subckt bias IBIAS VBP VCP VCN VCS VDD VSS
* VCN is the reference diode's gate node; zero-volt tie so both names exist as ports
VTIE IBIAS VCN 0
* MA: W/L 2 at 1 uA = OTA cascode W/L 5 at 2.5 uA (same density, VGS matches M5/M6)
XMA   IBIAS VCN X    VSS sky130_fd_pr__nfet_01v8 W=12 L=6
* MB1+MB2: triode, total L 11 at W 1 -> X = 0.225 (cold) to 0.281 V (hot); 6:5 split sets VCP
XMB1  X     VCN VCP  VSS sky130_fd_pr__nfet_01v8 W=1 L=6
XMB2  VCP   VCN VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=5
* copy 2: 0.2 uA into the VBP diode (MA W/5; MB legs W 0.42, L x2.1 as two series devices)
XMA2  VBP   VCN X2   VSS sky130_fd_pr__nfet_01v8 W=2.4 L=6
XMB2A X2    VCN X2B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3
XMB2B X2B   VCN Y2   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3
XMB2C Y2    VCN Y2B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25
XMB2D Y2B   VCN VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25
* VBP diode: tail replica, same L as the tail (2 um); W 7 vs 200 sets the tail to 4.86 uA at tt
* (4.24 uA at ss_cold, where the tail has only 0.15 V of VSD; 5.30 uA at ff_hot)
XMPB  VBP   VBP VDD  VDD sky130_fd_pr__pfet_01v8 W=7 L=2
* copy 3: 0.1 uA into the VCS diode (MA W/L 0.2; MB legs W 0.42, L x4.2 as four series devices)
XMA3  VCS   VCN X3   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.1
XMB3A X3    VCN X3B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3
XMB3B X3B   VCN X3C  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3
XMB3C X3C   VCN X3D  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3
XMB3D X3D   VCN Y3   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3
XMB3E Y3    VCN Y3B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25
XMB3F Y3B   VCN Y3C  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25
XMB3G Y3C   VCN Y3D  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25
XMB3H Y3D   VCN VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25
* VCS diode: pfet_01v8_lvt, W/L 0.42/24 as two series L = 12 legs (the model bins stop at L 20),
* 0.1 uA in strong inversion. The skimmer's window for VDD - VCS (skimmer_memory.sp, every
* corner) is 0.8 to 1.1 V wide open; L 24 centres it: VSG about 0.96 V at tt, tracking the
* skimmer's own pfet_01v8_lvt threshold over corners. Retune here: L sets VSG (L 12 gave 0.80 V).
XMCS1 VCS   VCS NCS  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12
XMCS2 NCS   VCS VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=12
.ends bias
