import bisect
import contextlib
import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np
from scipy import linalg, signal

from dacite_lo import loopmodel, tailramp
from dacite_lo.waves import MeasureError, crossings, read_table, run_ngspice

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
COIL_HENRY = 16e-9
COIL_SERIES_OHM = 4.05
COIL_SUBSTRATE_OHM = 200.0
COIL_SUBSTRATE_FARAD = 100e-15

# The reference is an assumed 32 MHz crystal oscillator with a flat phase-noise floor.
REFERENCE_FLOOR_DBC_HZ = -150.0

# No run of the budget simulates the timing noise of the divider's or the PFD's edges, so the
# budget leaves it out and prints the in-band level that 1 ps rms of edge jitter would give.
LEFT_OUT = ("divider and PFD timing noise left out: no run of this budget simulates the noise "
            "of their edges")
EDGE_JITTER_S = 1e-12

OFFSETS = np.logspace(3.5, 7, 141)          # 3.2 kHz to 10 MHz, 40 points a decade
JITTER_BAND = (1e4, 1e7)
SPOT_OFFSET = 1e6
ADJACENT_OFFSETS = (200e3, 300e3)   # reciprocal mixing with an adjacent-channel blocker
CHANNELS = 10

# ISF RUN
KICKS = 20
KICK_SPACING = 8                            # oscillator cycles between kicks
KICK_CHARGE = 60e-15                        # about 0.5 % of the node's charge swing
KICK_WIDTH = 20e-12
KICK_EDGE = 10e-12
SETTLE_TIME = 150e-9
# The flicker term reads the ISF's harmonics against the phase of each device's noise, so it needs
# the kicks at 100 steps a cycle: at 50 the jitter moved by 20 % at the fast corner.
STEPS_PER_CYCLE = 100
FIT_CROSSINGS = 4
DRIFT_ORDER = 5
ISF_HARMONICS = 5
NOISE_PHASES = 16
PUSH_CURRENT = 20e-6
# The difference of the two push runs settles well before either frequency does. Read over 130 to
# 170 ns at 50 steps a cycle it lies within 2 % of 250 ns at 100 steps. Below 50 steps a cycle it
# does not: 25 steps read 20 % high.
PUSH_STOP = 170e-9
PUSH_WINDOW = 40e-9
PUSH_STEPS_PER_CYCLE = 50

# MODULATOR AND SPUR RUNS
# The spectrum's segment puts its tenth bin at 2.4 kHz, below the lowest offset, because a Welch
# estimate within a few bins of zero carries the window's leakage of the lowest bins.
SEQUENCE_CYCLES = 1 << 17
SPECTRUM_CYCLES = 1 << 19
SPECTRUM_SEGMENT = 1 << 17
LOWEST_BIN = 10
SEQUENCE_SKIP = 512
SPUR_WARMUP = 4096
SPUR_CYCLES = 1 << 16
SPUR_LOW = 3e3
# The floor is read from 256 bins either side of the worst bin, outside its window's main lobe.
FLOOR_BINS = 256
MAIN_LOBE_BINS = 8
FLATTOP_NOISE_BINS = 3.77                   # equivalent noise bandwidth of the flattop window
LINE_MARGIN_DB = 6.0

# PUMP MISMATCH
# The spur runs take the pump's up/down mismatch at this budget, up stronger and down stronger.
# The row pump_updown_mismatch of signoff/dacite_lo.toml holds the pfdcp bench's mismatch samples
# to it, on the same measure: the charge slopes within 0.5 ns of zero offset.
PUMP_MISMATCH_PCT = 10.0
SLOPE_SPAN = 0.5e-9

LOOP_KEYS = ("kvco_hz_per_v", "icp_a", "r1", "c1", "c2", "cvar", "rvar", "n_div", "f_ref",
             "channel", "params_path", "pump_charge", "tail_code")
PARAM_SCALARS = ("vdd", "f_ref", "vlo", "vmid", "vhi", "cvar", "rvar", "r1", "c1", "c2",
                 "pfd_reset")


# RUN TIMES
STAGE_TIMES = {}


@contextlib.contextmanager
def timed(name):
    """Add the wall time and the CPU time of this process and its children to STAGE_TIMES[name]."""
    wall, before = time.perf_counter(), os.times()
    try:
        yield
    finally:
        after = os.times()
        cpu = sum(after[index] - before[index] for index in range(4))
        entry = STAGE_TIMES.setdefault(name, [0.0, 0.0])
        entry[0] += time.perf_counter() - wall
        entry[1] += cpu


def write_times(path):
    lines = [f"{name:<20} {wall:8.1f} {cpu:8.1f}" for name, (wall, cpu) in STAGE_TIMES.items()]
    Path(path).write_text("stage                wall_s    cpu_s\n" + "\n".join(lines) + "\n")


# PARAMETER FILE
def read_params(path):
    """The model parameter file as a dict; a missing or unreadable entry is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    entries = {}
    tables = {"vco_f": {}, "icp_up": {}, "icp_dn": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        if not values:
            raise MeasureError(f"{path}:{number}: {key} has no value")
        if key == "corner":
            entries[key] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in numbers):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if key in tables:
            index = int(numbers[0])
            if index != numbers[0] or index in tables[key]:
                raise MeasureError(f"{path}:{number}: {key} index {numbers[0]:g} is bad or repeated")
            tables[key][index] = numbers[1:]
        else:
            entries[key] = numbers

    params = {"corner": entries.get("corner", "unknown")}
    for key in PARAM_SCALARS:
        if key not in entries or len(entries[key]) != 1:
            raise MeasureError(f"{path}: {key} missing or not a single number")
        params[key] = entries[key][0]
    if "vco_v" not in entries:
        raise MeasureError(f"{path}: vco_v missing")
    count = int(entries["vco_v"][0])
    grid = np.array(entries["vco_v"][1:])
    if count < 2 or len(grid) != count or np.any(np.diff(grid) <= 0):
        raise MeasureError(f"{path}: vco_v must give its count and then an ascending grid")
    if not tables["vco_f"]:
        raise MeasureError(f"{path}: no vco_f band")
    curves = {}
    for band, values in tables["vco_f"].items():
        if not 0 <= band <= 15 or len(values) != count or min(values) <= 0:
            raise MeasureError(f"{path}: vco_f band {band} is outside 0..15 or has a bad row")
        curves[band] = np.array(values)
    params["vco_v"] = grid
    params["vco_f"] = curves
    for key in ("icp_up", "icp_dn"):
        if not tables[key]:
            raise MeasureError(f"{path}: no {key} entry")
        for code, values in tables[key].items():
            if not 1 <= code <= 31 or len(values) != 1 or values[0] <= 0:
                raise MeasureError(f"{path}: {key} code {code} is outside 1..31 or has a bad current")
        params[key] = {code: values[0] for code, values in tables[key].items()}
    return params


def lock_point(params, frequency):
    """The band whose vmid frequency is nearest the target among those that reach it, and vctrl there."""
    grid = params["vco_v"]
    best = None
    for band, curve in params["vco_f"].items():
        if not curve.min() <= frequency <= curve.max():
            continue
        distance = abs(np.interp(params["vmid"], grid, curve) - frequency)
        if best is None or distance < best[0]:
            order = np.argsort(curve)
            best = (distance, band, float(np.interp(frequency, curve[order], grid[order])))
    if best is None:
        raise MeasureError(f"no band of the parameter file reaches {frequency / 1e6:.3f} MHz")
    return best[1], best[2]


def pump_code(params, current):
    """The code whose mean of up and down currents is nearest the loop's pump current."""
    codes = sorted(set(params["icp_up"]) & set(params["icp_dn"]))
    if not codes:
        raise MeasureError("no pump code has both an up and a down current")
    return min(codes, key=lambda code: abs((params["icp_up"][code] + params["icp_dn"][code]) / 2
                                           - current))


def header_setting(header, pattern, name):
    text = Path(header).read_text()
    found = re.findall(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"{header}: expected one {name} line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{header}: {name} is not a number") from None


def header_temperature(header):
    return header_setting(header, r"^\s*\.temp\s+(\S+)", ".temp")


def header_supply(header):
    return header_setting(header, r"^\s*\.param\s+vdd\s*=\s*(\S+)", ".param vdd")


# LOOP
def loop_transfer(loop, offsets):
    """Linear loop at each offset: filter impedance, open-loop gain, closed loop and error."""
    model = loopmodel.Loop(icp=float(loop["icp_a"]), kvco=float(loop["kvco_hz_per_v"]),
                           n_div=float(loop["n_div"]), r1=float(loop["r1"]), c1=float(loop["c1"]),
                           c2=float(loop["c2"]), cvar=float(loop["cvar"]), rvar=float(loop["rvar"]))
    offsets = np.asarray(offsets, dtype=float)
    closed = loopmodel.closed_loop(model, offsets)
    return {"impedance": loopmodel.filter_impedance(model, offsets),
            "open": loopmodel.open_loop(model, offsets), "closed": closed, "error": 1 - closed}


def current_to_phase(offsets, current_psd, transfer, kvco):
    """L (1/Hz) from a noise current into vctrl (A^2/Hz, one-sided)."""
    offsets = np.asarray(offsets, dtype=float)
    phase_psd = (current_psd * np.abs(transfer["impedance"]) ** 2 * (kvco / offsets) ** 2
                 * np.abs(transfer["error"]) ** 2)
    return phase_psd / 2


# MODULATOR
def modulator_ratios(folder, channel, cycles=SEQUENCE_CYCLES):
    """lo_dsm's N = 2P + S from reset, from the Verilator build of the RTL."""
    program = ROOT / "build" / "dsm" / "lo_dsm_sequence"
    if not program.is_file():
        raise MeasureError(f"{program} is not built (make build)")
    path = Path(folder) / f"sequence_ch{channel}_{cycles}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([str(program), str(channel), "1", str(cycles), str(path)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"lo_dsm_sequence failed at channel {channel}: {result.stderr.strip()}")
    return read_ratios(path, cycles)


def read_ratios(path, count):
    try:
        words = Path(path).read_text().split()
        ratios = np.array([int(word) for word in words])
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(ratios) < count or np.any((ratios < 9) | (ratios > 16)):
        raise MeasureError(f"{path}: fewer than {count} ratios or a ratio outside 9..16")
    return ratios[:count]


def modulator_count_psd(excess, f_ref, offsets, segment=SPECTRUM_SEGMENT):
    """One-sided PSD (cycles^2/Hz) of the running sum of the ratio's excess over its mean, at
    offsets no lower than LOWEST_BIN bins of the segment."""
    excess = np.asarray(excess, dtype=float)
    if excess.ndim != 1 or len(excess) < 2 * segment or not np.all(np.isfinite(excess)):
        raise MeasureError(f"modulator sequence of {excess.size} values, {2 * segment} needed")
    offsets = np.asarray(offsets, dtype=float)
    if offsets.min() < LOWEST_BIN * f_ref / segment:
        raise MeasureError(f"offset {offsets.min():g} Hz lies below bin {LOWEST_BIN} of the modulator "
                           f"spectrum ({LOWEST_BIN * f_ref / segment:g} Hz)")
    count = np.cumsum(excess - excess.mean())

    # The count's spectrum rises as f^4, beyond the window's sidelobes, so it is integrated twice
    # more to flatten it, and the two integrators are divided out after the estimate.
    flat = np.cumsum(np.cumsum(count))
    ramp = np.linspace(-1, 1, segment)

    def cubic(values):
        return values - np.polyval(np.polyfit(ramp, values, 3), ramp)

    frequency, psd = signal.welch(flat, fs=f_ref, window="blackmanharris", nperseg=segment,
                                  detrend=cubic, scaling="density")
    psd = psd * (2 * np.sin(np.pi * frequency / f_ref)) ** 4
    if offsets.max() > frequency[-1]:
        raise MeasureError("offsets above the modulator spectrum")

    # Welch bins scatter by about 1 dB, so each offset takes the mean over +-10 % around it.
    smooth = np.exp(np.interp(np.log(offsets), np.log(frequency[1:]), np.log(psd[1:])))
    running = np.concatenate([[0.0], np.cumsum(psd)])
    low = np.searchsorted(frequency, offsets / 1.1)
    high = np.searchsorted(frequency, offsets * 1.1)
    wide = high - low >= 3
    smooth[wide] = (running[high] - running[low])[wide] / (high - low)[wide]
    return smooth


def modulator_phase_noise(excess, f_ref, offsets, transfer, segment=SPECTRUM_SEGMENT):
    """L (1/Hz) of the quantisation error, the divider's count error taken through the closed loop."""
    count_psd = modulator_count_psd(excess, f_ref, offsets, segment)
    return (2 * np.pi) ** 2 * count_psd * np.abs(transfer["closed"]) ** 2 / 2


def edge_jitter_level(jitter, carrier, f_ref):
    """In-band L (1/Hz) at the output of white timing jitter (s rms) on every reference-rate edge."""
    if jitter <= 0 or carrier <= 0 or f_ref <= 0:
        raise MeasureError("edge jitter, carrier and reference must be positive")
    return (2 * np.pi * carrier * jitter) ** 2 / f_ref


def budget_lines(result):
    """The budget's plain-text statement of what it assumes and what it leaves out."""
    return [f"reference floor assumed {result['reference_floor_dbc_hz']:.0f} dBc/Hz at "
            f"{result['f_ref_hz'] / 1e6:g} MHz, {result['reference_in_band_dbc_hz']:.1f} dBc/Hz at the "
            "output inside the loop bandwidth",
            f"{result['left_out']}; 1 ps rms at every div_out edge would give "
            f"{result['edge_jitter_1ps_dbc_hz']:.1f} dBc/Hz inside the loop bandwidth"]


# JITTER AND SPOT
def integrated_jitter(offsets, phase_noise, carrier, band=JITTER_BAND):
    """RMS jitter (s) from L (1/Hz, single-sideband) integrated over band, both sidebands."""
    offsets = np.asarray(offsets, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if (offsets.shape != phase_noise.shape or offsets.ndim != 1 or np.any(np.diff(offsets) <= 0)
            or np.any(phase_noise <= 0) or not np.all(np.isfinite(phase_noise))):
        raise MeasureError("phase noise must be positive, finite and on an ascending grid")
    if offsets[0] > band[0] * (1 + 1e-9) or offsets[-1] < band[1] * (1 - 1e-9) or carrier <= 0:
        raise MeasureError(f"offsets do not cover {band[0]:g} to {band[1]:g} Hz")
    fine = np.logspace(np.log10(band[0]), np.log10(band[1]), 4001)
    level = np.exp(np.interp(np.log(fine), np.log(offsets), np.log(phase_noise)))
    variance = 2 * np.trapezoid(level, fine)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def spot(offsets, phase_noise, offset=SPOT_OFFSET):
    offsets = np.asarray(offsets, dtype=float)
    if not offsets[0] <= offset <= offsets[-1]:
        raise MeasureError(f"offsets do not reach {offset:g} Hz")
    return float(np.exp(np.interp(np.log(offset), np.log(offsets), np.log(phase_noise))))


def dbc(value):
    return 10 * np.log10(value)


# OSCILLATOR ISF
def combine_isf(offsets, isf, charge_max, white, flicker):
    """Free-running L (1/Hz) from an ISF sampled at K even phases and the noise at those phases.

    white is the white current noise at each phase (K, A^2/Hz). flicker holds the flicker current
    noise of each independent source at each phase and offset (sources, K, offsets, A^2/Hz).
    White noise goes with the ISF's rms and flicker with its DC term, each source on its own.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if isf.ndim != 1 or white.shape != isf.shape or flicker.ndim != 3 \
            or flicker.shape[1:] != (len(isf), len(offsets)):
        raise MeasureError("ISF, white and flicker arrays disagree in shape")
    if np.any(white < 0) or np.any(flicker < 0) or charge_max <= 0:
        raise MeasureError("noise densities and charge must not be negative")
    white_term = np.mean(isf ** 2 * white)
    flicker_term = np.sum(np.mean(isf[None, :, None] * np.sqrt(flicker), axis=1) ** 2, axis=0)
    return (white_term + flicker_term) / (2 * charge_max ** 2 * (2 * np.pi * offsets) ** 2)


def isf_from_kicks(time, differential, kick_times, charge):
    """Phase (rad, from the rising zero crossing) and phase shift per charge (rad/C) of each kick.

    Every crossing from one train before the first kick to the end is fitted at once: a slow
    polynomial drift of the free-running phase plus one step at each kick. The first crossings
    after a kick carry the amplitude's recovery and are left out.
    """
    rising = crossings(time, differential, 0.0)
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kicks must be at least two and in time order")
    firsts = np.searchsorted(rising, kick_times)
    gaps = np.diff(np.concatenate([firsts, [len(rising)]]))
    if firsts[0] < 2 * FIT_CROSSINGS or np.any(gaps < 2 * FIT_CROSSINGS):
        raise MeasureError("fewer than two trains of crossings around a kick")
    start = firsts[0] - 2 * FIT_CROSSINGS
    index = np.arange(start, len(rising))
    keep = np.ones(len(index), dtype=bool)
    for first in firsts:
        keep &= ~((index >= first) & (index < first + FIT_CROSSINGS))
    index = index[keep]
    scaled = 2 * (index - index[0]) / (index[-1] - index[0]) - 1
    drift = np.polynomial.legendre.legvander(scaled, DRIFT_ORDER)
    steps = (index[:, None] >= firsts[None, :]).astype(float)
    coefficients, *_ = np.linalg.lstsq(np.hstack([drift, steps]), rising[index], rcond=None)
    smooth = np.polynomial.legendre.Legendre(coefficients[:DRIFT_ORDER + 1],
                                             domain=[index[0], index[-1]])
    period = smooth.deriv()(firsts - 1)
    before = smooth(firsts - 1) + np.concatenate([[0.0], np.cumsum(coefficients[DRIFT_ORDER + 1:])[:-1]])
    phases = 2 * np.pi * (((kick_times - before) / period) % 1.0)
    shifts = -2 * np.pi * coefficients[DRIFT_ORDER + 1:] / period / charge
    return phases, shifts, float(np.mean(period))


def fourier_fit(phases, values, harmonics, at):
    """Least-squares Fourier series through (phases, values), evaluated at the phases at."""
    def basis(x):
        columns = [np.ones_like(x)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * x), np.sin(order * x)]
        return np.stack(columns, axis=1)
    if len(phases) < 2 * harmonics + 2:
        raise MeasureError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(basis(np.asarray(phases)), np.asarray(values), rcond=None)
    return basis(np.asarray(at, dtype=float)) @ coefficients


# NGSPICE NOISE OUTPUT
def read_raw(path):
    """Vectors of an ASCII ngspice raw file of real values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = next(index for index, line in enumerate(lines) if line.startswith("Variables:"))
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
        names = [lines[start + 1 + index].split()[1] for index in range(variables)]
        numbers = " ".join(lines[values_at + 1:]).split()
        data = np.array(numbers, dtype=float).reshape(points, variables + 1)[:, 1:]
    except (StopIteration, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def device_noise(raw, groups):
    """Per-device total and flicker output noise of a .noise run, grouped by the instance path."""
    names = [name for name in raw if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)

    def parent(name):
        for separator in (".", "_"):
            head = name.rsplit(separator, 1)[0]
            if head != name and head in present:
                return head
        return None

    devices = {}
    for name in names:
        if parent(name) is None:
            path = name.split(".", 2)[-1] if name.startswith("onoise.") else name.split(".", 1)[-1]
            group = groups.get(path.split(".")[0], "bench")
            devices[name] = {"group": group, "total": raw[name], "flicker": np.zeros_like(raw[name])}
    for name in names:
        head = parent(name)
        if head is not None and name.endswith("1overf"):
            devices[head]["flicker"] = devices[head]["flicker"] + raw[name]
    total = sum(device["total"] for device in devices.values())
    if "onoise_spectrum" not in raw or np.any(np.abs(total - raw["onoise_spectrum"])
                                              > 0.02 * raw["onoise_spectrum"] + 1e-40):
        raise MeasureError("device noise does not add up to the output noise")
    return devices


# DECKS
def _band_sources(band, tail_code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines += [f"vb{bit} bs{bit} 0 {level}", f"rb{bit} bs{bit} band{bit} 1k"]
    for bit in range(4):
        level = "{vdd}" if (tail_code >> bit) & 1 else "0"
        lines += [f"vt{bit} ts{bit} 0 {level}", f"rt{bit} ts{bit} tail{bit} 1k"]
    return "\n".join(lines)


def _code_sources(code):
    lines = []
    for bit in range(5):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"vi{bit} is{bit} 0 {level}", f"ri{bit} is{bit} icp{bit} 1k"]
    return "\n".join(lines)


def _pump_controls(on):
    high, low = "{vdd}", "0"
    levels = {"up": high if on else low, "upb": low if on else high,
              "dn": high if on else low, "dnb": low if on else high}
    return "\n".join(f"v{net} {net}_src 0 {level}\nr{net} {net}_src {net} 1k"
                     for net, level in levels.items())


def oscillator_fixture(header, netlist, band, tail_code):
    """Oscillator without its coil, with buffers and loads, fed by the bias cell."""
    return f""".include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {ROOT / 'spice' / 'vco.sp'}

* SUPPLIES, ONE A BLOCK
vcore vdd_vco 0 {{vdd}}
vlobuf vdd_lobuf 0 {{vdd}}
vdivbuf vdd_divbuf 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vlpf vdd_lpf 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}

* CONTROLS THROUGH 1 KOHM
ven en_src 0 {{vdd}}
ren en_src en 1k
vcal cal_src 0 0
rcal cal_src cal 1k
{_band_sources(band, tail_code)}
rflo flo 0 1k
rfmid fmid 0 1k
rfhi fhi 0 1k
rhold c1hold 0 1k
rpre c1pre 0 1k

* BIAS CELL AND FILTER
* xiref stands for the pump's input, a four-unit nmos diode of the same size, with its hold capacitor.
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 mult=4 m=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
xciref iref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlpf vctrl vlo vmid vhi flo fmid fhi c1hold c1pre vdd_lpf 0 lpf

* OSCILLATOR, BUFFERS AND LOADS
xvco outp outn vctrl vvar vtail tail0 tail1 tail2 tail3 band0 band1 band2 band3 vdd_vco 0 vco
xlobuf outp outn lo_p lo_n vdd_lobuf 0 lobuf
xdivbuf outp outn clk vdd_divbuf 0 divbuf
clo_p lo_p 0 200f
clo_n lo_n 0 200f
xpre_p pre clk vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpre_n pre clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
cpre pre 0 5f
"""


def isf_deck(header, netlist, band, vlock, kick_times, period, stop, table, tail_code):
    """One transient: start-up, then a train of small charge kicks into outp."""
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    points = ["0 0"]
    for when in kick_times:
        start = when - KICK_WIDTH / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {amplitude:.6g}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {amplitude:.6g}",
                   f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    step = period / STEPS_PER_CYCLE
    return f"""dacite-lo oscillator impulse sensitivity, band {band}
{oscillator_fixture(header, netlist, band, tail_code)}
.include {ROOT / 'tb' / 'coil.sp'}
xcoil outp outn coil

* START AND KICKS
* The filter holds vctrl at the lock point from .ic, with the pump idle as between its pulses.
istart outp outn pulse(0 37.5m 1n 20p 20p 60p 1)
ikick 0 outp pwl({' '.join(points)})
.ic v(vctrl)={vlock:.5g} v(xlpf.c1t)={vlock:.5g}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {table} v(outp) v(outn)
.endc
.end
"""


def push_deck(header, netlist, band, vlock, current, period, table, tail_code):
    """A steady run with a constant current into outp, for the ISF's DC term."""
    step = period / PUSH_STEPS_PER_CYCLE
    return f"""dacite-lo oscillator frequency with {current:g} A into outp, band {band}
{oscillator_fixture(header, netlist, band, tail_code)}
.include {ROOT / 'tb' / 'coil.sp'}
xcoil outp outn coil
istart outp outn pulse(0 37.5m 1n 20p 20p 60p 1)
ipush 0 outp {current:g}
.ic v(vctrl)={vlock:.5g} v(xlpf.c1t)={vlock:.5g}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {PUSH_STOP:.4e} 0 {step:.4e}
wrdata {table} v(outp) v(outn)
.endc
.end
"""


def tank_sense():
    """Lines that turn the currents that the held tank nodes take from vhp and vhn into the
    differential current (ip - in) / 2 at ndiff and the current into outp at noutp."""
    return "hdiffp ndiffp 0 vhp 0.5\nhdiff ndiff ndiffp vhn -0.5\nhoutp noutp 0 vhp 1"


def oscillator_noise_deck(header, netlist, band, vlock, holds, carrier, flicker_range, tail_code):
    """.noise of the tank's differential current around the carrier and of the current into outp
    over the offsets, with both tank nodes held at each cycle point.

    The coil is left out because it shorts the held nodes; its loss is added from its model.
    """
    low, high = flicker_range
    runs = []
    for index, (positive, negative) in enumerate(holds):
        runs.append(f"alter vhp dc={positive:.6g}\nalter vhn dc={negative:.6g}\n"
                    f"noise v(ndiff) vhp lin 5 {0.9 * carrier:.6g} {1.1 * carrier:.6g} 1\n"
                    f"setplot noise1\nwrite osc_diff_{index}.raw\ndestroy all\n"
                    f"noise v(noutp) vhp dec 8 {low:g} {high:g} 1\n"
                    f"setplot noise1\nwrite osc_outp_{index}.raw\ndestroy all")
    body = "\n".join(runs)
    return f"""dacite-lo oscillator device noise at the cycle's bias points, band {band}
{oscillator_fixture(header, netlist, band, tail_code)}
* BIAS POINT
vhp outp 0 dc 0 ac 1
vhn outn 0 dc 0
vvc vc_src 0 {vlock:.5g}
rvc vc_src vctrl 1k
{tank_sense()}

* KLU breaks .noise, so the deck asks for the sparse solver.
.options sparse
.control
set num_threads=1
set sqrnoise
set filetype=ascii
{body}
.endc
.end
"""


def pump_noise_deck(header, netlist, code, vlock, frequency_range):
    """.noise of the current into vctrl, held at the lock point, with both pump legs on."""
    low, high = frequency_range
    return f"""dacite-lo pump, bias and filter noise into vctrl, code {code}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

* SUPPLIES
vbias vdd_bias 0 {{vdd}}
vpump vdd_cp 0 {{vdd}}
vlpf vdd_lpf 0 {{vdd}}

* CONTROLS THROUGH 1 KOHM
ven en_src 0 {{vdd}}
ren en_src en 1k
vcal cal_src 0 0
rcal cal_src cal 1k
{_code_sources(code)}
{_pump_controls(True)}
rflo flo 0 1k
rfmid fmid 0 1k
rfhi fhi 0 1k
rhold c1hold 0 1k
rpre c1pre 0 1k

* BLOCKS
* vtail and vvar carry the gate loads of the oscillator's tail and varactor taps.
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
cvtail vtail 0 200f
cvvar vvar 0 100f
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd_cp 0 cp
xlpf vctrl vlo vmid vhi flo fmid fhi c1hold c1pre vdd_lpf 0 lpf

* BIAS POINT
vhold vctrl 0 dc {vlock:.5g} ac 1
hsense nout 0 vhold 1

* KLU breaks .noise, so the deck asks for the sparse solver.
.options sparse
.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(nout) vhold dec 8 {low:g} {high:g} 1
setplot noise1
write pump_noise.raw
.endc
.end
"""


# MEASUREMENTS
OSCILLATOR_GROUPS = {"xvco": "oscillator", "xlobuf": "oscillator", "xdivbuf": "oscillator",
                     "xpre_p": "oscillator", "xpre_n": "oscillator", "xbias": "bias"}
PUMP_GROUPS = {"xcp": "pump", "xbias": "bias", "xlpf": "r1"}


def oscillator_isf(folder, header, netlist, band, vlock, carrier, tail_code):
    period = 1 / carrier
    spacing = (KICK_SPACING + 1 / KICKS) * period
    kick_times = SETTLE_TIME + spacing * np.arange(KICKS)
    stop = kick_times[-1] + (KICK_SPACING + 2) * period
    folder = Path(folder).resolve()
    deck = folder / "noise_isf.sp"
    deck.write_text(isf_deck(header, netlist, band, vlock, kick_times, period, stop,
                             "noise_isf.txt", tail_code))
    run_ngspice(deck, folder)
    table = read_table(folder / "noise_isf.txt", ["time", "v(outp)", "v(outn)"])
    time, positive, negative = table["time"], table["v(outp)"], table["v(outn)"]
    differential = positive - negative
    phases, shifts, measured_period = isf_from_kicks(time, differential, kick_times, KICK_CHARGE)

    # CYCLE BEFORE THE FIRST KICK
    rising = crossings(time, differential, 0.0)
    rising = rising[rising < kick_times[0]]
    if len(rising) < 3:
        raise MeasureError("no full cycle before the first kick")
    start, end = rising[-2], rising[-1]
    window = (time >= start) & (time <= end)
    amplitude = (differential[window].max() - differential[window].min()) / 2
    if amplitude < 0.1:
        raise MeasureError(f"oscillator amplitude {amplitude:.3g} V before the kicks")
    noise_phases = 2 * np.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    at = start + (end - start) * noise_phases / (2 * np.pi)
    holds = list(zip(np.interp(at, time, positive), np.interp(at, time, negative)))
    sensitivity = fourier_fit(phases, shifts, ISF_HARMONICS, noise_phases)
    return {"phases": phases, "shifts": shifts, "period": measured_period, "amplitude": amplitude,
            "noise_phases": noise_phases, "sensitivity": sensitivity, "holds": holds}


def oscillator_push(folder, header, netlist, band, vlock, period, tail_code):
    """Quasi-static phase sensitivity (rad/C) to a constant current into outp, from two runs.

    The kicks see only the first cycles after each kick, while the varactor drains and the tank's
    common mode settle over tens of nanoseconds. Flicker acts through this slow response, so the
    ISF's DC term is taken from the frequency moved by a constant current in each direction.
    """
    folder = Path(folder).resolve()
    frequencies = []
    for name, current in (("plus", PUSH_CURRENT), ("minus", -PUSH_CURRENT)):
        deck = folder / f"noise_push_{name}.sp"
        deck.write_text(push_deck(header, netlist, band, vlock, current, period,
                                  f"noise_push_{name}.txt", tail_code))
        run_ngspice(deck, folder)
        table = read_table(folder / f"noise_push_{name}.txt", ["time", "v(outp)", "v(outn)"])
        rising = crossings(table["time"], table["v(outp)"] - table["v(outn)"], 0.0)
        rising = rising[rising >= PUSH_STOP - PUSH_WINDOW]
        if len(rising) < 10:
            raise MeasureError(f"only {len(rising)} cycles in the last {PUSH_WINDOW:g} s of the "
                               f"{name} run")
        frequencies.append((len(rising) - 1) / (rising[-1] - rising[0]))
    return 2 * np.pi * (frequencies[0] - frequencies[1]) / (2 * PUSH_CURRENT)


def coil_current_noise(temperature, carrier):
    """White noise (A^2/Hz) of the coil's loss as a differential tank current (ip - in) / 2.

    The series loss sits across the tank and drives (ip - in) / 2 with its whole parallel-equivalent
    current. Each end's substrate branch drives its own node alone, so each gives a quarter.
    """
    kelvin = temperature + 273.15
    omega = 2 * np.pi * carrier
    parallel = (omega * COIL_HENRY) ** 2 / COIL_SERIES_OHM
    reactance = 1 / (omega * COIL_SUBSTRATE_FARAD)
    substrate = COIL_SUBSTRATE_OHM * (1 + (reactance / COIL_SUBSTRATE_OHM) ** 2)
    return 4 * BOLTZMANN * kelvin / parallel + 2 * BOLTZMANN * kelvin / substrate


def differential_isf(isf_outp):
    """Sensitivity to the differential tank current from the one to charge into outp, at K even phases.

    Charge q into outp and outn moves the phase by Gp q + Gn q, and outn's sensitivity is outp's half
    a cycle later. Written with d = (ip - in) / 2 and c = (ip + in) / 2 this is
    (Gp - Gn) d + (Gp + Gn) c. White noise takes the first term alone, because the second's
    sensitivity holds only the ISF's even harmonics.
    """
    isf_outp = np.asarray(isf_outp, dtype=float)
    if isf_outp.ndim != 1 or len(isf_outp) < 2 or len(isf_outp) % 2:
        raise MeasureError("the ISF needs an even number of phases over one cycle")
    return isf_outp - np.roll(isf_outp, -len(isf_outp) // 2)


def tank_phase_noise(offsets, isf_outp, white_diff, flicker_outp):
    """Free-running L (1/Hz) from the white differential tank current and the flicker into outp.

    Flicker of the two sides is added as fully correlated. For the tail and the bias feed, which
    drive both sides alike, that is exact by symmetry, and for a device on one side it is an upper
    bound. A .noise run gives only the magnitude of each device's current, so the sign that would
    sort the two cases is not known.
    """
    differential = differential_isf(isf_outp)
    count = len(differential)
    white = np.asarray(white_diff, dtype=float)
    flicker = np.asarray(flicker_outp, dtype=float)
    empty = np.zeros((0, count, len(np.atleast_1d(offsets))))
    return (combine_isf(offsets, differential, 1.0, white, empty)
            + 4 * combine_isf(offsets, isf_outp, 1.0, np.zeros(count), flicker))


def oscillator_noise(folder, header, netlist, band, vlock, isf, carrier, temperature, tail_code):
    """Free-running L (1/Hz) of the oscillator and of its bias feed, from the ISF and .noise."""
    folder = Path(folder).resolve()
    deck = folder / "noise_osc.sp"
    deck.write_text(oscillator_noise_deck(header, netlist, band, vlock, isf["holds"], carrier,
                                          (1e3, 2e7), tail_code))
    run_ngspice(deck, folder)
    white = {"oscillator": np.zeros(NOISE_PHASES), "bias": np.zeros(NOISE_PHASES)}
    flicker = {"oscillator": [], "bias": []}
    for index in range(NOISE_PHASES):
        raw = read_raw(folder / f"osc_diff_{index}.raw")
        for device in device_noise(raw, OSCILLATOR_GROUPS).values():
            if device["group"] in white:
                thermal = device["total"] - device["flicker"]
                white[device["group"]][index] += np.interp(carrier, raw["frequency"], thermal)
        raw = read_raw(folder / f"osc_outp_{index}.raw")
        for name, device in device_noise(raw, OSCILLATOR_GROUPS).items():
            if device["group"] in flicker:
                level = np.exp(np.interp(np.log(OFFSETS), np.log(raw["frequency"]),
                                         np.log(device["flicker"] + 1e-60)))
                flicker[device["group"]].append((index, name, level))
    white["oscillator"] += coil_current_noise(temperature, carrier)

    result = {}
    for group in white:
        names = sorted({name for _, name, _ in flicker[group]})
        table = np.zeros((len(names), NOISE_PHASES, len(OFFSETS)))
        for index, name, level in flicker[group]:
            table[names.index(name), index] = level
        result[group] = tank_phase_noise(OFFSETS, isf["sensitivity"], white[group], table)
    return result


def pump_noise(folder, header, netlist, code, vlock):
    """Current noise into vctrl (A^2/Hz) of the pump, the bias cell and the filter, at OFFSETS."""
    folder = Path(folder).resolve()
    deck = folder / "noise_pump.sp"
    deck.write_text(pump_noise_deck(header, netlist, code, vlock, (100.0, 1e8)))
    run_ngspice(deck, folder)
    raw = read_raw(folder / "pump_noise.raw")
    devices = device_noise(raw, PUMP_GROUPS)
    frequency = raw["frequency"]
    groups = {}
    for device in devices.values():
        if device["group"] == "bench":
            continue
        entry = groups.setdefault(device["group"], {"white": 0.0, "flicker": 0.0})
        entry["white"] = entry["white"] + device["total"] - device["flicker"]
        entry["flicker"] = entry["flicker"] + device["flicker"]

    def at_offsets(values):
        return np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(values + 1e-60)))
    return {group: {key: at_offsets(values) for key, values in entry.items()}
            for group, entry in groups.items()}


# FRACTIONAL SPUR
def spur_search(phase, sample_rate, low=SPUR_LOW, high=None):
    """Largest sideband (dBc), its offset (Hz) and the noise floor there (dBc), of a phase
    sequence (rad) sampled at sample_rate.

    The floor is the level that the tallest bin of noise alone would reach among the bins around
    the worst one: their median power over ln 2 is the mean noise power of a bin, and the largest
    of n independent bins of that noise stands about ln n + 0.58 times above it.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < 1024 or not np.all(np.isfinite(phase)):
        raise MeasureError("phase sequence too short or not finite")
    high = sample_rate / 2 if high is None else high
    window = signal.windows.flattop(len(phase), sym=False)
    spectrum = np.abs(np.fft.rfft(signal.detrend(phase) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(len(phase), 1 / sample_rate)
    band = (frequency >= low) & (frequency <= high)
    if not np.any(band):
        raise MeasureError("no spectrum line inside the spur band")
    index = np.nonzero(band)[0][np.argmax(spectrum[band])]
    # A phase tone of amplitude beta puts a sideband of beta / 2 on each side of the carrier.
    sideband = (spectrum / 2) ** 2
    lowest = np.searchsorted(frequency, SPUR_LOW)
    around = np.arange(max(index - FLOOR_BINS, lowest), min(index + FLOOR_BINS + 1, len(frequency)))
    around = around[np.abs(around - index) > MAIN_LOBE_BINS]
    if len(around) < FLOOR_BINS // 2:
        raise MeasureError(f"only {len(around)} bins around the worst line to read the floor from")
    independent = len(around) / FLATTOP_NOISE_BINS
    floor = np.median(sideband[around]) / math.log(2) * (math.log(independent) + 0.5772)
    return (float(10 * np.log10(sideband[index] + 1e-300)), float(frequency[index]),
            float(10 * np.log10(floor + 1e-300)))


def below_floor(level, floor):
    return level < floor + LINE_MARGIN_DB


# PUMP CHARGE CURVE
class PumpCurve:
    """Charge into vctrl in one reference cycle against the delay of fb's edge after ref's:
    straight between the measured points and, beyond them, at the up or down current."""

    def __init__(self, offsets, charges, up, down):
        offsets = np.asarray(offsets, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if (offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 3
                or not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges))):
            raise MeasureError("the pump curve needs at least three finite points")
        if np.any(np.diff(offsets) <= 0) or not np.any(offsets == 0):
            raise MeasureError("the pump curve's offsets must ascend and hold zero")
        if offsets[0] > -SLOPE_SPAN or offsets[-1] < SLOPE_SPAN:
            raise MeasureError(f"the pump curve must reach {SLOPE_SPAN * 1e9:g} ns either side of zero")
        if np.any(np.diff(charges) <= 0) or not (up > 0 and down > 0):
            raise MeasureError("the pump charge must rise with the offset")
        self.offsets, self.charges, self.up, self.down = offsets, charges, float(up), float(down)
        self._offsets, self._charges = offsets.tolist(), charges.tolist()

    def __call__(self, delay):
        offsets, charges = self._offsets, self._charges
        if delay >= offsets[-1]:
            return charges[-1] + self.up * (delay - offsets[-1])
        if delay <= offsets[0]:
            return charges[0] + self.down * (delay - offsets[0])
        index = bisect.bisect_right(offsets, delay)
        d0, d1, q0, q1 = offsets[index - 1], offsets[index], charges[index - 1], charges[index]
        return q0 + (q1 - q0) * (delay - d0) / (d1 - d0)

    def slopes(self):
        """Up and down charge slopes (A) within SLOPE_SPAN of zero offset."""
        zero = self(0.0)
        return (self(SLOPE_SPAN) - zero) / SLOPE_SPAN, (zero - self(-SLOPE_SPAN)) / SLOPE_SPAN

    def scaled(self, factor):
        return PumpCurve(self.offsets, self.charges * factor, self.up * factor, self.down * factor)

    def mismatched(self, mismatch, reset):
        """The curve with its up and down sides scaled to a slope mismatch, (up - down) / mean.

        Each side keeps its measured shape. The reset pulse, where both legs conduct, then carries
        the change of mismatch times the mean current as well.
        """
        up, down = self.slopes()
        mean = (up + down) / 2
        change = mismatch - (up - down) / mean
        zero = self(0.0)
        gain = np.where(self.offsets > 0, mean * (1 + mismatch / 2) / up, mean * (1 - mismatch / 2) / down)
        charges = zero + (self.charges - zero) * gain + change * mean * reset
        return PumpCurve(self.offsets, charges, self.up * mean * (1 + mismatch / 2) / up,
                         self.down * mean * (1 - mismatch / 2) / down)


def linear_pump(up, down, reset):
    """A pump of constant up and down currents whose legs both conduct for the reset pulse."""
    offset = (up - down) * reset
    return PumpCurve([-SLOPE_SPAN, 0.0, SLOPE_SPAN], [offset - down * SLOPE_SPAN, offset, offset + up * SLOPE_SPAN],
                     up, down)


def read_pump_curve(path, up, down):
    """The model bench's charge curve (offset_s charge_c), with the DC currents beyond its ends."""
    table = read_table(path, ["offset_s", "charge_c"])
    return PumpCurve(table["offset_s"], table["charge_c"], up, down)


def filter_matrices(loop, period):
    """Discrete filter state (vctrl, C1 node, varactor node) over one reference period."""
    r1, c1, c2, rvar, cvar = (loop[key] for key in ("r1", "c1", "c2", "rvar", "cvar"))
    a = np.array([[-(1 / r1 + 1 / rvar) / c2, 1 / (r1 * c2), 1 / (rvar * c2)],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                  [1 / (rvar * cvar), 0.0, -1 / (rvar * cvar)]])
    block = np.zeros((6, 6))
    block[:3, :3] = a
    block[:3, 3:] = np.eye(3)
    exponential = linalg.expm(block * period)
    return exponential[:3, :3], exponential[:3, 3:]


def spur_run(ratios, frac, loop, pump, warmup=SPUR_WARMUP, cycles=SPUR_CYCLES):
    """Output phase (rad) at each reference edge of a loop whose pump puts pump(delay) into the
    filter each cycle, delay being the time of fb's edge after ref's."""
    period = 1 / loop["f_ref"]
    carrier = (12 + frac) * loop["f_ref"]
    transition, integral = filter_matrices(loop, period)
    (t00, t01, t02), (t10, t11, t12), (t20, t21, t22) = transition.tolist()
    g0, g1, g2 = integral[0].tolist()
    kvco = loop["kvco_hz_per_v"]
    inject = 1 / loop["c2"]
    excess = np.asarray(ratios[:warmup + cycles], dtype=float) - 12 - frac
    if len(excess) < warmup + cycles:
        raise MeasureError(f"{len(excess)} ratios, {warmup + cycles} needed for the spur run")
    v0 = v1 = v2 = 0.0
    count = phase = 0.0
    trace = np.empty(cycles)
    for index, step in enumerate(excess.tolist()):
        count += step
        v0 += pump((count - phase) / carrier) * inject
        phase += kvco * (g0 * v0 + g1 * v1 + g2 * v2)
        v0, v1, v2 = (t00 * v0 + t01 * v1 + t02 * v2, t10 * v0 + t11 * v1 + t12 * v2,
                      t20 * v0 + t21 * v1 + t22 * v2)
        if index >= warmup:
            trace[index - warmup] = 2 * np.pi * phase
    if not np.all(np.isfinite(trace)) or np.ptp(trace) > 2 * np.pi:
        raise MeasureError("the spur run's loop did not hold lock")
    return trace


def fractional_spurs(sequences, loop, pump):
    """Worst spur of each channel: (level dBc, offset Hz, floor dBc)."""
    result = {}
    for channel, ratios in sequences.items():
        frac = round((0.5671875 + 0.009375 * channel) * (1 << 20)) / (1 << 20)
        trace = spur_run(ratios[SEQUENCE_SKIP:], frac, loop, pump)
        result[channel] = spur_search(trace, loop["f_ref"])
    return result


def mismatched_spurs(sequences, loop, curve, reset, mismatch=PUMP_MISMATCH_PCT / 100):
    """Worst spur of each channel over the mismatch at both signs: (level, offset, floor, mismatch)."""
    result = {}
    for signed in (mismatch, -mismatch):
        spurs = fractional_spurs(sequences, loop, curve.mismatched(signed, reset))
        for channel, entry in spurs.items():
            if channel not in result or entry[0] > result[channel][0]:
                result[channel] = entry + (signed,)
    return result


def spur_line(result):
    """The spur search's verdict on the worst bin, for the bench's output."""
    level, floor = result["frac_spur_dbc"], result["frac_spur_floor_dbc"]
    where = (f"{level:.1f} dBc at {result['frac_spur_offset_hz'] / 1e3:.1f} kHz on channel "
             f"{result['frac_spur_channel']}, pump mismatch {100 * result['frac_spur_mismatch']:+.1f} %")
    if below_floor(level, floor):
        return (f"fractional spur below the noise floor: the worst bin, {where}, lies within "
                f"{LINE_MARGIN_DB:g} dB of the floor at {floor:.1f} dBc")
    return f"fractional spur {where}, {level - floor:.1f} dB above the noise floor at {floor:.1f} dBc"


# BUDGET
def budget(folder, header, netlist, vdd, loop):
    """Phase noise, jitter and fractional spur of the loop at one corner, as estimates from
    simulated sensitivities and device noise."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise MeasureError(f"loop lacks {', '.join(missing)}")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    params = read_params(loop["params_path"])
    f_ref = float(loop["f_ref"])
    carrier = f_ref * loop["n_div"]
    channel = int(loop["channel"])
    if not 0 <= channel < CHANNELS:
        raise MeasureError(f"channel {channel} is outside 0..9")
    band, vlock = lock_point(params, carrier)
    code = pump_code(params, loop["icp_a"])
    tail = int(loop["tail_code"])
    if not 0 <= tail <= 15:
        raise MeasureError(f"tail code {tail} is outside 0..15")
    temperature = header_temperature(header)
    if abs(header_supply(header) - vdd) > 1e-3:
        raise MeasureError(f"{header}: vdd differs from the corner's {vdd:g} V")
    transfer = loop_transfer(loop, OFFSETS)

    # MODULATOR
    with timed("modulator"):
        sequences = {index: modulator_ratios(folder, index) for index in range(CHANNELS)}
        excess = modulator_ratios(folder, channel, SPECTRUM_CYCLES)[SEQUENCE_SKIP:] - 12.0
    sources = {"modulator": modulator_phase_noise(excess, f_ref, OFFSETS, transfer)}

    # PUMP, BIAS AND FILTER
    # The legs conduct for the reset pulse every cycle and one of them for the modulator's delay
    # as well. White noise scales with that duty and flicker, slow against a cycle, with its square.
    delay = np.cumsum(excess - excess.mean()) / carrier
    duty = (params["pfd_reset"] + np.mean(np.abs(delay - delay.mean())) / 2) * f_ref
    with timed("pump_noise"):
        into_vctrl = pump_noise(folder, header, netlist, code, vlock)
    for group, weight in (("pump", duty), ("bias", duty), ("r1", 1.0)):
        entry = into_vctrl[group]
        current = weight * entry["white"] + weight ** 2 * entry["flicker"]
        sources[group] = current_to_phase(OFFSETS, current, transfer, loop["kvco_hz_per_v"])

    # OSCILLATOR
    with timed("isf_kicks"):
        isf = oscillator_isf(folder, header, netlist, band, vlock, carrier, tail)
    kicked_dc = float(np.mean(isf["sensitivity"]))
    with timed("isf_push"):
        push_dc = oscillator_push(folder, header, netlist, band, vlock, isf["period"], tail)
    isf["sensitivity"] = isf["sensitivity"] + push_dc - kicked_dc
    with timed("oscillator_noise"):
        free = oscillator_noise(folder, header, netlist, band, vlock, isf, carrier, temperature, tail)
    error = np.abs(transfer["error"]) ** 2
    sources["oscillator"] = free["oscillator"] * error
    sources["bias"] = sources["bias"] + free["bias"] * error

    # REFERENCE
    sources["reference"] = (10 ** (REFERENCE_FLOOR_DBC_HZ / 10) * loop["n_div"] ** 2
                            * np.abs(transfer["closed"]) ** 2 * np.ones_like(OFFSETS))
    edge_level = edge_jitter_level(EDGE_JITTER_S, carrier, f_ref)

    total = sum(sources.values())
    for name, values in sources.items():
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasureError(f"source {name} is not finite or is negative")

    # FRACTIONAL SPUR
    # The charge curve is measured at code 16 and scaled to the loop's code by the DC currents.
    curve = read_pump_curve(loop["pump_charge"], params["icp_up"][16], params["icp_dn"][16])
    curve = curve.scaled((params["icp_up"][code] + params["icp_dn"][code])
                         / (params["icp_up"][16] + params["icp_dn"][16]))
    with timed("spur_runs"):
        spurs = mismatched_spurs(sequences, loop, curve, params["pfd_reset"])
    worst = max(spurs, key=lambda key: spurs[key][0])

    charge_max = isf["amplitude"] / ((2 * np.pi * carrier) ** 2 * COIL_HENRY)
    gamma = isf["shifts"] * charge_max
    result = {
        "pn_1mhz_dbc_hz": float(dbc(spot(OFFSETS, total))),
        "pn_200khz_dbc_hz": float(dbc(spot(OFFSETS, total, ADJACENT_OFFSETS[0]))),
        "pn_300khz_dbc_hz": float(dbc(spot(OFFSETS, total, ADJACENT_OFFSETS[1]))),
        "jitter_ps": integrated_jitter(OFFSETS, total, carrier) * 1e12,
        "frac_spur_dbc": spurs[worst][0],
        "frac_spur_offset_hz": spurs[worst][1],
        "frac_spur_channel": worst,
        "frac_spur_floor_dbc": spurs[worst][2],
        "frac_spur_mismatch": spurs[worst][3],
        "offsets_hz": OFFSETS.copy(),
        "sources_dbc_hz": {name: dbc(values) for name, values in sources.items()},
        "total_dbc_hz": dbc(total),
        "band": band, "vctrl_v": vlock, "icp_code": code, "pump_duty": duty,
        "oscillator_amplitude_v": isf["amplitude"],
        "isf_rms": float(np.sqrt(np.mean(gamma ** 2))), "isf_dc_kicks": kicked_dc * charge_max,
        "isf_dc": push_dc * charge_max,
        "corner": params["corner"], "channel": channel, "tail_code": tail, "params_path": str(loop["params_path"]),
        "f_ref_hz": f_ref,
        "reference_floor_dbc_hz": REFERENCE_FLOOR_DBC_HZ,
        "reference_in_band_dbc_hz": float(dbc(10 ** (REFERENCE_FLOOR_DBC_HZ / 10) * loop["n_div"] ** 2)),
        "left_out": LEFT_OUT,
        "edge_jitter_1ps_dbc_hz": float(dbc(edge_level)),
        "basis": "estimate from simulated impulse sensitivity and device .noise of the schematic",
    }
    write_result(folder / "noise_budget.json", result, isf, spurs)
    return result


def write_result(path, result, isf, spurs):
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    record = plain(result)
    record["isf_phases_rad"] = plain(isf["phases"])
    record["isf_shift_rad_per_c"] = plain(isf["shifts"])
    record["spurs"] = {str(channel): list(entry) for channel, entry in spurs.items()}
    Path(path).write_text(json.dumps(record, indent=1))


# COMMAND LINE
def loop_from_params(params, channel, code):
    """Loop values at a channel from a parameter file alone, the gain read off the band's curve."""
    frac = round((0.5671875 + 0.009375 * channel) * (1 << 20)) / (1 << 20)
    carrier = params["f_ref"] * (12 + frac)
    band, vlock = lock_point(params, carrier)
    grid, curve = params["vco_v"], params["vco_f"][band]
    segment = int(np.clip(np.searchsorted(grid, vlock) - 1, 0, len(grid) - 2))
    kvco = (curve[segment + 1] - curve[segment]) / (grid[segment + 1] - grid[segment])
    if code not in params["icp_up"] or code not in params["icp_dn"]:
        raise MeasureError(f"pump code {code} is not in the parameter file")
    return {"kvco_hz_per_v": float(kvco), "icp_a": (params["icp_up"][code] + params["icp_dn"][code]) / 2,
            "r1": params["r1"], "c1": params["c1"], "c2": params["c2"], "cvar": params["cvar"],
            "rvar": params["rvar"], "n_div": 12 + frac, "f_ref": params["f_ref"], "channel": channel}


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Noise budget of one corner.")
    parser.add_argument("--header", required=True, help="the corner's model header")
    parser.add_argument("--netlist", required=True, help="the cells: bias, cp, lpf and the oscillator")
    parser.add_argument("--params", required=True, help="the model parameter file of the corner")
    parser.add_argument("--channel", type=int, default=5)
    parser.add_argument("--code", type=int, default=16, help="pump code")
    parser.add_argument("--charge", required=True,
                        help="the pump's charge against phase offset at code 16 (blocks/pump_charge.txt)")
    parser.add_argument("--tail", required=True, help="the tail ramp's code (tail/tail_code.txt of the model bench)")
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args()
    params = read_params(arguments.params)
    loop = loop_from_params(params, arguments.channel, arguments.code)
    loop["params_path"] = arguments.params
    loop["pump_charge"] = arguments.charge
    loop["tail_code"] = tailramp.read_code(arguments.tail)
    result = budget(arguments.out, arguments.header, arguments.netlist,
                    header_supply(arguments.header), loop)
    for name in ("pn_1mhz_dbc_hz", "pn_200khz_dbc_hz", "pn_300khz_dbc_hz", "jitter_ps",
                 "frac_spur_dbc", "frac_spur_offset_hz",
                 "frac_spur_channel", "frac_spur_floor_dbc", "frac_spur_mismatch", "isf_rms", "isf_dc",
                 "isf_dc_kicks", "pump_duty"):
        print(f"{name} = {result[name]:.6g}")
    print(spur_line(result))
    for name, values in result["sources_dbc_hz"].items():
        print(f"{name}_1mhz_dbc_hz = {dbc(spot(OFFSETS, 10 ** (values / 10))):.4g}")
    for line in budget_lines(result):
        print(line)
    print("Estimate from simulated impulse sensitivity and device noise of the schematic at "
          f"{params['corner']}.")


if __name__ == "__main__":
    main()
