import numpy as np
import pytest

from dacite_lo import lpf_timing_post
from dacite_lo.waves import MeasureError
from tables import write_table

VDD = 1.8
CYCLE = lpf_timing_post.REF_PERIOD_S
HELD = 1056 * CYCLE
T_LOW = 10e-6
T_HIGH = T_LOW + HELD
T_CLOSE = T_HIGH + HELD
TAP_LOW = 0.54
TAP_HIGH = 1.152


# SIGNALS
def line(time, rise, fall, edge=150e-12):
    return VDD * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1))


def run(error_low=0.0, error_high=0.0, tau=0.0, hold_low=HELD):
    """vctrl at vmid, then forced to each tap with a constant offset plus a step that decays with tau.

    Over a window from a to b after the force rises, the step of size s adds s * tau * (e^-a/tau - e^-b/tau)
    / (b - a) to the mean.
    """
    time = np.linspace(0, T_CLOSE + 1e-6, 120001)
    force_low = line(time, T_LOW, T_LOW + hold_low)
    force_high = line(time, T_HIGH, T_CLOSE)
    vctrl = np.full_like(time, 0.846)
    # vctrl follows each force line 1 ns after its edge
    low = (time >= T_LOW + 1e-9) & (time < T_HIGH + 1e-9)
    high = (time >= T_HIGH + 1e-9) & (time < T_CLOSE + 1e-9)
    vctrl[low] = TAP_LOW + error_low
    vctrl[high] = TAP_HIGH + error_high
    if tau:
        vctrl[low] += 0.3 * np.exp(-(time[low] - T_LOW) / tau)
        vctrl[high] += 0.6 * np.exp(-(time[high] - T_HIGH) / tau)
    return time, vctrl, np.full_like(time, TAP_LOW), np.full_like(time, TAP_HIGH), force_low, force_high


def decay_mean(step, tau):
    start, stop = 32 * CYCLE, 1056 * CYCLE
    return step * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


# FORCING ERRORS
def test_constant_offsets_known_answer():
    errors = lpf_timing_post.forcing_errors(*run(error_low=2e-3, error_high=-1e-3), VDD)
    assert errors == pytest.approx((2e-3, -1e-3), abs=2e-6)


def test_decaying_step_known_answer():
    tau = 5e-6
    errors = lpf_timing_post.forcing_errors(*run(tau=tau), VDD)
    assert errors[0] == pytest.approx(decay_mean(0.3, tau), rel=1e-3)
    assert errors[1] == pytest.approx(decay_mean(0.6, tau), rel=1e-3)
    assert errors[1] > 8e-3


def test_taps_read_settled():
    # a tap 20 mV off before TRIM does not count, and a tap dragged with vctrl does
    time, vctrl, vlo, vhi, force_low, force_high = run()
    shifted = vlo + 20e-3 * (time < T_LOW)
    errors = lpf_timing_post.forcing_errors(time, vctrl, shifted, vhi, force_low, force_high, VDD)
    assert errors[0] == pytest.approx(0, abs=2e-6)
    tau = 3e-6
    time, vctrl, vlo, vhi, force_low, force_high = run(tau=tau)
    dragged = vhi + 0.6 * np.exp(-(time - T_HIGH) / tau) * (time >= T_HIGH)
    errors = lpf_timing_post.forcing_errors(time, vctrl, vlo, dragged, force_low, force_high, VDD)
    assert errors[1] == pytest.approx(decay_mean(0.6, tau), rel=1e-3)


def test_worst_either_order():
    assert lpf_timing_post.worst([1e-3, -2.5e-3]) == -2.5e-3
    assert lpf_timing_post.worst([-2.5e-3, 1e-3]) == -2.5e-3
    assert lpf_timing_post.worst([3e-3, -2.5e-3]) == 3e-3
    with pytest.raises(MeasureError):
        lpf_timing_post.worst([])


def test_short_force_fails():
    with pytest.raises(MeasureError, match="held"):
        lpf_timing_post.forcing_errors(*run(hold_low=HELD - 32 * CYCLE), VDD)


def test_force_never_rising_fails():
    time, vctrl, vlo, vhi, force_low, force_high = run()
    with pytest.raises(MeasureError, match="rise and fall once"):
        lpf_timing_post.forcing_errors(time, vctrl, vlo, vhi, np.zeros_like(time), force_high, VDD)


# RUN FILE
def test_main_prints_worst(tmp_path, capsys):
    time, vctrl, vlo, vhi, force_low, force_high = run(error_low=1e-3, error_high=-2e-3)
    write_table(tmp_path / "timing.txt", {"time": time, "vdd_v": np.full_like(time, VDD), "v(vctrl)": vctrl,
                                          "v(vlo)": vlo, "v(vmid)": np.full_like(time, 0.846), "v(vhi)": vhi,
                                          "v(flo)": force_low, "v(fhi)": force_high,
                                          "v(c1hold)": np.zeros_like(time), "vd": np.zeros_like(time)})
    lpf_timing_post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["err_lo_mv"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["err_hi_mv"]) == pytest.approx(-2.0, abs=0.01)
    assert float(printed["err_max_mv"]) == pytest.approx(2.0, abs=0.01)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        lpf_timing_post.main(tmp_path)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "timing.txt").write_text("time vdd_v v(vctrl)\n0 1.8 0.8\n1e-9 1.8\n")
    with pytest.raises(MeasureError):
        lpf_timing_post.main(tmp_path)
