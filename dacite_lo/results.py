import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from .waves import MeasureError

CORNERS = ("tt", "slow", "fast")
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST_SOURCES = {"layout": "extracted", "schematic": "schematic"}
BENCH_SOURCES = {"model": "model", "flow": "routed logic", "logic": "RTL bench"}
# The whole IP's power adds the routed lo_ctrl to the loop bench's transistor supplies.
FIGURE_SOURCES = {"loop.ip_power_mw": "routed logic"}


# CONFIGURATION
def spec_rows(config):
    """[[spec]] tables of a signoff configuration and its includes, in file order."""
    config = Path(config)
    root = config.parent.parent
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(root / include)
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise MeasureError(f"{config}: a [[spec]] row lacks its name, figure or bound")
        rows.append(row)
    return rows


# VALUES
def read_values(path):
    """Row name to corner to [(where, value, netlist)] from a run's spec/values.csv."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    reader = csv.reader(lines)
    if next(reader, None) != VALUE_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(VALUE_HEADER)}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUE_HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(VALUE_HEADER)}")
        row, where, text, _, netlist = fields
        corner = where.split()[0] if where.split() else ""
        if corner not in CORNERS:
            raise MeasureError(f"{path}:{number}: unknown corner in '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value '{text}' is not finite")
        values.setdefault(row, {}).setdefault(corner, []).append((where, value, netlist))
    return values


# TABLE
def worst(row, entries):
    """The entry furthest toward the row's bound: the largest under a max, the smallest under a min."""
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    return min(entries, key=lambda entry: entry[1])


def holds(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return ", ".join(parts)


def source(row, entries):
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    netlists = sorted({NETLIST_SOURCES.get(entry[2], entry[2]) for entry in entries})
    if row["figure"] in FIGURE_SOURCES:
        netlists.append(FIGURE_SOURCES[row["figure"]])
    return ", ".join(netlists)


def table_rows(rows, values):
    """(name, limit, tt, slow, fast, source, status) for every row, worst value at each corner."""
    table = []
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        corners = values.get(row["name"], {})
        cells, everything, met = [], [], True
        for corner in CORNERS:
            entries = corners.get(corner, [])
            if not entries:
                cells.append("—")
                continue
            where, value, _ = worst(row, entries)
            cells.append(f"{value:.4g}")
            everything += entries
            met = met and all(holds(row, entry[1]) for entry in entries)
        if not everything:
            status = "no value"
        elif met:
            status = "met"
        else:
            status = "missed"
        table.append((name, limit_text(row), *cells, source(row, everything) if everything else "—", status))
    return table


def list_table(table, caption):
    header = ("Row", "Limit", "tt", "slow", "fast", "Source", "Status")
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "   :widths: 24 16 10 10 10 18 12", ""]
    for cells in (header, *table):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# SUMMARY OVER CORNERS
def summary_rows(rows, values):
    """(name, limit, worst value, its corner, source, status) for every row, worst over every corner."""
    summary = []
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        entries = [entry for corner in CORNERS for entry in values.get(row["name"], {}).get(corner, [])]
        if not entries:
            summary.append((name, limit_text(row), "—", "—", "—", "no value"))
            continue
        where, value, _ = worst(row, entries)
        status = "met" if all(holds(row, entry[1]) for entry in entries) else "missed"
        summary.append((name, limit_text(row), f"{value:.4g}", where, source(row, entries), status))
    return summary


def markdown_table(summary, caption):
    header = ("Row", "Limit", "Worst", "Where", "Source", "Status")
    lines = [f"Worst figure over the corners, {caption}.", "", "| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in summary]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of a signoff run, as an RST list-table.")
    parser.add_argument("--config", required=True, help="signoff configuration, as signoff/dacite_lo.toml")
    parser.add_argument("--run", required=True, help="the run's folder, as build/signoff/dacite_lo")
    parser.add_argument("--caption", required=True, help="names the run")
    parser.add_argument("--summary", action="store_true", help="a Markdown table of the worst figure over corners")
    args = parser.parse_args(argv)
    try:
        rows = spec_rows(args.config)
        values = read_values(Path(args.run) / "spec" / "values.csv")
    except MeasureError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    if args.summary:
        print(markdown_table(summary_rows(rows, values), args.caption), end="")
    else:
        print(list_table(table_rows(rows, values), args.caption), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
