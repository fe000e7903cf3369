import os
import sys
from pathlib import Path

import numpy as np

from dacite_lo.waves import MeasureError, crossings, emit, read_table

# SWEEP PLAN, AS IN tb/prescaler_speed.sp
START_MHZ = 460
STEP = 1.20
UPWARD = [round(START_MHZ * STEP**k) for k in range(11)]
DOWNWARD = [round(START_MHZ / STEP**k) for k in range(1, 5)]
SETTLE_CYCLES = 10
RUN_CYCLES = 90
PERIODS_MIN = 32

# mc closer than this to mid-supply at the sampling edge is no decided level
MC_MARGIN = 0.2

COLUMNS = ["time", "v(clk)", "v(pre_out)", "v(mc)", "v(vdd_pre)"]


def file_name(mhz):
    return f"speed_{mhz}.txt"


# PERIOD CHECK
def check_periods(time, clk, pre_out, mc, vdd, settle):
    """Clock cycles in every prescaler period after settle against the modulus mc asked for.

    The retiming flop samples mc at the rising pre_out edge that opens a period, so that edge's
    mc sets the period's modulus: 3 when high, 2 when low.
    """
    level = 0.5 * vdd
    clk_edges = crossings(time, clk, level)
    edges = crossings(time, pre_out, level)
    edges = edges[edges > settle]
    counts = np.diff(np.searchsorted(clk_edges, edges, side="left"))
    asked = np.interp(edges[:-1], time, mc)
    high = asked > (0.5 + MC_MARGIN) * vdd
    low = asked < (0.5 - MC_MARGIN) * vdd
    expected = np.where(high, 3, 2)
    wrong = (counts != expected) | ~(high | low)
    return {"counts": counts, "expected": expected, "wrong": int(np.sum(wrong)),
            "undecided": int(np.sum(~(high | low))), "threes": int(np.sum(high)),
            "twos": int(np.sum(low))}


def judge_clock(path, mhz):
    """One clock's run: whether every prescaler period after settling was right.

    A file that can't be read or does not hold the planned run is an error. A prescaler or
    divbuf that stops, skips or miscounts only fails its clock.
    """
    data = read_table(path, COLUMNS)
    time = data["time"]
    vdd = float(np.median(data["v(vdd_pre)"]))
    if not 0.5 < vdd < 3.6:
        raise MeasureError(f"{path}: supply reads {vdd:.3g} V")
    period = 1e-6 / mhz
    span = (time[-1] - time[0]) / period
    if abs(span - RUN_CYCLES) > 0.01 * RUN_CYCLES:
        raise MeasureError(f"{path}: the run lasts {span:.1f} clock cycles of {mhz} MHz, "
                           f"not {RUN_CYCLES}")
    settle = time[0] + SETTLE_CYCLES * period
    result = {"mhz": mhz, "right": False, "wrong": None, "periods": 0, "reason": ""}

    # divbuf output
    clk_edges = crossings(time, data["v(clk)"], 0.5 * vdd)
    clk_edges = clk_edges[clk_edges > settle]
    driven = RUN_CYCLES - SETTLE_CYCLES
    if abs(len(clk_edges) - driven) > 1:
        result["reason"] = (f"clk rose {len(clk_edges)} times after settling, where {driven} "
                            "cycles were driven")
        return result
    measured = (len(clk_edges) - 1) / (clk_edges[-1] - clk_edges[0]) / 1e6
    if abs(measured / mhz - 1) > 0.01:
        raise MeasureError(f"{path}: clk runs at {measured:.1f} MHz, not {mhz} MHz")

    # prescaler periods
    periods = check_periods(time, data["v(clk)"], data["v(pre_out)"], data["v(mc)"], vdd, settle)
    result["periods"] = len(periods["counts"])
    result["wrong"] = periods["wrong"]
    reasons = []
    if periods["wrong"]:
        reasons.append(f"{periods['wrong']} of {result['periods']} periods wrong, "
                       f"{periods['undecided']} with mc undecided")
    if result["periods"] < PERIODS_MIN:
        reasons.append(f"only {result['periods']} prescaler periods after settling")
    if periods["threes"] == 0 or periods["twos"] == 0:
        reasons.append(f"mc asked for {periods['threes']} divides by 3 and {periods['twos']} by 2")
    result["reason"] = "; ".join(reasons)
    result["right"] = not reasons
    return result


# SWEEP
def ran(folder, clocks):
    """The leading run of clocks whose files exist; a file after a gap is an error."""
    present = [(folder / file_name(mhz)).is_file() for mhz in clocks]
    count = present.index(False) if False in present else len(present)
    if any(present[count:]):
        stray = clocks[count + present[count:].index(True)]
        raise MeasureError(f"{file_name(stray)} exists but {file_name(clocks[count])} is missing")
    return clocks[:count]


def sweep(folder):
    """Judge every clock the deck ran, and check that it stopped where it should have."""
    folder = Path(folder)
    upward = ran(folder, UPWARD)
    if not upward:
        raise MeasureError(f"{folder / file_name(START_MHZ)}: no such file")
    results = {mhz: judge_clock(folder / file_name(mhz), mhz) for mhz in upward}
    top = upward[-1]
    if results[top]["right"] and top != UPWARD[-1]:
        raise MeasureError(f"the sweep stopped after {top} MHz, which was right, "
                           f"short of {UPWARD[-1]} MHz")

    downward = ran(folder, DOWNWARD)
    if results[START_MHZ]["right"] and downward:
        raise MeasureError(f"{START_MHZ} MHz was right, yet clocks under it were run")
    if not results[START_MHZ]["right"]:
        if not downward:
            raise MeasureError(f"{START_MHZ} MHz failed ({results[START_MHZ]['reason']}) "
                               "and no clock under it was run")
        results.update({mhz: judge_clock(folder / file_name(mhz), mhz) for mhz in downward})
        bottom = downward[-1]
        if not results[bottom]["right"] and bottom != DOWNWARD[-1]:
            raise MeasureError(f"the sweep under {START_MHZ} MHz stopped after {bottom} MHz, "
                               "which failed")
    return results


def highest_right(results):
    """Highest tested clock that was right, with every lower tested clock right too."""
    best = None
    for mhz in sorted(results):
        if not results[mhz]["right"]:
            break
        best = mhz
    if best is None:
        lowest = min(results)
        raise MeasureError(f"no tested clock was right; the lowest, {lowest} MHz, failed: "
                           f"{results[lowest]['reason']}")
    return best


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = sweep(folder)
    for mhz in sorted(results):
        if results[mhz]["reason"]:
            print(f"note: {mhz} MHz: {results[mhz]['reason']}", file=sys.stderr)
        emit(f"ok_{mhz}", int(results[mhz]["right"]))
    best = highest_right(results)
    emit("f_max_capped", int(best == UPWARD[-1]))
    emit("f_max_ok_mhz", best)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
