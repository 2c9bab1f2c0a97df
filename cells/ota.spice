* ota -- Lewskim SBDI amplifier: PMOS-input telescopic cascode, cascoded NMOS mirror load
*        with triode source degeneration, single-ended output, load/compensation cap inside.
* Ports: INP INN OUT VBP VCP VCN VDD VSS
*   INP  (+) DSENSE, about 0.35 V;  INN (-) selected detector node D_k (held at INP by the loop)
*   OUT  OTAO: drives the gate of the selected injection device MI_k, whose source is D_k
*        (D_k follows OUT), so OUT = A (INP - INN): output on the INN side, mirror diode on INP side
*   VBP, VCP, VCN from the bias block (tail gate; PMOS cascode gate 0.06-0.08 V; NMOS cascode
*        and degeneration gate 0.85-0.92 V)
* Sized for VDD 1.62 to 1.98 V, -40 to 85 C, sky130A tt ss ff sf fs (benches/blocks/ota_*.sp,
* sbdi_loop_est.sp). Tail 4.24 (ss_cold) to 5.30 uA (ff_hot), 4.86 uA at tt = 8.7 uW.
* Gain >= 81.7 dB over OUT 0.45-0.95 V at all five corners; GBW 0.96-1.13 MHz; input noise
* 29 nV/rtHz at tt, 32-33 nV/rtHz at 85 C (1 MHz): above the 25 nV target, see design notes.
* Headroom: the pair is pfet_01v8 (|VT| ~1 V) with its n-well at VDD. Body effect lifts its VSG
* most at high VDD, so its source sits at 1.31 V (sf_hot) to 1.50 V (fs_cold): the tail keeps
* 0.15 V at ss_cold 1.62 V and OUT still reaches 0.95 V with 0.18 V on pair and cascode each.
* An lvt pair (|VT| 0.27 V at ff_hot) would cap OUT near 0.55 V.
.subckt ota INP INN OUT VBP VCP VCN VDD VSS
* tail: W/L 100 at ~5 uA, weak/moderate inversion; saturated with 0.15 V VSD at ss_cold (4.24 uA)
XMT  S   VBP VDD VDD sky130_fd_pr__pfet_01v8 W=200 L=2 nf=10
* input pair: W/L 100 at 2.5 uA -> gm/ID 16 (85 C) to 22.5 (-40 C), gm 42-49 uS. pfet_01v8 gm/ID
* saturates near 18-20 at 85 C, so wider buys little gm and costs input capacitance; 225 um2 each
* for 1/f. Cgg on INN 0.68-0.82 pF (part of the detector-node pole).
XM1  D1  INP S   VDD sky130_fd_pr__pfet_01v8 W=150 L=1.5 nf=5
XM2  D2  INN S   VDD sky130_fd_pr__pfet_01v8 W=150 L=1.5 nf=5
* PMOS cascodes: W/L 50 (gm 41-50 uS), VSG just below the pair's, so with VCP ~0.07 V the pair
* has VSD 0.175-0.20 V (>= 5.7 UT at 85 C); L 3 for ro (gain at both ends of the OUT range);
* the cascode node pole stays far above GBW (OTA phase at GBW 73-74 deg of margin)
XM3  G   VCP D1  VDD sky130_fd_pr__pfet_01v8 W=150 L=3 nf=5
XM4  OUT VCP D2  VDD sky130_fd_pr__pfet_01v8 W=150 L=3 nf=5
* NMOS cascodes: W/L 5 in weak inversion, L 6 for gm*ro; bias MA replicates their density
XM5  G   VCN N1  VSS sky130_fd_pr__nfet_01v8 W=30 L=6 nf=2
XM6  OUT VCN N2  VSS sky130_fd_pr__nfet_01v8 W=30 L=6 nf=2
* mirror: W/L 8, weak inversion, VDS 0.14-0.17 V above the degeneration; gate from the cascode
* drain G (wide swing), so N1 and N2 sit at the bias X (0.23-0.28 V) and OUT can go to 0.45 V
XM7  N1  G   R1  VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2
XM8  N2  G   R2  VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2
* degeneration: triode nfet_01v8 with gate on VCN: 0.06 V (cold) to 0.13 V (hot) at 2.5 uA.
* In this kit nfet_01v8 drain noise is 2.2-2.7 x 4kT gm in saturation (pfet ~0.8), so a plain
* mirror at the Vov the 0.45 V floor allows carried 2/3 of the OTA noise (42 nV at ff_hot).
* Degenerated, M7/M8 noise is divided by (1 + gm R)^2 and the triode device adds about 4kT/R:
* 32 nV at ff_hot. Longer L (more drop) lowers noise further but takes the 0.45 V floor at 85 C.
XMR7 R1  VCN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9
XMR8 R2  VCN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=9
* load/compensation: 58 x 58 um cap_mim_m3_1, about 6.9 pF (from GBW = gm1/2 pi C), sets the
* dominant pole at OUT. GBW 1.08 MHz at ss_cold (limit 2.5 MHz, R9) gives SBDI loop PM 67.6 deg
* at 0.5 uA there (5.1 pF gave 60.9 deg: the pair's Cgg lowers the detector-node pole).
* Bottom plate on VSS.
XC1  OUT VSS sky130_fd_pr__cap_mim_m3_1 W=58 L=58
.ends ota
