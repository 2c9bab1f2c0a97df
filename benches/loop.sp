Lewskim loop bench: SBDI loop gain and phase margin at the lowest background of each range
* The whole cell with static controls: detector 0 selected, its drain steered to INT with
* RST closed, the skimmer idle under PRESET, DETCOM through 1 kohm. The loop is left whole:
* an AC source in series with the DSENSE wire drives the OTA's (+) input, and with D_0's
* closed-loop response H = (v(d0) - v(detcom))/v(sense), the loop gain is T = H/(1 - H).
* T must start within 20 deg of 0 deg, else the loop is inverted or broken and its margin is
* printed as 0 deg; so is a margin outside 0 to 180 deg.
* gbw_hz is the OTA's own unity-gain frequency in the loop, v(otao)/(v(dsense) - v(inn)).
* otao_v is printed at 50 nA and 1.4 uA through MI (the ends of its range) and at each margin.
.include $ROOT/benches/lib/timing.spice
.include $ROOT/benches/lib/cell_env.spice
.param sense_ac = 1
.param iph = 50n rng = 0

VlSEL0 lSEL0 0 {vdd}
VlSEL1 lSEL1 0 0
VlSEL2 lSEL2 0 0
VlSEL3 lSEL3 0 0
VlCAL lCAL 0 0
VlPHI1 lPHI1 0 0
VlPHI2 lPHI2 0 0
VlSKIM lSKIM 0 0
VlPRESET lPRESET 0 {vdd}
VlRST lRST 0 {vdd}
VlSTEER lSTEER 0 {vdd}
VlSH lSH 0 {vdd}
VlRANGE lRANGE 0 {rng*vdd}
VlRSEL lRSEL 0 {vdd}
VlCALM lCALM 0 0
Vph0 ph0 0 {iph*1e6}
Vph1 ph1 0 {iph*1e6}
Vph2 ph2 0 {iph*1e6}
Vph3 ph3 0 {iph*1e6}

.control
* loop counters live in the const plot, which outlasts every analysis
let r = 0
save v(xcell.otao) v(xcell.inn) v(d0) v(detcom) v(dsense)
alterparam iph = 1.4u
alterparam rng = 1
reset
op
let vo = v(xcell.otao)
echo "otao_v = $&vo"
while r < 2
  if r = 0
    alterparam iph = 50n
    alterparam rng = 0
  else
    alterparam iph = 0.5u
    alterparam rng = 1
  end
  reset
  op
  let vo = v(xcell.otao)
  echo "otao_v = $&vo"
  ac dec 40 0.1 100meg
  let h = (v(d0) - v(detcom))/(v(dsense) - v(detcom))
  let t = h/(1 - h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ph0 = tph[0]
  if abs(ph0) gt 20
    echo "loop: the loop gain starts at $&ph0 deg, not near 0 deg: an inverted or broken loop has no margin"
    echo "pm_deg = 0"
  else
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph at=$&fu
    let pm = 180 + phu
    if pm lt 0
      echo "loop: phase margin $&pm deg is below 0 deg"
      let pm = 0
    end
    if pm gt 180
      echo "loop: phase margin $&pm deg is above 180 deg, so the phase was not read whole"
      let pm = 0
    end
    echo "pm_deg = $&pm"
    echo "loop_fu_hz = $&fu"
    let a = v(xcell.otao)/(v(dsense) - v(xcell.inn))
    let adb = db(a)
    meas ac fg when adb=0 fall=1
    echo "gbw_hz = $&fg"
    let a0 = adb[0]
    echo "ota_gain_db = $&a0"
  end
  let r = r + 1
end
.endc
.end
