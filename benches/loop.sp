Lewskim loop bench: SBDI loop gain and phase margin at the lowest background of each range
* The loop is opened for AC at OTAO by a Middlebrook voltage probe between the OTA's
* output (a) and the injection side (b); the OTA's output impedance (its compensation
* capacitor) is far below the gate load's, so T = -v(a)/v(b). The OTA, bias, SBDI and
* integrator are wired as in lewskim_cell, with the probe in the OTAO net; the skimmer is
* off (its SKB path open). Detector 0 selected, drain steered to INT, RST on; detector
* current 50 nA (low range) and 0.5 uA (high range); DETCOM through 1 kohm.
* gbw_hz: unity-gain frequency of the OTA's own gain with its load, v(a)/(v(dsense)-v(d0)).
* Prints: pm_deg x2, loop_fu_hz x2, gbw_hz x2, otao_v x2.
.include $ROOT/benches/lib/common.spice
.param iph = 50n rng = 0
Vdd VDD 0 {vdd}
Vrst VRST 0 {vrst}
Vdump VDUMP 0 {vrst}
Vgpark VGPARK 0 {rng ? vgp_hi : vgp_lo}
Iref 0 IBIAS {iref}
Vsel0 SEL0 0 {vdd}
Vsel1 SEL1 0 0
Vsel2 SEL2 0 0
Vsel3 SEL3 0 0
Vsteer STEER 0 {vdd}
Vrstc RST 0 {vdd}
Vrange RANGE 0 {rng*vdd}
Vph0 ph0 0 {iph*1e6}
Vph1 ph1 0 {iph*1e6}
Vph2 ph2 0 {iph*1e6}
Vph3 ph3 0 {iph*1e6}
Xbias IBIAS VBP VCP VCN VCS VDD 0 bias
Xota DSENSE INN OTAA VBP VCP VCN VDD 0 ota
Vprobe OTAB OTAA DC 0 AC 1
Xsbdi D0 D1 D2 D3 INN OTAB INT SKB VGPARK VDUMP SEL0 SEL1 SEL2 SEL3 STEER VDD 0 sbdi
Xint INT RANGE RST VRST VDD 0 integrator
Rskb SKB 0 1e12

.control
save v(otaa) v(otab) v(d0) v(dsense)
let r = 0
while r < 2
  if r = 1
    alterparam iph = 0.5u
    alterparam rng = 1
    reset
  end
  op
  let vo = v(otaa)
  echo "otao_v = $&vo"
  ac dec 40 100 100meg
  let t = -v(otaa)/v(otab)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=$&fu
  let pm = 180 + phu
  let pmw = pm - 360*floor(pm/360)
  echo "pm_deg = $&pmw"
  echo "loop_fu_hz = $&fu"
  let a = v(otaa)/(v(dsense) - v(d0))
  let adb = db(a)
  meas ac fg when adb=0 fall=1
  echo "gbw_hz = $&fg"
  let a0 = adb[0]
  echo "ota_gain_db = $&a0"
  let r = r + 1
end
.endc
.end
