import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import loop, vco_post  # noqa: E402
from .waves import MeasureError, read_table  # noqa: E402

SETTLE_NAMES = ["time", "v(ref)", "v(fb)", "v(vctrl)"]


def tuning(folder, vdd, out, corner):
    """Frequency against vctrl for every band, from a vco bench run folder."""
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    for band in vco_post.BANDS:
        paths = [Path(folder) / f"freq{band}_{point}.txt" for point in vco_post.VCTRL_POINTS]
        volts = [vco_post.run_vctrl(path) for path in paths]
        hertz = [vco_post.band_run(path)[0] for path in paths]
        axes.plot(volts, np.array(hertz) / 1e6, marker=".", linewidth=1, label=f"{band}" if band % 5 == 0 else None)
    axes.axhspan(402.15, 404.85, color="0.85", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves, 16 bands (vco bench, schematic, {corner})", fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def settle_label(transistors, corner):
    blocks = {"pfd": "PFD", "cp": "pump", "lpf": "filter"}
    chosen = [blocks[name] for name in ("pfd", "cp", "lpf") if name in transistors]
    front = ("transistor " + ", ".join(chosen)) if chosen else "behavioural PFD, pump and filter"
    return f"{corner}\n({front}, Verilog-A oscillator, d_cosim divider)"


def lock(folder, vdd, out, corner):
    """vctrl, the phase-step response and the unstepped phase error of a loop bench's settling run."""
    settle = Path(folder) / "settle"
    try:
        run = json.loads((settle / "settle.json").read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{settle / 'settle.json'}: {error}") from None
    base = read_table(settle / "settle_base.txt", SETTLE_NAMES)
    stepped = read_table(settle / "settle_step.txt", SETTLE_NAMES)
    times, response, base_error = loop.settle_response(base, stepped, vdd, run["step_at"], run["step"],
                                                       run["bound"])
    window = loop.SETTLE_WINDOW
    mean = np.convolve(response, np.ones(window) / window, mode="valid")
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(5.5, 6.5), dpi=90, sharex=True)
    upper.plot(base["time"] * 1e6, base["v(vctrl)"], linewidth=0.6, label="no step")
    upper.plot(stepped["time"] * 1e6, stepped["v(vctrl)"], linewidth=0.6,
               label=f"{run['step'] * 1e9:g} ns step")
    upper.set_ylabel("vctrl (V)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    middle.plot(times * 1e6, response, ".", markersize=1.5, label="each reference cycle")
    middle.plot(times[window - 1:] * 1e6, mean, linewidth=1.2, label=f"{window}-cycle mean")
    middle.axhspan(-0.05, 0.05, color="0.85", zorder=0)
    middle.axvline(run["step_at"] * 1e6, color="0.5", linewidth=0.6)
    middle.set_ylabel("phase error / step")
    middle.legend(fontsize=7)
    middle.grid(alpha=0.3)
    lower.plot(times * 1e6, base_error * 1e9, ".", markersize=1.5, label="no step")
    for sign in (-1, 1):
        lower.axhline(sign * run["bound"] * 1e9, color="0.5", linewidth=0.6)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("div - ref (ns)")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    upper.set_title(f"Phase-step settling run, {settle_label(run['transistors'], corner)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench run folders")
    parser.add_argument("--vco", help="vco bench run folder")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.vco:
            tuning(args.vco, args.vdd, out / "tuning.png", args.corner)
        if args.loop:
            lock(args.loop, args.vdd, out / "lock.png", args.corner)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
