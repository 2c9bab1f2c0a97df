* ota_ac -- bias + ota: open-loop gain at OUT 0.45 / 0.70 / 0.95 V, GBW, phase at GBW, currents
* The phase starts at 0 deg, since the drive is on INP. The row bench is ota_gain.sp, on the same
* fixture; this one also reads device operating points, so it runs on the schematic only.
.include $ROOT/benches/lib/ota_fixture.spice
.control
set num_threads=1
* currents from a short transient at OUT = 0.7 V (idle currents never from op);
* the OTA supply VDD carries only the tail current
tran 0.1u 20u
let ibv = -i(vddb)
let iov = -i(vdd)
let n = length(ibv) - 1
let ibias_total = ibv[n] + 1e-6
let iota = iov[n]
let pbias = ibias_total*{vdd}*1e6
let pota = iota*{vdd}*1e6
let itl = iota*1e6
let ibt = ibias_total*1e6
echo "tail_ua = $&itl"
echo "bias_total_ua = $&ibt"
echo "ota_power_uw = $&pota"
echo "bias_power_uw = $&pbias"
destroy all
let gmin_db = 1000
foreach vt 0.45 0.70 0.95
  alter vtgt dc = $vt
  op
  let vdsp = v(xo.s) - v(xo.d2)
  let vsdc = v(xo.d2) - v(out)
  let vn2 = v(xo.n2)
  let vcp1 = v(vcp)
  let vcn1 = v(vcn)
  let vbp1 = v(vbp)
  let vcsg = v(vddb) - v(vcs)
  let cin = @m.xo.xm2.msky130_fd_pr__pfet_01v8_hvt[cgg]*1e15
  if $vt = 0.70
    echo "vcp_v = $&vcp1"
    echo "vcn_v = $&vcn1"
    echo "vbp_v = $&vbp1"
    echo "vcs_sg_v = $&vcsg"
    echo "pair_vsd_v = $&vdsp"
    echo "n2_v = $&vn2"
    echo "cin_inn_ff = $&cin"
  end
  if $vt = 0.95
    echo "casc_vsd_at095_v = $&vsdc"
  end
  ac dec 20 1 100meg
  meas ac adb find vdb(out) at=1
  meas ac gbw when vdb(out)=0
  meas ac phg find vp(out) when vdb(out)=0
  let phdeg = 180 + phg*180/pi
  let gd = adb
  if $vt = 0.45
    echo "gain_db_045 = $&gd"
  end
  if $vt = 0.70
    echo "gain_db_070 = $&gd"
    echo "gbw_hz = $&gbw"
    echo "ota_pm_deg = $&phdeg"
  end
  if $vt = 0.95
    echo "gain_db_095 = $&gd"
  end
  if gd < gmin_db
    let gmin_db = gd
  end
  destroy all
end
echo "gain_db_min = $&gmin_db"
* gain curve over OUT for the datasheet plot (not figures)
foreach vt 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05
  alter vtgt dc = $vt
  op
  ac lin 1 1 1
  let gd = vdb(out)
  echo "curve $vt $&gd"
  destroy all
end
.endc
.end
