# Lewskim review table

Each finding of the plan review (R1 to R9) and of the second review (its case 1), with the
bench figure or test that shows it and its value at tt. Figures are the schematic's, from
`signoff sim signoff/lewskim.toml BENCH --corner tt --samples 0` on 2026-12-21 unless said
otherwise (corner figures: the `signoff run` of the same day); "block bench" means `tools/blocksim` on a deck in `benches/blocks/` (a design
aid, not sign-off). The second review is written up in `doc/design_review.rst`.

| item | what was wrong | shown by | value at tt | status |
|---|---|---|---|---|
| R1 | one memory device cannot cover 50 nA to 1 uA | skim bench, both ranges' extremes; prints skim_error_pct, vsg_mem_v, sko_memorize_v | skim error 0.042 to 0.089 %; VSG 0.65 to 0.77 V; SKO 1.03 to 1.15 V | shown at tt; the other four corners ran too: worst 0.285 % (ff_hot), VSG at most 0.93 V (ss_cold) |
| R2 | the common's 1 kohm capped injection at 98.9 % | inj bench, DETCOM through 1 kohm, DSENSE on the OTA's (+), transient over the 12 us window | inj_eff_pct 99.97 (50 nA, high range); 99.65 at 40 nA in the low range (printed apart) | shown at tt; 99.94 to 99.99 % at the other corners |
| R3 | memorize, fine and skim windows shorter than their time constants | skim bench: every memorize from the previous sub-frame's state; dk_settle_uv (D_k's change over the last 5 us of skim at the smallest step) | dk_settle_uv 6.1 (low range) and 67.1 (high range) against the 5 uV target | **not yet met**: D_k still moves at the end of skim; the first memorize after an idle frame starts cold (design notes, item 4) |
| R4 | switches on INT dark mid-swing at ss_cold | switches bench (project row int_switches, at most 50 kohm), and inl at ss_cold | ron 9.5 to 9.6 kohm (dsel, sh, rst) | shown: 24.4 kohm at most at ss_cold; inl at ss_cold 0.015 % |
| R5 | mirror headroom and drain mismatch in memorize | skim bench: sko_minus_ical_mv as asked, and mirror_dd_mv, the 10:1 pair's own drain difference now that drain-matching cascodes stand between it and SKO/ICAL | sko_minus_ical_mv -104 to +279; mirror_dd_mv -1.03 and +1.22 | shown; the cascodes are a deviation from "simple mirror" for the lead to rule on (design notes, item 1) |
| R6 | a very wide MI drives the OTA below its floor | ota_ac block bench (gain over OUT 0.45 to 0.95 V, five corners); int_chain block bench (OTAO at ff_hot 5 nA and ss_cold 1.4 uA, behavioural OTA); loop bench prints otao_v | gain at least 89.4 dB over 0.45 to 0.95 V; OTAO 0.657 V (5 nA) to 0.862 V (1.4 uA) | shown on block benches only (ota_ac: at least 81.7 dB at every corner; int_chain: OTAO 0.563 V ff_hot 5 nA, 0.932 V ss_cold 1.4 uA); **not yet shown** on the whole cell at 5 nA and 1.4 uA |
| R7 | the mismatch budget did not close | skim_mismatch row: skim_worst_pct, 50 fixed seeds at ss_cold, mean and 3 sigma | ss_cold only (the row's corner) | shown: mean +- 3 sigma from -1.37 to +1.22 % (signoff run, 2026-12-21); the skimmer's block bench, 40 seeds: sigma 0.38 to 0.44 %, mean +0.015 to +0.05 % |
| R8 | the noise budget missed its two largest terms | noise bench: .noise estimate with each term printed, window-weighted from the frame rate up, Cint and Ch measured in the run | out_noise_mv 1.51 at 85 C: input path 1.23, memorized 0.81, memory channel 0.24, hold kT/C 0.21, reset kT/C 0.075, follower 0.055 | row met at every corner (1.40 to 1.64 mV); stretch (1.0 mV) unmet and pending; the OTA is 32 nV/rtHz, not 25 (design notes, item 7) |
| R9 | phase margin tightest at the cold corner | loop bench at every corner, gbw_hz printed | pm_deg 82.8 (50 nA) and 71.0 (0.5 uA); gbw 0.96 to 1.0 MHz | shown: worst 68.8 deg (fs_cold), 70.9 at ss_cold; GBW at most 1.1 MHz against 2.5 |
| second review, case 1 | in low range the 7.92 pF's floating plate swings below VSS after high range | project row range_history (history bench: a low-range full-signal integration right after a high-to-low RANGE change against a steady one) and the planted fault no_plate_precharge; the inl bench also places detector 0's top step right after a high-range sub-frame (range_change_mv printed there) | history: range_change_mv 0 (the precharge restores the same state), plate_min_v 0.672; inl: range_change_mv 0.098 | fixed (plate precharged to VRST); without the fix: history -168.8 mV, inl 98.2 mV and a full signal of 0.366 V |
