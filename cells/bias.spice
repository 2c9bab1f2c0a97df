.subckt bias IBIAS VBP VCP VCN VCS VCM VPRE VDD VSS

* reference stack, every gate on the IBIAS diode
* MA is a replica of the ota's nmos cascode at its density, so VCN - X is its VGS
XMA   IBIAS IBIAS X    VSS sky130_fd_pr__nfet_01v8 W=12 L=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MB1 and MB2 in triode repeat the ota's degeneration, so X tracks its mirror node
* the 6:5 split puts VCP where the input pair keeps 0.175 to 0.2 V of VSD
XMB1  X     IBIAS VCP  VSS sky130_fd_pr__nfet_01v8 W=1 L=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2  VCP   IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ota line
* VCN carries no current. the series device and C3 keep OUT's swing, coupled in through the
* ota's cascode gates, off the node that the VBP, VCS and VPRE copies share.
XMFN  IBIAS VDD   VCN  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3   VCN   VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* copy 2, 0.2 uA into the VBP diode: MA at w/5, the triode legs at l x 2.1
XMA2  VBP   IBIAS X2   VSS sky130_fd_pr__nfet_01v8 W=2.4 L=6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMB2A X2    IBIAS X2B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2B X2B   IBIAS Y2   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2C Y2    IBIAS Y2B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2D Y2B   IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tail replica at the tail's L, w 7 against 200
XMPB  VBP   VBP   VDD  VDD sky130_fd_pr__pfet_01v8 W=7 L=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* copy 3, 0.1 uA into the VCS generator: MA at w/l 0.2, the triode legs at l x 4.2
XMA3  VCS   IBIAS X3   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3A X3    IBIAS X3B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3B X3B   IBIAS X3C  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3C X3C   IBIAS X3D  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3D X3D   IBIAS Y3   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3E Y3    IBIAS Y3B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3F Y3B   IBIAS Y3C  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3G Y3C   IBIAS Y3D  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3H Y3D   IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VCS generator: a memory replica (w/l 1/40) in triode over a cascode replica (w/l 8/3), both
* gates on VCS. VDD - VCS is then the cascode's VSG plus a VSD that follows the memory's VDsat,
* so it tracks both edges of its window: the memory's VDsat + 50 mV at 100 nA, and at ff_hot
* about 0.80 V, above which the cascode goes deep into triode in memorize at 50 nA.
XMCT1 NCT1  VCS   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCT2 NCT2  VCS   NCT1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB  VCS   VCS   NCT2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy 4, 37.5 nA into the VPRE diode: MA at w/l 0.075, the triode legs at l x 11.2
XMA4  VPRE  IBIAS X4   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4A X4    IBIAS X4B  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4B X4B   IBIAS X4C  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4C X4C   IBIAS X4D  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4D X4D   IBIAS X4E  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4E X4E   IBIAS X4F  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4F X4F   IBIAS X4G  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4G X4G   IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VPRE diode, a replica of the memory at its density at 75 nA, the middle of either range
XMPR1 VPRE  VPRE  NPR  VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2 NPR   VPRE  VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM, the gate bias of the four drain cascodes
* three 30 nA copies of the reference stack, one into the mirror's diode and one under each
* level shift
XGCP GPG IBIAS VSS bias_vcm_copy
XGC1 GN1 IBIAS VSS bias_vcm_copy
XGC2 GN2 IBIAS VSS bias_vcm_copy

* 2:1:1 mirror of equal units, 15 nA into each diode
XGMP1A GPG GPG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGMP1B GPG GPG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGMP2 GM1 GPG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGMP3 VCM GPG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two level shifts on the reference gate: VCM = V(IBIAS) + (VGS(MD1) - VGS(MF1)) + (VGS(MD2) - VGS(MF2))
* the reference gate falls about 0.5 mV/K, close to the 0.6 mV/K at which the cascode's window
* moves (int_chain with VCM forced), and each standard-over-lvt pair adds 0.13 to 0.15 V at
* every corner. MF1 is 1.4 um wide to put VCM 7 to 17 mV above the level at which MI keeps 4 UT
* at 1.4 uA at 85 C. A common error of the copies cancels within each pair; an error of
* IBIAS moves VCM by 18 mV for 10 % (tt).
XGMF1 VDD IBIAS GN1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.4 L=4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XGMD1 GM1 GM1 GN1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGMF2 VDD GM1 GN2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGMD2 VCM VCM GN2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias

* one VCM copy: MA at 0.03 of its W/L, MB as 14 legs of L 11
.subckt bias_vcm_copy D IBIAS VSS
XMA D IBIAS X0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB1 X0 IBIAS X1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2 X1 IBIAS X2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3 X2 IBIAS X3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB4 X3 IBIAS X4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB5 X4 IBIAS X5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB6 X5 IBIAS X6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB7 X6 IBIAS X7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB8 X7 IBIAS X8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB9 X8 IBIAS X9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB10 X9 IBIAS X10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB11 X10 IBIAS X11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB12 X11 IBIAS X12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB13 X12 IBIAS X13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB14 X13 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=11 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bias_vcm_copy
