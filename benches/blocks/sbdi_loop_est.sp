* sbdi_loop_est -- SBDI loop estimate: bias + ota + one injection device + detector model
* MI: nfet_01v8_lvt W1 L1, drain at 1.0 V, source on D; gate from OTAO through a select
* transmission gate and 50 fF of wire. D goes to INN through an osel transmission gate.
* Detector (diode-less): 100 kohm || 1 pF || DC current from D to the 0.35 V common.
* Loop broken at the MI gate: DC closed through a 1e12 H choke, AC injected through 1 F;
* T = -V(ret)/V(g). The OTA-side node keeps a 5 fF stand-in for the MI gate it no longer sees.
* Exact above a few Hz (the gate node is capacitive only). Runs at 50 nA, then 0.5 uA.
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Iref 0 ibias 1u
XB ibias vbp vcp vcn vcs vddb 0 bias
Vcom com 0 0.35
Vp inp 0 0.35
XO inp inn otao vbp vcp vcn vdd 0 ota
* gsel transmission gate (on) and wire
XTGN otao vdd ret 0   sky130_fd_pr__nfet_01v8 W=1 L=0.15
XTGP otao 0   ret vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
Cw ret 0 50f
Cmig ret 0 5f
* break
Lb ret g 1e12
Cb g inj 1
Vinj inj 0 dc 0 ac 1
* injection device and detector node
Vdr dmi 0 1.0
XMI dmi g d 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1
Rd d com 100k
Cd d com 1p
Idet d com 50n
* WIRE-EST style estimate of the D_k route in this bench
Cwd d 0 50f
* osel transmission gate (on) from D to INN
XOSN d vdd inn 0   sky130_fd_pr__nfet_01v8 W=1 L=0.15
XOSP d 0   inn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.control
set num_threads=1
foreach id 50n 500n
  alter idet dc = $id
  op
  let votao = v(otao)
  let vd = v(d)
  set otaos = "$&votao"
  echo "op $id otao=$&votao d=$&vd"
  ac dec 40 10 100meg
  let t = -v(ret)/v(g)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac fc when tdb=0
  meas ac phc find tph when tdb=0
  meas ac t1k find tdb at=1e3
  let pm = 180 + phc
  if $id = 50n
    echo "pm_deg_50n = $&pm"
    echo "otao_v_50n = $otaos"
    echo "fc_hz_50n = $&fc"
    echo "loopgain_db_1k_50n = $&t1k"
  else
    echo "pm_deg_500n = $&pm"
    echo "otao_v_500n = $otaos"
    echo "fc_hz_500n = $&fc"
    echo "loopgain_db_1k_500n = $&t1k"
  end
  destroy all
end
.endc
.end
