import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dacite_lo.tailramp import RampError, pick_tail_code, ramp_runs
from dacite_lo.waves import MeasureError, crossings, emit, frequency, read_table

# BENCH TIMING, AS IN tb/vco.sp
KICK_TIME = 1.0e-9
KICK_END = 1.1e-9
STARTUP_WINDOW = 40e-9
RUN_WINDOW = 40e-9
BENCH_WINDOW = 20e-9                        # band runs of tb/vco.sp, 80 ns long
GROWTH_WINDOW = 20e-9
STEP_TIME = 250e-9
STEP_EDGE = 0.2e-9
STEP_VOLTS = 0.1
VCTRL_POINTS = (0, 1, 2)                    # low vwin threshold, vmid, high vwin threshold
BANDS = range(16)
CHANNEL5_HZ = 403.65e6
LOAD_FREQUENCY_HZ = 100e3

DECAY_TOLERANCE = 0.01
CHANNEL5_TIE_HZ = 1e6
SETTLE_SPAN = 160e-9
SETTLE_TOLERANCE = 0.02
VCTRL_TOLERANCE = 2e-3


# ENVELOPE
def envelope(time, value):
    """Peak amplitude of each cycle between rising zero crossings, at the cycle's middle."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = crossings(time, value, 0.0)
    if len(edges) < 2:
        return np.array([]), np.array([])
    index = np.searchsorted(time, edges)
    middles, amplitudes = [], []
    for start, stop, t0, t1 in zip(index[:-1], index[1:], edges[:-1], edges[1:]):
        cycle = value[start:stop]
        if cycle.size < 4:
            continue
        middles.append(0.5 * (t0 + t1))
        amplitudes.append(0.5 * (_peak(cycle, 1) - _peak(cycle, -1)))
    return np.array(middles), np.array(amplitudes)


def _peak(cycle, sign):
    """Highest (sign 1) or lowest (sign -1) value of a cycle, through a parabola at its extreme.

    A run of 20 to 25 points a cycle samples a crest up to 1 % low, which the parabola removes.
    """
    index = int(np.argmax(sign * cycle))
    if index == 0 or index == cycle.size - 1:
        return float(cycle[index])
    before, at, after = cycle[index - 1:index + 2]
    bend = before - 2 * at + after
    if bend * sign >= 0:
        return float(at)
    return float(at - 0.125 * (after - before) ** 2 / bend)


def window_amplitude(middles, amplitudes, start, stop):
    chosen = amplitudes[(middles >= start) & (middles < stop)]
    if chosen.size < 4:
        raise MeasureError(f"fewer than 4 cycles between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(chosen.mean())


def check_growing(time, value, window, label):
    """Amplitude over the last window against the one before; a decay of over 1 % is an error."""
    end = float(time[-1])
    middles, amplitudes = envelope(time, value)
    if middles.size == 0:
        raise MeasureError(f"{label}: no oscillation")
    earlier = window_amplitude(middles, amplitudes, end - 2 * window, end - window)
    last = window_amplitude(middles, amplitudes, end - window, end)
    if last < (1 - DECAY_TOLERANCE) * earlier:
        raise MeasureError(f"{label}: decaying envelope ({earlier * 1e3:.1f} mV then {last * 1e3:.1f} mV)")
    return earlier, last


# WINDOW
def _rising_sweep(path, names):
    table = read_table(path, names)
    vctrl = table["v(vctrl)"]
    if vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
        raise MeasureError(f"{path}: vctrl is not a rising sweep")
    return table


def _single_crossing(path, vctrl, flag, values, half, falling):
    wanted = crossings(vctrl, values, half, rising=not falling)
    other = crossings(vctrl, values, half, rising=falling)
    if len(wanted) != 1 or len(other):
        raise MeasureError(f"{path}: {flag} crosses half the supply {len(wanted)} times "
                           f"the expected way and {len(other)} times the other")
    return float(wanted[0])


def window_thresholds(path, fine=None):
    """vwin thresholds and bias levels from the DC sweep of vctrl.

    The low threshold is where vlow falls through half the supply as vctrl rises, the high one
    where vhigh rises through it. Each flag must cross exactly once, and the thresholds must lie
    outside vlo and vhi. fine maps a flag to a finer sweep around its crossing, which then gives
    that threshold; its crossing must lie within one step of the coarse one.
    """
    names = ["v(vctrl)", "v(vlow)", "v(vhigh)", "v(vlo)", "v(vmid)", "v(vhi)", "v(vvar)", "v(vtail)",
             "v(vdd_vco)"]
    table = _rising_sweep(path, names)
    vctrl = table["v(vctrl)"]
    half = 0.5 * float(np.median(table["v(vdd_vco)"]))
    step = float(np.max(np.diff(vctrl)))
    found = {}
    for flag, falling in (("v(vlow)", True), ("v(vhigh)", False)):
        found[flag] = _single_crossing(path, vctrl, flag, table[flag], half, falling)
        if fine is None:
            continue
        if flag not in fine:
            raise MeasureError(f"no fine sweep of {flag}")
        sweep = _rising_sweep(fine[flag], ["v(vctrl)", flag, "v(vdd_vco)"])
        fine_half = 0.5 * float(np.median(sweep["v(vdd_vco)"]))
        crossing = _single_crossing(fine[flag], sweep["v(vctrl)"], flag, sweep[flag], fine_half,
                                    falling)
        if abs(crossing - found[flag]) > step:
            raise MeasureError(f"{fine[flag]}: {flag} crosses at {crossing:.4f} V, over one step "
                               f"from {found[flag]:.4f} V in the whole sweep")
        found[flag] = crossing
    levels = {name: float(np.median(table[f"v({name})"]))
              for name in ("vlo", "vmid", "vhi", "vvar", "vtail")}
    result = {"low": found["v(vlow)"], "high": found["v(vhigh)"], **levels}
    if not result["low"] < levels["vlo"] < levels["vmid"] < levels["vhi"] < result["high"]:
        raise MeasureError(f"{path}: thresholds {result['low']:.3f} and {result['high']:.3f} V do "
                           f"not enclose vlo {levels['vlo']:.3f} and vhi {levels['vhi']:.3f} V")
    return result


def run_vctrl(path):
    return float(np.median(read_table(path, ["v(vctrl)"])["v(vctrl)"]))


# FREQUENCY WITH TRAP'S LAG UNDONE
def fine_crossings(time, value, rising=True):
    """Zero crossings through a cubic on the two points either side.

    At 25 points a cycle a straight line between two points reads a sine's frequency over 20 ns
    up to 2e-6 off, and the cubic under 1e-7.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    index = index[(index >= 1) & (index + 2 < time.size)]
    points = np.stack([index - 1, index, index + 1, index + 2], axis=1)
    knots, values = time[points], value[points]
    root = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    for _ in range(4):
        level = np.zeros_like(root)
        slope = np.zeros_like(root)
        for j in range(4):
            others = [knots[:, k] for k in range(4) if k != j]
            scale = values[:, j] / np.prod([knots[:, j] - other for other in others], axis=0)
            a, b, c = (root - other for other in others)
            level += scale * a * b * c
            slope += scale * (a * b + b * c + a * c)
        root = root - level / slope
    if np.any((root < time[index]) | (root > time[index + 1])):
        raise MeasureError("a zero crossing left its own step")
    return root


def trap_frequency(time, edges, spacing=0.5):
    """Frequency from zero crossings spacing cycles apart, with trap integration's lag put back.

    The period is the least-squares slope of the crossing times. Trap turns an LC's phase by
    2 atan(omega h / 2) in a step of h, not by omega h, so it reads the frequency low by about
    (omega h)^2 / 12. The lag is undone from the steps that the run took between the crossings.
    """
    if len(edges) < 5:
        raise MeasureError(f"only {len(edges)} zero crossings in a span")
    read = 1 / np.polyfit(spacing * np.arange(len(edges)), edges, 1)[0]
    first = max(int(np.searchsorted(time, edges[0])) - 1, 0)
    last = int(np.searchsorted(time, edges[-1]))
    starts, ends = time[first:last], time[first + 1:last + 1]
    steps = ends - starts
    share = (np.minimum(ends, edges[-1]) - np.maximum(starts, edges[0])) / steps
    omega = 2 * np.pi * read
    for _ in range(4):
        turned = np.sum(share * 2 * np.arctan(omega * steps / 2))
        omega *= 2 * np.pi * read * (edges[-1] - edges[0]) / turned
    return omega / (2 * np.pi)


def late_frequency(time, value, window=BENCH_WINDOW):
    """Frequency over the last window of a run, from both edges of every cycle."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    late = time >= time[-1] - window - 1e-9
    time, value = time[late], value[late]
    edges = np.sort(np.concatenate((fine_crossings(time, value),
                                    fine_crossings(time, value, rising=False))))
    return trap_frequency(time, edges[edges >= time[-1] - window])


# RUNS
def band_run(path, window=BENCH_WINDOW):
    """Frequency and amplitude over the last window of a band run, after the envelope check."""
    table = read_table(path, ["time", "vd"])
    time, value = table["time"], table["vd"]
    check_growing(time, value, GROWTH_WINDOW, Path(path).name)
    middles, amplitudes = envelope(time, value)
    end = float(time[-1])
    amplitude = window_amplitude(middles, amplitudes, end - window, end)
    try:
        hertz = late_frequency(time, value, window)
    except MeasureError as error:
        raise MeasureError(f"{Path(path).name}: {error}") from None
    return hertz, amplitude


def frequency_run(path, window=RUN_WINDOW):
    """Frequency and amplitude over the last window of one run, after the envelope check."""
    table = read_table(path, ["time", "vd"])
    time, value = table["time"], table["vd"]
    _, amplitude = check_growing(time, value, window, Path(path).name)
    hertz = frequency(time, value, 0.0, start=float(time[-1]) - window)
    return hertz, amplitude


def run_power(path, vdd, window=RUN_WINDOW):
    """Mean supply power of each block over the last window, in watts."""
    keys = ["core", "lobuf", "divbuf", "bias", "vwin"]
    names = ["i(vcore)", "i(vlobuf)", "i(vdivbuf)", "i(vbias)", "i(vvwin)"]
    table = read_table(path, ["time"] + names)
    time = table["time"]
    chosen = time >= time[-1] - window
    if chosen.sum() < 10:
        raise MeasureError(f"{path}: too few points for power")
    power = {}
    for name, key in zip(names, keys):
        current = table[name]
        charge = np.trapezoid(current[chosen], time[chosen])
        power[key] = -vdd * charge / (time[chosen][-1] - time[chosen][0])
    return power


def drain_over_supply(path, window=RUN_WINDOW):
    """Highest excursion of the top varactor section's drains above the n-well (vdd), in volts."""
    table = read_table(path, ["time", "v(vdd_vco)", "v(xvco.xvaractor.xp_high)"])
    chosen = table["time"] >= table["time"][-1] - window
    return float(np.max(table["v(xvco.xvaractor.xp_high)"][chosen] - table["v(vdd_vco)"][chosen]))


def clock_swing(path, vdd, window=RUN_WINDOW):
    table = read_table(path, ["time", "v(clk)"])
    chosen = table["time"] >= table["time"][-1] - window
    clock = table["v(clk)"][chosen]
    return (clock.max() - clock.min()) / vdd


def lo_swing(path, window=BENCH_WINDOW):
    """Smaller swing of lo_p and lo_n over the last window, as a share of the run's supply.

    Each output is cut into cycles at its rising crossings of its own midpoint. The swing runs
    from the lowest crest to the highest trough of those cycles, each clipped to the rails, so a
    single full cycle can't hide weak ones and an overshoot past one rail can't make up for a
    level short of the other.
    """
    names = ["time", "v(vdd_vco)", "v(lo_p)", "v(lo_n)"]
    table = read_table(path, names)
    chosen = table["time"] >= table["time"][-1] - window
    time = table["time"][chosen]
    vdd = float(np.median(table["v(vdd_vco)"][chosen]))
    if vdd <= 0:
        raise MeasureError(f"{Path(path).name}: supply {vdd:.3f} V")
    shares = []
    for name in names[2:]:
        value = table[name][chosen]
        middle = 0.5 * (value.max() + value.min())
        index = np.searchsorted(time, crossings(time, value, middle))
        if index.size < 5:
            raise MeasureError(f"{Path(path).name}: {name} switches fewer than 4 times "
                               f"in the last {window * 1e9:.0f} ns")
        cycles = [value[start:stop] for start, stop in zip(index[:-1], index[1:])]
        crest = min(min(float(cycle.max()), vdd) for cycle in cycles)
        trough = max(max(float(cycle.min()), 0.0) for cycle in cycles)
        shares.append((crest - trough) / vdd)
    return min(shares)


def check_settled(middles, amplitudes, stop, span=SETTLE_SPAN):
    """Envelope over the last span of the run; its spread must stay within the tolerance.

    Returns the mean amplitude there. An envelope that still grows, or dies, over the span fails.
    """
    chosen = amplitudes[(middles >= stop - span) & (middles <= stop)]
    if chosen.size < 8:
        raise MeasureError(f"start-up: fewer than 8 cycles in the last {span * 1e9:.0f} ns")
    mean = float(chosen.mean())
    if mean <= 0 or (chosen.max() - chosen.min()) > SETTLE_TOLERANCE * mean:
        raise MeasureError(f"start-up: envelope not settled over the last {span * 1e9:.0f} ns "
                           f"({chosen[0] * 1e3:.1f} mV to {chosen[-1] * 1e3:.1f} mV)")
    return mean


def startup(path):
    """Start-up time to 90 % of the steady amplitude, steady amplitude and kick size."""
    table = read_table(path, ["time", "vd", "v(vdd_vco)"])
    time, value = table["time"], table["vd"]
    kicked = (time > KICK_END) & (time < KICK_END + 1.5e-9)
    if not kicked.any():
        raise MeasureError(f"{path}: no samples after the kick")
    kick = float(np.abs(value[kicked]).max())
    middles, amplitudes = envelope(time, value)
    if middles.size == 0:
        raise MeasureError(f"{path}: no oscillation after the kick")
    check_growing(time, value, STARTUP_WINDOW, "start-up")
    steady = check_settled(middles, amplitudes, float(time[-1]))
    if steady < 20 * kick:
        raise MeasureError(f"start-up: amplitude {steady * 1e3:.2f} mV never grew from the "
                           f"{kick * 1e3:.2f} mV kick")
    level = 0.9 * steady
    index = int(np.argmax(amplitudes >= level))
    if index == 0:
        raise MeasureError("start-up: the first cycle is already at 90 % of the steady amplitude")
    a0, a1 = amplitudes[index - 1], amplitudes[index]
    reached = middles[index - 1] + (middles[index] - middles[index - 1]) * (level - a0) / (a1 - a0)
    return float(reached - KICK_TIME), steady, kick, float(np.median(table["v(vdd_vco)"]))


def step_response(path):
    """Gain from the vctrl step and the time to 63 % of the frequency change."""
    table = read_table(path, ["time", "vd"])
    time, value = table["time"], table["vd"]
    check_growing(time, value, RUN_WINDOW, Path(path).name)
    edges = fine_crossings(time, value)
    if len(edges) < 20:
        raise MeasureError(f"{path}: too few cycles")
    middles = 0.5 * (edges[:-1] + edges[1:])
    cycle = 1.0 / np.diff(edges)
    smooth = np.convolve(cycle, np.ones(3) / 3, mode="same")
    before = (middles > STEP_TIME - 50e-9) & (middles < STEP_TIME)
    after = middles > time[-1] - 50e-9
    if before.sum() < 8 or after.sum() < 8:
        raise MeasureError(f"{path}: run too short around the step")
    f_before = trap_frequency(time, edges[(edges > STEP_TIME - 50e-9) & (edges < STEP_TIME)], 1)
    f_after = trap_frequency(time, edges[edges > time[-1] - 50e-9], 1)
    if f_after <= f_before:
        raise MeasureError(f"{path}: frequency did not rise with vctrl "
                           f"({f_before / 1e6:.3f} then {f_after / 1e6:.3f} MHz)")
    # the cycles are read raw, so the 63 % level is set between raw readings too
    raw_before, raw_after = cycle[before].mean(), cycle[after].mean()
    target = raw_before + (1 - math.exp(-1)) * (raw_after - raw_before)
    late = (middles > STEP_TIME + STEP_EDGE) & (smooth >= target)
    late[[0, -1]] = False
    if not late.any():
        raise MeasureError(f"{path}: frequency never reached 63 % of its step")
    tau = float(middles[late][0] - STEP_TIME - STEP_EDGE / 2)
    return (f_after - f_before) / STEP_VOLTS, tau


def vctrl_load(path):
    """Equivalent capacitance and series resistance of the vctrl input at 100 kHz."""
    table = read_table(path, ["frequency", "yr", "yi"])
    hertz = table["frequency"]
    index = int(np.argmin(np.abs(np.log(hertz / LOAD_FREQUENCY_HZ))))
    if abs(hertz[index] / LOAD_FREQUENCY_HZ - 1) > 0.01:
        raise MeasureError(f"{path}: no point at 100 kHz")
    admittance = complex(table["yr"][index], table["yi"][index])
    if admittance.imag <= 0 or admittance.real < 0:
        raise MeasureError(f"{path}: vctrl input is not a lossy capacitance ({admittance:.3e} S)")
    capacitance = admittance.imag / (2 * math.pi * hertz[index])
    resistance = (1 / admittance).real
    return capacitance, resistance


# BAND TABLE
def band_overlap(table):
    """Smallest overlap of adjacent bands, in percent of their step.

    table maps a band to its frequencies at the low vwin threshold, vmid and the high threshold.
    Bands are ordered by their vmid frequency. For each neighbouring pair, lower and higher, the
    overlap is the highest frequency of the lower band less the lowest frequency of the higher
    band, over the step between their vmid frequencies. Returns the smallest share and its pair.
    """
    if len(table) < 2:
        raise MeasureError("overlap needs two bands or more")
    order = sorted(table, key=lambda band: table[band][1])
    worst = None
    for lower, higher in zip(order[:-1], order[1:]):
        step = table[higher][1] - table[lower][1]
        if step <= 0:
            raise MeasureError(f"bands {lower} and {higher} share a vmid frequency")
        share = 100 * (max(table[lower]) - min(table[higher])) / step
        if worst is None or share < worst[0]:
            worst = (share, lower, higher)
    return worst


def nearest_band(table, target=CHANNEL5_HZ):
    return min(table, key=lambda band: abs(table[band][1] - target))


def check_stepped_band(table, stepped, target=CHANNEL5_HZ):
    """The deck's band for the step and tap runs, against the band nearest channel 5.

    The deck picks it from four periods after 60 ns, read with linear crossings and from rising
    edges alone, while the drains still drift by a few hundred kHz. A band whose distance from
    channel 5 is within CHANNEL5_TIE_HZ of the nearest one's is therefore accepted.
    """
    nearest = nearest_band(table, target)
    if stepped not in table:
        raise MeasureError(f"step run on band {stepped}, which has no band runs")
    excess = abs(table[stepped][1] - target) - abs(table[nearest][1] - target)
    if excess > CHANNEL5_TIE_HZ:
        raise MeasureError(f"step run on band {stepped}, but band {nearest} is nearest channel 5")
    return stepped


# TRIM CHORD
def chord_gain(low_path, high_path, window=BENCH_WINDOW):
    """Gain between the two tap runs, from each run's own vctrl, in Hz/V."""
    volts, hertz = [], []
    for path in (low_path, high_path):
        volts.append(run_vctrl(path))
        hertz.append(band_run(path, window)[0])
    if volts[1] - volts[0] < 0.1:
        raise MeasureError(f"{Path(high_path).name}: vctrl {volts[1]:.4f} V is not above "
                           f"{volts[0]:.4f} V of {Path(low_path).name}")
    gain = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    if gain <= 0:
        raise MeasureError(f"frequency falls from {hertz[0] / 1e6:.3f} to {hertz[1] / 1e6:.3f} MHz "
                           "between the taps")
    return gain


def chord_runs(folder, band):
    """Tap runs of the step run's band: vlo (vc_mode 4) and vhi (5)."""
    runs = sorted(Path(folder).glob("chord*_*.txt"))
    expected = [Path(folder) / f"chord{band}_{mode}.txt" for mode in (4, 5)]
    if runs != sorted(expected):
        names = ", ".join(path.name for path in runs) or "none"
        raise MeasureError(f"expected the tap runs of band {band}, found {names}")
    return expected


# BENCH
# TAIL RAMP
def ramp_trip(folder, vdd):
    """Band 8 amplitudes either side of the detector's threshold: the lowest that read high and the
    one that read low, each only if the ramp has it."""
    try:
        reads = ramp_runs(folder, vdd)
    except RampError as error:
        raise MeasureError(str(error)) from None
    trip = {}
    highs = [code for code, ok in reads if ok]
    lows = [code for code, ok in reads if not ok]
    if highs:
        trip["high"] = frequency_run(Path(folder) / f"ramp{highs[-1]}.txt")[1]
    if lows:
        trip["low"] = frequency_run(Path(folder) / f"ramp{lows[0]}.txt")[1]
    if "high" in trip and "low" in trip and trip["low"] >= trip["high"]:
        raise MeasureError(f"amp_ok read low at {trip['low'] * 1e3:.1f} mV and high at {trip['high'] * 1e3:.1f} mV")
    trip["code15"] = frequency_run(Path(folder) / "ramp15.txt")[1]
    return trip


def main(folder):
    folder = Path(folder)
    window = window_thresholds(folder / "window.txt", {"v(vlow)": folder / "window_low.txt",
                                                       "v(vhigh)": folder / "window_high.txt"})
    levels = {0: window["low"], 1: window["vmid"], 2: window["high"]}
    startup_s, amplitude, kick, vdd = startup(folder / "startup.txt")
    if abs(run_vctrl(folder / "startup.txt") - window["low"]) > VCTRL_TOLERANCE:
        raise MeasureError("start-up run is not at the low threshold")

    try:
        tail_code, cal_fail = pick_tail_code(ramp_runs(folder, vdd))
    except RampError as error:
        raise MeasureError(str(error)) from None
    kept = read_table(folder / "tail_code.txt", ["tail_code"])["tail_code"]
    if len(kept) != 1 or kept[0] != tail_code:
        raise MeasureError(f"the deck ran at tail code {kept}, the ramp's rule gives {tail_code}")
    trip = ramp_trip(folder, vdd)

    table, runs, amplitudes, swings = {}, {}, [], {}
    for band in BANDS:
        row = []
        for point in VCTRL_POINTS:
            path = folder / f"freq{band}_{point}.txt"
            used = run_vctrl(path)
            if abs(used - levels[point]) > VCTRL_TOLERANCE:
                raise MeasureError(f"{path.name}: vctrl {used:.4f} V, not {levels[point]:.4f} V")
            hertz, amplitude_run = band_run(path)
            amplitudes.append(amplitude_run)
            swings[band, point] = amplitude_run
            row.append(hertz)
            runs[band, point] = path
        table[band] = row
    share, lower, higher = band_overlap(table)

    steps = sorted(folder.glob("step*.txt"))
    if len(steps) != 1:
        raise MeasureError(f"{folder}: expected one step run, found {len(steps)}")
    stepped = int(re.fullmatch(r"step(-?\d+)\.txt", steps[0].name).group(1))
    chosen = check_stepped_band(table, stepped)
    gain, tau = step_response(steps[0])
    tap_low, tap_high = chord_runs(folder, chosen)
    for path, level in ((tap_low, window["vlo"]), (tap_high, window["vhi"])):
        if abs(run_vctrl(path) - level) > VCTRL_TOLERANCE:
            raise MeasureError(f"{path.name}: vctrl {run_vctrl(path):.4f} V, not {level:.4f} V")
    chord = chord_gain(tap_low, tap_high)
    capacitance, resistance = vctrl_load(folder / "vctrl_ac.txt")
    power = run_power(runs[chosen, 1], vdd, BENCH_WINDOW)
    swing = min(clock_swing(path, vdd, BENCH_WINDOW) for path in runs.values())
    lo = min(lo_swing(path) for path in runs.values())
    drain = max(drain_over_supply(path, BENCH_WINDOW) for path in runs.values())

    emit("vwin_low_v", window["low"])
    emit("vwin_high_v", window["high"])
    emit("vlo_v", window["vlo"])
    emit("vmid_v", window["vmid"])
    emit("vhi_v", window["vhi"])
    emit("vvar_v", window["vvar"])
    emit("vtail_v", window["vtail"])
    emit("startup_ns", startup_s * 1e9)
    emit("amplitude_mv", amplitude * 1e3)
    emit("kick_mv", kick * 1e3)
    emit("f_low_mhz", min(min(row) for row in table.values()) / 1e6)
    emit("f_high_mhz", max(max(row) for row in table.values()) / 1e6)
    emit("overlap_min_pct", share)
    emit("overlap_min_band", lower)
    emit("band_ch5", chosen)
    emit("kvco_mhz_v", gain / 1e6)
    emit("tau_var_ns", tau * 1e9)
    emit("chord_mhz_v", chord / 1e6)
    emit("chord_ratio", chord / gain, 4)
    emit("cvar_pf", capacitance * 1e12)
    emit("rvar_kohm", resistance / 1e3)
    for band in BANDS:
        emit(f"f_band{band:02d}_mhz", table[band][1] / 1e6)
    emit("p_core_mw", power["core"] * 1e3)
    emit("p_lobuf_mw", power["lobuf"] * 1e3)
    emit("p_divbuf_mw", power["divbuf"] * 1e3)
    emit("p_bias_mw", power["bias"] * 1e3)
    emit("p_vwin_mw", power["vwin"] * 1e3)
    emit("i_core_ma", power["core"] / vdd * 1e3)
    emit("clk_swing_pct", 100 * swing)
    emit("lobuf_swing_min_pct", 100 * lo)
    emit("amplitude_min_mv", min(amplitudes) * 1e3)
    emit("amplitude_max_mv", max(amplitudes) * 1e3)
    emit("amplitude_band15_low_mv", swings[15, 0] * 1e3)
    emit("drain_over_vdd_mv", drain * 1e3)
    emit("tail_code", tail_code)
    emit("tail_cal_fail", int(cal_fail))
    for name in ("high", "low"):
        if name in trip:
            emit(f"amp_ok_{name}_mv", trip[name] * 1e3)
    emit("amplitude_code15_band8_mv", trip["code15"] * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
