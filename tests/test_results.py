from pathlib import Path

import pytest

from dacite_lo import results
from dacite_lo.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results"
HEADER = "row,where,value,unit,netlist\n"


def case_table():
    rows = results.spec_rows(CASE / "signoff" / "design.toml")
    return {line[0]: line for line in results.table_rows(rows, results.read_values(CASE / "values.csv"))}


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


# KNOWN TABLE
def test_include_rows_come_first():
    names = [row["name"] for row in results.spec_rows(CASE / "signoff" / "design.toml")]
    assert names == ["tuning_low", "bandwidth_low", "divider_speed"]


def test_max_row_corners_and_status():
    assert case_table()["tuning_low"] == ("tuning_low", "≤ 400 MHz", "390.5", "396", "401.2", "schematic", "missed")


@pytest.mark.parametrize("figure, expected", [("loop.ip_power_mw", "schematic, routed logic"),
                                              ("loop.power_mw", "schematic"), ("flow.setup_slack_ns", "routed logic")])
def test_source_names_the_routed_logic_of_the_whole_ip(figure, expected):
    entries = [("tt", 1.0, "schematic"), ("slow", 1.0, "schematic")]
    assert results.source({"figure": figure}, entries) == expected


def test_min_row_with_a_corner_not_run():
    line = case_table()["bandwidth_low"]
    assert line[2:5] == ("180", "150", "—")
    assert line[5:] == ("model", "met")


def test_min_row_takes_the_smaller_of_two_temperatures():
    line = case_table()["divider_speed (stretch)"]
    assert line[2] == "455"
    assert line[4] == "500"
    assert line[5:] == ("extracted", "missed")


# WORST IN BOTH ORDERS
@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_under_max_is_the_largest(order):
    entries = [("tt", value, "schematic") for value in order]
    assert results.worst({"max": 5}, entries)[1] == 2.0


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_under_min_is_the_smallest(order):
    entries = [("tt", value, "schematic") for value in order]
    assert results.worst({"min": 0}, entries)[1] == 1.0


def test_row_without_values_says_so():
    rows = [{"name": "phase_noise", "figure": "model.pn_1mhz_dbc_hz", "max": -108}]
    assert results.table_rows(rows, {})[0][2:] == ("—", "—", "—", "—", "no value")


def test_list_table_names_the_run():
    text = results.list_table([("a", "≤ 1", "0.5", "—", "—", "model", "met")], "run of abc")
    assert text.startswith(".. list-table:: run of abc\n")
    assert "   * - a\n     - ≤ 1\n" in text


# BAD INPUT
def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        results.read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\n")
    with pytest.raises(MeasureError):
        results.read_values(path)


@pytest.mark.parametrize("line", ["tuning_low,tt,abc,MHz,schematic\n", "tuning_low,tt,1,MHz\n",
                                  "tuning_low,corner9,1,MHz,schematic\n", "tuning_low,tt,nan,MHz,schematic\n"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        results.read_values(values_file(tmp_path, line))


def test_row_without_bound_fails(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "a.toml").write_text('[[spec]]\nname = "x"\nfigure = "vco.x"\n')
    with pytest.raises(MeasureError):
        results.spec_rows(folder / "a.toml")


def test_missing_config_fails(tmp_path):
    with pytest.raises(MeasureError):
        results.spec_rows(tmp_path / "signoff" / "none.toml")


def test_main_fails_without_a_run(tmp_path, capsys):
    assert results.main(["--config", str(CASE / "signoff" / "design.toml"), "--run", str(tmp_path),
                         "--caption", "x"]) == 1
    assert "results:" in capsys.readouterr().err


# SUMMARY OVER CORNERS
def case_summary():
    rows = results.spec_rows(CASE / "signoff" / "design.toml")
    return {line[0]: line for line in results.summary_rows(rows, results.read_values(CASE / "values.csv"))}


def test_summary_takes_the_worst_corner_under_a_max():
    assert case_summary()["tuning_low"] == ("tuning_low", "≤ 400 MHz", "401.2", "fast", "schematic", "missed")


def test_summary_takes_the_worst_corner_under_a_min():
    line = case_summary()["bandwidth_low"]
    assert line[2:4] == ("150", "slow")
    assert line[5] == "met"


@pytest.mark.parametrize("order", [("tt", "slow"), ("slow", "tt")])
def test_summary_worst_in_both_orders(order, tmp_path):
    numbers = {"tt": "410", "slow": "395"}
    text = "".join(f"tuning_low,{corner},{numbers[corner]},MHz,schematic\n" for corner in order)
    values = results.read_values(values_file(tmp_path, text))
    summary = results.summary_rows([{"name": "tuning_low", "figure": "vco.f_low_mhz", "max": 400}], values)
    assert summary[0][2:4] == ("410", "tt")


def test_summary_row_without_values_says_so(tmp_path):
    values = results.read_values(values_file(tmp_path, ""))
    summary = results.summary_rows([{"name": "fsk_error", "figure": "model.fsk_error_pct", "max": 5}], values)
    assert summary[0][2] == "—" and summary[0][5] == "no value"


def test_summary_markdown_has_every_row():
    text = results.markdown_table(results.summary_rows(
        results.spec_rows(CASE / "signoff" / "design.toml"), results.read_values(CASE / "values.csv")), "a run")
    assert text.count("\n| ") == 3 + 1
    assert "| tuning_low | ≤ 400 MHz | 401.2 | fast | schematic | missed |" in text
