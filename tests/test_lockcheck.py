import numpy as np
import pytest

from dacite_lo import lockcheck
from dacite_lo.waves import MeasureError

T_VCO = 1 / 403.65e6


def test_settle_time_exponential():
    t_ref = 31.25e-9
    times = np.arange(2000) * t_ref
    tau = 2e-6
    response = np.where(times >= 10e-6, np.exp(-(times - 10e-6) / tau), 0.0)
    settle = lockcheck.settle_time(times, response, 10e-6)
    # the 16-cycle mean falls to 5 % when exp(-t/tau) averaged over the window reaches it
    k = np.arange(16)
    analytic = None
    for start in range(1000):
        mean = np.mean(np.exp(-(start + k) * t_ref / tau))
        if mean <= 0.05:
            analytic = (start + 15) * t_ref
            break
    assert settle == pytest.approx(analytic, abs=1e-12)
    assert settle == pytest.approx(tau * np.log(20), rel=0.1)


def test_settle_time_late_excursion_counts():
    times = np.arange(1000) * 31.25e-9
    response = np.zeros(1000)
    response[:20] = 1
    response[500:520] = 0.5
    settle = lockcheck.settle_time(times, response, 0.0)
    assert settle > 500 * 31.25e-9


def test_settle_time_unsettled_fails():
    times = np.arange(200) * 31.25e-9
    with pytest.raises(MeasureError):
        lockcheck.settle_time(times, np.ones(200), 0.0)
    with pytest.raises(MeasureError):
        lockcheck.settle_time(times, np.ones(100), 0.0)


def test_mean_power_sign_and_scale():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -1e-3)
    assert lockcheck.mean_power(time, current, 1.8, 0, 1e-6) == pytest.approx(1.8e-3)
    with pytest.raises(MeasureError):
        lockcheck.mean_power(time, current, 1.8, 2e-6, 3e-6)


# MODULATOR SEQUENCE
def test_read_sequence(tmp_path):
    path = tmp_path / "sequence.txt"
    path.write_text("12\n13\n11\n15\n")
    assert lockcheck.read_sequence(path, 3) == [12, 13, 11]
    with pytest.raises(MeasureError):
        lockcheck.read_sequence(path, 5)


@pytest.mark.parametrize("text", ["12\n13x\n", "12\n17\n", ""])
def test_garbled_sequence_fails(tmp_path, text):
    path = tmp_path / "sequence.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        lockcheck.read_sequence(path, 2)


def test_missing_sequence_fails(tmp_path):
    with pytest.raises(MeasureError):
        lockcheck.read_sequence(tmp_path / "none.txt", 2)


def divider_edges(ratios, delay=0.4e-9):
    clk = np.arange(0, sum(ratios) + 5) * T_VCO
    starts = np.concatenate([[0], np.cumsum(ratios)])
    return clk, clk[starts] + delay


def test_counted_ratios_follow_the_sequence():
    ratios = [12, 13, 9, 16, 12, 14]
    clk, div = divider_edges(ratios)
    counts = lockcheck.counted_ratios(clk, div)
    assert counts.tolist() == ratios
    assert lockcheck.sequence_errors(counts, ratios + [12]) == (0, 6, 5)


def test_one_cycle_slip_is_one_error():
    clk, div = divider_edges([12, 14, 12])
    counts = lockcheck.counted_ratios(clk, div)
    assert lockcheck.sequence_errors(counts, [12, 13, 12]) == (1, 3, 2)


def test_sequence_shorter_than_the_run_fails():
    with pytest.raises(MeasureError):
        lockcheck.sequence_errors([12, 13, 12], [12, 13])
    with pytest.raises(MeasureError):
        lockcheck.sequence_errors([], [12])


def test_counted_ratios_need_edges():
    clk, div = divider_edges([12, 13])
    with pytest.raises(MeasureError):
        lockcheck.counted_ratios(clk, div[:1])
    with pytest.raises(MeasureError):
        lockcheck.counted_ratios(clk, div[::-1])


# PHASE ERROR
def test_paired_phase_errors_sign():
    ref = np.arange(5) * 31.25e-9
    assert np.allclose(lockcheck.paired_phase_errors(ref, ref + 2e-9), 2e-9)
    assert np.allclose(lockcheck.paired_phase_errors(ref, ref - 2e-9), -2e-9)
    with pytest.raises(MeasureError):
        lockcheck.paired_phase_errors(ref[:1], ref)


def test_paired_phase_errors_keep_a_slip():
    # 0.615 of a cycle lost every period accumulates past half a reference period
    ref = np.arange(12) * 31.25e-9
    div = ref + np.arange(12) * 0.615 * T_VCO
    errors = lockcheck.paired_phase_errors(ref, div)
    assert errors[-1] == pytest.approx(11 * 0.615 * T_VCO)


def test_modulator_excursion_known_answer():
    assert lockcheck.modulator_excursion([13, 12, 13, 12], 12.5) == pytest.approx(0.5)
    assert lockcheck.modulator_excursion([14, 14, 11, 11], 12.5) == pytest.approx(3.0)
    assert lockcheck.modulator_excursion([11, 11, 14, 14], 12.5) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        lockcheck.modulator_excursion([], 12.5)


def test_phase_bound_adds_the_offset():
    bound = lockcheck.phase_bound([14, 14, 11, 11], 12.5, T_VCO, -2e-9)
    assert bound == pytest.approx(2e-9 + 3 * T_VCO)


def test_frozen_divider_leaves_the_bound():
    # N held at 12 against a mean of 12.615 slips a whole reference cycle in about ten cycles
    mean = 403.65e6 / 32e6
    ref = np.arange(11) * 31.25e-9
    div = ref - 2e-9 + np.concatenate([[0], np.cumsum(np.full(10, 12 - mean))]) * T_VCO
    errors = lockcheck.paired_phase_errors(ref, div)
    sequence = [12, 13, 11, 15, 11, 13, 13, 13, 11, 13]
    assert np.max(np.abs(errors)) > lockcheck.phase_bound(sequence, mean, T_VCO, 2e-9)


# MODEL AGREEMENT
def test_model_error_of_identical_responses_is_zero():
    times = np.arange(200) * 31.25e-9
    response = np.exp(-times / 2e-6)
    assert lockcheck.model_error_pct(times, response, times, response) == pytest.approx(0, abs=1e-9)


def test_model_error_known_difference_both_orders():
    times = np.arange(200) * 31.25e-9
    response = np.exp(-times / 2e-6)
    half = 0.5 * response
    # the largest gap of the 16-cycle means is half the first window's mean
    expected = 50 * np.mean(response[:16])
    assert lockcheck.model_error_pct(times, response, times, half) == pytest.approx(expected)
    assert lockcheck.model_error_pct(times, half, times, response) == pytest.approx(expected)
    assert lockcheck.model_error_pct(times, response, times, -response) == pytest.approx(4 * expected)


def test_model_error_interpolates_the_other_grid():
    times = np.arange(200) * 31.25e-9
    fine = np.arange(400) * 15.625e-9
    slope = 1 - times / 10e-6
    assert lockcheck.model_error_pct(times, slope, fine, 1 - fine / 10e-6) == pytest.approx(0, abs=1e-9)


def test_model_error_window_matters():
    times = np.arange(64) * 31.25e-9
    a = np.zeros(64)
    b = np.zeros(64)
    b[10] = 1.6
    assert lockcheck.model_error_pct(times, a, times, b) == pytest.approx(10)
    assert lockcheck.model_error_pct(times, a, times, b, window=1) == pytest.approx(160)


@pytest.mark.parametrize("case", ["short", "nan", "shape", "disjoint"])
def test_model_error_bad_input_fails(case):
    times = np.arange(100) * 31.25e-9
    response = np.exp(-times / 2e-6)
    other_times, other = times, response.copy()
    if case == "short":
        other_times, other = times[:10], response[:10]
    elif case == "nan":
        other[5] = np.nan
    elif case == "shape":
        other = response[:-1]
    elif case == "disjoint":
        other_times = times + 10e-6
    with pytest.raises(MeasureError):
        lockcheck.model_error_pct(times, response, other_times, other)
