import math
import os
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import vco_fit, vco_post
from dacite_lo.waves import MeasureError, crossings
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]


# SIGNALS
def tone(hertz, amplitude, stop=150e-9, points=60):
    time = np.arange(0, stop, 1 / (hertz * points))
    return time, amplitude(time) * np.sin(2 * np.pi * hertz * time)


def trap_tone(hertz, amplitude, stop=90e-9, points=25):
    """A tone as trap integration turns it: 2 atan(omega h / 2) a step, not omega h."""
    step = 1 / (hertz * points)
    time = np.arange(0, stop, step)
    turn = 2 * np.arctan(np.pi * hertz * step)
    return time, amplitude(time) * np.sin(turn * np.arange(time.size))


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


def test_envelope_crest_between_samples():
    # 25 points a cycle with each crest midway between two samples, which read it 0.79 % low.
    hertz = 400e6
    time = np.arange(0, 40e-9, 1 / (hertz * 25))
    value = 0.4 * np.sin(2 * np.pi * hertz * time + np.pi / 2 - np.pi / 25)
    amplitudes = vco_post.envelope(time, value)[1]
    assert amplitudes == pytest.approx(0.4, rel=1e-3)
    assert np.max(value) < 0.4 * (1 - 0.007)


def test_decaying_envelope_fails(tmp_path):
    time, value = tone(400e6, lambda t: 0.4 * np.exp(-t / 300e-9))
    path = write_table(tmp_path / "f.txt", {"time": time, "vd": value})
    with pytest.raises(MeasureError, match="decaying"):
        vco_post.frequency_run(path)


def test_growing_envelope_passes(tmp_path):
    time, value = tone(400e6, logistic(0.3, 0.4, 10e-9))
    path = write_table(tmp_path / "f.txt", {"time": time, "vd": value})
    assert vco_post.frequency_run(path)[1] == pytest.approx(0.4, rel=0.01)


def test_band_run_reads_the_last_20_ns(tmp_path):
    # Trap-turned tone at 400 MHz up to 60 ns and 404 MHz after: only the last 20 ns are at 404.
    step = 1 / (404e6 * 25)
    time = np.arange(0, 80e-9, step)
    hertz = np.where(time < 60e-9, 400e6, 404e6)
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(np.pi * hertz[:-1] * step))))
    path = write_table(tmp_path / "f.txt", {"time": time, "vd": 0.4 * np.sin(phase)})
    hertz_read, amplitude = vco_post.band_run(path)
    assert hertz_read == pytest.approx(404e6, rel=2e-6)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert vco_post.late_frequency(time, 0.4 * np.sin(phase), 40e-9) < 403e6


def test_band_run_of_missing_garbled_or_dead_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        vco_post.band_run(tmp_path / "none.txt")
    time, value = trap_tone(400e6, constant(0.4))
    path = write_table(tmp_path / "f.txt", {"time": time, "vd": value})
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError):
        vco_post.band_run(path)
    dead = write_table(tmp_path / "dead.txt", {"time": time, "vd": 0.4 * np.exp(-time / 20e-9)
                                                * np.sin(2 * np.pi * 400e6 * time)})
    with pytest.raises(MeasureError, match="decaying"):
        vco_post.band_run(dead)


# TRAP CORRECTION
def test_trap_frequency_undoes_the_lag_of_even_steps():
    time, value = trap_tone(430e6, constant(0.4))
    edges = np.sort(np.concatenate((vco_post.fine_crossings(time, value),
                                    vco_post.fine_crossings(time, value, rising=False))))
    assert vco_post.trap_frequency(time, edges) == pytest.approx(430e6, rel=1e-6)
    # The lag at 25 points a cycle is (2 pi / 25)^2 / 12, 0.53 %.
    read = 0.5 * (len(edges) - 1) / (edges[-1] - edges[0])
    assert 1 - read / 430e6 == pytest.approx((2 * np.pi / 25) ** 2 / 12, rel=0.02)


def test_trap_frequency_of_uneven_steps():
    hertz = 400e6
    steps = np.tile([60e-12, 100e-12], 500)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    turns = np.concatenate(([0.0], np.cumsum(2 * np.arctan(np.pi * hertz * steps))))
    value = np.sin(turns + 0.3)
    edges = vco_post.fine_crossings(time, value)
    assert vco_post.trap_frequency(time, edges, 1) == pytest.approx(hertz, rel=2e-6)
    with pytest.raises(MeasureError, match="zero crossings"):
        vco_post.trap_frequency(time, edges[:3], 1)


def test_fine_crossings_of_a_coarse_sine():
    time = np.arange(0, 20e-9, 100e-12)
    value = np.sin(2 * np.pi * 410e6 * time + 0.7) + 0.2 * np.sin(6 * np.pi * 410e6 * time + 2.1)
    fine = np.linspace(0, 20e-9, 2_000_001)
    exact = np.sin(2 * np.pi * 410e6 * fine + 0.7) + 0.2 * np.sin(6 * np.pi * 410e6 * fine + 2.1)
    for rising in (True, False):
        expected = crossings(fine, exact, 0.0, rising=rising)
        found = vco_post.fine_crossings(time, value, rising=rising)
        expected = expected[(expected > time[1]) & (expected < time[-3])]
        found = found[(found > time[1]) & (found < time[-3])]
        assert found == pytest.approx(expected, abs=0.05e-12)
        linear = crossings(time, value, 0.0, rising=rising)
        assert np.max(np.abs(linear[(linear > time[1]) & (linear < time[-3])] - expected)) > 0.2e-12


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


# WINDOW THRESHOLDS
def flags(vctrl, low, high, vdd, vlow_falls=True):
    sign = 1 if vlow_falls else -1
    return (vdd / (1 + np.exp(sign * (vctrl - low) / 3e-3)),
            vdd / (1 + np.exp(-(vctrl - high) / 3e-3)))


def window_table(folder, low=0.49, high=1.20, vdd=1.8, vlow_falls=True, levels=(0.54, 0.846, 1.152),
                 step=2e-3):
    vctrl = np.arange(0.25, 1.45 + 1e-9, step)
    vlow, vhigh = flags(vctrl, low, high, vdd, vlow_falls)
    ones = np.ones_like(vctrl)
    columns = {"v-sweep": vctrl, "v(vctrl)": vctrl, "v(vlow)": vlow, "v(vhigh)": vhigh,
               "v(vlo)": levels[0] * ones, "v(vmid)": levels[1] * ones, "v(vhi)": levels[2] * ones,
               "v(vvar)": 1.5 * ones, "v(vtail)": 0.53 * ones, "v(vdd_vco)": vdd * ones}
    return write_table(folder / "window.txt", columns)


def fine_tables(folder, low=0.49, high=1.20, vdd=1.8, vlow_falls=True, centres=None):
    """Sweeps of 4 mV steps over 56 mV around each threshold, as tb/vco.sp writes them."""
    paths = {}
    for flag, threshold, centre in (("v(vlow)", low, (centres or {}).get("v(vlow)", low)),
                                    ("v(vhigh)", high, (centres or {}).get("v(vhigh)", high))):
        vctrl = 0.25 + 4e-3 * np.floor((centre - 0.276) / 4e-3) + np.arange(0, 56.001e-3, 4e-3)
        vlow, vhigh = flags(vctrl, low, high, vdd, vlow_falls)
        name = "window_low.txt" if flag == "v(vlow)" else "window_high.txt"
        paths[flag] = write_table(folder / name, {"v-sweep": vctrl, "v(vctrl)": vctrl,
                                                  "v(vlow)": vlow, "v(vhigh)": vhigh,
                                                  "v(vdd_vco)": np.full_like(vctrl, vdd)})
    return paths


def test_window_thresholds_known_answer(tmp_path):
    window = vco_post.window_thresholds(window_table(tmp_path, low=0.487, high=1.203))
    assert window["low"] == pytest.approx(0.487, abs=0.5e-3)
    assert window["high"] == pytest.approx(1.203, abs=0.5e-3)
    assert window["vmid"] == pytest.approx(0.846)
    assert window["vvar"] == pytest.approx(1.5)


def test_window_thresholds_follow_the_supply(tmp_path):
    # At 1.71 V the half-supply crossing of the same logistic flags is unchanged.
    window = vco_post.window_thresholds(window_table(tmp_path, low=0.455, high=1.151, vdd=1.71,
                                                     levels=(0.513, 0.804, 1.095)))
    assert (window["low"], window["high"]) == pytest.approx((0.455, 1.151), abs=0.5e-3)


def test_window_flag_of_the_wrong_sense_fails(tmp_path):
    with pytest.raises(MeasureError, match="vlow"):
        vco_post.window_thresholds(window_table(tmp_path, vlow_falls=False))


def test_window_thresholds_inside_the_levels_fail(tmp_path):
    with pytest.raises(MeasureError, match="enclose"):
        vco_post.window_thresholds(window_table(tmp_path, low=0.60, high=1.20))
    with pytest.raises(MeasureError, match="enclose"):
        vco_post.window_thresholds(window_table(tmp_path, low=0.49, high=1.10))


def test_window_without_a_crossing_fails(tmp_path):
    with pytest.raises(MeasureError, match="0 times"):
        vco_post.window_thresholds(window_table(tmp_path, high=1.60))
    with pytest.raises(MeasureError):
        vco_post.window_thresholds(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(window_table(tmp_path).read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError):
        vco_post.window_thresholds(garbled)


def test_fine_sweeps_give_the_thresholds(tmp_path):
    # A 10 mV sweep of flags 3 mV wide reads these crossings 0.4 and 0.6 mV off; 4 mV sweeps do not.
    coarse = window_table(tmp_path, low=0.4837, high=1.2071, step=10e-3)
    fine = fine_tables(tmp_path, low=0.4837, high=1.2071)
    window = vco_post.window_thresholds(coarse, fine)
    assert window["low"] == pytest.approx(0.4837, abs=0.15e-3)
    assert window["high"] == pytest.approx(1.2071, abs=0.15e-3)
    assert window["vlo"] == pytest.approx(0.54)


def test_fine_sweep_of_the_wrong_sense_fails(tmp_path):
    coarse = window_table(tmp_path, step=10e-3)
    fine = fine_tables(tmp_path, vlow_falls=False)
    with pytest.raises(MeasureError, match="window_low.*vlow"):
        vco_post.window_thresholds(coarse, fine)


def test_fine_sweep_away_from_the_coarse_crossing_fails(tmp_path):
    # Fine sweeps around 30 mV below each coarse crossing miss it, so they hold no crossing.
    coarse = window_table(tmp_path, step=10e-3)
    fine = fine_tables(tmp_path, centres={"v(vlow)": 0.46, "v(vhigh)": 1.17})
    with pytest.raises(MeasureError, match="0 times"):
        vco_post.window_thresholds(coarse, fine)


def test_fine_crossing_over_a_step_from_the_coarse_one_fails(tmp_path):
    coarse = window_table(tmp_path, low=0.49, step=10e-3)
    fine = fine_tables(tmp_path, low=0.515)
    with pytest.raises(MeasureError, match="over one step"):
        vco_post.window_thresholds(coarse, fine)


def test_missing_or_garbled_fine_sweep_fails(tmp_path):
    coarse = window_table(tmp_path, step=10e-3)
    fine = fine_tables(tmp_path)
    with pytest.raises(MeasureError, match="no fine sweep"):
        vco_post.window_thresholds(coarse, {"v(vlow)": fine["v(vlow)"]})
    fine["v(vhigh)"].unlink()
    with pytest.raises(MeasureError, match="no such file"):
        vco_post.window_thresholds(coarse, fine)
    fine = fine_tables(tmp_path)
    fine["v(vlow)"].write_text(fine["v(vlow)"].read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasureError):
        vco_post.window_thresholds(coarse, fine)


# START-UP
def startup_table(folder, amplitude, stop=400e-9, vctrl=0.49):
    time, value = tone(372e6, amplitude, stop=stop)
    return write_table(folder / "startup.txt", {"time": time, "vd": value,
                                                 "v(vctrl)": np.full_like(time, vctrl),
                                                 "v(vdd_vco)": np.full_like(time, 1.8)})


def test_startup_time_of_a_logistic_envelope(tmp_path):
    path = startup_table(tmp_path, logistic(1e-3, 0.4, 5e-9))
    startup_s, steady, kick, vdd = vco_post.startup(path)
    expected = 5e-9 * math.log(9 * (0.4 / 1e-3 - 1))
    assert startup_s == pytest.approx(expected, abs=1.5e-9)
    assert steady == pytest.approx(0.4, rel=0.01)
    assert kick == pytest.approx(1e-3, rel=0.3)
    assert vdd == 1.8


def test_startup_that_dies_fails(tmp_path):
    path = startup_table(tmp_path, lambda t: np.where(t < 1e-9, 0, 1e-3 * np.exp(-t / 100e-9)))
    with pytest.raises(MeasureError):
        vco_post.startup(path)


def test_startup_still_growing_fails(tmp_path):
    # Settles at 0.4 V only near 330 ns: the last 160 ns still climb by about 7 %.
    path = startup_table(tmp_path, logistic(1e-3, 0.4, 30e-9))
    with pytest.raises(MeasureError, match="not settled"):
        vco_post.startup(path)


def test_startup_of_slow_linear_growth_fails(tmp_path):
    # 5 % a 160 ns on top of a settled envelope, which the last two 40 ns windows alone would pass.
    path = startup_table(tmp_path, lambda t: np.where(t < 1e-9, 0,
                                                      0.4 * (1 + 0.05 * t / 160e-9)
                                                      * (1 - np.exp(-(t - 1e-9) / 5e-9))))
    with pytest.raises(MeasureError, match="not settled"):
        vco_post.startup(path)


def test_settle_check_known_answer():
    middles = np.arange(0, 400e-9, 2.7e-9)
    flat = np.full_like(middles, 0.3)
    assert vco_post.check_settled(middles, flat, 400e-9) == pytest.approx(0.3)
    rising = 0.3 * (1 + 0.03 * middles / 400e-9)
    with pytest.raises(MeasureError, match="not settled"):
        vco_post.check_settled(middles, rising + 0.01 * (middles > 300e-9), 400e-9)
    with pytest.raises(MeasureError, match="fewer than 8"):
        vco_post.check_settled(middles[:10], flat[:10], 400e-9)


# STEP RESPONSE
def stepped_tone(step_hz, tau, base=403e6, amplitude=0.4, stop=450e-9, points=80):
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


# TRIM CHORD
def tap_run(path, hertz, vctrl):
    time, value = trap_tone(hertz, constant(0.45))
    return write_table(path, {"time": time, "vd": value, "v(vctrl)": np.full_like(time, vctrl)})


def test_chord_gain_known_answer(tmp_path):
    low = tap_run(tmp_path / "chord7_4.txt", 400.0e6, 0.540)
    high = tap_run(tmp_path / "chord7_5.txt", 406.12e6, 1.152)
    assert vco_post.chord_gain(low, high) == pytest.approx(10e6, rel=2e-3)


def test_chord_gain_of_swapped_or_falling_runs_fails(tmp_path):
    low = tap_run(tmp_path / "chord7_4.txt", 400.0e6, 0.540)
    high = tap_run(tmp_path / "chord7_5.txt", 406.12e6, 1.152)
    with pytest.raises(MeasureError, match="not above"):
        vco_post.chord_gain(high, low)
    falling = tap_run(tmp_path / "chord7_5.txt", 396.0e6, 1.152)
    with pytest.raises(MeasureError, match="falls"):
        vco_post.chord_gain(low, falling)


def test_chord_runs_of_another_band_or_missing_fail(tmp_path):
    tap_run(tmp_path / "chord7_4.txt", 400.0e6, 0.540)
    with pytest.raises(MeasureError, match="band 7"):
        vco_post.chord_runs(tmp_path, 7)
    tap_run(tmp_path / "chord7_5.txt", 406.12e6, 1.152)
    assert vco_post.chord_runs(tmp_path, 7) == [tmp_path / "chord7_4.txt",
                                                 tmp_path / "chord7_5.txt"]
    with pytest.raises(MeasureError, match="band 6"):
        vco_post.chord_runs(tmp_path, 6)
    (tmp_path / "chord7_5.txt").write_text(" time vd v(vctrl)\n 0 0.1 oops\n")
    with pytest.raises(MeasureError):
        vco_post.chord_gain(tmp_path / "chord7_4.txt", tmp_path / "chord7_5.txt")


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


# VARACTOR DRAINS
def test_drain_over_supply_known_answer(tmp_path):
    time = np.linspace(0, 150e-9, 6001)
    ones = np.ones_like(time)
    drain = 1.70 + 0.25 * np.sin(2 * np.pi * 400e6 * time)
    path = write_table(tmp_path / "f.txt", {"time": time, "v(vdd_vco)": 1.89 * ones,
                                            "v(xvco.xvaractor.xp_high)": drain})
    assert vco_post.drain_over_supply(path) == pytest.approx(0.06, abs=1e-3)
    below = write_table(tmp_path / "g.txt", {"time": time, "v(vdd_vco)": 1.89 * ones,
                                             "v(xvco.xvaractor.xp_high)": drain - 0.2})
    assert vco_post.drain_over_supply(below) == pytest.approx(-0.14, abs=1e-3)
    with pytest.raises(MeasureError):
        vco_post.drain_over_supply(tmp_path / "none.txt")


# LO BUFFER SWING
def lo_wave(time, hertz, low, high, inverted=False):
    """Square wave between low and high with edges of about a tenth of a cycle."""
    sign = -1 if inverted else 1
    share = np.clip(0.5 + 1.6 * sign * np.sin(2 * np.pi * hertz * time), 0, 1)
    return low + (high - low) * share


def lo_table(path, lo_p, lo_n, vdd=1.8, stop=80e-9):
    time = np.arange(0, stop, 100e-12)
    return write_table(path, {"time": time, "v(vdd_vco)": np.full_like(time, vdd),
                              "v(lo_p)": lo_p(time), "v(lo_n)": lo_n(time)})


def test_lo_swing_known_answer(tmp_path):
    full = lambda time: lo_wave(time, 400e6, 0.0, 1.8, inverted=True)
    square = lo_table(tmp_path / "a.txt", lambda time: lo_wave(time, 400e6, 0.09, 1.71), full)
    assert vco_post.lo_swing(square) == pytest.approx(0.90, abs=1e-6)
    sine = lo_table(tmp_path / "b.txt", lambda time: 0.9 + 0.45 * np.sin(2 * np.pi * 420e6 * time),
                    full)
    assert vco_post.lo_swing(sine) == pytest.approx(0.5, abs=0.01)
    assert vco_post.lo_swing(lo_table(tmp_path / "c.txt", full, full, vdd=3.6)) == pytest.approx(0.5)


def test_lo_swing_takes_the_weaker_output_in_either_order(tmp_path):
    weak = lambda time: lo_wave(time, 400e6, 0.3, 1.8)
    strong = lambda time: lo_wave(time, 400e6, 0.0, 1.8, inverted=True)
    assert vco_post.lo_swing(lo_table(tmp_path / "a.txt", weak, strong)) == pytest.approx(1.5 / 1.8)
    assert vco_post.lo_swing(lo_table(tmp_path / "b.txt", strong, weak)) == pytest.approx(1.5 / 1.8)


def test_lo_swing_clips_overshoot_and_reads_the_weakest_cycle(tmp_path):
    full = lambda time: lo_wave(time, 400e6, 0.0, 1.8)
    overshoot = lambda time: lo_wave(time, 400e6, -0.2, 1.5)
    assert vco_post.lo_swing(lo_table(tmp_path / "a.txt", overshoot, full)) == pytest.approx(1.5 / 1.8)

    # One cycle in the last 20 ns crests at 1.3 V; a weak cycle before the window does not count.
    def dips(time, at):
        value = lo_wave(time, 400e6, 0.0, 1.8)
        return np.where((time > at) & (time < at + 2.5e-9), np.minimum(value, 1.3), value)
    late = lo_table(tmp_path / "b.txt", lambda time: dips(time, 70e-9), full)
    assert vco_post.lo_swing(late) == pytest.approx(1.3 / 1.8)
    early = lo_table(tmp_path / "c.txt", lambda time: dips(time, 40e-9), full)
    assert vco_post.lo_swing(early) == pytest.approx(1.0)


def test_lo_swing_fails_on_bad_input(tmp_path):
    full = lambda time: lo_wave(time, 400e6, 0.0, 1.8)
    time = np.arange(0, 80e-9, 100e-12)
    missing = write_table(tmp_path / "a.txt", {"time": time, "v(vdd_vco)": np.full_like(time, 1.8),
                                               "v(lo_p)": full(time)})
    with pytest.raises(MeasureError, match="no column v\\(lo_n\\)"):
        vco_post.lo_swing(missing)
    garbled = lo_table(tmp_path / "b.txt", full, full)
    lines = garbled.read_text().splitlines()
    lines[400] = lines[400][:20] + " x"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        vco_post.lo_swing(garbled)
    stuck = lo_table(tmp_path / "c.txt", full, lambda time: np.full_like(time, 1.8))
    with pytest.raises(MeasureError, match="lo_n"):
        vco_post.lo_swing(stuck)
    with pytest.raises(MeasureError):
        vco_post.lo_swing(tmp_path / "none.txt")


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


def test_stepped_band_within_a_tie_of_the_nearest():
    table = {6: (0, 405.4e6, 0), 7: (0, 401.6e6, 0), 8: (0, 398.0e6, 0)}
    assert vco_post.check_stepped_band(table, 6) == 6
    # Band 7 is 2.05 MHz off channel 5 and band 6 1.75 MHz: within 1 MHz either way.
    assert vco_post.check_stepped_band(table, 7) == 7
    with pytest.raises(MeasureError, match="band 6 is nearest"):
        vco_post.check_stepped_band(table, 8)
    swapped = {6: (0, 405.9e6, 0), 7: (0, 403.4e6, 0)}
    with pytest.raises(MeasureError, match="band 7 is nearest"):
        vco_post.check_stepped_band(swapped, 6)
    with pytest.raises(MeasureError, match="no band runs"):
        vco_post.check_stepped_band(table, 12)


def test_nearest_band_to_channel_5():
    table = {5: (0, 409.2e6, 0), 6: (0, 405.4e6, 0), 7: (0, 401.6e6, 0)}
    assert vco_post.nearest_band(table) == 6
    assert vco_post.nearest_band({7: (0, 401.6e6, 0), 6: (0, 406.0e6, 0)}) == 7


# WHOLE BENCH
def bench_folder(folder, step_band, levels=(0.49, 0.846, 1.20), lo_levels=lambda band, point: (0.0, 1.8)):
    window_table(folder, low=0.49, high=1.20, step=10e-3)
    fine_tables(folder, low=0.49, high=1.20)
    for band in range(16):
        for point in range(3):
            hertz = 430e6 - 3.7e6 * band + 4e6 * (point - 1)
            amplitude = 0.3 + 0.01 * band
            time, value = trap_tone(hertz, constant(amplitude))
            ones = np.ones_like(time)
            drain = 1.55 + 0.02 * point + 0.4 * amplitude * np.sin(2 * np.pi * hertz * time)
            write_table(folder / f"freq{band}_{point}.txt",
                        {"time": time, "vd": value, "v(clk)": 0.9 + 0.9 * np.sign(value),
                         "v(vctrl)": levels[point] * ones, "v(vdd_vco)": 1.8 * ones,
                         "v(xvco.xvaractor.xp_high)": drain,
                         "i(vcore)": -0.85e-3 * ones, "i(vlobuf)": -0.4e-3 * ones,
                         "i(vdivbuf)": -0.02e-3 * ones, "i(vbias)": -0.06e-3 * ones,
                         "i(vvwin)": -0.003e-3 * ones,
                         "v(lo_p)": lo_wave(time, hertz, *lo_levels(band, point)),
                         "v(lo_n)": lo_wave(time, hertz, 0.0, 1.8, inverted=True)})
    startup_table(folder, logistic(1e-3, 0.4, 5e-9))
    time, value = stepped_tone(1.3e6, 25e-9)
    write_table(folder / f"step{step_band}.txt", {"time": time, "vd": value})
    middle = 430e6 - 3.7e6 * step_band
    tap_run(folder / f"chord{step_band}_4.txt", middle - 11e6 * 0.306, 0.540)
    tap_run(folder / f"chord{step_band}_5.txt", middle + 11e6 * 0.306, 1.152)
    hertz = 10 ** np.arange(4, 7.001, 0.05)
    admittance = 1 / (13.4e3 + 1 / (2j * np.pi * hertz * 1.75e-12))
    write_table(folder / "vctrl_ac.txt", {"frequency": hertz, "yr": admittance.real,
                                          "yi": admittance.imag})
    ramp_files(folder, first_low=11)


def ramp_files(folder, first_low, kept=None):
    """Ramp runs at 400 MHz from code 15 to first_low, 0.2 V plus 25 mV a code."""
    for code in range(15, first_low - 1, -1):
        level = 0.0 if code == first_low else 1.8
        time, value = tone(400e6, constant(0.2 + 0.025 * code), stop=400.5e-9, points=25)
        write_table(folder / f"ramp{code}.txt", {"time": time, "v(amp_ok)": np.full_like(time, level),
                                                 "vd": value})
    (folder / "tail_code.txt").write_text(f"tail_code\n {kept if kept is not None else first_low + 2}\n")


def test_bench_figures(tmp_path, capsys):
    bench_folder(tmp_path, 7)
    vco_post.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_low_mhz"]) == pytest.approx(430 - 3.7 * 15 - 4, rel=1e-4)
    assert float(figures["f_high_mhz"]) == pytest.approx(434, rel=1e-4)
    assert float(figures["overlap_min_pct"]) == pytest.approx(100 * (8 - 3.7) / 3.7, rel=1e-3)
    assert figures["band_ch5"] == "7"
    assert float(figures["kvco_mhz_v"]) == pytest.approx(13, rel=0.02)
    assert float(figures["chord_mhz_v"]) == pytest.approx(11, rel=2e-3)
    assert float(figures["chord_ratio"]) == pytest.approx(11 / 13, rel=0.02)
    assert float(figures["p_core_mw"]) == pytest.approx(0.85 * 1.8, rel=1e-3)
    assert float(figures["p_lobuf_mw"]) == pytest.approx(0.4 * 1.8, rel=1e-3)
    assert float(figures["f_band15_mhz"]) == pytest.approx(430 - 3.7 * 15, rel=1e-4)
    assert float(figures["p_bias_mw"]) == pytest.approx(0.06 * 1.8, rel=1e-3)
    assert float(figures["i_core_ma"]) == pytest.approx(0.85, rel=1e-3)
    assert float(figures["vwin_low_v"]) == pytest.approx(0.49, abs=0.5e-3)
    assert float(figures["vwin_high_v"]) == pytest.approx(1.20, abs=0.5e-3)
    assert float(figures["vmid_v"]) == pytest.approx(0.846)
    assert float(figures["amplitude_min_mv"]) == pytest.approx(300, rel=0.01)
    assert float(figures["amplitude_max_mv"]) == pytest.approx(450, rel=0.01)
    # Band 15 at the high threshold: 1.59 V plus 0.4 of 0.45 V, 30 mV above 1.8 V.
    assert float(figures["drain_over_vdd_mv"]) == pytest.approx(-30, abs=1)
    assert float(figures["lobuf_swing_min_pct"]) == pytest.approx(100, rel=1e-6)
    assert figures["tail_code"] == "13"
    assert figures["tail_cal_fail"] == "0"
    assert float(figures["amp_ok_high_mv"]) == pytest.approx(500, rel=0.01)
    assert float(figures["amp_ok_low_mv"]) == pytest.approx(475, rel=0.01)
    assert float(figures["amplitude_code15_band8_mv"]) == pytest.approx(575, rel=0.01)
    assert float(figures["amplitude_band15_low_mv"]) == pytest.approx(450, rel=0.01)


def test_bench_tail_code_follows_the_ramp(tmp_path, capsys):
    bench_folder(tmp_path, 7)
    for path in tmp_path.glob("ramp*.txt"):
        path.unlink()
    ramp_files(tmp_path, first_low=15, kept=15)
    vco_post.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (figures["tail_code"], figures["tail_cal_fail"]) == ("15", "1")
    assert float(figures["amp_ok_low_mv"]) == pytest.approx(575, rel=0.01)
    assert "amp_ok_high_mv" not in figures


def test_ramp_trip_refuses_a_low_read_above_a_high_one(tmp_path):
    ramp_files(tmp_path, first_low=11)
    time, value = tone(400e6, constant(0.7), stop=400.5e-9, points=25)
    write_table(tmp_path / "ramp11.txt", {"time": time, "v(amp_ok)": np.zeros_like(time), "vd": value})
    with pytest.raises(MeasureError, match="read low at 700"):
        vco_post.ramp_trip(tmp_path, 1.8)


def test_bench_fails_when_the_deck_kept_another_code(tmp_path):
    bench_folder(tmp_path, 7)
    ramp_files(tmp_path, first_low=11, kept=12)
    with pytest.raises(MeasureError, match="tail code"):
        vco_post.main(tmp_path)


def test_bench_fails_on_a_missing_or_mid_level_ramp(tmp_path):
    bench_folder(tmp_path, 7)
    (tmp_path / "tail_code.txt").unlink()
    with pytest.raises(MeasureError, match="tail_code"):
        vco_post.main(tmp_path)
    bench_folder(tmp_path, 7)
    time = np.arange(0, 400.5e-9, 1e-9)
    write_table(tmp_path / "ramp13.txt", {"time": time, "v(amp_ok)": np.full_like(time, 0.9)})
    with pytest.raises(MeasureError, match="ramp13"):
        vco_post.main(tmp_path)
    bench_folder(tmp_path, 7)
    for path in tmp_path.glob("ramp*.txt"):
        path.unlink()
    with pytest.raises(MeasureError, match="amp_ok"):
        vco_post.main(tmp_path)


@pytest.mark.parametrize("weakest", [(2, 0), (13, 2)])
def test_bench_lobuf_swing_is_the_lowest_run(tmp_path, capsys, weakest):
    # Every run's lo_p falls to between 0.1 and 0.18 V but one, which stops at 0.3 V.
    def levels(band, point):
        return (0.3, 1.8) if (band, point) == weakest else (0.1 + 0.005 * band + 0.002 * point, 1.8)
    bench_folder(tmp_path, 7, lo_levels=levels)
    vco_post.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["lobuf_swing_min_pct"]) == pytest.approx(100 * 1.5 / 1.8, rel=1e-5)


def test_bench_fails_on_a_run_without_the_lo_outputs(tmp_path):
    bench_folder(tmp_path, 7)
    path = tmp_path / "freq4_1.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(lo_p)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="freq4_1.*lo_p"):
        vco_post.main(tmp_path)


def test_bench_fails_on_runs_outside_the_window(tmp_path):
    # Runs at the old fixed 0.45 and 1.25 V, not at the measured thresholds.
    bench_folder(tmp_path, 7, levels=(0.45, 0.846, 1.25))
    with pytest.raises(MeasureError, match="freq0_0"):
        vco_post.main(tmp_path)


def test_bench_fails_on_a_step_run_of_the_wrong_band(tmp_path):
    bench_folder(tmp_path, 6)
    with pytest.raises(MeasureError, match="band 6"):
        vco_post.main(tmp_path)


def test_bench_fails_on_tap_runs_off_the_taps(tmp_path):
    bench_folder(tmp_path, 7)
    tap_run(tmp_path / "chord7_5.txt", 410e6, 1.20)
    with pytest.raises(MeasureError, match="chord7_5"):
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
    assert f".include {ROOT / 'tb' / 'vco_fixture.sp'}" in text
    assert ".param band=6 tcode=15 vc=0.45 " in text
    assert text.count("tran 1e-11 1.5e-07 0 1e-11") == 3
    assert "alterparam vc=0.846" in text and "wrdata fit_2.txt vd" in text
    assert "spice/vco_core.sp" not in text


def test_fixture_is_shared_by_bench_and_fit():
    bench = (ROOT / "tb" / "vco.sp").read_text()
    assert ".include tb/vco_fixture.sp" in bench
    fixture = (ROOT / "tb" / "vco_fixture.sp").read_text()
    assert "xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias" in fixture
    assert "ibias" not in fixture and "\nvvar " not in fixture


def test_load_deck_reads_the_oscillator_pin():
    text = vco_fit.load_deck("/x/header.sp", "/x/cells.sp", 9, 0.846)
    assert ".param band=9 tcode=15 vc=0.846 ikick=0 " in text
    assert "real(i(vosc))" in text and "ac dec 20 10k 10meg" in text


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
                               ["bias", "vwin", "ampdet", "lpf", "vco_core", "vco_bank", "vco_varactor",
                                "lobuf", "divbuf"]))
    result = vco_fit.measure(header, netlist, 8, [0.846], tmp_path / "run")
    assert 390e6 < result["frequency_hz"][0] < 410e6
    assert 0.2 < result["amplitude_v"][0] < 0.8


def test_fit_decks_carry_the_tail_code():
    assert ".param band=6 tcode=7 vc=0.45 " in vco_fit.fit_deck("h", "n", 6, [0.45], tail_code=7)
    assert " tcode=9 " in vco_fit.load_deck("h", "n", 6, 0.8, tail_code=9)
    for code in (16, -1, 7.5):
        with pytest.raises(MeasureError, match="tail code"):
            vco_fit.fit_deck("h", "n", 6, [0.45], tail_code=code)
