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
T_STEP = 6e-6
PHASE_STEP = 3e-9
SETTLE_SPAN = 22e-6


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
                 filter_values=PLAN_FILTER, icp_code=decks.ICP_CODE, jobs=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # probe for the first divider edge, with no reference edge yet
    probe = folder / "settle_probe.sp"
    probe.write_text(decks.settle_deck(header, netlist, vdd, fit, divider_delay, transistors, "dc 0",
                                       fit["vlock"], 80e-9, "settle_probe.txt", c1_node, filter_values,
                                       icp_code))
    run_ngspice(probe, folder)
    table = read_table(folder / "settle_probe.txt", ["time", "v(fb)"])
    edges = crossings(table["time"], table["v(fb)"], vdd / 2)
    if len(edges) == 0:
        raise MeasureError("the divider made no edge in the settling probe run")
    t_first = edges[0]
    cycles = int((T_STEP + SETTLE_SPAN) / decks.T_REF)
    tstop = t_first + cycles * decks.T_REF
    runs = {}
    for name, step in (("base", 0.0), ("step", PHASE_STEP)):
        reference = decks.reference_pwl(vdd, t_first, cycles, T_STEP, step)
        text = decks.settle_deck(header, netlist, vdd, fit, divider_delay, transistors, reference,
                                 fit["vlock"], tstop, f"settle_{name}.txt", c1_node, filter_values,
                                 icp_code)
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


def ten_cycle_runs(folder, header, netlist, vdd, band, vlock, amplitude, c1_node,
                   icp_code=decks.ICP_CODE, jobs=2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time", "v(ref)", "v(div_out)", "v(outp)", "v(outn)", "v(vctrl)", "v(p0)", "v(p1)",
             "v(p2)", "v(p3)", "v(s)", "v(overload)"] + [f"i(vdd_{name})" for name in decks.SUPPLIES]

    # probe for the first divider edge, with no reference edge yet
    probe = folder / "probe.sp"
    probe.write_text(decks.transistor_deck(header, netlist, vdd, band, vlock, c1_node, amplitude,
                                           "dc 0", 80e-9, "probe.txt", icp_code=icp_code))
    run_ngspice(probe, folder)
    t_div = first_divider_edge(read_table(folder / "probe.txt", names), vdd)

    # divider 2 ns early, then 2 ns late
    runs = {"early": t_div + OFFSET, "late": t_div - OFFSET}
    tstop = t_div + (TEN_CYCLES + 0.5) * decks.T_REF
    for name, t_first in runs.items():
        reference = decks.reference_pwl(vdd, t_first, TEN_CYCLES + 1)
        (folder / f"{name}.sp").write_text(decks.transistor_deck(
            header, netlist, vdd, band, vlock, c1_node, amplitude, reference, tstop,
            f"{name}.txt",
            icp_code=icp_code))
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


# FITS AT THE CORNER
NOMINAL_KVCO = 12e6
NOMINAL_CODE = 16


def select_band(header, netlist, vdd, target, folder):
    """Binary search from band 8 at vmid, then the nearer of the two bands across the target.

    A set bank bit adds capacitance, so a bit is kept while the band still runs above the target.
    """
    from . import vco_fit
    vmid = 0.47 * vdd
    measured = {}

    def frequency(band):
        if band not in measured:
            result = vco_fit.measure(header, netlist, band, [vmid], Path(folder) / f"band{band}")
            measured[band] = result["frequency_hz"][0]
        return measured[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(band | bit) >= target:
            band |= bit
    candidates = [band] + ([band + 1] if band < 15 else [])
    return min(candidates, key=lambda item: abs(frequency(item) - target)), measured


def fit_oscillator(header, netlist, vdd, band, target, folder):
    """Quadratic fit of frequency against vctrl around vmid, and the vctrl load."""
    from . import vco_fit
    vmid = 0.47 * vdd
    points = [vmid + delta for delta in (-0.2, -0.1, 0.0, 0.1, 0.2)]
    result = vco_fit.measure(header, netlist, band, points, Path(folder) / "fit")
    volts = np.array(points)
    hertz = np.array(result["frequency_hz"])
    k2, k1, k0 = np.polyfit(volts - vmid, hertz, 2)
    if k1 <= 0:
        raise MeasureError(f"the oscillator gain at vmid is not positive ({k1:.3g} Hz/V)")
    roots = np.roots([k2, k1, k0 - target]) if abs(k2) > 0 else np.array([(target - k0) / k1])
    roots = roots[np.isreal(roots)].real
    if len(roots) == 0:
        raise MeasureError("the fitted band never reaches the channel")
    vlock = vmid + roots[np.argmin(np.abs(roots))]
    dv = vlock - vmid
    load = vco_fit.measure_load(header, netlist, band, vlock, Path(folder) / "load")
    amplitude = float(np.mean(result["amplitude_v"]))
    return {"f0": target, "v0": vlock, "kvco": k1 + 2 * k2 * dv, "k2": k2, "amp": amplitude / 2,
            "amp_diff": amplitude, "vcm": float(np.mean(result["common_mode_v"])),
            "rvar": max(load["resistance_ohm"], 1.0),
            "cvar": load["capacitance_f"], "vlock": vlock, "band": band,
            "fit_points": list(zip(points, result["frequency_hz"]))}


def trim_code(kvco):
    """The pump code that the gain trim sets: nominal loop gain for the measured oscillator gain."""
    return int(min(31, max(1, round(NOMINAL_CODE * NOMINAL_KVCO / kvco))))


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
        c1_node = "xlpf.c1t" if "lpf" in transistors else "lpf_c1"
        result = settling_run(Path(folder) / name, header, netlist, vdd, fit, 0.5e-9, transistors, c1_node)
        emit(f"settle_{name}_us", result["settle_s"] * 1e6)


# CORNER RUN
C1_NODE = "xlpf.c1t"


def corner_run(folder, header, netlist, vdd):
    from . import divider_fit
    folder = Path(folder)
    target = decks.channel_hz(decks.CHANNEL)

    # fits
    band, bands = select_band(header, netlist, vdd, target, folder / "bands")
    fit = fit_oscillator(header, netlist, vdd, band, target, folder / "oscillator")
    code = trim_code(fit["kvco"])
    divider = divider_fit.measure(header, netlist, target, folder / "divider")
    delay = divider["clk_to_div_s"]

    # settling run and ten-cycle runs
    settle = settling_run(folder / "settle", header, netlist, vdd, fit, delay, {"pfd", "cp", "lpf"},
                          C1_NODE, icp_code=code)
    t_div, ten = ten_cycle_runs(folder / "ten", header, netlist, vdd, band, fit["vlock"],
                                fit["amp_diff"], f"xtop.{C1_NODE}", icp_code=code)

    # figures
    emit("band", band)
    emit("icp_code", code)
    emit("vlock_v", fit["vlock"])
    emit("kvco_mhz_v", fit["kvco"] / 1e6)
    emit("cvar_pf", fit["cvar"] * 1e12)
    emit("divider_delay_ns", delay * 1e9)
    emit("settle_us", settle["settle_s"] * 1e6)
    emit("count_errors", sum(run["errors"] for run in ten.values()))
    emit("periods_checked", min(run["periods"] for run in ten.values()))
    emit("correction_mv", (ten["late"]["vctrl_end"] - ten["early"]["vctrl_end"]) * 1e3)
    powers = {supply: np.mean([run["power"][supply] for run in ten.values()]) for supply in decks.SUPPLIES}
    for supply, watts in powers.items():
        emit(f"power_{supply}_mw", watts * 1e3)
    emit("power_mw", sum(powers.values()) * 1e3)
    return {"fit": fit, "settle": settle, "ten": ten, "bands": bands, "code": code, "delay": delay}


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
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
        corner_run(args.folder, header, netlist, vdd)
        return 0
    except (MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
