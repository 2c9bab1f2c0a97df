* lewskim_cell
.subckt lewskim_cell VDD VDDSK VDUMP VSS DSENSE VRST IBIAS ICAL D0 D1 D2 D3 OUT
+ SEL0 SEL1 SEL2 SEL3 CAL PHI1 PHI2 SKIM PRESET RST STEER RANGE SH RSEL
Xbias IBIAS VBP VCP VCN VCS VCM VPRE VDD VSS bias
Xota DSENSE INN OTAO VBP VCP VCN VDD VSS ota
Xsbdi D0 D1 D2 D3 INN OTAO INT SKB VDUMP SEL0 SEL1 SEL2 SEL3 STEER VCM VDD VSS sbdi
Xskim ICAL SKB CAL PHI1 PHI2 SKIM PRESET RANGE VCS VPRE VDDSK VDD VSS skimmer
Xint INT RANGE RST VRST VDD VSS integrator
Xsh INT HOLD SH VDD VSS sample_hold
Xsf HOLD OUT RSEL VDD VSS follower
.ends lewskim_cell
