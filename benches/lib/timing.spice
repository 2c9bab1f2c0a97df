* Lewskim sub-frame timing: the one include every deck takes its phases from.
* Phase lengths are the architecture's sub-frame sequence table (low / high range);
* the sub-frame generator in phases.spice turns them into control windows.
.param tr = 20n           ; control edge time
.param tnov = 50n         ; SEL non-overlap at a sub-frame boundary
.param tmbb = 0.2u        ; SKIM closes this long before CAL opens (make-before-break, R3)
.param trso = 0.2u        ; RST opens this long before the drain is steered to INT (RST opens with no current, R4)
.param tint = 12u         ; integration window, set by STEER
.param tsamp = 2u         ; SH falls this long after the drain is steered back to VDUMP
.param tres = 0.5u        ; reset phase before the next SEL
.param tskoff = 0.1u      ; SKIM opens this long after RST closes
.param tcalm = 2u         ; background frame: Ibg is taken over the last 2 us of the skim window
* low range (RANGE low, 0.88 pF)
.param tmem_lo = 60u  tfine_lo = 10u  thold_lo = 0.5u  tskim_lo = 40u
* high range (RANGE high, 8.8 pF)
.param tmem_hi = 15u  tfine_hi = 10u  thold_hi = 0.5u  tskim_hi = 10u
* sub-frame lengths: memorize + fine + hold + skim + RST-open + integrate + sample + reset
.param tsub_lo = {tmem_lo + tfine_lo + thold_lo + tskim_lo + trso + tint + tsamp + tres}
.param tsub_hi = {tmem_hi + tfine_hi + thold_hi + tskim_hi + trso + tint + tsamp + tres}
* Offsets inside a sub-frame, for measurements (end of skim = the reset level, start and end of integration)
.param tskimend_lo = {tmem_lo + tfine_lo + thold_lo + tskim_lo}
.param tskimend_hi = {tmem_hi + tfine_hi + thold_hi + tskim_hi}
.param tintend_lo = {tskimend_lo + trso + tint}
.param tintend_hi = {tskimend_hi + trso + tint}
* The timing as node voltages (1 V a second), so a deck's .control can read it after a run:
*   let t = v(p_tsub_lo)[0]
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
