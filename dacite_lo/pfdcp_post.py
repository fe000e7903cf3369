import math
import os
import sys
from pathlib import Path

import numpy as np

from dacite_lo.waves import MeasureError, crossings, emit, frequency, read_table, window_integral

# BENCH, AS IN tb/pfdcp.sp
REF_HZ = 32e6
POINTS = {1: "vlo", 2: "vmid", 3: "vhi", 4: "vwin_low", 5: "vwin_high"}
HELD = {1: (0.30, 0.0), 2: (0.47, 0.0), 3: (0.64, 0.0), 4: (0.30, -0.05), 5: (0.64, 0.05)}  # share of vdd, shift
VMID_POINT = 2
OFFSETS_PER_POINT = 3           # -0.5, 0 and +0.5 ns
NEAR_S = 0.5e-9                 # charge gain near lock, from -0.5 to +0.5 ns
WIDE_S = 5e-9                   # pump current, from -5 to +5 ns
SAME_OFFSET_S = 1e-12           # offsets within 1 ps are one offset
STEADY_STEP_S = 0.5e-9          # a cycle is read when the one before was within 0.5 ns of its offset
LEAD_S = 10e-9                  # a cycle is read from 10 ns before its reference edge
RIPPLE_CYCLES = 4               # the last four cycles of the ripple run
LOCK_TOLERANCE_S = 5e-12        # deck and post must agree on the lock offset
OSC_WINDOW = 25e-9
OSC_STEP_V = 0.1
OSC_MIN_SWING = 0.05
FLAG_TOLERANCE = 1e-6
QUIET_TANK_V = 0.01             # the spoiled tank must not start in a pump run
CODE_REFERENCE = 16
CODES_JUDGED = range(4, 32)
CODES_RUN = (1,) + tuple(range(4, 32))
SEGMENT_MIN_S = 5e-9            # a code held with one line asserted for at least this long is read
READ_S = 3e-9                   # current read over the last 3 ns of a pulse
READ_GUARD_S = 0.5e-9           # ending 0.5 ns before its line crosses half supply


# EDGES AND WINDOWS
def rising_edges(time, value, vdd):
    return crossings(time, value, 0.5 * vdd, rising=True)


def cycle_charges(time, current, ref, fb, vdd):
    """Charge of every steady reference cycle against its phase offset.

    A cycle is read for one period from 10 ns before its reference edge, so its limits miss both
    the pulses (within 6 ns of the edge) and the falling clock edges, which kick vctrl too. The
    first cycle of a run only warms the pump, and a later one counts only if the cycle before it
    was within 0.5 ns of its offset. Cycles sharing an offset are averaged. Returns offsets and
    charges, offsets rising.
    """
    ref_edges = rising_edges(time, ref, vdd)
    fb_edges = rising_edges(time, fb, vdd)
    if len(ref_edges) < 3 or len(fb_edges) < 3:
        raise MeasureError(f"only {len(ref_edges)} reference and {len(fb_edges)} feedback edges")
    half = 0.5 / REF_HZ
    offsets = np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in ref_edges])
    if np.any(np.abs(offsets) > half):
        raise MeasureError("a feedback edge is more than half a period from its reference edge")
    read = {}
    for index in range(1, len(ref_edges)):
        start = ref_edges[index] - LEAD_S
        stop = start + 1 / REF_HZ
        if stop > time[-1]:
            break
        if abs(offsets[index] - offsets[index - 1]) > STEADY_STEP_S + SAME_OFFSET_S:
            continue
        key = round(offsets[index] / SAME_OFFSET_S)
        read.setdefault(key, []).append((offsets[index], window_integral(time, current, start, stop)))
    if not read:
        raise MeasureError("no steady cycle to read")
    rows = sorted((np.mean([o for o, _ in group]), np.mean([q for _, q in group])) for group in read.values())
    return np.array([row[0] for row in rows]), np.array([row[1] for row in rows])


# LOCK POINT AND GAIN
def zero_crossing(offsets, charges):
    """Offset of zero charge, interpolated between the two neighbours that bracket it.

    Charge must rise with offset (fb later gives up pulses). A falling bracket means swapped up and
    down, and no bracket means the lock point lies outside the offsets run; both are errors.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    for index in range(len(offsets) - 1):
        q0, q1 = charges[index], charges[index + 1]
        if q0 <= 0 <= q1 and q1 > q0:
            d0, d1 = offsets[index], offsets[index + 1]
            return float(d0 - q0 * (d1 - d0) / (q1 - q0))
        if q0 >= 0 >= q1 and q0 > q1:
            raise MeasureError("charge falls with phase offset: up and down are swapped")
    raise MeasureError(f"no zero charge between {offsets[0] * 1e9:g} and {offsets[-1] * 1e9:g} ns")


def charge_at(offsets, charges, offset):
    match = np.nonzero(np.abs(np.asarray(offsets) - offset) < 2 * SAME_OFFSET_S)[0]
    if match.size != 1:
        raise MeasureError(f"no single cycle read at {offset * 1e9:g} ns")
    return float(np.asarray(charges)[match[0]])


def slope(offsets, charges, span):
    """Charge gain between -span and +span, in coulombs a second (amperes)."""
    return (charge_at(offsets, charges, span) - charge_at(offsets, charges, -span)) / (2 * span)


def wide_currents(q_zero, offsets, charges):
    """Charge gain from -5 to +5 ns, and the up and down currents from zero to either end, in amperes."""
    q_late = charge_at(offsets, charges, WIDE_S)
    q_early = charge_at(offsets, charges, -WIDE_S)
    return (q_late - q_early) / (2 * WIDE_S), (q_late - q_zero) / WIDE_S, (q_zero - q_early) / WIDE_S


def slope_mismatch_pct(offsets, charges):
    """Up against down charge slope within 0.5 ns of zero offset, in % of their mean, sign kept.

    fb late by 0.5 ns lengthens the up pulse alone and fb early the down pulse alone, so the two
    slopes are the currents that the modulator's small phase steps see, switching included.
    """
    q_zero = charge_at(offsets, charges, 0.0)
    up = (charge_at(offsets, charges, NEAR_S) - q_zero) / NEAR_S
    down = (q_zero - charge_at(offsets, charges, -NEAR_S)) / NEAR_S
    if up <= 0 or down <= 0:
        raise MeasureError(f"charge slopes of {up * 1e6:.3g} and {down * 1e6:.3g} fC/ns around zero: "
                           "charge must rise with offset on both sides")
    return 200 * (up - down) / (up + down)


def worst_offset(offsets):
    """The offset of largest magnitude, sign kept."""
    offsets = list(offsets)
    if not offsets:
        raise MeasureError("no lock offset to judge")
    return max(offsets, key=abs)


def worst_mismatch(values):
    """The largest magnitude of signed mismatches."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite up/down mismatch to judge")
    return max(abs(value) for value in values)


# RIPPLE AND SPUR
def fundamental(time, value, start, stop, hertz, points=4096):
    """Amplitude of the component at hertz over whole cycles from start to stop.

    A drift is removed as the straight line through the two end values. Over whole cycles the
    periodic part takes the same value at both ends, so the line is the drift alone; a fitted
    line would also take part of the tone.
    """
    if start < time[0] or stop > time[-1]:
        raise MeasureError("ripple window lies outside the run")
    grid = np.linspace(start, stop, points, endpoint=False)
    sampled = np.interp(grid, time, value)
    ends = np.interp([start, stop], time, value)
    sampled = sampled - (ends[0] + (ends[1] - ends[0]) * (grid - start) / (stop - start))
    return float(2 * abs(np.mean(sampled * np.exp(-2j * np.pi * hertz * grid))))


def spur_dbc(kvco_hz_v, ripple_v, ref_hz=REF_HZ):
    """Narrowband FM sideband of a sinusoidal control ripple, in dBc."""
    if kvco_hz_v <= 0 or ripple_v <= 0:
        raise MeasureError(f"spur needs a positive gain and ripple ({kvco_hz_v:g} Hz/V, {ripple_v:g} V)")
    return 20 * math.log10(kvco_hz_v * ripple_v / (2 * ref_hz))


def pulse_width(time, value, vdd, start, stop):
    """Width of the first high pulse that starts within [start, stop]."""
    rises = crossings(time, value, 0.5 * vdd, rising=True)
    falls = crossings(time, value, 0.5 * vdd, rising=False)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise MeasureError("no pulse in the window")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise MeasureError("pulse never ends")
    return float(later[0] - rises[0])


# RUN FILES
def bias_point(path):
    """The operating point, as the first row of the vmid run."""
    names = ["vdd_v", "v(vlo)", "v(vmid)", "v(vhi)", "v(vvar)", "v(vtail)", "iref_a", "sample_flag"]
    table = read_table(path, names)
    return {name: float(table[name][0]) for name in names}


def is_sample(flag):
    """The deck's mismatch switch, 1 in a mismatch sample and 0 in the nominal run."""
    for value, sample in ((0.0, False), (1.0, True)):
        if abs(flag - value) < FLAG_TOLERANCE:
            return sample
    raise MeasureError(f"mismatch flag reads {flag:g}, neither 0 nor 1")


def quiet_tank(path, table):
    swing = float(np.max(np.abs(table["vd"])))
    if swing > QUIET_TANK_V:
        raise MeasureError(f"{path.name}: the oscillator started ({swing * 1e3:.1f} mV across the tank)")


def point_charges(path, vdd):
    """fb's offset is read at the falling edge of fs, the input of the counter's output inverter."""
    table = read_table(path, ["time", "ipump", "held", "v(rs)", "v(fs)", "vd"])
    quiet_tank(path, table)
    offsets, charges = cycle_charges(table["time"], table["ipump"], table["v(rs)"], vdd - table["v(fs)"], vdd)
    return offsets, charges, float(np.mean(table["held"]))


# CODE SWEEP
def code_segments(time, up_line, dn_line, code_lines, vdd):
    """Spans of constant code with exactly one of up and dn asserted, as (direction, code, start, stop).

    up_line is upb, low while up is asserted; code_lines are the five code pins, LSB first.
    """
    half = 0.5 * vdd
    code = sum((np.asarray(line) > half).astype(int) << bit for bit, line in enumerate(code_lines))
    up = np.asarray(up_line) < half
    down = np.asarray(dn_line) > half
    direction = np.where(up & ~down, 1, np.where(down & ~up, -1, 0))
    state = direction * 64 + code
    edges = np.nonzero(np.diff(state))[0] + 1
    bounds = np.concatenate(([0], edges, [len(state)]))
    segments = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        start, stop = float(time[first]), float(time[last - 1])
        if direction[first] != 0 and stop - start >= SEGMENT_MIN_S:
            segments.append(("up" if direction[first] > 0 else "down", int(code[first]), start, stop))
    return segments


def sample_mean(time, value, start, stop):
    """Mean of value between the first and last time points within [start, stop].

    Trap integration rings on a current from step to step, but its trapezoidal sum between time
    points is the charge that it moved, so the window ends on time points.
    """
    time = np.asarray(time, dtype=float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 3:
        raise MeasureError(f"fewer than three time points from {start:.4g} to {stop:.4g} s")
    first, last = inside[0], inside[-1]
    return window_integral(time, value, time[first], time[last]) / (time[last] - time[first])


def code_currents(time, current, up_line, dn_line, code_lines, vdd):
    """Pump current at each code and direction, read at the end of each pulse.

    A code read twice in one direction keeps its later reading.
    """
    readings = {}
    for direction, code, start, stop in code_segments(time, up_line, dn_line, code_lines, vdd):
        end = stop - READ_GUARD_S
        readings[(direction, code)] = sample_mean(time, current, end - READ_S, end)
    if not readings:
        raise MeasureError("no code held with up or dn asserted")
    return readings


def code_error_pct(currents):
    """Worst deviation from proportion over codes 4 to 31, up and down, in % of code * I16 / 16."""
    worst = 0.0
    for direction, sign in (("up", 1), ("down", -1)):
        reference = currents.get((direction, CODE_REFERENCE))
        if reference is None:
            raise MeasureError(f"no {direction} current at code {CODE_REFERENCE}")
        if sign * reference <= 0:
            raise MeasureError(f"the {direction} current at code {CODE_REFERENCE} has the wrong sign: "
                               "up and down are swapped")
        for code in CODES_JUDGED:
            if (direction, code) not in currents:
                raise MeasureError(f"no {direction} current at code {code}")
            error = 100 * abs(currents[(direction, code)] / (reference * code / CODE_REFERENCE) - 1)
            worst = max(worst, error)
    return worst


def code_run(path, code, vdd):
    """Up and down current of one code run, which must hold that code on its pins."""
    names = ["time", "ipump", "vd", "code_run", "v(upb)", "v(dn)"] + [f"v(icp{bit})" for bit in range(5)]
    table = read_table(path, names)
    quiet_tank(path, table)
    if int(round(table["code_run"][0])) != code:
        raise MeasureError(f"{path.name} holds the run of code {table['code_run'][0]:g}")
    readings = code_currents(table["time"], table["ipump"], table["v(upb)"], table["v(dn)"],
                             [table[f"v(icp{bit})"] for bit in range(5)], vdd)
    if sorted(readings) != [("down", code), ("up", code)]:
        raise MeasureError(f"{path.name}: read {sorted(readings)}, not code {code} up and down")
    return readings


def driver_skew(time, ref_source, fb_source, ref_pin, fb_pin, vdd):
    """Mean delay from the fb source to the PFD's fb pin less that of ref, so pin offset = source offset + skew."""
    half = 0.5 * vdd
    delays = []
    for source, pin, falling in ((ref_source, ref_pin, False), (fb_source, fb_pin, True)):
        starts = crossings(time, source, half, rising=not falling)
        arrivals = crossings(time, pin, half, rising=True)
        if len(starts) == 0 or len(arrivals) < len(starts):
            raise MeasureError("a clock edge does not reach its PFD pin")
        lags = np.array([arrivals[arrivals >= edge][0] - edge for edge in starts if np.any(arrivals >= edge)])
        if lags.size != len(starts) or np.any(lags > 1e-9):
            raise MeasureError("a PFD pin lags its source by more than 1 ns")
        delays.append(float(np.mean(lags)))
    return delays[1] - delays[0]


def oscillator_run(path):
    table = read_table(path, ["time", "vd", "dv", "band_used"])
    time, value = table["time"], table["vd"]
    start = float(time[-1]) - OSC_WINDOW
    late = value[time >= start]
    if late.size == 0 or 0.5 * (late.max() - late.min()) < OSC_MIN_SWING:
        raise MeasureError(f"{path.name}: no oscillation in the last {OSC_WINDOW * 1e9:g} ns")
    return frequency(time, value, 0.0, start=start), float(table["dv"][0]), int(round(table["band_used"][0]))


def lock_offsets(folder, vdd):
    """Lock offset at each point and the charge curves, offsets at the bench's sources."""
    lock = {}
    curves = {}
    for point, name in POINTS.items():
        offsets, charges, held = point_charges(folder / f"charge_{point}.txt", vdd)
        share, shift = HELD[point]
        if abs(held - (share * vdd + shift)) > 1e-3:
            raise MeasureError(f"{name}: vctrl held at {held:.4f} V, not {share * vdd + shift:.4f} V")
        if len(offsets) != OFFSETS_PER_POINT:
            raise MeasureError(f"{name}: {len(offsets)} offsets read, {OFFSETS_PER_POINT} expected")
        curves[point] = (offsets, charges)
        lock[point] = zero_crossing(offsets, charges)
    return lock, curves


def main(folder):
    folder = Path(folder)
    bias = bias_point(folder / f"charge_{VMID_POINT}.txt")
    vdd = bias["vdd_v"]
    if not 1.5 < vdd < 2.1:
        raise MeasureError(f"supply of {vdd:g} V read from the vmid run")
    sample = is_sample(bias["sample_flag"])

    # static phase error at the PFD pins
    lock, curves = lock_offsets(folder, vdd)
    names = ["time", "v(rs)", "v(fs)", "v(ref)", "v(fb)", "i_pfd", "i_cp", "i_lpf", "i_bias", "i_vwin", "v(upb)",
             "v(dn)", "v(vlow)", "v(vhigh)"]
    table = read_table(folder / f"charge_{VMID_POINT}.txt", names)
    time = table["time"]
    skew = driver_skew(time, table["v(rs)"], table["v(fs)"], table["v(ref)"], table["v(fb)"], vdd)
    phase = {"phase_error_ps": abs(worst_offset([offset + skew for offset in lock.values()])) * 1e12}
    for point, name in POINTS.items():
        phase[f"offset_{name}_ps"] = (lock[point] + skew) * 1e12
    phase["fb_skew_ps"] = skew * 1e12
    mismatch = {name: slope_mismatch_pct(*curves[point]) for point, name in POINTS.items()}
    phase["updown_mismatch_pct"] = worst_mismatch(mismatch.values())
    for name, value in mismatch.items():
        phase[f"updown_{name}_pct"] = value
    if sample:
        for name, value in phase.items():
            emit(name, value)
        return

    # charge gain and current at vmid
    offsets, charges = curves[VMID_POINT]
    gain_near = slope(offsets, charges, NEAR_S)
    q_zero = charge_at(offsets, charges, 0.0)
    wide_offsets, wide_charges, wide_held = point_charges(folder / "charge_wide.txt", vdd)
    if abs(wide_held - HELD[VMID_POINT][0] * vdd) > 1e-3:
        raise MeasureError(f"wide run: vctrl held at {wide_held:.4f} V, not at vmid")
    gain_wide, i_up, i_down = wide_currents(q_zero, wide_offsets, wide_charges)

    # pump codes
    currents = {}
    for code in CODES_RUN:
        currents.update(code_run(folder / f"code_{code}.txt", code, vdd))
    code_error = code_error_pct(currents)

    # reset pulse and power in the read cycle at zero offset
    edges = rising_edges(time, table["v(rs)"], vdd)
    fb_edges = rising_edges(time, vdd - table["v(fs)"], vdd)
    at_zero = [edge for edge in edges[1:] if np.min(np.abs(fb_edges - edge)) < SAME_OFFSET_S]
    if not at_zero:
        raise MeasureError("no read cycle at zero offset in the vmid run")
    edge = at_zero[0]
    half = 0.5 / REF_HZ
    up_width = pulse_width(time, vdd - table["v(upb)"], vdd, edge - half, edge + half)
    down_width = pulse_width(time, table["v(dn)"], vdd, edge - half, edge + half)
    fb_width = pulse_width(time, table["v(fb)"], vdd, edge - half, edge + half)
    start = edge - LEAD_S
    power = {block: -vdd * window_integral(time, table[f"i_{block}"], start, start + 1 / REF_HZ) * REF_HZ
             for block in ("pfd", "cp", "lpf", "bias", "vwin")}
    window = (time >= start) & (time <= start + 1 / REF_HZ)
    flags = int(np.any(table["v(vlow)"][window] > 0.5 * vdd)) + int(np.any(table["v(vhigh)"][window] > 0.5 * vdd))

    # ripple in lock and oscillator gain
    path = folder / "ripple.txt"
    table = read_table(path, ["time", "v(vctrl)", "v(rs)", "v(fs)", "vd"])
    quiet_tank(path, table)
    edges = rising_edges(table["time"], table["v(rs)"], vdd)
    fb_edges = rising_edges(table["time"], vdd - table["v(fs)"], vdd)
    if len(edges) < RIPPLE_CYCLES + 2:
        raise MeasureError(f"ripple run has {len(edges)} reference edges")
    ripple_offset = float(np.median([fb_edges[np.argmin(np.abs(fb_edges - e))] - e for e in edges]))
    if abs(ripple_offset - lock[VMID_POINT]) > LOCK_TOLERANCE_S:
        raise MeasureError(f"ripple run at {ripple_offset * 1e12:.1f} ps, lock at {lock[VMID_POINT] * 1e12:.1f} ps")
    stop = edges[-1]
    ripple = fundamental(table["time"], table["v(vctrl)"], stop - RIPPLE_CYCLES / REF_HZ, stop, REF_HZ)
    runs = [oscillator_run(folder / "osc_lo.txt"), oscillator_run(folder / "osc_hi.txt")]
    (f_low, dv_low, band_low), (f_high, dv_high, band_high) = sorted(runs, key=lambda run: run[1])
    if band_low != band_high or not math.isclose(dv_high - dv_low, OSC_STEP_V, rel_tol=1e-6):
        raise MeasureError("oscillator runs differ in band or are not 100 mV apart")
    kvco = (f_high - f_low) / (dv_high - dv_low)
    spur = spur_dbc(kvco, ripple)

    for name, value in phase.items():
        emit(name, value)
    emit("fb_width_ns", fb_width * 1e9)
    emit("charge_gain_fc_ns", gain_near * 1e6)
    emit("charge_gain_wide_fc_ns", gain_wide * 1e6)
    emit("icp_code16_ua", gain_wide * 1e6)
    for code in (1, 31):
        emit(f"icp_code{code}_ua", 0.5 * (currents[("up", code)] - currents[("down", code)]) * 1e6)
    emit("code_error_pct", code_error)
    emit("updown_wide_pct", 200 * (i_up - i_down) / (i_up + i_down))
    emit("reset_pulse_ps", 0.5 * (up_width + down_width) * 1e12)
    emit("ripple_uv", ripple * 1e6)
    emit("kvco_mhz_v", kvco / 1e6)
    emit("vco_band", band_low)
    emit("vco_vmid_mhz", 0.5 * (f_low + f_high) / 1e6)
    emit("ref_spur_dbc", spur)
    for block, watts in power.items():
        emit(f"power_{block}_uw", watts * 1e6)
    emit("vwin_flags_vmid", flags)
    for name in ("vlo", "vmid", "vhi", "vvar"):
        emit(f"{name}_frac", bias[f"v({name})"] / vdd)
    emit("iref_ua", bias["iref_a"] * 1e6)
    emit("vtail_v", bias["v(vtail)"])


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"pfdcp_post: {error}", file=sys.stderr)
        sys.exit(1)
