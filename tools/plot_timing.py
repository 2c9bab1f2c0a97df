#!/usr/bin/env python3
"""Timing diagram of one low-range skimming sub-frame of the sequencer, from the VCD that
tb/sequencer_tb.sv writes with +vcd=FILE, with zooms on its closely spaced edges.

    plot_timing.py VCD OUT_PNG
"""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

LINES = ["SEL0", "SEL1", "SEL2", "SEL3", "CAL", "PHI1", "PHI2", "SKIM", "PRESET", "RST",
         "STEER", "SH", "RSEL", "RANGE_OUT"]
UNITS = {"s": 1e6, "ms": 1e3, "us": 1.0, "ns": 1e-3, "ps": 1e-6, "fs": 1e-9}


class VcdError(ValueError):
    """A VCD that is missing, garbled or lacks a line."""


def read_vcd(path):
    """Each line's changes as a list of (time in us, 0 or 1), SEL split into its four bits."""
    try:
        with open(path) as handle:
            tokens = handle.read().split()
    except OSError as error:
        raise VcdError(f"cannot read {path}: {error}") from None
    try:
        return parse(path, tokens)
    except (IndexError, ValueError) as error:
        if isinstance(error, VcdError):
            raise
        raise VcdError(f"{path}: truncated or garbled ({error})") from None


def parse(path, tokens):

    scale = None
    codes = {}
    changes = {name: [] for name in LINES}
    time = 0.0
    i = 0
    while i < len(tokens):
        token = tokens[i]
        if token == "$timescale":
            end = tokens.index("$end", i)
            text = "".join(tokens[i + 1:end])
            number = text.rstrip("mnupfs")
            unit = text[len(number):]
            if unit not in UNITS or not number.isdigit():
                raise VcdError(f"{path}: timescale {text} not understood")
            scale = int(number) * UNITS[unit]
            i = end + 1
        elif token == "$var":
            end = tokens.index("$end", i)
            width, code, name = int(tokens[i + 2]), tokens[i + 3], tokens[i + 4]
            codes[code] = (name, width)
            i = end + 1
        elif token.startswith("$"):
            # $dumpvars and its kin hold value changes; other sections are skipped whole
            if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
                i += 1
            else:
                i = tokens.index("$end", i) + 1
        elif token.startswith("#"):
            if scale is None:
                raise VcdError(f"{path}: values before a timescale")
            time = int(token[1:]) * scale
            i += 1
        elif token[0] in "bB":
            record(changes, codes, tokens[i + 1], token[1:], time)
            i += 2
        elif token[0] in "01xXzZ":
            record(changes, codes, token[1:], token[0], time)
            i += 1
        else:
            raise VcdError(f"{path}: token {token!r} not understood")

    missing = [name for name in LINES if not changes[name]]
    if missing:
        raise VcdError(f"{path}: no values for {', '.join(missing)}")
    return changes


def record(changes, codes, code, value, time):
    if code not in codes:
        return
    name, width = codes[code]
    if name == "SEL":
        value = value.rjust(width, "0")
        for bit in range(width):
            put(changes[f"SEL{bit}"], time, value[width - 1 - bit])
    elif name in changes:
        put(changes[name], time, value)


def put(trace, time, value):
    level = 1 if value == "1" else 0 if value == "0" else None
    if level is None:
        raise VcdError(f"unknown value {value!r} at {time} us")
    if trace and trace[-1][0] == time:
        trace[-1] = (time, level)
    elif not trace or trace[-1][1] != level:
        trace.append((time, level))


def level_at(trace, time):
    level = trace[0][1]
    for at, value in trace:
        if at > time:
            break
        level = value
    return level


def edges(trace, rising):
    return [at for (at, value), (_, before) in zip(trace[1:], trace) if value == rising and before != rising]


def find_subframe(changes):
    """The first sub-frame that memorizes in the low range: its start and its end, in us."""
    starts = sorted(t for bit in range(4) for t in edges(changes[f"SEL{bit}"], 1))
    cal_rises = edges(changes["CAL"], 1)
    for start, end in zip(starts, starts[1:]):
        if start in cal_rises and not level_at(changes["RANGE_OUT"], start):
            return start, end
    raise VcdError("no low-range skimming sub-frame followed by another sub-frame")


def draw(axis, changes, start, left, right, labels):
    pitch = 1.6
    for row, name in enumerate(LINES):
        base = (len(LINES) - 1 - row) * pitch
        times, levels = [left], [level_at(changes[name], left)]
        for at, value in changes[name]:
            if left < at < right:
                times += [at, at]
                levels += [levels[-1], value]
        times.append(right)
        levels.append(levels[-1])
        x = [t - start for t in times]
        y = [base + value for value in levels]
        axis.fill_between(x, base, y, color="C0", alpha=0.25, lw=0)
        axis.plot(x, y, lw=0.9, color="C0")
    axis.set_xlim(left - start, right - start)
    axis.set_ylim(-0.3, len(LINES) * pitch)
    axis.set_yticks([(len(LINES) - 1 - row) * pitch + 0.5 for row in range(len(LINES))])
    axis.set_yticklabels(LINES if labels else [], fontsize=7)
    axis.xaxis.set_major_locator(MaxNLocator(4))
    axis.tick_params(axis="x", labelsize=7)
    axis.tick_params(axis="y", length=0)
    axis.grid(axis="x", lw=0.3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("vcd")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    try:
        changes = read_vcd(args.vcd)
        start, end = find_subframe(changes)
    except VcdError as error:
        print(f"plot_timing: {error}", file=sys.stderr)
        return 1

    skim_on = edges(changes["SKIM"], 1)
    steer_on = edges(changes["STEER"], 1)
    steer_off = edges(changes["STEER"], 0)
    closes = [next(t for t in edges_list if start < t < end) for edges_list in (skim_on, steer_on, steer_off)]

    figure = plt.figure(figsize=(11, 7.2))
    grid = figure.add_gridspec(2, 4, height_ratios=[1.0, 1.0], hspace=0.35, wspace=0.12)
    whole = figure.add_subplot(grid[0, :])
    draw(whole, changes, start, start - 2.0, end + 2.0, True)
    whole.set_title("Low-range skimming sub-frame, us from the rise of SEL (Icarus, sequencer RTL)", fontsize=9)

    zooms = (
        ("skim starts", closes[0] - 0.8, closes[0] + 0.6),
        ("integration starts", closes[1] - 0.5, closes[1] + 0.5),
        ("integration ends", closes[2] - 0.3, closes[2] + 2.4),
        ("next sub-frame", end - 0.8, end + 0.4),
    )
    for column, (title, left, right) in enumerate(zooms):
        axis = figure.add_subplot(grid[1, column])
        draw(axis, changes, start, left, right, column == 0)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("us", fontsize=7)

    figure.savefig(args.png, dpi=90, bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main())
