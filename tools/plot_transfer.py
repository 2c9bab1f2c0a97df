#!/usr/bin/env python3
"""Plot the whole cell's transfer from the inl bench's transfer.txt into a small PNG: OUT at the
sample and INT's swing against the signal, and OUT's residual from its line fit, both ranges.

    plot_transfer.py TRANSFER_TXT OUT_PNG [--title TEXT] [--low-background-na 100] [--high-background-ua 1]

transfer.txt holds one row a sub-frame: range (0 low, 1 high), signal (A), OUT at the sample,
INT at the start and at the end of integration (V).
"""
import argparse
import sys
import warnings

import numpy as np

RANGES = (
    (0, "low range, 0.88 pF", "nA", 1e9),
    (1, "high range, 8.8 pF", "uA", 1e6),
)


class TransferError(ValueError):
    """A transfer file that is missing, garbled or lacks a range."""


def read_transfer(path):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise TransferError(f"cannot read {path}: {error}") from None
    if data.size == 0:
        raise TransferError(f"{path} holds no rows")
    if data.shape[1] != 5:
        raise TransferError(f"{path}: {data.shape[1]} columns, 5 expected (range signal_a out_v int_start_v int_end_v)")
    if not np.all(np.isfinite(data)):
        raise TransferError(f"{path}: values that are not finite")
    for rng, name, _, _ in RANGES:
        if np.count_nonzero(data[:, 0] == rng) < 3:
            raise TransferError(f"{path}: the {name} has fewer than three points")
    return data


def fit_residual_mv(signal, out):
    """OUT minus its least-squares line through the points, in mV."""
    fit = np.polyfit(signal, out, 1)
    return fit, 1e3 * (out - np.polyval(fit, signal))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("transfer")
    parser.add_argument("png")
    parser.add_argument("--title", default="Lewskim transfer, skimmer and OTA extracted, tt")
    parser.add_argument("--low-background-na", type=float, default=100.0,
                        help="background of the low range, nA (the inl bench's 100 nA)")
    parser.add_argument("--high-background-ua", type=float, default=1.0,
                        help="background of the high range, uA (the inl bench's 1 uA)")
    args = parser.parse_args(argv)
    try:
        data = read_transfer(args.transfer)
    except TransferError as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        return 1
    backgrounds = {0: f"{args.low_background_na:g} nA", 1: f"{args.high_background_ua:g} uA"}

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 2, figsize=(7.0, 4.6), dpi=100, sharex="col",
                             gridspec_kw={"height_ratios": [2, 1]})
    for column, (rng, name, unit, scale) in enumerate(RANGES):
        part = data[data[:, 0] == rng]
        part = part[np.argsort(part[:, 1])]  # the bench runs the steps out of order
        x, out, swing = part[:, 1] * scale, part[:, 2], part[:, 3] - part[:, 4]
        fit, residual = fit_residual_mv(x, out)
        top, bottom = axes[0, column], axes[1, column]

        marks = top.plot(x, out, "o", ms=4, label="OUT at sample")
        marks += top.plot(x, np.polyval(fit, x), "-", lw=0.8, label="OUT line fit")
        twin = top.twinx()
        marks += twin.plot(x, swing, "s", ms=3, color="tab:red", label="INT swing")
        # headroom above the points for the legend
        for ax in (top, twin):
            low, high = ax.get_ylim()
            ax.set_ylim(low, high + 0.4 * (high - low))
        top.legend(marks, [m.get_label() for m in marks], fontsize=7, loc="upper center", ncol=2)
        top.set_title(f"{name}, background {backgrounds[rng]}", fontsize=9)
        top.set_ylabel("OUT (V)", fontsize=8)
        twin.set_ylabel("INT swing (V)", color="tab:red", fontsize=8)
        twin.tick_params(labelsize=7)

        bottom.axhline(0.0, color="0.6", lw=0.6)
        bottom.plot(x, residual, "o-", ms=3, lw=0.8, label="OUT minus line fit")
        bottom.legend(fontsize=7, loc="best")
        bottom.set_xlabel(f"signal ({unit})", fontsize=8)
        bottom.set_ylabel("residual (mV)", fontsize=8)
        for ax in (top, bottom):
            ax.tick_params(labelsize=7)
    fig.suptitle(args.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
