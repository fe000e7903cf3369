from pathlib import Path

import numpy as np

from .waves import MeasureError


# PHASE-STEP SETTLING
def settle_time(ref_times, response, t_step, window=16, tolerance=0.05, tail_min=64):
    """Time from the step until the response, averaged over window cycles, stays within tolerance.

    response is the phase error caused by the step, normalised to 1 at the step and 0 when settled.
    The settling instant is the end of the first window after which every later window is within
    tolerance. At least tail_min cycles must follow it.
    """
    ref_times = np.asarray(ref_times, dtype=float)
    response = np.asarray(response, dtype=float)
    if ref_times.shape != response.shape:
        raise MeasureError("times and response differ in length")
    after = ref_times >= t_step
    times, values = ref_times[after], response[after]
    if len(values) < window + tail_min:
        raise MeasureError(f"only {len(values)} cycles after the step")
    if not np.all(np.isfinite(values)):
        raise MeasureError("response is not finite")
    means = np.convolve(values, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(means) or len(values) - (first + window) < tail_min:
        raise MeasureError("the response has not settled before the end of the run")
    return times[first + window - 1] - t_step


# SUPPLY POWER
def mean_power(time, current, volts, start, stop):
    """Mean power drawn through one supply source between start and stop (ngspice current sign)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10 or stop <= start:
        raise MeasureError("too few points in the power window")
    charge = np.trapezoid(current[keep], time[keep])
    return -volts * charge / (time[keep][-1] - time[keep][0])


# MODULATOR SEQUENCE
def read_sequence(path, count):
    """The first count ratios N of a lo_dsm sequence file, one integer a line, line 0 from reset."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    try:
        ratios = [int(line) for line in lines]
    except ValueError:
        raise MeasureError(f"{path}: a line is not an integer") from None
    if len(ratios) < count:
        raise MeasureError(f"{path}: {len(ratios)} ratios, {count} needed")
    if any(not 9 <= ratio <= 16 for ratio in ratios[:count]):
        raise MeasureError(f"{path}: a ratio outside 9..16")
    return ratios[:count]


def counted_ratios(clk_edges, div_edges):
    """Oscillator cycles in each divider period."""
    clk_edges = np.asarray(clk_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) < 2:
        raise MeasureError(f"only {len(div_edges)} divider edges")
    if np.any(np.diff(div_edges) <= 0):
        raise MeasureError("divider edges are not increasing")
    if len(clk_edges) == 0 or clk_edges[0] > div_edges[0]:
        raise MeasureError("no oscillator edge before the first divider edge")
    return np.diff(np.searchsorted(clk_edges, div_edges))


def sequence_errors(counts, sequence):
    """Periods whose count differs from the modulator's ratio; period k follows divider edge k.

    The k-th divider edge after reset opens a period of sequence[k] cycles, because the counter
    loads P and S as they stand before the modulator's own update on that edge.
    """
    counts = np.asarray(counts, dtype=int)
    if len(counts) == 0:
        raise MeasureError("no divider period to check")
    if len(sequence) < len(counts):
        raise MeasureError(f"{len(counts)} periods but only {len(sequence)} ratios")
    expected = np.asarray(sequence[:len(counts)], dtype=int)
    return int(np.count_nonzero(counts != expected)), len(counts), len(set(counts.tolist()))


def paired_phase_errors(ref_edges, div_edges, count=None):
    """Divider minus reference, edge k against edge k, from the first edge of each.

    Pairing by index rather than by the nearest edge keeps a slipping divider visible as a growing
    error instead of wrapping at half a reference period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    available = min(len(ref_edges), len(div_edges))
    count = available if count is None else count
    if count < 2 or count > available:
        raise MeasureError(f"{len(ref_edges)} reference and {len(div_edges)} divider edges, "
                           f"{count} pairs needed")
    return div_edges[:count] - ref_edges[:count]


def modulator_excursion(sequence, mean_ratio):
    """Largest divider phase excursion, in oscillator cycles, that the ratio sequence makes alone."""
    if len(sequence) == 0:
        raise MeasureError("empty ratio sequence")
    drift = np.cumsum(np.asarray(sequence, dtype=float) - mean_ratio)
    return float(np.max(np.abs(np.concatenate([[0.0], drift]))))


def phase_bound(sequence, mean_ratio, t_vco, offset):
    """Bound on the phase error of a loop in lock: the start offset plus the modulator's excursion."""
    if t_vco <= 0:
        raise MeasureError("oscillator period is not positive")
    return abs(offset) + modulator_excursion(sequence, mean_ratio) * t_vco


# MODEL AGREEMENT
def model_error_pct(times_a, response_a, times_b, response_b, window=16):
    """Largest difference of two window-averaged normalised step responses, in % of the step.

    Response b is taken at the times of response a by linear interpolation, over the span that both
    cover.
    """
    times_a, response_a = np.asarray(times_a, float), np.asarray(response_a, float)
    times_b, response_b = np.asarray(times_b, float), np.asarray(response_b, float)
    for times, response in ((times_a, response_a), (times_b, response_b)):
        if times.shape != response.shape or times.ndim != 1:
            raise MeasureError("times and response differ in shape")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(response))):
            raise MeasureError("a response is not finite")
        if len(times) < 2 or np.any(np.diff(times) <= 0):
            raise MeasureError("response times are not increasing")
    keep = (times_a >= times_b[0]) & (times_a <= times_b[-1])
    if np.count_nonzero(keep) < 2 * window:
        raise MeasureError(f"the responses share only {np.count_nonzero(keep)} points")
    a = response_a[keep]
    b = np.interp(times_a[keep], times_b, response_b)
    kernel = np.ones(window) / window
    difference = np.convolve(a, kernel, mode="valid") - np.convolve(b, kernel, mode="valid")
    return float(np.max(np.abs(difference)) * 100)
