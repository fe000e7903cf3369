import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import loop, vco_post  # noqa: E402
from .waves import MeasureError, read_table  # noqa: E402

SETTLE_NAMES = ["time", "v(ref)", "v(fb)", "v(vctrl)"]


def tuning(folder, vdd, out, source):
    """Frequency against vctrl for every band, from a vco bench run folder."""
    volts = [0.45, 0.47 * vdd, 1.25]
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    for band in vco_post.BANDS:
        hertz = [vco_post.frequency_run(Path(folder) / f"freq{band}_{point}.txt")[0]
                 for point in vco_post.VCTRL_POINTS]
        axes.plot(volts, np.array(hertz) / 1e6, marker=".", linewidth=1, label=f"{band}" if band % 5 == 0 else None)
    axes.axhspan(402.15, 404.85, color="0.85", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves, 16 bands ({source})", fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, vdd, out, source):
    """vctrl and the phase-step response of the settling run, from a loop bench run folder."""
    settle = Path(folder) / "settle"
    base = read_table(settle / "settle_base.txt", SETTLE_NAMES)
    stepped = read_table(settle / "settle_step.txt", SETTLE_NAMES)
    times, response, _ = loop.settle_response(base, stepped, vdd)
    window = 16
    mean = np.convolve(response, np.ones(window) / window, mode="valid")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5), dpi=90, sharex=True)
    upper.plot(base["time"] * 1e6, base["v(vctrl)"], linewidth=0.6, label="no step")
    upper.plot(stepped["time"] * 1e6, stepped["v(vctrl)"], linewidth=0.6, label="3 ns step")
    upper.set_ylabel("vctrl (V)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.plot(times * 1e6, response, ".", markersize=1.5, label="each reference cycle")
    lower.plot(times[window - 1:] * 1e6, mean, linewidth=1.2, label="16-cycle mean")
    lower.axhspan(-0.05, 0.05, color="0.85", zorder=0)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("phase error / step")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    upper.set_title(f"Phase-step settling run ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench run folders")
    parser.add_argument("--vco", help="vco bench run folder")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--source", default="schematic, tt")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.vco:
            tuning(args.vco, args.vdd, out / "tuning.png", args.source)
        if args.loop:
            lock(args.loop, args.vdd, out / "lock.png", args.source)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
