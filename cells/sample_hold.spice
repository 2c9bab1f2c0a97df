.subckt sample_hold INT HOLD SH VDD VSS

* gate chain
* at SH's fall the main pfet opens first (A), then the main nfet (B), and only then do the
* dummies close (C, D), so they take their channel charge from HOLD after it is cut from INT
XI1 A SH VDD VSS sample_hold_inv
XI2 B A  VDD VSS sample_hold_inv
XI3 C B  VDD VSS sample_hold_inv
XI4 D C  VDD VSS sample_hold_inv

* transmission gate, lvt so it conducts from 0.5 to 1.3 V at ss_cold
* the pfet is W/L 1.2/0.5: after reset INT sits at 1.3 V with the pfet's gate at 1.62 V, where a
* minimum-L lvt pfet leaked 58 pA onto HOLD at ff, 85 C (2.3 mV in 5 us), and this one 7 pA.
* a longer one leaks less but its channel charge, which depends on INT, bent the transfer.
XMN INT B HOLD VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP INT A HOLD VDD sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* half-size dummies on HOLD
XMND HOLD C HOLD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD HOLD D HOLD VDD sky130_fd_pr__pfet_01v8_lvt W=0.6 L=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* hold capacitor, 0.1 pF for 0.2 mV rms of kT/C
* a larger one would only take from INT's 0.88 pF, since Ch is part of it while tracking
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* WIRE-EST HOLD from the switch to Ch and the follower gate
CWHOLD HOLD VSS 5f
.ends sample_hold

* minimum-size local logic, each drives one switch gate
.subckt sample_hold_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends sample_hold_inv
