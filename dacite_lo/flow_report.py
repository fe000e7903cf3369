import argparse
import json
import math
import sys
from pathlib import Path

from dacite_lo.waves import MeasureError, emit

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
ROUTE_METRICS = Path("logs/sky130hd/lo_ctrl/base/5_2_route.json")
TIMING = Path("sta")
PS_DELAY = TIMING / "ps_delay.txt"
POWER = Path("power")
POWER_WINDOWS = ("lock", "transmit")
POWER_GROUPS = ("total", "sequential", "combinational", "clock")
POWER_PARTS = ("internal_w", "switching_w", "leakage_w", "total_w")
REPLAY_KEYS = ("events", "mismatches", "compares_ref_clk", "compares_div_clk", "compares_pre_clk")
WINDOW_KEYS = ("cycles", "locked_low", "tx_valid", "strobes", "strobe_gaps_bad")
ANNOTATION_KEYS = ("nets", "annotated", "constant")
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80"
REF_PERIOD_NS = 31.25
STROBE_CYCLES = 160

# The combinational power's glitch share, the larger of the two windows in the replay with the
# typical SDF (make glitch on the routed netlist of c451f03): 0.769 in lock with every domain equal
# to the RTL run, 0.763 in transmit with the div_clk domain a cycle apart from 273.8 us.
GLITCH_SHARE = 0.769
GLITCH_MEASURED = True

SIGNOFF_CORNERS = ("slow", "fast")
DELAY_CORNERS = ("slow", "typical", "fast")
COUNTER_PORTS = ("p[0]", "p[1]", "p[2]", "p[3]", "s")
DELAY_HEADER = "corner port late_ns early_ns"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    return text


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not finite")
    return value


# DETAILED ROUTE
def read_route_violations(path):
    """The violation count that detailed routing left, from the flow's metrics of that step."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasureError(f"{path}: no violation count (detailedroute__route__drc_errors)")
    return count


# ROUTED TIMING
def read_timing(path, corner):
    """Slacks and counter-port delays of one corner's report, as flow/lo_ctrl/sta.tcl writes it."""
    report = {"outputs": {}}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path} line {line_number}"
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key in ("corner", "liberty", "extraction") and len(fields) == 2 and key not in report:
            report[key] = fields[1]
        elif key in ("setup_slack_ns", "hold_slack_ns") and len(fields) == 2 and key not in report:
            report[key] = number(fields[1], where)
        elif key == "output" and len(fields) == 6 and fields[2:5:2] == ["late_ns", "early_ns"] \
                and fields[1] not in report["outputs"]:
            report["outputs"][fields[1]] = (number(fields[3], where), number(fields[5], where))
        else:
            raise MeasureError(f"{where}: unparsed '{line}'")
    for key in ("corner", "liberty", "extraction", "setup_slack_ns", "hold_slack_ns"):
        if key not in report:
            raise MeasureError(f"{path}: no {key}")
    if report["corner"] != corner:
        raise MeasureError(f"{path}: corner {report['corner']}, expected {corner}")
    missing = sorted(set(COUNTER_PORTS) - set(report["outputs"]))
    if missing:
        raise MeasureError(f"{path}: no delay for {', '.join(missing)}")
    return report


def worst_slacks(reports):
    """Worst setup and hold slack over the given corners' reports."""
    if not reports:
        raise MeasureError("no timing report")
    return (min(report["setup_slack_ns"] for report in reports),
            min(report["hold_slack_ns"] for report in reports))


# ROUTED POWER
def parts_of(fields, where):
    """internal_w, switching_w, leakage_w and total_w in that order, the total their sum."""
    if len(fields) != 8 or tuple(fields[0::2]) != POWER_PARTS:
        raise MeasureError(f"{where}: unparsed power '{' '.join(fields)}'")
    parts = {part: number(text, where) for part, text in zip(POWER_PARTS, fields[1::2])}
    if parts["switching_w"] < 0 or parts["leakage_w"] < 0:
        raise MeasureError(f"{where}: negative switching or leakage power")
    if abs(sum(parts[part] for part in POWER_PARTS[:3]) - parts["total_w"]) > 1e-3 * abs(parts["total_w"]) + 1e-15:
        raise MeasureError(f"{where}: total {parts['total_w']} W is not the sum of its parts")
    return parts


def counts_of(fields, keys, where):
    if len(fields) != 2 * len(keys) or tuple(fields[0::2]) != keys:
        raise MeasureError(f"{where}: unparsed '{' '.join(fields)}'")
    values = {}
    for key, text in zip(keys, fields[1::2]):
        if not text.isdigit():
            raise MeasureError(f"{where}: '{text}' is not a count")
        values[key] = int(text)
    return values


def read_power(path, window):
    """One window's report of the routed lo_ctrl's power from the netlist replay (dacite_lo.replay):
    the replay's checks, the annotation and the power by group and by block. The report must hold
    every line, a replay that matched the RTL, the window's mode, every net annotated but the supply
    nets, and groups and blocks that add up."""
    report = {"groups": {}, "blocks": {}}
    lines = read_text(path).splitlines()
    if not lines or lines[-1] != "end":
        raise MeasureError(f"{path}: no end line, the report is cut short")
    for line_number, line in enumerate(lines[:-1], 1):
        where = f"{path} line {line_number}"
        fields = line.split()
        key = fields[0] if fields else ""
        if key == "window" and len(fields) == 2 and key not in report:
            report["window"] = fields[1]
        elif key == "span_us" and len(fields) == 3 and key not in report:
            report["span_us"] = (number(fields[1], where), number(fields[2], where))
        elif key == "liberty" and len(fields) == 2 and key not in report:
            report["liberty"] = fields[1]
        elif key == "replay" and "replay" not in report:
            report["replay"] = counts_of(fields[1:], REPLAY_KEYS, where)
        elif key == "cycles" and "cycles" not in report:
            report.update(counts_of(fields, WINDOW_KEYS, where))
        elif key == "nets" and "nets" not in report:
            report.update(counts_of(fields, ANNOTATION_KEYS, where))
        elif key == "group" and len(fields) == 10 and fields[1] in POWER_GROUPS and fields[1] not in report["groups"]:
            report["groups"][fields[1]] = parts_of(fields[2:], where)
        elif key == "block" and len(fields) == 12 and fields[1] not in report["blocks"] and fields[10] == "cells":
            report["blocks"][fields[1]] = parts_of(fields[2:10], where) | counts_of(fields[10:], ("cells",), where)
        else:
            raise MeasureError(f"{where}: unparsed '{line}'")
    for key in ("window", "span_us", "liberty", "replay", "cycles", "nets"):
        if key not in report:
            raise MeasureError(f"{path}: no {key} line")
    missing = [group for group in POWER_GROUPS if group not in report["groups"]]
    if missing or not report["blocks"]:
        raise MeasureError(f"{path}: no power of {', '.join(missing) or 'any block'}")

    # the replay and the window's mode
    problems = []
    if report["window"] != window:
        problems.append(f"window {report['window']}, expected {window}")
    if report["liberty"] != TYPICAL_LIBERTY:
        problems.append(f"Liberty {report['liberty']}, expected {TYPICAL_LIBERTY}")
    start, stop = report["span_us"]
    if not 0 <= start < stop:
        problems.append(f"window {start} to {stop} us")
    if report["replay"]["mismatches"]:
        problems.append(f"{report['replay']['mismatches']} outputs of the netlist differ from the RTL run")
    cycles = report["cycles"]
    if abs(cycles - (stop - start) * 1e3 / REF_PERIOD_NS) > 1:
        problems.append(f"{cycles} ref_clk cycles in {stop - start:g} us")
    if report["locked_low"]:
        problems.append(f"locked low in {report['locked_low']} cycles")
    if window == "lock" and report["tx_valid"]:
        problems.append(f"tx_valid high in {report['tx_valid']} cycles of the lock window")
    if window == "transmit" and (report["tx_valid"] != cycles or report["strobe_gaps_bad"]
                                 or report["strobes"] < max(1, cycles // STROBE_CYCLES)):
        problems.append(f"tx_valid high in {report['tx_valid']} of {cycles} cycles, {report['strobes']} strobes, "
                        f"{report['strobe_gaps_bad']} of them off the {STROBE_CYCLES}-cycle bit")
    if report["annotated"] < report["nets"] - report["constant"] or report["annotated"] > report["nets"]:
        problems.append(f"{report['annotated']} of {report['nets']} nets annotated, {report['constant']} constant")

    # sums
    total = report["groups"]["total"]["total_w"]
    if total <= 0:
        problems.append("no power")
    for name, parts in (("groups", report["groups"]), ("blocks", report["blocks"])):
        summed = sum(value["total_w"] for key, value in parts.items() if key != "total")
        if abs(summed - total) > 1e-2 * total:
            problems.append(f"the {name} add up to {summed} W against a total of {total} W")
    if problems:
        raise MeasureError(f"{path}: " + "; ".join(problems))
    return report


def logic_power(folder=None):
    """Both windows' reports, by window name."""
    folder = Path(folder) if folder else FLOW / POWER
    return {window: read_power(folder / f"{window}.txt", window) for window in POWER_WINDOWS}


def logic_share(report, glitch_share):
    """A window's power (W) with the combinational part scaled by 1 + the glitch share."""
    if not 0.0 <= glitch_share < 1.0:
        raise MeasureError(f"glitch share {glitch_share} out of range")
    groups = report["groups"]
    return groups["total"]["total_w"] + glitch_share * groups["combinational"]["total_w"]


def ip_power(loop_w, reports, glitch_share=0.0):
    """The whole IP's power (W): the loop's supplies in lock and the routed lo_ctrl at the larger of its
    windows. Returns the sum and its parts."""
    if not loop_w > 0:
        raise MeasureError(f"loop power {loop_w} W is not positive")
    shares = {window: logic_share(reports[window], glitch_share) for window in POWER_WINDOWS}
    logic = max(shares.values())
    return loop_w + logic, {"logic_lock_w": shares["lock"], "logic_tx_w": shares["transmit"], "logic_w": logic}


# COUNTER-PORT DELAYS
def write_delays(folder, path):
    lines = ["# Clock-to-output delays from div_clk to p and s on the routed lo_ctrl, written by",
             "# dacite_lo.flow_report from the routed timing reports beside this file",
             DELAY_HEADER]
    for corner in DELAY_CORNERS:
        report = read_timing(Path(folder) / f"{corner}.txt", corner)
        for port in COUNTER_PORTS:
            late, early = report["outputs"][port]
            lines.append(f"{corner} {port} {late:.4f} {early:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_delays(path):
    """Late clock-to-output delay (s) of each counter port, by corner."""
    delays, header = {}, False
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path} line {line_number}"
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if line.split() == DELAY_HEADER.split() and not header:
            header = True
            continue
        fields = line.split()
        if not header or len(fields) != 4 or fields[0] not in DELAY_CORNERS or fields[1] not in COUNTER_PORTS \
                or fields[1] in delays.get(fields[0], {}):
            raise MeasureError(f"{where}: unparsed '{line}'")
        late = number(fields[2], where)
        if late <= 0:
            raise MeasureError(f"{where}: delay {late} ns is not positive")
        delays.setdefault(fields[0], {})[fields[1]] = late * 1e-9
    for corner in DELAY_CORNERS:
        missing = sorted(set(COUNTER_PORTS) - set(delays.get(corner, {})))
        if missing:
            raise MeasureError(f"{path}: no {corner} delay for {', '.join(missing)}")
    return delays


# BENCH
def main(argv=None):
    parser = argparse.ArgumentParser(description="Route violations, routed slack and power of lo_ctrl")
    parser.add_argument("--flow", default=str(FLOW), help="the flow's work folder")
    parser.add_argument("--write-delays", metavar="FILE", help="collect the counter-port delays and stop")
    options = parser.parse_args(argv)
    flow = Path(options.flow)
    try:
        if options.write_delays:
            write_delays(flow / TIMING, options.write_delays)
            return 0
        violations = read_route_violations(flow / ROUTE_METRICS)
        reports = [read_timing(flow / TIMING / f"{corner}.txt", corner) for corner in SIGNOFF_CORNERS]
        setup, hold = worst_slacks(reports)
        power = logic_power(flow / POWER)
    except (MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for report in reports:
        print(f"{report['corner']}: setup slack {report['setup_slack_ns']:.4f} ns, hold slack "
              f"{report['hold_slack_ns']:.4f} ns ({report['liberty']}, {report['extraction']})")
    for window, report in power.items():
        start, stop = report["span_us"]
        print(f"power in {window}: {report['liberty']}, zero-delay replay of the routed netlist from reset, "
              f"{start:g} to {stop:g} us, {report['annotated']} of {report['nets']} nets annotated")
    emit("route_violations", violations)
    emit("setup_slack_ns", setup, 4)
    emit("hold_slack_ns", hold, 4)
    for window, report in power.items():
        name = {"lock": "lock", "transmit": "tx"}[window]
        groups = report["groups"]
        emit(f"logic_{name}_uw", groups["total"]["total_w"] * 1e6, 4)
        for group in POWER_GROUPS[1:]:
            emit(f"logic_{name}_{group}_uw", groups[group]["total_w"] * 1e6, 4)
        emit(f"logic_{name}_leakage_uw", groups["total"]["leakage_w"] * 1e6, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
