import argparse
import csv
import math
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

RUN_ROOT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
LOG_NAME = "crossings.log"
CROSSING_CONFIG = "signoff/crossings.toml"

# BENCHES AND THE BLOCKS THEY HOLD
# A bench's rows judge the blocks named first. The blocks after "with" feed or load them and are
# only printed.
BENCHES = {
    "vco": {
        "config": "signoff/crossings.toml",
        "options": [],
        "blocks": "vco_core, vco_bank, vco_varactor and lobuf, with bias levels and vwin thresholds "
                  "printed, and lpf and divbuf as loads",
    },
    "pfdcp": {
        "config": "signoff/crossings.toml",
        "options": [],
        "blocks": "pfd, cp and bias, with lpf, vwin and the oscillator with its buffers as loads",
    },
    "lpf_timing": {
        "config": "signoff/crossings.toml",
        "options": [],
        "blocks": "lpf and vwin with the bias ladder taps, with pfd, cp and the oscillator core as loads",
    },
    "divider": {
        "config": "signoff/crossings.toml",
        "options": [],
        "blocks": "divbuf, prescaler and pcounter",
    },
    "speed": {
        "config": "signoff/prescaler_crossings.toml",
        "options": [],
        "blocks": "prescaler alone, drawn, with divbuf and pcounter as source and load",
    },
}

# Earlier crossing runs, kept in the note because the runs above replace them.
EARLIER_FAILURES = """\
- pfdcp at ss_cold, before the pump's nmos cascode pass gates were widened and the up drivers'
  pull-ups doubled: static_phase_error missed, 249.2 ps in the worst of 8 mismatch samples against
  200 ps, with three samples over and 155 ps without mismatch. This case is now the row
  static_phase_error_cold of signoff/dacite_lo.toml (the slow corner at -20 C), and
  doc/failures.rst gives its cause.
- pfdcp at ff_hot_low: the reference spur read about -86 dBc against about -120 dBc elsewhere,
  because the ripple run started from vctrl held through 1 GOhm, which leakage pulled to 1.41 V at
  fast transistors and 85 C. The run now holds vctrl at its lock level through 1 MOhm, and a
  single run of the pfdcp bench at this crossing reads -115.1 dBc with vctrl at 0.805 V."""

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|not measured)( on the [a-z ]+)?( \(stretch\))?$")
REASON = re.compile(r"error|not measured|timed? ?out|time-out|traceback|killed|no such", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


@dataclass
class Row:
    key: str
    text: str
    limit: str
    figure: str
    unit: str
    where: str
    status: str

    @property
    def verdict(self):
        return STATUS.match(self.status).group(1)

    @property
    def stretch(self):
        return self.status.endswith("(stretch)")


@dataclass
class Run:
    bench: str
    crossing: str
    folder: Path
    rows: list = field(default_factory=list)
    failure: str = ""
    extracted: list = field(default_factory=list)

    @property
    def verdict(self):
        if self.failure:
            return "failed"
        if any(row.verdict == "missed" and not row.stretch for row in self.rows):
            return "missed"
        return "met"


# CONFIGURATION
def crossing_corners(config=CROSSING_CONFIG):
    """The [[corner]] entries that the crossing file itself adds, in its order."""
    with open(config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise CrossingError(f"{config}: no [[corner]] entry")
    return corners


def check_configs():
    """The crossings of every configuration that BENCHES names, which must all be alike."""
    configs = sorted({setup["config"] for setup in BENCHES.values()})
    corners = {config: crossing_corners(config) for config in configs}
    for config in configs[1:]:
        if corners[config] != corners[configs[0]]:
            raise CrossingError(f"{config} and {configs[0]} differ in their [[corner]] entries")
    return corners[configs[0]]


def command(bench, crossing, root=RUN_ROOT):
    setup = BENCHES[bench]
    folder = Path(root) / f"{bench}_{crossing}"
    return ["signoff", "sim", setup["config"], bench, "--corner", crossing, "-j", "1",
            "--out", str(folder)] + setup["options"]


# RUNNING
def run(bench, crossing, root=RUN_ROOT):
    """One signoff sim run. Its output and exit status go into the run folder beside signoff's own files."""
    folder = Path(root) / f"{bench}_{crossing}"
    if folder.exists():
        shutil.rmtree(folder)
    line = command(bench, crossing, root)
    # One write a line, so that the workers' lines don't interleave
    print(f"start {bench} at {crossing}\n", end="", flush=True)
    result = subprocess.run(line, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG_NAME).write_text(f"$ {shlex.join(line)}\n{result.stdout}exit status {result.returncode}\n")
    print(f"done {bench} at {crossing}, exit status {result.returncode}\n", end="", flush=True)
    return result.returncode


# READING A RUN FOLDER
def read_table(path):
    """Rows of signoff's spec/table.md, as lists of eight cells."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or cells[0] != TABLE_HEADER:
        raise CrossingError(f"{path}: not signoff's table header")
    if len(cells) < 2 or any(set(cell) - set("-:") for cell in cells[1]):
        raise CrossingError(f"{path}: no rule under the header")
    rows = cells[2:]
    for number, row in enumerate(rows, start=3):
        if not lines[number - 1].startswith("|") or len(row) != len(TABLE_HEADER):
            raise CrossingError(f"{path}: line {number} is not a row of {len(TABLE_HEADER)} cells")
        if not STATUS.match(row[7]):
            raise CrossingError(f"{path}: line {number} has an unknown status '{row[7]}'")
        if (row[2] == "") != row[7].startswith("not measured"):
            raise CrossingError(f"{path}: line {number} has a figure that disagrees with its status")
    if not rows:
        raise CrossingError(f"{path}: no rows")
    return rows


def read_values(path):
    """Figures of signoff's spec/values.csv, grouped by row in the order they first appear."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: not signoff's values header")
    groups = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingError(f"{path}: line {number} has {len(line)} fields")
        key, where, value, unit, _ = line
        try:
            number_value = float(value)
        except ValueError:
            raise CrossingError(f"{path}: line {number} has no number") from None
        if not math.isfinite(number_value):
            raise CrossingError(f"{path}: line {number} is not finite")
        groups.setdefault(key, []).append((where, number_value, unit))
    return groups


def parse_run(folder, bench, crossing):
    """The rows of one run, keyed by the row names of values.csv, which lists them in the table's order."""
    spec = Path(folder) / "spec"
    table = read_table(spec / "table.md")
    groups = list(read_values(spec / "values.csv").items())
    measured = [row for row in table if row[2] != ""]
    if len(measured) != len(groups):
        raise CrossingError(f"{spec}: {len(measured)} measured rows in table.md against "
                            f"{len(groups)} in values.csv")
    keys = iter(groups)
    rows = []
    for text, limit, worst, unit, where, _, _, status in table:
        key = ""
        if worst != "":
            key, _ = next(keys)
            if where.split()[0] != crossing:
                raise CrossingError(f"{spec}: {key} was run at {where.split()[0]}, not at {crossing}")
        rows.append(Row(key, text, limit, worst, unit, where, status))
    return rows


def log_reason(folder):
    """The lines of a run's log that say why it gave no figure."""
    log = Path(folder) / LOG_NAME
    if not log.is_file():
        return "no log of the run"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    picked = [line for line in lines[1:] if REASON.search(line)]
    if not picked:
        picked = lines[-2:]
    return "; ".join(picked[:3]) or "an empty log"


def extracted_cells(folder):
    """Cells that signoff simulated from their layout: netlists/CELL.spice beside CELL.schematic.spice."""
    return sorted(path.name[:-len(".spice")] for path in Path(folder).glob("netlists/*.spice")
                  if not path.name.endswith(".schematic.spice"))


def exit_status(folder):
    """signoff's exit status from the last line of the run's log, or None without a log."""
    log = Path(folder) / LOG_NAME
    if not log.is_file():
        return None
    match = re.search(r"^exit status (-?\d+)$", log.read_text(errors="replace").strip().splitlines()[-1])
    if not match:
        raise CrossingError(f"{log}: no exit status on its last line")
    return int(match.group(1))


def read_run(folder, bench, crossing):
    run_result = Run(bench, crossing, Path(folder), extracted=extracted_cells(folder))
    try:
        run_result.rows = parse_run(folder, bench, crossing)
        status = exit_status(folder)
        # signoff sim exits 1 when a row is missed and 2 on a configuration error
        if status not in (None, 0, 1):
            raise CrossingError(f"signoff sim exited with status {status}")
    except CrossingError as error:
        run_result.failure = f"{error} ({log_reason(folder)})"
        return run_result
    unmeasured = [row.key or row.text for row in run_result.rows if row.verdict == "not measured"]
    if unmeasured:
        run_result.failure = f"{len(unmeasured)} rows not measured ({log_reason(folder)})"
    return run_result


def collect(root=RUN_ROOT, crossings=None):
    """Every run folder under root named BENCH_CROSSING, read."""
    crossings = crossings or [corner["name"] for corner in crossing_corners()]
    runs = []
    for folder in sorted(Path(root).iterdir()) if Path(root).is_dir() else []:
        if not folder.is_dir():
            continue
        for bench in BENCHES:
            crossing = folder.name[len(bench) + 1:]
            if folder.name.startswith(bench + "_") and crossing in crossings:
                runs.append(read_run(folder, bench, crossing))
    return runs


# DOCUMENT
def cell(text):
    """One list-table cell, escaped where rst would read markup."""
    text = str(text).replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")
    return text or "--"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {cell(row[0])}")
        lines.extend(f"     - {cell(item)}" for item in row[1:])
    return lines + [""]


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"R {res}, C {cap}"


def section(title, mark):
    return [title, mark * len(title), ""]


def document(runs, corners):
    crossings = [corner["name"] for corner in corners]
    by_pair = {(run_result.bench, run_result.crossing): run_result for run_result in runs}
    generated = (f".. Generated by dacite_lo/crossings.py (make crossings) from `signoff sim CONFIG BENCH --corner "
                 f"CROSSING --out {RUN_ROOT}/BENCH_CROSSING`, with CONFIG signoff/crossings.toml or, for speed, "
                 f"signoff/prescaler_crossings.toml. Do not edit by hand.")
    lines = [generated, ""]
    lines += section("Corner crossings", "=")
    lines += [
        "The three sign-off corners pair slow transistors with a hot, low supply and high R and C, and",
        "fast transistors with a cold, high supply and low R and C. The specification's ranges",
        "(1.8 V +-5 %, -20 to 85 C) also allow the crossings below. Each block's shortest testbench is",
        "run once at each crossing, outside CI, with ``make crossings``. The crossings are the",
        "``[[corner]]`` entries of signoff/crossings.toml, which includes signoff/dacite_lo.toml, and of",
        "signoff/prescaler_crossings.toml for the drawn prescaler. Rows, limits and met or missed come",
        "from signoff's own tables in each run folder. A run that gave no table or left a row",
        "unmeasured is listed as failed, with the reason from its log.",
        "",
    ]
    lines += list_table(
        ["Crossing", "Process", "Supply (V)", "Temperature (C)", "R and C"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
          passives(corner)] for corner in corners],
        [16, 12, 12, 16, 20])

    lines += section("Testbenches", "-")
    lines += [
        "Each block is covered by the bench below that contains it. The divider and speed rows sweep",
        "the temperature to -20 and 85 C at every corner (their ``at`` key), so at those benches a",
        "crossing sets the process, supply and passives, and both temperatures are run. pfdcp runs",
        "its 8 mismatch samples, so static_phase_error is judged at every crossing.",
        "",
    ]
    lines += list_table(["Testbench", "Configuration", "Blocks"],
                        [[bench, setup["config"] + (" " + " ".join(setup["options"]) if setup["options"] else ""),
                          setup["blocks"]] for bench, setup in BENCHES.items()],
                        [14, 36, 50])

    lines += section("Summary", "-")
    summary = []
    for bench in BENCHES:
        summary.append([bench] + [by_pair[(bench, crossing)].verdict if (bench, crossing) in by_pair
                                  else "not run" for crossing in crossings])
    lines += list_table(["Testbench"] + crossings, summary, [20] + [20] * len(crossings))

    lines += section("Failures met at the crossings", "-")
    lines += [line for line in EARLIER_FAILURES.splitlines()] + [""]

    lines += section("Netlists", "-")
    drawn = {}
    for run_result in runs:
        for name in run_result.extracted:
            drawn.setdefault(name, set()).add(run_result.bench)
    if drawn:
        lines += ["Every block is simulated from its schematic, with junction areas and estimated wire loads,",
                  "except these, which are simulated from their extracted layout in the benches named. The",
                  "status column is signoff's own wording, and it reads \"on the schematic\" for a run that",
                  "mixes extracted and schematic blocks.", ""]
        lines += [f"- {name}: {', '.join(sorted(benches))}" for name, benches in sorted(drawn.items())] + [""]
    else:
        lines += ["Every block is simulated from its schematic, with junction areas and estimated wire loads.", ""]

    for corner in corners:
        crossing = corner["name"]
        lines += section(crossing, "-")
        present = [by_pair[(bench, crossing)] for bench in BENCHES if (bench, crossing) in by_pair]
        missing = [bench for bench in BENCHES if (bench, crossing) not in by_pair]
        table = []
        for run_result in present:
            for row in run_result.rows:
                figure = f"{row.figure} {row.unit}".strip() if row.figure else ""
                table.append([run_result.bench, row.key or row.text, row.limit, figure, row.where, row.status,
                              run_result.folder.as_posix()])
        if table:
            lines += list_table(["Testbench", "Row", "Limit", "Figure", "Where", "Status", "Run folder"],
                                table, [10, 18, 10, 12, 16, 16, 18])
        for run_result in present:
            if run_result.failure:
                lines += [f"{run_result.bench} failed at {crossing} ({run_result.folder.as_posix()}):",
                          f"{run_result.failure}.", ""]
        if missing:
            lines += [f"Not run at {crossing}: {', '.join(missing)}.", ""]

    texts = {}
    for run_result in runs:
        for row in run_result.rows:
            if row.key:
                texts.setdefault(row.key, row.text)
    if texts:
        lines += section("Rows", "-")
        lines += list_table(["Row", "What it judges"], sorted(texts.items()), [20, 80])
    return "\n".join(lines).rstrip() + "\n"


def write_document(root=RUN_ROOT, doc=DOC):
    corners = check_configs()
    runs = collect(root, [corner["name"] for corner in corners])
    Path(doc).write_text(document(runs, corners))
    return runs


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dacite_lo.crossings")
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--crossing", action="append")
    parser.add_argument("-j", type=int, default=4, help="signoff sim runs at once, one ngspice each")
    parser.add_argument("--doc-only", action="store_true", help="write the document from the run folders present")
    arguments = parser.parse_args(argv)

    try:
        known = [corner["name"] for corner in check_configs()]
    except CrossingError as error:
        parser.error(str(error))
    crossings = arguments.crossing or known
    unknown = sorted(set(crossings) - set(known))
    if unknown:
        parser.error(f"no crossing {', '.join(unknown)} in {CROSSING_CONFIG}")
    benches = arguments.bench or list(BENCHES)
    pairs = [(bench, crossing) for bench in benches for crossing in crossings]

    if not arguments.doc_only:
        RUN_ROOT.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=max(1, arguments.j)) as pool:
            list(pool.map(lambda pair: run(*pair), pairs))

    runs = write_document()
    print(f"wrote {DOC}")
    status = 0
    for run_result in runs:
        if (run_result.bench, run_result.crossing) in pairs and run_result.verdict != "met":
            print(f"{run_result.bench} at {run_result.crossing}: {run_result.verdict}"
                  + (f", {run_result.failure}" if run_result.failure else ""))
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
