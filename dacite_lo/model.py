import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from dacite_lo import fsk, loopmodel, tailramp
from dacite_lo.noise import timed, write_times
from dacite_lo.waves import MeasureError, crossings, emit, read_table, run_ngspice, window_integral

ROOT = Path(__file__).resolve().parents[1]
LOOP_BINARY = ROOT / "build" / "model" / "lo_loop_model"
PARAMS_NAME = "model.params"

F_REF = 32e6
CHANNEL = 4
BANDS = 16
CODES = range(1, 32)
PHASES_NS = tuple(3.90625 * index for index in range(8))   # eight reference phases over one period
EDGE = 200e-12
KICK_AMPS = 37.5e-3

# OSCILLATOR RUNS
# The frequency settles with a time constant of about 40 ns after a kick or a vctrl step, because
# the varactor's bias network (coupling caps through the offset ladder and vvar) moves as the swing
# changes. A 0.2 V step read over 130 to 160 ns after it is within about 50 kHz of its settled
# value at tt, and the errors of neighbouring points are alike, so the gain moves by under 1 %.
OSC_STEP = 100e-12                 # 25 steps a cycle; frequencies are corrected for trap's phase error
FIRST_PLATEAU = 200e-9
CAL_RUN = 150e-9                   # end bands only set the calibration's curvature
PLATEAU = 160e-9
RAMP = 5e-9
WINDOW = 30e-9
GRID_POINTS = 5
TABLE_POINTS = 17
GRID_MARGIN = 0.04                 # the grid reaches this far beyond the vwin trip points
AC_START, AC_STOP, AC_POINTS = 300e6, 560e6, 131

# TAIL RAMP
# The model's oscillator takes its amplitude as proportional to the tail current. Its detector
# threshold is placed between the amplitudes of the last code that the transistor ramp read high
# and the first it read low, so the model's ramp keeps the measured code and takes as long.
TAIL_STEP = 1 / 24                 # one switched unit of the 24 in spice/vco_core.sp
TAIL_TOP = 15


def tail_share(code):
    """Tail current of a code over that of code 15, on the amplitude law of the model."""
    return 1.0 - TAIL_STEP * (TAIL_TOP - code)


def ramp_amplitudes(amplitude, code, cal_fail):
    """(amplitude at code 15, detector threshold) from the amplitude at the kept code."""
    if not 1 <= code <= TAIL_TOP or amplitude <= 0:
        raise MeasureError(f"tail code {code} or amplitude {amplitude} out of range")
    full = amplitude / tail_share(code)
    if cal_fail:
        return full, 1.05 * full
    return full, full * tail_share(code - 1.5)


def channel_hz(channel):
    return 402.15e6 + 0.3e6 * channel


def ratio(channel):
    return channel_hz(channel) / F_REF


# SMALL DECKS
def logic_sources(levels, vdd, waves=None):
    """Control levels, each from a bench source through 1 kOhm as a logic output drives it. A net
    in waves also gets a piecewise-linear level for transients, as (time, level) pairs."""
    waves = waves or {}
    lines = []
    for net, level in levels.items():
        wave = ""
        if net in waves:
            wave = " pwl(" + " ".join(f"{time:.6g} {value * vdd:g}" for time, value in waves[net]) + ")"
        lines.append(f"v{net} {net}_src 0 dc {level * vdd:g}{wave}")
        lines.append(f"r{net} {net}_src {net} 1k")
    return "\n".join(lines)


def code_bits(code):
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(5)}


def alter_code(code, vdd):
    return "\n".join(f"alter vicp{bit} dc={vdd * ((code >> bit) & 1):g}" for bit in range(5))


def alter_pump(up, down, vdd):
    levels = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down}
    return "\n".join(f"alter v{net} dc={vdd * level:g}" for net, level in levels.items())


BLOCKS_DECK = """dacite-lo model fits: bias taps, window trip points, pump currents, force paths, filter
.include {header}
.include {netlist}

* SUPPLIES, ONE A BLOCK
vbias vdd_bias 0 {vdd:g}
vcp vdd_cp 0 {vdd:g}
vlpf vdd_lpf 0 {vdd:g}
vvwin vdd_vwin 0 {vdd:g}
vosc vdd_vco 0 {vdd:g}

* LOGIC LEVELS THROUGH 1 KOHM
{logic}

* BLOCKS AS ON CHIP
* The varactor is here for its DC loads on vvar and vctrl. Its coupling caps block the tank's DC
* level, so the tank ends are held at ground through 1 MOhm, and the core's tail gates are a
* capacitance on vtail. The core itself would only make each operating point slow to find.
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd_cp 0 cp
xlpf vfilt vlo vmid vhi force_lo force_mid force_hi c1_hold c1_pre vdd_lpf 0 lpf
xvwin vctrl vlo vhi en vlow vhigh vdd_vwin 0 vwin
xvaractor outp outn vctrl vvar vdd_vco 0 vco_varactor
rtankp outp 0 1meg
rtankn outn 0 1meg
ctail vtail 0 0.2p $ tail gates, 18 units
clow vlow 0 2f $ logic input and route
chigh vhigh 0 2f $ logic input and route

* CONTROL VOLTAGE
* vvc holds vctrl for each measurement. vfilt reads the filter's own current.
vvc vctrl 0 dc {vguess:g} ac 1
vfilt vctrl vfilt dc 0

* Gear keeps trap's ringing out of the pump current at 10 ns steps. The 1 TOhm shunts give the
* pump's cascode sources a DC path while their switches are off, without which each point of a DC
* sweep falls back to gmin stepping. They carry 1 pA, a millionth of a pump unit.
.options method=gear rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TAPS, CAL LOW AND HIGH
op
let tap = v(vlo)
echo FIT vlo_run $&tap
let tap = v(vmid)
echo FIT vmid_run $&tap
set vmid_run = "$&tap"
let tap = v(vhi)
echo FIT vhi_run $&tap
alter vcal dc={vdd:g}
op
let tap = v(vlo)
echo FIT vlo_cal $&tap
set vlo_cal = "$&tap"
let tap = v(vmid)
echo FIT vmid_cal $&tap
set vmid_cal = "$&tap"
let tap = v(vhi)
echo FIT vhi_cal $&tap
set vhi_cal = "$&tap"
alter vcal dc=0

* WINDOW TRIP POINTS, DC SWEEP OF VCTRL
dc vvc 0.2 {vtop:g} 0.005
wrdata vwin_sweep.txt v(vctrl) v(vlow) v(vhigh)
destroy all

* COMPLIANCE AT CODE 16
alter vvc dc=$vmid_run
{alter_up}
dc vvc 0.1 {vtop:g} 0.01
wrdata pump_up_sweep.txt v(vctrl) i(vvc)
destroy all
{alter_down}
dc vvc 0.1 {vtop:g} 0.01
wrdata pump_down_sweep.txt v(vctrl) i(vvc)
destroy all

* PUMP CURRENT AT VMID, EACH CODE, UP AND DOWN APART
* One transient steps through the codes, because each operating point of the pump and bias
* cell from scratch needs gmin stepping and takes about half a second.
tran 1n {pump_stop:.6g} 0 10n
wrdata pump_codes.txt i(vvc)
destroy all

* FORCE PATHS, CAL HIGH, C1 HELD, PUMP OFF
{alter_off}
{alter0}
alter vcal dc={vdd:g}
alter vc1_hold dc={vdd:g}
{force}
alter vcal dc=0
alter vc1_hold dc=0

* FILTER ADMITTANCE IN ACQUIRE
alter vvc dc=$vmid_run
ac dec 20 100 10meg
let yr = real(i(vfilt))
let yi = imag(i(vfilt))
wrdata lpf_ac.txt yr yi
.endc
.end
"""


PUMP_SLOT = 120e-9                 # every code settles within 0.1 % in 60 ns
PUMP_READ = 40e-9
PUMP_STATES = (("up", 1, 0), ("down", 0, 1), ("off", 0, 0))


def pump_waves(edge=1e-9):
    """Code bits and up, upb, dn, dnb for each slot: every code, up alone, down alone, then off."""
    nets = [f"icp{bit}" for bit in range(5)] + ["up", "upb", "dn", "dnb"]
    waves = {net: [] for net in nets}
    slot = 0
    for code in CODES:
        for _, up, down in PUMP_STATES:
            levels = {f"icp{bit}": (code >> bit) & 1 for bit in range(5)}
            levels.update(up=up, upb=1 - up, dn=down, dnb=1 - down)
            start = slot * PUMP_SLOT
            for net in nets:
                if start > 0:
                    waves[net].append((start, waves[net][-1][1]))
                waves[net].append((start + edge if start > 0 else 0.0, levels[net]))
            slot += 1
    return waves, slot * PUMP_SLOT


def blocks_deck(header, netlist, vdd):
    levels = {"en": 1, "cal": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "force_lo": 0, "force_mid": 0,
              "force_hi": 0, "c1_hold": 0, "c1_pre": 0}
    levels.update(code_bits(16))
    waves, pump_stop = pump_waves()
    force = []
    for tap in ("lo", "mid", "hi"):
        force += [f"alter vforce_{tap} dc={vdd:g}", f"let low = $v{tap}_cal - 0.01",
                  f"let high = $v{tap}_cal + 0.01", "dc vvc $&low $&high 0.02",
                  f"wrdata force_{tap}.txt v(vctrl) i(vvc)", "destroy all", f"alter vforce_{tap} dc=0"]
    return BLOCKS_DECK.format(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(), vdd=vdd,
        logic=logic_sources(levels, vdd, waves), vguess=0.47 * vdd, vtop=vdd - 0.1, pump_stop=pump_stop,
        alter0=alter_code(0, vdd), alter_up=alter_pump(1, 0, vdd), alter_down=alter_pump(0, 1, vdd),
        alter_off=alter_pump(0, 0, vdd), force="\n".join(force))


def read_echoes(text):
    """The FIT lines of a log as a dict; a FIT line that does not parse is an error."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("FIT "):
            continue
        fields = line.split()
        try:
            number = float(fields[2]) if len(fields) == 3 else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise MeasureError(f"unreadable fit line: {line!r}")
        values[fields[1]] = number
    return values


# BLOCK MEASUREMENTS
def trip_points(vctrl, vlow, vhigh, vdd):
    """vctrl at which vlow falls and vhigh rises, from a sweep of vctrl upward."""
    vctrl, vlow, vhigh = (np.asarray(array, dtype=float) for array in (vctrl, vlow, vhigh))
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("the window sweep is not ascending in vctrl")
    low = crossings(vctrl, vlow, vdd / 2, rising=False)
    high = crossings(vctrl, vhigh, vdd / 2, rising=True)
    if len(low) != 1 or len(high) != 1:
        raise MeasureError(f"vlow falls {len(low)} times and vhigh rises {len(high)} times over the sweep")
    if crossings(vctrl, vlow, vdd / 2, rising=True).size or crossings(vctrl, vhigh, vdd / 2, rising=False).size:
        raise MeasureError("a window flag moves the wrong way over the sweep")
    if not low[0] < high[0]:
        raise MeasureError(f"vlow trips at {low[0]:.3f} V, above vhigh's {high[0]:.3f} V")
    return float(low[0]), float(high[0])


def slot_currents(time, current, tolerance=0.005):
    """Mean current into vctrl over the end of each pump slot; a slot still moving is an error."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    values = {}
    slot = 0
    for code in CODES:
        for name, _, _ in PUMP_STATES:
            end = (slot + 1) * PUMP_SLOT
            last = current[(time >= end - PUMP_READ) & (time <= end)]
            before = current[(time >= end - 2 * PUMP_READ) & (time < end - PUMP_READ)]
            if last.size < 4 or before.size < 4:
                raise MeasureError(f"the pump run ends before code {code} {name}")
            values[name, code] = float(np.mean(last))
            if name != "off" and abs(np.mean(last) - np.mean(before)) > tolerance * abs(np.mean(last)):
                raise MeasureError(f"pump code {code} {name}: the current has not settled")
            slot += 1
    return values


def pump_table(values):
    """Up and down currents (A, both positive) for each code. The source vvc holds vctrl, so up
    pushes current into it (positive in ngspice) and down pulls current out; the off slot's leakage
    is taken away."""
    up, down = {}, {}
    for code in CODES:
        try:
            off = values["off", code]
            source = values["up", code] - off
            sink = off - values["down", code]
        except KeyError:
            raise MeasureError(f"pump code {code} was not measured") from None
        if source <= 0 or sink <= 0:
            raise MeasureError(f"pump code {code}: up gives {source:.3g} A and down {sink:.3g} A into "
                               f"vctrl; up must source and down must sink")
        up[code], down[code] = source, sink
    for table, name in ((up, "up"), (down, "down")):
        values = np.array([table[code] for code in CODES])
        if np.any(np.diff(values) <= 0):
            raise MeasureError(f"the {name} current does not rise with the code")
    return up, down


def roll_off(vctrl, current, top, share=0.9):
    """Where one pump current, from a sweep at one code, falls to share of its value at the middle
    of the sweep, near the top or the bottom of the sweep; None if it never does."""
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    middle = current[np.argmin(np.abs(vctrl - 0.5 * (vctrl[0] + vctrl[-1])))]
    if middle <= 0:
        raise MeasureError("no pump current at the middle of the sweep")
    centre = 0.5 * (vctrl[0] + vctrl[-1])
    if top:
        points = crossings(vctrl, current, share * middle, rising=False)
        points = points[points > centre]
        return float(points[0]) if len(points) else None
    points = crossings(vctrl, current, share * middle, rising=True)
    points = points[points < centre]
    return float(points[-1]) if len(points) else None


def compliance(vctrl, up, down, share=0.9):
    """Edges of the pump's flat range, for the model's linear roll-off.

    The model holds the current flat to an edge and takes it to zero over the 0.2 V beyond, so each
    edge lies 0.02 V inside the point where the first of the two currents falls to 90 %.
    """
    edges = []
    for top in (False, True):
        points = [point for point in (roll_off(vctrl, up, top, share), roll_off(vctrl, down, top, share))
                  if point is not None]
        if not points:
            raise MeasureError(f"no pump current falls at the {'top' if top else 'bottom'} of the sweep")
        inset = 0.2 * (1 - share)
        edges.append(max(points) + inset if not top else min(points) - inset)
    return edges[0], edges[1]


def force_resistance(sweeps):
    """Largest resistance of the three force paths, from vctrl held 10 mV either side of its tap."""
    values = []
    for tap, (volts, current) in sweeps.items():
        volts, current = np.asarray(volts, dtype=float), np.asarray(current, dtype=float)
        if volts.size < 2 or volts[-1] - volts[0] <= 0:
            raise MeasureError(f"force path {tap}: no sweep")
        # current leaves vctrl through the gate as vctrl rises, so the source's current falls
        conductance = -(current[-1] - current[0]) / (volts[-1] - volts[0])
        if conductance <= 0:
            raise MeasureError(f"force path {tap} does not conduct")
        values.append(1 / conductance)
    if len(values) != 3:
        raise MeasureError("the three force paths were not all measured")
    return max(values)


def filter_values(freq, yr, yi):
    """R1, C1 and C2 from the filter's admittance Y = sC2 + sC1 / (1 + sR1C1).

    Multiplied out, Y = -R1C1 sY + (C1 + C2) s + R1C1C2 s^2, which is linear in R1C1, C1 + C2 and
    R1C1C2. Each point is weighted by 1/|Y|, and the fit must match every point within 2 %.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    admittance = np.asarray(yr, dtype=float) + 1j * np.asarray(yi, dtype=float)
    if admittance.size < 6 or np.any(np.abs(admittance) == 0):
        raise MeasureError("the filter admittance has too few or zero points")
    weight = 1 / np.abs(admittance)
    matrix = np.stack([-s * admittance, s, s * s], axis=1) * weight[:, None]
    target = admittance * weight
    rows = np.concatenate([matrix.real, matrix.imag])
    (a, total, d), *_ = np.linalg.lstsq(rows, np.concatenate([target.real, target.imag]), rcond=None)
    if a <= 0 or total <= 0 or d <= 0:
        raise MeasureError(f"the filter admittance does not fit R1 in series with C1, beside C2 "
                           f"(R1C1 {a:.3g}, C {total:.3g}, R1C1C2 {d:.3g})")
    c2 = d / a
    c1 = total - c2
    if c1 <= 0:
        raise MeasureError(f"the filter fit gives C2 {c2:.3g} F above the total {total:.3g} F")
    r1 = a / c1
    model = s * c2 + s * c1 / (1 + s * r1 * c1)
    error = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    if error > 0.02:
        raise MeasureError(f"the filter admittance departs {100 * error:.1f} % from the fitted R1, C1, C2")
    return r1, c1, c2


def run_plain(deck, folder):
    """Run a deck without the HSPICE compatibility mode that signoff's init file sets.

    In that mode every point of a DC sweep of the pump and bias cell starts again from gmin
    stepping, about twenty times slower; the operating points agree to six digits at tt.
    """
    init = Path(folder) / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    # The init folder goes to this run alone, because other runs of the same process may be
    # running beside it.
    return run_ngspice(deck, folder, extra_env={"SPICE_USERINIT_DIR": str(init.resolve())})


def measure_blocks(header, netlist, vdd, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model_blocks.sp"
    deck.write_text(blocks_deck(header, netlist, vdd))
    echoes = read_echoes(run_plain(deck, folder))
    result = {}
    for name in ("vlo", "vmid", "vhi"):
        for state in ("run", "cal"):
            key = f"{name}_{state}"
            if key not in echoes:
                raise MeasureError(f"{key} was not measured")
            result[key] = echoes[key]
    if not result["vlo_cal"] < result["vmid_cal"] < result["vhi_cal"]:
        raise MeasureError("the bias taps are not in the order vlo, vmid, vhi")

    sweep = read_table(folder / "vwin_sweep.txt", ["v(vctrl)", "v(vlow)", "v(vhigh)"])
    result["vwin_low"], result["vwin_high"] = trip_points(sweep["v(vctrl)"], sweep["v(vlow)"],
                                                         sweep["v(vhigh)"], vdd)
    codes = read_table(folder / "pump_codes.txt", ["time", "i(vvc)"])
    result["icp_up"], result["icp_dn"] = pump_table(slot_currents(codes["time"], codes["i(vvc)"]))
    up = read_table(folder / "pump_up_sweep.txt", ["v(vctrl)", "i(vvc)"])
    down = read_table(folder / "pump_down_sweep.txt", ["v(vctrl)", "i(vvc)"])
    if np.any(up["v(vctrl)"] != down["v(vctrl)"]):
        raise MeasureError("the up and down sweeps differ in vctrl")
    result["cp_low"], result["cp_high"] = compliance(up["v(vctrl)"], up["i(vvc)"], down["i(vvc)"])
    if not result["cp_low"] < result["vmid_run"] < result["cp_high"]:
        raise MeasureError("vmid lies outside the pump's compliance")
    sweeps = {}
    for tap in ("lo", "mid", "hi"):
        table = read_table(folder / f"force_{tap}.txt", ["v(vctrl)", "i(vvc)"])
        sweeps[tap] = (table["v(vctrl)"], table["i(vvc)"])
    result["force_r"] = force_resistance(sweeps)
    ac = read_table(folder / "lpf_ac.txt", ["frequency", "yr", "yi"])
    result["r1"], result["c1"], result["c2"] = filter_values(ac["frequency"], ac["yr"], ac["yi"])
    return result


# PFD RESET PULSE
PUMP_AT_VMID = """* PFD INTO THE PUMP, VCTRL HELD AT VMID
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd_cp 0 cp
cw_up up 0 3f $ wire estimate, PFD beside the pump
cw_dn dn 0 3f $ wire estimate
vvc vctrl 0 dc {vmid:.5g}
cvtail vtail 0 0.2p $ oscillator tail gates
"""

PFD_DECK = """dacite-lo model fit: PFD reset pulse with ref and fb together
.include {header}
.include {netlist}

vbias vdd_bias 0 {vdd:g}
vpfd vdd_pfd 0 {vdd:g}
vcp vdd_cp 0 {vdd:g}
{logic}

* REF AND FB TOGETHER, 32 MHZ THROUGH 1 KOHM WITH 200 PS EDGES
vref ref_src 0 pulse(0 {vdd:g} 5n 200p 200p {high:.6g} {period:.6g})
rref ref_src ref 1k
vfb fb_src 0 pulse(0 {vdd:g} 5n 200p 200p {high:.6g} {period:.6g})
rfb fb_src fb 1k

{pump_at_vmid}* Gear and the 1 TOhm shunts carry the TSPC flops' dynamic nodes through the coincident edges.
.options method=gear rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6g} 0 100p
wrdata pfd_reset.txt v(ref) v(up) v(dn)
.endc
.end
"""
PFD_CYCLES = 3


def pfd_deck(header, netlist, vdd, vmid):
    levels = {"en": 1, "cal": 0}
    levels.update(code_bits(16))
    period = 1 / F_REF
    return PFD_DECK.format(pump_at_vmid=PUMP_AT_VMID.format(vmid=vmid), header=Path(header).resolve(),
                           netlist=Path(netlist).resolve(), vdd=vdd,
                           logic=logic_sources(levels, vdd), high=period / 2 - EDGE, period=period,
                           vmid=vmid, stop=5e-9 + PFD_CYCLES * period)


def reset_pulse(time, ref, up, down, vdd, skip=1):
    """Mean width of the up and down pulses that follow each reference edge, after skip edges."""
    level = vdd / 2
    edges = crossings(time, ref, level)[skip:]
    if len(edges) < 2:
        raise MeasureError("no reference edge to read the reset pulse at")
    widths = []
    for signal, name in ((up, "up"), (down, "dn")):
        rises = crossings(time, signal, level)
        falls = crossings(time, signal, level, rising=False)
        for edge in edges:
            rise = rises[(rises > edge - 1e-9) & (rises < edge + 2e-9)]
            if len(rise) != 1:
                raise MeasureError(f"{len(rise)} {name} pulses at the reference edge at {edge * 1e9:.2f} ns")
            fall = falls[falls > rise[0]]
            if len(fall) == 0 or fall[0] - rise[0] > 3e-9:
                raise MeasureError(f"the {name} pulse at {edge * 1e9:.2f} ns does not end within 3 ns")
            widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


def measure_pfd_reset(header, netlist, vdd, vmid, folder):
    folder = Path(folder)
    deck = folder / "model_pfd.sp"
    deck.write_text(pfd_deck(header, netlist, vdd, vmid))
    run_ngspice(deck, folder)
    table = read_table(folder / "pfd_reset.txt", ["time", "v(ref)", "v(up)", "v(dn)"])
    return reset_pulse(table["time"], table["v(ref)"], table["v(up)"], table["v(dn)"], vdd)


# PUMP CHARGE AGAINST PHASE OFFSET
# The same PFD and pump at vmid, with fb moved against ref over the delays that the modulator makes
# (about 4.9 ns either way). Each offset is held for two cycles and the second is read from 8 ns
# before its reference edge, so the window holds the pulses and both falling clock edges of its cycle.
CHARGE_OFFSETS_NS = (-7, -5, -3, -2, -1, -0.5, -0.25, 0, 0.25, 0.5, 1, 2, 3, 5, 7)
CHARGE_LEAD = 8e-9
CHARGE_EDGE_TOLERANCE = 1e-12
CHARGE_NAME = "pump_charge.txt"

CHARGE_DECK = """dacite-lo model fit: pump charge against the phase offset of fb
.include {header}
.include {netlist}

vbias vdd_bias 0 {vdd:g}
vpfd vdd_pfd 0 {vdd:g}
vcp vdd_cp 0 {vdd:g}
{logic}

* REF, AND FB AT EACH OFFSET FOR TWO CYCLES, THROUGH 1 KOHM WITH 200 PS EDGES
vref ref_src 0 pulse(0 {vdd:g} {first:.6g} 200p 200p {high:.6g} {period:.6g})
rref ref_src ref 1k
vfb fb_src 0 pwl({fb_points})
rfb fb_src fb 1k

{pump_at_vmid}* At the default tolerance the charge of a cycle moves by about 0.4 fC, a tenth of the charge
* that a 0.25 ns step of offset adds, so the tolerance is tightened.
.options method=gear rshunt=1e12 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6g} 0 100p
wrdata pump_charge_run.txt v(ref) v(fb) i(vvc)
.endc
.end
"""


def charge_edges(period=1 / F_REF, first=15e-9):
    """Reference edges and fb edges of the charge deck: two cycles at each offset."""
    offsets = np.repeat(np.array(CHARGE_OFFSETS_NS) * 1e-9, 2)
    ref = first + period * np.arange(len(offsets))
    return ref, ref + offsets


def charge_deck(header, netlist, vdd, vmid):
    levels = {"en": 1, "cal": 0}
    levels.update(code_bits(16))
    period = 1 / F_REF
    ref, fb = charge_edges(period)
    points = ["0 0"]
    for edge in fb:
        points.append(f"{edge:.6g} 0 {edge + EDGE:.6g} {vdd:g} {edge + period / 2 - EDGE:.6g} {vdd:g} "
                      f"{edge + period / 2:.6g} 0")
    return CHARGE_DECK.format(pump_at_vmid=PUMP_AT_VMID.format(vmid=vmid), header=Path(header).resolve(),
                              netlist=Path(netlist).resolve(), vdd=vdd,
                              logic=logic_sources(levels, vdd), first=ref[0], high=period / 2 - EDGE,
                              period=period, fb_points=" ".join(points), vmid=vmid,
                              stop=ref[-1] + period - CHARGE_LEAD + 1e-9)


def charge_curve(time, ref, fb, current, vdd):
    """Pump charge into vctrl (C) of the second cycle at each offset, against the delay of fb's
    edge after ref's (s). Up pushes current into vvc, which is positive in ngspice."""
    period = 1 / F_REF
    ref_edges = crossings(time, ref, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    expected = 2 * len(CHARGE_OFFSETS_NS)
    if len(ref_edges) != expected or len(fb_edges) != expected:
        raise MeasureError(f"{len(ref_edges)} ref and {len(fb_edges)} fb edges in the charge run, "
                           f"{expected} expected")
    offsets = np.array(CHARGE_OFFSETS_NS) * 1e-9
    charges = []
    for offset, index in zip(offsets, range(1, expected, 2)):
        if abs(fb_edges[index] - ref_edges[index] - offset) > CHARGE_EDGE_TOLERANCE:
            raise MeasureError(f"fb arrives {(fb_edges[index] - ref_edges[index]) * 1e9:.3f} ns after ref, "
                               f"not {offset * 1e9:g} ns")
        start = ref_edges[index] - CHARGE_LEAD
        charges.append(window_integral(time, current, start, start + period))
    charges = np.array(charges)
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("the pump charge does not rise with the offset of fb")
    return offsets, charges


def measure_charge_curve(header, netlist, vdd, vmid, folder):
    folder = Path(folder)
    deck = folder / "model_charge.sp"
    deck.write_text(charge_deck(header, netlist, vdd, vmid))
    run_ngspice(deck, folder)
    table = read_table(folder / "pump_charge_run.txt", ["time", "v(ref)", "v(fb)", "i(vvc)"])
    offsets, charges = charge_curve(table["time"], table["v(ref)"], table["v(fb)"], table["i(vvc)"], vdd)
    path = folder / CHARGE_NAME
    path.write_text("offset_s charge_c\n" + "".join(f"{offset:.6e} {charge:.6e}\n"
                                                    for offset, charge in zip(offsets, charges)))
    return path


# OSCILLATOR
# The table is made in three steps, because 16 bands times 5 control voltages of oscillating
# transients would take about ten CPU-minutes:
#  1. the tank's small-signal resonance of every band at the grid's middle voltage, from an AC run
#     of the differential admittance at the operating point;
#  2. oscillating runs of bands 0 and 15 and of the band nearest the channel at that voltage, which
#     map the small-signal resonance to the running frequency by a quadratic in 1/f^2 (the bank is
#     MIM switched by nfet, so its capacitance adds to the rest of the tank);
#  3. a staircase of vctrl over the grid on the band nearest the channel, whose change of 1/f^2
#     from the middle voltage is added to every band (the varactor's capacitance adds too).
# The channel's band and its neighbours, which the search and the loop use, are thus measured or
# one band step from a measured band.
def oscillator_head(title, header, netlist, band, vctrl, tail_code):
    return (f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
            f".include {ROOT / 'spice' / 'vco.sp'}\n.include {ROOT / 'tb' / 'coil.sp'}\n"
            f".param band={band} tcode={tail_code} vc={vctrl:.6g} ikick={KICK_AMPS:g} dvstep=0 tstep=1\n"
            f".include {ROOT / 'tb' / 'vco_fixture.sp'}\n"
            "* test current for the tank's admittance, zero in the transients\n"
            "itank outp outn dc 0 ac 1\n"
            ".options method=trap\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n")


def alter_band(band, vdd):
    if not 0 <= band < BANDS:
        raise MeasureError(f"band {band} is outside 0..15")
    return "\n".join(f"alter vb{bit} dc={vdd * ((band >> bit) & 1):g}" for bit in range(4))


def tank_deck(header, netlist, vdd, vctrl, run_bands, tail_code=15):
    lines = [oscillator_head("dacite-lo model fit: tank resonance of every band, running frequency of a few",
                             header, netlist, 0, vctrl, tail_code), "alter @vvc[acmag] = 0"]
    for band in range(BANDS):
        lines += [alter_band(band, vdd), f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                  "let ydiff = 1 / (v(outp) - v(outn))", "let yr = real(ydiff)", "let yi = imag(ydiff)",
                  f"wrdata tank_ac_{band}.txt yr yi", "destroy all"]
    for band in run_bands:
        lines += [alter_band(band, vdd), f"tran {OSC_STEP:g} {CAL_RUN:g} 0 {OSC_STEP:g}",
                  "let vd = v(outp) - v(outn)", "let vcm = (v(outp) + v(outn)) / 2",
                  f"wrdata run_band{band}.txt vd vcm", "destroy all"]
    return "\n".join(lines) + "\n.endc\n.end\n"


def staircase_times(count):
    """Start of each plateau's reading window and the end of the run."""
    ends = [FIRST_PLATEAU + index * (PLATEAU + RAMP) for index in range(count)]
    return [end - WINDOW for end in ends], ends[-1]


def staircase_deck(header, netlist, vdd, band, grid, tail_code=15):
    points = [(0.0, grid[0])]
    t = FIRST_PLATEAU
    for previous, level in zip(grid[:-1], grid[1:]):
        points += [(t, previous), (t + RAMP, level)]
        t += RAMP + PLATEAU
    pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    _, stop = staircase_times(len(grid))
    return (oscillator_head(f"dacite-lo model fit: vctrl staircase on band {band}", header, netlist, band,
                            grid[0], tail_code)
            + f"alter @vvc[acmag] = 0\n{alter_band(band, vdd)}\nalter @vvc[pwl] = [ {pwl} ]\n"
            f"tran {OSC_STEP:g} {stop:.6g} 0 {OSC_STEP:g}\n"
            "let vd = v(outp) - v(outn)\nlet vcm = (v(outp) + v(outn)) / 2\n"
            "wrdata staircase.txt vd vcm v(vctrl)\n.endc\n.end\n")


def resonance(freq, yr, yi):
    """Frequency where the tank's differential admittance turns from inductive to capacitive."""
    points = crossings(freq, yi, 0.0, rising=True)
    if len(points) != 1:
        points = crossings(freq, -np.asarray(yi), 0.0, rising=True)
    if len(points) != 1:
        raise MeasureError(f"{len(points)} resonances of the tank in the AC run")
    return float(points[0])


def trap_frequency(time, value, start, stop, cycles_min=8):
    """Frequency over a window, corrected for the phase that trapezoidal integration loses.

    Trap turns a lossless LC by 2 atan(w h / 2) a step instead of w h, so the window's mean phase
    rate over its own steps is solved for w. The steps are those that ngspice took.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < cycles_min + 1:
        raise MeasureError(f"only {len(edges)} rising crossings between {start * 1e9:.0f} and "
                           f"{stop * 1e9:.0f} ns")
    measured = 2 * np.pi * (len(edges) - 1) / (edges[-1] - edges[0])
    steps = np.diff(time[(time >= edges[0]) & (time <= edges[-1])])
    omega = measured
    for _ in range(30):
        excess = np.sum(2 * np.arctan(omega * steps / 2)) / np.sum(steps) - measured
        slope = np.sum(steps / (1 + (omega * steps / 2) ** 2)) / np.sum(steps)
        omega -= excess / slope
    return float(omega / (2 * np.pi))


def window_amplitude(time, value, start, stop, label, minimum=0.05):
    """Differential amplitude over a window; a small or decaying swing is an error."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    middle = 0.5 * (start + stop)
    first = value[(time >= start) & (time < middle)]
    second = value[(time >= middle) & (time <= stop)]
    if first.size < 10 or second.size < 10:
        raise MeasureError(f"{label}: too few points in the window")
    a1, a2 = 0.5 * np.ptp(first), 0.5 * np.ptp(second)
    if a2 < minimum:
        raise MeasureError(f"{label}: amplitude {a2 * 1e3:.1f} mV, the oscillator is not running")
    if a2 < 0.98 * a1:
        raise MeasureError(f"{label}: decaying envelope ({a1 * 1e3:.1f} then {a2 * 1e3:.1f} mV)")
    return float(a2)


def running_point(path, start, stop, label):
    table = read_table(path, ["time", "vd", "vcm"])
    amplitude = window_amplitude(table["time"], table["vd"], start, stop, label)
    hertz = trap_frequency(table["time"], table["vd"], start, stop)
    chosen = (table["time"] >= start) & (table["time"] <= stop)
    return hertz, amplitude, float(np.mean(table["vcm"][chosen]))


def check_bank(frequencies):
    """A set bank bit adds capacitance, so the frequency must fall with every band step."""
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (BANDS,) or np.any(np.diff(values) >= 0):
        raise MeasureError("the band frequencies do not fall with the band number")


def calibrate(small_signal, running):
    """Running frequency of every band from its small-signal resonance, by a quadratic in 1/f^2
    through the bands that ran."""
    bands = sorted(running)
    if len(bands) < 3:
        raise MeasureError("the tank calibration needs three running bands")
    x = np.array([small_signal[band] for band in bands]) ** -2.0
    y = np.array([running[band] for band in bands]) ** -2.0
    scale = x.mean()
    coefficients = np.polyfit(x / scale, y / scale, 2)
    every = np.array(small_signal, dtype=float) ** -2.0
    mapped = np.polyval(coefficients, every / scale) * scale
    if np.any(mapped <= 0):
        raise MeasureError("the tank calibration gives a band with no frequency")
    return mapped ** -0.5


class BandTable:
    """Frequency of every band against vctrl: bands at the middle voltage, plus the measured
    band's change of 1/f^2 along vctrl from a quartic through its staircase."""

    def __init__(self, middle, band_hz, measured_band, grid, measured_hz, window=None):
        self.middle = float(middle)
        self.band_hz = np.asarray(band_hz, dtype=float)
        check_bank(self.band_hz)
        self.measured_band = measured_band
        self.grid = np.asarray(grid, dtype=float)
        measured_hz = np.asarray(measured_hz, dtype=float)
        if self.grid.shape != measured_hz.shape or len(self.grid) < 3:
            raise MeasureError("the staircase needs a frequency at each of three or more grid points")
        if np.any(np.diff(self.grid) <= 0):
            raise MeasureError("the staircase grid is not ascending")
        if np.any(np.diff(measured_hz) <= 0):
            raise MeasureError("the frequency does not rise with vctrl")
        self.shift = self.grid.mean()
        self.curve = np.polyfit(self.grid - self.shift, measured_hz, len(self.grid) - 1)
        self.low, self.high = self.rising_span()
        window = (self.grid[0], self.grid[-1]) if window is None else window
        if self.low > window[0] or self.high < window[1]:
            raise MeasureError(f"the fitted oscillator gain is not positive from {window[0]:.3f} to "
                               f"{window[1]:.3f} V")
        self.anchor = float(np.polyval(self.curve, self.middle - self.shift)) ** -2.0

    def rising_span(self, points=201):
        """Ends of the run of the grid, around the middle, where the fitted gain is positive.

        The quartic may flatten and turn at a grid end beyond the vwin window, where the varactor
        saturates. The table holds its frequency there, so it never falls as vctrl rises.
        """
        dense = np.linspace(self.grid[0], self.grid[-1], points)
        rising = np.polyval(np.polyder(self.curve), dense - self.shift) > 0
        centre = int(np.argmin(np.abs(dense - self.middle)))
        if not rising[centre]:
            raise MeasureError("the fitted oscillator gain is not positive at the middle of the grid")
        low = centre
        while low > 0 and rising[low - 1]:
            low -= 1
        high = centre
        while high < points - 1 and rising[high + 1]:
            high += 1
        return dense[low], dense[high]

    def frequency(self, band, vctrl):
        vctrl = np.clip(vctrl, self.low, self.high)
        delta = np.polyval(self.curve, vctrl - self.shift) ** -2.0 - self.anchor
        return (self.band_hz[band] ** -2.0 + delta) ** -0.5

    def gain(self, band, vctrl, dv=1e-3):
        return float((self.frequency(band, vctrl + dv) - self.frequency(band, vctrl - dv)) / (2 * dv))

    def lock_voltage(self, band, target):
        low, high = self.grid[0], self.grid[-1]
        if not self.frequency(band, low) <= target <= self.frequency(band, high):
            raise MeasureError(f"band {band} does not reach {target / 1e6:.3f} MHz on the grid")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def nearest_band(frequencies, target):
    return int(np.argmin(np.abs(np.asarray(frequencies, dtype=float) - target)))


def vctrl_grid(vmid, vwin_low, vwin_high, count=GRID_POINTS):
    """Grid centred on vmid and reaching GRID_MARGIN beyond both trip points."""
    half = max(vmid - vwin_low, vwin_high - vmid) + GRID_MARGIN
    return [round(vmid + half * (2 * index / (count - 1) - 1), 4) for index in range(count)]


def measure_oscillator(header, netlist, vdd, vmid, vwin_low, vwin_high, target, folder, tail_code=15):
    from dacite_lo import vco_fit
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = vctrl_grid(vmid, vwin_low, vwin_high)
    middle = grid[GRID_POINTS // 2]

    # small-signal resonances and the two end bands running
    deck = folder / "model_tank.sp"
    deck.write_text(tank_deck(header, netlist, vdd, middle, [0, BANDS - 1], tail_code))
    with timed("tank"):
        run_ngspice(deck, folder)
    small = []
    for band in range(BANDS):
        ac = read_table(folder / f"tank_ac_{band}.txt", ["frequency", "yr", "yi"])
        small.append(resonance(ac["frequency"], ac["yr"], ac["yi"]))
    check_bank(small)
    running = {}
    for band in (0, BANDS - 1):
        running[band], _, _ = running_point(folder / f"run_band{band}.txt", CAL_RUN - WINDOW, CAL_RUN,
                                            f"band {band}")

    # band nearest the channel, by the end bands alone
    x = np.array([small[0], small[-1]]) ** -2.0
    y = np.array([running[0], running[BANDS - 1]]) ** -2.0
    slope = (y[1] - y[0]) / (x[1] - x[0])
    rough = (y[0] + slope * (np.array(small) ** -2.0 - x[0])) ** -0.5
    band = nearest_band(rough, target)
    if band in (0, BANDS - 1):
        raise MeasureError(f"band {band}, at an end of the bank, is nearest the channel")

    # staircase on that band
    deck = folder / "model_staircase.sp"
    deck.write_text(staircase_deck(header, netlist, vdd, band, grid, tail_code))
    with timed("staircase"):
        run_ngspice(deck, folder)
    starts, _ = staircase_times(len(grid))
    stair, amplitudes, common = [], [], []
    for start, level in zip(starts, grid):
        hertz, amplitude, vcm = running_point(folder / "staircase.txt", start, start + WINDOW,
                                              f"band {band} at {level:.3f} V")
        stair.append(hertz)
        amplitudes.append(amplitude)
        common.append(vcm)
    running[band] = stair[GRID_POINTS // 2]
    table = BandTable(middle, calibrate(small, running), band, grid, stair, (vwin_low, vwin_high))

    # varactor load at the lock point
    vlock = table.lock_voltage(band, target)
    with timed("varactor_load"):
        load = vco_fit.measure_load(header, netlist, band, vlock, folder / "load", tail_code)
    return {"table": table, "grid": grid, "small_hz": small, "running_hz": running, "band": band,
            "vlock": vlock, "amplitude": amplitudes[GRID_POINTS // 2], "vcm": common[GRID_POINTS // 2],
            "cvar": load["capacitance_f"], "rvar": load["resistance_ohm"]}


# PARAMETER FILE
SCALARS = ["vdd", "f_ref", "vlo", "vmid", "vhi", "vwin_low", "vwin_high", "cvar", "rvar", "cp_low",
           "cp_high", "r1", "c1", "c2", "force_r", "pfd_reset", "div_delay", "amplitude", "tail_step",
           "detector_threshold"]


def write_params(path, params, comments=None):
    """Write the model parameter file; comments maps a key to a note at the end of its line."""
    comments = comments or {}
    lines = [f"# dacite-lo model parameters, written by dacite_lo/model.py from transistor runs at {params['corner']}"]
    lines.append(f"corner {params['corner']}")
    for key in SCALARS[:7]:
        lines.append(_line(f"{key} {params[key]:.6g}", comments.get(key)))
    grid = params["vco_v"]
    lines.append(_line(f"vco_v {len(grid)} " + " ".join(f"{value:.4f}" for value in grid),
                       comments.get("vco_v")))
    for band in range(BANDS):
        lines.append(f"vco_f {band} " + " ".join(f"{value:.7e}" for value in params["vco_f"][band]))
    for key in SCALARS[7:9]:
        lines.append(_line(f"{key} {params[key]:.6g}", comments.get(key)))
    for name in ("icp_up", "icp_dn"):
        for code in CODES:
            lines.append(f"{name} {code} {params[name][code]:.6e}")
    for key in SCALARS[9:]:
        lines.append(_line(f"{key} {params[key]:.6g}", comments.get(key)))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _line(text, comment):
    return f"{text:<40} # {comment}" if comment else text


def read_params(path):
    """Read a parameter file back; a missing, unknown, repeated or garbled entry is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    params = {"vco_f": {}, "icp_up": {}, "icp_dn": {}}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        key, fields = line[0], line[1:]
        try:
            if key == "corner" and len(fields) == 1:
                value = fields[0]
            elif key in SCALARS and len(fields) == 1:
                value = float(fields[0])
            elif key == "vco_v" and len(fields) == int(fields[0]) + 1:
                value = [float(field) for field in fields[1:]]
            elif key == "vco_f" and "vco_v" in params and len(fields) == len(params["vco_v"]) + 1:
                params["vco_f"][int(fields[0])] = [float(field) for field in fields[1:]]
                continue
            elif key in ("icp_up", "icp_dn") and len(fields) == 2:
                params[key][int(fields[0])] = float(fields[1])
                continue
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: unreadable entry {raw.strip()!r}") from None
        if key in params:
            raise MeasureError(f"{path}:{number}: {key} given twice")
        params[key] = value
    missing = [key for key in ["corner", "vco_v"] + SCALARS if key not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if sorted(params["vco_f"]) != list(range(BANDS)):
        raise MeasureError(f"{path}: vco_f must give bands 0..15")
    for name in ("icp_up", "icp_dn"):
        if sorted(params[name]) != list(CODES):
            raise MeasureError(f"{path}: {name} must give codes 1..31")
    return params


def measure_params(header, netlist, vdd, folder, corner="tt"):
    """Measure every block at the corner and write folder/model.params; returns its path and the fits."""
    from dacite_lo import divider_fit
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = channel_hz(CHANNEL)
    with timed("blocks"):
        blocks = measure_blocks(header, netlist, vdd, folder / "blocks")

    # The oscillator is fitted at the tail code that lo_ctrl's TAIL ramp would keep at this corner.
    with timed("tail_ramp"):
        tail_code, tail_cal_fail, _ = tailramp.measure(header, netlist, vdd, blocks["vmid_cal"],
                                                       folder / "tail")
    oscillator = measure_oscillator(header, netlist, vdd, blocks["vmid_cal"], blocks["vwin_low"],
                                    blocks["vwin_high"], target, folder / "oscillator", tail_code)
    with timed("pfd_reset"):
        pfd_reset = measure_pfd_reset(header, netlist, vdd, blocks["vmid_run"], folder / "blocks")
    with timed("pump_charge"):
        pump_charge = measure_charge_curve(header, netlist, vdd, blocks["vmid_run"], folder / "blocks")
    with timed("divider"):
        divider = divider_fit.measure(header, netlist, target, oscillator["amplitude"], oscillator["vcm"],
                                      folder / "divider")
    full_amplitude, threshold = ramp_amplitudes(oscillator["amplitude"], tail_code, tail_cal_fail)
    table = oscillator["table"]
    grid = np.linspace(oscillator["grid"][0], oscillator["grid"][-1], TABLE_POINTS)
    params = {"corner": corner, "vdd": vdd, "f_ref": F_REF, "vlo": blocks["vlo_cal"],
              "vmid": blocks["vmid_cal"], "vhi": blocks["vhi_cal"], "vwin_low": blocks["vwin_low"],
              "vwin_high": blocks["vwin_high"], "vco_v": list(grid),
              "vco_f": {band: [float(table.frequency(band, level)) for level in grid] for band in range(BANDS)},
              "cvar": oscillator["cvar"], "rvar": oscillator["rvar"], "icp_up": blocks["icp_up"],
              "icp_dn": blocks["icp_dn"], "cp_low": blocks["cp_low"], "cp_high": blocks["cp_high"],
              "r1": blocks["r1"], "c1": blocks["c1"], "c2": blocks["c2"], "force_r": blocks["force_r"],
              "pfd_reset": pfd_reset, "div_delay": divider["osc_to_div_s"],
              "amplitude": full_amplitude, "tail_step": TAIL_STEP, "detector_threshold": threshold}
    comments = {
        "vlo": "taps with cal high, as the forces see them",
        "vwin_low": "DC sweep of vctrl through vwin with the bias cell",
        "vco_v": (f"quartic through {GRID_POINTS} staircase points on band {oscillator['band']}; other "
                  "bands from AC resonances mapped by running bands 0, 15 and that band"),
        "cvar": f"AC at band {oscillator['band']}, {oscillator['vlock']:.3f} V, 100 kHz",
        "cp_low": "90 % of the vmid current lies 0.02 V beyond each edge",
        "r1": "AC of the filter, hold gate closed",
        "force_r": "largest of the three force paths, cal high",
        "pfd_reset": "up and down width with ref and fb together",
        "div_delay": "oscillator crossing through divbuf to div_out",
        "amplitude": (f"staircase on band {oscillator['band']} at vmid and tail code {tail_code}, "
                      "scaled to code 15"),
        "tail_step": "one switched unit of 24 in the oscillator's tail",
        "detector_threshold": f"between the amplitudes of codes {tail_code - 1} and {tail_code - 2}",
    }
    path = write_params(folder / PARAMS_NAME, params, comments)
    read_params(path)
    return path, {"blocks": blocks, "oscillator": oscillator, "pfd_reset": pfd_reset, "divider": divider,
                  "pump_charge": pump_charge, "tail_code": tail_code, "tail_cal_fail": tail_cal_fail}


# REAL-NUMBER LOOP
def parse_figures(text, names):
    """The 'name = value' lines of a run's output; a missing figure is an error."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable figure line: {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the loop model printed no {', '.join(missing)}")
    return figures


def run_loop_model(arguments, folder, log_name, binary=LOOP_BINARY):
    binary = Path(binary)
    if not binary.is_file():
        raise MeasureError(f"{binary}: not built (make build)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary)] + [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise MeasureError(f"lo_loop_model exited with {result.returncode}: {' / '.join(tail)}")
    return result.stdout


def read_trace(path):
    table = read_table(path, ["time", "ref_edge", "div_edge", "vctrl", "freq"])
    if len(table["time"]) < 32:
        raise MeasureError(f"{path}: only {len(table['time'])} reference edges")
    return table


def cold_start(params_path, phase_ns, folder, binary=LOOP_BINARY, channel=CHANNEL):
    """One cold start from enable; its figures and a check that it holds lock."""
    folder = Path(folder)
    trace = folder / f"cold_{phase_ns:g}.txt"
    states = folder / f"cold_{phase_ns:g}_states.txt"
    text = run_loop_model({"params": Path(params_path).resolve(), "mode": "coldstart", "channel": channel,
                           "phase_ns": f"{phase_ns:g}", "out": trace.resolve(), "stop_us": 300,
                           "states": states.resolve()},
                          folder, f"cold_{phase_ns:g}.log", binary)
    figures = parse_figures(text, ["cold_start_us", "band", "code", "cal_fail", "locked", "vctrl_v"])
    if figures["locked"] != 1 or figures["cal_fail"] != 0:
        raise MeasureError(f"cold start at {phase_ns:g} ns: locked {figures['locked']:g}, "
                           f"cal_fail {figures['cal_fail']:g}")
    table = read_trace(trace)
    held_phase_error(table, figures["cold_start_us"] * 1e-6)
    figures["phase_ns"] = phase_ns
    return figures


def held_phase_error(table, settled_s, bound=1 / F_REF / 2):
    """After settling, the divider's edge stays within half a reference period of the reference's
    and the frequency within 10 kHz of the channel on average."""
    after = table["time"] >= table["time"][0] + settled_s
    if np.count_nonzero(after) < 64:
        raise MeasureError("fewer than 64 reference edges after the loop settled")
    error = table["div_edge"][after] - table["ref_edge"][after]
    if np.max(np.abs(error)) >= bound:
        raise MeasureError(f"the phase error reaches {np.max(np.abs(error)) * 1e9:.2f} ns after settling")
    return float(np.max(np.abs(error)))


def worst_cold_start(runs):
    if not runs:
        raise MeasureError("no cold start ran")
    return max(runs, key=lambda run: run["cold_start_us"])


def step_response(params_path, band, code, vlock, step_ns, step_us, stop_us, folder, binary=LOOP_BINARY):
    """Reference-edge times (s) and the normalised phase-error response of the real-number loop to
    a reference phase step, from a stepped and an unstepped run that share everything else."""
    if step_ns == 0:
        raise MeasureError("the model step run has no phase step")
    folder = Path(folder)
    tables = {}
    for name, step in (("base", 0.0), ("step", step_ns)):
        trace = folder / f"step_{name}.txt"
        run_loop_model({"params": Path(params_path).resolve(), "mode": "step", "band": band, "code": code,
                        "vctrl": f"{vlock:.5g}", "step_ns": f"{step:g}", "step_us": f"{step_us:g}",
                        "stop_us": f"{stop_us:g}", "out": trace.resolve()}, folder, f"step_{name}.log",
                       binary)
        tables[name] = read_trace(trace)
    return normalised_response(tables["base"], tables["step"], step_ns * 1e-9, step_us * 1e-6)


def normalised_response(base, stepped, step, step_at):
    """(divider minus reference, stepped less unstepped) over minus the step, edge by edge."""
    count = min(len(base["ref_edge"]), len(stepped["ref_edge"]))
    ref_base, ref_step = base["ref_edge"][:count], stepped["ref_edge"][:count]
    before = ref_base < step_at
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < 32:
        raise MeasureError(f"{np.count_nonzero(before)} reference edges before the step and "
                           f"{np.count_nonzero(~before)} after it")
    moved = ref_step - ref_base
    if np.max(np.abs(moved[before])) > 0.01 * abs(step) or np.max(np.abs(moved[~before] - step)) > 0.01 * abs(step):
        raise MeasureError("the stepped run's reference edges do not move by the step")
    error_base = base["div_edge"][:count] - ref_base
    error_step = stepped["div_edge"][:count] - ref_step
    response = (error_step - error_base) / (-step)
    first = response[np.argmax(~before)]
    if not 0.9 <= first <= 1.1:
        raise MeasureError(f"normalised response {first:.3g} at the first stepped edge, not 0.9 to 1.1")
    return ref_base, response


# TRANSMIT
TX_LEAD_BITS = 32                   # lo_loop_model's lead-in before the PN9
TX_FIGURES = ["cold_start_us", "band", "code", "cal_fail", "locked", "vctrl_v", "tx_bits", "tx_drops",
              "tx_worst_phase_error_ns"]


def transmit(params_path, params, table, channel, folder, binary=LOOP_BINARY):
    """A cold start on the channel, then the PN9 through lo_tx; its figures. The phase traces are
    large and are removed once read, so the folder keeps the bits, lo_tx's samples and the table
    of received frequencies."""
    folder = Path(folder)
    name = f"ch{channel}"
    files = {key: (folder / f"{name}_{key}.txt").resolve() for key in ("trace", "phase", "samples", "bits")}
    text = run_loop_model({"params": Path(params_path).resolve(), "mode": "tx", "channel": channel,
                           "out": files["trace"], "tx": files["phase"], "samples": files["samples"],
                           "bits": files["bits"]}, folder, f"{name}.log", binary)
    figures = parse_figures(text, TX_FIGURES)
    if figures["locked"] != 1 or figures["cal_fail"] != 0 or figures["tx_drops"] != 0:
        raise MeasureError(f"transmit on channel {channel}: locked {figures['locked']:g}, cal_fail "
                           f"{figures['cal_fail']:g}, {figures['tx_drops']:g} cycles without tx_valid")
    held_phase_error(read_trace(files["trace"]), figures["cold_start_us"] * 1e-6)
    band, code = int(figures["band"]), int(figures["code"])
    loop = loopmodel.Loop(icp=0.5 * (params["icp_up"][code] + params["icp_dn"][code]),
                          kvco=table.gain(band, figures["vctrl_v"]), n_div=ratio(channel), r1=params["r1"],
                          c1=params["c1"], c2=params["c2"], cvar=params["cvar"], rvar=params["rvar"])
    run = fsk.read_tx_run(folder, name)
    result, rows = fsk.analyse_tx(run, channel_hz(channel), lambda freq: loopmodel.closed_loop(loop, freq),
                                  TX_LEAD_BITS)
    fsk.write_tx_table(folder / f"tx_{channel}.txt", rows)
    files["trace"].unlink()
    files["phase"].unlink()
    result["worst_phase_error_ns"] = figures["tx_worst_phase_error_ns"]
    return result


def transmit_figures(results):
    """Worst channel of each transmit figure, from a mapping of channel to transmit's result."""
    error_channel, error = fsk.worst({key: value["fsk_error_pct"] for key, value in results.items()})
    _, plain = fsk.worst({key: value["fsk_error_nopre_pct"] for key, value in results.items()})
    width_channel, width = fsk.worst({key: value["bandwidth_khz"] for key, value in results.items()})
    return {"fsk_error_pct": error, "fsk_error_nopre_pct": plain, "fsk_error_channel": error_channel,
            "tx_bandwidth_khz": width, "tx_bandwidth_channel": width_channel}


# LOOP FIGURES
def loop_at_lock(params, table, band, code, vctrl):
    """The linear loop with the trimmed code, the gain at the lock point and the measured pump."""
    icp = 0.5 * (params["icp_up"][code] + params["icp_dn"][code])
    return loopmodel.Loop(icp=icp, kvco=table.gain(band, vctrl), n_div=ratio(CHANNEL), r1=params["r1"],
                          c1=params["c1"], c2=params["c2"], cvar=params["cvar"], rvar=params["rvar"])


# PRE-EMPHASIS LOOP
FIT_LOOP = ROOT / "rtl" / "lo_tx_loop.txt"
FIT_NAMES = ("icp_ua", "kvco_mhz_v", "n_div", "r1_kohm", "c1_pf", "c2_pf", "cvar_pf", "rvar_kohm")
FIT_CORNER = "tt"


def read_fit_loop(path=FIT_LOOP):
    """The 'name = value' lines of the pre-emphasis fit's loop file, every fit input present."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {raw.strip()!r}") from None
        if not equals or not math.isfinite(values[name.strip()]):
            raise MeasureError(f"{path}:{number}: unreadable line {raw.strip()!r}")
    missing = [name for name in FIT_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def fit_inputs(loop):
    """The fit's inputs from a linear loop, in the units of the loop file."""
    return {"icp_ua": loop.icp * 1e6, "kvco_mhz_v": loop.kvco / 1e6, "n_div": loop.n_div,
            "r1_kohm": loop.r1 / 1e3, "c1_pf": loop.c1 * 1e12, "c2_pf": loop.c2 * 1e12,
            "cvar_pf": loop.cvar * 1e12, "rvar_kohm": loop.rvar / 1e3}


def loop_differences(measured, fitted, names=FIT_NAMES):
    """Each input's difference from the fitted loop, in percent of the fitted value."""
    differences = {}
    for name in names:
        if name not in measured or name not in fitted:
            raise MeasureError(f"no {name} to compare with the fitted loop")
        reference, value = fitted[name], measured[name]
        if not (math.isfinite(reference) and math.isfinite(value)) or reference == 0:
            raise MeasureError(f"{name}: cannot compare {value} with the fitted {reference}")
        differences[name] = 100 * abs(value - reference) / abs(reference)
    return differences


def worst_difference(differences):
    if not differences:
        raise MeasureError("no loop figures compared")
    name = max(differences, key=differences.get)
    return name, differences[name]


def check_fit_loop(loop, path=FIT_LOOP):
    """Prints the measured loop against the fit's file, one input a line, and the worst difference.
    A missing or unreadable file prints no figure, so the row on it fails."""
    try:
        fitted = read_fit_loop(path)
        measured = fit_inputs(loop)
        differences = loop_differences(measured, fitted)
        name, worst = worst_difference(differences)
    except MeasureError as error:
        print(f"model: pre-emphasis loop not compared: {error}", file=sys.stderr, flush=True)
        return None
    for key, difference in differences.items():
        print(f"pre-emphasis loop {key}: {measured[key]:.6g} measured, {fitted[key]:.6g} fitted, "
              f"{difference:.3f} % apart", flush=True)
    print(f"pre-emphasis loop worst: {name}", flush=True)
    emit("preemph_loop_error_pct", worst)
    return worst


def corner_run(folder, header, netlist, vdd, corner):
    from dacite_lo import noise
    folder = Path(folder)
    path, fits = measure_params(header, netlist, vdd, folder, corner)
    params = read_params(path)
    table = fits["oscillator"]["table"]

    with timed("cold_starts"):
        runs = [cold_start(path, phase, folder / "coldstart") for phase in PHASES_NS]
    worst = worst_cold_start(runs)
    loops = {}
    for run in runs:
        key = (int(run["band"]), int(run["code"]))
        loops[key] = loop_at_lock(params, table, key[0], key[1], run["vctrl_v"])
    figures = {key: (loopmodel.bandwidth_hz(loop), loopmodel.phase_margin_deg(loop)) for key, loop in loops.items()}
    # the worst pair is the one farthest from the 200 kHz target on a log scale
    chosen = max(figures, key=lambda key: abs(math.log(figures[key][0] / 200e3)))
    loop = loops[chosen]
    band, code = chosen
    margin = min(value[1] for value in figures.values())

    with timed("transmit"):
        transmits = {channel: transmit(path, params, table, channel, folder / "tx") for channel in range(10)}
    tx = transmit_figures(transmits)

    budget = noise.budget(folder / "noise", header, netlist, vdd, {
        "kvco_hz_per_v": loop.kvco, "icp_a": loop.icp, "r1": loop.r1, "c1": loop.c1, "c2": loop.c2,
        "cvar": loop.cvar, "rvar": loop.rvar, "n_div": loop.n_div, "f_ref": F_REF, "channel": CHANNEL,
        "params_path": str(path), "pump_charge": str(fits["pump_charge"]), "tail_code": fits["tail_code"]})

    # fits that explain the rows
    run = next(run for run in runs if (int(run["band"]), int(run["code"])) == chosen)
    emit("vlo_v", params["vlo"])
    emit("vmid_v", params["vmid"])
    emit("vhi_v", params["vhi"])
    emit("vwin_low_v", params["vwin_low"])
    emit("vwin_high_v", params["vwin_high"])
    emit("icp16_up_ua", params["icp_up"][16] * 1e6)
    emit("icp16_dn_ua", params["icp_dn"][16] * 1e6)
    emit("r1_kohm", params["r1"] / 1e3)
    emit("c1_pf", params["c1"] * 1e12)
    emit("c2_pf", params["c2"] * 1e12)
    emit("force_r_kohm", params["force_r"] / 1e3)
    emit("pfd_reset_ps", params["pfd_reset"] * 1e12)
    emit("div_delay_ns", params["div_delay"] * 1e9)
    emit("staircase_band", fits["oscillator"]["band"])
    emit("tail_code", fits["tail_code"])
    emit("tail_cal_fail", int(fits["tail_cal_fail"]))
    emit("band", band)
    emit("code", code)
    emit("vlock_v", run["vctrl_v"])
    emit("kvco_mhz_v", loop.kvco / 1e6)
    emit("icp_ua", loop.icp * 1e6)
    emit("cvar_pf", loop.cvar * 1e12)
    emit("rvar_kohm", loop.rvar / 1e3)
    emit("unity_gain_khz", loopmodel.unity_gain_hz(loop) / 1e3)
    emit("cold_start_phase_ns", worst["phase_ns"])
    if corner == FIT_CORNER:
        check_fit_loop(loop)

    # rows
    emit("cold_start_us", worst["cold_start_us"])
    emit("bandwidth_khz", figures[chosen][0] / 1e3)
    emit("phase_margin_deg", margin)
    for name in ("pn_1mhz_dbc_hz", "jitter_ps", "frac_spur_dbc"):
        if name not in budget:
            raise MeasureError(f"the noise budget gave no {name}")
        emit(name, budget[name])
    emit("reference_floor_dbc_hz", budget["reference_floor_dbc_hz"])
    for name in ("pn_200khz_dbc_hz", "pn_300khz_dbc_hz"):
        emit(name, budget[name])
    emit("frac_spur_floor_dbc", budget["frac_spur_floor_dbc"])
    emit("frac_spur_offset_khz", budget["frac_spur_offset_hz"] / 1e3)
    emit("frac_spur_channel", budget["frac_spur_channel"])
    emit("frac_spur_mismatch_pct", 100 * budget["frac_spur_mismatch"])
    for name in ("fsk_error_pct", "fsk_error_nopre_pct", "fsk_error_channel", "tx_bandwidth_khz",
                 "tx_bandwidth_channel"):
        emit(name, tx[name])
    for channel, result in transmits.items():
        print(f"transmit channel {channel}: FSK error {result['fsk_error_pct']:.3f} %, "
              f"{result['fsk_error_nopre_pct']:.2f} % without pre-emphasis, 20 dB bandwidth "
              f"{result['bandwidth_khz']:.1f} kHz, delay {result['delay_us']:.3f} us, phase error within "
              f"{abs(result['worst_phase_error_ns']):.2f} ns", flush=True)
    print(noise.spur_line(budget), flush=True)
    for line in noise.budget_lines(budget):
        print(line, flush=True)
    write_times(folder / "run_times.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="dacite-lo model bench at one corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model_bench/run"))
    args = parser.parse_args(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    start = time.process_time()
    try:
        if not header or not netlist:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
        corner_run(args.folder, header, netlist, vdd, corner)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    emit("cpu_min", cpu / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
