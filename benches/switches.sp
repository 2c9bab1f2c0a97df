Lewskim switches bench: on-resistance of every switch on INT, 0.5 to 1.3 V (R4)
* Each switch is closed as in operation and carries a small known current at a level V
* swept over 0.5 to 1.3 V; ron = (voltage across it)/(current), from node voltages only.
*   dsel  INT to detector 0's drain (sbdi, SEL0 and STEER high): MI's gate is driven to
*         VDD and a 1 uA sink on D0 sets the current; INT at V, drop INT - DR
*   sh    INT to HOLD (sample_hold, SH high): INT at V, 1 uA out of HOLD
*   rst   VRST to INT (integrator, RST high): it only ever closes onto VRST, so VRST is swept
*         over its own range, 1.1 to 1.3 V, with 1 uA out of INT; and large-signal from INT
*         at 0.68 V (the bottom of a full swing) to VRST at 1.3 V: rst_reff_kohm
*   rng   the 7.92 pF's bottom plate to VSS (integrator, RANGE high): 1 uA into the plate
*   pc    VRST to the plate (integrator, RANGE low, RST high: the second review's case 1
*         precharge): 1 uA out of the plate, VRST over 1.1 to 1.3 V
* Prints: ron_kohm x3 (dsel, sh over 0.5-1.3 V; rst over its range), ron_<switch>_kohm
* (the largest over the sweep) and rst_reff_kohm, rng and pc.
.param vlev = 0.5 vrl = 1.1
Vdd VDD 0 {vdd}
Vz ZERO 0 0
Von ON 0 {vdd}
* dsel: detector 0 selected and steered, MI's gate at VDD through gsel, 1 uA drawn from D0
Vint1 INT1 0 {vlev}
Xs1 D01 DX DX DX INN1 ON INT1 SKB1 VDUMP1 ON ZERO ZERO ZERO ON VCM1 VDD 0 sbdi
Vdx DX 0 0.35
Vdump1 VDUMP1 0 1.3
Vcm1 VCM1 0 1.2
Isink1 D01 0 1u
Rinn1 INN1 0 1e12
Rskb1 SKB1 0 1e12
* sh: tracking; 1 uA out of HOLD
Vint2 INT2 0 {vlev}
Xsh2 INT2 HOLD2 ON VDD 0 sample_hold
Ih2 HOLD2 0 1u
* rst: closed onto VRST at vrl; 1 uA out of INT; RANGE low
Vr3 VR3 0 {vrl}
Xi3 INT3 ZERO ON VR3 VDD 0 integrator
Ii3 INT3 0 1u
* rng and pc: plate of the 7.92 pF: RANGE high (1 uA into the plate), RANGE low + RST (1 uA out)
Vi4 INT4 0 0.9
Vr4 VR4 0 1.3
Xi4 INT4 ON ZERO VR4 VDD 0 integrator
Ipl4 0 xi4.pl 1u
Vr5 VR5 0 {vrl}
Vi5 INT5 0 {vrl}
Xi5 INT5 ZERO ON VR5 VDD 0 integrator
Ipl5 xi5.pl 0 1u
* RST large-signal: INT held at the bottom of a full swing, VRST at 1.3 V
Vr6 VR6 0 1.3
Vi6 INT6 0 0.68
Xi6 INT6 ZERO ON VR6 VDD 0 integrator

.control
* vectors made before the first analysis live in the const plot, seen from every later one
let rdsel = vector(9)
let rsh = vector(9)
let rrst = vector(3)
let rpc = vector(3)
let k = 0
while k < 9
  let v = 0.5 + 0.1*k
  alterparam vlev = $&v
  reset
  op
  let rdsel[k] = (v(int1) - v(xs1.xs0.dr))/1u/1e3
  let rsh[k] = (v(int2) - v(hold2))/1u/1e3
  let k = k + 1
end
let k = 0
while k < 3
  let v = 1.1 + 0.1*k
  alterparam vrl = $&v
  reset
  op
  let rrst[k] = (v(vr3) - v(int3))/1u/1e3
  let rpc[k] = (v(vr5) - v(xi5.pl))/1u/1e3
  let k = k + 1
end
let rrng = v(xi4.pl)/1u/1e3
let reff = (1.3 - 0.68)/abs(i(vr6))/1e3
let w1 = vecmax(rdsel)
let w2 = vecmax(rsh)
let w3 = vecmax(rrst)
let w4 = vecmax(rpc)
echo "ron_kohm = $&w1"
echo "ron_kohm = $&w2"
echo "ron_kohm = $&w3"
echo "ron_dsel_kohm = $&w1"
echo "ron_sh_kohm = $&w2"
echo "ron_rst_kohm = $&w3"
echo "ron_pc_kohm = $&w4"
echo "ron_rng_kohm = $&rrng"
echo "rst_reff_kohm = $&reff"
.endc
.end
