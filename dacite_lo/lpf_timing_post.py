import os
import sys
from pathlib import Path

import numpy as np

from dacite_lo.waves import MeasureError, crossings, emit, read_table, window_integral

# SEQUENCE, AS IN tb/lpf_timing.sp
REF_PERIOD_S = 31.25e-9
SETTLE_CYCLES = 32
COUNT_CYCLES = 1024
TAP_WINDOW_S = (1e-6, 0.1e-6)   # a tap's settled level, from 1 us to 0.1 us before its force falls
PHASE_TOLERANCE_S = 1e-9
QUIET_TANK_V = 0.01


def window_mean(time, value, start, stop):
    """Time average of value from start to stop."""
    return window_integral(time, value, start, stop) / (stop - start)


def count_window(time, force, vdd):
    """The count window of one force line: from 32 cycles after it rises to its fall, 1056 cycles on."""
    rises = crossings(time, force, 0.5 * vdd, rising=True)
    falls = crossings(time, force, 0.5 * vdd, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"a force line must rise and fall once ({len(rises)} rises, {len(falls)} falls)")
    held = falls[0] - rises[0]
    expected = (SETTLE_CYCLES + COUNT_CYCLES) * REF_PERIOD_S
    if abs(held - expected) > PHASE_TOLERANCE_S:
        raise MeasureError(f"a force line is held {held * 1e6:.4f} us, not {expected * 1e6:.4f} us")
    return float(rises[0]), float(rises[0] + SETTLE_CYCLES * REF_PERIOD_S), float(falls[0])


def forcing_errors(time, vctrl, vlo, vhi, force_lo, force_hi, vdd):
    """Mean vctrl less the tap's settled level, over the vlo and the vhi count window, in volts.

    The settled level is the tap's mean over the last microsecond of its force. A load that drags the
    tap early in the window therefore counts, as vctrl follows the tap.
    """
    low_rise, low_start, low_stop = count_window(time, force_lo, vdd)
    high_rise, high_start, high_stop = count_window(time, force_hi, vdd)
    if high_rise < low_stop - PHASE_TOLERANCE_S:
        raise MeasureError("vhi is forced before the vlo window ends")
    lead, lag = TAP_WINDOW_S
    tap_low = window_mean(time, vlo, low_stop - lead, low_stop - lag)
    tap_high = window_mean(time, vhi, high_stop - lead, high_stop - lag)
    error_low = window_mean(time, vctrl, low_start, low_stop) - tap_low
    error_high = window_mean(time, vctrl, high_start, high_stop) - tap_high
    return error_low, error_high


def worst(errors):
    """The error of largest magnitude, sign kept."""
    errors = list(errors)
    if not errors:
        raise MeasureError("no forcing error to judge")
    return max(errors, key=abs)


def main(folder):
    path = Path(folder) / "timing.txt"
    names = ["time", "vdd_v", "v(vctrl)", "v(vlo)", "v(vhi)", "v(flo)", "v(fhi)", "vd"]
    table = read_table(path, names)
    vdd = float(np.median(table["vdd_v"]))
    if not 1.5 < vdd < 2.1:
        raise MeasureError(f"supply of {vdd:g} V read from {path.name}")
    swing = float(np.max(np.abs(table["vd"])))
    if swing > QUIET_TANK_V:
        raise MeasureError(f"the oscillator started ({swing * 1e3:.1f} mV across the tank)")
    error_low, error_high = forcing_errors(table["time"], table["v(vctrl)"], table["v(vlo)"], table["v(vhi)"],
                                           table["v(flo)"], table["v(fhi)"], vdd)
    emit("err_lo_mv", error_low * 1e3)
    emit("err_hi_mv", error_high * 1e3)
    emit("err_max_mv", abs(worst([error_low, error_high])) * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"lpf_timing_post: {error}", file=sys.stderr)
        sys.exit(1)
