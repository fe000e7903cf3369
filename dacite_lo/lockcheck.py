import numpy as np

from .waves import MeasureError


# DIVIDER COUNT
def count_errors(clk_edges, div_edges, ratio_before):
    """Compare the oscillator cycles in each divider period with the ratio loaded at its start.

    ratio_before(t) gives 2P + S as presented to the counter just before the divider edge at t.
    Returns (errors, periods, counts).
    """
    clk_edges = np.asarray(clk_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) < 2:
        raise MeasureError(f"only {len(div_edges)} divider edges")
    errors = 0
    counts = []
    for start, stop in zip(div_edges[:-1], div_edges[1:]):
        if stop <= start:
            raise MeasureError("divider edges are not increasing")
        counted = int(np.count_nonzero((clk_edges > start) & (clk_edges < stop)))
        expected = ratio_before(start)
        counts.append((counted, expected))
        if counted != expected:
            errors += 1
    return errors, len(counts), counts


def ratio_sampler(time, p_bits, s_bit, threshold, before=20e-12):
    """Return ratio_before(t) = 2P + S from bridged bit waveforms sampled just before t."""
    time = np.asarray(time, dtype=float)
    if len(p_bits) != 4:
        raise MeasureError("P needs four bits")

    def level(wave, at):
        return int(np.interp(at, time, wave) > threshold)

    def ratio_before(at):
        at = at - before
        if at < time[0]:
            raise MeasureError("a divider edge precedes the record")
        p_value = sum(level(bit, at) << index for index, bit in enumerate(p_bits))
        return 2 * p_value + level(s_bit, at)

    return ratio_before


# PHASE-STEP SETTLING
def phase_errors(ref_edges, div_edges):
    """Phase error of each reference edge against the nearest divider edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, len(div_edges) - 1)
    nearer = np.where(np.abs(div_edges[index - 1] - ref_edges) < np.abs(div_edges[index] - ref_edges),
                      index - 1, index)
    return div_edges[nearer] - ref_edges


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
