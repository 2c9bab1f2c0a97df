* Lewskim sub-frame timing, the one include every deck takes its phases from
.param tr = 20n           ; edge of the logic levels ahead of the standard-cell buffers
.param tnov = 50n         ; SEL non-overlap at a sub-frame boundary
.param tmbb = 0.2u        ; SKIM closes this long before CAL opens, so SKO never floats
.param trso = 0.2u        ; RST opens this long before the drain is steered to INT, with no current in it
.param tint = 12u         ; integration window, set by STEER
.param tsamp = 2u         ; SH falls this long after the drain is steered back to VDUMP
.param tres = 0.5u        ; reset phase before the next SEL
.param tsrst = 0.1u       ; RST closes this long after SH falls, so the sample never sees INT reset
.param tskoff = 0.1u      ; SKIM opens this long after the drain is steered back, so the loop settles before SEL falls
.param tcalm = 2u         ; background frame: Ibg is taken over the last 2 us of the skim window
.param tread_int = 1u     ; INT is read this long after the drain is steered back, while SH still tracks
.param tread_out = 5u     ; OUT is read this long into the next sub-frame, while HOLD holds the sample

* phase lengths, low range (0.88 pF) and high range (8.8 pF)
* The skim phase is the one X_k needs after SKIM closes: 40 and 10 us keep D_k within 0.3 uV
* over the last 5 us of skim at every corner (skim bench).
* The fine phase leaves at most e^-2 of the coarse sample on MEMG. Its loop is slowest at
* ff_hot and the lowest background, where it takes 148 us at 50 nA and 32 us at 0.5 uA to
* get there (skimmer_fine block bench on the drawn skimmer).
.param tmem_lo = 60u  tfine_lo = 150u  thold_lo = 0.5u  tskim_lo = 40u
.param tmem_hi = 15u  tfine_hi = 35u   thold_hi = 0.5u  tskim_hi = 10u

* sub-frame lengths: memorize + fine + hold + skim + RST-open + integrate + sample + reset
.param tsub_lo = {tmem_lo + tfine_lo + thold_lo + tskim_lo + trso + tint + tsamp + tres}
.param tsub_hi = {tmem_hi + tfine_hi + thold_hi + tskim_hi + trso + tint + tsamp + tres}

* offsets inside a sub-frame: end of skim (the reset level), end of integration
.param tskimend_lo = {tmem_lo + tfine_lo + thold_lo + tskim_lo}
.param tskimend_hi = {tmem_hi + tfine_hi + thold_hi + tskim_hi}
.param tintend_lo = {tskimend_lo + trso + tint}
.param tintend_hi = {tskimend_hi + trso + tint}

* the timing as node voltages (1 V a second), so a deck's .control can read it after a run
Vp_tsub_lo p_tsub_lo 0 {tsub_lo}
Vp_tsub_hi p_tsub_hi 0 {tsub_hi}
Vp_tskimend_lo p_tskimend_lo 0 {tskimend_lo}
Vp_tskimend_hi p_tskimend_hi 0 {tskimend_hi}
Vp_tintend_lo p_tintend_lo 0 {tintend_lo}
Vp_tintend_hi p_tintend_hi 0 {tintend_hi}
Vp_tmem_lo p_tmem_lo 0 {tmem_lo}
Vp_tmem_hi p_tmem_hi 0 {tmem_hi}
Vp_tint p_tint 0 {tint}
Vp_trso p_trso 0 {trso}
Vp_tsamp p_tsamp 0 {tsamp}
Vp_tcalm p_tcalm 0 {tcalm}
Vp_tread_int p_tread_int 0 {tread_int}
Vp_tread_out p_tread_out 0 {tread_out}

* transient print step and largest internal step of the whole-cell benches
* The phase edges set the step wherever the cell moves; 2 us only spans the quiet stretches
* (design notes, item 53).
.param tstep = 20n
.param tmax = 2u
