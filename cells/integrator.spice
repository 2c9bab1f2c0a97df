.subckt integrator INT RANGE RST VRST VDD VSS

* local logic
XIR  RSTB  RST   VDD VSS integrator_inv
XIG  RNGB  RANGE VDD VSS integrator_inv
* PCB is low only while RST is high and RANGE is low
XNPC PCB   RST RNGB VDD VSS integrator_nand2

* integration capacitors, trimmed at tt to 0.88 pF and 8.8 pF on INT
* cint is 0.88 pF less the hold capacitor, the plate's series load, junctions and wire
XCINT INT VSS sky130_fd_pr__cap_mim_m3_1 W=17.87 L=17.87
* crng is 7.92 pF plus the series load that INT no longer sees once PL is grounded
XCRNG INT PL sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1

* range switch on the bottom plate
* L 0.5 cuts its off leakage from PL at 85 C, which would discharge INT through crng in low range
XMRG PL RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate precharge
* in low range PL is precharged to VRST during reset, so it follows INT down from VRST and
* never turns MRG on below VSS. MPC is weak on purpose, so INT takes only a small part of
* the plate's step. RANGE must fall at least 8 us before RST opens, because PL then charges
* with a time constant near 0.8 us at ss_cold. lvt for VSG = VRST at ss_cold, body on VDD.
XMPC PL PCB VRST VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset switch
* lvt, since pfet_01v8 is dark at VSG = 1.3 V at ss_cold. kept small, because its channel
* charge sets the offset at the reset level and its junction sits on INT. off, with its gate
* at 1.62 V and VRST at 1.3 V, it leaks about 60 pA into INT at ff, 85 C, a fixed dark current
* well under the dark row's limit (dark at ff, 1.62 V, 85 C: 0.21 % of Ibg).
XMRST INT RSTB VRST VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE-EST INT over the capacitor array to RST and SH, about 50 um
CWINT INT VSS 10f
* WIRE-EST bottom plate PL of crng to substrate, about 4000 um2 of M3
CWPL  PL  VSS 80f
.ends integrator

* minimum-size local logic
.subckt integrator_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends integrator_inv

* precharge enable, RST and not RANGE
.subckt integrator_nand2 Y A B VDD VSS
XMN1 Y  A N1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 Y  A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 Y  B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends integrator_nand2
