import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


def figures(text: str) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure line: {line.strip()}")
    return found


def run_deck(deck: Path, folder: Path, header: str, netlist: str) -> tuple[dict[str, float], str]:
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = os.environ | {"ROOT": str(ROOT)}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{deck.name}: ngspice failed, see {folder / 'run.log'}")
    if "failed" in log and re.search(r"meas.*failed|failed.*meas", log, re.IGNORECASE):
        raise BenchError(f"{deck.name}: a measure failed, see {folder / 'run.log'}")
    return figures(log), log


def line_fit(x: list[float], y: list[float]) -> tuple[float, float]:
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    sxy = sum((a - mx) * (b - my) for a, b in zip(x, y))
    slope = sxy / sxx
    return slope, my - slope * mx


def skimmer_params(f: dict[str, float]) -> dict[str, float]:
    # sub-frames 1, 2: low range at 100 and 50 nA; 3, 4: high range at 1 and 0.5 uA
    p = {}
    for suffix, (a, b) in {"lo": (1, 2), "hi": (3, 4)}.items():
        p[f"current_a_{suffix}"] = f[f"fit_current_{a}"]
        p[f"current_b_{suffix}"] = f[f"fit_current_{b}"]
        for term in ("mirror", "switch", "droop"):
            p[f"{term}_a_{suffix}"] = f[f"fit_{term}_{a}"]
            p[f"{term}_b_{suffix}"] = f[f"fit_{term}_{b}"]
    return p


def chain_params(f: dict[str, float], tint: float) -> dict[str, float]:
    p = {"vrst": f["fit_vrst"]}
    ints, holds, outs = [], [], []
    for suffix, key in (("lo", "0"), ("hi", "1")):
        half = f[f"fit_half_{key}"]
        signal = [0.0, half, 2 * half]
        swing = [f[f"fit_int_{key}{n}"] - p["vrst"] for n in range(3)]
        slope, intercept = line_fit(signal, swing)
        cint = f[f"fit_cint_{key}"]
        p[f"cint_{suffix}"] = cint
        p[f"eta_{suffix}"] = -slope * cint / tint
        p[f"pedestal_{suffix}"] = intercept
        ints += [f[f"fit_int_{key}{n}"] for n in range(3)]
        holds += [f[f"fit_hold_{key}{n}"] for n in range(3)]
        outs += [f[f"fit_out_{key}{n}"] for n in range(3)]
    p["sh_gain"], p["sh_offset"] = line_fit(ints, holds)
    p["sf_gain"], p["sf_offset"] = line_fit(holds, outs)
    return p


def tint_of() -> float:
    text = (ROOT / "benches/lib/timing.spice").read_text()
    match = re.search(r"^\.param tint = (\d+(?:\.\d+)?)u", text, re.MULTILINE)
    if not match:
        raise BenchError("timing.spice: no tint")
    return float(match.group(1)) * 1e-6


def main() -> int:
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/model"))
    if not header or not netlist:
        print("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2

    try:
        skimmer, _ = run_deck(ROOT / "benches/model/skimmer.sp", work / "skimmer", header, netlist)
        chain, _ = run_deck(ROOT / "benches/model/chain.sp", work / "chain", header, netlist)
        noise_dir = work / "noise"
        run_deck(ROOT / "benches/noise.sp", noise_dir, header, netlist)
        terms = subprocess.run(
            [sys.executable, str(ROOT / "tools/noise_terms.py"), "--spectra", "noise_int.raw",
             "--params", "noise_params.txt", "--dir", str(noise_dir)],
            cwd=noise_dir, capture_output=True, text=True)
        if terms.returncode != 0:
            raise BenchError(f"noise_terms: {terms.stderr.strip()}")
        noise = figures(terms.stdout)
        point, _ = run_deck(ROOT / "benches/model/point.sp", work / "point", header, netlist)

        params = skimmer_params(skimmer) | chain_params(chain, tint_of())
        ical = (skimmer["fit_ical_v_1"], skimmer["fit_ical_v_3"])
        # the noise bench's root-sum-square terms; its block terms make up input_path
        noise_terms = {k: noise[f"{k}_mv"] for k in ("input_path", "memorized", "reset_ktc", "hold_ktc", "follower")}
        for name, value in params.items():
            if not math.isfinite(value):
                raise BenchError(f"fitted {name} is {value}")
        with open(work / "model_params.txt", "w") as out:
            for name, value in params.items():
                out.write(f"{name} {value:.9e}\n")
            for value in noise_terms.values():
                out.write(f"noise {value * 1e-3:.9e}\n")

        image = work / "model_point.vvp"
        compile_ = subprocess.run(
            ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image), str(ROOT / "model/lewskim_cell.sv"),
             str(ROOT / "rtl/sequencer.sv"), str(ROOT / "tb/model_point.sv")],
            capture_output=True, text=True)
        if compile_.returncode != 0:
            raise BenchError(f"iverilog: {compile_.stderr.strip()}")
        sim = subprocess.run(
            ["vvp", "-n", str(image), f"+model_params={work / 'model_params.txt'}",
             f"+background={point['point_bg']:.6e}", f"+signal={point['point_sig']:.6e}"],
            capture_output=True, text=True)
        (work / "model_point.log").write_text(sim.stdout + sim.stderr)
        model = figures(sim.stdout)
        if sim.returncode != 0 or "model_int_v" not in model:
            raise BenchError(f"vvp: no model_int_v, see {work / 'model_point.log'}")
    except (BenchError, KeyError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_error_mv = {1e3 * (model['model_int_v'] - point['point_int']):.4f}")
    print(f"model_out_error_mv = {1e3 * (model['model_out_v'] - point['point_out']):.4f}")
    print(f"skim_error_pct = {model['model_skim_error_pct']:.4f}")
    print(f"model_noise_mv = {model['model_noise_mv']:.4f}")
    print(f"transistor_int_v = {point['point_int']:.6f}")
    print(f"model_int_v = {model['model_int_v']:.6f}")
    for name in ("mirror_a_lo", "mirror_a_hi", "switch_a_lo", "switch_a_hi"):
        print(f"{name}_pct = {100 * params[name]:.4f}")
    for name in ("eta_lo", "eta_hi"):
        print(f"{name}_pct = {100 * params[name]:.4f}")
    print(f"cint_lo_pf = {1e12 * params['cint_lo']:.4f}")
    print(f"cint_hi_pf = {1e12 * params['cint_hi']:.4f}")
    print(f"pedestal_lo_mv = {1e3 * params['pedestal_lo']:.4f}")
    print(f"pedestal_hi_mv = {1e3 * params['pedestal_hi']:.4f}")
    print(f"sh_gain = {params['sh_gain']:.5f}")
    print(f"sf_gain = {params['sf_gain']:.5f}")
    # the calibration source's compliance, at 1 and 10 uA into ICAL
    print(f"ical_lo_v = {ical[0]:.4f}")
    print(f"ical_hi_v = {ical[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
