import numpy as np
import pytest

from dacite_lo import lockcheck
from dacite_lo.waves import MeasureError

T_VCO = 1 / 403.65e6


def divider_edges(ratios, delay=0.4e-9):
    clk = np.arange(0, sum(ratios) + 5) * T_VCO
    starts = np.concatenate([[0], np.cumsum(ratios)])
    return clk, clk[starts] + delay


def test_counts_match_ratio():
    ratios = [12, 13, 9, 16, 12, 14]
    clk, div = divider_edges(ratios)
    expected = iter(ratios)
    errors, periods, counts = lockcheck.count_errors(clk, div, lambda t: next(expected))
    assert (errors, periods) == (0, 6)
    assert [c for c, _ in counts] == ratios


def test_counts_catch_one_cycle_slip():
    ratios = [12, 13, 12]
    clk, div = divider_edges([12, 14, 12])
    expected = iter(ratios)
    errors, periods, _ = lockcheck.count_errors(clk, div, lambda t: next(expected))
    assert errors == 1 and periods == 3


def test_ratio_sampler_reads_before_edge():
    time = np.array([0, 1e-9, 1.01e-9, 3e-9])
    high = np.array([0, 0, 1.8, 1.8])
    low = np.zeros(4)
    ratio = lockcheck.ratio_sampler(time, [low, high, high, low], high, 0.9)
    assert ratio(0.5e-9) == 0
    assert ratio(2e-9) == 2 * 6 + 1
    with pytest.raises(MeasureError):
        lockcheck.ratio_sampler(time, [low, high], high, 0.9)


def test_phase_errors_sign():
    ref = np.arange(5) * 31.25e-9
    late = lockcheck.phase_errors(ref, ref + 2e-9)
    early = lockcheck.phase_errors(ref, ref - 2e-9)
    assert np.allclose(late, 2e-9) and np.allclose(early, -2e-9)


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
