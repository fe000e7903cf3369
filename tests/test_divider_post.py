import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import divider_post
from dacite_lo.waves import MeasureError
from tables import write_table

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
EDGE = 200e-12
TABLE = [12, 9, 10, 11, 12, 13, 14, 15, 16, 9, 16, 9, 16, 14, 16, 15, 16, 12]


# SYNTHETIC WAVES
def square(time, rises, width):
    """Rail-to-rail pulses whose 50 % crossings are at rises and rises + width."""
    knots, levels = [time[0]], [0.0]
    for rise in rises:
        knots += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots + [time[-1]], levels + [0.0])


def divider_side(freq, programmed, actual, delay):
    """Clock, div_out and p/s levels; period k counts actual[k] and shows programmed[k]."""
    period = 1 / freq
    cycles = sum(actual) + 6
    time = np.arange(0, (cycles + 2) * period, period / 50)
    clk_rises = (np.arange(cycles + 1) + 0.5) * period
    clk = square(time, clk_rises, period / 2)
    index = 2 + np.concatenate([[0], np.cumsum(actual)])
    div_rises = clk_rises[index] + delay
    div = square(time, div_rises, 2 * period)

    # p and s move 1.5 ns after each div_out edge, to the ratio of the period it opens
    steps = np.concatenate([[0.0], div_rises + 1.5e-9])
    shown = list(programmed) + [programmed[-1]] * 2
    ratio = np.array(shown)[np.searchsorted(steps, time, side="right") - 1]
    p_bits = [VDD * ((ratio >> 1) >> bit & 1) for bit in range(4)]
    return time, clk, div, p_bits, VDD * (ratio & 1)


def bench_table(path, delay=0.5e-9, break_at=None, break_side="b", table=TABLE):
    time = np.arange(0, 600e-9, 1 / 460e6 / 50)
    columns = {"time": time}
    for side, freq in (("a", 434e6), ("b", 460e6)):
        actual = list(table)
        if break_at is not None and side == break_side:
            actual[break_at] += 1
        t, clk, div, p_bits, s = divider_side(freq, table, actual, delay)
        columns[f"v(clk{side})"] = np.interp(time, t, clk)
        columns[f"v(div{side})"] = np.interp(time, t, div)
        columns[f"v(s{side})"] = np.interp(time, t, s)
        for bit in range(4):
            columns[f"v(p{side}{bit})"] = np.interp(time, t, p_bits[bit])
    columns["v(vdd_pre)"] = np.full_like(time, VDD)
    columns["v(vdd_cnt)"] = np.full_like(time, VDD)
    columns["i(vpre)"] = np.full_like(time, -25e-6)
    columns["i(vcnt)"] = np.full_like(time, -10e-6)
    write_table(path, columns)


# PERIOD COUNT
def test_counts_match_a_right_divider():
    time, clk, div, p_bits, s = divider_side(460e6, TABLE, TABLE, 0.5e-9)
    result = divider_post.check_periods(time, clk, div, p_bits, s, VDD / 2)
    assert result["errors"] == 0
    assert result["expected"].tolist() == TABLE[1:]
    assert result["counts"].tolist() == TABLE[1:]


def test_one_long_period_is_one_error():
    actual = list(TABLE)
    actual[5] += 1
    time, clk, div, p_bits, s = divider_side(460e6, TABLE, actual, 0.5e-9)
    result = divider_post.check_periods(time, clk, div, p_bits, s, VDD / 2)
    assert result["errors"] == 1
    assert result["counts"][4] == TABLE[5] + 1


def test_swapped_p_bits_are_errors():
    time, clk, div, p_bits, s = divider_side(460e6, TABLE, TABLE, 0.5e-9)
    result = divider_post.check_periods(time, clk, div, p_bits[::-1], s, VDD / 2)
    assert result["errors"] > 0


def test_delay_from_the_rising_clock_edge():
    time, clk, div, p_bits, s = divider_side(434e6, TABLE, TABLE, 0.7e-9)
    delays = divider_post.check_periods(time, clk, div, p_bits, s, VDD / 2)["delays"]
    assert np.allclose(delays, 0.7e-9, atol=2e-12)


def test_dead_divider_fails():
    time, clk, div, p_bits, s = divider_side(460e6, TABLE, TABLE, 0.5e-9)
    with pytest.raises(MeasureError):
        divider_post.check_periods(time, clk, np.zeros_like(div), p_bits, s, VDD / 2)


# WORST AND POWER
@pytest.mark.parametrize("results, best", [
    ([(434.0, 0), (460.0, 3)], 434.0),
    ([(460.0, 3), (434.0, 0)], 434.0),
    ([(434.0, 0), (460.0, 0)], 460.0),
    ([(460.0, 0), (434.0, 0)], 460.0),
])
def test_highest_passing_frequency(results, best):
    assert divider_post.highest_passing(results) == best


def test_no_passing_frequency_fails():
    with pytest.raises(MeasureError):
        divider_post.highest_passing([(434.0, 1), (460.0, 2)])


def test_power_is_positive_when_supplying():
    time = np.linspace(0, 10e-9, 101)
    amps = np.where(time < 5e-9, -10e-6, -30e-6)
    power = divider_post.average_power(time, np.full_like(time, VDD), amps, 0, 10e-9)
    assert power == pytest.approx(VDD * 20e-6, rel=0.02)


# WHOLE BENCH TABLE
def test_analyse_known_bench(tmp_path):
    bench_table(tmp_path / "divider.txt", delay=0.55e-9)
    figures = divider_post.analyse(tmp_path / "divider.txt")
    assert figures["count_errors"] == 0
    assert figures["periods_checked"] >= 2 * (len(TABLE) - 3)
    assert figures["clk_to_div_ns"] == pytest.approx(0.55, abs=0.005)
    assert figures["p_prescaler_mw"] == pytest.approx(0.045, rel=1e-3)
    assert figures["p_pcounter_mw"] == pytest.approx(0.018, rel=1e-3)
    assert divider_post.highest_passing(figures["f_max_ok_mhz"]) == pytest.approx(460, abs=0.5)


@pytest.mark.parametrize("side, best", [("a", 460), ("b", 434)])
def test_analyse_counts_a_broken_period(tmp_path, side, best):
    bench_table(tmp_path / "divider.txt", break_at=6, break_side=side)
    figures = divider_post.analyse(tmp_path / "divider.txt")
    assert figures["count_errors"] == 1
    assert divider_post.highest_passing(figures["f_max_ok_mhz"]) == pytest.approx(best, abs=0.5)


def test_analyse_times_the_clock_after_start_up(tmp_path):
    path = tmp_path / "divider.txt"
    bench_table(path)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    # a first rise 0.8 ns early stretches the first period, as divbuf does while it biases itself
    early = rows[:, 0] < 2.5e-9
    rows[early, names.index("v(clkb)")] = np.where((rows[early, 0] > 0.3e-9) & (rows[early, 0] < 1.2e-9),
                                                   VDD, 0.0)
    write_table(path, {name: rows[:, index] for index, name in enumerate(names)})
    figures = divider_post.analyse(path)
    assert divider_post.highest_passing(figures["f_max_ok_mhz"]) == pytest.approx(460, abs=0.05)


def test_analyse_needs_every_ratio(tmp_path):
    bench_table(tmp_path / "divider.txt", table=[12] + [13, 14] * 10)
    with pytest.raises(MeasureError, match="never reached"):
        divider_post.analyse(tmp_path / "divider.txt")


def test_garbled_bench_table_fails(tmp_path):
    path = tmp_path / "divider.txt"
    bench_table(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200] + ["1e-9 nan-ish"] + lines[201:]))
    with pytest.raises(MeasureError):
        divider_post.analyse(path)


def test_missing_bench_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        divider_post.main()


# DRIVE FLOOR
def test_both_divider_benches_drive_at_the_amplitude_row():
    root = ROOT
    floor = (root / "tb" / "drive_floor.sp").read_text()
    volts = float(re.search(r"^\.param vtank=([0-9.]+)$", floor, re.M).group(1))
    config = tomllib.loads((root / "signoff" / "dacite_lo.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "oscillator_amplitude"]
    assert len(rows) == 1 and rows[0]["figure"] == "vco.amplitude_min_mv"
    assert rows[0]["min"] == pytest.approx(1e3 * volts)
    assert "corners" not in rows[0]
    for bench in ("divider.sp", "prescaler_speed.sp"):
        deck = (root / "tb" / bench).read_text()
        assert ".include tb/drive_floor.sp" in deck
        assert re.search(r"vtank\s*=\s*[0-9]", deck) is None


# DECK TABLE
def deck_table(deck):
    bits = {name: re.search(rf'^\.model table_{name} d_lut\(table_values="([01]{{16}})"', deck,
                            re.M).group(1) for name in ("p0", "p1", "p2", "p3", "s")}
    return [2 * sum(int(bits[f"p{bit}"][index]) << bit for bit in range(4)) + int(bits["s"][index])
            for index in range(16)]


def test_deck_table_counts_every_ratio_and_extreme_step_within_the_run():
    deck = (ROOT / "tb" / "divider.sp").read_text()
    counted = deck_table(deck)[:9]
    assert set(counted) == set(divider_post.RATIOS)
    steps = set(zip(counted[:-1], counted[1:]))
    assert (16, 9) in steps and (9, 16) in steps
    # A start-up period of up to 16 cycles and the registers' first N = 12 come before the table.
    stop = float(re.search(r"^tran \S+ (\d+)n ", deck, re.M).group(1)) * 1e-9
    assert (16 + 12 + sum(counted)) / 434e6 + 5e-9 < stop


def test_deck_table_decoding():
    bits = {"p0": "0110011000001010", "p1": "0001111000001010", "p2": "1111111010101010",
            "p3": "0000000101010101", "s": "1010101010100010"}
    deck = "".join(f'.model table_{name} d_lut(table_values="{value}" rise_delay=1p)\n'
                   for name, value in bits.items())
    assert deck_table(deck) == [9, 10, 11, 12, 13, 14, 15, 16, 9, 16, 9, 16, 14, 16, 15, 16]
