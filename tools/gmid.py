#!/usr/bin/env python3
"""gm/ID and delay tables for the Lewskim cell, from ngspice sweeps of the SKY130 devices.

For each device type, corner and channel length, one DC sweep of |VGS| at |VDS| = 0.9 V
(body on source, W = 10 um) gives, per bias point:

    ID      = -I(Vd) for an NFET, +I(Vd) for a PFET   (drain current, positive)
    gm      = dID/dVGS                                (numerical, from the ID sweep)
    gm/ID, ID/W, gm/gds, fT = gm / (2 pi Cgg), VT     (gds, Cgg and VT from the model)

The kit's longest model bin ends at L = 20.2 um, so a longer length is swept as equal
devices in series (24 um as two of 12 um), the way the cells draw it. Its gds is then
the numerical dID/dVDS over VDS +- 10 mV, Cgg the sum over the stack and VT that of the
device at the source.

Usage:
    gmid.py build [--out build/gmid] [--devices ...] [--corners ...] [--jobs N]
    gmid.py lookup DEVICE --l L --gmid G [--corner tt] [--tables build/gmid]

A look-up takes a length of the table exactly and a gm/ID inside its range, and is an
error otherwise. The tables (CSV, one file a device and corner) go to build/ and are not
committed.
"""
from __future__ import annotations

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# the specification's corners (signoff/lewskim.limits.toml), kit section and temperature
CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ff_hot": ("ff", 85.0),
    "sf_hot": ("sf", 85.0),
    "fs_cold": ("fs", -40.0),
}

# every length that cells/*.spice uses (tests/test_gmid.py checks it) and a ladder to 24 um.
# pfet_01v8_lvt has no model below L = 0.35 um.
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0, 2.0, 2.1, 4.0, 4.2, 5.0, 5.25, 5.6, 6.0, 6.3, 7.0, 8.0, 9.0,
                        10.0, 11.0, 12.0, 15.0, 16.0, 17.6, 18.48, 20.0, 24.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.35, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 12.0, 16.0, 20.0, 24.0]),
    "pfet_01v8": ("p", [0.15, 0.3, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0, 12.0, 16.0, 20.0, 24.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 12.0, 15.0, 16.0, 20.0, 24.0]),
    "pfet_01v8_hvt": ("p", [0.15, 0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 16.0, 20.0, 24.0]),
}

# the kit's longest bin ends at 20.2 um, so longer devices are stacks
SEGMENT_MAX_UM = 20.0
W_UM = 10.0
VDS = 0.9
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS_STEP = 0.01
COLUMNS = ["l_um", "vgs", "id", "gm", "gm_id", "id_w", "gds", "gm_gds", "cgg", "ft", "vth"]


class WaveformError(ValueError):
    """A sweep file that is missing, empty, short or not numbers."""


class OutsideTable(ValueError):
    """A look-up at a length or a gm/ID that the table does not hold."""


def segments(l_um: float) -> tuple[int, float]:
    """Series devices and the length of each for a channel length of l_um."""
    if not l_um > 0:
        raise ValueError(f"length {l_um} um is not positive")
    count = max(1, math.ceil(l_um / SEGMENT_MAX_UM - 1e-9))
    return count, l_um / count


def drain_current(i_vd: np.ndarray, polarity: str) -> np.ndarray:
    """Positive drain current from the drain source's branch current.

    ngspice's I(Vd) is the current into the source's + terminal from the circuit: an NFET
    pulls current out of its drain supply (I(Vd) < 0), a PFET pushes it in (I(Vd) > 0).
    """
    if polarity == "n":
        return -np.asarray(i_vd, dtype=float)
    if polarity == "p":
        return np.asarray(i_vd, dtype=float)
    raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")


def gm_over_id(vgs: np.ndarray, i_d: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """gm = dID/dVGS and gm/ID from a sweep of the positive drain current against |VGS|."""
    vgs = np.asarray(vgs, dtype=float)
    i_d = np.asarray(i_d, dtype=float)
    if vgs.shape != i_d.shape or vgs.size < 3:
        raise WaveformError("a sweep needs at least three points of VGS and ID of equal length")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(i_d))):
        raise WaveformError("the sweep holds values that are not finite")
    if np.any(np.diff(vgs) <= 0):
        raise WaveformError("VGS must rise through the sweep")
    gm = np.gradient(i_d, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(i_d > 0, gm / i_d, np.nan)
    return gm, ratio


def read_sweep(path: Path, count: int) -> np.ndarray:
    """Read an ngspice 'wrdata' file (wr_singlescale, wr_vecnames): the sweep and `count` vectors."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no sweep file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise WaveformError(f"{path} holds too few rows")
    header, rows = lines[0], lines[1:]
    if len(header) != count + 1:
        raise WaveformError(f"{path}: {len(header)} columns named, {count + 1} expected")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise WaveformError(f"{path}: a value is not a number ({error})") from None
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise WaveformError(f"{path}: rows of unequal length")
    return data


def table_rows(l_um, vgs, i_vd, polarity, gds, cgg, vth, w_um=W_UM):
    """The table's rows for one length, from the raw sweep (branch current as ngspice gives it)."""
    i_d = drain_current(i_vd, polarity)
    gm, ratio = gm_over_id(vgs, i_d)
    rows = []
    for k in range(len(vgs)):
        if not i_d[k] > 0:
            continue
        gm_gds = gm[k] / gds[k] if gds[k] > 0 else float("nan")
        ft = gm[k] / (2 * math.pi * cgg[k]) if cgg[k] > 0 else float("nan")
        rows.append([l_um, vgs[k], i_d[k], gm[k], ratio[k], i_d[k] / w_um, gds[k], gm_gds, cgg[k], ft, abs(vth[k])])
    return rows


def length_block(k: int, l_um: float, model: str, sign: int) -> tuple[list[str], list[str]]:
    """Instances, drain sources and saved vectors of one length, on the shared gate g.

    A single device saves I(Vd), gds, Cgg and VT. A stack saves I(Vd), I(Vd) at VDS +- VDS_STEP
    (twin stacks), then Cgg of each device and VT of the device at the source.
    """
    count, part = segments(l_um)

    def probe(instance, quantity):
        return f"@m.{instance}.m{model}[{quantity}]"

    if count == 1:
        lines = [f"XM{k} d{k} g 0 0 {model} W={W_UM} L={l_um:g} nf=1", f"Vd{k} d{k} 0 {sign * VDS}"]
        return lines, [f"i(vd{k})"] + [probe(f"xm{k}", q) for q in ("gds", "cgg", "vth")]
    lines = []
    for tag, vds in (("", VDS), ("p", VDS + VDS_STEP), ("m", VDS - VDS_STEP)):
        nodes = ["0"] + [f"n{k}{tag}_{j}" for j in range(1, count)] + [f"d{k}{tag}"]
        for j in range(count):
            lines.append(f"XM{k}{tag}s{j} {nodes[j + 1]} g {nodes[j]} 0 {model} W={W_UM} L={part:g} nf=1")
        lines.append(f"Vd{k}{tag} d{k}{tag} 0 {sign * vds:g}")
    saves = [f"i(vd{k})", f"i(vd{k}p)", f"i(vd{k}m)"]
    saves += [probe(f"xm{k}s{j}", "cgg") for j in range(count)]
    saves.append(probe(f"xm{k}s0", "vth"))
    return lines, saves


def deck(device: str, corner: str, lengths: list[float], pdk_root: str) -> tuple[str, list[list[str]]]:
    """One sweep deck, every length on its own drain source and all on one gate, and its saved vectors by length."""
    polarity, _ = DEVICES[device]
    section, temp = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    lines = [
        f"gm/ID sweep of {device} at {corner}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".temp {temp}",
        "Vg g 0 0",
    ]
    saves = []
    for k, l_um in enumerate(lengths):
        block, names = length_block(k, l_um, model, sign)
        lines += block
        saves.append(names)
    flat = [name for names in saves for name in names]
    lines += [
        ".control",
        "save " + " ".join(flat),
        f"dc Vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.dat " + " ".join(flat),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def run_sweep(device: str, corner: str, out: Path, pdk_root: str) -> Path:
    polarity, lengths = DEVICES[device]
    work = out / "sweeps" / f"{device}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text, saves = deck(device, corner, lengths, pdk_root)
    (work / "sweep.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    (work / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {device} at {corner}: see {work / 'sweep.log'}")
    data = read_sweep(work / "sweep.dat", sum(len(names) for names in saves))
    vgs = np.abs(data[:, 0])
    rows = []
    column = 1
    for l_um, names in zip(lengths, saves):
        block = data[:, column:column + len(names)].T
        column += len(names)
        if len(names) == 4:
            i_vd, gds, cgg, vth = block
        else:
            i_vd = block[0]
            gds = (drain_current(block[1], polarity) - drain_current(block[2], polarity)) / (2 * VDS_STEP)
            cgg = block[3:-1].sum(axis=0)
            vth = block[-1]
        rows += table_rows(l_um, vgs, i_vd, polarity, gds, cgg, vth)
    table = out / f"{device}_{corner}.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return table


def load(tables: Path, device: str, corner: str) -> np.ndarray:
    path = Path(tables) / f"{device}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}: run 'python3 tools/gmid.py build' first")
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(table: np.ndarray, l_um: float, gmid: float) -> dict:
    """The bias point at length l_um, a length of the table, where gm/ID equals gmid, above the weak-inversion peak."""
    lengths = np.unique(table["l_um"])
    match = lengths[np.isclose(lengths, l_um, rtol=1e-6, atol=0.0)]
    if match.size != 1:
        listed = ", ".join(f"{x:g}" for x in lengths)
        raise OutsideTable(f"L = {l_um:g} um is not a length of the table ({listed} um): add it to DEVICES and rebuild")
    part = table[table["l_um"] == match[0]]
    part = part[np.argsort(part["vgs"])]
    peak = int(np.nanargmax(part["gm_id"]))
    falling = part[peak:]
    g = falling["gm_id"]
    if not g[-1] <= gmid <= g[0]:
        raise OutsideTable(f"gm/ID {gmid} is outside {g[-1]:.2f} to {g[0]:.2f} at L = {match[0]:g} um")
    # gm/ID falls with VGS past the peak, so interpolate on the reversed arrays
    point = {"l_um": float(match[0]), "gm_id": gmid}
    for name in ["vgs", "id_w", "gm_gds", "ft", "vth", "cgg"]:
        point[name] = float(np.interp(gmid, g[::-1], falling[name][::-1]))
    point["cgg_per_um"] = point.pop("cgg") / W_UM
    return point


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    build = sub.add_parser("build", help="sweep the devices and write the tables")
    build.add_argument("--out", default="build/gmid")
    build.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    build.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    build.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    look = sub.add_parser("lookup", help="bias point of a device at a gm/ID and length")
    look.add_argument("device", choices=list(DEVICES))
    look.add_argument("--l", type=float, required=True, help="channel length, um")
    look.add_argument("--gmid", type=float, required=True, help="gm/ID, 1/V")
    look.add_argument("--corner", default="tt", choices=list(CORNERS))
    look.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)

    if args.command == "build":
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not Path(pdk_root, "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
            print("gmid: PDK_ROOT does not hold sky130A's combined model library", file=sys.stderr)
            return 2
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        jobs = [(d, c) for d in args.devices for c in args.corners]
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            tables = list(pool.map(lambda job: run_sweep(job[0], job[1], out, pdk_root), jobs))
        for table in tables:
            print(table)
        return 0

    try:
        point = lookup(load(Path(args.tables), args.device, args.corner), args.l, args.gmid)
    except (OutsideTable, FileNotFoundError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"{args.device} at {args.corner}, L = {point['l_um']} um, gm/ID = {point['gm_id']:.2f} /V:")
    print(f"  VGS = {point['vgs']:.3f} V, ID/W = {point['id_w'] * 1e9:.3f} nA/um, gm/gds = {point['gm_gds']:.1f}, "
          f"fT = {point['ft'] / 1e6:.3g} MHz, VT = {point['vth']:.3f} V, Cgg/W = {point['cgg_per_um'] * 1e15:.2f} fF/um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
