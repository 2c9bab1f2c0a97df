.subckt ota INP INN OUT VBP VCP VCN VDD VSS

* tail, w/l 100 to stay saturated on 0.14 V at ss_cold
XMT  S   VBP VDD VDD sky130_fd_pr__pfet_01v8 W=200 L=2 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48

* input pair
* pfet_01v8_hvt has a fifth to a tenth of the 1/f power of pfet_01v8 and less channel noise,
* and 360 um2 each at L 1 keeps its gate near 1.1 pF on the detector node. the n-well stays at
* VDD, because a well tied to S leaves the pair 0.03 V of VSD at ff_hot.
XM1  D1  INP S   VDD sky130_fd_pr__pfet_01v8_hvt W=360 L=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06
XM2  D2  INN S   VDD sky130_fd_pr__pfet_01v8_hvt W=360 L=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06

* pmos cascodes, L 3 for output resistance over the whole OUT range
XM3  G   VCP D1  VDD sky130_fd_pr__pfet_01v8 W=150 L=3 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74
XM4  OUT VCP D2  VDD sky130_fd_pr__pfet_01v8 W=150 L=3 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74

* nmos cascodes, weak inversion, L 6 for gm ro
XM5  G   VCN N1  VSS sky130_fd_pr__nfet_01v8 W=30 L=6 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XM6  OUT VCN N2  VSS sky130_fd_pr__nfet_01v8 W=30 L=6 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* mirror, weak inversion, gate on the cascode drain so OUT can fall to 0.45 V
* lvt for its lower 1/f and channel noise. a larger gate would lower the pole at G.
XM7  N1  G   R1  VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM8  N2  G   R2  VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* triode degeneration, gate on VCN, two in series for 270 um2
* W/L 0.3 drops about 0.14 V at 85 C, and more would cost gain at OUT 0.45 V. the triode devices
* follow the bias block's replica over the corners, which a poly resistor does not.
XMR7A R1  VCN R1B VSS sky130_fd_pr__nfet_01v8 W=9 L=15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMR7B R1B VCN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMR8A R2  VCN R2B VSS sky130_fd_pr__nfet_01v8 W=9 L=15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMR8B R2B VCN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* load and compensation, six units of 1.28 pF
* the pair's gate on the detector node lowers its pole, so GBW is held near 0.8 MHz at ss_cold
XC1A OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3
XC1B OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3
XC1C OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3
XC1D OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3
XC1E OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3
XC1F OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.3 L=25.3
.ends ota
