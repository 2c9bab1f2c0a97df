# Lewskim design notes

Each design failure met while building the cell, with its cause and its fix. Figures name
the run that made them; "block bench" runs are `tools/blocksim DECK CORNER DIR` on the
deck named (design aids, not sign-off); "sim" runs are `signoff sim signoff/lewskim.toml
BENCH --corner C --samples 0`, all on 2026-12-21.

## Skimmer

1. **A simple 10:1 mirror cannot hold its ratio against the drain difference on this kit.**
   Symptom: the nfet_01v8 output ratio rose 10.5 %/V with drain voltage at 50 nA (tt); an
   Early voltage of 5.1 to 9.5 V at 50 nA for every L from 1 to 20 um (device sweeps), while
   SKO sits 0.1 to 1.1 V above the mirror's gate over the corners: 1 to 11 % of error.
   Cause: the kit's weak-inversion output conductance barely depends on L.
   Fix: the 10:1 pair stays a simple pair; a self-biased nfet cascode pair of the same ratio
   (gates on ICAL) matches its drains (review R5 named a memorize-only amplifier as the next
   step; the cascodes use no power and raise no stability question). skimmer_memory block
   bench: |V(MO) - V(X)| at most 4.5 mV at every corner; skim bench at tt: mirror_dd_mv
   -1.03 and +1.22. Cost: ICAL sits up to 1.29 V at ss_cold, so a calibration source needs
   about 0.33 V of headroom. **Open for the lead:** the specification says "simple mirror";
   the pair is simple, its drains are cascoded.
2. **RANGE switch in the 9x source leg: the low range drifted at 85 C.** Symptom: ff_hot,
   low range, 0.36 and 0.47 % skim error (block bench). Cause: with RANGE low the off 9x
   section's source and drain floated, drifted, and coupled onto MEMG through its gate
   capacitance. Fix: the switch moved into the 9x drain leg (still inside the memorized loop,
   so its drop cancels); 0.22 and 0.16 %.
3. **The VCS window follows the lvt threshold on both edges.** Symptom: VDD - VCS must lie in
   0.8 to 1.5 V at ss_cold but 0.55 to 1.1 V at ff_hot (block bench sweeps). The first bias
   block made VDD - VCS = 0.80 V at tt and 0.65 V at ff_hot, close to the window's edges.
   Fix: the VCS diode in `bias` is now pfet_01v8_lvt W/L 0.42/24 (two series legs), a replica
   of the memory at a few times its density: 0.94 (tt), 1.07 (ss_cold), 0.81 (ff_hot), 1.02
   (sf_hot), 0.87 V (fs_cold), inside every window (vcs check deck via blocksim).
4. **The first memorize after an idle background frame starts cold.** Symptom: inl at tt,
   low range: 0.118 % INL, all from the first measured sub-frame (0.7 mV above the line), the
   first memorize after the background frame. Cause: during a frame with no calibration
   current the mirror's 10 x 720 um2 gate runs down, and 60 us of memorize then does not quite
   settle (review R3's concern). Fix in the bench, not the design: the INL is a steady-state
   figure, so each range now runs one skimming warm-up frame after its background frame
   (inl at tt: 0.042 % low, 0.003 % high). The frames bench keeps the effect in view: at half
   well (75 nA) the first sub-frame after the background frame is 5.3 mV off at OUT at tt,
   and the 31 after it repeat within 0.2 uV (signoff run, 2026-12-21). The skim bench prints
   the same start-up case apart (lo_first, hi_first). **Open:** a system that calibrates in a
   frame of its own should keep the mirror's gate pre-biased, or discard the first frame
   after it.

## OTA and bias

5. **First cut had 55 dB of gain.** Cause: the NMOS mirror sat in triode (VDS 0.09 to 0.18 V).
   Fix: a bias stack whose middle node copies the mirror's drain voltage; at least 81.7 dB
   over OUT 0.45 to 0.95 V at every corner (ota_ac block bench).
6. **The kit's NMOS noise is 2.2 to 2.7 x 4kT gm in saturation.** Symptom: a plain cascoded
   mirror carried two thirds of the OTA's noise, 42 nV/rtHz at ff_hot. Fix: triode
   degeneration under the mirror (gate on VCN), mirror in weak inversion: 32 nV/rtHz.
7. **25 nV/rtHz at 85 C is out of reach with a 5 uA tail.** Cause: pfet_01v8 gm/ID tops out
   at 18 to 20 at 85 C for any W/L, so the pair alone is about 24 nV/rtHz. Not fixed: the OTA
   is 32 to 33 nV/rtHz at 85 C (ota_noise block bench); about 8 uA of tail (14 uW) would reach
   25. The output-noise row still holds (1.40 to 1.64 mV at 85 C), the stretch row does not.
8. **An lvt input pair caps OUT near 0.55 V at ff_hot** (VIN + |VT| - Vov with |VT| 0.27 V).
   Fix: a pfet_01v8 pair with its n-well at VDD: its source sits at 1.31 to 1.50 V, leaving
   the tail 0.15 V at ss_cold, and OUT still reaches 0.95 V.
9. **Loop phase margin 60.9 deg at ss_cold, 0.5 uA, with 5.1 pF at OUT.** Cause: the pair's
   0.7 to 0.8 pF of gate capacitance sits on D_k and lowers the detector-node pole. Fix:
   6.9 pF (GBW about 1 MHz): loop at tt 82.8 / 71.0 deg (50 nA / 0.5 uA).
10. **Degeneration gated from VDD failed at sf_hot** (40 dB at OUT 0.45 V): mobility falls at
   85 C with only 1.62 V of gate drive. Fix: gate on VCN.

## SBDI, integrator, sample-and-hold, follower

11. **Second review, case 1: range history on INT.** Symptom: with the 7.92 pF plate left
   floating in low range, a full-signal integration right after a high-range reset gave
   0.353 V at INT against 0.374 V after a low-range reset (-20.6 mV); the plate went to
   -0.37 V (int_chain block bench, tt, integrator without precharge). Cause: the plate started
   at 0 V, followed INT down, and the range NMOS conducted below VSS. Fix: MPC precharges the
   plate to VRST while RST is on and RANGE is low; the two starts then agree within 0.003 to
   0.074 mV at every corner and the plate stays above 0.669 V. Kept as the project row
   `range_history` (history bench) with the planted fault `no_plate_precharge`; the row first
   sat on the inl bench, whose 3.7 min run the fault repeats at every corner, so it moved to
   a 35 s bench of its own.
12. **The loop loses signal while INT ramps.** MI's drain follows INT; with gm/gds about 80
   the OTA must ramp OTAO about 7 mV in 12 us, and at about 1 MHz of GBW that leaves roughly
   80 uV at D_k, which the 100 kohm shunt turns into lost signal:
   about 1/((gm/gds) 2 pi GBW Rd Cint). inj at tt: 99.97 % at 50 nA (high range), 99.65 % at
   40 nA in the low range. **Open:** a cascode on MI's drain would remove it (a new bias pin).
13. **SH with pfet_01v8 went nearly dark mid-range** (229 kohm at 0.95 V, ss_cold): pfet_01v8's
   VT near 1.17 V at -40 C leaves a gap above the lvt NMOS's range. Fix: pfet_01v8_lvt.
14. **dsel at minimum width**: 51 kohm at ss_cold; widened to W 0.84 (switches at ss_cold:
   24.4 kohm).
15. **False HOLD droop from gmin** in a block bench: ngspice's default gmin (1e-12 S) across
   HOLD's junctions gave 0.9 mV in 70 us. The benches read OUT 5 us after the sample, where
   this is below 0.07 mV; the droop left with `gmin=1e-15` is junction leakage, -0.55 mV in
   70 us at 85 C.

16. **Full signal follows the MIM corner.** Not a limit of the specification (its typical run
   is at tt), but a datasheet figure: INT's full-signal swing is 0.483 V at ss_cold (C high)
   and 0.594 to 0.612 V at ff_hot (C low) against 0.534 to 0.544 V at tt (signoff run,
   2026-12-21). The integration capacitors are MIM and nothing trims them.

## Benches

17. **A static injection figure hid the ramp loss.** The first inj bench swept the photocurrent
   at DC (99.986 % at tt), which cannot see item 12. Fix: inj integrates for real and takes a
   10 % step against an ideal 10 % step into INT in the same run: 99.97 % at tt.
18. **The injection reference carried the switches' fixed charge.** Symptom: 97.4 % at tt.
   Cause: the reference swing (a lone ideal current) held the steering edges' charge, which
   does not cancel. Fix: the reference repeats the 47.5 nA sub-frame and adds the ideal step.
19. **ngspice control-language traps** met here: `let d2 = ...` shadows the node vector d2
   (a failed `meas`); vectors made in one plot vanish after the next analysis (keep them in
   `set` variables or make them before the first analysis, in the const plot); `>` and `<>`
   in expressions are taken as redirection (use `gt`, `ne`); the spectra of `noise` are the
   plot before the one it leaves current (`setplot previous`); netlist `.meas` results never
   reach `.control`.
20. **`signoff sim` runs a bench's mismatch samples** when a row on it has `samples`: the skim
   bench took 50 runs until `--samples 0` was given while designing.
21. **A typed follower gain in the noise estimate.** The noise bench first scaled the hold
   kT/C term by 0.85, a round figure below the follower's real gain, which flattered the
   estimate. Fix: the gain is measured in the same AC run (0.989 to 0.990): hold kT/C 0.21 mV,
   total 1.51 mV at tt (was 1.50), 1.40 to 1.64 mV over the corners (noise sim, 2026-12-21).
22. **Bench levels written three times, and typed numbers in two decks.** At review, the
   detector common, the four detectors and the bench levels (VRST, VGPARK, the bias reference,
   the column load) stood in cell_env, loop and noise alike. The noise deck also typed Tint
   and the frame time, and the power deck typed the column load and IBIAS. Fix: one
   `benches/lib/common.spice`, which all three include; noise reads Tint and the frame time
   from `timing.spice`, and power reads the column load and the reference from the run.
   loop, noise, power, inj, history, skim and inl give the same figures at tt as before
   (sims, 2026-12-21). Also checked at review: the noise deck's `dnoise=0` does take the
   detector's shunt out (input path 1.227 mV; 1.702 mV with the shunt noisy).
