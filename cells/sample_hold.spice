* sample_hold.spice -- transmission-gate sample-and-hold from INT onto HOLD
*
* SH high = tracking (through skim and integration); SH falls 2 us after the steering
* has ended, so it samples a static INT (R4). HOLD keeps the sample until the next
* skim phase. While tracking, Ch is part of INT's 0.88 pF (integrator trims for it).
* Switch: nfet_01v8_lvt + pfet_01v8_lvt TG (R4: at 1.62 V, ss, -40 C a plain nfet_01v8
* passes only below ~0.8 V and pfet_01v8 only above ~1.2 V; see int_switches).
* Half-size dummies on the HOLD side take back the main devices' channel charge. Gate
* order at SH's fall: main pfet off (A), main nfet off (B), then nfet dummy on (C) and
* pfet dummy on (D), so each dummy fills its channel from HOLD only after HOLD has been
* cut from INT.
*
* Ports: INT HOLD SH VDD VSS
* Sized for: VDD 1.62-1.98 V, -40..85 C, INT/HOLD 0.6-1.3 V, hold up to ~70 us.

.subckt sample_hold INT HOLD SH VDD VSS
* --- gate chain (minimum inverters) ----------------------------------------------------
XI1 A SH VDD VSS sample_hold_inv
XI2 B A  VDD VSS sample_hold_inv
XI3 C B  VDD VSS sample_hold_inv
XI4 D C  VDD VSS sample_hold_inv
* --- switch ----------------------------------------------------------------------------
* W/L 0.84/0.35 each (lvt minimum L): ron <= 24.9 kohm over 0.5-1.3 V at ss_cold
* (int_switches; with pfet_01v8 W/L 0.84/0.15 it peaked at 229 kohm at 0.95 V), tau with
* Ch ~ 3 ns; tracking lag at the fastest ramp (0.045 V/us) ~0.1 mV, gone 2 us after the
* ramp stops. Pedestal with the dummies: -0.3 to -1.1 mV over corners, the same within
* 0.02 mV at both INT levels sampled (int_chain). Hold droop at 85 C: -0.55 mV in 70 us
* (n+ junction leakage, ~0.9 pA); junctions have ad/as (they sit on INT and HOLD).
XMN INT B HOLD VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP INT A HOLD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* --- half-size dummies on HOLD (source and drain both on HOLD) ----------------------------
XMND HOLD C HOLD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD HOLD D HOLD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- hold capacitor ------------------------------------------------------------------------
* Ch = 2 fF/um2 x 7.15 x 7.15 = 0.102 pF: kT/C 0.2 mV rms at 300 K (noise budget); larger
* would only eat INT's 0.88 pF.
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
* WIRE-EST: estimated wire load, removed when drawn (HOLD route from the TG to Ch and the follower gate)
CWHOLD HOLD VSS 5f
.ends sample_hold

.subckt sample_hold_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends sample_hold_inv
