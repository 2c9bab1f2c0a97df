* The OTA on its bias block, OUT held at the level of Vtgt by a DC servo on INN (gain 1000,
* pole near 1e-10 Hz) that is open from about 0.01 Hz up, and INP carrying the AC drive.
* The bias block has its own supply (vddb), so its current is read apart from the OTA's.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Iref 0 ibias 1u
XB ibias vbp vcp vcn vcs vcm vpre vddb 0 bias

* servo
Vp inp 0 dc 0.35 ac 1
Vtgt tgt 0 0.7
Eerr e 0 out tgt 1000
Rlp e f 1G noisy=0
Clp f 0 1
Vinn inn f 0
XO inp inn out vbp vcp vcn vdd 0 ota

* load: the select transmission gate, 50 fF of wire and the selected MI gate
XTGN out vdd g 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGP out 0 g vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw g 0 50f
Vdr dmi 0 1.0
Vsr smi 0 0.35
XMI dmi g smi 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
