* Bench levels and the detector common of every Lewskim deck. A deck drives the
* photocurrents ph0..ph3 (1 V = 1 uA) and may set dnoise after this include.
.include $ROOT/benches/lib/detector.spice
.param vref = 0.35
.param rcom = 1k
.param vrst = 1.3
.param iref = 1u
.param icol = 1u
.param ccol = 2p
.param sense_ac = 0

* levels as node voltages, so that a deck's .control can read them
Vp_iref p_iref 0 {iref}
Vp_icol p_icol 0 {icol}

* detector common forced through its source impedance
Vref vrefn 0 {vref}
Rcom vrefn DETCOM {rcom}

* each cathode behind a 0 V sense source: i(vdetk) is detector k's current
Vdet0 D0 k0 0
Vdet1 D1 k1 0
Vdet2 D2 k2 0
Vdet3 D3 k3 0
Xdet0 k0 DETCOM ph0 detector
Xdet1 k1 DETCOM ph1 detector
Xdet2 k2 DETCOM ph2 detector
Xdet3 k3 DETCOM ph3 detector
