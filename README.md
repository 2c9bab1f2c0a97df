# Lewskim

Lewskim is a background-skimming readout unit cell for a thermoelectrically cooled
infrared photodiode focal-plane array, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C).
One cell serves a 2x2 group of detectors through shared buffered direct injection (SBDI):
through the selected detector's injection transistor, one OTA holds that detector's
cathode at DSENSE, the sensed potential of the common, within the OTA's input offset,
which is not cancelled; the other three keep their injection gates on hold capacitors.
Before each detector integrates, a memory-function current skimmer memorizes a tenth of a
calibration current ICAL, ten times the current that the detector draws at its bias with
no signal, and returns it into the injection transistor's drain, under a drain cascode, so
only the signal, and any current that ICAL/10 does not match, reaches the integration node
(12 us, 0.88 pF or 8.8 pF by a range pin). The result is sampled and buffered to the
column. ICAL's level and window, and when OUT is read, are in the datasheet (Pins,
Operation).

Every block is a hand-written SPICE subcircuit. The skimmer and the OTA are drawn
(`layout/core.py`), and every bench simulates their netlists as extracted from the layout;
the other blocks are simulated as schematics with estimated wire loads. A synthesisable
SystemVerilog sequencer (`rtl/sequencer.sv`) makes the control lines, and a real-number
model (`model/lewskim_cell.sv`) takes its parameters from block simulations at each corner.
`doc/datasheet.md` is the reference manual, with every figure at every corner.
`signoff/pending` lists every figure not yet met and every part of the specification not
yet built.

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

Each row's worst figure over the specification's five corners (tt; ss_cold: ss, 1.62 V,
-40 C, R and C high; ff_hot: ff, 1.98 V, 85 C, R and C low; sf_hot: sf, 1.62 V, 85 C;
fs_cold: fs, 1.98 V, -40 C), from `signoff run signoff/lewskim.toml` in `.ci/run` on a clean
clone of commit 15a31bd (2026-12-23). The view is E for transistors with the skimmer and the
OTA extracted and the other blocks as schematics, M for the real-number model and L for
logic or the flow. signoff prints the E rows as "met on the schematic", because some blocks
are not drawn.

| row | limit | worst (corner) | margin | view |
|---|---|---|---|---|
| skim_error | -2 to 2 % | 0.331 % (ff_hot) | 1.67 % | E |
| skim_mismatch, mean +- 3 sigma of 50 seeds | -3 to 3 % | -1.380 to 1.096 % (ss_cold) | 1.62 % | E |
| inl | at most 0.1 % | 0.029 % (ff_hot) | 0.071 % | E |
| injection_efficiency | at least 99 % | 99.91 % (ss_cold) | 0.91 % | E |
| phase_margin | at least 60 deg | 68.7 deg (ff_hot) | 8.7 deg | E |
| output_noise, 85 C, estimate | at most 2.0 mV | 0.933 mV (ff_hot) | 1.07 mV | E |
| power | at most 15 uW | 11.28 uW (tt) | 3.72 uW | E |
| typical_run | 0.52 to 0.57 V | 0.544 V (tt) | 0.024 V | E |
| main_function | 0.45 to 0.65 V | 0.488 V (ss_cold), 0.613 V (ff_hot) | 0.037 V | E |
| model_agreement | at most 6 mV | 1.26 mV (ff_hot) | 4.74 mV | M against E |
| output_noise_stretch (stretch) | at most 1.0 mV | 0.933 mV (ff_hot) | 0.067 mV | E |
| frame_to_frame (stretch) | at most 1 mV | not measured (pending) | | E |
| sequencer_bench, sequencer_reset, sequencer_route | 0 | 0, 0, 0 | | L |
| sequencer_slack | at least 0 ns | 0.147 ns (hold, fast corner) | 0.147 ns | L |
| dark_residual (project) | -0.5 to 0.5 % | 0.185 % (sf_hot) | 0.315 % | E |
| park_bias (project) | -2 to 2 mV | -1.31 mV (ff_hot) | 0.69 mV | E |
| recovery (project) | -0.6 to 0.6 mV | -0.014 mV (sf_hot) | 0.586 mV | E |
| range_history (project) | -0.6 to 0.6 mV | 0.000 mV | 0.600 mV | E |
| int_switches (project) | at most 50 kohm | 31.5 kohm (ss_cold) | 18.5 kohm | E |
| model_skim_error (project) | -2 to 2 % | 0.211 % (ff_hot) | 1.79 % | M |
| skimmer memorized_error (pending) | -1 to 1 % | 0.336 % (ff_hot) | 0.664 % | E |
| OTA gain over OUT 0.45 to 0.95 V (pending) | at least 80 dB | 82.56 dB (sf_hot) | 2.56 dB | E |

The frames bench runs the synthesised sequencer in Icarus through ngspice's d_cosim, whose
shim reports 250 to 749 "time reversal" errors a run, so signoff refuses its figure at
every corner. The skimmer's and the OTA's own rows stand on `signoff/pending` because their
benches take their bias from the bias block, which is not drawn.

Whole-cell transfer at tt, both ranges, with OUT's residual from its line fit (`make sim`,
the first step of the same CI run, 2026-12-22; `make transfer-plot` copies it to `doc/`):

![transfer](doc/transfer_tt.png)

## Commands

The main job, on a fresh clone with ngspice 45 or later on PATH and `PDK_ROOT` set:

    make sim

It makes `build/venv` from `requirements.txt`, draws the skimmer and the OTA, checks ngspice
and the kit with `tools/check_environment`, runs the inl bench at tt under `signoff sim`
(typical_run, main_function and inl, with their units) and writes `build/transfer_tt.png`.
It took 54 s on a fresh clone (2026-12-22). The tests, which CI runs:

    make test

`bash .ci/run` on a clean clone with an empty HOME took 14 min 55 s of wall time and
73 min 7 s of user CPU time (1 min 42 s of system time) on this 8-core machine (the run
named under Results). It installs the apt packages it uses when they are missing (make,
patch, ngspice, magic, netgen-lvs, klayout, python3, python3-venv, jq, iverilog, yosys),
stops with a message when `tools/check_environment` fails, Yosys has no `read_slang` or
`$FLOW_HOME` holds no sky130hd platform, prints `signoff/pending`, runs `make sim`, then
`make test`: the gm/ID tables, 95 pytest tests, and `signoff run` on `lewskim.toml` (five
corners, the skim bench for 50 mismatch seeds at ss_cold, the sequencer's bench and flow
once, ten planted faults), `skimmer.toml` (DRC, LVS, extraction, its row at three corners,
the layout fault) and `ota.toml` (the same, its row at five corners). Each ended SIGNOFF
OPEN with every failure on `signoff/pending`.

Other targets, with their time on this machine (2026-12-22 and 23):

| command | what it makes | time |
|---|---|---|
| `make transfer-plot` | `doc/transfer_tt.png` from the last `make sim` | 1 s |
| `make layout` | the skimmer's and the OTA's GDS in `build/gds` | 1 s |
| `make layout-plot` | `doc/layout.png` from that GDS | 1 s |
| `make tables` | gm/ID tables in `build/gmid` | 50 s (131 s of CPU) |
| `make pytest` | the tools' tests | 9 s |
| `make cosim` | the sequencer in sky130_fd_sc_hd as the frames bench's Icarus image | 1 s |
| `make model-params` | the model's tt parameters in `model/params_tt.txt` | 68 s |
| `make linearity` | the model's full linearity sweep and `doc/model_transfer.png` | 2 s |
| `make frames16` | 16 frames with moving backgrounds on the model | 1 s |
| `make timing` | `doc/timing.png` from the sequencer's bench | 2 s |
| `make fine` | the fine phase's time constant on the drawn skimmer at the five corners | 5 min |
| `make seqflow-plot` | the sequencer through the flow and `doc/sequencer_layout.png` | 2 min |
| `make crossings` | the shortest whole-cell benches at the crossings, outside CI | not timed |

The Makefile puts `build/venv/bin` first on PATH for every target. While designing, run one
bench at one corner: `signoff sim signoff/lewskim.toml BENCH --corner tt --samples 0`.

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

## Layout of the repository

- `cells/` the blocks, SPICE subcircuits with the reason for each size beside the device.
- `benches/` the sign-off decks (`skim`, `dark`, `inl`, `inj`, `loop`, `noise`, `power`,
  `park`, `recovery`, `frames`, `history`, `switches`), `crossings.toml` and `fine.toml`
  (configurations of runs outside CI);
  `benches/lib/` the timing, the phase generator, the detector model, the detector common
  with the bench levels, the cell's bench environment (control buffers, column load,
  calibration source), and the fixtures of the OTA's and the skimmer's block benches;
  `benches/blocks/` the drawn cells' row benches (`skimmer_error`, `ota_gain`, run by their
  configurations) and block-level design benches, run with `tools/blocksim`.
- `tools/check_environment` the check of ngspice, the kit and signoff that make and
  `.ci/run` share; `tools/gmid.py` gm/ID and delay tables from ngspice sweeps (`make tables`, into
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
