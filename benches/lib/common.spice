* The bench levels and the detector common of every Lewskim deck, defined once:
* the four detectors (benches/lib/detector.spice) on the common DETCOM, forced from vref
* through rcom (the specification's real source impedance), DSENSE = the common's voltage
* plus the detector bias (0 V), sensed by a gate only (R2). Each cathode sits behind a
* 0 V sense source, so i(vdetk) is detector k's current. A deck drives the photocurrents
* ph0..ph3 (1 V = 1 uA) and may set dnoise after this include.
.include $ROOT/benches/lib/detector.spice
.param vref = 0.35      ; detector common level (specification)
.param rcom = 1k        ; the common's source impedance (specification)
.param vrst = 1.2       ; integrator reset level; VDUMP sits at the same level
.param vgp_lo = 0.75    ; parked gate level, low range: parked D_k at 0.35 V at 75 nA, tt (int_chain)
.param vgp_hi = 0.84    ; parked gate level, high range: parked D_k at 0.35 V at 0.75 uA, tt
.param iref = 1u        ; bias reference current into IBIAS
.param icol = 1u        ; column load: 1 uA sink and 2 pF
.param ccol = 2p
* the levels as node voltages, so a deck's .control can read them
Vp_iref p_iref 0 {iref}
Vp_icol p_icol 0 {icol}

Vref vrefn 0 {vref}
Rcom vrefn DETCOM {rcom}
Esense DSENSE 0 DETCOM 0 1
Vdet0 D0 k0 0
Vdet1 D1 k1 0
Vdet2 D2 k2 0
Vdet3 D3 k3 0
Xdet0 k0 DETCOM ph0 detector
Xdet1 k1 DETCOM ph1 detector
Xdet2 k2 DETCOM ph2 detector
Xdet3 k3 DETCOM ph3 detector
