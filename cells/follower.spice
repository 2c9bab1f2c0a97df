.subckt follower HOLD OUT RSEL VDD VSS
XIR RSELB RSEL VDD VSS follower_inv

* row select on the drain side, so OUT carries no switch resistance
XMSW FD RSELB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower, w/l 10/1 in weak inversion at 1 uA for the lowest VGS
* L 1 has about 40 mV less VT than L 0.5, which leaves more headroom for the column sink.
* the body is tied to the source in its own p-well (deep n-well), so the swing sees no body effect.
XMSF FD HOLD OUT OUT sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends follower

* minimum-size local logic, it drives one switch gate
.subckt follower_inv Y A VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends follower_inv
