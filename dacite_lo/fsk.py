import math
from pathlib import Path

import numpy as np
from scipy import optimize, signal, special

from dacite_lo.waves import MeasureError

F_REF = 32e6
BIT_RATE = 200e3
BIT_S = 1 / BIT_RATE
BT = 0.5
PHASES = 8                               # table samples a bit
SAMPLE_S = BIT_S / PHASES
FRACTION_LSB_HZ = F_REF / 2**20
DEVIATION_LSB = 1638
DEVIATION_HZ = DEVIATION_LSB * FRACTION_LSB_HZ   # 49.988 kHz
PN9_BITS = 511
EDGE_BITS = 3                            # symbols left out at each end of the pattern
SPECTRUM_SEGMENT_S = 512e-6              # Hann segments, about 2.9 kHz of resolution bandwidth


# PATTERN AND PULSE
def pn9(count=PN9_BITS, seed=0x1FF):
    """x^9 + x^5 + 1, the first output bit being the register's lowest."""
    if not 0 < seed < 512:
        raise MeasureError(f"PN9 seed {seed} must be 1 to 511")
    state = seed
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        state = (state >> 1) | ((((state >> 4) ^ state) & 1) << 8)
    return np.array(bits, dtype=int)


def sigma_bits(bt=BT):
    """Standard deviation of a Gaussian filter of the given BT, in bit periods."""
    return math.sqrt(math.log(2)) / (2 * math.pi * bt)


def frequency_pulse(t, sigma=None):
    """A one-bit rectangle through a Gaussian of standard deviation sigma (bit periods); t in bit
    periods from the bit's centre."""
    sigma = sigma_bits() if sigma is None else sigma
    scale = math.sqrt(2) * sigma
    t = np.asarray(t, dtype=float)
    return 0.5 * (special.erf((t + 0.5) / scale) - special.erf((t - 0.5) / scale))


def ideal_frequency(bits, times, first_bit_s=0.0, received=False, deviation=DEVIATION_HZ):
    """GFSK frequency (Hz from the carrier) at the given times, bit k centred at
    first_bit_s + (k + 1/2) T. received=True adds the receive filter, a second Gaussian of BT 0.5."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bit pattern must be a list of 0 and 1")
    sigma = sigma_bits() * (math.sqrt(2) if received else 1.0)
    t = (np.asarray(times, dtype=float) - first_bit_s) / BIT_S - 0.5
    signs = 2 * bits - 1
    reach = int(math.ceil(6 * sigma)) + 1
    result = np.zeros_like(t)
    index = np.floor(t + 0.5).astype(int)
    for shift in range(-reach, reach + 1):
        k = index + shift
        inside = (k >= 0) & (k < len(bits))
        result[inside] += signs[k[inside]] * frequency_pulse(t[inside] - k[inside], sigma)
    return deviation * result


def table_frequency(table, bits, step_s):
    """lo_tx's table held over each sample, with bit j of the pattern centred at (j + 1/2) T. The
    table reads the bits either side, so the first and last bit of the pattern are left out and the
    grid runs from T to (n - 1) T. Returns the grid and the frequency (Hz)."""
    table = np.asarray(table, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if table.shape != (64,):
        raise MeasureError(f"the table has {table.size} values, not 64")
    per_sample = SAMPLE_S / step_s
    if abs(per_sample - round(per_sample)) > 1e-9 or round(per_sample) < 1:
        raise MeasureError(f"a step of {step_s:g} s does not divide the {SAMPLE_S:g} s sample")
    values = []
    for j in range(1, len(bits) - 1):
        pattern = 4 * bits[j - 1] + 2 * bits[j] + bits[j + 1]
        values.extend(table[8 * pattern:8 * pattern + 8])
    freq = np.repeat(values, int(round(per_sample))) * FRACTION_LSB_HZ
    return BIT_S + step_s * np.arange(len(freq)), freq


# RECEIVER
def uniform_step(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3 or not np.all(np.isfinite(time)):
        raise MeasureError("a trace needs at least three finite times")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasureError("the trace's times are not evenly spaced")
    return step


def frequency_from_phase(time, phase):
    """Mean frequency over each step of a phase trace (cycles), at the step's middle."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.shape != phase.shape or not np.all(np.isfinite(phase)):
        raise MeasureError("the phase trace is garbled")
    step = uniform_step(time)
    return time[:-1] + step / 2, np.diff(phase) / step


def receive_filter(freq, step_s, bt=BT):
    """The receiver's Gaussian of the given BT over a frequency trace; returns the filtered trace and
    the number of points at each end that the kernel does not cover."""
    sigma = sigma_bits(bt) * BIT_S / step_s
    reach = int(math.ceil(6 * sigma))
    kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) / sigma) ** 2)
    return np.convolve(freq, kernel / kernel.sum(), mode="same"), reach


def fsk_error(time, freq, bits, first_bit_s, symbols=None, reference=None, search_s=(-2e-6, 10e-6),
              deviation=DEVIATION_HZ):
    """Rms error at symbol centres, in % of the deviation, of a frequency trace (Hz from the carrier)
    against GFSK, both through the receive filter, after the delay and offset that fit best.

    bits is every bit sent, bit k centred at first_bit_s + (k + 1/2) T, and symbols the indices that
    count. reference is None for ideal GFSK, or (time, freq) of another trace to compare with."""
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if time.shape != freq.shape or not np.all(np.isfinite(freq)):
        raise MeasureError("the frequency trace is garbled")
    step = uniform_step(time)
    bits = np.asarray(bits)
    symbols = np.arange(len(bits)) if symbols is None else np.asarray(symbols)
    if len(symbols) < 16:
        raise MeasureError(f"only {len(symbols)} symbols to judge")
    centres = first_bit_s + (symbols + 0.5) * BIT_S

    filtered, reach = receive_filter(freq, step)
    valid = (time[reach], time[-1 - reach])
    if centres[0] + search_s[0] < valid[0] or centres[-1] + search_s[1] > valid[1]:
        raise MeasureError(f"the trace ({time[0]:.6g} to {time[-1]:.6g} s) does not cover the symbols "
                           f"({centres[0]:.6g} to {centres[-1]:.6g} s) with the delay search and filter")
    if reference is None:
        expected = ideal_frequency(bits, centres, first_bit_s, received=True, deviation=deviation)
    else:
        ref_time, ref_freq = (np.asarray(value, dtype=float) for value in reference)
        ref_step = uniform_step(ref_time)
        ref_filtered, ref_reach = receive_filter(ref_freq, ref_step)
        if centres[0] < ref_time[ref_reach] or centres[-1] > ref_time[-1 - ref_reach]:
            raise MeasureError("the reference trace does not cover the symbols")
        expected = np.interp(centres, ref_time, ref_filtered)

    def rms(delay):
        difference = np.interp(centres + delay, time, filtered) - expected
        return math.sqrt(np.mean((difference - np.mean(difference)) ** 2))

    grid = np.arange(search_s[0], search_s[1] + step / 2, step)
    errors = [rms(delay) for delay in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 2, 0)], grid[min(best + 2, len(grid) - 1)]
    result = optimize.minimize_scalar(rms, bounds=(low, high), method="bounded",
                                      options={"xatol": step * 1e-3})
    delay = float(result.x)
    if best in (0, len(grid) - 1):
        raise MeasureError(f"the best delay {delay * 1e6:.3f} us lies at the end of the search")
    offset = float(np.mean(np.interp(centres + delay, time, filtered) - expected))
    return {"error_pct": 100 * rms(delay) / deviation, "delay_s": delay, "offset_hz": offset,
            "symbols": len(symbols)}


# SPECTRUM
def bandwidth_20db(time, phase, segment_s=SPECTRUM_SEGMENT_S):
    """Width (Hz) between the outermost points where the spectrum of exp(j 2 pi phase) falls 20 dB
    below its peak; phase in cycles from the carrier on an even grid."""
    step = uniform_step(time)
    phase = np.asarray(phase, dtype=float)
    if phase.shape != np.shape(time) or not np.all(np.isfinite(phase)):
        raise MeasureError("the phase trace is garbled")
    points = int(round(segment_s / step))
    if len(phase) < 2 * points:
        raise MeasureError(f"{len(phase)} points hold fewer than two spectrum segments of {points}")
    freq, power = signal.welch(np.exp(2j * np.pi * phase), fs=1 / step, window="hann", nperseg=points,
                               noverlap=points // 2, detrend=False, return_onesided=False)
    order = np.argsort(freq)
    freq, level = freq[order], 10 * np.log10(power[order] / np.max(power))
    above = np.nonzero(level >= -20)[0]
    first, last = above[0], above[-1]
    if first == 0 or last == len(freq) - 1:
        raise MeasureError("the spectrum stays within 20 dB of its peak to the edge of the span")
    low = np.interp(-20, [level[first - 1], level[first]], [freq[first - 1], freq[first]])
    high = np.interp(-20, [level[last + 1], level[last]], [freq[last + 1], freq[last]])
    return float(high - low)


# CHANNELS
def worst(values):
    """The channel with the largest figure, from a mapping of channel to figure."""
    if not values:
        raise MeasureError("no channel ran")
    channel = max(values, key=lambda key: values[key])
    return channel, values[channel]


# LINEAR LOOP
def apply_response(freq, step_s, response):
    """A frequency trace through a linear response, response(f) being its complex gain at f (Hz).
    The trace is padded with its end values to twice its length, so the wrap of the FFT falls
    where the response has long settled."""
    freq = np.asarray(freq, dtype=float)
    count = len(freq)
    padded = np.concatenate([freq, np.full(count // 2, freq[-1]), np.full(count - count // 2, freq[0])])
    bins = np.fft.rfftfreq(len(padded), step_s)
    gain = np.ones(len(bins), dtype=complex)
    gain[1:] = response(bins[1:])
    return np.fft.irfft(np.fft.rfft(padded) * gain, len(padded))[:count]


# TRANSMIT RUN
def read_tx_run(folder, name):
    """The three files of one lo_loop_model transmit run: the phase at every reference edge, the
    bits as lo_tx took them and lo_tx's values at every sample."""
    from dacite_lo.waves import read_table
    folder = Path(folder)
    trace = read_table(folder / f"{name}_phase.txt", ["time_ns", "phase"])
    bits = read_table(folder / f"{name}_bits.txt", ["time_ns", "bit"])
    samples = read_table(folder / f"{name}_samples.txt", ["time_ns", "shaped", "offset"])
    if not np.all((bits["bit"] == 0) | (bits["bit"] == 1)):
        raise MeasureError(f"{name}: a bit is neither 0 nor 1")
    return {"time": trace["time_ns"] * 1e-9, "phase": trace["phase"], "bit_time": bits["time_ns"] * 1e-9,
            "bits": bits["bit"].astype(int), "sample_time": samples["time_ns"] * 1e-9,
            "shaped": samples["shaped"], "offset": samples["offset"]}


def check_clocks(run, lead_bits, pattern):
    """Bits every 5 us holding the lead-in, the pattern and its tail; samples every 625 ns."""
    bit_steps = np.diff(run["bit_time"])
    if len(bit_steps) == 0 or np.max(np.abs(bit_steps - BIT_S)) > 1e-9:
        raise MeasureError("the bits are not 5 us apart")
    sample_steps = np.diff(run["sample_time"])
    if len(sample_steps) == 0 or np.max(np.abs(sample_steps - SAMPLE_S)) > 1e-9:
        raise MeasureError("lo_tx's samples are not 625 ns apart")
    sent = run["bits"]
    if len(sent) < lead_bits + len(pattern) + EDGE_BITS or \
            not np.array_equal(sent[lead_bits:lead_bits + len(pattern)], pattern):
        raise MeasureError("the bits sent do not hold the pattern after the lead-in")


def held(sample_time, values, time):
    """lo_tx's values held from each sample to the next, on the trace's grid (zero before the first)."""
    index = np.searchsorted(sample_time, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values, dtype=float)[np.maximum(index, 0)], 0.0)


def analyse_tx(run, carrier_hz, response, lead_bits, pattern=None):
    """FSK error with and without the pre-emphasis, and the 20 dB bandwidth, of one transmit run.

    The run's frequency is read from its phase against the carrier. The figure without
    pre-emphasis is the linear loop, response(f), applied to lo_tx's shaped values of the same run.
    Returns the figures and a table at every sample for plots, timed from the pattern's first bit."""
    pattern = pn9() if pattern is None else np.asarray(pattern)
    check_clocks(run, lead_bits, pattern)
    time, phase = run["time"], run["phase"] - carrier_hz * run["time"]
    step = uniform_step(time)
    middle, freq = frequency_from_phase(time, phase)
    symbols = np.arange(lead_bits, lead_bits + len(pattern))
    first = run["bit_time"][0]
    search = (0.5 * BIT_S, 3 * BIT_S)         # lo_tx reads each bit one bit late
    emphasised = fsk_error(middle, freq, run["bits"], first, symbols, search_s=search)
    shaped = held(run["sample_time"], run["shaped"], middle) * FRACTION_LSB_HZ
    plain = apply_response(shaped, step, response)
    unemphasised = fsk_error(middle, plain, run["bits"], first, symbols, search_s=search)

    pattern_span = (first + lead_bits * BIT_S, first + (lead_bits + len(pattern)) * BIT_S)
    inside = (time >= pattern_span[0]) & (time <= pattern_span[1])
    bandwidth = bandwidth_20db(time[inside], phase[inside])

    received, reach = receive_filter(freq, step)
    received_plain, _ = receive_filter(plain, step)
    late = max(emphasised["delay_s"], unemphasised["delay_s"])
    early = min(emphasised["delay_s"], unemphasised["delay_s"])
    kept = (run["sample_time"] + early >= middle[reach]) & (run["sample_time"] + late <= middle[-1 - reach])
    ticks = run["sample_time"][kept]
    table = {
        "time_us": (ticks - pattern_span[0]) * 1e6,
        "shaped": run["shaped"][kept],
        "offset": run["offset"][kept],
        "ideal_khz": ideal_frequency(run["bits"], ticks, first, received=True) / 1e3,
        "received_khz": (np.interp(ticks + emphasised["delay_s"], middle, received)
                         - emphasised["offset_hz"]) / 1e3,
        "received_nopre_khz": (np.interp(ticks + unemphasised["delay_s"], middle, received_plain)
                               - unemphasised["offset_hz"]) / 1e3,
    }
    return {"fsk_error_pct": emphasised["error_pct"], "fsk_error_nopre_pct": unemphasised["error_pct"],
            "delay_us": emphasised["delay_s"] * 1e6, "offset_hz": emphasised["offset_hz"],
            "bandwidth_khz": bandwidth / 1e3}, table


def write_tx_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.6g", header=" ".join(names), comments="")
    return Path(path)
