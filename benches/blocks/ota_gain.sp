ota_gain -- bias and ota: open-loop gain over OUT 0.45 to 0.95 V, GBW at 0.70 V
* OUT is held at each level by a DC servo on INN (gain 1000, pole near 1e-10 Hz) that is open
* from about 0.01 Hz up, and INP carries the AC drive.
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

.control
let gain_min = 1000
foreach level 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95
  alter vtgt dc = $level
  ac dec 20 1 100meg
  meas ac gain_1hz find vdb(out) at=1
  let gain = gain_1hz
  echo "gain at $level V: $&gain dB"
  if $level = 0.45
    echo "gain_db_045 = $&gain"
  end
  if $level = 0.70
    meas ac unity when vdb(out)=0
    echo "gain_db_070 = $&gain"
    echo "gbw_hz = $&unity"
  end
  if $level = 0.95
    echo "gain_db_095 = $&gain"
  end
  if gain lt gain_min
    let gain_min = gain
  end
  destroy all
end
echo "gain_db_min = $&gain_min"
.endc
.end
