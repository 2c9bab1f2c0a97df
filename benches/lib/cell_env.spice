* The Lewskim cell in its bench environment: supplies, the four detectors on a
* common fed through a real source impedance, the common's sense, the column load,
* the phase drivers and the calibration DAC. A deck includes this after timing.spice and
* phases.spice, then adds its sub-frames (Xsf... subframe ...) and photocurrents
* (Vph0..Vph3, in uA per volt). Levels and the detector common: common.spice.
.include $ROOT/cells/lewskim_cell.spice
.include $ROOT/benches/lib/common.spice

Vdd VDD 0 {vdd}
Vddsk VDDSK 0 {vdd}
Vdump VDUMP 0 {vrst}
Vrst VRST 0 {vrst}
Iref 0 IBIAS {iref}
Bgpark VGPARK 0 V = vgp_lo + (vgp_hi - vgp_lo) * v(RANGE) / vdd
Vrsel RSEL 0 {vdd}

Xcell VDD VDDSK VDUMP 0 DSENSE VRST VGPARK IBIAS ICAL D0 D1 D2 D3 OUT
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM RST STEER RANGE SH RSEL lewskim_cell

* column load
Icol OUT 0 {icol}
Ccol OUT 0 {ccol}

Xph s0 s1 s2 s3 scal sphi1 sphi2 sskim srstb ssteer ssh srng scalm
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM RST STEER SH RANGE CALM phase_drivers

* Calibration DAC (the system's, ideal): in a background sub-frame (CALM) it samples the
* selected detector's own current with the skimmer idle, Ibg; while CAL is closed in a
* later sub-frame of that detector it pushes ICAL = 10 Ibg into the cell. 1 V = 1 uA.
.model calsw sw(vt={vdd/2} vh=0.05 ron=100 roff=1e13)
Hib0 ib0 0 Vdet0 1e6
Hib1 ib1 0 Vdet1 1e6
Hib2 ib2 0 Vdet2 1e6
Hib3 ib3 0 Vdet3 1e6
Scal0 ib0 ibh0 cm0 0 calsw
Scal1 ib1 ibh1 cm1 0 calsw
Scal2 ib2 ibh2 cm2 0 calsw
Scal3 ib3 ibh3 cm3 0 calsw
Bcm0 cm0 0 V = v(CALM) * v(SEL0) / vdd
Bcm1 cm1 0 V = v(CALM) * v(SEL1) / vdd
Bcm2 cm2 0 V = v(CALM) * v(SEL2) / vdd
Bcm3 cm3 0 V = v(CALM) * v(SEL3) / vdd
Cibh0 ibh0 0 1n
Cibh1 ibh1 0 1n
Cibh2 ibh2 0 1n
Cibh3 ibh3 0 1n
Bical 0 ICAL I = 10e-6 * (v(ibh0)*v(SEL0) + v(ibh1)*v(SEL1) + v(ibh2)*v(SEL2) + v(ibh3)*v(SEL3)) / vdd * v(CAL) / vdd
