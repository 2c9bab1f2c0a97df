Lewskim design review
=====================

The plan was reviewed before any circuit existed (R1 to R9), the first cut was reviewed
after it ran at every corner (R10 to R17), and a second reading of the plan raised one more
case. The landed design was then reviewed whole, and the revised plan once more (R18 to
R34); findings that later parts of the plan take read "not yet shown". The table gives each finding's failing case, its severity, the fix, and the run that
shows the fix. Severity is high where a row of the specification failed or would have,
medium where a design budget or a review target was missed, and low otherwise.

Runs are ``signoff sim signoff/lewskim.toml BENCH --corner C --samples 0`` on the schematic
at the five corners of the specification on 2026-12-22, unless another command is named;
"block bench" is ``tools/blocksim`` on a deck in ``benches/blocks/``. Crossings are the
same benches under ``benches/crossings.toml`` (``make crossings``).

Once the skimmer and the OTA were drawn, ``signoff run signoff/lewskim.toml`` in ``.ci/run``
of 2026-12-22 ran every row at every corner again with both cells extracted from their
layout. Every row that these findings bear on is met there too (README, Results). The
planted faults ``range_gate_swapped`` and ``dummy_wrong_phase`` now change the layout as
well as the schematic, since the skimmer is simulated from its layout.

The plan's findings name no fault in the model or the sequencer. Their own checks are the
model bench (model_agreement at every corner), the sequencer's self-checking bench and
reset test, and the flow's violations and slack; the planted faults ``mirror_short_output``
and ``cal_opens_before_skim`` fail model_skim_error and sequencer_bench.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Run that shows it
   * - R1
     - One memory transistor cannot cover 50 nA to 1 uA: a pfet_01v8 memory needs VSG of
       2 V at 1 uA at ss_cold.
     - high
     - A 1x and a 9x section of pfet_01v8_lvt W/L 1/20 units sharing MEMG, the 9x section
       switched in by RANGE.
     - skim: skim_error_pct -0.019 to 0.194 % over both ranges' extremes at every corner.
   * - R2
     - The common's 1 kohm capped injection at 98.9 %.
     - high
     - The OTA's (+) input is DSENSE, a wire to the common.
     - inj: inj_eff_pct 99.92 to 99.98 % at every corner, DETCOM through 1 kohm.
   * - R3
     - Memorize, fine and skim windows shorter than their time constants; SKO floating
       between CAL and SKIM.
     - medium
     - SKIM closes 0.2 us before CAL opens; every memorize starts from the previous
       sub-frame's state; MI keeps the whole current, so D_k no longer depends on skim.
     - skim: dk_settle_uv at most 0.3 uV over the last 5 us of skim at every corner.
   * - R4
     - Every switch on INT went dark mid-swing at 1.62 V, ss, -40 C.
     - high
     - The 7.92 pF is switched at its bottom plate, the drain is steered between VDUMP and
       INT, and the switches on INT are lvt.
     - switches: ron_kohm at most 31.5 kohm (ss_cold) against the int_switches row's 50;
       inl 0.015 to 0.028 % at ss_cold.
   * - R5
     - Mirror headroom and drain mismatch in memorize.
     - medium
     - Drain-matching cascodes on the 10:1 pair.
     - skim: mirror_cascode_margin_memorize_mv 82 mV at ss_cold, at least 324 mV elsewhere.
   * - R6
     - A very wide injection device drove OTAO below the OTA's floor.
     - high
     - MI in moderate inversion, nfet_01v8_lvt W/L 12/1; OTA gain at least 80 dB over OTAO
       0.45 to 0.95 V.
     - loop: otao_v 0.636 V (50 nA, sf_hot) to 0.944 V (1.4 uA, fs_cold); block bench
       ota_ac: at least 82.6 dB over 0.45 to 0.95 V at every corner.
   * - R7
     - The mismatch budget did not close.
     - high
     - 720 um2 mirror units and a memory of W/L 1/20.
     - ``signoff sim signoff/lewskim.toml skim --corner ss_cold`` (50 seeds): mean +- 3 sigma
       from -1.26 to +1.26 %.
   * - R8
     - The noise budget missed the OTA's noise through the shunt and the memorized term.
     - high
     - The noise bench simulates every term with .noise; the OTA's pair, mirror and
       degeneration were resized for noise.
     - noise (85 C): out_noise_mv 1.14 to 1.40 mV at every corner, each term printed.
   * - R9
     - Phase margin was tightest at the cold corner.
     - medium
     - GBW about 0.8 to 1.0 MHz with a 7.7 pF load.
     - loop: pm_deg at least 68.7 deg at every corner (71.3 at ss_cold), gbw_hz at most
       1.03 MHz.
   * - R10
     - The injection loop starved when the skimmer worked: zero signal drooped 1.2 to 1.9 %
       of Ibg.
     - high
     - The skimmer returns Ibg into MI's drain under a drain cascode MC_k.
     - dark: dark_residual_pct 0.005 to 0.23 % at every corner, first sub-frame included;
       inl at ff_hot 0.028 % and sf_hot 0.027 %.
   * - R11
     - Parked detectors were held by an ideal level tuned at tt (7 to 56 mV off).
     - high
     - A deselected MI keeps its gate on a 0.5 pF hold capacitor behind gsel with dummies;
       SKIM opens right after the integration window, so the loop settles before SEL falls.
     - park: park_bias_mv -0.86 to -1.17 mV at every corner, at most 1.21 mV at the
       crossings.
   * - R12
     - The memory's cascode fell into triode at ff_hot.
     - medium
     - VCS from a memory replica in triode under a cascode replica, tracking the window.
     - skim: memory margin at least 60 mV in memorize and skim at every corner. The cascode
       itself is still 12 mV into triode in memorize at 50 nA at ff_hot; that corner's skim
       error is 0.19 %.
   * - R13
     - A reference current on INT hid the ramp loss.
     - high
     - The drain cascode keeps INT's ramp off MI; inj compares two signals' falls against
       INT's capacitance from AC runs of the same deck, with no reference current.
     - inj: inj_eff_pct 99.92 to 99.98 %; block bench int_chain: ramp loss 0.07 to 0.14 %
       (0.14 % at ff_hot against a 0.1 % target).
   * - R14
     - The first memorize after an idle frame started far from its end.
     - high
     - PRESET holds MEMG at VPRE with the memory sunk by the mirror's output unit; the
       mirror's gate is connected to its drain only while CAL is high.
     - skim: first_minus_steady_pct within 0.0006 % at every corner; frames:
       frame_diff_mv 0.0002 mV at tt from power-up with the PWL phases. Under the
       synthesised sequencer the frames run stops on the Icarus shim's errors (design notes,
       item 50); skim and dark still show it.
   * - R15
     - Benches flattered the switches and the loop: ideal control edges, a margin modulo
       360 deg, an ideal DSENSE follower and an ideal column sink.
     - high
     - Every control pin through a sky130_fd_sc_hd buffer; the loop read whole and refused
       when it does not start near 0 deg; DSENSE a wire; a transistor column sink.
     - Planted fault ``inverted_loop`` (the OTA's inputs swapped) fails phase_margin: the
       loop bench stops with the loop gain starting at 126 deg.
   * - R16
     - The noise row held only because the spectrum was cut at the frame rate.
     - high
     - Integration from 1 Hz; the OTA's 1/f noise cut with an hvt pair and larger mirror
       and degeneration.
     - noise: ota_mv 0.66 to 0.76 mV (was 1.41 to 1.59) at every corner at 85 C.
   * - R17
     - The low range's memorize was short at 85 C with the idle 9x gate on MEMG.
     - medium
     - The 9x gate sits on VPRE in the low range.
     - Block bench skimmer_memory: 50 nA after 100 nA settled within 0.0001 % over the last
       10 us of memorize at every corner; skim: lo_min after lo_max 0.08 % at ff_hot.
   * - Second review, case 1
     - The low range's floating 7.92 pF plate swung below VSS after a high-range reset.
     - high
     - MPC precharges the plate to VRST while RST is on in the low range.
     - history: range_change_mv within 0.006 mV, plate at least 0.70 V, at every corner and
       crossing; planted fault ``no_plate_precharge`` fails range_history.
   * - R18
     - No whole-cell run has the logic acting: the frames bench under d_cosim is refused at
       every corner (121 "time reversal" errors at tt), and every bench with a locked row
       takes its phases from the PWL stand-in.
     - high
     - Not yet shown. The synthesised sequencer as XSPICE digital primitives under the inl
       and frames benches at every corner (plan, part 5).
     - Not yet shown.
   * - R19
     - The model is compared only at the currents of its own fits, and its INL is 0 by
       construction.
     - high
     - Not yet shown. Comparison at points that no fit uses, the measured curvature in the
       model, a planted model slip (plan, part 5).
     - Not yet shown.
   * - R20
     - ``make venv`` then ``make sim`` on a fresh clone stopped on a missing
       ``build/gds/ota.gds`` and measured nothing.
     - high
     - ``make sim`` depends on the venv and the drawn cells' GDS, checks ngspice and the kit
       with ``tools/check_environment`` (shared with ``.ci/run``), writes its plot under
       ``build/``; ``.ci/run`` runs ``make sim`` on its clean checkout before ``make test``.
     - ``.ci/run`` on a clean clone of 2026-12-23, which ran ``make sim`` first;
       ``tests/test_check_environment.py``.
   * - R21
     - HOLD moves up to 3.6 mV over the 71 us it is held at ff, 1.62 V, 85 C, so OUT depends
       on when the column reads it.
     - medium
     - Not yet shown. A stated read window under RSEL and a hold switch that keeps OUT
       within 0.6 mV over it (plan, part 7).
     - Not yet shown.
   * - R22
     - EN low opens every osel switch, so the loop is open and the held gates drift.
     - medium
     - Not yet shown. A defined park with EN low and a bench that takes EN low inside a
       sub-frame (plan, part 7).
     - Not yet shown.
   * - R23
     - Bias settling after power-up is not shown (VCN charges through MFN alone).
     - medium
     - Not yet shown. A supply-ramp bench at ss_cold and a first background frame after it
       (plan, part 6).
     - Not yet shown.
   * - R24
     - The skimmer's p dummies close one inverter ahead of their switches' opening.
     - low
     - Not yet shown. The SBDI's order in the skimmer's schematic and layout (plan, part 6).
     - Not yet shown.
   * - R25
     - The memory's noise was read in a state in which it is never sampled, and the 10 us
       fine phase left 77 to 87 % of the coarse sample in the low range.
     - medium
     - One term for each sample in its own state, with the fine phase's share from the
       noise bench's own transient. Fine phase 150 us (low range) and 35 us (high range),
       at most e^-2 of the coarse sample left at ff_hot and the lowest background.
     - noise: memorized_mv 0.24 to 0.31 mV (was 0.80 to 1.06) and out_noise_mv 0.83 to
       0.93 mV at 85 C at every corner, in the CI run of 2026-12-23 too; ``make fine``: 13.2
       and 12.4 % left at ff_hot.
   * - R26
     - The OTA's gain missed its 80 dB at OUT 0.95 V at 1.62 V and 85 C (ff, fs and ss), and
       the case was not listed.
     - medium
     - Not mended. The pair and its cascode share 0.28 V there (fs), so no VCP gets past
       73.1 dB, and a W/L 180/2 pair that reaches 82.5 dB raises the output noise (design
       notes, item 52). Listed on ``signoff/pending`` as ota-gain-crossing.
     - ota_gain on the extracted OTA at those crossings: 74.60 (ff), 69.33 (fs) and 80.12 dB
       (ss); loop there: OTAO at most 0.845 V, where the gain is at least 86.1 dB.
   * - R27
     - The layout script packs its own metal-2 tracks and searches riser positions, so
       MEMG's neighbours follow from the packing order.
     - medium
     - Not yet shown. Literal track and riser tables, one script a block (plan, part 6).
     - Not yet shown.
   * - R28
     - The drawn cells' own rows can never clear while their benches take bias from the
       undrawn bias block.
     - medium
     - Not yet shown. The bias block and the rest of the cell drawn (plan, part 6). Both
       rows stand on ``signoff/pending`` with their figures.
     - Not yet shown.
   * - R29
     - The drawn cells cannot tile: ports 20 to 45 um inside the edge, OUT on metal 4.
     - medium
     - Not yet shown. The whole cell at a tileable pitch with every port at its edge (plan,
       part 6).
     - Not yet shown.
   * - R30
     - Sixteen cells in step share one ICAL line and one bus a column, so each memorizes the
       column's mean.
     - high
     - Not yet shown. Rows staggered by one memorize window on the column's ICAL, each
       row's RSEL in its own slot (plan, part 7).
     - Not yet shown.
   * - R31
     - 160 um square cannot hold the devices as sized.
     - medium
     - Not yet shown. The pitch from a floorplan, at most 200 um, with the mirror folded in
       two (plan, part 6).
     - Not yet shown.
   * - R32
     - Skim-off mode would saturate INT on 0.88 pF.
     - medium
     - Not yet shown. Skim-off integrates on 8.8 pF with a stated current limit (plan,
       part 8).
     - Not yet shown.
   * - R33
     - The tile's common lifts every cathode by up to 90 mV while VCM stays on VSS.
     - high
     - Not yet shown. VCM built on DSENSE (plan, part 7).
     - Not yet shown.
   * - R34
     - The tile at five corners does not fit in CI, and CI itself took 466 minutes of CPU
       time on a clean clone.
     - high
     - CI's benches made cheaper without dropping a corner, seed, row or fault (design
       notes, item 53); the tile's record runs at tt in CI and its other corners by a
       make target (plan, part 7).
     - ``.ci/run`` on a clean clone of 2026-12-23: 73 min of user CPU time and 14 min 55 s
       of wall time on 8 cores (README). The tile's record: not yet shown.
   * - R35
     - Documents claimed zero detector bias, ICAL in memorize only and a background on OUT
       in the background frame; no read time.
     - low
     - Stated: offset current, ICAL while CAL is high, reset level, 5 us read.
     - Documents only.
