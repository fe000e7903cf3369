import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dacite_lo.waves import MeasureError, crossings, read_table, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build/dsm/lo_dsm_bench"
SEQUENCE = ROOT / "build/dsm/y_ch5.txt"
DECK = "tb/dsm_cosim.sp"
TABLE = ROOT / "build/dsm/dsm_cosim.txt"
LIBRARIES = [ROOT / "build/cosim/lo_divider_cosim.so", ROOT / "build/cosim/lo_dsm_cosim.so"]

CHANNEL5_RATIO = 12 + 643891 / 2**20
VDD = 1.8
PORT_BITS = ["p3", "p2", "p1", "p0"]
COLUMNS = ["time", "v(clk)", "v(div_out)"] + [f"v({name})" for name in PORT_BITS + ["s", "overload"]] \
    + [f"v(dsm_{name})" for name in PORT_BITS + ["s", "overload"]]


# PERIOD ANALYSIS
def _ratio_code(table, prefix, when):
    """N = 2P + S read from the bridged port levels at the given times."""
    bit = {name: np.interp(when, table["time"], table[f"v({prefix}{name})"]) > VDD / 2
           for name in PORT_BITS + ["s"]}
    p = 8 * bit["p3"] + 4 * bit["p2"] + 2 * bit["p1"] + bit["p0"]
    return 2 * p.astype(int) + bit["s"].astype(int), p.astype(int)


def divider_periods(table):
    """Counts, N and high time of every complete div_out period, in vco_clk cycles.

    Each div_out rise is credited to the last vco_clk rise before it, and P and S are read at that
    clock edge, before the modulator clocked by div_out has updated them.
    """
    time = table["time"]
    clock = crossings(time, table["v(clk)"], VDD / 2)
    rises = crossings(time, table["v(div_out)"], VDD / 2)
    falls = crossings(time, table["v(div_out)"], VDD / 2, rising=False)
    if len(rises) < 3 or len(clock) < 20:
        raise MeasureError(f"{len(rises)} div_out rises and {len(clock)} clock edges")
    cause = np.searchsorted(clock, rises) - 1
    if cause[0] < 0:
        raise MeasureError("div_out rises before the first clock edge")
    fall_after = [falls[falls > rise] for rise in rises[:-1]]
    if any(len(after) == 0 for after in fall_after):
        raise MeasureError("div_out never falls within a period")
    fall_cause = np.searchsorted(clock, [after[0] for after in fall_after]) - 1
    when = clock[cause[:-1]]
    ratio, p = _ratio_code(table, "", when)
    module_ratio, _ = _ratio_code(table, "dsm_", when)
    return {"count": np.diff(cause), "ratio": ratio, "p": p, "high": fall_cause - cause[:-1],
            "module_ratio": module_ratio}


def _synthetic_table(ratios, steps=40):
    """Clock and divider waveforms for a known ratio sequence, with P and S moving just after each rise."""
    rise_edges = 1 + np.concatenate([[0], np.cumsum(ratios)])
    time = np.arange((rise_edges[-1] + 3) * steps) / steps
    clock = np.where((time % 1.0) < 0.5, VDD, 0.0)
    clock[time < 0.5] = 0.0
    divider = np.zeros_like(time)
    code = np.full_like(time, ratios[0], dtype=int)
    for index, edge in enumerate(rise_edges):
        high = ratios[index] // 2 if index < len(ratios) else 2
        divider[(time >= edge + 0.2) & (time < edge + 0.2 + high)] = VDD
        code[time >= edge + 0.2] = ratios[min(index + 1, len(ratios) - 1)]
    table = {"time": time, "v(clk)": clock, "v(div_out)": divider}
    p, s = code >> 1, code & 1
    levels = {"p3": p >> 3 & 1, "p2": p >> 2 & 1, "p1": p >> 1 & 1, "p0": p & 1, "s": s}
    for name, level in levels.items():
        table[f"v({name})"] = VDD * level
        table[f"v(dsm_{name})"] = VDD * level
    return table


def test_period_analysis_known_sequence():
    ratios = [12, 9, 16, 13, 10, 15]
    periods = divider_periods(_synthetic_table(ratios))
    assert list(periods["count"]) == ratios
    assert list(periods["ratio"]) == ratios
    assert list(periods["high"]) == [ratio // 2 for ratio in ratios]


def test_period_analysis_rejects_flat_divider():
    table = _synthetic_table([12, 9, 16])
    table["v(div_out)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        divider_periods(table)


# BIT-TRUE BENCH
@pytest.fixture(scope="module")
def bench_output():
    if not BENCH.is_file():
        pytest.fail(f"{BENCH} is not built (make build)")
    SEQUENCE.unlink(missing_ok=True)
    result = subprocess.run([str(BENCH), str(SEQUENCE)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    return result


def test_bench_passes(bench_output):
    lines = bench_output.stdout.strip().splitlines()
    assert bench_output.returncode == 0, bench_output.stdout
    match = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert match and int(match.group(1)) >= 20 and match.group(2) == "0", lines[-1]


def test_bench_sequence(bench_output):
    levels = np.loadtxt(SEQUENCE, dtype=int)
    assert levels.shape == (2**17,)
    assert levels.min() == -3 and levels.max() == 4
    assert abs(levels.mean() - (CHANNEL5_RATIO - 12)) < 2e-5


# D_COSIM DECK
@pytest.fixture(scope="module")
def cosim_table(bench_output):
    for library in LIBRARIES:
        if not library.is_file():
            pytest.fail(f"{library} is not built (make build)")
    TABLE.unlink(missing_ok=True)
    log = run_ngspice(DECK, ROOT, log_name="build/dsm/dsm_cosim.log", timeout_s=300)

    # A library that d_cosim cannot open leaves the instance idle without an error.
    assert "failed to load" not in log and "Cannot open" not in log
    return read_table(TABLE, COLUMNS)


def test_cosim_counts(cosim_table):
    periods = divider_periods(cosim_table)
    assert len(periods["count"]) >= 60
    assert np.array_equal(periods["count"], periods["ratio"])
    assert periods["ratio"][0] == 12
    assert np.array_equal(periods["high"], periods["p"])


def test_cosim_matches_bench(cosim_table, bench_output):
    periods = divider_periods(cosim_table)
    levels = np.loadtxt(SEQUENCE, dtype=int)
    following = periods["count"][1:]
    assert np.array_equal(following, 12 + levels[:len(following)])
    assert np.array_equal(periods["module_ratio"], periods["ratio"])


def test_cosim_mean_ratio(cosim_table):
    # After reset the error history is empty, so over M modulator periods the sum of
    # (1 - z^-1)^3 e is e[M-1] - 2 e[M-2] + e[M-3], at most 2. The dither adds at most 2^-21.
    following = divider_periods(cosim_table)["count"][1:]
    tolerance = 2 / len(following) + 2**-21
    assert abs(following.mean() - CHANNEL5_RATIO) <= tolerance


def test_cosim_no_overload(cosim_table):
    assert cosim_table["v(overload)"].max() < VDD / 2
    assert cosim_table["v(dsm_overload)"].max() < VDD / 2
