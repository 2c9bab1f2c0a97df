* The Lewskim cell in its bench environment. A deck includes timing.spice, then
* this, then drives the logic levels (lSEL0 .. lRSEL, 0 or vdd) either from
* phases.spice's sub-frames or from its own sources, and the photocurrents.
.include $ROOT/cells/lewskim_cell.spice
.include $ROOT/benches/lib/common.spice

* supplies: settled at the operating point, or ramped from 0 over tpup (power-up)
.param tpup = 0
.param vup = {tpup > 0 ? 0 : 1}
Vdd VDD 0 PWL(0 {vup*vdd} {tpup+1n} {vdd})
Vddsk VDDSK 0 PWL(0 {vup*vdd} {tpup+1n} {vdd})
Vdump VDUMP 0 PWL(0 {vup*vrst} {tpup+1n} {vrst})
Vrst VRST 0 PWL(0 {vup*vrst} {tpup+1n} {vrst})
Iref 0 IBIAS {iref}

* DSENSE is a wire to the common, so a detector's bias is the OTA's offset; the loop bench excites it
Vsense DSENSE DETCOM DC 0 AC {sense_ac}
Xcell VDD VDDSK VDUMP 0 DSENSE VRST IBIAS ICAL D0 D1 D2 D3 OUT
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM PRESET RST STEER RANGE SH RSEL lewskim_cell

.include $ROOT/benches/lib/cell_drive.spice

* calibration source (the system's): in a background sub-frame (CALM) it holds the
* selected detector's own current, Ibg; while CAL is closed in a later sub-frame of
* that detector it pushes 10 Ibg into ICAL, through its output capacitance. 1 V = 1 uA.
.model calsw sw(vt={vdd/2} vh=0.05 ron=100 roff=1e13)
Hib0 ib0 0 Vdet0 1e6
Hib1 ib1 0 Vdet1 1e6
Hib2 ib2 0 Vdet2 1e6
Hib3 ib3 0 Vdet3 1e6
Scal0 ib0 ibh0 cm0 0 calsw
Scal1 ib1 ibh1 cm1 0 calsw
Scal2 ib2 ibh2 cm2 0 calsw
Scal3 ib3 ibh3 cm3 0 calsw
Bcm0 cm0 0 V = v(lCALM) * v(lSEL0) / vdd
Bcm1 cm1 0 V = v(lCALM) * v(lSEL1) / vdd
Bcm2 cm2 0 V = v(lCALM) * v(lSEL2) / vdd
Bcm3 cm3 0 V = v(lCALM) * v(lSEL3) / vdd
Cibh0 ibh0 0 1n
Cibh1 ibh1 0 1n
Cibh2 ibh2 0 1n
Cibh3 ibh3 0 1n
* a deck can withhold the current by driving calx to vdd (Rcalx holds it at 0 otherwise)
Rcalx calx 0 1
Bical 0 ICAL I = 10e-6 * (v(ibh0)*v(lSEL0) + v(ibh1)*v(lSEL1) + v(ibh2)*v(lSEL2) + v(ibh3)*v(lSEL3)) / vdd * v(lCAL) / vdd * (1 - v(calx)/vdd)
Cical ICAL 0 0.2p
