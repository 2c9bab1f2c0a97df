# Lewskim

Lewskim is a background-skimming readout unit cell for a thermoelectrically cooled infrared
photodiode focal-plane array, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). One cell
serves a 2x2 group of detectors through shared buffered direct injection (SBDI): one OTA
holds the selected detector at the common's potential through its injection transistor,
whose gate is held on a capacitor while the other three are read. Before each detector
integrates, a memory-function current skimmer memorizes a tenth of a calibration current
of ten times that detector's background and returns it into the injection transistor's
drain, under a drain cascode, so only the signal reaches the integration node (12 us,
0.88 pF or 8.8 pF by a range pin). The result is sampled and buffered to the column.

Every block is a hand-written SPICE subcircuit. The skimmer and the OTA are drawn
(`layout/core.py`), and every bench simulates their netlists as extracted from the layout;
the other blocks are simulated as schematics with estimated wire loads. A synthesisable
SystemVerilog sequencer (`rtl/sequencer.sv`) makes the control lines, and a real-number
model (`model/lewskim_cell.sv`) takes its parameters from block simulations at each corner.
`doc/datasheet.md` is the reference manual. `signoff/pending` lists every figure not yet
met and every part of the specification not yet built.

## Block diagram

```
  DSENSE (wire to the detector common) ─(+)
  D0..D3 ─[osel k]─────────────────────(−) ota ── OTAO ─[gsel k]─┬─ G_k (0.5 pF hold)
   │                                                             │
   └── MI_k (nfet_01v8_lvt) gate ────────────────────────────────┘
         drain X_k ── MC_k (gate VCM) ── DR_k ─[dsel k]── INT ─┬─ 0.88 pF ─┬─ 7.92 pF ─[RANGE, bottom plate]─ VSS
          ▲                                 └[dump k]─ VDUMP   └─[RST]─ VRST └─[SH]─ HOLD ── follower ── OUT (RSEL)
          └─[ssel k]─ SKB ─[SKIM]─ SKO ◄─ cascodes ◄─ memory 1x + 9x (9x on RANGE) ◄─ VDDSK
                                   │   MEMG: C0 1 pF, C2 50 fF; MEMF: C1 1 pF; PHI1, PHI2; PRESET to VPRE
                                   └─[CAL]── 10:1 nfet mirror, drain-matching cascodes ◄── ICAL
  bias: IBIAS 1 uA ─► VBP VCP VCN (OTA), VCS (memory cascodes), VCM (drain cascodes), VPRE (preset)
  detector k (bench): diode ‖ 100 kohm ‖ 1 pF ‖ photocurrent, cathode D_k, anode on the
  common, which is fed from 0.35 V through 1 kohm.
```

Blocks, one file each in `cells/`: `bias`, `ota`, `skimmer`, `sbdi`, `integrator`,
`sample_hold`, `follower`, and the top `lewskim_cell`, which wires them.

## Results

### Extracted skimmer and OTA

Every figure is from `signoff run signoff/lewskim.toml` in `.ci/run` on a clean clone on
2026-12-22, with the skimmer and the OTA simulated from their extracted layout (capacitance
only) and the other blocks as schematics with their estimated wire loads. The corners are
the specification's five (tt; ss_cold: ss, 1.62 V, -40 C, R and C high; ff_hot: ff, 1.98 V,
85 C, R and C low; sf_hot: sf, 1.62 V, 85 C; fs_cold: fs, 1.98 V, -40 C). The noise rows are
at 85 C at every corner and are estimates from .noise. The mismatch row is the skim bench
at ss_cold with 50 fixed seeds. signoff prints these rows as "met on the schematic",
because some blocks of the cell are not drawn.

| row (bench.figure) | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| skim_error (skim.skim_error_pct) | -2 to 2 % | -0.003 to 0.035 | -0.045 to -0.026 | 0.074 to 0.191 | 0.010 to 0.083 | 0.018 to 0.086 |
| skim_mismatch (skim.skim_worst_pct, 50 seeds) | mean +- 3 sigma in -3 to 3 % | | -1.41 to 1.07 | | | |
| inl (inl.inl_pct) | at most 0.1 % | 0.010 | 0.029 | 0.029 | 0.027 | 0.007 |
| injection_efficiency (inj.inj_eff_pct) | at least 99 % | 99.98 | 99.91 | 99.98 | 99.98 | 99.93 |
| phase_margin (loop.pm_deg) | at least 60 deg | 71.0 | 71.4 | 68.7 | 70.7 | 71.4 |
| output_noise (noise.out_noise_mv, 85 C) | at most 2.0 mV | 1.24 | 1.12 | 1.38 | 1.26 | 1.22 |
| power (power.power_uw) | at most 15 uW | 11.29 | | | | |
| typical_run (inl.full_signal_v) | 0.52 to 0.57 V, tt | 0.544 | | | | |
| main_function (inl.full_signal_v) | 0.45 to 0.65 V | 0.544 | 0.488 | 0.614 | 0.545 | 0.543 |
| model_agreement (model.model_error_mv), model against transistors | at most 6 mV | -0.13 | -0.93 | 1.22 | 0.58 | -0.15 |
| output_noise_stretch | at most 1.0 mV (stretch) | 1.24 | 1.12 | 1.38 | 1.26 | 1.22 |
| frame_to_frame (frames.frame_diff_mv), under the synthesised sequencer | at most 1 mV (stretch) | not measured (pending) | | | | |
| sequencer_bench (sequencer.failures), logic | 0 | 0 | | | | |
| sequencer_reset (sequencer.unknown_outputs), logic | 0 | 0 | | | | |
| sequencer_route (seqflow.violations), flow | 0 | 0 | | | | |
| sequencer_slack (seqflow.slack_ns), flow: setup and hold at slow, setup and hold at fast | at least 0 ns | 4.413, 0.306, 4.865, 0.136 | | | | |
| dark_residual (dark.dark_residual_pct), project row | -0.5 to 0.5 % | 0.021 to 0.139 | 0.056 to 0.158 | 0.014 to 0.086 | 0.043 to 0.244 | 0.006 to 0.039 |
| park_bias (park.park_bias_mv), project row | -2 to 2 mV | -0.95 | -0.87 | -1.23 | -1.10 | -0.95 |
| recovery (recovery.recovery_mv), project row | -0.6 to 0.6 mV | -0.010 | -0.002 | -0.013 | -0.022 | -0.003 |
| range_history (history.range_change_mv), project row | -0.6 to 0.6 mV | 0.0002 | 0.001 | 0.0001 | 0.0001 | 0.0003 |
| int_switches (switches.ron_kohm), project row | at most 50 kohm | 10.3 | 31.5 | 8.5 | 14.9 | 7.7 |
| model_skim_error (model.skim_error_pct), project row | -2 to 2 % | 0.0285 | -0.030 | 0.136 | 0.070 | 0.077 |

model_agreement compares the real-number model with the whole transistor cell at one
operating point (low range, 100 nA background, 22 nA signal) with the model's parameters
fitted by the same bench at the same corner. The sequencer rows come from its Icarus bench
and reset test and from the kit's stock OpenROAD flow at the slow and fast corners with a
5 % derate. The frames bench now runs the synthesised sequencer through ngspice's d_cosim,
and ngspice's Icarus shim reports about 120 "time reversal" errors in each run, so signoff
refuses frame_to_frame at every corner (`doc/design-notes.md`, item 50; `signoff/pending`).
With the PWL phases the row read 0.0001 to 0.0006 mV. The datasheet, `doc/datasheet.md`,
gives every figure with its view, the model's fits, the timing and the curves.

The drawn cells' own rows, from `signoff run signoff/skimmer.toml` and `signoff run
signoff/ota.toml` in the same CI run, with the cell extracted and its bias block as
schematic (both on `signoff/pending`, because the bias block is not drawn):

| row (bench.figure) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| memorized_error (skimmer_error.mem_error_worst_pct), 50 nA and 1 uA | -1 to 1 % | 0.044 | -0.039 | 0.197 |
| gain (ota_gain.gain_db_min), OUT 0.45 to 0.95 V | at least 80 dB | 91.05 | 93.80 | 83.13 |

### Schematic

Before the skimmer and the OTA were drawn, every block ran as schematic, from `signoff sim
signoff/lewskim.toml BENCH --corner C --samples 0` on 2026-12-22 at the same corners. The
power bench of that run subtracted the column sink's nominal 1 uA rather than its measured
current (`doc/design-notes.md`, item 45).

| row (bench.figure) | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| skim_error (skim.skim_error_pct) | -2 to 2 % | 0.023 to 0.056 | -0.019 to 0.009 | 0.076 to 0.194 | 0.015 to 0.083 | 0.040 to 0.113 |
| skim_mismatch (skim.skim_worst_pct, 50 seeds) | mean +- 3 sigma in -3 to 3 % | | -1.26 to 1.26 | | | |
| inl (inl.inl_pct) | at most 0.1 % | 0.010 | 0.028 | 0.028 | 0.027 | 0.006 |
| injection_efficiency (inj.inj_eff_pct) | at least 99 % | 99.98 | 99.92 | 99.98 | 99.98 | 99.93 |
| phase_margin (loop.pm_deg) | at least 60 deg | 71.0 | 71.3 | 68.7 | 70.6 | 71.5 |
| output_noise (noise.out_noise_mv, 85 C) | at most 2.0 mV | 1.26 | 1.14 | 1.40 | 1.28 | 1.23 |
| power (power.power_uw) | at most 15 uW | 11.31 | | | | |
| typical_run (inl.full_signal_v) | 0.52 to 0.57 V, tt | 0.544 | | | | |
| main_function (inl.full_signal_v) | 0.45 to 0.65 V | 0.544 | 0.488 | 0.606 | 0.545 | 0.542 |
| model_agreement (model.model_error_mv) | at most 6 mV | not built (pending) | | | | |
| output_noise_stretch | at most 1.0 mV (stretch) | 1.26 | 1.14 | 1.40 | 1.28 | 1.23 |
| frame_to_frame (frames.frame_diff_mv) | at most 1 mV (stretch) | 0.0002 | 0.0002 to 0.0091 over the five corners (signoff run) | | | |
| sequencer rows | | not built (pending) | | | | |
| dark_residual (dark.dark_residual_pct), project row | -0.5 to 0.5 % | 0.019 to 0.104 | 0.049 to 0.121 | 0.013 to 0.075 | 0.040 to 0.228 | 0.005 to 0.037 |
| park_bias (park.park_bias_mv), project row | -2 to 2 mV | -0.95 | -0.86 | -1.17 | -1.10 | -0.97 |
| recovery (recovery.recovery_mv), project row | -0.6 to 0.6 mV | -0.002 | -0.002 | -0.009 | -0.013 | 0.033 |
| range_history (history.range_change_mv), project row | -0.6 to 0.6 mV | 0 | 0.001 | 0 | 0 | 0 |
| int_switches (switches.ron_kohm), project row | at most 50 kohm | 10.3 | 31.5 | 8.5 | 14.9 | 7.7 |

Where a row prints more than one value (both ranges, several backgrounds), the table gives
the worst, or the span. The power bench also prints power_idle_uw, 11.41 uW (extracted
skimmer and OTA) over a background frame with the preset's sink current from VDDSK counted. Crossings of the
specification's ranges outside these corners, run on the schematic, are in `doc/design-notes.md`
(Crossings).

Whole-cell transfer at tt, both ranges, at the inl bench's backgrounds (100 nA low, 1 uA
high), with OUT's residual from its line fit (`make sim`, which runs `signoff sim
signoff/lewskim.toml inl --corner tt`, 2026-12-22, the skimmer and the OTA extracted):

![transfer](doc/transfer_tt.png)

`doc/transfer_tt.png` is generated: `make sim` writes it with `tools/plot_transfer.py` from
the inl bench's `transfer.txt`.

## Layout

`layout/core.py` draws the skimmer and the OTA with gdstk into `build/gds/` (`make layout`).
It holds a few device primitives (a MOS with fingers and a gate bar, tap strips and
columns, a MIM unit, via stacks) and places every device and wire by hand. The skimmer's
small devices sit in two rows with a channel of metal-2 tracks beside each, and the script
packs those tracks from the left. No GDS is committed.

| cell | size | matching |
|---|---|---|
| skimmer | 289 x 95 um | 10:1 mirror as eleven 72/10 units in one row, the output unit in the centre and a dummy at each end, with a p-tap column between units; the drain cascodes in a row above in the same order; the memory's 1x and nine 9x units in one column with the 1x in the middle and dummies at the ends (the 9x centroid lies 1.2 um from the 1x, by the placement in `layout/core.py`); C1, C2 and C0 side by side above the switches, MEMG on its own tracks with VDDSK between it and every control line |
| ota | 94 x 142 um | input pair in two rows of 2-finger units, ABBA and BAAB, dummies at the row ends; mirror ABBA; degeneration 2 x 2 cross-coupled; cascodes mirror-imaged about the centre line; six 25.3 um MIM units as a 2 x 3 array |

Both cells pass the kit's KLayout deck and Magic's full rules with no violation, match their
schematics in LVS (skimmer 72 devices and 13 ports, OTA 19 devices and 8 ports) and are
extracted with capacitance only (935 fF and 1239 fF of wiring), in `signoff run
signoff/skimmer.toml` and `signoff run signoff/ota.toml` of the CI run named below
(2026-12-22). `signoff/skimmer.toml` and
`signoff/ota.toml` hold these checks and one row each: the skimmer's memorized-current error
at 50 nA and 1 uA (within 1 %) and the OTA's gain over OUT 0.45 to 0.95 V (at least 80 dB).
Both benches bias their cell from the bias block, which is not drawn, so signoff cannot judge
those rows as extracted, and they stand on `signoff/pending` with their figures. A planted
layout fault (the mirror's output unit drawn onto the input units' drain strap) fails LVS.

![layout](doc/layout.png)

`doc/layout.png` is generated: `make layout-plot` draws it from the GDS with
`tools/plot_layout.py` (2026-12-22).

## Tools this project needs

- `signoff` (on PATH): the project's sign-off. Its last line is the verdict, and **only
  SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed is on
  `signoff/pending`.
- ngspice 45 or later on PATH. Debian's package (44.2 on trixie) is too old for the
  benches, so ngspice is built from its source.
- The sky130A kit under `$PDK_ROOT` (`libs.tech/combined` models, `libs.ref/sky130_fd_sc_hd`
  for the control buffers). Nothing falls back to a default path.
- Magic, Netgen and KLayout on PATH, for signoff's DRC, LVS and extraction of the drawn
  cells.
- python3 with its venv module. The Python packages (numpy, matplotlib, pytest, gdstk) are
  pinned in `requirements.txt` and installed into `build/venv` by `make venv`.
- Icarus Verilog 13 with its simulation library (libvvp), which ngspice's d_cosim loads
  through its `ivlng` shim, for the model, the sequencer's benches and the frames bench.
- Yosys with `read_slang` built in, for the sequencer's synthesis into the kit's cells.
- OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`, the stock sky130hd platform) with jq,
  for the sequencer's flow.

## Commands

    make venv       # build/venv with the packages pinned in requirements.txt
    make sim        # typical whole-cell transfer of both ranges at tt, and doc/transfer_tt.png
    make layout     # the skimmer's and the OTA's GDS into build/gds
    make layout-plot  # doc/layout.png from that GDS
    make test       # gm/ID tables, pytest, the GDS, and signoff run on every configuration in signoff/
    make crossings  # the shortest whole-cell benches at the crossings, outside CI
    make cosim      # the sequencer synthesised into sky130_fd_sc_hd, as the Icarus image of the frames bench
    make model-params  # the model's parameters at tt into model/params_tt.txt
    make linearity  # full linearity sweep of both ranges on the model, and doc/model_transfer.png
    make frames16   # 16 frames with moving backgrounds on the model
    make timing     # doc/timing.png from the sequencer's bench
    make seqflow-plot  # the sequencer through the flow, and doc/sequencer_layout.png

On a fresh clone, with ngspice 45 on PATH and `PDK_ROOT` set, `make venv` and then `make
sim` give the transfer plot. The Makefile puts `build/venv/bin` first on PATH for every
target. While designing, run one bench at one corner: `signoff sim signoff/lewskim.toml
BENCH --corner tt --samples 0`.

`bash .ci/run` on a clean clone with an empty HOME took 21 min 45 s on this 8-core machine
(2026-12-22): 79 pytest tests, the GDS, the sequencer's Icarus image for the frames bench,
and `signoff run` on `lewskim.toml` (five corners side by side, the skim bench for 50
mismatch seeds at ss_cold, the model bench at every corner, the sequencer's bench and flow
once, ten planted faults), `skimmer.toml` (DRC, LVS, extraction, its row at three corners,
the layout fault) and `ota.toml`. Each ended SIGNOFF OPEN with every failure on
`signoff/pending`. The tables above agree with that run's spec tables.

`make test` is what CI runs. `.ci/run` installs the apt packages it uses when they are
missing (make, patch, ngspice, magic, netgen-lvs, klayout, python3, python3-venv, jq, iverilog,
yosys), stops with a message when ngspice is older than 45, `$PDK_ROOT` holds no sky130A,
Yosys has no `read_slang` or `$FLOW_HOME` holds no sky130hd platform, makes `build/venv` and
puts it first on PATH (signoff's post commands call python3), prints `signoff/pending`, and
calls `make test`.

## Layout of the repository

- `cells/` the blocks, SPICE subcircuits with the reason for each size beside the device.
- `benches/` the sign-off decks (`skim`, `dark`, `inl`, `inj`, `loop`, `noise`, `power`,
  `park`, `recovery`, `frames`, `history`, `switches`) and `crossings.toml`;
  `benches/lib/` the timing, the phase generator, the detector model, the detector common
  with the bench levels, the cell's bench environment (control buffers, column load,
  calibration source), and the fixtures of the OTA's and the skimmer's block benches;
  `benches/blocks/` the drawn cells' row benches (`skimmer_error`, `ota_gain`, run by their
  configurations) and block-level design benches, run with `tools/blocksim`.
- `tools/gmid.py` gm/ID and delay tables from ngspice sweeps (`make tables`, into
  `build/gmid/`); `tools/skim_error.py` the skimming error from the skim bench's waveforms;
  `tools/noise_terms.py` the noise estimate from the noise bench's spectra; `tools/blocksim`
  one block deck at one corner of the specification, with the model files that signoff
  includes for it (R and C corners included); `tools/plot_transfer.py` the transfer plot.
- `layout/core.py` the skimmer's and the OTA's layout; `tools/plot_layout.py` the layout
  plot.
- `model/lewskim_cell.sv` the real-number model, `model/params_tt.txt` its tt parameters
  (written by `make model-params`); `benches/model.py` and `benches/model/` the model bench
  (block fits, the model in Icarus, the whole cell at one point); `tools/model_runs.py` the
  linearity and 16-frame records on the model.
- `rtl/sequencer.sv` the phase sequencer, `rtl/synth.tcl` its synthesis for the frames
  bench; `tb/` its self-checking bench and reset test (`tb/run.sh`) and the model's
  testbenches; `flow/` its OpenROAD flow (`flow/run.sh`, configuration, constraints, timing
  script, layout plot); `tools/plot_timing.py` the timing diagram.
- `tools/plot_datasheet.py` the datasheet's skim, dark, noise and mismatch plots from a
  signoff run's folder.
- `tests/` pytest for the tools; `tests/faults/` planted bugs (patches) that the
  configuration's `[[fault]]` entries apply to a copy.
- `signoff/` the whole cell's configuration (`lewskim.toml`), the drawn cells' own
  (`skimmer.toml`, `ota.toml`), the locked limits (an equal copy of the specification's
  locked file), `pending`.
- `doc/` the datasheet (`datasheet.md`), design notes (`design-notes.md`), the review table
  (`design_review.rst`), and the plots.
