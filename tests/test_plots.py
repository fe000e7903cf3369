import shutil
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import plots
from dacite_lo.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "model_plan.params"
STATES = """time state band code locked
1.0e-06 RESET 8 0 0
1.1e-06 BIAS 8 0 0
9.0e-06 SEARCH 8 0 0
1.8e-05 SEARCH 4 0 0
2.6e-05 TRIM 5 0 0
6.0e-05 CLOSE 5 15 0
6.1e-05 ACQUIRE 5 15 0
8.0e-05 LOCKED 5 15 1
"""


def cold_start(folder, corner, phase, settled_us, states=STATES):
    """A cold start's log, trace and state log in a model bench's run folder layout."""
    coldstart = folder / corner / "coldstart"
    coldstart.mkdir(parents=True, exist_ok=True)
    shutil.copy(PLAN, folder / corner / "model.params")
    (coldstart / f"cold_{phase}.log").write_text(
        f"lo_loop_model +phase_ns={phase}\ncold_start_us = {settled_us}\nband = 5\ncode = 15\nlocked = 1\n")
    times = 1.0e-6 + np.arange(4000) / 32e6
    error = np.where(times < 70e-6, 12e-9, 1e-9 * np.sin(np.arange(4000)))
    rows = [f"{t:.6e} {t:.6e} {t + e:.6e} 0.85 403350000" for t, e in zip(times, error)]
    (coldstart / f"cold_{phase}.txt").write_text("time ref_edge div_edge vctrl freq\n" + "\n".join(rows) + "\n")
    (coldstart / f"cold_{phase}_states.txt").write_text(states)


# STATE LOG
def test_states_known(tmp_path):
    path = tmp_path / "states.txt"
    path.write_text(STATES)
    rows = plots.read_states(path)
    assert len(rows) == 8
    assert rows[0] == {"time": 1.0e-6, "state": "RESET", "band": 8, "code": 0, "locked": 0}
    assert rows[-1]["state"] == "LOCKED" and rows[-1]["code"] == 15 and rows[-1]["locked"] == 1


@pytest.mark.parametrize("text", [
    "",
    "time band state code locked\n1e-6 8 RESET 0 0\n",
    "time state band code locked\n",
    "time state band code locked\n1e-6 RESET 8 0\n",
    "time state band code locked\n1e-6 RESET 8 x 0\n",
    "time state band code locked\n1e-6 reset 8 0 0\n",
    "time state band code locked\n2e-6 RESET 8 0 0\n1e-6 BIAS 8 0 0\n",
])
def test_garbled_states_fail(tmp_path, text):
    path = tmp_path / "states.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_states(path)


def test_missing_states_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_states(tmp_path / "none.txt")


def test_state_marks_merge_close_changes():
    rows = [{"time": time, "state": state} for time, state in
            [(1.0e-6, "RESET"), (1.1e-6, "BIAS"), (9e-6, "SEARCH"), (18e-6, "SEARCH"), (60e-6, "CLOSE"),
             (61e-6, "ACQUIRE"), (80e-6, "LOCKED")]]
    marks = plots.state_changes(rows)
    assert marks == [(1.0e-6, "RESET, BIAS"), (9e-6, "SEARCH"), (60e-6, "CLOSE, ACQUIRE"), (80e-6, "LOCKED")]


def test_state_at_each_time():
    rows = [{"time": 1e-6, "state": "BIAS"}, {"time": 5e-6, "state": "SEARCH"}, {"time": 9e-6, "state": "LOCKED"}]
    states = plots.state_at(rows, np.array([0.5e-6, 1e-6, 4.9e-6, 5e-6, 20e-6]))
    assert list(states) == ["BIAS", "BIAS", "BIAS", "SEARCH", "LOCKED"]


# LONGEST COLD START
@pytest.mark.parametrize("slow_us, fast_us, corner", [(146.1, 135.2, "slow"), (135.2, 146.1, "fast")])
def test_longest_cold_start_in_both_orders(tmp_path, slow_us, fast_us, corner):
    cold_start(tmp_path, "slow", "3.90625", slow_us)
    cold_start(tmp_path, "fast", "19.5312", fast_us)
    runs = plots.cold_starts(tmp_path)
    assert len(runs) == 2
    worst = plots.model.worst_cold_start(runs)
    assert worst["corner"] == corner
    assert worst["cold_start_us"] == pytest.approx(146.1)
    assert worst["states"].name == f"cold_{worst['phase_ns']:g}_states.txt"


def test_tie_goes_to_the_earliest_phase(tmp_path):
    cold_start(tmp_path, "slow", "11.7188", 146.125)
    cold_start(tmp_path, "slow", "3.90625", 146.125)
    assert plots.model.worst_cold_start(plots.cold_starts(tmp_path))["phase_ns"] == pytest.approx(3.90625)


def test_cold_start_log_without_figure_fails(tmp_path):
    cold_start(tmp_path, "tt", "0", 120.0)
    (tmp_path / "tt" / "coldstart" / "cold_0.log").write_text("lo_loop_model\nband = 5\n")
    with pytest.raises(MeasureError):
        plots.cold_starts(tmp_path)


def test_no_cold_start_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.cold_starts(tmp_path)


# DRAWING
def test_cold_start_drawn(tmp_path):
    cold_start(tmp_path / "model", "tt", "0", 75.0)
    plots.coldstart(tmp_path / "model", tmp_path / "coldstart.png", "test run")
    assert (tmp_path / "coldstart.png").stat().st_size > 10000


def test_cold_start_without_state_log_fails(tmp_path):
    cold_start(tmp_path, "tt", "0", 75.0)
    (tmp_path / "tt" / "coldstart" / "cold_0_states.txt").unlink()
    with pytest.raises(MeasureError):
        plots.coldstart(tmp_path, tmp_path / "coldstart.png")


def test_cold_start_that_loses_lock_fails(tmp_path):
    cold_start(tmp_path, "tt", "0", 75.0)
    trace = tmp_path / "tt" / "coldstart" / "cold_0.txt"
    lines = trace.read_text().splitlines()
    time, ref, div, vctrl, freq = lines[-100].split()
    lines[-100] = f"{time} {ref} {float(ref) + 20e-9:.6e} {vctrl} {freq}"
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        plots.coldstart(tmp_path, tmp_path / "coldstart.png")


def test_missing_run_folder_fails(tmp_path):
    assert plots.main(["--run", str(tmp_path / "none"), "--label", "test", "--out", str(tmp_path)]) == 1
    with pytest.raises(MeasureError):
        plots.datasheet(tmp_path / "none", tmp_path, "test")


def test_run_with_a_missing_bench_fails(tmp_path):
    (tmp_path / "spec" / "vco" / "tt").mkdir(parents=True)
    assert plots.main(["--run", str(tmp_path), "--label", "test", "--out", str(tmp_path / "img")]) == 1


# TRANSMIT
def transmit_table(folder, channel, spread):
    times = np.arange(-20.0, 300.0, 0.625)
    ideal = 50 * np.sin(2 * np.pi * times / 40)
    rows = [f"{t:.4f} 1638 1700 {i:.4f} {i + spread * np.cos(t):.4f} {1.1 * i:.4f}" for t, i in zip(times, ideal)]
    (folder / f"tx_{channel}.txt").write_text(" ".join(plots.TX_HEADER) + "\n" + "\n".join(rows) + "\n")


def test_transmit_plot_draws_the_farthest_channel(tmp_path):
    for channel, spread in ((2, 0.1), (5, 0.4)):
        transmit_table(tmp_path, channel, spread)
    out = tmp_path / "transmit.png"
    plots.transmit(tmp_path, out, "tt", "test")
    assert out.stat().st_size > 1000
    assert sorted(plots.transmit_tables(tmp_path)) == [2, 5]


def test_transmit_plot_without_tables_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.transmit(tmp_path, tmp_path / "transmit.png", "tt")
    transmit_table(tmp_path, 4, 0.1)
    (tmp_path / "tx_4.txt").write_text(" ".join(plots.TX_HEADER) + "\n1 2 3\n")
    with pytest.raises(MeasureError):
        plots.transmit(tmp_path, tmp_path / "transmit.png", "tt")
