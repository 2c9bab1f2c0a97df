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

* DSENSE is a wire to the common, the detector bias being 0 V; the loop bench excites it
Vsense DSENSE DETCOM DC 0 AC {sense_ac}
Xcell VDD VDDSK VDUMP 0 DSENSE VRST IBIAS ICAL D0 D1 D2 D3 OUT
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM PRESET RST STEER RANGE SH RSEL lewskim_cell

* column load: a 1 uA nfet sink and 2 pF of bus
Icolref 0 colg {icol}
XMcolr colg colg 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcol OUT colg colsrc 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcolsrc colsrc 0 0
Ccol OUT 0 {ccol}

* control pins, each from a standard-cell buffer on its own logic supply
Vddl VDDL 0 PWL(0 {vup*vdd} {tpup+1n} {vdd})
Xb0 lSEL0 0 0 VDDL VDDL SEL0 sky130_fd_sc_hd__buf_2
Xb1 lSEL1 0 0 VDDL VDDL SEL1 sky130_fd_sc_hd__buf_2
Xb2 lSEL2 0 0 VDDL VDDL SEL2 sky130_fd_sc_hd__buf_2
Xb3 lSEL3 0 0 VDDL VDDL SEL3 sky130_fd_sc_hd__buf_2
Xb4 lCAL 0 0 VDDL VDDL CAL sky130_fd_sc_hd__buf_2
Xb5 lPHI1 0 0 VDDL VDDL PHI1 sky130_fd_sc_hd__buf_2
Xb6 lPHI2 0 0 VDDL VDDL PHI2 sky130_fd_sc_hd__buf_2
Xb7 lSKIM 0 0 VDDL VDDL SKIM sky130_fd_sc_hd__buf_2
Xb8 lPRESET 0 0 VDDL VDDL PRESET sky130_fd_sc_hd__buf_2
Xb9 lRST 0 0 VDDL VDDL RST sky130_fd_sc_hd__buf_2
Xb10 lSTEER 0 0 VDDL VDDL STEER sky130_fd_sc_hd__buf_2
Xb11 lRANGE 0 0 VDDL VDDL RANGE sky130_fd_sc_hd__buf_2
Xb12 lSH 0 0 VDDL VDDL SH sky130_fd_sc_hd__buf_2
Xb13 lRSEL 0 0 VDDL VDDL RSEL sky130_fd_sc_hd__buf_2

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
