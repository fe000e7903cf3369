import os
import sys
from pathlib import Path

import numpy as np

from dacite_lo.vco_post import envelope
from dacite_lo.waves import MeasureError, crossings, emit, read_table

# SWEEP, AS IN tb/ampdet.sp
SETTLE_S = 0.5e-6              # the detector's start from rest, before amp_ok may fall
END_GUARD_S = 1e-6
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8


def trip_point(time, vd, amp_ok, vdd):
    """Differential peak swing at which amp_ok falls through half the supply, in volts.

    amp_ok may rise once while the detector starts from rest. It must then fall exactly once, at
    least SETTLE_S into the run and END_GUARD_S before its end, and stay low. The swing is the
    cycle envelope of vd interpolated at the fall, and it must lie inside the range that the run
    swept.
    """
    time = np.asarray(time, dtype=float)
    amp_ok = np.asarray(amp_ok, dtype=float)
    half = 0.5 * vdd
    falls = crossings(time, amp_ok, half, rising=False)
    rises = crossings(time, amp_ok, half, rising=True)
    if len(falls) != 1:
        raise MeasureError(f"amp_ok falls {len(falls)} times, not once")
    fall = float(falls[0])
    if np.any(rises > fall):
        raise MeasureError(f"amp_ok rises again at {rises[rises > fall][0] * 1e6:.3f} us")
    if len(rises) > 1:
        raise MeasureError(f"amp_ok rises {len(rises)} times before it falls")
    if not SETTLE_S <= fall <= time[-1] - END_GUARD_S:
        raise MeasureError(f"amp_ok falls at {fall * 1e6:.3f} us, outside the sweep")
    before = amp_ok[(time > fall - 0.5 * SETTLE_S) & (time < fall - 0.1 * SETTLE_S)]
    after = amp_ok[time > time[-1] - END_GUARD_S]
    if before.size == 0 or before.min() < LOGIC_HIGH * vdd or after.max() > LOGIC_LOW * vdd:
        raise MeasureError("amp_ok is not high before its fall and low at the end")
    middles, amplitudes = envelope(time, vd)
    if middles.size < 10 or not middles[0] < fall < middles[-1]:
        raise MeasureError("no tank envelope around the fall of amp_ok")
    early = amplitudes[(middles > SETTLE_S) & (middles < 2 * SETTLE_S)]
    late = amplitudes[middles > middles[-1] - SETTLE_S]
    if early.size == 0 or late.size == 0 or late.mean() > 0.99 * early.mean():
        raise MeasureError("the tank's envelope is not falling")
    return float(np.interp(fall, middles, amplitudes)), fall


def main(folder):
    path = Path(folder) / "trip.txt"
    table = read_table(path, ["time", "vd", "v(amp_ok)", "vdd_v"])
    vdd = float(np.median(table["vdd_v"]))
    if not 1.5 < vdd < 2.1:
        raise MeasureError(f"supply of {vdd:g} V read from {path.name}")
    trip, fall = trip_point(table["time"], table["vd"], table["v(amp_ok)"], vdd)
    emit("trip_mv", trip * 1e3)
    emit("trip_us", fall * 1e6)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"ampdet_post: {error}", file=sys.stderr)
        sys.exit(1)
