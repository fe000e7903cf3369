import json
import math
import subprocess
import sys
import time

import numpy as np
import pytest
from scipy import optimize, signal

from dacite_lo import noise, noise_plot
from dacite_lo.waves import MeasureError, run_ngspice

F_REF = 32e6
CARRIER = 403e6
LOOP = {"kvco_hz_per_v": 13e6, "icp_a": 20e-6, "r1": 45.5e3, "c1": 102e-12, "c2": 6.3e-12,
        "cvar": 1.6e-12, "rvar": 5e3, "n_div": 12.6140625, "f_ref": F_REF}

PARAMS = """corner tt
vdd 1.8
f_ref 32e6
vlo 0.540
vmid 0.846   # centre
vhi 1.152
vco_v 3 0.45 0.846 1.25
vco_f 0 4.00e8 4.05e8 4.10e8
vco_f 1 3.96e8 4.01e8 4.06e8
cvar 1.6e-12
rvar 5e3
icp_up 16 20.1e-6
icp_dn 16 19.9e-6
icp_up 15 18.8e-6
icp_dn 15 18.7e-6
r1 45.5e3
c1 102e-12
c2 6.3e-12
pfd_reset 4e-10
"""


# MODULATOR AFTER THE LOOP
def ntf_with_gain(out_of_band):
    """Third-order NTF (1 - z^-1)^3 / A(z) with maximally flat poles and the given gain at z = -1."""
    def gain(cutoff):
        _, denominator = signal.butter(3, cutoff, "highpass")
        return 8 / abs(np.polyval(denominator, -1)) - out_of_band
    cutoff = optimize.brentq(gain, 1e-3, 0.9)
    _, denominator = signal.butter(3, cutoff, "highpass")
    return np.array([1.0, -3.0, 3.0, -1.0]), denominator / denominator[0]


def shaped_excess(numerator, denominator, count=noise.SPECTRUM_CYCLES):
    error = np.random.default_rng(7).uniform(-0.5, 0.5, count)
    return signal.lfilter(numerator, denominator, error)


def modulator_at(excess, offset):
    transfer = noise.loop_transfer(LOOP, [offset])
    return noise.modulator_phase_noise(excess, F_REF, np.array([offset]), transfer)[0]


def test_out_of_band_gain_of_two_costs_fifteen_db_at_one_megahertz():
    pure = modulator_at(shaped_excess([1, -3, 3, -1], [1]), 1e6)
    numerator, denominator = ntf_with_gain(2.0)
    assert abs(abs(np.polyval(numerator, -1) / np.polyval(denominator, -1)) - 2) < 1e-6
    wide = modulator_at(shaped_excess(numerator, denominator), 1e6)
    difference = 10 * math.log10(wide / pure)
    assert 13 < difference < 17


def test_modulator_noise_matches_the_closed_form():
    offsets = np.array([1e4, 5e4, 2e5, 1e6, 3e6])
    transfer = noise.loop_transfer(LOOP, offsets)
    measured = noise.modulator_phase_noise(shaped_excess([1, -3, 3, -1], [1]), F_REF, offsets,
                                           transfer)
    # (2 pi)^2 / (12 f_ref) |2 sin(pi f / f_ref)|^4 |H|^2 for uniform error of one step
    expected = ((2 * np.pi) ** 2 / (12 * F_REF) * (2 * np.sin(np.pi * offsets / F_REF)) ** 4
                * np.abs(transfer["closed"]) ** 2)
    # the lowest offsets average the fewest bins, which scatter by about 1.5 dB
    assert np.all(np.abs(10 * np.log10(measured / expected)) < np.where(offsets < 2e4, 2.0, 1.0))


def closed_form_count(offsets):
    """One-sided PSD of the count of (1 - z^-1)^3 shaped uniform error of one step."""
    return 2 / (12 * F_REF) * (2 * np.sin(np.pi * offsets / F_REF)) ** 4


def excess_with_count_tone(amplitude, frequency):
    excess = shaped_excess([1, -3, 3, -1], [1])
    tone = amplitude * np.sin(2 * np.pi * frequency * np.arange(len(excess)) / F_REF)
    return excess + np.diff(tone, prepend=0.0)


def test_modulator_tone_leaks_into_the_lowest_bins_only(monkeypatch):
    bin_width = F_REF / noise.SPECTRUM_SEGMENT
    excess = excess_with_count_tone(1e-7, 1.5 * bin_width)
    far = np.array([10, 14, 20, 40]) * bin_width
    level = noise.modulator_count_psd(excess, F_REF, far)
    assert np.all(np.abs(10 * np.log10(level / closed_form_count(far))) < 2.0)
    # Three bins up, the window's main lobe carries the tone far above the shaped noise.
    monkeypatch.setattr(noise, "LOWEST_BIN", 3)
    near = np.array([3 * bin_width])
    level = noise.modulator_count_psd(excess, F_REF, near)
    assert 10 * np.log10(level / closed_form_count(near))[0] > 20


def test_modulator_offset_below_the_tenth_bin_fails():
    bin_width = F_REF / noise.SPECTRUM_SEGMENT
    excess = shaped_excess([1, -3, 3, -1], [1])
    noise.modulator_count_psd(excess, F_REF, np.array([10 * bin_width, 1e6]))
    with pytest.raises(MeasureError):
        noise.modulator_count_psd(excess, F_REF, np.array([9.5 * bin_width, 1e6]))


def test_budget_offsets_start_at_the_tenth_bin():
    assert noise.OFFSETS[0] >= noise.LOWEST_BIN * F_REF / noise.SPECTRUM_SEGMENT


def test_modulator_rejects_a_short_sequence():
    transfer = noise.loop_transfer(LOOP, [1e6])
    with pytest.raises(MeasureError):
        noise.modulator_phase_noise(np.zeros(100), F_REF, np.array([1e6]), transfer)


# JITTER
def test_flat_floor_gives_known_jitter():
    offsets = np.logspace(3, 7, 161)
    jitter = noise.integrated_jitter(offsets, np.full_like(offsets, 1e-10), CARRIER)
    # 2 x 1e-10 x (1e7 - 1e4) rad^2 at 403 MHz
    assert jitter * 1e12 == pytest.approx(17.65, abs=0.05)


def test_jitter_needs_the_whole_band():
    offsets = np.logspace(5, 7, 81)
    with pytest.raises(MeasureError):
        noise.integrated_jitter(offsets, np.full_like(offsets, 1e-10), CARRIER)


def test_jitter_rejects_a_garbled_spectrum():
    offsets = np.logspace(3, 7, 161)
    level = np.full_like(offsets, 1e-10)
    level[40] = np.nan
    with pytest.raises(MeasureError):
        noise.integrated_jitter(offsets, level, CARRIER)
    with pytest.raises(MeasureError):
        noise.integrated_jitter(offsets[::-1], np.full_like(offsets, 1e-10), CARRIER)


def test_spot_reads_one_megahertz():
    offsets = np.logspace(3, 7, 161)
    level = 1e-6 / offsets ** 2
    assert 10 * math.log10(noise.spot(offsets, level)) == pytest.approx(-180.0, abs=0.01)


# ISF COMBINATION
PHASES = 2 * np.pi * np.arange(32) / 32
MADE_UP_ISF = 0.6 * np.cos(PHASES) + 0.3 * np.sin(2 * PHASES) + 0.1   # rms^2 = 0.18 + 0.045 + 0.01


def test_white_noise_goes_with_the_isf_rms():
    offsets = np.array([1e5, 1e6])
    white = np.full(32, 1e-22)
    result = noise.combine_isf(offsets, MADE_UP_ISF, 1e-12, white, np.zeros((0, 32, 2)))
    expected = 0.235 * 1e-22 / (2 * 1e-24 * (2 * np.pi * offsets) ** 2)
    assert result == pytest.approx(expected, rel=1e-9)


def test_flicker_goes_with_the_isf_dc_term():
    offsets = np.array([1e5, 1e6])
    flicker = np.broadcast_to(1e-18 / offsets, (1, 32, 2))
    result = noise.combine_isf(offsets, MADE_UP_ISF, 1e-12, np.zeros(32), flicker)
    expected = 0.01 * 1e-18 / offsets / (2 * 1e-24 * (2 * np.pi * offsets) ** 2)
    assert result == pytest.approx(expected, rel=1e-9)


def test_isf_combination_rejects_bad_shapes():
    with pytest.raises(MeasureError):
        noise.combine_isf([1e6], MADE_UP_ISF, 1e-12, np.ones(31), np.zeros((0, 32, 1)))
    with pytest.raises(MeasureError):
        noise.combine_isf([1e6], MADE_UP_ISF, 1e-12, -np.ones(32), np.zeros((0, 32, 1)))


def test_kicks_give_the_phase_shift_and_its_sign():
    period = 2.5e-9
    time = np.arange(0, 200 * period, period / 100)
    kicks = np.array([40.3, 80.55, 120.8]) * period
    shifts = np.array([0.01, -0.004, 0.002])                 # rad, an advance is positive
    phase = 2 * np.pi * time / period
    for when, shift in zip(kicks, shifts):
        phase = phase + shift * (time > when)
    found_phases, found_shifts, found_period = noise.isf_from_kicks(time, np.sin(phase), kicks, 1e-13)
    assert found_shifts * 1e-13 == pytest.approx(shifts, abs=2e-5)
    assert found_phases / (2 * np.pi) == pytest.approx([0.3, 0.55, 0.8], abs=0.01)
    assert found_period == pytest.approx(period, rel=1e-3)


def test_kicks_are_read_through_a_drifting_frequency():
    period = 2.5e-9
    time = np.arange(0, 120 * period, period / 100)
    kicks = (20.25 + 8.125 * np.arange(10)) * period
    shifts = 0.004 * np.cos(2 * np.pi * np.arange(10) / 10)
    # frequency settling by 100 ppm over the run, about 0.1 rad of phase
    phase = 2 * np.pi * time / period + 1.6e-4 * np.pi * (time / time[-1]) ** 2 * 120
    for when, shift in zip(kicks, shifts):
        phase = phase + shift * (time > when)
    _, found, _ = noise.isf_from_kicks(time, np.sin(phase), kicks, 1e-13)
    assert found * 1e-13 == pytest.approx(shifts, abs=1e-4)


def test_kicks_too_close_to_read_fail():
    period = 2.5e-9
    time = np.arange(0, 60 * period, period / 100)
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(time, np.sin(2 * np.pi * time / period), np.array([20.3, 23.3]) * period,
                             1e-13)


def test_fourier_fit_returns_the_made_up_isf():
    fitted = noise.fourier_fit(PHASES, MADE_UP_ISF, 3, PHASES[::2])
    assert fitted == pytest.approx(MADE_UP_ISF[::2], abs=1e-9)


# SPUR SEARCH
def tone(level_dbc, frequency, count=1 << 15):
    beta = 2 * 10 ** (level_dbc / 20)
    return beta * np.sin(2 * np.pi * frequency * np.arange(count) / F_REF + 0.3)


def test_spur_search_finds_a_tone_at_its_level_and_offset():
    level, offset, _ = noise.spur_search(tone(-50.0, 1.2345e6), F_REF)
    assert level == pytest.approx(-50.0, abs=0.1)
    assert offset == pytest.approx(1.2345e6, abs=2e3)


@pytest.mark.parametrize("first, second", [(-55.0, -62.0), (-62.0, -55.0)])
def test_spur_search_keeps_the_larger_tone_in_both_orders(first, second):
    phase = tone(first, 150e3) + tone(second, 3.1e6)
    level, offset, _ = noise.spur_search(phase, F_REF)
    assert level == pytest.approx(max(first, second), abs=0.1)
    assert offset == pytest.approx(150e3 if first > second else 3.1e6, abs=2e3)


def test_spur_search_rejects_a_garbled_sequence():
    phase = tone(-50.0, 1e6)
    phase[10] = np.inf
    with pytest.raises(MeasureError):
        noise.spur_search(phase, F_REF)
    with pytest.raises(MeasureError):
        noise.spur_search(phase[:100], F_REF)


def white_phase(level_dbc_per_bin, count=1 << 16, seed=0):
    """White phase noise whose mean sideband power in one bin of the flattop spectrum is
    level_dbc_per_bin: a bin holds the window's noise bandwidth of 3.77 bins."""
    sigma = math.sqrt(10 ** (level_dbc_per_bin / 10) * count / noise.FLATTOP_NOISE_BINS)
    return np.random.default_rng(seed).normal(0, sigma, count)


def test_spur_floor_of_white_noise():
    # 496 bins around the worst give 132 independent ones, whose largest stands ln 132 + 0.58 =
    # 5.46 times (7.4 dB) above the mean
    level, _, floor = noise.spur_search(white_phase(-90.0), F_REF)
    assert floor == pytest.approx(-90.0 + 7.4, abs=1.0)
    assert noise.below_floor(level, floor)


@pytest.mark.parametrize("line, below", [(-80.0, True), (-70.0, False)])
def test_spur_line_against_the_floor(line, below):
    phase = white_phase(-90.0) + tone(line, 1.5e6, 1 << 16)
    level, offset, floor = noise.spur_search(phase, F_REF)
    assert noise.below_floor(level, floor) is below
    if not below:
        assert level == pytest.approx(line, abs=1.0)
        assert offset == pytest.approx(1.5e6, abs=2e3)


def spur_record(level, floor):
    return {"frac_spur_dbc": level, "frac_spur_floor_dbc": floor, "frac_spur_offset_hz": 120.6e3,
            "frac_spur_channel": 7, "frac_spur_mismatch": -0.02}


def test_spur_line_says_below_the_noise_floor():
    assert "below the noise floor" in noise.spur_line(spur_record(-70.0, -74.0))
    line = noise.spur_line(spur_record(-60.0, -74.0))
    assert "below" not in line and "14.0 dB above the noise floor" in line and "-2.0 %" in line


# PUMP CURVE
def test_linear_pump_known_charges():
    pump = noise.linear_pump(21e-6, 19e-6, 4e-10)
    # both legs conduct for the reset pulse, so 2 uA for 0.4 ns leaves 0.8 fC at zero offset
    assert pump(0.0) == pytest.approx(0.8e-15)
    assert pump(2e-9) == pytest.approx(0.8e-15 + 42e-15)
    assert pump(-0.25e-9) == pytest.approx(0.8e-15 - 4.75e-15)
    assert pump(-3e-9) == pytest.approx(0.8e-15 - 57e-15)
    assert pump.slopes() == pytest.approx((21e-6, 19e-6))


def test_pump_curve_reads_the_model_file(tmp_path):
    path = tmp_path / "pump_charge.txt"
    path.write_text("offset_s charge_c\n-1e-9 -18e-15\n-0.5e-9 -8e-15\n0 2e-15\n0.5e-9 12.5e-15\n1e-9 22e-15\n")
    pump = noise.read_pump_curve(path, 20e-6, 20e-6)
    assert pump.slopes() == pytest.approx((21e-6, 20e-6))
    assert pump(0.75e-9) == pytest.approx(17.25e-15)
    assert pump(3e-9) == pytest.approx(22e-15 + 40e-15)


@pytest.mark.parametrize("text", [
    "",
    "offset_s charge_c\n-1e-9 -18e-15\n0 2e-15\n",
    "offset_s charge_c\n-1e-9 -18e-15\n-0.5e-9 -8e-15\n0.5e-9 12.5e-15\n1e-9 22e-15\n",
    "offset_s charge_c\n-1e-9 -18e-15\n0 2e-15\n0.5e-9 -12.5e-15\n",
    "offset_s charge_c\n-1e-9 -18e-15\n0 2e-15\n0.5e-9 1x.5e-15\n",
    "offset_s charge\n-1e-9 -18e-15\n0 2e-15\n0.5e-9 12.5e-15\n",
])
def test_garbled_pump_curve_fails(tmp_path, text):
    path = tmp_path / "pump_charge.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read_pump_curve(path, 20e-6, 20e-6)
    with pytest.raises(MeasureError):
        noise.read_pump_curve(tmp_path / "absent.txt", 20e-6, 20e-6)


@pytest.mark.parametrize("mismatch", [0.04, -0.04])
def test_mismatched_curve_takes_the_budget(mismatch):
    # measured: up 21 uA and down 19 uA near zero, bending to 20 uA either way beyond 1 ns
    pump = noise.PumpCurve([-3e-9, -1e-9, -0.5e-9, 0, 0.5e-9, 1e-9, 3e-9],
                           [-58.5e-15, -18.5e-15, -9e-15, 0.5e-15, 11e-15, 21.5e-15, 61.5e-15], 20e-6, 20e-6)
    changed = pump.mismatched(mismatch, 4e-10)
    up, down = changed.slopes()
    assert up == pytest.approx(20e-6 * (1 + mismatch / 2))
    assert down == pytest.approx(20e-6 * (1 - mismatch / 2))
    # from +10 % to the budget, the reset pulse's 0.4 ns carries (mismatch - 0.1) * 20 uA
    assert changed(0.0) == pytest.approx(0.5e-15 + (mismatch - 0.1) * 20e-6 * 4e-10)
    # each side keeps its shape: beyond 1 ns the slope is 20/21 or 20/19 of that near zero
    assert (changed(3e-9) - changed(1e-9)) / 2e-9 == pytest.approx(up * 20 / 21)
    assert (changed(-1e-9) - changed(-3e-9)) / 2e-9 == pytest.approx(down * 20 / 19)


def periodic_ratios(steps, count=noise.SPUR_WARMUP + noise.SPUR_CYCLES):
    return 12 + np.tile(steps, count // len(steps) + 1)[:count]


@pytest.mark.parametrize("mismatch", [0.02, -0.05])
def test_mismatch_spur_of_a_periodic_pattern_matches_the_closed_form(mismatch):
    # The divider steps 12 +1 +1 +1 +1 -1 ... so the count of extra oscillator cycles runs the
    # triangle 0 1 2 3 4 3 2 1 0 -1 .. -4 .. -1 over 16 reference cycles, and fb's delay is
    # d(n) = count(n) T with T = 1 / (12 f_ref). A pump of i0 (1 + m/2) up and i0 (1 - m/2) down
    # gives i0 d + (m/2) i0 |d|. The first term holds odd harmonics of f_ref / 16 only, while |d|
    # repeats every 8 cycles, so its fundamental at f_ref / 8 (4 MHz) is the mismatch's line alone.
    # For the 8-cycle triangle 0 1 2 3 4 3 2 1 that fundamental is 2 / (8 sin^2(pi / 8)) = 1.707
    # (the DFT of a triangle), so the charge a cycle carries a tone of q = (|m|/2) i0 1.707 T. At
    # 4 MHz, twenty times the loop bandwidth, the loop no longer acts: the mean current q f_ref
    # drives the filter's impedance Z (C2 beside R1 + C1 and Rvar + Cvar), the oscillator turns the
    # voltage into frequency, and the phase tone is beta = Kvco |Z| q f_ref / f. Each sideband is
    # beta / 2. The sampled loop puts an image from 28 MHz on top, under 1 dB.
    i0, frequency = 20e-6, F_REF / 8
    steps = [1, 1, 1, 1, -1, -1, -1, -1, -1, -1, -1, -1, 1, 1, 1, 1]
    loop = dict(LOOP, n_div=12.0)
    pump = noise.linear_pump(i0 * (1 + mismatch / 2), i0 * (1 - mismatch / 2), 4e-10)
    trace = noise.spur_run(periodic_ratios(steps), 0.0, loop, pump)
    level, offset, _ = noise.spur_search(trace, F_REF, low=0.9 * frequency, high=1.1 * frequency)

    charge = abs(mismatch) / 2 * i0 * 2 / (8 * math.sin(math.pi / 8) ** 2) / (12 * F_REF)
    s = 2j * math.pi * frequency
    impedance = 1 / (s * LOOP["c2"] + 1 / (LOOP["r1"] + 1 / (s * LOOP["c1"]))
                     + 1 / (LOOP["rvar"] + 1 / (s * LOOP["cvar"])))
    beta = LOOP["kvco_hz_per_v"] * abs(impedance) * charge * F_REF / frequency
    assert offset == pytest.approx(frequency, abs=1e3)
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=2.0)


def test_matched_pump_leaves_no_line_in_the_periodic_pattern():
    steps = [1, 1, 1, 1, -1, -1, -1, -1, -1, -1, -1, -1, 1, 1, 1, 1]
    trace = noise.spur_run(periodic_ratios(steps), 0.0, dict(LOOP, n_div=12.0),
                           noise.linear_pump(20e-6, 20e-6, 4e-10))
    level, _, _ = noise.spur_search(trace, F_REF, low=3.6e6, high=4.4e6)
    assert level < -150


def test_pump_mismatch_raises_the_fractional_spur():
    frac = 0.6140625
    excess = shaped_excess([1, -3, 3, -1], [1], noise.SPUR_WARMUP + noise.SPUR_CYCLES)
    ratios = 12 + frac + excess
    loop = dict(LOOP, n_div=12 + frac)
    matched = noise.spur_search(noise.spur_run(ratios, frac, loop, noise.linear_pump(20e-6, 20e-6, 4e-10)), F_REF)
    mismatched = noise.spur_search(noise.spur_run(ratios, frac, loop, noise.linear_pump(22e-6, 18e-6, 4e-10)),
                                   F_REF)
    assert mismatched[0] > matched[0] + 6


@pytest.mark.parametrize("stronger", [0.03, -0.03])
def test_mismatched_spurs_keep_the_worse_sign(monkeypatch, stronger):
    def spurs(sequences, loop, pump):
        up, down = pump.slopes()
        worse = (up > down) == (stronger > 0)
        return {0: (-55.0 if worse else -60.0, 1e5, -70.0), 1: (-65.0 if worse else -58.0, 2e5, -70.0)}
    monkeypatch.setattr(noise, "fractional_spurs", spurs)
    result = noise.mismatched_spurs({}, LOOP, noise.linear_pump(20e-6, 20e-6, 4e-10), 4e-10, 0.03)
    assert result[0] == (-55.0, 1e5, -70.0, pytest.approx(stronger))
    assert result[1] == (-58.0, 2e5, -70.0, pytest.approx(-stronger))


# LOOP
def test_loop_error_and_closed_loop_add_to_one():
    transfer = noise.loop_transfer(LOOP, np.logspace(3, 7, 9))
    assert np.allclose(transfer["error"] + transfer["closed"], 1)
    assert abs(transfer["closed"][0]) == pytest.approx(1, abs=0.02)
    assert abs(transfer["error"][-1]) == pytest.approx(1, abs=0.02)


def test_vctrl_current_noise_reaches_the_phase_through_the_gain():
    transfer = {"impedance": np.array([1e3]), "error": np.array([1.0])}
    # 1e-24 A^2/Hz into 1 kOhm is 1e-18 V^2/Hz, 10 MHz/V makes 1e-4 Hz^2/Hz, at 1 MHz 1e-16 rad^2/Hz
    level = noise.current_to_phase(np.array([1e6]), 1e-24, transfer, 10e6)
    assert level[0] == pytest.approx(5e-17, rel=1e-9)


def test_spur_run_with_a_reversed_gain_fails():
    frac = 0.6140625
    excess = shaped_excess([1, -3, 3, -1], [1], noise.SPUR_WARMUP + noise.SPUR_CYCLES)
    loop = dict(LOOP, n_div=12 + frac, kvco_hz_per_v=-LOOP["kvco_hz_per_v"])
    with pytest.raises(MeasureError):
        noise.spur_run(12 + frac + excess, frac, loop, noise.linear_pump(20e-6, 20e-6, 4e-10))


# PARAMETER FILE
def test_parameter_file_is_read(tmp_path):
    path = tmp_path / "noise_params.txt"
    path.write_text(PARAMS)
    params = noise.read_params(path)
    assert params["vmid"] == 0.846
    assert params["icp_up"][16] == 20.1e-6 and params["icp_dn"][16] == 19.9e-6
    assert noise.pump_code(params, 18.8e-6) == 15
    assert noise.lock_point(params, 4.025e8) == (1, pytest.approx(0.9672, abs=1e-3))
    assert noise.lock_point(params, 4.07e8)[0] == 0


@pytest.mark.parametrize("change", [
    ("vmid 0.846   # centre\n", ""),
    ("vmid 0.846", "vmid 0.8x6"),
    ("vco_f 1 3.96e8 4.01e8 4.06e8\n", "vco_f 1 3.96e8 4.01e8\n"),
    ("vco_v 3 0.45 0.846 1.25", "vco_v 3 0.45 1.25 0.846"),
    ("icp_dn 16 19.9e-6", "icp_dn 16"),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "noise_params.txt"
    path.write_text(PARAMS.replace(*change))
    with pytest.raises(MeasureError):
        noise.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_params(tmp_path / "absent.txt")


def test_out_of_range_frequency_finds_no_band(tmp_path):
    path = tmp_path / "noise_params.txt"
    path.write_text(PARAMS)
    with pytest.raises(MeasureError):
        noise.lock_point(noise.read_params(path), 4.2e8)


def test_budget_refuses_an_incomplete_loop(tmp_path):
    with pytest.raises(MeasureError):
        noise.budget(tmp_path, tmp_path / "h", tmp_path / "n", 1.8, dict(LOOP))
    complete = dict(LOOP, params_path="p", pump_charge="c")
    with pytest.raises(MeasureError, match="tail_code"):
        noise.budget(tmp_path, tmp_path / "h", tmp_path / "n", 1.8, complete)


def test_oscillator_fixture_drives_the_tail_code():
    text = noise.oscillator_fixture("h", "n", 8, 6)
    assert "vt0 ts0 0 0\n" in text and "vt3 ts3 0 0\n" in text
    assert "vt1 ts1 0 {vdd}\n" in text and "vt2 ts2 0 {vdd}\n" in text
    assert "rt2 ts2 tail2 1k" in text
    assert "vb3 bs3 0 {vdd}" in text and "vb0 bs0 0 0\n" in text
    text = noise.oscillator_fixture("h", "n", 8, 9)
    assert "vt0 ts0 0 {vdd}\n" in text and "vt1 ts1 0 0\n" in text and "vt3 ts3 0 {vdd}\n" in text


# NGSPICE OUTPUT
RAW = """Title: made-up noise run
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xcp.xa.msky130_fd_pr__nfet_01v8\tvoltage^2-density
\t2\tonoise.m.xcp.xa.msky130_fd_pr__nfet_01v8.1overf\tvoltage^2-density
\t3\tonoise.m.xcp.xa.msky130_fd_pr__nfet_01v8.id\tvoltage^2-density
\t4\tonoise_r.xlpf.xr1.x0.rbody\tvoltage^2-density
\t5\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1e3
\t3e-20
\t2e-20
\t1e-20
\t4e-22
\t3.04e-20
 1\t1e6
\t1.1e-20
\t1e-21
\t1e-20
\t4e-22
\t1.14e-20
"""


def test_device_noise_groups_and_splits_flicker(tmp_path):
    path = tmp_path / "noise_case.raw"
    path.write_text(RAW)
    devices = noise.device_noise(noise.read_raw(path), {"xcp": "pump", "xlpf": "r1"})
    assert len(devices) == 2
    pump = devices["onoise.m.xcp.xa.msky130_fd_pr__nfet_01v8"]
    assert pump["group"] == "pump"
    assert pump["flicker"] == pytest.approx([2e-20, 1e-21])
    assert devices["onoise_r.xlpf.xr1.x0.rbody"]["group"] == "r1"


def test_device_noise_that_does_not_add_up_fails(tmp_path):
    path = tmp_path / "noise_case.raw"
    path.write_text(RAW.replace("3.04e-20", "6e-20"))
    with pytest.raises(MeasureError):
        noise.device_noise(noise.read_raw(path), {"xcp": "pump"})


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise_case.raw"
    path.write_text(RAW[:-40])
    with pytest.raises(MeasureError):
        noise.read_raw(path)


def test_loop_from_params_reads_the_gain_off_the_band(tmp_path):
    path = tmp_path / "noise_params.txt"
    path.write_text(PARAMS)
    loop = noise.loop_from_params(noise.read_params(path), 5, 16)
    assert loop["n_div"] == pytest.approx(12.6140625)
    assert loop["kvco_hz_per_v"] == pytest.approx(5e6 / 0.396, rel=1e-6)
    assert loop["icp_a"] == pytest.approx(20e-6)
    with pytest.raises(MeasureError):
        noise.loop_from_params(noise.read_params(path), 5, 17)


def test_coil_noise_is_its_parallel_loss_and_half_the_substrate():
    kt4 = 4 * 1.380649e-23 * 300.15
    omega = 2 * np.pi * 403e6
    parallel = (omega * 16e-9) ** 2 / 4.05
    substrate = 200 * (1 + (1 / (omega * 100e-15 * 200)) ** 2)
    expected = kt4 / parallel + kt4 / substrate / 2
    assert noise.coil_current_noise(27.0, 403e6) == pytest.approx(expected, rel=1e-6)


# TANK CURRENTS
TANK_DECK = """made-up tank noise, {title}
vhp outp 0 dc 0 ac 1
vhn outn 0 dc 0
{sense}
{source}
.options sparse
.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(ndiff) vhp lin 3 1e8 2e8 1
setplot noise1
write diff.raw
destroy all
noise v(noutp) vhp lin 3 1e8 2e8 1
setplot noise1
write outp.raw
.endc
.end
"""


def tank_currents(folder, source):
    folder.mkdir()
    deck = folder / "tank.sp"
    deck.write_text(TANK_DECK.format(title=folder.name, sense=noise.tank_sense(), source=source))
    run_ngspice(deck, folder, timeout_s=60)
    return (noise.read_raw(folder / "diff.raw")["onoise_spectrum"][0],
            noise.read_raw(folder / "outp.raw")["onoise_spectrum"][0])


def test_source_across_the_tank_against_one_side(tmp_path):
    kt4 = 4 * 1.380649e-23 * 300.15
    across = tank_currents(tmp_path / "across", "rnoise outp outn 1k")
    side = tank_currents(tmp_path / "side", "rnoise outp 0 1k")
    other = tank_currents(tmp_path / "other", "rnoise outn 0 1k")
    # across the tank the whole current is differential, one side gives half of it
    assert across == pytest.approx((kt4 / 1e3, kt4 / 1e3), rel=1e-3)
    assert side == pytest.approx((kt4 / 4e3, kt4 / 1e3), rel=1e-3)
    assert other[0] == pytest.approx(side[0], rel=1e-3)
    assert other[1] < 1e-6 * side[1]


ODD_ISF = 0.6 * np.cos(PHASES) + 0.2 * np.sin(3 * PHASES)           # outn's is minus outp's


def test_differential_sensitivity_of_an_odd_isf():
    assert noise.differential_isf(ODD_ISF) == pytest.approx(2 * ODD_ISF, abs=1e-12)
    even = 0.3 * np.cos(2 * PHASES) + 0.1
    assert noise.differential_isf(ODD_ISF + even) == pytest.approx(2 * ODD_ISF, abs=1e-12)


def test_white_tank_noise_across_the_tank_is_four_times_one_side():
    offsets = np.array([1e6])
    level = 1e-22
    across = noise.tank_phase_noise(offsets, ODD_ISF, np.full(32, level), np.zeros((0, 32, 1)))
    side = noise.tank_phase_noise(offsets, ODD_ISF, np.full(32, level / 4), np.zeros((0, 32, 1)))
    mean_square = 0.6 ** 2 / 2 + 0.2 ** 2 / 2
    # one side alone: the outp sensitivity on its own current, exactly
    assert side == pytest.approx(mean_square * level / (2 * (2 * np.pi * offsets) ** 2), rel=1e-9)
    assert across == pytest.approx(4 * side, rel=1e-9)


def test_flicker_takes_both_sides_of_the_dc_term():
    offsets = np.array([1e5])
    flicker = np.full((1, 32, 1), 1e-20)
    result = noise.tank_phase_noise(offsets, ODD_ISF + 0.1, np.zeros(32), flicker)
    assert result == pytest.approx(4 * 0.1 ** 2 * 1e-20 / (2 * (2 * np.pi * offsets) ** 2), rel=1e-9)


def test_tank_noise_needs_an_even_phase_count():
    with pytest.raises(MeasureError):
        noise.differential_isf(np.ones(15))
    with pytest.raises(MeasureError):
        noise.tank_phase_noise([1e6], ODD_ISF, np.ones(31), np.zeros((0, 32, 1)))


def test_header_gives_temperature_and_supply(tmp_path):
    header = tmp_path / "noise_header.spice"
    header.write_text("* corner\n.option seed=1\n.temp 85\n.param vdd=1.71\n")
    assert noise.header_temperature(header) == 85.0
    assert noise.header_supply(header) == 1.71
    header.write_text("* corner\n.param vdd=1.71\n")
    with pytest.raises(MeasureError):
        noise.header_temperature(header)


# PLOT
def budget_record(offsets):
    level = list(-100 - 20 * np.log10(offsets / 1e4))
    return {"offsets_hz": list(offsets), "total_dbc_hz": level,
            "sources_dbc_hz": {name: level for name in noise_plot.SOURCES},
            "pn_1mhz_dbc_hz": -140.0, "jitter_ps": 1.0, "corner": "slow", "channel": 5,
            "params_path": "params.txt", "reference_floor_dbc_hz": -150.0,
            "reference_in_band_dbc_hz": -128.0, "f_ref_hz": 32e6, "left_out": noise.LEFT_OUT}


def test_plot_is_written(tmp_path):
    (tmp_path / "noise_budget.json").write_text(json.dumps(budget_record(np.logspace(3.5, 7, 141))))
    noise_plot.plot(tmp_path, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 10000


def test_missing_budget_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_plot.read_budget(tmp_path)


def test_budget_without_a_source_fails(tmp_path):
    record = budget_record(np.logspace(3.5, 7, 141))
    del record["sources_dbc_hz"]["pump"]
    (tmp_path / "noise_budget.json").write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        noise_plot.read_budget(tmp_path)


def test_budget_without_its_jitter_fails(tmp_path):
    record = budget_record(np.logspace(3.5, 7, 141))
    del record["jitter_ps"]
    (tmp_path / "noise_budget.json").write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        noise_plot.read_budget(tmp_path)


@pytest.mark.parametrize("key", ["reference_floor_dbc_hz", "reference_in_band_dbc_hz", "left_out"])
def test_budget_without_its_reference_floor_or_left_out_note_fails(tmp_path, key):
    record = budget_record(np.logspace(3.5, 7, 141))
    del record[key]
    (tmp_path / "noise_budget.json").write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        noise_plot.read_budget(tmp_path)


def test_edge_jitter_level_known():
    # (2 pi 403 MHz 1 ps)^2 / 32 MHz
    level = noise.edge_jitter_level(1e-12, 403e6, F_REF)
    assert 10 * math.log10(level) == pytest.approx(-126.97, abs=0.02)
    assert noise.edge_jitter_level(2e-12, 403e6, F_REF) == pytest.approx(4 * level)
    with pytest.raises(MeasureError):
        noise.edge_jitter_level(0.0, 403e6, F_REF)


def test_budget_lines_state_the_floor_and_what_is_left_out():
    record = budget_record(np.logspace(3.5, 7, 141))
    record["edge_jitter_1ps_dbc_hz"] = -127.0
    lines = noise.budget_lines(record)
    assert "reference floor assumed -150 dBc/Hz at 32 MHz" in lines[0]
    assert "-128.0 dBc/Hz at the output" in lines[0]
    assert lines[1].startswith("divider and PFD timing noise left out")
    with pytest.raises(KeyError):
        noise.budget_lines({key: value for key, value in record.items() if key != "left_out"})


def test_garbled_budget_fails(tmp_path):
    (tmp_path / "noise_budget.json").write_text('{"offsets_hz": [1, 2')
    with pytest.raises(MeasureError):
        noise_plot.read_budget(tmp_path)


# RUN TIMES
def test_stage_times_count_a_child_process(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "STAGE_TIMES", {})
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"
    with noise.timed("child"):
        subprocess.run([sys.executable, "-c", busy], check=True)
    with noise.timed("idle"):
        time.sleep(0.2)
    wall, cpu = noise.STAGE_TIMES["child"]
    assert 0.25 < cpu < wall + 0.05
    wall, cpu = noise.STAGE_TIMES["idle"]
    assert wall >= 0.2 and cpu < 0.05
    noise.write_times(tmp_path / "run_times.txt")
    lines = (tmp_path / "run_times.txt").read_text().splitlines()
    assert lines[0].split() == ["stage", "wall_s", "cpu_s"]
    assert [line.split()[0] for line in lines[1:]] == ["child", "idle"]


def test_spot_reads_the_adjacent_channel_offsets():
    offsets = np.logspace(3, 7, 161)
    level = 1e-6 / offsets ** 2
    readings = [10 * math.log10(noise.spot(offsets, level, offset)) for offset in noise.ADJACENT_OFFSETS]
    assert readings == pytest.approx([-166.02, -169.54], abs=0.01)
    with pytest.raises(MeasureError):
        noise.spot(offsets[100:], level[100:], noise.ADJACENT_OFFSETS[0])
