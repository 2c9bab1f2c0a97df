"""Long records on the real-number model: the full linearity sweep and a 16-frame sequence."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/lewskim_cell.sv", ROOT / "rtl/sequencer.sv"]

# highest background of each range, the step and the steps up to full well (0.6 V)
SWEEPS = {"low": (0, 100e-9, 1e-9, 45), "high": (1, 1e-6, 10e-9, 45)}


def simulate(bench: str, work: Path, args: list[str]) -> str:
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{bench}.vvp"
    sources = [str(s) for s in SOURCES] + [str(ROOT / f"tb/{bench}.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)] + args, capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        sys.exit(f"vvp {bench}: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def line_fit(x, y):
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sum((a - mx) ** 2 for a in x)
    return slope, my - slope * mx


def linearity(params: Path, work: Path, plot: Path | None) -> None:
    curves = {}
    for name, (rng, background, step, steps) in SWEEPS.items():
        text = simulate("model_linearity", work / name, [
            f"+model_params={params}", f"+background={background:.6e}", f"+step={step:.6e}",
            f"+steps={steps}", f"+range={rng}"])
        points = [(float(m.group(1)), float(m.group(2)))
                  for m in re.finditer(r"^step \d+ signal (\S+) out (\S+)$", text, re.MULTILINE)]
        if len(points) != steps:
            sys.exit(f"model_linearity {name}: {len(points)} of {steps} samples")
        signal, out = zip(*points)
        slope, offset = line_fit(signal, out)
        residual = [o - (slope * s + offset) for s, o in points]
        span = abs(out[-1] - out[0])
        inl = 100 * max(abs(r) for r in residual) / span
        (work / f"linearity_{name}.txt").write_text(
            "".join(f"{s:.6e} {o:.9f} {r:.9f}\n" for (s, o), r in zip(points, residual)))
        print(f"{name} range: background {background * 1e9:.0f} nA, {steps} steps of {step * 1e9:.0f} nA, "
              f"swing {span:.4f} V, gain {slope * 1e-6:.4f} mV/nA, inl {inl:.4f} % "
              f"({1e3 * max(abs(r) for r in residual):.3f} mV)")
        curves[name] = (signal, out, residual)
    if plot:
        draw(curves, plot)


def draw(curves, plot: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 4.6), sharex="col", gridspec_kw={"height_ratios": [2, 1]})
    for column, (name, (signal, out, residual)) in enumerate(curves.items()):
        unit = 1e9
        axes[0][column].plot([s * unit for s in signal], out, ".-", ms=3, lw=0.8)
        axes[0][column].set_title(f"{name} range")
        axes[0][column].set_ylabel("OUT (V)")
        axes[0][column].grid(alpha=0.3)
        axes[1][column].plot([s * unit for s in signal], [r * 1e3 for r in residual], ".-", ms=3, lw=0.8)
        axes[1][column].set_ylabel("residual (mV)")
        axes[1][column].set_xlabel("signal (nA)")
        axes[1][column].grid(alpha=0.3)
    fig.suptitle("real-number model at tt, highest background of each range", fontsize=10)
    fig.tight_layout()
    fig.savefig(plot, dpi=90)


def frames(params: Path, work: Path) -> None:
    text = simulate("model_frames", work / "frames", [
        f"+model_params={params}", "+low=50e-9", "+high=100e-9", "+signal=22e-9", "+frames=16", "+range=0"])
    rows = [(int(m.group(1)), int(m.group(2)), float(m.group(3)), float(m.group(4))) for m in re.finditer(
        r"^frame (\d+) detector (\d+) background (\S+) out (\S+)$", text, re.MULTILINE)]
    if len(rows) != 64:
        sys.exit(f"model_frames: {len(rows)} of 64 samples")
    (work / "frames16.txt").write_text("".join(f"{n} {k} {b:.6e} {o:.9f}\n" for n, k, b, o in rows))
    out = [o for *_, o in rows]
    steps = [abs(rows[i][3] - rows[i - 4][3]) for i in range(4, len(rows))]
    print(f"16 frames, low range, 22 nA on every detector, backgrounds 50 to 100 nA changed every frame: "
          f"OUT {min(out):.4f} to {max(out):.4f} V, spread {1e3 * (max(out) - min(out)):.3f} mV, "
          f"largest frame-to-frame change {1e3 * max(steps):.3f} mV")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["linearity", "frames"])
    parser.add_argument("--params", type=Path, default=ROOT / "model/params_tt.txt")
    parser.add_argument("--work", type=Path, default=ROOT / "build/model")
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args()
    if args.record == "linearity":
        linearity(args.params.resolve(), args.work, args.plot)
    else:
        frames(args.params.resolve(), args.work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
