import math
import os
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import vco_fit, vco_post
from dacite_lo.waves import MeasureError
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]


# SIGNALS
def tone(hertz, amplitude, stop=150e-9, points=60):
    time = np.arange(0, stop, 1 / (hertz * points))
    return time, amplitude(time) * np.sin(2 * np.pi * hertz * time)


def constant(value):
    return lambda time: np.full_like(time, value)


def logistic(start, steady, tau, kick_time=1e-9):
    def amplitude(time):
        grown = steady / (1 + (steady / start - 1) * np.exp(-(time - kick_time) / tau))
        return np.where(time < kick_time, 0.0, grown)
    return amplitude


# ENVELOPE AND FREQUENCY
def test_frequency_run_known_tone(tmp_path):
    time, value = tone(403.65e6, constant(0.4))
    path = write_table(tmp_path / "f.txt", {"time": time, "vd": value})
    hertz, amplitude = vco_post.frequency_run(path)
    assert hertz == pytest.approx(403.65e6, rel=1e-4)
    assert amplitude == pytest.approx(0.4, rel=0.01)


def test_decaying_envelope_fails(tmp_path):
    time, value = tone(400e6, lambda t: 0.4 * np.exp(-t / 300e-9))
    path = write_table(tmp_path / "f.txt", {"time": time, "vd": value})
    with pytest.raises(MeasureError, match="decaying"):
        vco_post.frequency_run(path)


def test_growing_envelope_passes(tmp_path):
    time, value = tone(400e6, logistic(0.3, 0.4, 10e-9))
    path = write_table(tmp_path / "f.txt", {"time": time, "vd": value})
    assert vco_post.frequency_run(path)[1] == pytest.approx(0.4, rel=0.01)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        vco_post.frequency_run(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time vd\n 0 0.1\n 1e-9 oops\n")
    with pytest.raises(MeasureError):
        vco_post.frequency_run(path)
    flat = write_table(tmp_path / "flat.txt", {"time": np.linspace(0, 150e-9, 3000),
                                               "vd": np.zeros(3000)})
    with pytest.raises(MeasureError):
        vco_post.frequency_run(flat)


# START-UP
def test_startup_time_of_a_logistic_envelope(tmp_path):
    time, value = tone(372e6, logistic(1e-3, 0.4, 5e-9), stop=250e-9)
    path = write_table(tmp_path / "s.txt", {"time": time, "vd": value,
                                            "v(vdd_vco)": np.full_like(time, 1.8)})
    startup_s, steady, kick, vdd = vco_post.startup(path)
    expected = 5e-9 * math.log(9 * (0.4 / 1e-3 - 1))
    assert startup_s == pytest.approx(expected, abs=1.5e-9)
    assert steady == pytest.approx(0.4, rel=0.01)
    assert kick == pytest.approx(1e-3, rel=0.3)
    assert vdd == 1.8


def test_startup_that_dies_fails(tmp_path):
    time, value = tone(372e6, lambda t: np.where(t < 1e-9, 0, 1e-3 * np.exp(-t / 100e-9)),
                       stop=250e-9)
    path = write_table(tmp_path / "s.txt", {"time": time, "vd": value,
                                            "v(vdd_vco)": np.full_like(time, 1.8)})
    with pytest.raises(MeasureError):
        vco_post.startup(path)


# STEP RESPONSE
def stepped_tone(step_hz, tau, base=403e6, amplitude=0.4, stop=400e-9, points=80):
    time = np.arange(0, stop, 1 / (base * points))
    start = vco_post.STEP_TIME + vco_post.STEP_EDGE / 2
    late = np.clip(time - start, 0, None)
    phase = 2 * np.pi * (base * time + step_hz * (late - tau * (1 - np.exp(-late / tau))))
    return time, amplitude * np.sin(phase)


def test_step_response_gain_and_time_constant(tmp_path):
    time, value = stepped_tone(1.3e6, 25e-9)
    path = write_table(tmp_path / "step6.txt", {"time": time, "vd": value})
    gain, tau = vco_post.step_response(path)
    assert gain == pytest.approx(13e6, rel=0.02)
    assert tau == pytest.approx(25e-9, abs=3e-9)


def test_step_response_of_falling_frequency_fails(tmp_path):
    time, value = stepped_tone(-1.3e6, 25e-9)
    path = write_table(tmp_path / "step6.txt", {"time": time, "vd": value})
    with pytest.raises(MeasureError, match="did not rise"):
        vco_post.step_response(path)


# VCTRL LOAD
def test_vctrl_load_of_series_rc(tmp_path):
    hertz = 10 ** np.arange(4, 7.001, 0.05)
    omega = 2 * np.pi * hertz
    admittance = 1 / (13.4e3 + 1 / (1j * omega * 1.75e-12))
    path = write_table(tmp_path / "ac.txt", {"frequency": hertz, "yr": admittance.real,
                                             "yi": admittance.imag})
    capacitance, resistance = vco_post.vctrl_load(path)
    assert capacitance == pytest.approx(1.75e-12, rel=1e-3)
    assert resistance == pytest.approx(13.4e3, rel=1e-3)


def test_vctrl_load_needs_100khz_and_a_capacitance(tmp_path):
    hertz = 10 ** np.arange(4.02, 7, 0.1)
    path = write_table(tmp_path / "ac.txt", {"frequency": hertz, "yr": hertz * 0, "yi": hertz * 1e-12})
    with pytest.raises(MeasureError, match="100 kHz"):
        vco_post.vctrl_load(path)
    hertz = np.array([1e4, 1e5, 1e6])
    path = write_table(tmp_path / "ac2.txt", {"frequency": hertz, "yr": hertz * 0, "yi": -hertz * 1e-12})
    with pytest.raises(MeasureError):
        vco_post.vctrl_load(path)


# BAND TABLE
def test_overlap_picks_the_smallest_pair_in_either_order():
    # Pair (a, b): (408 - 403) / (407 - 404) = 166.7 %. Pair (b, c): (411 - 409) / (412 - 407) = 40 %.
    rows = {"a": (400e6, 404e6, 408e6), "b": (403e6, 407e6, 411e6), "c": (409e6, 412e6, 415e6)}
    forward = {0: rows["a"], 1: rows["b"], 2: rows["c"]}
    backward = {15: rows["c"], 14: rows["b"], 13: rows["a"]}
    assert vco_post.band_overlap(forward) == pytest.approx((40.0, 1, 2))
    assert vco_post.band_overlap(backward) == pytest.approx((40.0, 14, 15))
    swapped = {0: rows["a"], 1: (406e6, 409e6, 412e6), 2: (407e6, 410e6, 414e6)}
    assert vco_post.band_overlap(swapped)[0] == pytest.approx(100 * (408 - 406) / (409 - 404))


def test_overlap_gap_is_negative_and_ties_fail():
    gap = {0: (400e6, 402e6, 404e6), 1: (405e6, 407e6, 409e6)}
    assert vco_post.band_overlap(gap)[0] == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        vco_post.band_overlap({0: (1, 2, 3), 1: (1, 2, 3)})
    with pytest.raises(MeasureError):
        vco_post.band_overlap({0: (1, 2, 3)})


def test_nearest_band_to_channel_5():
    table = {5: (0, 409.2e6, 0), 6: (0, 405.4e6, 0), 7: (0, 401.6e6, 0)}
    assert vco_post.nearest_band(table) == 6
    assert vco_post.nearest_band({7: (0, 401.6e6, 0), 6: (0, 406.0e6, 0)}) == 7


# WHOLE BENCH
def bench_folder(folder, step_band):
    for band in range(16):
        for point in range(3):
            hertz = 430e6 - 3.7e6 * band + 4e6 * (point - 1)
            time, value = tone(hertz, constant(0.4), points=50)
            ones = np.ones_like(time)
            write_table(folder / f"freq{band}_{point}.txt",
                        {"time": time, "vd": value, "v(clk)": 0.9 + 0.9 * np.sign(value),
                         "i(vcore)": -0.85e-3 * ones, "i(vlobuf)": -0.4e-3 * ones,
                         "i(vdivbuf)": -0.02e-3 * ones})
    time, value = tone(372e6, logistic(1e-3, 0.4, 5e-9), stop=250e-9)
    write_table(folder / "startup.txt", {"time": time, "vd": value,
                                          "v(vdd_vco)": np.full_like(time, 1.8)})
    time, value = stepped_tone(1.3e6, 25e-9)
    write_table(folder / f"step{step_band}.txt", {"time": time, "vd": value})
    hertz = 10 ** np.arange(4, 7.001, 0.05)
    admittance = 1 / (13.4e3 + 1 / (2j * np.pi * hertz * 1.75e-12))
    write_table(folder / "vctrl_ac.txt", {"frequency": hertz, "yr": admittance.real,
                                          "yi": admittance.imag})


def test_bench_figures(tmp_path, capsys):
    bench_folder(tmp_path, 7)
    vco_post.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_low_mhz"]) == pytest.approx(430 - 3.7 * 15 - 4, rel=1e-4)
    assert float(figures["f_high_mhz"]) == pytest.approx(434, rel=1e-4)
    assert float(figures["overlap_min_pct"]) == pytest.approx(100 * (8 - 3.7) / 3.7, rel=1e-3)
    assert figures["band_ch5"] == "7"
    assert float(figures["kvco_mhz_v"]) == pytest.approx(13, rel=0.02)
    assert float(figures["p_core_mw"]) == pytest.approx(0.85 * 1.8, rel=1e-3)
    assert float(figures["p_lobuf_mw"]) == pytest.approx(0.4 * 1.8, rel=1e-3)
    assert float(figures["f_band15_mhz"]) == pytest.approx(430 - 3.7 * 15, rel=1e-4)


def test_bench_fails_on_a_step_run_of_the_wrong_band(tmp_path):
    bench_folder(tmp_path, 6)
    with pytest.raises(MeasureError, match="band 6"):
        vco_post.main(tmp_path)


def test_bench_fails_on_a_missing_run(tmp_path):
    bench_folder(tmp_path, 7)
    (tmp_path / "freq9_2.txt").unlink()
    with pytest.raises(MeasureError, match="freq9_2"):
        vco_post.main(tmp_path)


# FIT DECK
def test_fit_deck_sets_band_bits_and_one_run_a_point():
    text = vco_fit.fit_deck("/x/header.sp", "/x/cells.sp", 6, [0.45, 0.846, 1.25])
    assert ".include /x/header.sp" in text and ".include /x/cells.sp" in text
    assert f".include {ROOT / 'spice' / 'vco.sp'}" in text
    assert "vb0 bs0 0 0\n" in text and "vb1 bs1 0 {vdd}" in text
    assert "vb2 bs2 0 {vdd}" in text and "vb3 bs3 0 0\n" in text
    assert text.count("tran 1e-11 1.5e-07 0 1e-11") == 3
    assert "alterparam vc=0.846" in text and "wrdata fit_2.txt vd" in text
    assert "spice/vco_core.sp" not in text


def test_fit_deck_refuses_bad_input():
    with pytest.raises(MeasureError):
        vco_fit.fit_deck("h", "n", 16, [0.8])
    with pytest.raises(MeasureError):
        vco_fit.fit_deck("h", "n", 3, [])


def test_fit_points_in_order(tmp_path):
    for index, hertz in enumerate([398e6, 403e6]):
        time, value = tone(hertz, constant(0.3 + 0.1 * index), points=200)
        common = np.full_like(time, 0.55 + 0.01 * index)
        write_table(tmp_path / f"fit_{index}.txt", {"time": time, "vd": value, "vcm": common})
    frequencies, amplitudes, common = vco_fit.read_points(tmp_path, [0.5, 1.0])
    assert frequencies == pytest.approx([398e6, 403e6], rel=1e-4)
    assert amplitudes == pytest.approx([0.3, 0.4], rel=0.01)
    assert common == pytest.approx([0.55, 0.56], abs=1e-9)
    with pytest.raises(MeasureError):
        vco_fit.read_points(tmp_path, [0.5, 1.0, 1.2])


@pytest.mark.slow
def test_fit_runs_ngspice_on_band_8(tmp_path):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    parts = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "corners/tt.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    header = tmp_path / "header.sp"
    header.write_text(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1"
                      " mismatch_factor=1\n"
                      + "".join(f".include {combined / part}\n" for part in parts)
                      + ".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join((ROOT / "spice" / f"{leaf}.sp").read_text() for leaf in
                               ["vco_core", "vco_bank", "vco_varactor", "lobuf", "divbuf"]))
    result = vco_fit.measure(header, netlist, 8, [0.846], tmp_path / "run")
    assert 390e6 < result["frequency_hz"][0] < 410e6
    assert 0.2 < result["amplitude_v"][0] < 0.8
