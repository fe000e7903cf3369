import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loopdecks as decks
from .lockcheck import count_errors, mean_power, phase_errors, ratio_sampler, settle_time
from .waves import MeasureError, crossings, emit, read_table, run_ngspice

PLAN_FILTER = {"icp": 20e-6, "r1": 45.5e3, "c1": 102e-12, "c2": 7.9e-12}
T_STEP = 3e-6
PHASE_STEP = 3e-9
SETTLE_SPAN = 24e-6


# SETTLING RUN
def settle_response(base, stepped, vdd, t_step=T_STEP, step=PHASE_STEP):
    """Phase error caused by the step, normalised to 1 at the step, from two runs' tables."""
    errors = []
    for table in (base, stepped):
        ref = crossings(table["time"], table["v(ref)"], vdd / 2)
        div = crossings(table["time"], table["v(fb)"], vdd / 2)
        errors.append((ref, phase_errors(ref, div)))
    (ref_base, error_base), (ref_step, error_step) = errors
    count = min(len(ref_base), len(ref_step))
    if count < 100:
        raise MeasureError(f"only {count} reference edges in the settling runs")
    if np.max(np.abs(ref_step[:count] - ref_base[:count])) > step * 1.01:
        raise MeasureError("the two settling runs do not share their reference edges")
    response = (error_step[:count] - error_base[:count]) / (-step)
    return ref_base[:count], response, error_base[:count]


def settling_run(folder, header, netlist, vdd, fit, divider_delay, transistors, c1_node,
                 filter_values=PLAN_FILTER, jobs=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    t_first = fit.get("t_first", 40e-9)
    cycles = int((T_STEP + SETTLE_SPAN) / decks.T_REF)
    tstop = t_first + cycles * decks.T_REF
    runs = {}
    for name, step in (("base", 0.0), ("step", PHASE_STEP)):
        reference = decks.reference_pwl(vdd, t_first, cycles, T_STEP, step)
        text = decks.settle_deck(header, netlist, vdd, fit, divider_delay, transistors, reference,
                                 fit["vlock"], tstop, f"settle_{name}.txt", c1_node, filter_values)
        deck = folder / f"settle_{name}.sp"
        deck.write_text(text)
        runs[name] = deck
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda deck: run_ngspice(deck, folder), runs.values()))
    tables = {name: read_table(folder / f"settle_{name}.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
              for name in runs}
    times, response, base_error = settle_response(tables["base"], tables["step"], vdd)
    settle = settle_time(times, response, T_STEP)
    return {"settle_s": settle, "times": times, "response": response, "base_error": base_error,
            "vctrl": tables["base"]["v(vctrl)"], "time": tables["base"]["time"]}


# TEN-CYCLE TRANSISTOR RUN
TEN_CYCLES = 12
OFFSET = 2e-9


def first_divider_edge(table, vdd):
    edges = crossings(table["time"], table["v(div_out)"], vdd / 2)
    if len(edges) == 0:
        raise MeasureError("the divider made no edge in the probe run")
    return edges[0]


def ten_cycle_result(table, vdd):
    """Divider counts against the modulator's ratio, and the end value of vctrl."""
    time = table["time"]
    cycles = crossings(time, table["v(outp)"] - table["v(outn)"], 0.0)
    div = crossings(time, table["v(div_out)"], vdd / 2)
    ratio = ratio_sampler(time, [table[f"v(p{index})"] for index in range(4)], table["v(s)"], vdd / 2)
    errors, periods, counts = count_errors(cycles, div, ratio)
    if np.max(table["v(overload)"]) > vdd / 2:
        raise MeasureError("the modulator flagged overload")
    last = time >= time[-1] - decks.T_REF
    return {"errors": errors, "periods": periods, "counts": counts,
            "vctrl_end": float(np.mean(table["v(vctrl)"][last])), "div_edges": div}


def ten_cycle_runs(folder, header, netlist, vdd, band, vlock, amplitude, c1_node, jobs=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time", "v(ref)", "v(div_out)", "v(outp)", "v(outn)", "v(vctrl)", "v(p0)", "v(p1)",
             "v(p2)", "v(p3)", "v(s)", "v(overload)"] + [f"i(vdd_{name})" for name in decks.SUPPLIES]

    # probe for the first divider edge, with no reference edge yet
    probe = folder / "probe.sp"
    probe.write_text(decks.transistor_deck(header, netlist, vdd, band, vlock, c1_node, amplitude,
                                           f"dc 0", 80e-9, "probe.txt"))
    run_ngspice(probe, folder)
    t_div = first_divider_edge(read_table(folder / "probe.txt", names), vdd)

    # divider 2 ns early, then 2 ns late
    runs = {"early": t_div + OFFSET, "late": t_div - OFFSET}
    tstop = t_div + (TEN_CYCLES + 0.5) * decks.T_REF
    for name, t_first in runs.items():
        reference = decks.reference_pwl(vdd, t_first, TEN_CYCLES + 1)
        (folder / f"{name}.sp").write_text(decks.transistor_deck(
            header, netlist, vdd, band, vlock, c1_node, amplitude, reference, tstop, f"{name}.txt"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda name: run_ngspice(folder / f"{name}.sp", folder), runs))

    results = {}
    for name in runs:
        table = read_table(folder / f"{name}.txt", names)
        results[name] = ten_cycle_result(table, vdd)
        start = t_div + 2 * decks.T_REF
        results[name]["power"] = {supply: mean_power(table["time"], table[f"i(vdd_{supply})"], vdd,
                                                     start, table["time"][-1])
                                  for supply in decks.SUPPLIES}
    return t_div, results


# SWAP LADDER
def plan_fit(vdd, channel=decks.CHANNEL):
    """Oscillator values of the plan, for the behavioural ladder run without a corner."""
    vmid = 0.47 * vdd
    return {"f0": decks.channel_hz(channel), "v0": vmid, "kvco": 12e6, "k2": 0.0, "amp": 0.45,
            "vcm": vdd / 2, "rvar": 1e3, "cvar": 1e-15, "vlock": vmid}


def ladder(folder, vdd=1.8):
    """Settle the behavioural loop, then with each block swapped for transistors in turn."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    steps = [set(), {"pfd"}, {"pfd", "cp"}, {"pfd", "cp", "lpf"}]
    fit = plan_fit(vdd)
    for transistors in steps:
        if transistors and not header:
            raise MeasureError("transistor steps need SIGNOFF_HEADER and SIGNOFF_NETLIST")
        name = "_".join(sorted(transistors)) or "behavioural"
        c1_node = "xlpf.c1top" if "lpf" in transistors else "lpf_c1"
        result = settling_run(Path(folder) / name, header, netlist, vdd, fit, 0.5e-9, transistors, c1_node)
        print(f"{name}: settle {result['settle_s'] * 1e6:.2f} us", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dacite-lo loop runs at one corner")
    parser.add_argument("--ladder", action="store_true", help="behavioural loop and block swaps")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    args = parser.parse_args(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        if args.ladder:
            ladder(args.folder, vdd)
            return 0
        raise MeasureError("the corner run is not written yet")
    except (MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
