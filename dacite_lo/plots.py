import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import fsk, loop, model, noise_plot, vco_post  # noqa: E402
from .waves import MeasureError, read_table  # noqa: E402

SETTLE_NAMES = ["time", "v(ref)", "v(fb)", "v(vctrl)"]
CHANNELS_MHZ = (402.15, 404.85)
TUNING_CORNERS = ("tt", "slow", "fast")
STATES_HEADER = ["time", "state", "band", "code", "locked"]
TX_HEADER = ["time_us", "shaped", "offset", "ideal_khz", "received_khz", "received_nopre_khz"]
TX_WINDOW_BITS = 40
DPI = 90


def tuning_curves(folder):
    """Band to (vctrl points, frequencies in Hz) from a vco bench run folder."""
    curves = {}
    for band in vco_post.BANDS:
        paths = [Path(folder) / f"freq{band}_{point}.txt" for point in vco_post.VCTRL_POINTS]
        volts = [vco_post.run_vctrl(path) for path in paths]
        hertz = [vco_post.band_run(path)[0] for path in paths]
        curves[band] = (np.array(volts), np.array(hertz))
    return curves


def tuning(folders, out, label=None):
    """Frequency against vctrl for every band, one panel for each vco run folder (corner to folder)."""
    curves = {corner: tuning_curves(folder) for corner, folder in folders.items()}
    width = 3.2 * len(curves) + 1.2
    figure, panels = plt.subplots(1, len(curves), figsize=(width, 4.4), dpi=DPI, sharey=True, squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.95, len(vco_post.BANDS)))
    for axes, (corner, bands) in zip(panels[0], curves.items()):
        for band, (volts, hertz) in bands.items():
            axes.plot(volts, hertz / 1e6, marker=".", linewidth=1, color=colours[band],
                      label=f"{band}" if band % 5 == 0 else None)
        axes.axhspan(*CHANNELS_MHZ, color="0.8", zorder=0)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vctrl (V)")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("frequency (MHz)")
    figure.legend(*panels[0][0].get_legend_handles_labels(), title="band", fontsize=7, title_fontsize=7,
                  loc="center right")
    source = f", {label}" if label else ""
    figure.suptitle("Tuning curves of the 16 bands at the vwin thresholds and vmid\n"
                    f"(vco bench, schematic{source}), shaded: channels 0 to 9", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1 - 0.8 / width, 1))
    figure.savefig(out)
    plt.close(figure)


def settle_label(transistors, corner):
    blocks = {"pfd": "PFD", "cp": "pump", "lpf": "filter"}
    chosen = [blocks[name] for name in ("pfd", "cp", "lpf") if name in transistors]
    front = ("transistor " + ", ".join(chosen)) if chosen else "behavioural PFD, pump and filter"
    return f"{corner}\n({front}, Verilog-A oscillator, d_cosim divider)"


def lock(folder, vdd, out, corner, label=None):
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
    source = f"\n{label}" if label else ""
    upper.set_title(f"Phase-step settling run, {settle_label(run['transistors'], corner)}{source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# COLD START
def read_states(path):
    """The sequencer log of a model cold start, as rows of time (s), state, band, code and locked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != STATES_HEADER:
        raise MeasureError(f"{path}: no sequencer state header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != 5 or not re.fullmatch(r"[A-Z][A-Z0-9_]*", fields[1]):
                raise ValueError
            row = {"time": float(fields[0]), "state": fields[1], "band": int(fields[2]), "code": int(fields[3]),
                   "locked": int(fields[4])}
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable row {line!r}") from None
        if rows and row["time"] <= rows[-1]["time"]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def cold_starts(folder):
    """Every cold start of a model bench's run folders (spec/model), each corner in a folder of its own."""
    runs = []
    for log in sorted(Path(folder).glob("*/coldstart/cold_*.log")):
        phase = log.stem.removeprefix("cold_")
        try:
            phase_ns = float(phase)
            figures = model.parse_figures(log.read_text(), ["cold_start_us"])
        except (ValueError, MeasureError) as error:
            raise MeasureError(f"{log}: {error}") from None
        runs.append({"corner": log.parent.parent.name, "phase_ns": phase_ns,
                     "cold_start_us": figures["cold_start_us"], "trace": log.with_suffix(".txt"),
                     "states": log.parent / f"cold_{phase}_states.txt",
                     "params": log.parent.parent / model.PARAMS_NAME})
    if not runs:
        raise MeasureError(f"{folder}: no cold start logs under */coldstart")
    # Phases in numeric order, so a tie goes to the earliest phase as in the model bench's own pick.
    return sorted(runs, key=lambda run: (run["corner"], run["phase_ns"]))


def state_changes(rows, merge_s=2e-6):
    """(time, label) at each change of the sequencer's state. Changes closer than merge_s to the one
    before share its label."""
    marks = []
    for index, row in enumerate(rows):
        if index > 0 and row["state"] == rows[index - 1]["state"]:
            continue
        if marks and row["time"] - marks[-1][0] < merge_s:
            marks[-1] = (marks[-1][0], f"{marks[-1][1]}, {row['state']}")
        else:
            marks.append((row["time"], row["state"]))
    return marks


def state_at(rows, times):
    """The sequencer's state at each time, from its log."""
    starts = np.array([row["time"] for row in rows])
    index = np.searchsorted(starts, times, side="right") - 1
    return np.array([rows[max(position, 0)]["state"] for position in index])


def coldstart(folder, out, label=None):
    """Frequency, vctrl and phase error of the longest cold start in a model bench's run folders."""
    runs = cold_starts(folder)
    run = model.worst_cold_start(runs)
    table = model.read_trace(run["trace"])
    rows = read_states(run["states"])
    params = model.read_params(run["params"])
    settled_us = run["cold_start_us"]
    bound = 1 / model.F_REF / 2
    model.held_phase_error(table, settled_us * 1e-6, bound)
    enable = rows[0]["time"]
    times = (table["time"] - enable) * 1e6
    closed = np.isin(state_at(rows, table["time"]), ("CLOSE", "ACQUIRE", "LOCKED"))
    target = model.channel_hz(model.CHANNEL)

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.5, 7), dpi=DPI, sharex=True)
    upper.plot(times, table["freq"] / 1e6, linewidth=0.6)
    upper.axhline(target / 1e6, color="0.5", linewidth=0.6, linestyle="--")
    upper.text(times[-1], target / 1e6, f"channel {model.CHANNEL}, {target / 1e6:.2f} MHz ", fontsize=6,
               ha="right", va="bottom", color="0.3")
    upper.set_ylabel("oscillator (MHz)")
    middle.plot(times, table["vctrl"], linewidth=0.6)
    for level, side in (("vwin_low", "bottom"), ("vwin_high", "top")):
        middle.axhline(params[level], color="0.5", linewidth=0.6, linestyle="--")
        middle.text(times[-1], params[level], f"{level} ", fontsize=6, ha="right", va=side, color="0.3")
    middle.set_ylabel("vctrl (V)")
    error = (table["div_edge"] - table["ref_edge"]) * 1e9
    lower.plot(times[~closed], error[~closed], ".", markersize=1, color="0.7", label="loop open")
    lower.plot(times[closed], error[closed], ".", markersize=1, label="loop closed")
    for sign in (-1, 1):
        lower.axhline(sign * bound * 1e9, color="0.5", linewidth=0.6)
    lower.set_ylim(-1.2 * bound * 1e9, 1.2 * bound * 1e9)
    lower.set_ylabel("div - ref (ns)")
    lower.set_xlabel("time from enable (us)")
    lower.legend(fontsize=7, loc="lower right", markerscale=5)

    for at, name in state_changes(rows):
        at = (at - enable) * 1e6
        for axes in (upper, middle, lower):
            axes.axvline(at, color="0.6", linewidth=0.5, linestyle=":")
        upper.text(at, 1.02, name, rotation=90, fontsize=6, va="bottom", ha="center",
                   transform=upper.get_xaxis_transform())
    for axes in (upper, middle, lower):
        axes.axvline(settled_us, color="tab:red", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3)
    lower.text(settled_us, 0.04, f" within 10 kHz at {settled_us:.1f} us", fontsize=7, color="tab:red",
               transform=lower.get_xaxis_transform())
    last = rows[-1]
    source = f", {label}" if label else ""
    figure.suptitle(f"Cold start of the real-number model at {run['corner']}, reference phase "
                    f"{run['phase_ns']:g} ns, the longest of {len(runs)} runs\n"
                    f"ends {last['state']} on band {last['band']}, code {last['code']}{source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# TRANSMIT
def transmit_tables(folder):
    """Channel to the received-frequency table of each transmit run in a model bench's tx folder."""
    paths = sorted(Path(folder).glob("tx_*.txt"))
    if not paths:
        raise MeasureError(f"{folder}: no transmit tables")
    tables = {}
    for path in paths:
        channel = path.stem.split("_", 1)[1]
        if not channel.isdigit():
            raise MeasureError(f"{path}: not a channel's table")
        tables[int(channel)] = read_table(path, TX_HEADER)
    return tables


def transmit(folder, out, corner, label=None):
    """Received frequency of the channel that strays most from ideal GFSK, with and without the
    pre-emphasis, and lo_tx's values, over the first bits of the PN9."""
    tables = transmit_tables(folder)
    spread = {channel: float(np.sqrt(np.mean((table["received_khz"] - table["ideal_khz"]) ** 2)))
              for channel, table in tables.items()}
    channel, _ = fsk.worst(spread)
    table = tables[channel]
    shown = (table["time_us"] >= 0) & (table["time_us"] < TX_WINDOW_BITS * fsk.BIT_S * 1e6)
    if np.count_nonzero(shown) < TX_WINDOW_BITS * fsk.PHASES // 2:
        raise MeasureError(f"channel {channel}'s table does not reach {TX_WINDOW_BITS} bits into the pattern")
    times = table["time_us"][shown]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 5.5), dpi=DPI, sharex=True)
    upper.plot(times, table["ideal_khz"][shown], color="0.5", linewidth=1.5, label="ideal GFSK")
    upper.plot(times, table["received_khz"][shown], linewidth=0.8, label="with pre-emphasis")
    upper.plot(times, table["received_nopre_khz"][shown], linewidth=0.8, label="without pre-emphasis")
    upper.set_ylabel("received frequency (kHz)")
    upper.legend(fontsize=7, loc="lower right")
    lower.step(times, table["shaped"][shown], where="post", linewidth=0.8, label="shaped")
    lower.step(times, table["offset"][shown], where="post", linewidth=0.8, label="offset")
    lower.set_ylabel("fraction offset (LSB)")
    lower.set_xlabel("time from the first PN9 bit (us)")
    lower.legend(fontsize=7, loc="lower right")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    source = f", {label}" if label else ""
    figure.suptitle(f"PN9 through the real-number model at {corner}, channel {channel}, the farthest "
                    f"from ideal of {len(tables)}\nthrough the BT 0.5 receive filter, delay and offset "
                    f"removed{source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# DATASHEET
def datasheet(run, out, label, vdd=1.8):
    """Every datasheet plot from the run folders of one signoff run of dacite_lo."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{spec}: no such folder")
    tuning({corner: spec / "vco" / corner for corner in TUNING_CORNERS}, out / "tuning.png", f"{label}")
    coldstart(spec / "model", out / "coldstart.png", f"{label}, model")
    lock(spec / "loop" / "tt", vdd, out / "lock.png", "tt", f"{label}, schematic")
    noise_plot.plot(spec / "model" / "slow" / "noise", out / "phase_noise.png", f"{label}, model bench at slow")
    transmit(spec / "model" / "slow" / "tx", out / "transmit.png", "slow", f"{label}, model")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench run folders")
    parser.add_argument("--run", help="folder of a whole signoff run of dacite_lo, for every datasheet plot")
    parser.add_argument("--label", help="the run's name, printed on every plot")
    parser.add_argument("--vco", help="vco bench run folder")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--model", help="model bench run folder, for the transmit plot")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if args.run and not args.label:
        parser.error("--run needs --label")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.run:
            datasheet(args.run, out, args.label, args.vdd)
        if args.vco:
            tuning({args.corner: args.vco}, out / "tuning.png", args.label)
        if args.loop:
            lock(args.loop, args.vdd, out / "lock.png", args.corner, args.label)
        if args.model:
            transmit(Path(args.model) / "tx", out / "transmit.png", args.corner, args.label)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
