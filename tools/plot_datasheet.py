#!/usr/bin/env python3
"""The datasheet's curves from the benches' logs of one signoff run.

    plot_datasheet.py SPEC_DIR DOC_DIR

SPEC_DIR holds a folder for each bench and in it one for each corner (skim/tt,
skim/ss_cold_sample_7, noise/tt_temp_85, ...), as signoff run and signoff sim leave them.
"""
import argparse
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^", "sf_hot": "s", "fs_cold": "D"}

SCALE = {"n": 1e-9, "u": 1e-6}
# the dark deck's background line, read from the deck that ran; the high range takes ten times
DARK_LINE = re.compile(r"^\.param bg0 = (\S+) bg1 = (\S+) bg2 = (\S+) bg3 = (\S+)\s*$", re.MULTILINE)

NOISE_TERMS = ["input_path", "memorized", "hold_ktc", "follower", "reset_ktc"]

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class RunError(ValueError):
    """A bench's folder or log that is missing or lacks a figure."""


def figures(path):
    """Every 'name = value' line of a log, as lists of values in their order."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def need(found, name, path, count=None):
    values = found.get(name)
    if not values or (count is not None and len(values) != count):
        raise RunError(f"{path}: {name} is missing or has the wrong count")
    return values


def dark_backgrounds(folder):
    """The dark deck's four backgrounds in nA, in the order it prints its residuals."""
    deck = folder / "run.sp"
    match = DARK_LINE.search(deck.read_text()) if deck.is_file() else None
    if not match:
        raise RunError(f"{deck}: no background line")
    try:
        low = [float(v[:-1]) * SCALE[v[-1]] * 1e9 for v in match.groups()]
    except (KeyError, ValueError):
        raise RunError(f"{deck}: unparsed background line {match.group(0)}")
    return {"low": low, "high": [10 * b for b in low]}


def corner_folder(spec, bench, corner):
    """The corner's own folder of a bench, or its temperature-pinned one (noise at 85 C)."""
    plain = spec / bench / corner
    if plain.is_dir():
        return plain
    pinned = sorted((spec / bench).glob(f"{corner}_temp_*"))
    if len(pinned) == 1:
        return pinned[0]
    raise RunError(f"no run of {bench} at {corner} in {spec}")


def skim_and_dark(spec, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex="col")
    for column, (range_name, key) in enumerate((("low", "lo"), ("high", "hi"))):
        for corner in CORNERS:
            post = corner_folder(spec, "skim", corner) / "post.log"
            found = figures(post)
            points = []
            for case in ("min", "first", "max"):
                background = need(found, f"skim_{key}_{case}_ibg_na", post, 1)[0]
                error = need(found, f"skim_{key}_{case}_error_pct", post, 1)[0]
                points.append((background, error))
            points.sort()
            axes[0][column].plot(*zip(*points), marker=MARKERS[corner], label=corner)

            folder = corner_folder(spec, "dark", corner)
            log = folder / "run.log"
            residual = need(figures(log), "dark_residual_pct", log, 8)
            part = residual[:4] if range_name == "low" else residual[4:]
            dark = sorted(zip(dark_backgrounds(folder)[range_name], part))
            axes[1][column].plot(*zip(*dark), marker=MARKERS[corner], label=corner)
        axes[0][column].set_title(f"{range_name} range")
        axes[1][column].set_xlabel("background (nA)")
    axes[0][0].set_ylabel("skim error (%)")
    axes[1][0].set_ylabel("dark residual (% of Ibg)")
    for row in axes:
        for axis in row:
            axis.grid(alpha=0.3)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(CORNERS), fontsize=8)
    figure.suptitle("skim error and dark residual against background, five corners", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out / "skim_dark.png", dpi=90)
    plt.close(figure)


def noise_terms(spec, out):
    figure, axis = plt.subplots(figsize=(8, 3.6))
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        post = corner_folder(spec, "noise", corner) / "post.log"
        found = figures(post)
        values = [need(found, f"{term}_mv", post, 1)[0] for term in NOISE_TERMS]
        total = need(found, "out_noise_mv", post, 1)[0]
        positions = [term + (index - 2) * width for term in range(len(NOISE_TERMS) + 1)]
        axis.bar(positions, values + [total], width, label=corner)
    axis.set_xticks(range(len(NOISE_TERMS) + 1))
    axis.set_xticklabels([term.replace("_", " ") for term in NOISE_TERMS] + ["total (rss)"])
    axis.axhline(2.0, color="black", linewidth=0.8)
    axis.axhline(1.0, color="black", linewidth=0.8, linestyle="--")
    axis.set_ylabel("at OUT (mV rms)")
    axis.set_title("output noise terms, low range, 85 C (estimate from .noise)", fontsize=10)
    axis.legend(fontsize=8, ncol=5, loc="upper left")
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise_terms.png", dpi=90)
    plt.close(figure)


def mismatch(spec, out):
    folders = sorted((spec / "skim").glob("ss_cold_sample_*"))
    if len(folders) < 2:
        raise RunError(f"no mismatch samples of skim at ss_cold in {spec}")
    worst = []
    for folder in folders:
        post = folder / "post.log"
        worst.append(need(figures(post), "skim_worst_pct", post, 1)[0])
    mean = statistics.fmean(worst)
    sigma = statistics.stdev(worst)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.hist(worst, bins=15, color="tab:blue", alpha=0.8)
    for value, style in ((mean, "-"), (mean - 3 * sigma, "--"), (mean + 3 * sigma, "--")):
        axis.axvline(value, color="black", linestyle=style, linewidth=0.8)
    axis.axvspan(-3, 3, color="tab:green", alpha=0.06)
    axis.set_xlabel("worst skim error of a sample (%)")
    axis.set_ylabel("samples")
    axis.set_title(f"mismatch at ss_cold, {len(worst)} seeds: mean {mean:.3f} %, sigma {sigma:.3f} %",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "mismatch.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spec", type=Path)
    parser.add_argument("doc", type=Path)
    args = parser.parse_args(argv)
    try:
        skim_and_dark(args.spec, args.doc)
        noise_terms(args.spec, args.doc)
        mismatch(args.spec, args.doc)
    except RunError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
