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
POWER = TIMING / "power.txt"
POWER_GROUPS = ("total", "sequential", "combinational", "clock")
POWER_PARTS = ("internal_w", "switching_w", "leakage_w", "total_w")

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
def read_power(path):
    """Power by group of the routed lo_ctrl at the typical Liberty, as flow/lo_ctrl/sta.tcl writes it."""
    report = {"groups": {}}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path} line {line_number}"
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key in ("liberty", "activity") and len(fields) == 2 and key not in report:
            report[key] = fields[1]
        elif key == "clock_periods_ns" and len(fields) == 7 and key not in report:
            report[key] = {fields[k]: number(fields[k + 1], where) for k in (1, 3, 5)}
        elif key == "signals" and len(fields) == 4 and fields[2] == "annotated" and key not in report:
            report["signals"] = int(number(fields[1], where))
            report["annotated"] = int(number(fields[3], where))
        elif key == "capped" and len(fields) == 2 and key not in report:
            report["capped"] = int(number(fields[1], where))
        elif key in POWER_GROUPS and len(fields) == 9 and tuple(fields[1::2]) == POWER_PARTS \
                and key not in report["groups"]:
            parts = {part: number(value, where) for part, value in zip(POWER_PARTS, fields[2::2])}
            if min(parts.values()) < 0:
                raise MeasureError(f"{where}: negative power")
            report["groups"][key] = parts
        else:
            raise MeasureError(f"{where}: unparsed '{line}'")
    for key in ("liberty", "activity", "clock_periods_ns", "signals", "capped"):
        if key not in report:
            raise MeasureError(f"{path}: no {key}")
    missing = [group for group in POWER_GROUPS if group not in report["groups"]]
    if missing:
        raise MeasureError(f"{path}: no power of {', '.join(missing)}")
    if not 0 < report["annotated"] <= report["signals"]:
        raise MeasureError(f"{path}: {report['annotated']} of {report['signals']} signals annotated")
    total = report["groups"]["total"]
    if total["total_w"] <= 0 or abs(sum(total[part] for part in POWER_PARTS[:3]) - total["total_w"]) \
            > 1e-3 * total["total_w"]:
        raise MeasureError(f"{path}: total power {total['total_w']} W is not the sum of its parts")
    return report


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
        power = read_power(flow / POWER)
    except (MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for report in reports:
        print(f"{report['corner']}: setup slack {report['setup_slack_ns']:.4f} ns, hold slack "
              f"{report['hold_slack_ns']:.4f} ns ({report['liberty']}, {report['extraction']})")
    periods = ", ".join(f"{clock} {period:.3f} ns" for clock, period in power["clock_periods_ns"].items())
    print(f"power: {power['liberty']}, activity of {power['annotated']} of {power['signals']} signals "
          f"from {power['activity']}, {power['capped']} propagated densities capped, clocks {periods}")
    emit("route_violations", violations)
    emit("setup_slack_ns", setup, 4)
    emit("hold_slack_ns", hold, 4)
    groups = power["groups"]
    emit("logic_power_uw", groups["total"]["total_w"] * 1e6, 4)
    for group in POWER_GROUPS[1:]:
        emit(f"logic_power_{group}_uw", groups[group]["total_w"] * 1e6, 4)
    emit("logic_leakage_uw", groups["total"]["leakage_w"] * 1e6, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
