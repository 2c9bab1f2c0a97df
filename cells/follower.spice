* follower.spice -- in-pixel source follower driving the column bus OUT
*
* nfet_01v8_lvt source follower in its own p-well (deep n-well): body tied to source in
* the netlist, so there is no body effect to bend the 0.6 V swing. Row select on the drain
* side (RSEL high = on): a pfet_01v8 from VDD, gate from a local inverter, so the output
* carries no switch resistance and its drop only takes headroom from the drain.
* The column current sink (1 uA) and bus capacitance (2 pF) are in the bench.
*
* Ports: HOLD OUT RSEL VDD VSS
* Sized for: VDD 1.62-1.98 V, -40..85 C, HOLD 0.6-1.25 V, 1 uA column bias, 2 pF bus.

.subckt follower HOLD OUT RSEL VDD VSS
XIR RSELB RSEL VDD VSS follower_inv
* MSW: row select. pfet_01v8 W/L 1/0.15, VSG = VDD: a few kohm, a few mV at 1 uA.
XMSW FD RSELB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
* MSF: W/L 10/1 at 1 uA: gm/ID ~ 28 (weak inversion), VGS ~ 0.50 V at ss_cold (tables:
* ID/W 94 nA/um at L = 1; L = 1 has ~40 mV less VT than L = 0.5 here), so OUT = HOLD - VGS
* keeps the most headroom for the column sink: with VRST 1.2 V OUT resets to 0.70 V at
* ss_cold (0.78 V tt, 0.84 V ff_hot), so full signal takes it to ~0.17 V at ss_cold. gm ~ 28 uS: the 2 pF bus settles
* with tau ~ 70 ns. Its load on HOLD is Cgd plus (1 - A) Cgs, a few fF; body = source
* (deep n-well p-well), so gm/gds ~ 87 alone sets the gain (~0.99).
XMSF FD HOLD OUT OUT sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1
.ends follower

.subckt follower_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
.ends follower_inv
