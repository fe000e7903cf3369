import numpy as np
import pytest

from dacite_lo import divider_fit
from dacite_lo.waves import MeasureError
from tables import write_table

VDD = 1.8
EDGE = 200e-12
FREQ = 403e6
PERIOD = 1 / FREQ
PRESCALER = [3, 2, 2, 2, 2, 2]           # clk cycles of each pre_out cycle at P = 6, S = 1


def square(time, rises, width):
    knots, levels = [time[0]], [0.0]
    for rise in rises:
        knots += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots + [time[-1]], levels + [0.0])


def fit_table(path, buffer_delay=0.2e-9, pre_delay=0.3e-9, count_delay=0.5e-9, jitter=0.0,
              prescaler=PRESCALER, columns=None):
    """Tank sine, clk from divbuf on outp's falling crossing, pre_out and div_out behind it.

    Oscillator crossing k (rising, at k periods) clocks clk edge k, clk edge k clocks a pre_out
    edge when a prescaler cycle ends there, and the pre_out edge that opens each period clocks
    div_out. The delay from the crossing to div_out is PERIOD / 2 and the three delays.
    """
    periods = 6
    cycles = sum(prescaler) * periods + 8
    time = np.arange(0, cycles * PERIOD, PERIOD / 100)
    outp = 0.49 + 0.25 * np.sin(2 * np.pi * FREQ * time)
    clk_rises = (np.arange(cycles) + 0.5) * PERIOD + buffer_delay
    clk = square(time, clk_rises, PERIOD / 2)
    starts = 2 + np.concatenate([[0], np.cumsum(prescaler * periods)])
    starts = starts[starts < cycles - 4]
    pre_rises = clk_rises[starts] + pre_delay
    pre = square(time, pre_rises, PERIOD)
    opening = pre_rises[::len(prescaler)]
    div_rises = opening + count_delay + jitter * (np.arange(len(opening)) % 2)
    div = square(time, div_rises, 3 * PERIOD)
    table = {"time": time, "v(outp)": outp, "v(outn)": 0.98 - outp, "v(clk)": clk,
             "v(xdiv.pre_out)": pre, "v(div)": div, "v(vdd_div)": np.full_like(time, VDD),
             "i(vdiv)": np.full_like(time, -30e-6)}
    if columns:
        table = {columns.get(name, name): value for name, value in table.items()}
    write_table(path, table)
    return PERIOD / 2 + buffer_delay + pre_delay + count_delay


def test_delay_from_the_clocking_crossing(tmp_path):
    expected = fit_table(tmp_path / "fit.txt")
    result = divider_fit.analyse(tmp_path / "fit.txt")
    assert expected == pytest.approx(2.24e-9, abs=0.01e-9)
    assert result["osc_to_div_s"] == pytest.approx(expected, abs=3e-12)
    assert result["power_w"] == pytest.approx(54e-6, rel=1e-3)
    assert result["freq_hz"] == pytest.approx(FREQ, abs=1e5)


@pytest.mark.parametrize("count_delay", [0.9e-9, 1.4e-9, 3.0e-9])
def test_delay_longer_than_one_period_does_not_wrap(tmp_path, count_delay):
    expected = fit_table(tmp_path / "fit.txt", count_delay=count_delay)
    assert expected > PERIOD
    result = divider_fit.analyse(tmp_path / "fit.txt")
    assert result["osc_to_div_s"] == pytest.approx(expected, abs=3e-12)


@pytest.mark.parametrize("buffer_delay, pre_delay", [(0.1e-9, 0.6e-9), (0.6e-9, 0.1e-9)])
def test_delay_adds_the_stages_in_either_order(tmp_path, buffer_delay, pre_delay):
    expected = fit_table(tmp_path / "fit.txt", buffer_delay=buffer_delay, pre_delay=pre_delay)
    result = divider_fit.analyse(tmp_path / "fit.txt")
    assert result["osc_to_div_s"] == pytest.approx(expected, abs=3e-12)


def test_wrong_ratio_fails(tmp_path):
    fit_table(tmp_path / "fit.txt", prescaler=[2, 2, 2, 2, 2, 2])
    with pytest.raises(MeasureError, match="not 13"):
        divider_fit.analyse(tmp_path / "fit.txt")


def test_wrong_prescaler_cycle_count_fails(tmp_path):
    fit_table(tmp_path / "fit.txt", prescaler=[3, 2, 2, 2, 4])
    with pytest.raises(MeasureError, match="pre_out cycles, not 6"):
        divider_fit.analyse(tmp_path / "fit.txt")


def test_spread_delay_fails(tmp_path):
    fit_table(tmp_path / "fit.txt", jitter=0.3e-9)
    with pytest.raises(MeasureError, match="spreads"):
        divider_fit.analyse(tmp_path / "fit.txt")


@pytest.mark.parametrize("column", ["v(div)", "v(xdiv.pre_out)"])
def test_missing_column_fails(tmp_path, column):
    fit_table(tmp_path / "fit.txt", columns={column: column + "x"})
    with pytest.raises(MeasureError):
        divider_fit.analyse(tmp_path / "fit.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "fit.txt"
    fit_table(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:300] + ["1e-9 nan-ish"] + lines[301:]))
    with pytest.raises(MeasureError):
        divider_fit.analyse(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        divider_fit.analyse(tmp_path / "fit.txt")


def test_deck_drives_through_divbuf_and_writes_pre_out(tmp_path):
    deck = divider_fit.write_deck("h.sp", "n.sp", 403.65e6, 0.5, 0.49, tmp_path).read_text()
    assert "divider_fixture.sp" in deck
    assert "divider_drive freq=4.036500e+08 vtank=0.5 vcm=0.49" in deck
    assert "set num_threads=1" in deck
    assert "v(xdiv.pre_out)" in deck.split("wrdata")[1]
    fixture = (divider_fit.ROOT / "tb" / "divider_fixture.sp").read_text()
    assert "xdivbuf outp outn clk" in fixture


@pytest.mark.slow
def test_fit_runs_the_divider_at_typical(tmp_path):
    root = divider_fit.ROOT
    header = tmp_path / "header.sp"
    header.write_text(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".param vdd=1.8\n.temp 27\n")
    netlist = tmp_path / "leaves.sp"
    netlist.write_text("".join((root / "spice" / f"{name}.sp").read_text()
                               for name in ("divbuf", "prescaler", "pcounter")))
    result = divider_fit.measure(header, netlist, 403e6, 0.5, 0.49, tmp_path / "run")
    assert 1.0e-9 < result["osc_to_div_s"] < 4e-9
    assert 10e-6 < result["power_w"] < 250e-6
