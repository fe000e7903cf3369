import argparse
import json
import math
import re
import sys
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted((ROOT / "spice").glob("*.sp"))
TOP = "lo_top"
DRAWN = {"prescaler": ROOT / "build" / "layout" / "prescaler.gds"}
FLOW_REPORT = ROOT / "build" / "flow" / "results" / "sky130hd" / "lo_ctrl" / "base" / "6_final.def"

# LAYOUT FACTORS
# Drawn area over the devices' own W x L. A transistor adds its diffusion, contacts, taps and local
# routing, a resistor its heads and the spacing between stripes, and a MIM plate its spacing to the
# next plate.
FACTORS = {"transistor": 10.0, "resistor": 4.0, "mim": 1.2}
KINDS = {"transistor": "transistor", "resistor": "poly resistor", "mim": "MIM capacitor"}

RESISTOR_WIDTH = re.compile(r"sky130_fd_pr__res_x?high_po_(\d+)p(\d+)")
DESIGN_AREA = re.compile(r"Design area\s+(\S+)\s+um?\^2\s+(\S+)% utilization")
DIE_AREA_KEY = "finish__design__die__area"


# NETLISTS
def logical_lines(path):
    """(line number, text) of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:].strip()}")
        else:
            lines.append((number, text))
    return lines


def read_netlists(paths):
    """Subcircuit name to its instances, each as (name, model, parameters, where)."""
    subcircuits = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        current = None
        for number, text in logical_lines(path):
            where = f"{path.name}:{number}"
            words = text.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None or len(words) < 2:
                    raise MeasureError(f"{where}: .subckt inside {current} or without a name")
                current = words[1].lower()
                if current in subcircuits:
                    raise MeasureError(f"{where}: subcircuit {current} defined twice")
                subcircuits[current] = []
            elif head == ".ends":
                if current is None:
                    raise MeasureError(f"{where}: .ends with no .subckt")
                current = None
            elif current is None:
                raise MeasureError(f"{where}: {words[0]} outside a subcircuit")
            elif head[0] == "x":
                positional = [word for word in words[1:] if "=" not in word]
                if not positional:
                    raise MeasureError(f"{where}: instance {words[0]} names no model")
                parameters = {}
                for word in words[1:]:
                    if "=" in word:
                        key, _, value = word.partition("=")
                        try:
                            parameters[key.lower()] = float(value)
                        except ValueError:
                            raise MeasureError(f"{where}: {word} is not a plain number") from None
                subcircuits[current].append((words[0], positional[-1].lower(), parameters, where))
            elif head[0] not in "crl":
                raise MeasureError(f"{where}: unexpected line {text!r}")
        if current is not None:
            raise MeasureError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def count(parameters, where):
    """An instance's multiplier m. The kit's mult only scales mismatch, so it must agree with m."""
    multiplier = parameters.get("m", 1.0)
    if "mult" in parameters and parameters["mult"] != multiplier:
        raise MeasureError(f"{where}: mult={parameters['mult']:g} and m={multiplier:g} disagree")
    if multiplier < 1 or multiplier != int(multiplier):
        raise MeasureError(f"{where}: m={multiplier:g} is not a whole count")
    return int(multiplier)


def device(model, parameters, where):
    """(kind, W x L x m in um^2) of a kit device, or None for anything else."""
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        kind, names = "transistor", ("w", "l")
    elif model.startswith("sky130_fd_pr__cap_mim_"):
        kind, names = "mim", ("w", "l")
    elif model.startswith("sky130_fd_pr__res_"):
        kind, names = "resistor", ("l",)
        if "w" not in parameters:
            width = RESISTOR_WIDTH.fullmatch(model)
            if not width:
                raise MeasureError(f"{where}: {model} gives no width")
            parameters = {**parameters, "w": float(f"{width.group(1)}.{width.group(2)}")}
    else:
        return None
    missing = [name for name in names if name not in parameters]
    if missing:
        raise MeasureError(f"{where}: {model} has no {', '.join(missing)}")
    width, length = parameters["w"], parameters["l"]
    if width <= 0 or length <= 0:
        raise MeasureError(f"{where}: {model} with w={width:g} and l={length:g}")
    return kind, width * length * count(parameters, where)


def device_areas(subcircuits, name, seen=()):
    """W x L x m summed by kind over a subcircuit and everything under it, in um^2."""
    if name in seen:
        raise MeasureError(f"subcircuit {name} contains itself")
    if name not in subcircuits:
        raise MeasureError(f"no subcircuit {name}")
    totals = dict.fromkeys(FACTORS, 0.0)
    for instance, model, parameters, where in subcircuits[name]:
        found = device(model, parameters, where)
        if found:
            totals[found[0]] += found[1]
        elif model in subcircuits:
            inner = device_areas(subcircuits, model, (*seen, name))
            for kind in totals:
                totals[kind] += count(parameters, where) * inner[kind]
        else:
            raise MeasureError(f"{where}: {instance} uses {model}, neither a kit device nor a subcircuit")
    return totals


def estimate(totals):
    return sum(FACTORS[kind] * area for kind, area in totals.items())


def blocks(subcircuits, top=TOP):
    """(instance, subcircuit) of every block in the assembly."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    found = []
    for instance, model, parameters, where in subcircuits[top]:
        if model not in subcircuits:
            raise MeasureError(f"{where}: {instance} is not a block ({model})")
        found.append((instance, model))
    if not found:
        raise MeasureError(f"{top} contains no block")
    return found


# DRAWN LAYOUT
def gds_box(path):
    """Width and height in um of the single top cell of a GDS file."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise MeasureError(f"{path}: top cell {tops[0].name} is empty")
    return box.width(), box.height()


# FLOW
def def_die_area(path, text):
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    box = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;",
                    text, re.MULTILINE)
    if not units or not box:
        raise MeasureError(f"{path}: no UNITS or rectangular DIEAREA line")
    x0, y0, x1, y1 = (int(value) / int(units.group(1)) for value in box.groups())
    return (x1 - x0) * (y1 - y0)


def flow_area(path):
    """(area in um^2, what it is) from the flow's results: the die area of its final DEF or of its
    metrics file, or the cell area of the 'Design area' line of its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no flow report, run the flow first")
    text = path.read_text()
    if path.suffix == ".def":
        value = def_die_area(path, text)
        kind = "die"
    elif path.suffix == ".json":
        try:
            value = float(json.loads(text)[DIE_AREA_KEY])
        except (ValueError, KeyError, TypeError) as error:
            raise MeasureError(f"{path}: no readable {DIE_AREA_KEY} ({error})") from None
        kind = "die"
    else:
        lines = DESIGN_AREA.findall(text)
        if not lines:
            raise MeasureError(f"{path}: no 'Design area' line")
        try:
            value = float(lines[-1][0])
        except ValueError:
            raise MeasureError(f"{path}: unreadable design area {lines[-1][0]!r}") from None
        kind = "cells only"
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: area {value}")
    return value, kind


# TABLE
def area_rows(netlists=NETLISTS, drawn=DRAWN, flow_report=FLOW_REPORT):
    """Rows of (block, area in um^2, source) and notes, one row a block of the assembly and one for
    lo_ctrl. flow_report None leaves lo_ctrl unmeasured."""
    subcircuits = read_netlists(netlists)
    rows, notes = [], []
    for instance, name in blocks(subcircuits):
        estimated = estimate(device_areas(subcircuits, name))
        if name in drawn:
            width, height = gds_box(drawn[name])
            rows.append((name, width * height, f"drawn, {width:.2f} x {height:.2f} um"))
            notes.append(f"The same estimate gives the drawn {name} {estimated:.0f} um² against "
                         f"{width * height:.0f} um² drawn, so blocks of minimum-size devices (pfd, pcounter, "
                         "divbuf) read low by about that ratio.")
        else:
            rows.append((name, estimated, "estimate"))
    if flow_report is None:
        rows.append(("lo_ctrl", None, "no flow run"))
    else:
        value, kind = flow_area(flow_report)
        rows.append(("lo_ctrl", value, f"flow, {kind}"))
    return rows, notes


def rst_table(rows, notes):
    lines = [".. list-table:: Block areas", "   :header-rows: 1", "", "   * - Block", "     - Area (um²)",
             "     - Source"]
    for block, area, source in rows:
        lines += [f"   * - {block}", f"     - {area:.0f}" if area is not None else "     - ", f"     - {source}"]
    measured = [area for _, area, _ in rows if area is not None]
    left_out = [block for block, area, _ in rows if area is None]
    total = "total" + (f" without {', '.join(left_out)}" if left_out else "")
    lines += [f"   * - {total}", f"     - {sum(measured):.0f}", "     - "]
    factors = ", ".join(f"{factor:g} for a {KINDS[kind]}" for kind, factor in FACTORS.items())
    lines += ["", f"An estimate is the devices' W x L x m times a layout factor ({factors}). "
              "Kit transistors, poly resistors and MIM capacitors are counted. Wire-load estimates and "
              "the 16 nH coil, which sits outside the block, are not. MIM plates are counted beside "
              "the devices, although they can sit over them.", *notes]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="area of each dacite-lo block")
    parser.add_argument("--gds", type=Path, default=DRAWN["prescaler"], help="the prescaler's drawn layout")
    parser.add_argument("--flow-report", type=Path, default=FLOW_REPORT,
                        help="the flow's 6_final.def or 6_report.json (die area), or 6_report.log (cell area)")
    parser.add_argument("--no-flow", action="store_true", help="leave lo_ctrl unmeasured")
    args = parser.parse_args(argv)
    try:
        rows, notes = area_rows(drawn={"prescaler": args.gds},
                                flow_report=None if args.no_flow else args.flow_report)
    except MeasureError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(rst_table(rows, notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
