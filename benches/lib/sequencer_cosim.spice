* The synthesised sequencer (make cosim) in Icarus Verilog through d_cosim, driving the
* logic levels lSEL0 .. lRSEL that cell_env.spice buffers. A deck drives seq_rst_n, seq_en
* and seq_range (0 or vdd).
.param tclk = 100n
.model seq_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"]
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tr} t_fall={tr})

* 10 MHz clock, rising edges at (n + 1/2) tclk. It is a digital NAND ring because the clock
* reaches no analog node, and as a PULSE source its 90,000 edges each set a time step on the
* whole cell: the frames bench did not finish in 30 minutes that way.
.model seq_clock d_nand(rise_delay={tclk/2} fall_delay={tclk/2})
Vclock_run clock_run 0 PWL(0 0 {tclk/2 - tr} 0 {tclk/2} {vdd})
Aclock [dclock_run dclk] dclk seq_clock

Aseq_in [clock_run seq_rst_n seq_en seq_range] [dclock_run drst_n den drange] seq_in
Aseq [dclk drst_n den drange]
+ [dsel0 dsel1 dsel2 dsel3 dcal dphi1 dphi2 dskim dpreset drst dsteer dsh drsel drange_out]
+ seq_image
Aseq_out [dsel0 dsel1 dsel2 dsel3 dcal dphi1 dphi2 dskim dpreset drst dsteer dsh drsel drange_out]
+ [lSEL0 lSEL1 lSEL2 lSEL3 lCAL lPHI1 lPHI2 lSKIM lPRESET lRST lSTEER lSH lRSEL lRANGE] seq_out

* the calibration source's window, which has no line of its own: a background sub-frame's
* skim, where PRESET and SH are high and RST is still on
BlCALM lCALM 0 V = v(lPRESET) * v(lSH) * v(lRST) / (vdd * vdd)
