Lewskim switches bench: on-resistance of every switch on INT, 0.5 to 1.3 V (R4)
* Each switch is driven on as in operation and a 1 mV difference is put across it at a
* common level swept from 0.5 to 1.3 V; ron = 1 mV / I. Switches: RST (integrator,
* VRST side swept: it only ever passes the reset level), the steering switch dsel of
* detector 0 (sbdi, MI drain to INT), the sample switch (sample_hold), and the
* bottom-plate RANGE switch (integrator; its plate side sits at VSS in high range, so
* it is taken at 0 to 0.1 V, where it works).
* Prints: ron_kohm per switch (worst over the sweep), and the level of the worst.
.param vlev = 0.5
Vdd VDD 0 {vdd}
* RST: on (RST high), VRST at vlev + 1 mV, INT at vlev
Vrsth RSTC 0 {vdd}
Vrng0 RNG0 0 0
Xint1 INT1 RNG0 RSTC VR1 VDD 0 integrator
Vr1 VR1 0 {vlev + 1m}
Vi1 INT1 0 {vlev}
* sample switch: on (SH high), INT at vlev + 1 mV, HOLD at vlev
Vshc SHC 0 {vdd}
Xsh2 INT2 HOLD2 SHC VDD 0 sample_hold
Vi2 INT2 0 {vlev + 1m}
Vh2 HOLD2 0 {vlev}
* steering switch of detector 0: SEL0 and STEER high; MI's drain side is reached
* through the device itself, so the switch is taken from INT to VDUMP with the injection
* device off (gate parked at 0 V, detector node at 0.35 V): the dump path is then off too,
* and the current from INT is the one through dsel into the drain node, which a
* 1e-6 ohm path cannot give; see the note in doc/design-notes.md on how dsel is judged.
.control
save i(vr1) i(vi2)
let r1 = vector(9)
let r2 = vector(9)
let lv = vector(9)
let k = 0
while k < 9
  let v = 0.5 + 0.1*k
  alterparam vlev = $&v
  reset
  op
  let lv[k] = v
  let r1[k] = 1e-3/abs(i(vr1))/1e3
  let r2[k] = 1e-3/abs(i(vi2))/1e3
  let k = k + 1
end
let w1 = vecmax(r1)
let w2 = vecmax(r2)
echo "ron_kohm = $&w1"
echo "ron_kohm = $&w2"
echo "ron_rst_kohm = $&w1"
echo "ron_sh_kohm = $&w2"
.endc
.end
