import math
from dataclasses import dataclass

import numpy as np

from dacite_lo.waves import MeasureError

F_LOW = 1e2
F_HIGH = 1e9


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop in lock, in SI units: pump current (A), oscillator gain (Hz/V), mean ratio."""
    icp: float
    kvco: float
    n_div: float
    r1: float
    c1: float
    c2: float
    cvar: float = 0.0
    rvar: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "n_div", "r1", "c1", "c2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasureError(f"loop {name} must be a positive number, not {value!r}")
        for name in ("cvar", "rvar"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise MeasureError(f"loop {name} must be zero or positive, not {value!r}")


# TRANSFER FUNCTIONS
def filter_impedance(loop, freq):
    """Impedance at vctrl: C2, R1 in series with C1, and the varactor's Cvar through Rvar."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    admittance = s * loop.c2 + s * loop.c1 / (1 + s * loop.r1 * loop.c1)
    if loop.cvar > 0:
        admittance = admittance + s * loop.cvar / (1 + s * loop.rvar * loop.cvar)
    return 1 / admittance


def open_loop(loop, freq):
    """Open-loop gain: PFD and pump Icp/2pi, filter, oscillator 2pi Kvco/s, divider 1/N."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return loop.icp / (2 * np.pi) * filter_impedance(loop, freq) * 2 * np.pi * loop.kvco / s / loop.n_div


def closed_loop(loop, freq):
    """Output phase over N times the reference phase, so 1 at low frequency."""
    gain = open_loop(loop, freq)
    return gain / (1 + gain)


def closed_loop_poles(loop):
    """Roots of 1 + G(s) = 0, cleared of fractions."""
    a = loop.r1 * loop.c1
    b = loop.rvar * loop.cvar
    k = loop.icp * loop.kvco
    one_a = np.array([a, 1.0])
    one_b = np.array([b, 1.0])
    s = np.array([1.0, 0.0])
    admittance = np.polyadd(np.polyadd(loop.c2 * np.polymul(s, np.polymul(one_a, one_b)),
                                       loop.c1 * np.polymul(s, one_b)),
                            loop.cvar * np.polymul(s, one_a))
    characteristic = np.polyadd(loop.n_div * np.polymul(s, admittance), k * np.polymul(one_a, one_b))
    return np.roots(np.trim_zeros(characteristic, "f"))


def check_stable(loop):
    poles = closed_loop_poles(loop)
    if np.any(poles.real >= 0):
        raise MeasureError(f"the closed loop is unstable (pole at {poles[np.argmax(poles.real)]:.4g} rad/s)")


# FIGURES
def _bisect(function, low, high, count=80):
    """Root of function between low and high, on a logarithmic scale."""
    f_low = function(low)
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def unity_gain_hz(loop):
    """Frequency where the open-loop gain falls through 1; the gain falls monotonically."""
    def excess(freq):
        return abs(complex(open_loop(loop, freq))) - 1.0
    if excess(F_LOW) <= 0 or excess(F_HIGH) >= 0:
        raise MeasureError("the open-loop gain does not cross 1 between 100 Hz and 1 GHz")
    return _bisect(excess, F_LOW, F_HIGH)


def phase_margin_deg(loop):
    check_stable(loop)
    gain = complex(open_loop(loop, unity_gain_hz(loop)))
    return 180.0 + math.degrees(math.atan2(gain.imag, gain.real))


def bandwidth_hz(loop, points_per_decade=200):
    """Closed-loop -3 dB frequency of the output phase response: the highest frequency at which
    its magnitude, relative to low frequency, is still 1/sqrt(2)."""
    check_stable(loop)
    decades = math.log10(F_HIGH / F_LOW)
    freq = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), int(decades * points_per_decade) + 1)
    level = 1 / math.sqrt(2)
    magnitude = np.abs(closed_loop(loop, freq))
    if magnitude[0] < level or magnitude[-1] >= level:
        raise MeasureError("the closed-loop response does not fall through -3 dB between 100 Hz and 1 GHz")
    last = int(np.nonzero(magnitude >= level)[0][-1])
    return _bisect(lambda f: abs(complex(closed_loop(loop, f))) - level, freq[last], freq[last + 1])


def peaking_db(loop):
    check_stable(loop)
    freq = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 1401)
    return float(20 * np.log10(np.max(np.abs(closed_loop(loop, freq)))))
