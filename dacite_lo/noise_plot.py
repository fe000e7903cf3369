import argparse
import json
from pathlib import Path

import numpy as np

from dacite_lo.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("oscillator", "bias", "pump", "r1", "modulator", "reference")
LABELS = {"oscillator": "oscillator", "bias": "bias cell", "pump": "charge pump",
          "r1": "R1 and filter", "modulator": "modulator", "reference": "reference"}


def read_budget(folder):
    path = Path(folder) / "noise_budget.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        offsets = np.array(record["offsets_hz"], dtype=float)
        sources = {name: np.array(record["sources_dbc_hz"][name], dtype=float) for name in SOURCES}
        total = np.array(record["total_dbc_hz"], dtype=float)
        for key in ("pn_1mhz_dbc_hz", "jitter_ps", "reference_floor_dbc_hz", "reference_in_band_dbc_hz",
                    "f_ref_hz"):
            record[key] = float(record[key])
        for key in ("corner", "channel", "params_path", "left_out"):
            record[key] = str(record[key])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: unreadable budget ({error})") from None
    if any(values.shape != offsets.shape or not np.all(np.isfinite(values))
           for values in [total, *sources.values()]):
        raise MeasureError(f"{path}: a source is not finite or not on the offset grid")
    return record, offsets, sources, total


def plot(folder, output, label=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    record, offsets, sources, total = read_budget(folder)
    run = Path(folder).resolve()
    named = label
    if run.is_relative_to(ROOT):
        run = run.relative_to(ROOT)
    params = Path(record["params_path"]).resolve()
    origin = ""
    if params.is_file():
        comments = [line.lstrip("# ").strip() for line in params.read_text().splitlines()
                    if line.startswith("#")]
        origin = f" ({comments[0]})" if comments else ""
    if params.is_relative_to(ROOT):
        params = params.relative_to(ROOT)
    figure, axes = pyplot.subplots(figsize=(8, 5.6))
    for name in SOURCES:
        axes.semilogx(offsets, sources[name], label=LABELS[name], linewidth=1.2)
    axes.semilogx(offsets, total, color="black", linewidth=2.2, label="sum")
    axes.axhline(-108, color="grey", linestyle=":", linewidth=1)
    axes.text(1.5e6, -106.5, "limit at 1 MHz, slow corner", fontsize=7, color="grey")
    floor = (f"reference floor {record['reference_floor_dbc_hz']:.0f} dBc/Hz at "
             f"{record['f_ref_hz'] / 1e6:g} MHz, times N squared")
    axes.axhline(record["reference_in_band_dbc_hz"], color="grey", linestyle="--", linewidth=0.8,
                 label=floor)
    axes.plot([1e6], [record["pn_1mhz_dbc_hz"]], "ko")
    axes.annotate(f"{record['pn_1mhz_dbc_hz']:.1f} dBc/Hz at 1 MHz", (1e6, record["pn_1mhz_dbc_hz"]),
                  xytext=(-150, -30), textcoords="offset points",
                  bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "grey"},
                  arrowprops={"arrowstyle": "-", "color": "grey"})
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(max(-180, np.floor(total.min() / 10) * 10 - 40), np.ceil(total.max() / 10) * 10 + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"dacite-lo closed-loop phase noise, {record['corner']} corner, channel "
                   f"{record['channel']}, estimate", fontsize=11)
    left_out = record["left_out"][:1].upper() + record["left_out"][1:]
    note = (f"Estimate from the schematic: impulse sensitivity from charge kicks in one transient "
            f"(its DC term from a constant current),\ndevice noise from .noise at the cycle's bias points, "
            f"the loop's linear transfer functions and the bit-true lo_dsm sequence.\nReference floor assumed "
            f"{record['reference_floor_dbc_hz']:.0f} dBc/Hz. Jitter 10 kHz to 10 MHz "
            f"{record['jitter_ps']:.2f} ps rms.\n{left_out}.\n"
            + (f"Run: {named}." if named else f"Run {run}, parameters {params}{origin}."))
    figure.text(0.01, 0.01, note, fontsize=7.5, va="bottom")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left", ncol=2)
    figure.subplots_adjust(bottom=0.3)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot a noise budget run.")
    parser.add_argument("run", help="folder holding noise_budget.json")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "phase_noise.png"))
    parser.add_argument("--label", help="the run's name for the note, in place of its folder")
    arguments = parser.parse_args()
    plot(arguments.run, arguments.out, arguments.label)


if __name__ == "__main__":
    main()
