* The Lewskim cell in its bench environment: supplies, the four detectors on a
* common fed through a real source impedance, the common's sense, the column load,
* and the phase drivers. A deck includes this after timing.spice, phases.spice and
* detector.spice, then adds its sub-frames (Xsf...) and photocurrents (Vph0..Vph3,
* in uA per volt).
* Bench parameters a deck may override before the include: vrst, vgp_lo, vgp_hi, vref.
.param vref = 0.35      ; detector common forced from here through 1 kohm (specification)
.param rcom = 1k
.param vrst = 1.2       ; integrator reset level; VDUMP sits at the same level
.param vgp_lo = 0.52    ; parked gate level, low range (parked D_k near 0.35 V at 75 nA)
.param vgp_hi = 0.62    ; parked gate level, high range (parked D_k near 0.35 V at 0.75 uA)
.param icol = 1u        ; column load: 1 uA sink and 2 pF
.param ccol = 2p

Vdd VDD 0 {vdd}
Vddsk VDDSK 0 {vdd}
Vdump VDUMP 0 {vrst}
Vrst VRST 0 {vrst}
Iref 0 IBIAS 1u
Bgpark VGPARK 0 V = vgp_lo + (vgp_hi - vgp_lo) * v(RANGE) / vdd
Vrsel RSEL 0 {vdd}

* detector common: forced from vref through rcom; DSENSE = the common's voltage plus
* the detector bias (0 V), sensed by a gate only (R2)
Vref vrefn 0 {vref}
Rcom vrefn DETCOM {rcom}
Esense DSENSE 0 DETCOM 0 1

* detectors: cathode behind a 0 V sense source, so i(vdetk) is detector k's current
Vdet0 D0 k0 0
Vdet1 D1 k1 0
Vdet2 D2 k2 0
Vdet3 D3 k3 0
Xdet0 k0 DETCOM ph0 detector
Xdet1 k1 DETCOM ph1 detector
Xdet2 k2 DETCOM ph2 detector
Xdet3 k3 DETCOM ph3 detector

Xcell VDD VDDSK VDUMP 0 DSENSE VRST VGPARK IBIAS ICAL D0 D1 D2 D3 OUT
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM RST STEER RANGE SH RSEL lewskim_cell

* column load
Icol OUT 0 {icol}
Ccol OUT 0 {ccol}

Xph s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM RST STEER SH RANGE phase_drivers
