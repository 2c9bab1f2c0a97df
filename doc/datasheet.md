# Lewskim readout unit cell

Lewskim is a background-skimming readout unit cell for a cooled infrared photodiode
focal-plane array, on SKY130 at 1.8 V. One cell serves a 2x2 group of detectors through
shared buffered direct injection (SBDI). Before each detector integrates, a memory-function
current skimmer memorizes a tenth of a calibration current ICAL, ten times the current that
the detector draws at its bias with no signal, and returns it into the injection
transistor's drain, so only the signal, and any current that ICAL/10 does not match, reaches
the integration node. The result is sampled and buffered onto the column. A synthesisable
phase sequencer makes the cell's control lines from a clock, an enable and a range pin.

Every figure below is marked with the view it comes from:

| mark | view |
|---|---|
| E | transistor level, with the skimmer and the OTA extracted from their layout (capacitance only) and the other blocks as schematics with estimated wire loads |
| M | the real-number model (`model/lewskim_cell.sv`) with parameters fitted at the same corner |
| L | logic simulation or the OpenROAD flow |

Unless another run is named, E, M and L figures are from `signoff run
signoff/lewskim.toml` in `.ci/run` on a clean clone of commit 15a31bd on 2026-12-23, the run
that the README's results name. signoff prints the whole-cell rows as "met on the
schematic", because the bias, SBDI, integrator, sample-and-hold and follower blocks are not
drawn. The section Before layout keeps every row as simulated with all blocks as
schematics.

## Operation

A frame is four sub-frames, one for each detector in turn (SEL0 to SEL3). In each sub-
frame the calibration source pushes ICAL into the pin for as long as CAL is high, and the
skimmer's 10:1 mirror and memory transistor settle to ICAL/10 (memorize). PHI1 opens
first, and through the fine phase the memory's loop compares the memory with ICAL/10 and
pulls the sample that PHI1 left on its gate back through C2. PHI2 then opens, the memory's
gate is held on its three MIM capacitors, and SKIM returns the memorized current into the
drain of the detector's injection transistor, under its drain cascode. A calibration
source that stops at the end of the memorize phase makes the skim fail. RST opens, STEER
sends the drain current to INT for 12 us, and INT falls by the charge of the signal and of
any current that ICAL/10 does not match. Where ICAL/10 exceeds the detector's current with
no signal by more than the signal, the injection transistor cannot take the skim and OUT
stays at the reset level. SH samples INT onto HOLD, the source follower drives OUT while
RSEL is high (all the time the sequencer runs), and RST closes for the next sub-frame. OUT
is read 5 us into the next sub-frame (5.5 us after SH falls), where every figure here that
reads OUT is taken. HOLD leaks toward the reset level after that, and in the low range a
read at the end of the hold fails the inl row at ff, 1.62 V, 85 C.

Deselected detectors keep their bias on a gate hold capacitor each. RANGE selects the
integration capacitance (0.88 pF, or 8.8 pF for the high range), and with it the range of
backgrounds that the skimmer takes.

After EN rises the sequencer runs one background frame, in which PRESET holds the skimmer
idle at a preset level. STEER stays low, so OUT carries only the reset level, and the system
supplies each ICAL level from its own calibration. Skimming frames follow. When EN falls,
the running sub-frame ends and the cell parks with RST on, PRESET high and RSEL low.

## Pins

Cell (`cells/lewskim_cell.spice`):

| pin | type | function |
|---|---|---|
| VDD | supply | analog and logic supply, 1.8 V |
| VDDSK | supply | skimmer's memory supply, at VDD |
| VSS | ground | |
| VRST | analog in | INT's reset level, 1.3 V |
| VDUMP | analog in | level of the deselected drain, at VRST |
| DSENSE | analog in | sense wire to the detector common; the loop holds each cathode at DSENSE within the OTA's input offset, which is not cancelled. Across a 100 kohm shunt the offset drives a per-detector current, which the skimmer removes only when ICAL includes it |
| IBIAS | current in | 1 uA bias reference, into the pin |
| ICAL | current in | calibration current, ten times the current that the selected detector draws at its bias with no signal, which includes the current that the OTA's offset drives through the detector's shunt; into the pin for as long as CAL is high (the memorize, fine and hold phases and 2 counts into skim) |
| D0 to D3 | analog | detector cathodes |
| OUT | analog out | source-follower output to the column (1 uA column sink, 2 pF) |
| SEL0 to SEL3 | logic in | detector select, one-hot |
| CAL | logic in | mirror connected to the memory (memorize) |
| PHI1, PHI2 | logic in | memory switches |
| SKIM | logic in | memorized current returned into the selected drain |
| PRESET | logic in | skimmer idle at its preset level (background frame, parked) |
| RST | logic in | INT held at VRST while high |
| STEER | logic in | selected drain steered to INT (integration window) |
| RANGE | logic in | low range (0.88 pF) when low, high range (8.8 pF) when high |
| SH | logic in | INT sampled onto HOLD while high |
| RSEL | logic in | row select of the follower |

Every logic input takes a full-swing level (0 or VDD) from a sky130_fd_sc_hd buffer.

Sequencer (`rtl/sequencer.sv`):

| pin | direction | function |
|---|---|---|
| CLK | in | 10 MHz clock |
| RST_N | in | asynchronous reset, active low, released on the clock |
| EN | in | run when high; passes a two-flop synchroniser |
| RANGE | in | range request; passes a two-flop synchroniser and is taken at a frame boundary |
| SEL[3:0], CAL, PHI1, PHI2, SKIM, PRESET, RST, STEER, SH, RSEL | out | the cell's control lines, all registered |
| RANGE_OUT | out | the cell's RANGE, moved on the falling clock edge |

## Sub-frame timing

The sequencer counts every window in 100 ns clock periods from one parameter table. The
clock is 10 MHz because the shortest gaps that order the edges (SEL non-overlap, SKIM after
STEER, RST after SH) are 100 ns, and one count each is enough; the 265.2 us low-range
sub-frame then needs a 12-bit counter.

| phase | lines | low range | high range |
|---|---|---|---|
| memorize | SEL k, CAL, PHI1, PHI2, RST | 600 (60 us) | 150 (15 us) |
| fine | PHI1 open | 1500 (150 us) | 350 (35 us) |
| hold | PHI2 open | 5 (0.5 us) | 5 (0.5 us) |
| skim | SKIM and SH close, CAL opens 2 counts later | 400 (40 us) | 100 (10 us) |
| reset open | RST opens before STEER | 2 (0.2 us) | 2 (0.2 us) |
| integrate | STEER | 120 (12 us) | 120 (12 us) |
| sample | SKIM opens 1 count after STEER, SH falls | 20 (2 us) | 20 (2 us) |
| reset | RST closes 1 count after SH, SEL falls 1 count before the next SEL | 5 (0.5 us) | 5 (0.5 us) |
| sub-frame | | 2652 (265.2 us) | 752 (75.2 us) |

A frame is 1060.8 us in the low range and 300.8 us in the high range. The diagram is drawn
from the sequencer's bench (`make timing`, `tb/sequencer_tb.sv` in Icarus, 2026-12-22):

![sub-frame timing](timing.png)

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDSK | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| VRST, VDUMP | | 1.3 | | V |
| detector common (VREF through 1 kohm in the benches) | | 0.35 | | V |
| IBIAS | | 1 | | uA |
| background, low range | 50 | | 100 | nA |
| background, high range | 0.5 | | 1.0 | uA |
| ICAL, low range (below) | 0.5 | | 1.0 | uA |
| ICAL, high range (below) | 5 | | 10 | uA |
| full-scale signal (0.55 V at OUT), low / high range | | 40 / 400 | | nA |
| CLK | | 10 | | MHz |

ICAL, in either range, is ten times the current that the selected detector draws at its
bias with no signal, which includes the current that the OTA's offset drives through the
detector's shunt.

### Calibration-current compliance

ICAL sits on the mirror's diode and cascode. The calibration source must push its current
into the pin at the voltages below (the model bench's skimmer deck, `signoff sim
signoff/lewskim.toml model --corner C` and the same bench in the CI run, 2026-12-23, E):

| ICAL | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| 1 uA (low range, 100 nA background) | 0.93 V | 1.12 V | 0.75 V | 0.73 V | 1.15 V |
| 10 uA (high range, 1 uA background) | 1.14 V | 1.29 V | 1.00 V | 0.97 V | 1.32 V |

At ss_cold the source has 0.33 V of headroom to the 1.62 V supply at 10 uA.

## Performance

| row (bench.figure) | limit | view | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| skim_error (skim.skim_error_pct) | -2 to 2 % | E | 0.028 to 0.044 | -0.022 to -0.018 | 0.094 to 0.331 | 0.024 to 0.200 | 0.046 to 0.095 |
| skim_mismatch (skim.skim_worst_pct), mean +- 3 sigma, 50 seeds | -3 to 3 % | E | | -1.380 to 1.096 | | | |
| inl (inl.inl_pct) | at most 0.1 % | E | 0.010 | 0.028 | 0.029 | 0.026 | 0.011 |
| injection_efficiency (inj.inj_eff_pct), 50 nA | at least 99 % | E | 99.98 | 99.91 | 99.96 | 99.98 | 99.94 |
| phase_margin (loop.pm_deg), lowest background of each range | at least 60 deg | E | 71.0 | 71.4 | 68.7 | 70.7 | 71.4 |
| output_noise (noise.out_noise_mv), low range, 85 C, estimate | at most 2.0 mV | E | 0.871 | 0.830 | 0.933 | 0.866 | 0.879 |
| power (power.power_uw) | at most 15 uW | E | 11.28 | | | | |
| typical_run (inl.full_signal_v) | 0.52 to 0.57 V | E | 0.544 | | | | |
| main_function (inl.full_signal_v) | 0.45 to 0.65 V | E | 0.544 | 0.488 | 0.613 | 0.544 | 0.543 |
| model_agreement (model.model_error_mv) | at most 6 mV | M against E | -0.15 | -0.20 | 1.26 | 0.56 | -0.10 |
| output_noise_stretch (noise.out_noise_mv), stretch | at most 1.0 mV | E | 0.871 | 0.830 | 0.933 | 0.866 | 0.879 |
| frame_to_frame (frames.frame_diff_mv), stretch | at most 1 mV | E | not measured | not measured | not measured | not measured | not measured |
| sequencer_bench (sequencer.failures) | 0 | L | 0 | | | | |
| sequencer_reset (sequencer.unknown_outputs) | 0 | L | 0 | | | | |
| sequencer_route (seqflow.violations) | 0 | L | 0 | | | | |
| sequencer_slack (seqflow.slack_ns) | at least 0 ns | L | see Sequencer | | | | |
| dark_residual (dark.dark_residual_pct), project row | -0.5 to 0.5 % | E | 0.018 to 0.121 | 0.051 to 0.139 | 0.011 to 0.073 | 0.036 to 0.185 | 0.005 to 0.037 |
| park_bias (park.park_bias_mv), project row | -2 to 2 mV | E | -0.95 | -0.87 | -1.31 | -1.18 | -0.95 |
| recovery (recovery.recovery_mv), project row | -0.6 to 0.6 mV | E | 0.004 | 0.001 | -0.004 | -0.014 | -0.001 |
| range_history (history.range_change_mv), project row | -0.6 to 0.6 mV | E | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| int_switches (switches.ron_kohm), project row | at most 50 kohm | E | 10.3 | 31.5 | 8.5 | 14.9 | 7.7 |
| model_skim_error (model.skim_error_pct), project row | -2 to 2 % | M | 0.053 | -0.009 | 0.211 | 0.139 | 0.099 |

The drawn cells' own rows (`signoff run signoff/skimmer.toml` and `signoff/ota.toml` in the
same CI run, the cell extracted and its bias block as schematic):

| row | limit | view | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| memorized_error (skimmer_error.mem_error_worst_pct), 50 nA and 1 uA | -1 to 1 % | E | 0.053 | -0.011 | 0.336 | | |
| gain (ota_gain.gain_db_min), OUT 0.45 to 0.95 V | at least 80 dB | E | 91.05 | 93.80 | 83.13 | 82.56 | 93.99 |

The frames bench runs the synthesised sequencer in Icarus inside ngspice, and ngspice's
Icarus shim reports 250 to 749 "time reversal" errors in each run, so signoff refuses its
figure at every corner. Those runs print 0.002 to 0.230 mV. The same bench with the PWL
phases, in the low range and with the 10 us fine phase, read 0.0001 to 0.0006 mV over the
five corners (design notes, items 49 and 50).

Where a row prints several values (both ranges, several backgrounds), the table gives the
worst or the span. The noise rows are estimates from .noise at 85 C at every corner. The
mismatch row is the skim bench at ss_cold with 50 fixed seeds. The power bench also prints
power_idle_uw, 11.42 uW over a background frame, with the preset's sink current from VDDSK
counted. Crossings of the specification's ranges outside these corners are in the design
notes (Crossings).

### Before layout

Before the skimmer and the OTA were drawn, and with the 10 us fine phase of that design,
every block ran as schematic, from `signoff sim
signoff/lewskim.toml BENCH --corner C --samples 0` on 2026-12-22 at the same corners. The
power bench of that run subtracted the column sink's nominal 1 uA rather than its measured
current (design notes, item 45).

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

### Integration gain and the MIM spread

The integration gain is set by the cap_mim_m3_1 integration capacitor, whose value follows
the kit's capacitance corner. The model bench measures Cint with a known current in the
same run (M fit, the model bench at each corner in the CI run named above, 2026-12-23):

| | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Cint, low range | 0.874 pF | 0.971 pF | 0.782 pF | 0.873 pF | 0.874 pF |
| Cint, high range | 8.80 pF | 9.84 pF | 7.80 pF | 8.79 pF | 8.80 pF |

The gain therefore spreads by about +12 % and -10 % about its typical value, and the full
signal reads 0.49 V at ss_cold and 0.61 V at ff_hot against 0.544 V at tt (main_function
row). The cell has no gain trim; a per-column or per-frame gain calibration in the system
removes this spread.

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
signoff/skimmer.toml` and `signoff run signoff/ota.toml` of the CI run named above. `signoff/skimmer.toml` and
`signoff/ota.toml` hold these checks and one row each: the skimmer's memorized-current error
at 50 nA and 1 uA (within 1 %, at tt, ss_cold and ff_hot) and the OTA's gain over OUT 0.45
to 0.95 V (at least 80 dB, at the five corners).
Both benches bias their cell from the bias block, which is not drawn, so signoff cannot judge
those rows as extracted, and they stand on `signoff/pending` with their figures. A planted
layout fault (the mirror's output unit drawn onto the input units' drain strap) fails LVS.

The layout is drawn in the Curves section below.

## Real-number model

`model/lewskim_cell.sv` models one cell sub-frame by sub-frame. At PHI1's fall the memory
takes a tenth of ICAL times (1 + mirror term), at PHI2's fall times (1 + switch term), and from
SKIM's closing it droops at a fitted rate. Each term is interpolated on a log scale between its
fits at the two ends of the range. At STEER's fall

    INT = VRST + pedestal - eta (Idet - Iskim(t_mid)) T / Cint

with Iskim taken at the middle of the window, HOLD follows INT through the sample-and-hold's
gain and offset while SH is high, and OUT follows HOLD through the follower's gain and offset
while RSEL is high. NOISE is the root sum of squares of the noise bench's five terms. Every
parameter is read from a file that `benches/model.py` fits at the bench's corner from three
block decks (`benches/model/skimmer.sp`, `chain.sp`) and the noise bench; none is typed in.
The chain deck replaces the skimmer with a current source that returns the background
sampled in the background sub-frame, so its fits carry none of the skimmer's error; the
skimmer deck alone gives the skim terms, and model_agreement compares the model with the
whole transistor cell, skimmer included. `model/params_tt.txt` holds the tt fit for the make targets below.

The model bench then runs the whole cell (`benches/model/point.sp`: low range, 100 nA
background, 22 nA signal, second skimming frame after power-up) and the model under the
sequencer at the same point, and compares INT at the end of integration:

| corner | INT, transistors | INT, model | model_error_mv | OUT error (mV) | skim error, model | noise, model |
|---|---|---|---|---|---|---|
| tt | 1.00331 V | 1.00316 V | -0.15 | -0.23 | 0.053 % | 0.82 mV |
| ss_cold | 1.03133 V | 1.03113 V | -0.20 | -0.31 | -0.009 % | 0.72 mV |
| ff_hot | 0.97100 V | 0.97226 V | 1.26 | 1.26 | 0.211 % | 0.93 mV |
| sf_hot | 1.00294 V | 1.00350 V | 0.56 | 0.37 | 0.139 % | 0.87 mV |
| fs_cold | 1.00447 V | 1.00437 V | -0.10 | -0.04 | 0.099 % | 0.76 mV |

The fitted terms at the low range's 100 nA end, with the same run's Cint:

| | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| mirror term | 0.008 % | -0.037 % | 0.047 % | 0.018 % | 0.002 % |
| switch term | 0.015 % | 0.027 % | 0.061 % | 0.062 % | 0.052 % |
| eta, low / high range | 99.02 / 99.92 % | 99.20 / 99.92 % | 98.59 / 99.90 % | 99.03 / 99.92 % | 98.96 / 99.91 % |

eta is the model's fitted ratio of INT's swing to the charge that the same deck's Cint
predicts over the nominal 12 us. It is a fit parameter, not the injection_efficiency row's
measurement. The model's noise is the noise bench's terms at the corner's own temperature
(27 C at tt), so it differs from the output_noise row, which is at 85 C.

The model's output is linear in the signal by construction, so its INL reads zero. The
circuit's own nonlinearity is the inl row's figure.

Records on the model at tt (`model/params_tt.txt` of `make model-params`, 2026-12-23):

- `make linearity`: every 1 nA step up to 44 nA at 100 nA of background in the low range, and
  every 10 nA step up to 440 nA at 1 uA in the high range. Swing 0.589 V and 0.591 V, gain
  -13.40 mV/nA and -1.343 mV/nA, INL 0.0000 % (M).
- `make frames16`: 16 low-range frames with 22 nA on every detector and each detector's
  background moved between 50 and 100 nA from frame to frame. OUT stays within 0.5785 to
  0.5790 V, a spread of 0.49 mV, and the largest frame-to-frame change is 0.34 mV (M). The
  spread is the skim error's dependence on the background.

Model transfer and residual of both ranges (M, `make linearity` at tt, 2026-12-23):

![model transfer](model_transfer.png)

## Sequencer

Yosys maps the sequencer to 189 sky130_fd_sc_hd cells (1815 um2, `make cosim`), 36 of them flip-flops. Its self-checking bench
(`tb/sequencer_tb.sv` around the model) checks the order of every edge, one-hot selects,
SKIM closing before CAL opens, non-overlap, every window length in both ranges, a RANGE
change inside a frame, and EN falling inside a sub-frame and inside a background frame. A
reset test drives RST_N and checks that no output is unknown.

The kit's stock OpenROAD flow on sky130hd (`flow/run.sh`) places and routes it at 35 %
utilisation (about 81 x 81 um) with the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C,
1.95 V) Liberty sets and a 5 % derate. EN, RANGE and RST_N are asynchronous and reach only
their synchronisers, so they carry a 5 ns bound in place of a clock relation.

| check | slow corner | fast corner |
|---|---|---|
| setup slack | 4.412 ns | 4.865 ns |
| hold slack (0.1 ns hold margin in the flow) | 0.352 ns | 0.147 ns |
| routing DRC, antenna, slew, capacitance and fanout violations | 0 in all | |

The worst setup path is the 5 ns bound on the asynchronous inputs. The sequencer bench and
the reset test report 0 failures and 0 unknown outputs (L).

The routed sequencer (L, `make seqflow-plot`: `flow/run.sh`, then `flow/layout.py` on its
GDS, 2026-12-23):

![sequencer layout](sequencer_layout.png)

The frames bench runs the synthesised netlist in Icarus inside ngspice (d_cosim), its
outputs through sky130_fd_sc_hd buffers into the transistor cell, from power-up.

## Curves

Whole-cell transfer at tt, both ranges, with the residual of OUT from its line fit (E,
`make sim` as the first step of the CI run named above, 2026-12-22):

![transfer](transfer_tt.png)

Skim error and dark residual against background at the five corners (E, `tools/plot_datasheet.py` on that CI run's `build/signoff/lewskim/spec`, 2026-12-23):

![skim error and dark residual](skim_dark.png)

Output noise terms at 85 C (E, estimate from .noise, `tools/plot_datasheet.py` on the same run):

![noise terms](noise_terms.png)

Skim-error mismatch at ss_cold, 50 seeds (E, `tools/plot_datasheet.py` on that CI run's `build/signoff/lewskim/spec`, 2026-12-23):

![mismatch](mismatch.png)

Layout of the drawn skimmer (289 x 95 um) and OTA (94 x 142 um), `make layout-plot`,
2026-12-22:

![layout](layout.png)

## Deviations from the specification's wording

- The 10:1 mirror is a simple nfet pair, as specified, with a self-biased cascode pair of the
  same ratio holding its two drains equal. The kit's weak-inversion Early voltage of 5 to
  9.5 V would otherwise put 1 to 11 % of error into the mirror.
- The injection loop holds each cathode at DSENSE within the OTA's input offset, which is
  not cancelled, rather than at an absolute 0.35 V. DSENSE senses the detector common, which
  is fed at 0.35 V through 1 kohm, so the common's IR drop does not reach the detector's
  bias. Across a 100 kohm shunt the offset drives a per-detector current, which the skimmer
  removes only when ICAL includes it.
- The skimmer has a PRESET pin and the integrator's window a STEER pin beyond the
  specification's pin list. PRESET keeps the first memorize after an idle frame at the steady
  error, and STEER lets RST and SH work on a static INT.
- Only the skimmer and the OTA are drawn. The other blocks are simulated as schematics with
  estimated wire loads, so every E figure is a mixed view.
- The sequencer's power is not in the power row: one sequencer serves the whole array.

## Open items

`signoff/pending` lists what is not met. In short:

- The stretch frame-to-frame row is not measured under the synthesised sequencer (above).
- The planted fault that puts PHI1's dummy on the wrong phase is a listed miss: it raises
  the skim error to 0.11 % at tt and 0.43 % at ff_hot, inside the 2 % row (the fault's run
  in the CI run named above, E).
- The skimmer's and the OTA's own rows cannot be judged as extracted while the bias block is
  not drawn. Their figures are in the table above.
- The OTA's gain at OUT 0.95 V is 69.3 to 80.1 dB at 1.62 V and 85 C, against its 80 dB over
  OUT 0.45 to 0.95 V. The cell drives OTAO no higher than 0.85 V there, where the gain is at
  least 86 dB.
- The 4x4 tile with column-bus loading and the array's summed reset current is later work.
