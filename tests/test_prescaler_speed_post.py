import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import prescaler_speed_post as post
from dacite_lo.waves import MeasureError
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEPS = tomllib.loads((CASES / "prescaler_speed_sweeps.toml").read_text())
VDD = 1.8
EDGE = 40e-12
CLK_TO_PRE = 330e-12


# SYNTHETIC RUNS
def pulses(time, rises, widths):
    """Rail-to-rail pulses whose 50 % crossings are at rises and rises + widths."""
    knots, levels = [time[0] - 1.0], [0.0]
    for rise, width in zip(rises, widths):
        fall = rise + width
        knots += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots + [time[-1] + 1.0], levels + [0.0])


def asked(index):
    return 3 if index % 4 == 0 else 2


def run_columns(mhz, wrong=(), stop=None, flat_mc=False, cycles=post.RUN_CYCLES):
    """One run as the deck writes it: clk, pre_out and mc with the moduli known.

    Period k opens on a pre_out edge CLK_TO_PRE after a clock edge, lasts asked(k) clock cycles,
    or the other modulus for k in wrong. mc rises halfway through the period before a divide by 3
    and falls 0.4 ns after the edge that opens it, as the counter drives it.
    """
    period = 1e-6 / mhz
    time = np.linspace(0, cycles * period, cycles * 40 + 1)
    clk_rises = (np.arange(cycles) + 0.5) * period
    clk = pulses(time, clk_rises, [period / 2] * cycles)

    moduli, index, start = [], 0, 0
    while start < cycles:
        modulus = asked(index)
        if index in wrong:
            modulus = 5 - modulus
        moduli.append(modulus)
        start += modulus
        index += 1
    opening = np.concatenate([[0], np.cumsum(moduli)])[:-1]
    if stop is not None:
        opening = opening[:stop + 1]
    pre_rises = clk_rises[opening] + CLK_TO_PRE
    pre_out = pulses(time, pre_rises, [period] * len(pre_rises))

    mc_rises, mc_widths = [], []
    for index in range(1, len(pre_rises)):
        if asked(index) == 3:
            middle = 0.5 * (pre_rises[index - 1] + pre_rises[index])
            mc_rises.append(middle)
            mc_widths.append(pre_rises[index] + 0.4e-9 - middle)
    mc = np.zeros_like(time) if flat_mc else pulses(time, mc_rises, mc_widths)
    return {"time": time, "v(clk)": clk, "v(pre_out)": pre_out, "v(mc)": mc,
            "v(vdd_pre)": np.full_like(time, VDD)}, moduli


def write_run(folder, mhz, **options):
    columns, moduli = run_columns(mhz, **options)
    write_table(Path(folder) / post.file_name(mhz), columns)
    return moduli


def write_sweep(folder, case):
    for mhz in case["clocks"]:
        write_run(folder, mhz, wrong=case.get("wrong", {}).get(str(mhz), []),
                  stop=case.get("stop", {}).get(str(mhz)), flat_mc=mhz in case.get("flat_mc", []))


# PERIOD CHECK
def test_counts_and_moduli_of_a_right_run():
    columns, moduli = run_columns(460)
    period = 1e-6 / 460
    result = post.check_periods(columns["time"], columns["v(clk)"], columns["v(pre_out)"],
                                columns["v(mc)"], VDD, 10 * period)
    # periods 0 to 4 open before the 10 settling cycles end
    assert result["counts"].tolist() == moduli[5:5 + len(result["counts"])]
    assert result["expected"].tolist() == result["counts"].tolist()
    assert result["counts"].tolist()[:8] == [2, 2, 2, 3, 2, 2, 2, 3]
    assert result["wrong"] == 0
    assert result["threes"] == len(result["counts"]) // 4


@pytest.mark.parametrize("index", [12, 13])
def test_one_wrong_modulus_is_one_wrong_period(index):
    columns, _ = run_columns(460, wrong=[index])
    result = post.check_periods(columns["time"], columns["v(clk)"], columns["v(pre_out)"],
                                columns["v(mc)"], VDD, 10e-6 / 460)
    assert result["wrong"] == 1
    assert result["counts"][index - 5] == 5 - asked(index)
    assert result["expected"][index - 5] == asked(index)


def test_mc_at_the_closing_edge_does_not_set_the_modulus():
    # mc moved one divide by 3 later, so it is high at the edge that closes each long period
    columns, _ = run_columns(460)
    later = np.interp(columns["time"] - 3e-6 / 460, columns["time"], columns["v(mc)"])
    result = post.check_periods(columns["time"], columns["v(clk)"], columns["v(pre_out)"],
                                later, VDD, 10e-6 / 460)
    assert result["threes"] >= 8
    assert np.all(result["counts"][result["expected"] == 3] == 2)
    assert result["wrong"] >= 2 * result["threes"] - 1


def test_mc_near_mid_supply_is_a_wrong_period():
    columns, _ = run_columns(460)
    mc = np.where(columns["v(mc)"] > 0.5 * VDD, 0.55 * VDD, 0.0)
    result = post.check_periods(columns["time"], columns["v(clk)"], columns["v(pre_out)"],
                                mc, VDD, 10e-6 / 460)
    assert result["undecided"] == result["wrong"] == len(result["counts"]) // 4


def test_judge_a_right_run(tmp_path):
    write_run(tmp_path, 795)
    result = post.judge_clock(tmp_path / "speed_795.txt", 795)
    assert result["right"]
    assert result["periods"] >= post.PERIODS_MIN
    assert result["wrong"] == 0


def test_a_clock_that_stops_fails_its_clock_only(tmp_path):
    columns, _ = run_columns(552)
    columns["v(clk)"] = np.where(columns["time"] > 40e-6 / 552, 0.0, columns["v(clk)"])
    write_table(tmp_path / "speed_552.txt", columns)
    result = post.judge_clock(tmp_path / "speed_552.txt", 552)
    assert not result["right"]
    assert "clk rose" in result["reason"]


# SWEEPS
@pytest.mark.parametrize("name", sorted(SWEEPS))
def test_sweep_case(tmp_path, name, monkeypatch, capsys):
    case = SWEEPS[name]
    write_sweep(tmp_path, case)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f_max_ok_mhz"]) == case["f_max_ok_mhz"]
    assert float(lines["f_max_capped"]) == case["f_max_capped"]
    for mhz in case["clocks"]:
        assert f"ok_{mhz}" in lines


def test_sweep_marks_the_wrong_clock(tmp_path):
    write_sweep(tmp_path, SWEEPS["one_wrong_period_at_795"])
    results = post.sweep(tmp_path)
    assert [mhz for mhz in sorted(results) if not results[mhz]["right"]] == [795]
    assert results[795]["wrong"] == 1


def right(*clocks):
    return {mhz: {"right": True, "reason": ""} for mhz in clocks}


def failed(*clocks):
    return {mhz: {"right": False, "reason": "wrong period"} for mhz in clocks}


@pytest.mark.parametrize("results, best", [
    ({**right(460, 552), **failed(662), **right(795)}, 552),
    ({**right(795), **failed(662), **right(552, 460)}, 552),
    ({**failed(460), **right(383, 319)}, 383),
    ({**right(319, 383), **failed(460)}, 383),
    ({**failed(460, 383), **right(319)}, 319),
    ({**right(319), **failed(383, 460)}, 319),
    ({**right(460), **failed(552, 662)}, 460),
    ({**failed(662, 552), **right(460)}, 460),
])
def test_highest_right_clock_in_either_order(results, best):
    assert post.highest_right(results) == best


def test_no_right_clock_fails():
    with pytest.raises(MeasureError, match="no tested clock"):
        post.highest_right(failed(460, 383, 319, 266, 222))


# SWEEPS THAT CAN'T BE JUDGED
def test_sweep_that_stops_at_a_right_clock_fails(tmp_path):
    write_sweep(tmp_path, {"clocks": [460, 552]})
    with pytest.raises(MeasureError, match="stopped after 552"):
        post.sweep(tmp_path)


def test_file_after_a_gap_fails(tmp_path):
    write_sweep(tmp_path, {"clocks": [460, 662]})
    with pytest.raises(MeasureError, match="speed_552.txt is missing"):
        post.sweep(tmp_path)


def test_failure_at_460_with_nothing_under_it_fails(tmp_path):
    write_sweep(tmp_path, {"clocks": [460], "wrong": {"460": [20]}})
    with pytest.raises(MeasureError, match="no clock under it"):
        post.sweep(tmp_path)


def test_clocks_under_a_right_460_fail(tmp_path):
    write_sweep(tmp_path, {"clocks": [460, 552, 662, 795, 954, 1145, 1374, 1648, 1978, 2373, 2848, 383]})
    with pytest.raises(MeasureError, match="yet clocks under it"):
        post.sweep(tmp_path)


def test_no_edges_anywhere_fails(tmp_path, monkeypatch):
    for mhz in [460] + post.DOWNWARD:
        columns, _ = run_columns(mhz)
        for name in ("v(clk)", "v(pre_out)", "v(mc)"):
            columns[name] = np.zeros_like(columns["time"])
        write_table(tmp_path / post.file_name(mhz), columns)
    assert not any(result["right"] for result in post.sweep(tmp_path).values())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no tested clock was right"):
        post.main()


# MISSING OR GARBLED INPUT
def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="speed_460.txt"):
        post.main()


def test_garbled_run_fails(tmp_path):
    shutil.copy(CASES / "prescaler_speed_garbled.txt", tmp_path / "speed_460.txt")
    with pytest.raises(MeasureError, match="unreadable line"):
        post.judge_clock(tmp_path / "speed_460.txt", 460)


def test_short_run_fails(tmp_path):
    columns, _ = run_columns(460, cycles=60)
    write_table(tmp_path / "speed_460.txt", columns)
    with pytest.raises(MeasureError, match="60.0 clock cycles"):
        post.judge_clock(tmp_path / "speed_460.txt", 460)


def test_run_at_the_wrong_clock_fails(tmp_path):
    columns, _ = run_columns(460)
    columns["time"] = columns["time"] * 460 / 470
    write_table(tmp_path / "speed_460.txt", columns)
    with pytest.raises(MeasureError):
        post.judge_clock(tmp_path / "speed_460.txt", 460)


def test_missing_column_fails(tmp_path):
    columns, _ = run_columns(460)
    del columns["v(mc)"]
    write_table(tmp_path / "speed_460.txt", columns)
    with pytest.raises(MeasureError, match="no column v\\(mc\\)"):
        post.judge_clock(tmp_path / "speed_460.txt", 460)


# DECK AND POST AGREE
def test_deck_runs_the_planned_sweep():
    deck = (ROOT / "tb" / "prescaler_speed.sp").read_text()
    clocks = [int(value) for value in re.search(r"^foreach mhz (.*)$", deck, re.M).group(1).split()]
    assert clocks == post.UPWARD + post.DOWNWARD
    assert re.search(r"^set settle = (\d+)$", deck, re.M).group(1) == str(post.SETTLE_CYCLES)
    assert re.search(r"^set cycles = (\d+)$", deck, re.M).group(1) == str(post.RUN_CYCLES)
    assert "(periods ge 32)" in deck and post.PERIODS_MIN == 32
