#!/usr/bin/env python3
"""Output noise estimate of the Lewskim cell from the noise bench's .noise runs.

The integrating state's noise current into INT (one-sided density S_i, in A^2/Hz, read
as the spectrum of a 1 V/A transresistance) is weighted by the integration window and
referred to INT:

    v_in^2 = integral from f_min of S_i(f) (sin(pi f T) / (pi f))^2 df / Cint^2

The other terms come from the bench's parameter file. The memory's gate takes two samples,
each in its own state: the coarse one as PHI1 opens (vn_coarse, the noise on MEMG in
memorize), of which the fine phase leaves the share fine_left, and the fine one as PHI2
opens (vn_fine, the noise on MEMG with PHI1 open):

    coarse_sample = gm_mem * vn_coarse * T / Cint
    coarse_left   = fine_left * coarse_sample
    fine_sample   = gm_mem * vn_fine * T / Cint
    memorized     = sqrt(coarse_left^2 + fine_sample^2)   (independent events)
    reset kT/C    = sqrt(k T_abs / Cint)
    hold kT/C   = gain_sf * sqrt(k T_abs / Ch)
    follower    = the follower's and column load's output noise, integrated

and the total is their root sum of squares. Per-device spectra (ngspice's pts_per_summary)
are grouped by the cell's block instance (xcell.xota, xcell.xskim, ...) into terms of
their own; their powers must add up to the total spectrum.

Usage:
    noise_terms.py --spectra noise_int.raw --params noise_params.txt [--dir DIR]

Relative paths are taken in --dir (default $SIGNOFF_DIR). Exits non-zero on a missing,
garbled or inconsistent input.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# block instances of lewskim_cell, and the names their terms are printed under
BLOCKS = {
    "xota": "ota",
    "xsbdi": "sbdi",
    "xskim": "memory_channel",
    "xbias": "bias",
    "xint": "integrator",
    "xsh": "sample_hold",
    "xsf": "follower_in",
}

PARAMS = ("tint", "fmin", "cint", "chold", "temp_c", "gain_sf", "gm_mem", "vn_coarse", "vn_fine",
          "fine_left", "vn_follower")


class NoiseInputError(ValueError):
    """A spectrum or parameter file that is missing, garbled or inconsistent."""


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice ASCII rawfile by name (real data only)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"no spectrum file {path}")
    lines = path.read_text().splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1].lower() for k in range(nvars)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseInputError(f"{path} is not an ngspice ASCII rawfile") from None
    if any(l.startswith("Flags:") and "complex" in l for l in lines):
        raise NoiseInputError(f"{path} holds complex data, not noise spectra")
    words = " ".join(lines[values_at:]).split()
    if len(words) != npoints * (nvars + 1):
        raise NoiseInputError(f"{path}: expected {npoints} points of {nvars} values, found {len(words)} numbers")
    try:
        table = np.array(words, dtype=float).reshape(npoints, nvars + 1)
    except ValueError:
        raise NoiseInputError(f"{path}: a value is not a number") from None
    if npoints < 3 or not np.all(np.isfinite(table)):
        raise NoiseInputError(f"{path}: too few points or values that are not finite")
    return dict(zip(names, table[:, 1:].T))


def read_params(path: Path) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise NoiseInputError(f"no parameter file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise NoiseInputError(f"{path}:{number}: expected NAME VALUE")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise NoiseInputError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise NoiseInputError(f"{path} lacks {', '.join(missing)}")
    for name in PARAMS:
        if name in ("temp_c", "fine_left"):
            if not math.isfinite(params[name]):
                raise NoiseInputError(f"{path}: {name} is not finite")
        elif not (math.isfinite(params[name]) and params[name] > 0):
            raise NoiseInputError(f"{path}: {name} must be positive, not {params[name]}")
    # a share of the coarse sample, so a settling that grew or changed sign is a broken run
    if not 0 <= params["fine_left"] <= 1:
        raise NoiseInputError(f"{path}: fine_left must lie from 0 to 1, not {params['fine_left']}")
    return params


def window_integral(freq: np.ndarray, density: np.ndarray, tint: float, fmin: float) -> float:
    """Integral of density(f) (sin(pi f T)/(pi f))^2 from fmin to the last frequency.

    The density is interpolated log-log onto a grid fine enough to follow the window's
    ripple (16 points a period of 1/T) and dense on a log scale at low frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseInputError("frequencies must be positive and rising")
    if fmin < freq[0] * (1 - 1e-9) or fmin >= freq[-1]:
        raise NoiseInputError(f"the spectrum ({freq[0]} to {freq[-1]} Hz) does not start at or below {fmin} Hz")
    if np.any(density < 0):
        raise NoiseInputError("a noise density is negative")
    grid = np.union1d(np.geomspace(fmin, freq[-1], 4000), np.arange(fmin, freq[-1], 1 / (16 * tint)))
    floor = np.finfo(float).tiny
    dens = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, floor))))
    window = (np.sin(np.pi * grid * tint) / (np.pi * grid)) ** 2
    y = dens * window
    return float(np.sum((y[1:] + y[:-1]) * np.diff(grid)) / 2)


def device_totals(vectors: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Each device's total output-noise density, without its components (_thermal, _1overf, ...)."""
    # ngspice names them onoise_DEVICE or onoise.DEVICE, and a component DEVICE_PART or DEVICE.PART
    full = {n[len("onoise") + 1:]: n for n in vectors
            if n[:len("onoise") + 1] in ("onoise_", "onoise.") and n != "onoise_spectrum"}

    def component(name):
        return any(sep in name and name.rsplit(sep, 1)[0] in full for sep in "_.")

    return {n: vectors[v] for n, v in full.items() if not component(n)}


def block_of(device: str) -> str:
    parts = device.split(".")
    if len(parts) > 2 and parts[1] == "xcell":
        return BLOCKS.get(parts[2], "other_cell")
    return "bench"


def terms(vectors: dict[str, np.ndarray], p: dict[str, float]) -> dict[str, float]:
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in vectors:
            raise NoiseInputError(f"the spectra have no {needed}")
    freq = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    devices = device_totals(vectors)
    if not devices:
        raise NoiseInputError("the spectra have no per-device densities (run .noise with pts_per_summary)")
    groups: dict[str, np.ndarray] = {}
    for name, density in devices.items():
        groups[block_of(name)] = groups.get(block_of(name), 0) + density ** 2
    summed = sum(groups.values())
    if np.max(np.abs(summed - total) / np.maximum(total, np.finfo(float).tiny)) > 0.01:
        raise NoiseInputError("the per-device densities do not add up to the total spectrum")
    scale = 1 / p["cint"] ** 2
    out = {"input_path": math.sqrt(window_integral(freq, total, p["tint"], p["fmin"]) * scale)}
    for group, density in sorted(groups.items()):
        out[group] = math.sqrt(window_integral(freq, density, p["tint"], p["fmin"]) * scale)
    kt = BOLTZMANN * (p["temp_c"] + 273.15)
    to_output = p["gm_mem"] * p["tint"] / p["cint"]
    out["coarse_sample"] = to_output * p["vn_coarse"]
    out["coarse_left"] = p["fine_left"] * out["coarse_sample"]
    out["fine_sample"] = to_output * p["vn_fine"]
    out["memorized"] = math.hypot(out["coarse_left"], out["fine_sample"])
    out["reset_ktc"] = math.sqrt(kt / p["cint"])
    out["hold_ktc"] = p["gain_sf"] * math.sqrt(kt / p["chold"])
    out["follower"] = p["vn_follower"]
    out["out_noise"] = math.sqrt(sum(out[k] ** 2 for k in ("input_path", "memorized", "reset_ktc", "hold_ktc", "follower")))
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--spectra", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        result = terms(read_raw(folder / args.spectra), read_params(folder / args.params))
    except NoiseInputError as error:
        print(f"noise_terms: {error}", file=sys.stderr)
        return 1
    print(f"out_noise_mv = {result['out_noise'] * 1e3:.4f}")
    for name, value in result.items():
        if name != "out_noise":
            print(f"{name}_mv = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
