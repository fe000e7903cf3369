import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from dacite_lo.waves import MeasureError, emit

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/model/lo_logic_bench"
PLAN = ROOT / "tests/cases/model_plan.params"

CHANNEL0_HZ = 402.15e6
CHANNEL_STEP_HZ = 0.3e6
LOW_GAIN_HZ_PER_V = 4.0e6      # trim code about 43, so it clamps at 31
NEAR_BAND_HZ = 3.0e6           # target this far from the vmid frequency of one band
CLIP_BELOW_HZ = 150e3          # top of the cut band below channel 9
NO_FIT_HZ = -60e6              # every band this far off, so none reaches the channels
NO_FIT_STOP_US = 700.0         # room for five searches 137.6 us apart, so a repeating search shows
DRIFT_HZ = -4.8e6              # every band after lock, enough to take vctrl past vwin_high on channel 4
DRIFT_US = 40.0
DRIFT_STOP_US = 450.0

# The loop is designed for code 16 (20 uA) at 12 MHz/V. The curved oscillator has the vco
# bench's gain at vmid and chord-to-vmid ratio at tt.
LOOP_CODE_GAIN = 16 * 12.0e6
CURVE_GAIN_HZ_PER_V = 12.825e6
CURVE_CHORD_RATIO = 0.888
CURVE_POINTS_PER_SIDE = 6      # grid steps between vmid and each of vlo and vhi
CLOSE_SHIFTS_NS = (0.0, 4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0)   # reference steps at closing, over one period
TAIL_FULL = 15
TAIL_MARGIN = 2                # codes kept above the first low read
RAMP_BAND = 8
TAIL_OVERRIDE_CODE = 9
TX_DEVIATION_LSB = 1638        # peak deviation of the 20-bit fraction, 49.988 kHz

# A die whose detector leaves the ramp one code and about 7 % above its threshold on band 8, with the
# table moved up six bands so channel 4 sits on band 13, which swings 10 % less (2 % a band).
SWING_THRESHOLD = 0.287
SWING_SHIFT_HZ = 6 * 3.6e6
SWING_PER_BAND = 0.02
LOW_AT_FULL_SHARE = 1.02       # detector threshold just above the code-15 swing

CHECK_LINE = re.compile(r"^check (\w+) = (pass|FAIL) \((.*)\)$")
SUMMARY_LINE = re.compile(r"^case (\w+) (checks|failures) = (\d+)$")
REPORT_LINE = re.compile(r"^- ")    # the simulator's own closing report
RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$")


# PARAMETER FILES
def read_params(path):
    """Entries of a model parameter file as (key, values) in file order; comments are dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]
        if key != "corner":
            try:
                values = [float(value) for value in values]
            except ValueError:
                raise MeasureError(f"{path} line {number}: '{line}' holds a value that is not a number") from None
        entries.append((key, values))
    keys = {key for key, _ in entries}
    for key in ("vmid", "vlo", "vhi", "vco_v", "vco_f", "amplitude", "tail_step", "detector_threshold"):
        if key not in keys:
            raise MeasureError(f"{path}: no {key} entry")
    return entries


def write_params(entries, path, origin):
    lines = [f"# {origin}"]
    for key, values in entries:
        text = " ".join(value if isinstance(value, str) else repr(value) for value in values)
        if key in ("vco_v", "vco_f", "icp_up", "icp_dn", "amplitude_band"):
            text = " ".join([str(int(values[0]))] + [repr(value) for value in values[1:]])
        lines.append(f"{key} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def single(entries, key):
    return next(values[0] for name, values in entries if name == key)


def grid(entries):
    values = next(values for name, values in entries if name == "vco_v")
    return values[1:]


def bands(entries):
    return {int(values[0]): values[1:] for name, values in entries if name == "vco_f"}


def vco_frequency(entries, band, vctrl):
    """Linear in vctrl between grid points and flat beyond, as the oscillator model reads it."""
    points, table = grid(entries), bands(entries)[band]
    if vctrl <= points[0]:
        return table[0]
    for index in range(1, len(points)):
        if vctrl <= points[index]:
            share = (vctrl - points[index - 1]) / (points[index] - points[index - 1])
            return table[index - 1] + (table[index] - table[index - 1]) * share
    return table[-1]


def channel_hz(channel):
    return CHANNEL0_HZ + CHANNEL_STEP_HZ * channel


def nearest_band(entries, frequency):
    vmid = single(entries, "vmid")
    return min(bands(entries), key=lambda band: abs(vco_frequency(entries, band, vmid) - frequency))


def replaced(entries, key, value):
    return [(name, [value] if name == key else values) for name, values in entries]


# TAIL RAMP
def band_share(entries, band):
    """Swing of a band against band 8's, 1 unless the parameters give it."""
    shares = [values[1] for key, values in entries if key == "amplitude_band" and int(values[0]) == band]
    return shares[0] if shares else 1.0


def tail_amplitude(entries, code, band=RAMP_BAND):
    """Differential peak at a tail code, proportional to the tail current, on a band."""
    amplitude, step = single(entries, "amplitude"), single(entries, "tail_step")
    if not (amplitude > 0.0 and 0.0 < step and TAIL_FULL * step < 1.0) or not 0 <= code <= TAIL_FULL:
        raise MeasureError(f"tail code {code}, amplitude {amplitude} or tail_step {step} out of range")
    return amplitude * band_share(entries, band) * (1.0 - step * (TAIL_FULL - code))


def tail_ramp(entries):
    """The ramp that the amplitude law gives on band 8, as (final code, reads, lowest code driven, low at
    code 15). Reads run from code 15 down to the first one below the detector's threshold, and the ramp
    ends one code above the lowest code that read high."""
    threshold = single(entries, "detector_threshold")
    for reads, code in enumerate(range(TAIL_FULL, -1, -1), 1):
        if tail_amplitude(entries, code) <= threshold:
            if code == TAIL_FULL:
                return TAIL_FULL, reads, TAIL_FULL, True
            return min(TAIL_FULL, code + TAIL_MARGIN), reads, code, False
    return 1, TAIL_FULL + 1, 0, False


def band_read(entries, code, band):
    """Tail code after the read on the band in use: a low read adds the ramp's margin, up to 15."""
    if tail_amplitude(entries, code, band) <= single(entries, "detector_threshold"):
        return min(TAIL_FULL, code + TAIL_MARGIN)
    return code


def tail_arguments(entries, band, override=None):
    threshold = single(entries, "detector_threshold")
    if override is not None:
        return {"expect_tail": override, "expect_tail_reads": 0, "expect_tail_lowest": override,
                "tail_override": override,
                "expect_amp_ok": int(tail_amplitude(entries, override, band) > threshold)}
    code, reads, lowest, low = tail_ramp(entries)
    kept = band_read(entries, code, band)
    return {"expect_tail": kept, "expect_tail_reads": reads, "expect_tail_lowest": lowest,
            "expect_amp_low": int(low), "expect_amp_raised": int(kept != code),
            "expect_amp_ok": int(tail_amplitude(entries, kept, band) > threshold)}


def band_swing(entries, per_band):
    """Every band's swing against band 8's, falling by per_band a band toward the slower bands."""
    return entries + [("amplitude_band", [float(band), 1.0 - per_band * (band - RAMP_BAND)])
                      for band in sorted(bands(entries))]


def replace_bands(entries, table):
    result = []
    for key, values in entries:
        if key == "vco_f" and int(values[0]) in table:
            values = [values[0]] + list(table[int(values[0])])
        result.append((key, values))
    return result


def low_gain(entries, gain):
    """Every band keeps its vmid frequency and gets the given gain."""
    vmid = single(entries, "vmid")
    table = {band: [vco_frequency(entries, band, vmid) + gain * (v - vmid) for v in grid(entries)]
             for band in bands(entries)}
    return replace_bands(entries, table)


def shifted(entries, shift):
    return replace_bands(entries, {band: [f + shift for f in table] for band, table in bands(entries).items()})


def clipped(entries, band, top):
    return replace_bands(entries, {band: [min(f, top) for f in bands(entries)[band]]})


def curved(entries, gain, chord_ratio):
    """Every band keeps its vmid frequency and gets f = f(vmid) + a x - c x^3 with x = v - vmid, a the
    gain at vmid and c set so that the vlo-to-vhi chord is chord_ratio times a. The grid is rebuilt
    with vlo, vmid and vhi on it, two steps beyond each of vlo and vhi."""
    vlo, vmid, vhi = (single(entries, key) for key in ("vlo", "vmid", "vhi"))
    if not 0.0 < chord_ratio <= 1.0 or not vlo < vmid < vhi:
        raise MeasureError(f"curved oscillator: chord ratio {chord_ratio} or vlo, vmid, vhi out of order")
    low, high = vlo - vmid, vhi - vmid
    cubic = gain * (1.0 - chord_ratio) / (high * high + high * low + low * low)
    steps = CURVE_POINTS_PER_SIDE
    offsets = [low * k / steps for k in range(steps + 2, 0, -1)] + [0.0] + \
              [high * k / steps for k in range(1, steps + 3)]
    points = [vmid + x for x in offsets]
    table = {band: [vco_frequency(entries, band, vmid) + gain * x - cubic * x ** 3 for x in offsets]
             for band in bands(entries)}
    result = []
    for key, values in entries:
        if key == "vco_v":
            values = [float(len(points))] + points
        elif key == "vco_f":
            values = [values[0]] + table[int(values[0])]
        result.append((key, values))
    return result


def gain_at(entries, band, vctrl, step=1e-3):
    """Oscillator gain (Hz/V) at vctrl as the model reads its table, by a centred difference."""
    return (vco_frequency(entries, band, vctrl + step) - vco_frequency(entries, band, vctrl - step)) / (2 * step)


def loop_code(entries, band):
    """Pump code that puts the loop at its design gain with the oscillator's gain at vmid."""
    gain = gain_at(entries, band, single(entries, "vmid"))
    if gain <= 0.0:
        raise MeasureError(f"band {band}: oscillator gain {gain} Hz/V at vmid is not positive")
    return round(LOOP_CODE_GAIN / gain)


# CASES
def cases(plan):
    """Each case: name, parameter entries, bench arguments."""
    vmid = single(plan, "vmid")
    target4 = channel_hz(4)
    band4 = nearest_band(plan, target4)
    vmid4 = vco_frequency(plan, band4, vmid)
    above = shifted(plan, target4 + NEAR_BAND_HZ - vmid4)
    below = shifted(plan, target4 - NEAR_BAND_HZ - vmid4)
    band9 = nearest_band(plan, channel_hz(9))
    # The cut band is the curved oscillator's, so the code after the step can be checked against
    # the curve's gain on the band below it.
    curve = curved(plan, CURVE_GAIN_HZ_PER_V, CURVE_CHORD_RATIO)
    cut = clipped(curve, band9, channel_hz(9) - CLIP_BELOW_HZ)
    # channel 4 exactly at the vmid frequency of its band, so the loop locks at vmid
    curve = shifted(curve, target4 - vco_frequency(curve, band4, vmid))
    low = shifted(plan, NO_FIT_HZ)
    # the detector's threshold above the code-15 amplitude, so amp_ok never rises
    quiet = replaced(plan, "detector_threshold", 2.0 * single(plan, "amplitude"))
    # and below the code-0 amplitude, so the ramp runs all 16 codes, its longest
    deep = replaced(plan, "detector_threshold", 0.5 * tail_amplitude(plan, 0))

    runs = [
        ("cold_ch0", plan, {"case": "coldstart", "channel": 0, "expect_band": nearest_band(plan, channel_hz(0))}),
        ("cold_ch9", plan, {"case": "coldstart", "channel": 9, "expect_band": band9}),
        ("cal_fail", low_gain(plan, LOW_GAIN_HZ_PER_V),
         {"case": "coldstart", "channel": 4, "expect_band": band4, "expect_cal_fail": 1}),
        ("near_band_above", above,
         {"case": "coldstart", "channel": 4, "dither": 0, "expect_band": nearest_band(above, target4)}),
        ("near_band_below", below,
         {"case": "coldstart", "channel": 4, "dither": 0, "expect_band": nearest_band(below, target4)}),
        ("dither_search", above,
         {"case": "coldstart", "channel": 4, "dither": 1, "expect_band": nearest_band(above, target4)}),
        ("clipped_ch9", cut,
         {"case": "coldstart", "channel": 9, "expect_band": band9 - 1, "expect_band_steps": 1,
          "expect_code": loop_code(cut, band9 - 1)}),
        ("curved_trim", curve,
         {"case": "coldstart", "channel": 4, "expect_band": band4, "expect_code": loop_code(curve, band4)}),
        ("override", plan, {"case": "override", "channel": 4, "expect_band": band4}),
        ("no_fit", low, {"case": "nofit", "channel": 4, "expect_band": nearest_band(low, target4),
                         "stop_us": NO_FIT_STOP_US}),
        ("drift", plan, {"case": "drift", "channel": 4, "expect_band": band4, "drift_hz": DRIFT_HZ,
                         "drift_us": DRIFT_US, "stop_us": DRIFT_STOP_US}),
        ("hop_0_9", plan, {"case": "hop"}),
        ("bad_writes", plan, {"case": "badwrites"}),
        ("tail_fail", quiet, {"case": "coldstart", "channel": 4, "expect_band": band4}),
        ("tail_override", plan, {"case": "tailoverride", "channel": 4, "expect_band": band4,
                                 **tail_arguments(plan, band4, TAIL_OVERRIDE_CODE)}),
        ("tail_restart", plan, {"case": "tailrestart", "channel": 4, "expect_band": band4}),
        ("tail_long_ch9", deep, {"case": "coldstart", "channel": 9, "expect_band": band9}),
    ]
    for shift in CLOSE_SHIFTS_NS:
        runs.append((f"close_shift_{shift:g}ns", plan,
                     {"case": "coldstart", "channel": 9, "close_shift_ns": shift, "expect_band": band9}))

    # TRANSMIT
    transmit = {"channel": 4, "expect_band": band4, "tx_deviation": TX_DEVIATION_LSB}
    runs += [
        ("tx_refused_unlocked", plan, {"case": "txrefused", "refusal": "unlocked", **transmit}),
        ("tx_refused_cal_fail", low_gain(plan, LOW_GAIN_HZ_PER_V),
         {"case": "txrefused", "refusal": "cal_fail", "expect_cal_fail": 1, **transmit}),
        ("tx_refused_override", plan, {"case": "txrefused", "refusal": "override", **transmit}),
        ("tx_refused_band_override", plan, {"case": "txrefused", "refusal": "band_override", **transmit}),
        ("tx_refused_tail_override", plan, {"case": "txrefused", "refusal": "tail_override", **transmit}),
        ("tx_one", plan, {"case": "txone", "tx_pattern": "one", **transmit}),
        ("tx_flag", plan, {"case": "txflag", "tx_pattern": "pn9", "drift_hz": DRIFT_HZ, "drift_us": DRIFT_US,
                           "stop_us": DRIFT_STOP_US, **transmit}),
        ("tx_toggle", plan, {"case": "txtoggle", "tx_pattern": "pn9", **transmit}),
        ("tx_writes_ch0", plan, {"case": "txwrites", "tx_pattern": "one", **transmit, "channel": 0,
                                 "expect_band": nearest_band(plan, channel_hz(0))}),
    ]

    # AMPLITUDE MONITOR
    low_at_full = replaced(plan, "detector_threshold", LOW_AT_FULL_SHARE * single(plan, "amplitude"))
    swing = band_swing(replaced(shifted(plan, SWING_SHIFT_HZ), "detector_threshold", SWING_THRESHOLD),
                       SWING_PER_BAND)
    runs += [
        ("amp_low_ch9", low_at_full, {"case": "amplow", "channel": 9, "expect_band": band9}),
        ("amp_band_swing", swing, {"case": "ampswing", "channel": 4, "expect_band": nearest_band(swing, target4)}),
        ("amp_lost", plan, {"case": "amplost", "channel": 4, "expect_band": band4}),
        ("tail_code0", plan, {"case": "tailzero", "channel": 4, "expect_band": band4}),
    ]
    # The read after the trim is on the band that the case locks on, the channel's own unless given.
    result = []
    for name, entries, arguments in runs:
        band = arguments.get("expect_band", nearest_band(entries, channel_hz(arguments.get("channel", 4))))
        result.append((name, entries, {**tail_arguments(entries, band), **arguments}))
    return result


# OUTPUT PARSING
def parse_run(text):
    """Checks and failed checks of one bench run; an unknown line or a count that disagrees fails."""
    checks, failed, summary = 0, 0, {}
    for line in text.splitlines():
        line = line.strip()
        if not line or REPORT_LINE.match(line):
            continue
        match = CHECK_LINE.match(line)
        if match:
            checks += 1
            failed += match.group(2) == "FAIL"
            continue
        match = SUMMARY_LINE.match(line)
        if match:
            summary[match.group(2)] = int(match.group(3))
            continue
        raise MeasureError(f"unparsed bench line: {line}")
    for key in ("checks", "failures"):
        if key not in summary:
            raise MeasureError(f"bench output has no {key} summary")
    if summary["checks"] != checks or summary["failures"] != failed:
        raise MeasureError(f"bench summary {summary} disagrees with {checks} checks, {failed} failed")
    if checks == 0:
        raise MeasureError("bench run made no check")
    return checks, failed


def parse_reset(text):
    """The reset test's count of unknown outputs; exactly one such line must be present."""
    counts = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise MeasureError(f"{len(counts)} reset_unknown_outputs lines in the reset test output")
    return counts[0]


# RUNS
def run_case(name, entries, arguments, folder):
    params = folder / f"{name}.params"
    write_params(entries, params, f"Derived by dacite_lo.logic_bench from {PLAN.relative_to(ROOT)} for case {name}")
    command = [str(BENCH), f"+params={params}"] + [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"case {name} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    return parse_run(result.stdout)


def run_reset_test(folder):
    result = subprocess.run(["make", "--no-print-directory", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    count = None
    try:
        count = parse_reset(result.stdout)
    except MeasureError as error:
        print(f"reset test: {error}", file=sys.stderr)
    if result.returncode != 0:
        print(f"reset test: make reset-test exited with {result.returncode}", file=sys.stderr)
    return count, result.returncode == 0 and count is not None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench around the real-number loop model")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/model/logic_bench")))
    options = parser.parse_args(argv)
    if not BENCH.is_file():
        print(f"logic bench: {BENCH} is not built (make build)", file=sys.stderr)
        return 1
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print(f"logic bench: lo_ctrl around the real-number loop model, parameters from {PLAN.relative_to(ROOT)}")
    failures, completed = 0, 0
    for name, entries, arguments in cases(read_params(PLAN)):
        try:
            checks, failed = run_case(name, entries, arguments, folder)
        except MeasureError as error:
            print(f"case {name}: did not complete, {error}")
            failures += 1
            continue
        completed += 1
        failures += failed
        print(f"case {name}: {checks} checks, {failed} failed")

    count, reset_ok = run_reset_test(folder)
    emit("failures", failures)
    emit("cases", completed)
    if count is not None:
        emit("reset_unknown_outputs", count)
    return 0 if reset_ok else 1


if __name__ == "__main__":
    sys.exit(main())
