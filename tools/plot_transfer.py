#!/usr/bin/env python3
"""Plot the whole cell's transfer (OUT at the sample against the signal, both ranges)
from the inl bench's transfer.txt, into a small PNG for the README and datasheet.

    plot_transfer.py TRANSFER_TXT OUT_PNG [--title TEXT]
"""
import argparse
import sys

import numpy as np


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transfer")
    parser.add_argument("png")
    parser.add_argument("--title", default="Lewskim transfer, schematic, tt")
    args = parser.parse_args(argv)
    data = np.loadtxt(args.transfer, comments="#", ndmin=2)
    if data.shape[1] != 5 or not {0.0, 1.0} <= set(data[:, 0]):
        print(f"plot_transfer: {args.transfer} lacks one of the ranges", file=sys.stderr)
        return 1
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    for ax, rng, unit, scale, name in ((axes[0], 0, "nA", 1e9, "low range, 0.88 pF"),
                                       (axes[1], 1, "uA", 1e6, "high range, 8.8 pF")):
        part = data[data[:, 0] == rng]
        x, out, swing = part[:, 1] * scale, part[:, 2], part[:, 3] - part[:, 4]
        fit = np.polyfit(x, out, 1)
        ax.plot(x, out, "o", label="OUT at sample")
        ax.plot(x, np.polyval(fit, x), "-", lw=0.8, label="line fit")
        ax2 = ax.twinx()
        ax2.plot(x, swing, "s", ms=3, color="tab:red", label="INT swing")
        ax2.set_ylabel("INT swing (V)", color="tab:red", fontsize=8)
        ax.set_xlabel(f"signal ({unit})", fontsize=8)
        ax.set_ylabel("OUT (V)", fontsize=8)
        ax.set_title(name, fontsize=9)
        ax.tick_params(labelsize=7)
        ax2.tick_params(labelsize=7)
        ax.legend(fontsize=7, loc="lower left")
    fig.suptitle(args.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
