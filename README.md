# Lewskim

Lewskim is a background-skimming readout unit cell for a thermoelectrically cooled infrared
photodiode focal-plane array, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). One cell
serves a 2x2 group of detectors through shared buffered direct injection (SBDI). Before each
detector integrates, a memory-function current skimmer memorizes a tenth of a calibration
current, ten times that detector's background, and then sources it into the detector node, so
only the signal is integrated (12 us, 0.88 pF or 8.8 pF by a range pin), sampled and buffered.

This is the first cut at transistor level: every block is a hand-written SPICE subcircuit,
simulated as schematic. Nothing is drawn yet. `signoff/pending` lists every figure not yet met
and every part of the specification not yet built.

## Block diagram

```
  DSENSE (common's sense) ──(+)
  D0..D3 ─[osel k]──────────(−) ota ── OTAO ─[gsel k]─┐        VGPARK ─[park k]─ (other gates)
   │                                                   │
   ├── MI_k (nfet_01v8_lvt) gate ──────────────────────┘
   │     drain ─[dsel k]── INT ─┬─ 0.88 pF ─┬─ 7.92 pF ─[RANGE, bottom plate]─ VSS
   │           └[dump k]─ VDUMP └─[RST]─ VRST └─[SH]─ HOLD ── Ch ── follower ── OUT (RSEL)
   └─[ssel k]─ SKB ─[SKIM]─ SKO ◄─ cascodes ◄─ memory 1x + 9x (9x on RANGE) ◄─ VDDSK
                               │   MEMG: C0 1 pF, C2 50 fF; MEMF: C1 1 pF; PHI1, PHI2
                               └─[CAL]── cascoded 10:1 nfet mirror ◄── ICAL (memorize only)
  bias: IBIAS 1 uA ─► VBP VCP VCN (OTA), VCS (skimmer cascodes)
  detector k (bench): diode ‖ 100 kohm ‖ 1 pF ‖ photocurrent, cathode D_k, anode DETCOM;
  DETCOM forced from 0.35 V through 1 kohm; DSENSE = the common's voltage + 0 V bias.
```

Blocks, one file each in `cells/`: `bias`, `ota`, `skimmer`, `sbdi`, `integrator`,
`sample_hold`, `follower`, and the top `lewskim_cell`, which wires them.

## Results (schematic)

Every figure below comes from one `signoff run signoff/lewskim.toml` on 2026-12-21, on the
schematic with its estimated wire loads, at the five corners of the specification (tt;
ss_cold: ss, 1.62 V, -40 C, R and C high; ff_hot: ff, 1.98 V, 85 C, R and C low; sf_hot:
sf, 1.62 V, 85 C; fs_cold: fs, 1.98 V, -40 C). The noise rows are at 85 C at every corner,
as the specification states. The verdict was SIGNOFF OPEN: every failure is on
`signoff/pending`. The two rows that moved after that run (range_history, now on its own
bench, and noise, whose hold term now takes the follower's gain measured in the run) give
the figures of `signoff sim ... --corner C` on the same day.

| row (bench.figure) | limit | tt | other corners | status |
|---|---|---|---|---|
| skim_error (skim.skim_error_pct) | -2 to 2 % | 0.042 to 0.089 % | -0.020 to 0.285 % (ff_hot) | met |
| skim_mismatch (skim.skim_worst_pct) | mean +- 3 sigma in -3 to 3 %, 50 seeds, ss_cold | — | -1.37 to +1.22 % | met |
| inl (inl.inl_pct) | at most 0.1 % | 0.041 % low, 0.003 % high | 0.015 (ss_cold), 0.105 (ff_hot), 0.175 (sf_hot), 0.033 % (fs_cold), low range | pending at ff_hot, sf_hot |
| injection_efficiency (inj.inj_eff_pct) | at least 99 % | 99.97 % | 99.94 to 99.99 % | met |
| phase_margin (loop.pm_deg) | at least 60 deg | 82.8 / 71.0 deg (50 nA / 0.5 uA) | 68.8 deg worst (fs_cold) | met |
| output_noise (noise.out_noise_mv, 85 C) | at most 2.0 mV | 1.51 mV (estimate) | 1.40 to 1.64 mV (estimate) | met |
| power (power.power_uw) | at most 15 uW, tt | 11.07 uW | — | met |
| model_agreement (model.model_error_mv) | at most 6 mV | — | — | model not built (pending) |
| output_noise_stretch | at most 1.0 mV (stretch) | 1.51 mV | 1.40 to 1.64 mV | unmet (pending) |
| frame_to_frame (frames.frame_diff_mv) | at most 1 mV (stretch) | 5.32 mV | 0.19 (ss_cold) to 5.66 mV (ff_hot) | unmet (pending): the first sub-frame after calibration |
| typical_run (inl.full_signal_v), project row | 0.52 to 0.57 V, tt | 0.534 V low, 0.544 V high | (not a row there: 0.483 V at ss_cold, 0.61 V at ff_hot, with the MIM at +-11 %) | met |
| range_history (history.range_change_mv), project row | -0.6 to 0.6 mV | 0 mV, plate at least 0.672 V | — | met |
| int_switches (switches.ron_kohm), project row | at most 50 kohm | 9.6 kohm | 24.4 kohm (ss_cold) | met |

Whole-cell transfer at tt, both ranges (`make sim`, which also writes this plot):

![transfer](doc/transfer_tt.png)

`doc/transfer_tt.png` is generated: `make sim` writes it with `tools/plot_transfer.py` from
the inl bench's `transfer.txt`.

## Tools this project needs

- `signoff` (on PATH): the project's sign-off. Its last line is the verdict, and **only
  SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed is on
  `signoff/pending`. The first cut ends there.
- ngspice 45, the sky130A kit under `$PDK_ROOT` (`libs.tech/combined` models), python3 with
  numpy and pytest; matplotlib for `make sim`'s plot.

## Commands

    make sim     # typical whole-cell transfer of both ranges at tt, and doc/transfer_tt.png
    make test    # gm/ID tables, pytest, and signoff run signoff/lewskim.toml

`make test` is what CI runs (`.ci/run`: it installs what the tests use, prints
`signoff/pending`, and calls `make test`). While designing, run one bench at one corner:
`signoff sim signoff/lewskim.toml BENCH --corner tt --samples 0`.

Bench run times at tt, one ngspice thread each, from the sign-off run's folders (8 cores
shared by 8 runs, 2026-12-21): skim 160 s, inl 286 s, frames 370 s, power 84 s, inj 50 s,
history 35 s (alone), noise 12 s, loop 3 s, switches 3 s. `bash .ci/run` on a clean clone
with an empty HOME took 24 min 27 s on this 8-core machine (2026-12-21, after the bench-library mend; 27 min 1 s before it): tables, 18 pytest
tests, and `signoff run` (five corners side by side, the skim bench for 50 mismatch seeds
at ss_cold, five planted faults), SIGNOFF OPEN with every failure on `signoff/pending`.
`make sim` on a clean clone took 4 min 46 s.

## Layout of the repository

- `cells/` the blocks (SPICE subcircuits with the reason for each size beside the device).
- `benches/` the sign-off decks (`skim`, `inl`, `inj`, `loop`, `noise`, `power`, `frames`,
  `history`, `switches`); `benches/lib/` the timing parameters, phase generator, detector model, the
  detector common with the bench levels (`common.spice`, used by every deck with detectors) and the cell's
  bench environment; `benches/blocks/` block-level design benches, run with `tools/blocksim`.
- `tools/gmid.py` gm/ID and delay tables from ngspice sweeps (`make tables`, into
  `build/gmid/`); `tools/skim_error.py` the skimming error from the skim bench's waveforms;
  `tools/blocksim` one block deck at one corner; `tools/plot_transfer.py` the transfer plot.
- `tests/` pytest for the tools; `tests/faults/` planted bugs (patches) that the
  configuration's `[[fault]]` entries apply to a copy.
- `signoff/` the configuration, the locked limits (an equal copy of the lead's), `pending`.
- `doc/` design notes (`design-notes.md`), the review table (`review.md`), the second
  review's cases (`design_review.rst`), the transfer plot.
