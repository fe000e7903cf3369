import shutil
from pathlib import Path

from dacite_lo import crossings

CASES = Path(__file__).parent / "cases"
CORNERS = [{"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -20, "res": "high", "cap": "high"},
           {"name": "ss_low_rc", "process": "ss", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
           {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"}]


def run_folder(root, bench, crossing, case, log=None):
    """A run folder as signoff sim leaves it, from the case files crossings_CASE_*."""
    folder = root / f"{bench}_{crossing}"
    (folder / "spec").mkdir(parents=True)
    for name in ["table.md", "values.csv"]:
        source = CASES / f"crossings_{case}_{name}"
        if source.is_file():
            shutil.copy(source, folder / "spec" / name)
    if log:
        shutil.copy(CASES / log, folder / crossings.LOG_NAME)
    return folder


# PARSING
def test_known_table_gives_rows_and_statuses(tmp_path):
    folder = run_folder(tmp_path, "divider", "ss_cold", "divider")
    result = crossings.read_run(folder, "divider", "ss_cold")
    assert result.failure == ""
    assert [row.key for row in result.rows] == ["divider_count", "divider_speed"]
    count, speed = result.rows
    assert (count.limit, count.figure, count.unit, count.where) == ("at most 0", "0", "", "ss_cold")
    assert (speed.limit, speed.figure, speed.unit, speed.where) == ("at least 460", "470", "MHz", "ss_cold temp=85")
    assert [row.verdict for row in result.rows] == ["met", "met"]
    assert result.verdict == "met"


def test_missed_row_is_missed(tmp_path):
    folder = run_folder(tmp_path, "vco", "ss_low_rc", "vco")
    result = crossings.read_run(folder, "vco", "ss_low_rc")
    assert result.failure == ""
    assert [(row.key, row.verdict) for row in result.rows] == [
        ("tuning_low", "missed"), ("tuning_high", "met"), ("band_overlap", "met")]
    assert result.rows[0].figure == "402.31"
    assert result.verdict == "missed"
    text = crossings.document([result], CORNERS)
    assert "missed on the schematic" in text
    assert "   * - vco\n     - not run\n     - missed\n     - not run\n" in text


def test_run_at_another_corner_fails(tmp_path):
    folder = run_folder(tmp_path, "vco", "ss_cold", "vco")
    result = crossings.read_run(folder, "vco", "ss_cold")
    assert result.verdict == "failed"
    assert "not at ss_cold" in result.failure


# FAILURES
def test_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path, "lpf_timing", "ss_cold", "none")
    result = crossings.read_run(folder, "lpf_timing", "ss_cold")
    assert result.verdict == "failed"
    assert "table.md: no such file" in result.failure
    assert "no log of the run" in result.failure


def test_garbled_table_fails(tmp_path):
    folder = run_folder(tmp_path, "vco", "ss_low_rc", "garbled")
    shutil.copy(CASES / "crossings_vco_values.csv", folder / "spec" / "values.csv")
    result = crossings.read_run(folder, "vco", "ss_low_rc")
    assert result.verdict == "failed"
    assert "line 3" in result.failure


def test_unknown_status_fails(tmp_path):
    folder = run_folder(tmp_path, "vco", "ss_low_rc", "vco")
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("missed on the schematic", "passed"))
    result = crossings.read_run(folder, "vco", "ss_low_rc")
    assert result.verdict == "failed"
    assert "unknown status" in result.failure


def test_unmeasured_rows_fail_with_reason_from_log(tmp_path):
    folder = run_folder(tmp_path, "pfdcp", "ff_hot_low", "crash", log="crossings_crash.log")
    result = crossings.read_run(folder, "pfdcp", "ff_hot_low")
    assert result.verdict == "failed"
    assert result.failure.startswith("2 rows not measured")
    assert "timestep too small" in result.failure
    text = crossings.document([result], CORNERS)
    assert "pfdcp failed at ff_hot_low" in text
    assert "timestep too small" in text


def test_killed_run_fails_despite_its_table(tmp_path):
    folder = run_folder(tmp_path, "divider", "ss_cold", "divider")
    (folder / crossings.LOG_NAME).write_text("$ signoff sim\nKilled\nexit status -9\n")
    result = crossings.read_run(folder, "divider", "ss_cold")
    assert result.verdict == "failed"
    assert "status -9" in result.failure and "Killed" in result.failure


def test_log_without_exit_status_fails(tmp_path):
    folder = run_folder(tmp_path, "divider", "ss_cold", "divider")
    (folder / crossings.LOG_NAME).write_text("$ signoff sim\nrow divider_count, met\n")
    assert crossings.read_run(folder, "divider", "ss_cold").verdict == "failed"


# COLLECTING AND WRITING
def test_collect_names_bench_and_crossing(tmp_path):
    run_folder(tmp_path, "lpf_timing", "ss_cold", "none")
    run_folder(tmp_path, "divider", "ss_cold", "divider")
    (tmp_path / "scratch").mkdir()
    found = {(result.bench, result.crossing): result.verdict
             for result in crossings.collect(tmp_path, ["ss_cold", "ss_low_rc"])}
    assert found == {("lpf_timing", "ss_cold"): "failed", ("divider", "ss_cold"): "met"}


def test_extracted_netlists_are_named(tmp_path):
    folder = run_folder(tmp_path, "divider", "ss_cold", "divider")
    (folder / "netlists").mkdir()
    for name in ["prescaler.spice", "divbuf.schematic.spice", "pcounter.schematic.spice"]:
        (folder / "netlists" / name).write_text("* netlist\n")
    result = crossings.read_run(folder, "divider", "ss_cold")
    assert result.extracted == ["prescaler"]
    assert "- prescaler: divider\n" in crossings.document([result], CORNERS)


def test_document_lists_pairs_not_run(tmp_path):
    folder = run_folder(tmp_path, "divider", "ss_cold", "divider")
    text = crossings.document([crossings.read_run(folder, "divider", "ss_cold")], CORNERS)
    assert text.startswith(".. Generated by dacite_lo/crossings.py")
    assert "Not run at ss_low_rc: vco, pfdcp, lpf_timing, divider, speed." in text
    assert "Not run at ss_cold: vco, pfdcp, lpf_timing, speed." in text


def test_configurations_share_their_crossings():
    names = [corner["name"] for corner in crossings.check_configs()]
    assert names == ["ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc"]


def test_commands():
    assert crossings.command("pfdcp", "ss_cold") == [
        "signoff", "sim", "signoff/crossings.toml", "pfdcp", "--corner", "ss_cold", "-j", "1",
        "--out", "build/crossings/pfdcp_ss_cold"]
    assert crossings.command("speed", "ff_high_rc")[2] == "signoff/prescaler_crossings.toml"
