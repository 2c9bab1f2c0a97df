#!/usr/bin/env python3
"""Skimming error of the Lewskim cell, from a skim bench's waveforms.

    skim_error = (Iskim - Ibg) / Ibg

Iskim is the current the skimmer's supply delivers, Iskim = -I(VDDSK) (ngspice gives a
supply's branch current as the current into its + terminal, so a supply that sources
current reads negative). Ibg is the selected detector's own current, I(Vdetk) through the
0 V sense source in series with its cathode, in a background sub-frame of the same run
where the skimmer is idle. Both are time averages (trapezoidal) over a window at the end
of the skim phase, at the reset level: Ibg in the background sub-frame, Iskim in the
skimming sub-frame of the same detector.

Inputs:
    --wave   the bench's waveform (wrdata, wr_singlescale, wr_vecnames): time, i(vddsk),
             i(vdet0)..i(vdet3)
    --cases  one line a case: NAME DETECTOR BG_FROM BG_TO SKIM_FROM SKIM_TO [figure] [steady=OTHER]
             'figure' marks a case printed as skim_error_pct; 'steady=OTHER' names a case of
             the same file to compare it with
Prints `name = number` lines: skim_error_pct for each marked case, first_minus_steady_pct
(this case's error minus OTHER's, in points of Ibg) for each case with steady=OTHER,
skim_worst_pct (the signed error of largest magnitude over the marked cases, or over all
where none is marked; of two errors of equal magnitude and opposite sign, the positive
one, whatever the order of the cases), and per case its error and currents.
Relative paths are taken in --dir (default $SIGNOFF_DIR, the bench's run folder).
Exits non-zero, printing nothing under those names, on a missing or garbled waveform or
case list, and where OTHER is not a case of the file.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, empty, garbled or does not cover a window."""


def read_wave(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file by name: {'time': ..., 'i(vddsk)': ...}."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds too few rows")
    names = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: a value is not a number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match its {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    columns = dict(zip(names, data.T))
    time = columns.get("time")
    if time is None:
        raise WaveformError(f"{path}: no time column")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def window_mean(time: np.ndarray, value: np.ndarray, t_from: float, t_to: float) -> float:
    """Time average of value over [t_from, t_to], trapezoidal, with the window's edges interpolated."""
    if not t_to > t_from:
        raise WaveformError(f"empty window {t_from} to {t_to}")
    if t_from < time[0] or t_to > time[-1]:
        raise WaveformError(f"window {t_from} to {t_to} lies outside the waveform ({time[0]} to {time[-1]})")
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate([[t_from], time[inside], [t_to]])
    v = np.concatenate([[np.interp(t_from, time, value)], value[inside], [np.interp(t_to, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t_to - t_from))


def skimmed_current(i_vddsk: np.ndarray) -> np.ndarray:
    """The current the skimmer sources, from its supply's branch current."""
    return -np.asarray(i_vddsk, dtype=float)


def skim_error_pct(i_skim: float, i_bg: float) -> float:
    if not i_bg > 0:
        raise WaveformError(f"background current {i_bg} is not positive")
    return 100.0 * (i_skim - i_bg) / i_bg


def read_cases(path: Path) -> list[tuple]:
    """(name, detector, bg_from, bg_to, skim_from, skim_to, figure, steady) for each case line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no case list {path}")
    usage = "expected NAME DETECTOR BG_FROM BG_TO SKIM_FROM SKIM_TO [figure] [steady=OTHER]"
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 6:
            raise WaveformError(f"{path}:{number}: {usage}")
        extra = words[6:]
        steady = None
        if extra and extra[-1].startswith("steady="):
            steady = extra.pop()[len("steady="):]
            if not steady:
                raise WaveformError(f"{path}:{number}: steady= names no case")
        if extra not in ([], ["figure"]):
            raise WaveformError(f"{path}:{number}: {usage}")
        try:
            cases.append((words[0], int(words[1]), float(words[2]), float(words[3]),
                          float(words[4]), float(words[5]), extra == ["figure"], steady))
        except ValueError:
            raise WaveformError(f"{path}:{number}: a number is garbled") from None
    if not cases:
        raise WaveformError(f"{path} lists no case")
    names = [case[0] for case in cases]
    for case in cases:
        if names.count(case[0]) > 1:
            raise WaveformError(f"{path}: case {case[0]} is listed twice")
        if case[7] is not None and (case[7] not in names or case[7] == case[0]):
            raise WaveformError(f"{path}: case {case[0]}: steady={case[7]} is not another case of the file")
    return cases


def measure(wave: dict, cases) -> list[dict]:
    if "i(vddsk)" not in wave:
        raise WaveformError("the waveform has no i(vddsk)")
    results = []
    for name, det, bg_from, bg_to, sk_from, sk_to, figure, steady in cases:
        column = f"i(vdet{det})"
        if column not in wave:
            raise WaveformError(f"the waveform has no {column}")
        if not bg_to <= sk_from:
            raise WaveformError(f"case {name}: the background window must come before the skim window")
        i_bg = window_mean(wave["time"], wave[column], bg_from, bg_to)
        i_skim = window_mean(wave["time"], skimmed_current(wave["i(vddsk)"]), sk_from, sk_to)
        results.append({"name": name, "figure": figure, "steady": steady, "ibg": i_bg, "iskim": i_skim,
                        "error": skim_error_pct(i_skim, i_bg)})
    errors = {r["name"]: r["error"] for r in results}
    for r in results:
        if r["steady"] is not None:
            r["minus_steady"] = r["error"] - errors[r["steady"]]
    return results


def worst_case(results: list[dict]) -> dict:
    """The result of largest error magnitude; of two of equal magnitude, the positive one."""
    return max(results, key=lambda r: (abs(r["error"]), r["error"] > 0))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--cases", required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the files (default: $SIGNOFF_DIR, the bench's run folder)")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        results = measure(read_wave(folder / args.wave), read_cases(folder / args.cases))
    except WaveformError as error:
        print(f"skim_error: {error}", file=sys.stderr)
        return 1
    for r in results:
        print(f"skim_{r['name']}_ibg_na = {r['ibg'] * 1e9:.4f}")
        print(f"skim_{r['name']}_iskim_na = {r['iskim'] * 1e9:.4f}")
        print(f"skim_{r['name']}_error_pct = {r['error']:.4f}")
    for r in results:
        if r["figure"]:
            print(f"skim_error_pct = {r['error']:.4f}")
    for r in results:
        if r["steady"] is not None:
            print(f"skim_{r['name']}_minus_steady_pct = {r['minus_steady']:.4f}")
            print(f"first_minus_steady_pct = {r['minus_steady']:.4f}")
    worst = worst_case([r for r in results if r["figure"]] or results)
    print(f"skim_worst_pct = {worst['error']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
