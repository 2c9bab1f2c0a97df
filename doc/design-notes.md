# Lewskim design notes

Each design failure met while building the cell, with its cause and its fix. "Block bench"
runs are `tools/blocksim DECK CORNER DIR` on a deck in `benches/blocks/` (design aids, not
sign-off); "sim" runs are `signoff sim signoff/lewskim.toml BENCH --corner C --samples 0`.
Runs are of 2026-12-21 for the first cut (items marked so) and of 2026-12-22 otherwise.

## Skimmer

1. **A simple 10:1 mirror cannot hold its ratio against the drain difference on this kit**
   (first cut). The nfet_01v8 output ratio rose 10.5 %/V with drain voltage at 50 nA, tt,
   from an Early voltage of 5.1 to 9.5 V at 50 nA for every L from 1 to 20 um, while the
   mirror output sits 0.1 to 1.1 V from its input over the corners (1 to 11 % of error).
   The 10:1 pair stays a simple pair, and a self-biased nfet cascode pair of the same ratio
   (gates on ICAL) holds its two drains equal. The specification says "simple mirror": the
   pair is simple, its drains are cascoded, and the datasheet states the deviation.
2. **The range switch in the 9x section's source leg drifted at 85 C** (first cut). With
   RANGE low the idle section's source and drain floated and coupled onto MEMG through its
   gate (0.36 and 0.47 % at ff_hot, low range). Moved into the drain leg, A9 then floated in
   the low range and discharged into SKO, and the 50 nA error moved between 0.12 and 0.28 %
   at tt with the sub-frames before it. The switch now sits after the 9x cascode as a
   transmission gate, so the idle section and its cascode rest at VDDSK with no current.
   Repeated cases agree within 0.0002 % (skimmer_memory block bench, tt).
3. **The first memorize after an idle frame started cold** (review R14). With no calibration
   current the mirror's 19 pF gate ran down and MEMG started near 1.6 V: the first sub-frame
   read -0.3 to -0.5 %, and 4 % at zero signal. While PRESET is high, MEMF is now tied to
   VPRE with PHI1 held closed, and the memory's current is sunk by the mirror's output unit
   connected as a diode, so the mirror's gate sits at the mid-background level of the range
   in force. The mirror's input diode is closed only while CAL is high, so that gate also
   holds its level between memorize phases. first_minus_steady_pct is within 0.0006 % (skim
   sims, five corners), so the inl bench runs its measured frames right after calibration
   with no warm-up frame, and reads as it did with one.
4. **The idle 9x gate slowed the low range's memorize** (review R17). Its 1.5 pF of channel
   stays on VPRE in the low range, through two small switches, and returns to MEMG at a range
   change already near its level. 50 nA right after 100 nA settles to 0.00008 % over the last
   10 us of memorize at ff_hot, so the low range keeps its 60 us memorize.
5. **One W 9 device for the 9x section** carried more than nine tenths of the current in the
   high range, which left the 1x section about 20 mV less saturation margin (skimmer_memory
   block bench). The 9x section is nine W 1 units.
6. **A W 2 memory made the error worse.** The lvt L 20 memory's Early voltage is only 3.5 to
   5 V at VSD 0.3 V (8 to 17 V at 0.4 V), so its model VDsat does not show where its output
   conductance gets small. With an L 1 cascode moving its drain 11 mV, the skim error was
   0.35 % at tt and 0.66 % at ff_hot. The memory stays W/L 1/20 with L 3 cascodes (drain
   moves 3 to 4 mV at tt; skimmer_memory block bench).
7. **A single memory-replica diode could not make VCS.** It gave VDD - VCS = 0.84 V at
   ff_hot, above that corner's upper edge of 0.80 V, while fs_cold needed more. The window
   follows the weak-inversion cascode's temperature drift, which a strong-inversion diode
   does not. VCS now comes from a memory replica in triode under a cascode replica, both
   gates on VCS: 0.86 (tt), 0.99 (ss_cold), 0.74 (ff_hot), 0.93 (sf_hot), 0.80 V (fs_cold).
   The memory keeps 66 to 104 mV above its VDsat in memorize and skim (review R12). Its
   cascode is 12 mV into triode in memorize at 50 nA at ff_hot (skim sim, memory_cascode_margin
   _memorize_mv -12.1), because a diode-connected memory at VSG 0.48 V leaves it too little
   room there. That corner is the skimmer's worst, at 0.19 %.
8. **ngspice's default gmin drained the held gates.** 1e-12 S on every junction pulled about
   4 pA out of MEMG at ff_hot (about 0.1 %, skimmer_memory block bench), where the real
   leakage is about 1 pA. The sign-off configuration sets gmin to 1e-14 for every bench.

51. **The memory's noise was read in a state in which it is never sampled** (review R25). The
   noise bench took MEMG's noise with CAL, PHI1 and PHI2 closed and carried all of it to OUT
   (0.80 to 1.06 mV of 1.12 to 1.38 mV at 85 C). In use PHI1 opens first, and the fine loop
   pulls MEMG back through C2 with a time constant of about C1 (C0 + C2)/(C2 gm). A known
   charge put on MEMG of the drawn skimmer at PHI1's fall fell to 1/e in 38 to 69 us in the
   low range and 4.4 to 14 us in the high range over the five corners, slowest at ff_hot and
   the lowest background (skimmer_fine block bench, `make fine`). The 10 us fine phase
   therefore left 77 to 87 % of the coarse sample in the low range and 17 to 49 % in the high
   range. At ff_hot the error settles toward a floor (4.5 % at 50 nA, 7.2 % at 0.5 uA),
   because the loop's gain at DC is finite with the memory's cascode near triode there. The
   fine phase is now 150 us in the low range and 35 us in the high range, which leaves 13.2
   and 12.4 % at ff_hot and at most 10.6 and 5.0 % at the other corners. The noise bench now
   reads the coarse sample in memorize, scales it by the share that its own transient leaves
   after tfine_lo, and adds the fine sample, read on MEMG with PHI1 open, as an independent
   event. At 85 C the memorized term is 0.24 to 0.31 mV and out_noise_mv 0.83 to 0.93 mV over
   the five corners (noise sims), so the stretch row is met. The skim error hardly moves
   (0.027 to 0.047 % at tt, was -0.003 to 0.035 %, and -0.021 to -0.013 % at ss_cold, was
   -0.045 to -0.026 %). The cost is time. The low range's sub-frame grows from 125.2 to
   265.2 us and its memorize window (memorize, fine, hold and the gap before CAL opens, in
   which the column's ICAL line is taken) from 70.7 to 210.7 us. In the high range they grow
   from 50.2 to 75.2 us and from 25.7 to 50.7 us. Runs over low-range sub-frames take longer
   (the skim sim at tt, 56 to 86 s).

## SBDI front end and its bias

9. **The injection loop starved when the skimmer worked** (review R10). Skimming into D_k left
   MI with the residual only, and zero signal after skim drooped 1.2 to 1.9 % of Ibg. The
   skimmer now returns Ibg into MI's drain X_k under a drain cascode MC_k. dark sims, five
   corners: 0.005 to 0.23 % of Ibg, the first sub-frame after calibration included.
10. **A wide lvt cascode lost signal.** MC_k at lvt W/L 24/4 put about 240 fF of gate on X_k,
   and the charge X_k gives up as INT ramps (INT's fall over the cascode's gain) cost 0.42 %
   of the low range at tt (int_chain block bench). MC_k is nfet_01v8 W/L 4/1 (gain about 140,
   15 fF on X_k): 0.08 % at tt and 0.14 % at ff_hot, where X_k carries the skimmer's 30 fF.
11. **A stacked replica could not set VCM.** Two stacked diodes (MC over MI) fall about
   2.3 mV/K against the 0.6 mV/K of the window between MI keeping 4 UT of VDS at 1.4 uA and
   MC saturated at INT's bottom. VCM is two standard-over-lvt level shifts on the reference
   gate (1.115 to 1.222 V over the corners, 80 to 91 nA; int_chain block bench).
12. **Unequal pfet widths broke a 2:1 mirror** in the VCM generator (38 against 35.5 nA), as
   W 1 and W 2 fall in different model bins (int_chain block bench). The mirror uses equal units.
13. **Held detectors followed the cascode's kick.** When SKIM opened, X_k fell up to 0.3 V and
   kicked VCM about 90 mV through MC_k, which moved every held MI's drain and a held D_k by
   1.2 mV (sbdi_park block bench). VCM carries a 1 pF MIM inside sbdi: 3 mV of kick.
14. **MI at W 8 drove OTAO to 0.956 V at fs_cold** (review R6), since in memorize the cascode
   leaves MI only 4 to 5 UT of VDS. MI is W/L 12/1: OTAO 0.636 V (50 nA, sf_hot) to 0.944 V
   (1.4 uA, fs_cold), loop sims.
15. **VRST 1.2 V left MC_k no room at 85 C** (int_chain block bench, MC_k's saturation margin at
   INT's bottom). VRST and VDUMP are 1.3 V.
16. **Parked detectors were held by an ideal level** (review R11). A deselected MI now keeps the
   gate voltage that the OTA last set, on a 0.5 pF MIM behind gsel with half-size dummies.
17. **The held gate caught the loop still recovering from SKIM's release.** SKIM opened after
   RST closed, 0.25 us before the select fell, and X_k's step when the skimmer let go had
   not settled in the loop: park read -2.1 to -2.6 mV at the fast and hot crossings with high
   R and C or 1.62 V, where the OTA is slowest against the loop. SKIM now opens 0.1 us after
   the drain is steered back to VDUMP, which disturbs neither INT (the drain is dumped) nor
   the sample: park sims -0.86 to -1.17 mV at the five corners, at most -1.21 mV at the
   crossings.

## OTA

18. **First cut had 55 dB of gain** (first cut): the NMOS mirror sat in triode. A bias stack
   whose middle node copies the mirror's drain gives at least 81.7 dB over OUT 0.45 to 0.95 V
   (ota_ac block bench).
19. **The OTA's noise from 1 Hz was most of the budget** (review R16). Integrated from 1 Hz, as
   nothing double-samples its 1/f noise through the 100 kohm shunt, the OTA's term was 1.41
   to 1.59 mV of a 1.69 to 1.98 mV total at 85 C (noise sims). Per device, the input pair,
   the mirror and its triode degeneration shared it, 1/f 1.21 and white 0.86 mV at tt, and
   the kit's nfet_01v8 carries about three times 4kT gm of channel noise. The pair is now
   pfet_01v8_hvt W/L 360/1, the mirror nfet_01v8_lvt W/L 24/3, and each degeneration two
   nfet_01v8 W/L 9/15 in series: the OTA's term is 0.66 to 0.76 mV and the total 1.14 to
   1.41 mV. The white part now dominates and moves only with tail current, which the
   degeneration's drop at the hot corners does not allow.
20. **A poly degeneration failed a crossing.** res_high_po lost gain at OUT 0.45 V at ff,
   1.98 V, 85 C with high resistors (75.7 dB), since its drop does not follow the bias
   block's triode replica (ota_ac block bench at that crossing). The degeneration stays
   triode nfets.
21. **An hvt pair with its n-well on its source** left 0.03 V across the pair at ff_hot
   (43 dB, ota_ac block bench). Its n-well is at VDD.
22. **An lvt input pair caps OUT near 0.55 V at ff_hot** (first cut, ota_ac block bench), so
   the pair is not lvt.
52. **The gain fell short at OUT 0.95 V at 1.62 V and 85 C** (review R26, a crossing). ota_gain
   on the extracted OTA, run by `signoff sim` with a copy of `signoff/ota.toml` that adds the
   crossings as corners, reads 74.60 (ff), 69.33 (fs) and 80.12 dB (ss) with high R and C, and
   the same with low or nominal R and C. The pair's gate is at DSENSE (0.35 V), so its source
   sits at 0.35 V plus the hvt pair's VSG, which is 0.878 V at fs there, and the pair and the
   PMOS cascode share 0.28 V at OUT 0.95 V. VCP (0.085 V) gives the pair 0.163 V and the
   cascode 0.114 V, since the cascode's VSG is 0.98 V with its well at VDD. The tail keeps
   0.39 V that the pair cannot pass down. About 0.32 V is needed for 80 dB, and the pair's VSG
   spans 0.88 V (fs, 85 C) to 1.12 V (ss_cold, where the tail is left 0.146 V), so a
   telescopic stack at 1.62 V reaches both ends only with a pair some 40 mV higher in VSG and
   no margin. Three attempts, on the schematic with the ota_gain fixture:

   | attempt | OUT 0.95 V at fs, ff, ss, 1.62 V, 85 C | cost |
   |---|---|---|
   | VCP 41 mV higher, the bias stack split as MB1 L 4 over MB2 L 7 | 73.07, 76.28, 81.85 dB | 0.6 to 0.9 dB less at OUT 0.45 V (ff_hot 82.27 dB) |
   | reference current 1.5 to 4 times, VCP set anew at each | 76.5 dB at most (fs, four times, tail 19.3 uA) | at two times (75.6 dB) the tail alone adds 8.7 uW at tt to the power row's 11.3 uW, against its 15 uW |
   | pair W/L 180/2, the same gate area, with the first attempt's VCP | 82.54, 83.07, 84.24 dB | the OTA's noise term 7 % higher, output noise 1.265 to 1.293 mV at tt and 1.414 to 1.443 mV at ff_hot (noise sims, schematic), tail at ss_cold 0.095 V |

   An ideal offset swept on VCP in front of the extracted OTA peaks at 72.7 dB (fs) and 76.0 dB
   (ff), so no VCP, fixed or tracking, reaches 80 dB there. The third attempt meets the gain
   but raises the noise row's figure and moves the stretch noise row further off, so it was not
   kept. In the cell OTAO stays at or below 0.845 V at those crossings (1.4 uA, loop bench),
   where the gain is 86.1 dB or more. The case stands on `signoff/pending`
   (ota-gain-crossing), and `signoff/ota.toml` keeps its three corners.

## Integrator, sample-and-hold, follower

23. **The 7.92 pF plate floated below VSS after a high-range reset** (second review, case 1).
   MPC precharges the plate to VRST while RST is on in the low range. history sims: 0 mV at
   every corner, plate at least 0.76 V at tt.
24. **SH with pfet_01v8 went nearly dark mid-range** (first cut, 229 kohm at 0.95 V, ss_cold).
   SH is an lvt transmission gate: at most 24.4 kohm (switches sims).
25. **The sample saw INT reset at ff_hot and sf_hot.** RST closed on the same edge on which SH
   fell, and the standard-cell buffers and SH's four-inverter gate chain let RST win the
   race: the high range's two lowest samples read up to 0.19 V high, and INL 10.8 % at ff_hot
   (inl sim). RST now closes tsrst = 0.1 us after SH falls: INL 0.041 % at ff_hot, 0.030 %
   at sf_hot.
26. **HOLD leaked toward the reset level at ff, 1.62 V, 85 C** (a crossing). After reset INT
   sits at 1.3 V while SH's lvt pfet has its gate at 1.62 V, and at W/L 0.84/0.35 it leaked
   58 pA onto the 0.1 pF hold (device sweep), 2.3 to 5 mV in the 5 us before OUT is read:
   INL 0.29 %. A W/L 2.4/1 pfet leaked 1 pA, but its channel charge, which follows INT and
   stops where the pfet turns off, bent the transfer (INL 0.11 % at ss_cold). W/L 1.2/0.5
   with a half-size dummy leaks 7 pA: INL 0.024 to 0.029 % at the crossings and at most
   0.028 % at the five corners. The same leakage through the deselected slices' dsel pfets
   and the RST pfet puts about 0.2 nA into INT there, a fixed dark current: dark 0.21 % and
   inj 99.5 % at that crossing. Longer dsel pfets cut it, but their channel charge at the
   window's edges added 9 mV to every integration (dark 1.2 %), so dsel and RST stay at
   minimum L.

## Benches and tools

27. **A reference current added to INT hid the ramp loss** (review R13). The inj bench now
   takes the fall of a large and a small signal at the lowest background of each range
   against INT's capacitance from AC runs of the same deck.
28. **The efficiency read over 100 %.** Over the whole 12 us window, inj read 100.2 to 100.4 %
   in the low range at tt. Part was INT's capacitance taken at 0.9 V instead of where INT
   swings (junctions), and part the steering edges' charge, which depends on INT's level: the
   fall from 1 us after the window opens to 1 us before it closes gives 99.98 % at tt. inj
   prints both, the whole window as inj_window_gain_pct.
29. **Parked detectors whose current changed while parked** moved by that change over gm of
   their MI (2.4 mV at 30 nA, 9 mV on the high range) in the first park bench, which stepped
   every photocurrent at the start of the skimming frame. That is physics, not the hold. The
   park bench keeps each detector's current constant within a range.
30. **The loop gain started at -29 deg at 10 Hz**, below the OTA's 30 Hz dominant pole, so the
   loop bench read a sound loop as broken. Its sweep starts at 0.1 Hz. The loop bench reads
   the loop whole, from D_0's closed-loop response to a source in series with the DSENSE
   wire, T = H/(1 - H). A voltage probe breaking OTAO read 1.2 to 3.3 deg more margin at tt,
   ss_cold and fs_cold (sims with a probed copy of the top cell), so the unbroken reading is
   the lower one.
31. **The column reference drew from VDD** in the first whole-cell power run (13.1 uW). It is
   now fed from ground, outside the cell's supply: 11.3 uW at tt.
32. **Block benches ran the wrong passives at ss_cold and ff_hot.** The kit's `.lib ss` and
   `ff` sections carry nominal R and C, so the OTA's GBW at ss_cold read 1.081 against
   0.968 MHz with high C. tools/blocksim includes the model files that signoff includes.
33. **The gm/ID look-up took the nearest length** (the memory's L 20 came from the 8 um table).
   It now takes a tabulated length exactly or fails, the tables hold every length the cells
   use, and a test checks that. No kit model has a bin above L = 20.2 um, so 24 um is swept as
   two 12 um devices in series, as the bias block draws it.
34. **ngspice control-language traps.** `let d2 = ...` shadows the node vector d2. Vectors
   made in one plot vanish after the next analysis, so loop counters are made before the
   first one. `>` and `<>` in expressions are redirections (use `gt`, `ne`). The spectra of
   `noise` are the plot before the one it leaves current. `$&v(x)[0]` in `set` fails where
   `let y = v(x)[0]` and `set z = $&y` works. `vector(n)` holds 0 to n-1, not zeros. A
   .noise run with pts_per_summary names device spectra `onoise.DEVICE` as well as
   `onoise_DEVICE`.

53. **CI took 466 minutes of CPU time on a clean clone** (review R34), more than a 2-core
   machine can run in CI's 120 minutes. Most of it was the whole-cell transients at a 200 ns
   largest step with Sparse, the 50 mismatch seeds on the skim bench, the frames bench's low
   range, and the skimmer decks' tight tolerances. Every transient deck now runs with KLU
   (`[spice] options` of each configuration; the noise deck selects Sparse, since `.noise`
   gives no spectra under KLU) and a 2 us largest step (timing.spice), the skimmer's
   memorized-error and fit decks drop their reltol 1e-5 and gear for the cell's tolerances,
   the frames record runs in the high range, which reaches 8 frames soonest, and the noise
   bench's fine-phase transient takes a 1 us step. No corner, seed, row, fault or named case
   was dropped. Against a 200 ns run of the same design (skim, inl, recovery and dark sims at
   tt, ff_hot and fs_cold, inl and recovery at sf_hot, inj, park, power and model at tt,
   2026-12-22), the rows' figures moved at most: skim_error 0.008 %, inl 0.0034 % (fs_cold),
   dark_residual 0.0025 %, recovery 0.010 mV (sf_hot), park_bias 0.002 mV, inj_eff 0.002 %,
   model_error 0.03 mV, power 0; each is under a tenth of its row's margin. At ss_cold only a
   5 us step was compared, and it moved these figures by at most 0.004 % or 0.004 mV. A 5 us
   step moved recovery by 0.11 mV at ff_hot, over a tenth of its margin, so it was not taken. The skimmer decks at the cell's tolerances read within
   0.01 % (memorized_error) and 0.003 % (the fitted switch term) of the tight ones. Run
   times of one bench at tt on one thread, 8 runs at once, before and after (the after
   column includes the fine phase of item 51, which doubles the low range's sub-frame):

   | bench | before | after |
   |---|---|---|
   | skim | 74 s | 33 s |
   | dark | 71 s | 31 s |
   | inl | 98 s | 40 s |
   | inj | 68 s | 31 s |
   | park | 63 s | 25 s |
   | recovery | 92 s | 35 s |
   | frames | 261 s | 111 s |
   | model | 121 s | 58 s |
   | history | 23 s | 10 s |
   | power | 35 s | 17 s |
   | noise | 14 s | 16 s |
   | loop | 12 s | 9 s |
   | switches | 3 s | 4 s |
   | skimmer_error (skimmer.toml) | 44 s | 16 s |

## Layout

Runs in this section are `signoff run signoff/skimmer.toml --only drc,lvs,pex` (and the same
for the OTA), and `signoff sim CONFIG BENCH --corner C` with the cells extracted, of
2026-12-22.

35. **Latch-up taps.** The OTA's first drawing failed Magic's LU.3 at 39 points on the
   pair's and the pmos cascodes' 30 um fingers, and LU.2 on its nmos rows; the skimmer's
   36 um mirror units and the top of its memory column failed the same way, with diffusion
   more than 15 um from a tap. The pair is now two rows of 15 um fingers with an n tap
   between them, cross-coupled so that it is common-centroid in both directions. n-tap
   columns stand beside and between the pmos cascodes, p taps between every nmos row, a p-tap
   column beside every mirror unit, and an n tap over the memory column.
36. **LVS kept the pair's dummies.** Their gates were on VDD, and signoff's LVS drops a
   dummy only when its gate, drain and source share one net. Each dummy's gate is tied to its
   outer strip.
37. **The first via stack to metal 3 failed via2's enclosure** (KLayout via2.5, Magic
   via2.4a). Its 0.32 um square metal-2 pad left 0.06 um on every side, and via2 needs
   0.085 um on two. `via13` uses a 0.28 by 0.37 um pad.
38. **A single gate under 0.27 um cannot enclose its bar contact.** Magic reported licon.1
   and licon.8 on every such switch, and the KLayout deck did not. The poly is widened to
   0.27 um under the contact.
39. **The extracted skimmer's 1 uA error was 0.71 % at tt** (0.049 % as schematic). G9,
   which is MEMG in the high range, ran some 50 um beside SKO and N9 with 4.1 fF to each,
   and both swing at skim. G9 now takes MEMG's shielded tracks and one riser clear of the
   control tracks, and the error is 0.044 % (skimmer_error bench).
40. **MEMG coupled 1.29 fF to P1B against 0.10 fF to P1**, and MEMF 1.96 fF to P1B, because
   P1B's riser stood at the switches and dragged its track past both nodes. The logic's
   risers now stand at their drains: MEMG has 0.15 fF to P1B and 0.12 fF to P1.
41. **LVS refused the skimmer's n row's VSS.** Three p-tap strips met only through the
   substrate. Metal 1 joins them at both ends of the cell.
42. **OUT's extracted load is high.** Magic reports 355 fF from OUT to VSS, most of it at
   the edges of the six load units' plates, which the MIM model's perimeter term holds in
   part. The load is taken as extracted. It lowers the OTA's unity-gain frequency by about
   5 %, which is the safe side for the phase margin.
43. **Device probes do not survive extraction.** The skim bench read the memory's and the
   cascodes' VDS - VDsat from the skimmer's device names, which the extracted netlist
   renumbers. Three kit devices of the same sizes outside the cell now copy those devices'
   terminal voltages through E sources and are probed instead. They agreed with the device
   probes within 0.05 mV at tt, ss_cold and ff_hot on the schematic.
44. **Circuit faults planted in the schematic alone stopped simulating.** Once the skimmer
   ran from its layout, `range_gate_swapped` and `dummy_wrong_phase` patched only
   `cells/skimmer.spice`, so the patched schematic no longer matched the drawn cell and every
   faulted run ended in "timestep too small" (the first `.ci/run` with the drawn cells,
   2026-12-22). A designer's slip in a drawn block is in both views, so each patch now makes
   the same change in `layout/core.py`, and the fault rebuilds the GDS. The patched layouts
   pass DRC and LVS; `range_gate_swapped` then fails skim_error (11.2 % at ff_hot).
45. **The power bench took the column load's current as its nominal 1 uA.** The transistor sink
   carries 1.016 uA at tt (its drain sits above its reference diode's), so 0.03 uW of column
   current was counted as the cell's: 11.31 uW read 11.29 once the sink's current, measured
   through a 0 V source in the same run, was subtracted (power bench, tt).

## Model and sequencer

Runs in this section are `signoff sim signoff/lewskim.toml BENCH --corner tt` of 2026-12-22,
with the skimmer and the OTA extracted, unless another command is named.

46. **The model's decks found no blocks.** `benches/model.py` runs its own decks, and their
   nested includes (`timing.spice`, `phases.spice`) name `$ROOT`, which ngspice reads as an
   environment variable. The script now sets `ROOT` for each ngspice run as well as
   replacing it in the top deck.
47. **The model's noise counted the OTA twice.** `tools/noise_terms.py` prints each block's
   share of the input path as well as the input path itself, and the model's first estimate
   summed every printed term, 1.6 mV instead of 1.25 mV at tt. The model now carries the five
   root-sum-square terms only (input path, memorized, reset and hold kT/C, follower).
48. **Two Icarus traps.** An instance named `cell` does not compile, since `cell` is a
   SystemVerilog keyword (configurations), and `case` on a string read from the parameter
   file was refused, so the parameter's name is read into a packed vector. In ngspice's control language
   `echo $&v(x)[0]` prints the whole vector; each figure is put into a `let` first.
49. **The sequencer's clock made the frames bench ten times slower.** Driven from an analog
   PULSE source into d_cosim, each of the 90,000 clock edges of the 4.3 ms run sets a
   breakpoint on the whole cell. The sequencer alone took 1,179,000 time points that way
   against 26,000 with the clock as an XSPICE NAND ring, and the frames bench did not finish
   in 30 minutes against about 4 minutes with the ring. The clock is now the NAND ring, which
   reaches no analog node.
50. **The frames bench under the sequencer stops on "time reversal" errors (open).** When
   an Icarus output falls inside an accepted time step, d_cosim shortens the step to the
   output's time, and ngspice then retakes the step from a point before the time that Icarus
   has already reached. Icarus cannot step back, and its shim in ngspice 45 prints an error
   and waits. signoff refuses the run, so frame_to_frame is not measured at any corner. The
   errors come in bursts at sub-frame boundaries, where many lines switch at once. Recorded
   attempts at tt, each a whole frames run:

   | attempt | errors | frame_diff_mv | time |
   |---|---|---|---|
   | clock inside the Icarus image | 80 | 0.051 | 3.6 min |
   | NAND ring, cells with 1 ns unit delays | 195 | 0.057 | 4.4 min |
   | NAND ring, zero-delay cells (kept) | 121 | 0.054 | 4.1 min |
   | the same, with d_cosim's `irreversible=1` | 121 | 0.054 | 4.1 min |
   | the same cells with 1 ns delays, 50 ns as the longest time step | 132 | 0.082 | 8.4 min |
   | d_cosim's output delay set to the longest time step (200 ns) | none | 473 | 3.3 min |
   | the netlist compiled by Verilator (kit cells, then Yosys's own cells) | none | | 3.3 and 3.7 min |

   With a long output delay d_cosim feeds later inputs to Icarus at the time it paused for
   an output, so edges landed up to 100 ns late and the sequence broke. Verilator's shim
   prints no error, but ngspice reports the same retaken steps ("XSPICE time is behind
   vtime"), the first select came 89 ns early and OUT read 0.656 to 0.663 V against 0.6055 V,
   so it was dropped. With the PWL phases the row reads 0.0001 to 0.0006 mV over the five
   corners. The bench stays under the synthesised sequencer, and the row stays on
   `signoff/pending` with these figures.

## Crossings

The shortest whole-cell benches (skim, dark, inl, inj, loop, noise, park, recovery,
history, switches) ran outside CI at the crossings of the specification's ranges that its
five corners leave out, under `benches/crossings.toml` (`make crossings`, 2026-12-22): ff at
1.62 V and 85 C with low and with high R and C, ss at 1.62 V and -40 C with low R and C, and
ff at 1.98 V and 85 C with high R and C. Slow and cold at 1.62 V is the ss_cold corner
itself. Every row's figure holds there after items 17 and 26. These runs were on the
schematic, with the 10 us fine phase and the 200 ns largest step; they have not been
repeated since items 51 and 53.

| figure | ff, 1.62 V, 85 C, RC low | same, RC high | ss, 1.62 V, -40 C, RC low | ff, 1.98 V, 85 C, RC high |
|---|---|---|---|---|
| skim_error_pct | 0.052 to 0.175 | 0.051 to 0.162 | -0.019 to 0.013 | 0.074 to 0.182 |
| dark_residual_pct | 0.029 to 0.205 | 0.030 to 0.219 | 0.048 to 0.111 | 0.015 to 0.086 |
| inl_pct | 0.024 to 0.029 | 0.023 to 0.028 | 0.019 to 0.039 | 0.001 to 0.003 |
| full_signal_v | 0.604 to 0.614 | 0.487 to 0.488 | 0.608 to 0.615 | 0.487 to 0.490 |
| inj_eff_pct | 99.50 to 99.93 | 99.53 to 99.94 | 99.90 to 99.98 | 99.98 to 100.02 |
| pm_deg | 68.3 to 83.3 | 72.5 to 84.7 | 67.1 to 80.8 | 72.8 to 84.7 |
| out_noise_mv (estimate) | 1.46 | 1.11 | 1.51 | 1.07 |
| park_bias_mv | -1.21 to 0.44 | -1.13 to 0.47 | -0.87 to -0.14 | -1.11 to -0.30 |
| recovery_mv | -0.007 to 0.008 | -0.077 to 0.005 | -0.001 to 0 | -0.074 to 0.006 |
| ron_kohm | 8.3 to 10.9 | 8.3 to 10.9 | 11.7 to 31.5 | 6.5 to 8.5 |
| history range_change_mv | -0.006 | -0.004 | 0.001 | 0 |

The OTA's own gain at OUT 0.95 V falls to 74.60 (ff), 69.33 (fs) and 80.12 dB (ss) at 1.62 V
and 85 C, with the OTA extracted and with any R and C, against its 80 dB over OUT 0.45
to 0.95 V, because the pair and its cascode have too little voltage there (item 52). In the
cell OTAO stays at or below 0.793 V (ff), 0.845 V (fs) and 0.837 V (ss) at those crossings
(loop bench, 1.4 uA), where the gain is at least 86.1 dB, so no row moves. The case stands on
`signoff/pending`.
