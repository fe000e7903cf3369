import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import fsk, loopmodel
from dacite_lo.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "fsk" / "lo_fsk_bench"
SPEC = importlib.util.spec_from_file_location("lo_tx_fit", ROOT / "rtl" / "lo_tx_fit.py")
fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fit)

STEP = 1 / fsk.F_REF
CHANNEL4_FRAC = 634061
LEAD = [0, 1] * 8


def pattern():
    bits = fsk.pn9()
    return np.concatenate([LEAD, bits, bits[:8]])


def judged(bits):
    return np.arange(len(LEAD) + 4, len(bits) - 12)


def ideal_trace(bits, deviation=fsk.DEVIATION_HZ):
    time = np.arange(0, len(bits) * fsk.BIT_S, STEP)
    return time, fsk.ideal_frequency(bits, time, deviation=deviation)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """lo_tx into lo_dsm with no loop, one row a reference cycle."""
    folder = tmp_path_factory.mktemp("fsk_bench")
    bits = pattern()
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    subprocess.run([str(BENCH), "4", str(folder / "bits.txt"), "200", str(folder / "out.txt")], check=True)
    data = np.loadtxt(folder / "out.txt", skiprows=1, dtype=int)
    strobe, sample, shaped, offset, ratio = data.T
    time = STEP * np.arange(len(ratio))
    return {"bits": bits, "time": time, "strobe": strobe, "sample": sample, "shaped": shaped,
            "offset": offset, "ratio": ratio, "first_bit": time[np.nonzero(strobe)[0][0]] + STEP}


# PATTERN
def test_pn9_is_maximal():
    bits = fsk.pn9(1022)
    assert len(fsk.pn9()) == 511
    assert fsk.pn9().sum() == 256
    assert np.array_equal(bits[:511], bits[511:])
    assert np.array_equal(bits[:10], [1] * 9 + [0])
    with pytest.raises(MeasureError):
        fsk.pn9(seed=0)


# FSK ERROR
def test_ideal_gfsk_reads_no_error():
    bits = pattern()
    time, freq = ideal_trace(bits)
    result = fsk.fsk_error(time, freq, bits, 0.0, judged(bits))
    assert result["error_pct"] < 0.02
    assert abs(result["delay_s"]) < 1e-9


def test_table_and_hold_reads_about_a_third_of_a_percent():
    bits = pattern()
    time, freq = fsk.table_frequency(fit.gaussian_table(), bits, STEP)
    result = fsk.fsk_error(time, freq, bits, 0.0, judged(bits))
    assert 0.2 < result["error_pct"] < 0.4


def test_deviation_off_by_two_or_sign_swapped_is_caught():
    bits = pattern()
    for deviation, least in ((2 * fsk.DEVIATION_HZ, 50), (fsk.DEVIATION_HZ / 2, 25), (-fsk.DEVIATION_HZ, 100)):
        time, freq = ideal_trace(bits, deviation)
        assert fsk.fsk_error(time, freq, bits, 0.0, judged(bits))["error_pct"] > least


def test_delay_and_offset_are_removed():
    bits = pattern()
    time, freq = ideal_trace(bits)
    late = np.interp(time - 1.3e-6, time, freq) + 2e3
    result = fsk.fsk_error(time, late, bits, 0.0, judged(bits))
    assert result["error_pct"] < 0.05
    assert result["delay_s"] == pytest.approx(1.3e-6, abs=2e-9)
    assert result["offset_hz"] == pytest.approx(2e3, abs=5)


def test_garbled_or_short_trace_fails():
    bits = pattern()
    time, freq = ideal_trace(bits)
    broken = freq.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        fsk.fsk_error(time, broken, bits, 0.0, judged(bits))
    uneven = time.copy()
    uneven[500:] += STEP / 3
    with pytest.raises(MeasureError):
        fsk.fsk_error(uneven, freq, bits, 0.0, judged(bits))
    half = len(time) // 2
    with pytest.raises(MeasureError):
        fsk.fsk_error(time[:half], freq[:half], bits, 0.0, judged(bits))
    with pytest.raises(MeasureError):
        fsk.fsk_error(time[:2], freq[:2], bits, 0.0, judged(bits))
    with pytest.raises(MeasureError):
        fsk.ideal_frequency([0, 2, 1], time)


def test_frequency_from_phase():
    time = STEP * np.arange(100)
    middle, freq = fsk.frequency_from_phase(time, 1e3 * time + 0.25)
    assert np.allclose(freq, 1e3)
    assert middle[0] == pytest.approx(STEP / 2)
    with pytest.raises(MeasureError):
        fsk.frequency_from_phase(time, np.full(99, 1.0))


# BIT-TRUE DATAPATH
def test_offset_is_the_preemphasis_of_the_table(bench):
    ticks = np.nonzero(bench["sample"])[0]
    coefficients = fit.integer_coefficients(*fit.fit(fit.read_loop(fit.LOOP_PARAMS))[:2])
    assert np.array_equal(bench["offset"][ticks], fit.emphasise(bench["shaped"][ticks], coefficients))
    assert np.all(np.diff(ticks) == 20)
    assert np.all(np.diff(np.nonzero(bench["strobe"])[0]) == 160)


def test_bench_table_reads_about_a_third_of_a_percent(bench):
    freq = bench["shaped"] * fsk.FRACTION_LSB_HZ
    result = fsk.fsk_error(bench["time"], freq, bench["bits"], bench["first_bit"], judged(bench["bits"]))
    assert 0.2 < result["error_pct"] < 0.4
    # the table is read one bit late
    assert result["delay_s"] == pytest.approx(fsk.BIT_S, abs=0.2e-6)


def test_modulator_alone_follows_its_input(bench):
    carrier = fsk.F_REF * (12 + CHANNEL4_FRAC / 2**20)
    applied = fsk.F_REF * (12 + (CHANNEL4_FRAC + np.concatenate([[0], bench["offset"][:-1]])) / 2**20)
    output = fsk.F_REF * bench["ratio"]
    result = fsk.fsk_error(bench["time"], output - carrier, bench["bits"], bench["first_bit"],
                           judged(bench["bits"]), reference=(bench["time"], applied - carrier),
                           search_s=(-1e-6, 1e-6))
    assert result["error_pct"] < 0.1


# LINEAR LOOP
def test_apply_response_of_a_first_order_lag():
    time = STEP * np.arange(4096)
    step = np.where(time > 20e-6, 1.0, 0.0)
    corner = 100e3
    out = fsk.apply_response(step, STEP, lambda f: 1 / (1 + 1j * f / corner))
    after = time > 20e-6
    expected = 1 - np.exp(-2 * np.pi * corner * (time[after] - 20e-6))
    assert np.max(np.abs(out[after] - expected)) < 0.02
    assert np.max(np.abs(out[~after])) < 0.02


def test_loop_without_emphasis_reads_far_worse():
    bits = pattern()
    loop = fit.read_loop(fit.LOOP_PARAMS)
    coefficients = fit.integer_coefficients(*fit.fit(loop)[:2])
    time, shaped = fsk.table_frequency(fit.gaussian_table(), bits, fsk.SAMPLE_S)
    values = np.round(shaped / fsk.FRACTION_LSB_HZ).astype(int)
    grid = fsk.BIT_S + STEP * np.arange(20 * len(values))
    figures = {}
    for name, sequence in (("with", fit.emphasise(values, coefficients)), ("without", values)):
        freq = np.repeat(sequence, 20) * fsk.FRACTION_LSB_HZ
        received = fsk.apply_response(freq, STEP, lambda f: loopmodel.closed_loop(loop, f))
        figures[name] = fsk.fsk_error(grid, received, bits, 0.0, judged(bits))["error_pct"]
    assert figures["with"] < 1.0
    assert figures["without"] > 5.0


# SPECTRUM
def test_gfsk_bandwidth():
    bits = pattern()
    time, freq = ideal_trace(bits)
    phase = np.cumsum(freq) * STEP
    assert 230e3 < fsk.bandwidth_20db(time, phase) < 242e3
    assert fsk.bandwidth_20db(time, 2 * phase) > 250e3
    assert fsk.bandwidth_20db(time, phase / 2) < 160e3


def test_tone_and_slow_fsk_bandwidth():
    time = STEP * np.arange(2**17)
    assert fsk.bandwidth_20db(time, 75e3 * time) < 10e3
    square = np.where((time // 100e-6) % 2 == 0, 1.0, -1.0)
    narrow = fsk.bandwidth_20db(time, np.cumsum(50e3 * square) * STEP)
    wide = fsk.bandwidth_20db(time, np.cumsum(100e3 * square) * STEP)
    assert 140e3 < narrow < 160e3
    assert 240e3 < wide < 260e3


def test_garbled_spectrum_fails():
    time = STEP * np.arange(65536)
    with pytest.raises(MeasureError):
        fsk.bandwidth_20db(time[:1000], np.zeros(1000))
    phase = np.zeros(65536)
    phase[10] = np.inf
    with pytest.raises(MeasureError):
        fsk.bandwidth_20db(time, phase)


# WORST CHANNEL
def test_worst_channel_in_both_orders():
    assert fsk.worst({2: 1.5, 7: 3.0}) == (7, 3.0)
    assert fsk.worst({7: 1.5, 2: 3.0}) == (2, 3.0)
    with pytest.raises(MeasureError):
        fsk.worst({})


# TRANSMIT RUN
CARRIER = 403.35e6


def write_run(folder, name="ch4", deviation=fsk.DEVIATION_HZ, delay=fsk.BIT_S + 0.6e-6, lead=32, drop=None):
    """A transmit run's three files as lo_loop_model writes them, from ideal GFSK late by delay."""
    pattern = fsk.pn9()
    bits = np.concatenate([pattern[-lead:], pattern, pattern[:8]])
    start = 200e-6
    bit_time = start + fsk.BIT_S * np.arange(len(bits))
    time = np.arange(start, bit_time[-1], STEP)
    freq = fsk.ideal_frequency(bits, time - delay, start, deviation=deviation)
    phase = CARRIER * time + np.concatenate([[0], np.cumsum(freq[:-1]) * STEP])
    rows = [f"{t * 1e9:.6f} {value:.6f}" for t, value in zip(time, phase)]
    if drop is not None:
        rows[drop] = rows[drop].split()[0]
    (folder / f"{name}_phase.txt").write_text("time_ns phase\n" + "\n".join(rows) + "\n")
    (folder / f"{name}_bits.txt").write_text(
        "time_ns bit\n" + "".join(f"{t * 1e9:.6f} {bit}\n" for t, bit in zip(bit_time, bits)))
    table = fit.gaussian_table()
    ticks, values = [], []
    for j in range(3, len(bits)):
        pattern_index = 4 * bits[j - 3] + 2 * bits[j - 2] + bits[j - 1]
        for phase_index in range(fsk.PHASES):
            ticks.append(bit_time[j - 1] + fsk.SAMPLE_S * phase_index + 2 * STEP)
            values.append(table[8 * pattern_index + phase_index])
    (folder / f"{name}_samples.txt").write_text(
        "time_ns shaped offset\n" + "".join(f"{t * 1e9:.6f} {v} {v}\n" for t, v in zip(ticks, values)))
    return folder


def test_transmit_run_of_ideal_gfsk(tmp_path):
    run = fsk.read_tx_run(write_run(tmp_path), "ch4")
    result, table = fsk.analyse_tx(run, CARRIER, lambda f: np.ones_like(f, dtype=complex), 32)
    assert result["fsk_error_pct"] < 0.05
    assert result["delay_us"] == pytest.approx(5.6, abs=0.02)
    assert 0.15 < result["fsk_error_nopre_pct"] < 0.4
    assert 230 < result["bandwidth_khz"] < 242
    assert np.max(np.abs(table["received_khz"] - table["ideal_khz"])[table["time_us"] > 0]) < 0.2
    assert table["time_us"][0] < 0 < table["time_us"][-1]


def test_transmit_run_with_a_wrong_deviation_is_caught(tmp_path):
    for deviation in (2 * fsk.DEVIATION_HZ, -fsk.DEVIATION_HZ):
        run = fsk.read_tx_run(write_run(tmp_path, deviation=deviation), "ch4")
        result, _ = fsk.analyse_tx(run, CARRIER, lambda f: np.ones_like(f, dtype=complex), 32)
        assert result["fsk_error_pct"] > 50


def test_transmit_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        fsk.read_tx_run(tmp_path, "ch4")
    write_run(tmp_path, drop=500)
    with pytest.raises(MeasureError):
        fsk.read_tx_run(tmp_path, "ch4")
    write_run(tmp_path)
    (tmp_path / "ch4_bits.txt").write_text("time_ns bit\n0 1\n5000 2\n")
    with pytest.raises(MeasureError):
        fsk.read_tx_run(tmp_path, "ch4")


def test_transmit_run_without_the_pattern_fails(tmp_path):
    run = fsk.read_tx_run(write_run(tmp_path), "ch4")
    with pytest.raises(MeasureError):
        fsk.analyse_tx(run, CARRIER, lambda f: np.ones_like(f, dtype=complex), 31)
    run["bits"] = 1 - run["bits"]
    with pytest.raises(MeasureError):
        fsk.analyse_tx(run, CARRIER, lambda f: np.ones_like(f, dtype=complex), 32)
