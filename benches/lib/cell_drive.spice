* column load: a 1 uA nfet sink and 2 pF of bus; the includer sets vup and tpup
* L = 2 um keeps the sink flat over OUT's swing, W = 4 um its saturation voltage low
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
