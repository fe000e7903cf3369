import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from dacite_lo import flow_report, logic_bench
from dacite_lo.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
NETLIST = FLOW / "results/sky130hd/lo_ctrl/base/6_final.v"
ODB = FLOW / "results/sky130hd/lo_ctrl/base/6_final.odb"
SPEF = FLOW / "sta/typical.spef"
POWER = FLOW / "power"
TESTBENCH = ROOT / "flow/lo_ctrl/replay.v"
POWER_SCRIPT = ROOT / "flow/lo_ctrl/power.tcl"
SDC = ROOT / "flow/lo_ctrl/constraint.sdc"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SCOPE = ("lo_ctrl_replay", "dut")

# RUN
# A cold start on channel 4, lock, then PN9 from TX_ON_US. The transmit window opens after the three
# bits before the first offset and one more.
CHANNEL = 4
LOCK_WINDOW_US = (204.0, 254.0)
TX_ON_US = 255.0
TRANSMIT_WINDOW_US = (275.0, 325.0)
STOP_US = TRANSMIT_WINDOW_US[1]
WINDOWS = {"lock": LOCK_WINDOW_US, "transmit": TRANSMIT_WINDOW_US}
REF_PERIOD_NS = 31.25
STROBE_CYCLES = 160

INPUTS = "ref_clk rst_n pre_clk div_clk reg_write reg_addr[3] reg_wdata[16] vlow vhigh amp_ok tx_data"
OUTPUTS = ("reg_rdata[16] en cal band[4] icp[5] tail[4] force_lo force_mid force_hi c1_hold c1_pre vwin_en p[4] s "
           "locked cal_fail tx_strobe tx_valid")
POWER_GROUPS = ("total", "sequential", "combinational", "clock")
POWER_PARTS = ("internal_w", "switching_w", "leakage_w", "total_w")
CLOCK_TREE = re.compile(r"^(clkbuf_|clkload|cts)")


def fs(microseconds):
    return round(microseconds * 1e9)


# PORT RECORD
def record_ports(path, folder):
    """The logic bench's replay case with every port change written to path; its checks must pass."""
    plan = logic_bench.read_params(logic_bench.PLAN)
    band = logic_bench.nearest_band(plan, logic_bench.channel_hz(CHANNEL))
    arguments = {**logic_bench.tail_arguments(plan, band), "case": "replay", "channel": CHANNEL,
                 "expect_band": band, "tx_pattern": "pn9", "tx_deviation": logic_bench.TX_DEVIATION_LSB,
                 "tx_on_us": TX_ON_US, "stop_us": STOP_US, "ports": Path(path).resolve()}
    checks, failed = logic_bench.run_case("replay", plan, arguments, Path(folder))
    if failed:
        raise MeasureError(f"the RTL run failed {failed} of {checks} checks ({Path(folder) / 'replay.log'})")
    check_record_header(path)
    return checks


def check_record_header(path):
    lines = Path(path).read_text().splitlines()[:2] if Path(path).is_file() else []
    if lines != [f"# inputs {INPUTS}", f"# outputs {OUTPUTS}"]:
        raise MeasureError(f"{path}: the port record's header names other ports than the replay drives")


# REPLAY
REPLAY_LINE = re.compile(r"^replay events (\d+) end_fs (\d+)$")
COMPARE_LINE = re.compile(r"^replay compares ref_clk (\d+) div_clk (\d+) pre_clk (\d+)$")
MISMATCH_LINE = re.compile(r"^replay mismatches (\d+) first_fs (\d+) expected (\S+) seen (\S+)$")
DOMAIN_LINE = re.compile(r"^replay domains ref_clk (\d+) (\d+) (\d+) div_clk (\d+) (\d+) (\d+) pre_clk (\d+) (\d+) (\d+)$")
DELAY_LINE = re.compile(r"^replay p_after_div_clk_ps changes (\d+) min (-?\d+) max (-?\d+)$")
WINDOW_LINE = re.compile(r"^window (lock|transmit) cycles (\d+) locked_low (\d+) tx_valid (\d+) strobes (\d+) "
                         r"strobe_gaps_bad (\d+)$")
FINISH_LINE = re.compile(r"^\S+: \$finish called at \d+ \(1fs\)$")
DUMP_LINE = re.compile(r"^VCD info: dumpfile \S+ opened for output\.$")


SDF_LINE = re.compile(r"^(SDF (ERROR|WARNING): |ERROR: NULL handle passed to vpi_scan\.$)")


def parse_replay(text, sdf=False):
    """The replay's closing counts; a line that is not one of them, or one missing, fails. A run with
    an SDF counts the reader's messages instead."""
    result = {"windows": {}}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.match(line) or DUMP_LINE.match(line):
            continue
        if sdf and SDF_LINE.match(line):
            result["sdf_messages"] = result.get("sdf_messages", 0) + 1
            continue
        match = REPLAY_LINE.match(line)
        if match and "events" not in result:
            result["events"], result["end_fs"] = int(match.group(1)), int(match.group(2))
            continue
        match = COMPARE_LINE.match(line)
        if match and "compares" not in result:
            result["compares"] = dict(zip(("ref_clk", "div_clk", "pre_clk"), map(int, match.groups())))
            continue
        match = MISMATCH_LINE.match(line)
        if match and "mismatches" not in result:
            result["mismatches"], result["first_mismatch_fs"] = int(match.group(1)), int(match.group(2))
            result["first_expected"], result["first_seen"] = match.group(3), match.group(4)
            continue
        match = DOMAIN_LINE.match(line)
        if match and "domains" not in result:
            values = list(map(int, match.groups()))
            result["domains"] = {clock: dict(zip(("compares", "mismatches", "first_fs"), values[3 * k:3 * k + 3]))
                                 for k, clock in enumerate(("ref_clk", "div_clk", "pre_clk"))}
            continue
        match = DELAY_LINE.match(line)
        if match and "p_delay_ps" not in result:
            result["p_changes"] = int(match.group(1))
            result["p_delay_ps"] = (int(match.group(2)), int(match.group(3)))
            continue
        match = WINDOW_LINE.match(line)
        if match and match.group(1) not in result["windows"]:
            keys = ("cycles", "locked_low", "tx_valid", "strobes", "strobe_gaps_bad")
            result["windows"][match.group(1)] = dict(zip(keys, map(int, match.groups()[1:])))
            continue
        raise MeasureError(f"unparsed replay line: {line}")
    for key in ("events", "compares", "mismatches", "domains", "p_delay_ps"):
        if key not in result:
            raise MeasureError(f"replay output has no {key} line")
    for window in WINDOWS:
        if window not in result["windows"]:
            raise MeasureError(f"replay output has no {window} window line")
    return result


def check_replay(result, stop_us, windows=WINDOWS):
    """The netlist matched the RTL at every compare up to stop_us, and each window replayed to its end
    held its mode: lock throughout, and in transmit tx_valid throughout with a strobe every 160 cycles."""
    problems = []
    if result["mismatches"]:
        problems.append(f"{result['mismatches']} compares differ from the RTL run, the first at "
                        f"{result['first_mismatch_fs'] / 1e9:.6f} us (RTL {result['first_expected']}, "
                        f"netlist {result['first_seen']})")
    if result["end_fs"] != fs(stop_us):
        problems.append(f"the replay ended at {result['end_fs'] / 1e9:.6f} us, not {stop_us:g} us")
    cycles_to_stop = stop_us * 1e3 / REF_PERIOD_NS
    for clock, count in result["compares"].items():
        if count < 0.9 * cycles_to_stop:
            problems.append(f"{count} compares at {clock} edges over {stop_us:g} us")
    for name, (start, stop) in windows.items():
        counts = result["windows"][name]
        if stop > stop_us:
            if counts["cycles"] and start >= stop_us:
                problems.append(f"{name} window counted {counts['cycles']} cycles beyond the replay's end")
            continue
        problems += mode_problems(name, (start, stop), counts)
    if problems:
        raise MeasureError("; ".join(problems))


def mode_problems(name, span, counts):
    """What a window's counts show against its mode: lock throughout, and in transmit tx_valid
    throughout with a strobe every 160 cycles."""
    problems = []
    expected = round((span[1] - span[0]) * 1e3 / REF_PERIOD_NS)
    if abs(counts["cycles"] - expected) > 1:
        problems.append(f"{name} window: {counts['cycles']} ref_clk cycles, expected {expected}")
    if counts["locked_low"]:
        problems.append(f"{name} window: locked low in {counts['locked_low']} cycles")
    if name == "lock" and counts["tx_valid"]:
        problems.append(f"lock window: tx_valid high in {counts['tx_valid']} cycles")
    if name == "transmit":
        if counts["tx_valid"] != counts["cycles"]:
            problems.append(f"transmit window: tx_valid high in {counts['tx_valid']} of {counts['cycles']} cycles")
        if counts["strobe_gaps_bad"] or counts["strobes"] < counts["cycles"] // STROBE_CYCLES:
            problems.append(f"transmit window: {counts['strobes']} strobes, {counts['strobe_gaps_bad']} of them "
                            f"not {STROBE_CYCLES} cycles after the last")
    return problems


def compile_replay(netlist, folder, defines=()):
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    if not (CELL_MODELS / "sky130_fd_sc_hd.v").is_file():
        raise MeasureError(f"{CELL_MODELS}: no sky130_fd_sc_hd cell models")
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no routed netlist (make flow)")
    program = Path(folder) / "replay.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", *defines, "-o", str(program), "-s", "lo_ctrl_replay",
               str(TESTBENCH), str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
               str(netlist)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return program


def run_replay(program, events, stop_us, vcd=None, window=None, log=None, extra=()):
    command = ["vvp", "-n", str(program), f"+events={events}", f"+stop_fs={fs(stop_us)}",
               f"+lock_from_fs={fs(LOCK_WINDOW_US[0])}", f"+lock_to_fs={fs(LOCK_WINDOW_US[1])}",
               f"+transmit_from_fs={fs(TRANSMIT_WINDOW_US[0])}", f"+transmit_to_fs={fs(TRANSMIT_WINDOW_US[1])}",
               *extra]
    if vcd:
        command += [f"+vcd={vcd}", f"+vcd_from_fs={fs(window[0])}", f"+vcd_to_fs={fs(window[1])}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if log:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return parse_replay(result.stdout, sdf=any(argument.startswith("+sdf=") for argument in extra))


# VCD
def words_to_end(tokens):
    """The words of a VCD declaration up to its $end."""
    words = []
    for word in tokens:
        if word == "$end":
            return words
        words.append(word)
    return words


def read_vcd(path, scope=SCOPE):
    """Toggle rate (1/s) and duty of every net dumped in scope, over the dump's span. Vectors are split
    into bits and an escaped name loses its backslash. A net that is unknown or floating at any time
    of the span is returned in the unknown list."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names, stack, scale = {}, [], None
    values, toggles, high, last, unknown = {}, {}, {}, {}, set()
    start = time = None
    with path.open() as source:
        tokens = (token for line in source for token in line.split())
        for token in tokens:
            if token == "$timescale":
                words = words_to_end(tokens)
                match = re.fullmatch(r"(1|10|100)\s*(fs|ps|ns)", " ".join(words))
                if not match:
                    raise MeasureError(f"{path}: timescale '{' '.join(words)}' not read")
                scale = int(match.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[match.group(2)]
            elif token == "$scope":
                kind, name = next(tokens), next(tokens)
                stack.append(name)
                next(tokens)
            elif token == "$upscope":
                stack.pop()
                next(tokens)
            elif token == "$var":
                words = words_to_end(tokens)
                if len(words) not in (4, 5) or not words[1].isdigit():
                    raise MeasureError(f"{path}: variable '{' '.join(words)}' not read")
                if tuple(stack) != tuple(scope):
                    continue
                width, key, name = int(words[1]), words[2], words[3].lstrip("\\")
                if width == 1 and len(words) == 4:
                    bits = [name]
                else:
                    match = re.fullmatch(r"\[(\d+):(\d+)\]", words[4] if len(words) == 5 else "")
                    if not match or abs(int(match.group(1)) - int(match.group(2))) + 1 != width:
                        raise MeasureError(f"{path}: vector '{' '.join(words)}' not read")
                    high_bit, low_bit = int(match.group(1)), int(match.group(2))
                    step = -1 if high_bit >= low_bit else 1
                    bits = [f"{name}[{bit}]" for bit in range(high_bit, low_bit + step, step)]
                names.setdefault(key, []).append(bits)
            elif token in ("$date", "$version", "$comment"):
                for word in tokens:
                    if word == "$end":
                        break
            elif token in ("$enddefinitions", "$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
                if token == "$enddefinitions":
                    next(tokens)
            elif token.startswith("#"):
                if not token[1:].isdigit():
                    raise MeasureError(f"{path}: time '{token}' not read")
                time = int(token[1:])
                if start is None:
                    start = time
            elif token[0] in "01xXzZ" and len(token) > 1:
                change(token[1:], token[0].lower(), time, names, values, toggles, high, last, unknown, path)
            elif token[0] in "bB":
                change(next(tokens), token[1:].lower(), time, names, values, toggles, high, last, unknown, path)
            else:
                raise MeasureError(f"{path}: '{token}' not read")
    if scale is None or start is None or not names:
        raise MeasureError(f"{path}: no timescale, no time or no variable in scope {'.'.join(scope)}")
    if time <= start:
        raise MeasureError(f"{path}: the dump spans no time")
    span = (time - start) * scale
    activity = {}
    for key, groups in names.items():
        for bits in groups:
            for index, bit in enumerate(bits):
                level = values.get((key, index), "x")
                if level == "1":
                    high[(key, index)] = high.get((key, index), 0) + time - last[(key, index)]
                if level not in "01":
                    unknown.add(bit)
                activity[bit] = (toggles.get((key, index), 0) / span, high.get((key, index), 0) / (time - start))
    return activity, span, sorted(unknown)


def change(key, value, time, names, values, toggles, high, last, unknown, path):
    if time is None:
        raise MeasureError(f"{path}: a value before the first time")
    if key not in names:
        return
    width = len(names[key][0])
    if len(value) < width:
        value = (value[0] if value[0] in "xz" else "0") * (width - len(value)) + value
    elif len(value) > width:
        raise MeasureError(f"{path}: value {value} wider than variable {key}")
    for index in range(width):
        bit = value[index]
        old = values.get((key, index))
        if old == bit:
            continue
        if old == "1":
            high[(key, index)] = high.get((key, index), 0) + time - last[(key, index)]
        if old in ("0", "1") and bit in ("0", "1"):
            toggles[(key, index)] = toggles.get((key, index), 0) + 1
        elif old is not None:
            for bits in names[key]:
                unknown.add(bits[index])
        values[(key, index)] = bit
        last[(key, index)] = time


def write_activity(activity, path, origin):
    lines = [f"# {origin}", "# net toggles_per_s duty"]
    lines += [f"{name} {rate:.6e} {duty:.6f}" for name, (rate, duty) in sorted(activity.items())]
    Path(path).write_text("\n".join(lines) + "\n")


# POWER
def run_power(activity, raw, log):
    for path in (ODB, SPEF):
        if not path.is_file():
            raise MeasureError(f"{path}: missing (make flow)")
    environment = {**os.environ, "LO_CTRL_ODB": str(ODB), "LO_CTRL_SDC": str(SDC), "LO_CTRL_SPEF": str(SPEF),
                   "LO_CTRL_ACTIVITY": str(activity), "LO_CTRL_POWER": str(raw)}
    Path(raw).unlink(missing_ok=True)
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(POWER_SCRIPT)],
                            capture_output=True, text=True, env=environment)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path(raw).is_file():
        raise MeasureError(f"openroad exited with {result.returncode} ({log})")


def parse_parts(fields, where):
    """Internal, switching and leakage power and their sum. A Liberty table can give a cell a little
    negative internal energy, so only switching and leakage must be non-negative."""
    if len(fields) != 6 or tuple(fields[0::2]) != POWER_PARTS[:3]:
        raise MeasureError(f"{where}: unparsed power '{' '.join(fields)}'")
    parts = {}
    for part, text in zip(POWER_PARTS[:3], fields[1::2]):
        try:
            parts[part] = float(text)
        except ValueError:
            raise MeasureError(f"{where}: '{text}' is not a number") from None
        if not abs(parts[part]) < 1.0 or (part != "internal_w" and parts[part] < 0.0):
            raise MeasureError(f"{where}: power {text} W out of range")
    parts["total_w"] = sum(parts.values())
    return parts


def read_raw_power(path):
    """nets, annotated, the unannotated net names, the groups' power and each instance's power, as
    flow/lo_ctrl/power.tcl writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    raw = {"unannotated": [], "constants": [], "groups": {}, "instances": {}, "registers": set(), "fanout": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) == 4 and fields[0] == "nets" and fields[2] == "annotated" and "nets" not in raw \
                and fields[1].isdigit() and fields[3].isdigit():
            raw["nets"], raw["annotated"] = int(fields[1]), int(fields[3])
        elif len(fields) == 2 and fields[0] == "unannotated":
            raw["unannotated"].append(fields[1])
        elif len(fields) == 3 and fields[0] == "constant" and fields[2] == "supply":
            raw["constants"].append(fields[1])
        elif len(fields) == 2 and fields[0] == "register":
            raw["registers"].add(fields[1])
        elif len(fields) >= 3 and fields[0] == "fanout" and fields[1] not in raw["fanout"]:
            raw["fanout"][fields[1]] = fields[2:]
        elif len(fields) == 8 and fields[0] == "group" and fields[1] in POWER_GROUPS \
                and fields[1] not in raw["groups"]:
            raw["groups"][fields[1]] = parse_parts(fields[2:], where)
        elif len(fields) == 8 and fields[0] == "instance" and fields[1] not in raw["instances"]:
            raw["instances"][fields[1]] = parse_parts(fields[2:], where)
        else:
            raise MeasureError(f"{where}: unparsed '{line}'")
    if "nets" not in raw or set(raw["groups"]) != set(POWER_GROUPS) or not raw["instances"]:
        raise MeasureError(f"{path}: no net count, group or instance power")
    if raw["nets"] - raw["annotated"] != len(raw["unannotated"]) + len(raw["constants"]):
        raise MeasureError(f"{path}: {raw['nets'] - raw['annotated']} nets unannotated but "
                           f"{len(raw['unannotated']) + len(raw['constants'])} named")
    if raw["groups"]["total"]["total_w"] <= 0.0:
        raise MeasureError(f"{path}: no power")
    unknown = sorted(set(raw["fanout"]) - set(raw["instances"]) | raw["registers"] - set(raw["instances"]))
    if unknown:
        raise MeasureError(f"{path}: fanout or register of no instance, such as {unknown[0]}")
    return raw


def anchor_of(instance, registers):
    """The block that an instance names: the clock tree for the cells that clock tree synthesis
    named, the first name component for the instances of a block, "top" for lo_ctrl's own
    registers, and None for a gate that synthesis or the flow left unnamed at the top level."""
    if CLOCK_TREE.match(instance):
        return "clock_tree"
    if "." in instance:
        return instance.split(".", 1)[0]
    if instance in registers:
        return "top"
    return None


def block_of(instance, registers, fanout, reached):
    """An instance's block. An unnamed gate takes the block of every named instance that its output
    reaches through other unnamed gates, "shared" when it reaches several and "rest" when it drives
    nothing (fill, taps and decaps)."""
    anchor = anchor_of(instance, registers)
    if anchor is not None:
        return anchor
    blocks = reach(instance, registers, fanout, reached)
    if not blocks:
        return "rest"
    return next(iter(blocks)) if len(blocks) == 1 else "shared"


def reach(instance, registers, fanout, reached):
    """Named blocks (and "ports") reached from an unnamed gate's output, memoised in reached. The
    walk keeps its own stack, because adder chains run deeper than Python's recursion."""
    if instance in reached:
        return reached[instance]
    path = {instance}
    frames = [(instance, iter(fanout.get(instance, ())), set())]
    while frames:
        current, loads, found = frames[-1]
        for load in loads:
            anchor = None if load.startswith("port:") else anchor_of(load, registers)
            if load.startswith("port:"):
                found.add("ports")
            elif anchor is not None:
                found.add(anchor)
            elif load in reached:
                found |= reached[load]
            elif load in path:
                raise MeasureError(f"a loop of unnamed gates through {load}")
            else:
                path.add(load)
                frames.append((load, iter(fanout.get(load, ())), set()))
                break
        else:
            reached[current] = found
            path.discard(current)
            frames.pop()
            if frames:
                frames[-1][2].update(found)
    return reached[instance]


def blocks(raw):
    totals, reached = {}, {}
    for name, parts in raw["instances"].items():
        block = block_of(name, raw["registers"], raw["fanout"], reached)
        entry = totals.setdefault(block, {part: 0.0 for part in POWER_PARTS} | {"cells": 0})
        for part in POWER_PARTS:
            entry[part] += parts[part]
        entry["cells"] += 1
    return totals


# REPORT
def format_parts(parts):
    return " ".join(f"{part} {parts[part]:.6e}" for part in POWER_PARTS)


def write_report(path, window, span_us, replay, counts, raw):
    lines = [f"window {window}",
             f"span_us {span_us[0]:g} {span_us[1]:g}",
             "liberty sky130_fd_sc_hd__tt_025C_1v80",
             f"replay events {replay['events']} mismatches {replay['mismatches']} "
             + " ".join(f"compares_{clock} {count}" for clock, count in replay["compares"].items()),
             "cycles {cycles} locked_low {locked_low} tx_valid {tx_valid} strobes {strobes} "
             "strobe_gaps_bad {strobe_gaps_bad}".format(**counts),
             f"nets {raw['nets']} annotated {raw['annotated']} constant {len(raw['constants'])}"]
    lines += [f"group {group} {format_parts(raw['groups'][group])}" for group in POWER_GROUPS]
    for block, parts in sorted(blocks(raw).items(), key=lambda item: -item[1]["total_w"]):
        lines.append(f"block {block} {format_parts(parts)} cells {parts['cells']}")
    lines.append("end")
    temporary = Path(f"{path}.tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def window_power(window, program, events, folder):
    """Replay to the window's end with the window dumped, check it, and write the window's report."""
    span = WINDOWS[window]
    vcd = folder / f"{window}.vcd"
    try:
        replay = run_replay(program, events, span[1], vcd=vcd, window=span, log=folder / f"{window}_replay.log")
        check_replay(replay, span[1])
        activity, seconds, unknown = read_vcd(vcd)
    finally:
        vcd.unlink(missing_ok=True)
    if abs(seconds - (span[1] - span[0]) * 1e-6) > 1e-12:
        raise MeasureError(f"{window}: the dump spans {seconds * 1e6:.6f} us, not the window")
    if unknown:
        raise MeasureError(f"{window}: {len(unknown)} nets unknown in the window, such as {unknown[0]}")
    activity_path = folder / f"{window}_activity.txt"
    write_activity(activity, activity_path, f"Written by dacite_lo.replay from the zero-delay replay of the routed "
                                            f"lo_ctrl, {span[0]:g} to {span[1]:g} us")
    raw_path = folder / f"{window}_power.raw"
    run_power(activity_path, raw_path, folder / f"{window}_power.log")
    raw = read_raw_power(raw_path)
    if raw["annotated"] < raw["nets"] - len(raw["constants"]) or raw["unannotated"]:
        raise MeasureError(f"{window}: {raw['annotated']} of {raw['nets']} nets annotated with "
                           f"{len(raw['constants'])} supply nets, unannotated {', '.join(raw['unannotated'][:5])}")
    write_report(folder / f"{window}.txt", window, span, replay, replay["windows"][window], raw)
    return flow_report.read_power(folder / f"{window}.txt", window)


# BACK-ANNOTATED RUN
# Icarus's SDF reader splits escaped names at their dots, so the netlist and the SDF both get plain
# names for it, and the activity takes the original names back.
OUTPUT_BITS = 46
CLOCK_BITS = {"ref_clk": 27, "div_clk": 24, "pre_clk": 25}
SDF_PATH = re.compile(r"(?:\\.|[^.\\])+")


def plain_name(name):
    return "e_" + re.sub(r"[^A-Za-z0-9_]", lambda match: f"_{ord(match.group()):02x}_", name)


def plain_netlist(text):
    """The netlist with every escaped name made plain, and the plain names' originals."""
    originals = {}

    def replace(match):
        name = plain_name(match.group(1))
        if originals.setdefault(name, match.group(1)) != match.group(1):
            raise MeasureError(f"plain names: {match.group(1)} and {originals[name]} meet")
        return name + " "
    return re.sub(r"\\(\S+)\s", replace, text), originals


def plain_sdf_path(token):
    parts = SDF_PATH.findall(token)
    return ".".join(plain_name(re.sub(r"\\(.)", r"\1", part)) if "\\" in part else part for part in parts)


def plain_sdf(text):
    text = re.sub(r"\(INSTANCE ([^)]+)\)", lambda match: f"(INSTANCE {plain_sdf_path(match.group(1))})", text)
    return re.sub(r"\(INTERCONNECT (\S+) (\S+) ",
                  lambda match: f"(INTERCONNECT {plain_sdf_path(match.group(1))} {plain_sdf_path(match.group(2))} ",
                  text)


def domain_masks(events):
    """The outputs of each clock's domain, from the port record: a bit belongs to the clock at whose
    edge it changes. A bit that never changes belongs to every domain, and a bit that changes with
    two clocks or with none fails."""
    owners, settled = {}, []
    for line in Path(events).read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{events}: unparsed '{line}'")
        time, inputs, outputs = int(fields[0]), int(fields[1], 16), int(fields[2], 16)
        if settled and settled[-1][0] == time:
            settled[-1] = (time, inputs, outputs)
        else:
            settled.append((time, inputs, outputs))
    released = False
    for (_, inputs_before, outputs_before), (_, inputs, outputs) in zip(settled, settled[1:]):
        released = released or (inputs >> 26) & 1 == 1 and (inputs_before >> 26) & 1 == 0
        changed = outputs_before ^ outputs
        if not released or not changed:
            continue
        clocks = [clock for clock, bit in CLOCK_BITS.items() if ((inputs_before ^ inputs) >> bit) & 1]
        for bit in range(OUTPUT_BITS):
            if (changed >> bit) & 1:
                owners.setdefault(bit, set()).update(clocks or {"none"})
    masks = {clock: 0 for clock in CLOCK_BITS}
    for bit in range(OUTPUT_BITS):
        clocks = owners.get(bit, set(CLOCK_BITS))
        if len(clocks) != 1 and clocks != set(CLOCK_BITS) or "none" in clocks:
            raise MeasureError(f"output bit {bit} changes with {', '.join(sorted(clocks))}")
        for clock in clocks:
            masks[clock] |= 1 << bit
    return masks


GLITCH_EXACT_DOMAINS = ("ref_clk", "pre_clk")


def glitch_run(folder, events):
    """Both windows replayed with the typical SDF, their combinational power against the zero-delay
    reports beside them, and the glitch share of each."""
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / "typical.sdf"
    environment = {**os.environ, "LO_CTRL_ODB": str(ODB), "LO_CTRL_SDC": str(SDC), "LO_CTRL_SPEF": str(SPEF),
                   "LO_CTRL_SDF": str(sdf)}
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow/lo_ctrl/sdf.tcl")],
                            capture_output=True, text=True, env=environment)
    (folder / "sdf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not sdf.is_file():
        raise MeasureError(f"write_sdf failed ({folder / 'sdf.log'})")
    text, originals = plain_netlist(NETLIST.read_text())
    (folder / "netlist.v").write_text(text)
    (folder / "plain.sdf").write_text(plain_sdf(sdf.read_text()))
    program = folder / "replay.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-DUNIT_DELAY=", "-o", str(program),
               "-s", "lo_ctrl_replay", str(TESTBENCH), str(CELL_MODELS / "primitives.v"),
               str(CELL_MODELS / "sky130_fd_sc_hd.v"), str(folder / "netlist.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    masks = domain_masks(events)
    extra = [f"+sdf={folder / 'plain.sdf'}"] + [f"+mask_{clock}={mask:012x}" for clock, mask in masks.items()]
    lines = []
    for window, span in WINDOWS.items():
        zero = flow_report.read_power(POWER / f"{window}.txt", window)
        vcd = folder / f"{window}.vcd"
        log = folder / f"{window}_replay.log"
        try:
            replay = run_replay(program, events, span[1], vcd=vcd, window=span, log=log, extra=extra)
            activity, _, unknown = read_vcd(vcd)
        finally:
            vcd.unlink(missing_ok=True)
        errors = sum("SDF ERROR" in line for line in log.read_text().splitlines())
        if replay["p_delay_ps"][0] <= 0:
            raise MeasureError(f"{window}: p moves {replay['p_delay_ps'][0]} ps after div_clk, the delays did not take")
        problems = mode_problems(window, span, replay["windows"][window])
        # A div_clk edge within the added delay of a ref_clk edge can take the handshake a cycle late,
        # which moves lo_dsm's sequence, so only the ref_clk and pre_clk domains must equal the RTL run.
        problems += [f"{window}: {replay['domains'][clock]['mismatches']} {clock} outputs differ from the RTL run"
                     for clock in GLITCH_EXACT_DOMAINS if replay["domains"][clock]["mismatches"]]
        if problems:
            raise MeasureError("; ".join(problems))
        activity = {originals.get(name, name): value for name, value in activity.items()}
        activity_path = folder / f"{window}_activity.txt"
        write_activity(activity, activity_path, f"Written by dacite_lo.replay from the back-annotated replay, "
                                                f"{span[0]:g} to {span[1]:g} us")
        raw_path = folder / f"{window}_power.raw"
        run_power(activity_path, raw_path, folder / f"{window}_power.log")
        raw = read_raw_power(raw_path)
        if raw["unannotated"]:
            raise MeasureError(f"{window}: {len(raw['unannotated'])} nets unannotated, such as {raw['unannotated'][0]}")
        combinational = raw["groups"]["combinational"]["total_w"]
        zero_combinational = zero["groups"]["combinational"]["total_w"]
        share = combinational / zero_combinational - 1.0
        domains = " ".join(f"{clock} {value['compares']} {value['mismatches']} {value['first_fs'] / 1e9:.3f}"
                           for clock, value in replay["domains"].items())
        lines.append(f"{window} sdf_errors {errors} unknown_nets {len(unknown)} p_after_div_clk_ps "
                     f"{replay['p_delay_ps'][0]} {replay['p_delay_ps'][1]} domains {domains} "
                     f"total_w {raw['groups']['total']['total_w']:.6e} zero_total_w "
                     f"{zero['groups']['total']['total_w']:.6e} combinational_w {combinational:.6e} "
                     f"zero_combinational_w {zero_combinational:.6e} share {share:.4f}")
        print(lines[-1])
    (folder / "glitch.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Zero-delay replay of the routed lo_ctrl and its power")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(POWER))
    parser.add_argument("--glitch", action="store_true",
                        help="replay both windows with the typical SDF and measure the glitch share")
    options = parser.parse_args(argv)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        events = folder / "ports.txt"
        if options.glitch:
            glitch_run(folder / "glitch", events)
            return 0
        for window in WINDOWS:
            (folder / f"{window}.txt").unlink(missing_ok=True)
        record_ports(events, folder)
        program = compile_replay(options.netlist, folder, ["-DUNIT_DELAY="])
        for window in WINDOWS:
            report = window_power(window, program, events, folder)
            total = report["groups"]["total"]["total_w"]
            print(f"{window}: {total * 1e3:.4f} mW, {report['annotated']} of {report['nets']} nets annotated")
    except (MeasureError, OSError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
