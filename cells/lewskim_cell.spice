* lewskim_cell: the Lewskim background-skimming readout unit cell (top level).
* One cell serves four detectors (D0..D3) through shared buffered direct injection:
* a shared OTA holds the selected detector at the common's sense (DSENSE), a
* memory-function skimmer subtracts that detector's memorized background, and only
* the signal is integrated on INT, sampled on HOLD and buffered to OUT.
* Included by the decks (not listed in signoff); it wires the leaf blocks only.
* Ports:
*   VDD VDDSK VDUMP VSS  supplies: core 1.8 V; skimmer supply (I(VDDSK) is the skimmed
*                        current); dump for parked and unsteered drains (= VRST); ground
*   DSENSE               gate-only sense of the detector common plus the detector bias (R2)
*   VRST VGPARK          integrator reset level; gate level of parked injection devices
*   IBIAS ICAL           1 uA bias reference in; calibration current in (10 Ibg, memorize only)
*   D0..D3               detector cathodes
*   OUT                  source-follower output (column line)
*   SEL0..3 CAL PHI1 PHI2 SKIM RST STEER RANGE SH RSEL   controls, active high, 0/VDD
* Deviation from the architecture's port lists: the SKIM switch sits in the skimmer,
* which so has SKB and SKIM as ports (SKO stays inside the cell).
.subckt lewskim_cell VDD VDDSK VDUMP VSS DSENSE VRST VGPARK IBIAS ICAL D0 D1 D2 D3 OUT
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM RST STEER RANGE SH RSEL
Xbias IBIAS VBP VCP VCN VCS VDD VSS bias
Xota DSENSE INN OTAO VBP VCP VCN VDD VSS ota
Xsbdi D0 D1 D2 D3 INN OTAO INT SKB VGPARK VDUMP SEL0 SEL1 SEL2 SEL3 STEER VDD VSS sbdi
Xskim ICAL SKO SKB CAL PHI1 PHI2 SKIM RANGE VCS VDDSK VDD VSS skimmer
Xint INT RANGE RST VRST VDD VSS integrator
Xsh INT HOLD SH VDD VSS sample_hold
Xsf HOLD OUT RSEL VDD VSS follower
.ends lewskim_cell
