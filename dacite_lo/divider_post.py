import os
import sys
from pathlib import Path

import numpy as np

from dacite_lo.waves import MeasureError, crossings, emit, frequency, read_table

RATIOS = range(9, 17)
PERIODS_MIN = 8


# PERIOD COUNT
def ratio_at(time, p_bits, s, level, instants):
    """N = 2P + S from the bit voltages at each instant, p_bits LSB first."""
    p = np.zeros(len(instants), dtype=int)
    for weight, bit in enumerate(p_bits):
        p += (np.interp(instants, time, bit) > level).astype(int) << weight
    return 2 * p + (np.interp(instants, time, s) > level).astype(int)


def check_periods(time, clk, div, p_bits, s, level):
    """Clock cycles in every divider period against 2P + S at its opening edge.

    The first period is skipped, because the divider has no reset and starts in any state.
    """
    clk_edges = crossings(time, clk, level)
    div_edges = crossings(time, div, level)
    if len(div_edges) < 3:
        raise MeasureError(f"only {len(div_edges)} rising edges of div_out")
    div_edges = div_edges[1:]
    counts = np.diff(np.searchsorted(clk_edges, div_edges, side="left"))
    expected = ratio_at(time, p_bits, s, level, div_edges[:-1])
    delays = clk_to_edge(clk_edges, div_edges)
    return {"counts": counts, "expected": expected, "errors": int(np.sum(counts != expected)),
            "delays": delays, "edges": div_edges}


def clk_to_edge(clk_edges, edges):
    """Delay from the last rising clock edge before each edge."""
    index = np.searchsorted(clk_edges, edges, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an edge comes before the first clock edge")
    return edges - clk_edges[index]


# FIGURES
def highest_passing(results):
    """Highest clock frequency whose periods were all counted right."""
    passing = [freq for freq, errors in results if errors == 0]
    if not passing:
        raise MeasureError("no tested frequency counted every period right")
    return max(passing)


def average_power(time, volts, amps, start, stop):
    """Mean power drawn from a source (ngspice's branch current is negative when supplying)."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples in the power window")
    power = -volts[keep] * amps[keep]
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def analyse(path):
    names = ["time", "v(vdd_pre)", "v(vdd_cnt)", "i(vpre)", "i(vcnt)"]
    for side in "ab":
        names += [f"v(clk{side})", f"v(div{side})", f"v(s{side})"]
        names += [f"v(p{side}{bit})" for bit in range(4)]
    data = read_table(path, names)
    time = data["time"]
    level = 0.5 * float(np.median(data["v(vdd_pre)"]))

    sides = {}
    for side in "ab":
        result = check_periods(time, data[f"v(clk{side})"], data[f"v(div{side})"],
                               [data[f"v(p{side}{bit})"] for bit in range(4)],
                               data[f"v(s{side})"], level)
        if len(result["counts"]) < PERIODS_MIN:
            raise MeasureError(f"only {len(result['counts'])} divider periods at clock {side}")
        missing = sorted(set(RATIOS) - set(result["expected"].tolist()))
        if missing:
            raise MeasureError(f"ratios {missing} never reached at clock {side}")
        # divbuf biases itself at start-up and stretches its first cycles, so the clock is timed
        # over the checked periods only
        result["freq_mhz"] = float(frequency(time, data[f"v(clk{side})"], level,
                                             start=result["edges"][0])) / 1e6
        sides[side] = result

    # the 434 MHz divider has one supply per leaf
    slow = sides["a"]
    start, stop = slow["edges"][0], slow["edges"][-1]
    delays = slow["delays"]
    period = 1e3 / slow["freq_mhz"]
    if np.ptp(delays) * 1e9 > 0.5 * period:
        raise MeasureError("clock to div_out delay jumps by over half a clock period")
    return {
        "count_errors": sum(result["errors"] for result in sides.values()),
        "periods_checked": sum(len(result["counts"]) for result in sides.values()),
        "f_max_ok_mhz": [(result["freq_mhz"], result["errors"]) for result in sides.values()],
        "clk_to_div_ns": float(np.mean(delays)) * 1e9,
        "clk_to_div_spread_ps": float(np.ptp(delays)) * 1e12,
        "p_prescaler_mw": average_power(time, data["v(vdd_pre)"], data["i(vpre)"], start, stop) * 1e3,
        "p_pcounter_mw": average_power(time, data["v(vdd_cnt)"], data["i(vcnt)"], start, stop) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = analyse(folder / "divider.txt")
    emit("count_errors", figures["count_errors"])
    emit("periods_checked", figures["periods_checked"])
    emit("clk_to_div_ns", figures["clk_to_div_ns"], 4)
    emit("clk_to_div_spread_ps", figures["clk_to_div_spread_ps"], 3)
    emit("p_prescaler_mw", figures["p_prescaler_mw"], 4)
    emit("p_pcounter_mw", figures["p_pcounter_mw"], 4)
    emit("f_max_ok_mhz", round(highest_passing(figures["f_max_ok_mhz"]), 1), 5)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
