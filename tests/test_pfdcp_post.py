import math

import numpy as np
import pytest

from dacite_lo import pfdcp_post
from dacite_lo.waves import MeasureError
from tables import write_table

VDD = 1.8
PERIOD = 1 / pfdcp_post.REF_HZ


# SIGNALS
def clock(time, edges, high=15.625e-9, rise=0.2e-9):
    """Square wave from 0 to VDD with a rising ramp at each edge."""
    value = np.zeros_like(time)
    for edge in edges:
        value += VDD * np.clip((time - edge) / rise, 0, 1) * (time < edge + high)
    return value


def pump_run(offsets, gain=20e-6, charge_zero=0.4e-15, step=10e-12):
    """Two cycles per offset; each cycle carries gain * offset + charge_zero in one pulse.

    The pulses are piecewise linear with corners on the time grid, so the trapezoidal rule is
    exact for them.
    """
    cycles = 2 * len(offsets)
    time = step * np.arange(int(round((10e-9 + (cycles + 0.5) * PERIOD) / step)))
    ref_edges = 10e-9 + PERIOD * np.arange(cycles)
    fb_edges = ref_edges + np.repeat(offsets, 2)
    current = np.zeros_like(time)
    for edge, offset in zip(ref_edges, np.repeat(offsets, 2)):
        height = (gain * offset + charge_zero) / 0.4e-9
        current += np.interp(time, edge + np.array([0, 0.1e-9, 0.4e-9, 0.5e-9]), [0, height, height, 0],
                             left=0, right=0)
    return time, current, clock(time, ref_edges), clock(time, fb_edges)


# CYCLE CHARGES
def test_cycle_charges_known_pulses():
    offsets = [-2e-9, -0.5e-9, 0.0, 0.5e-9, 2e-9]
    time, current, ref, fb = pump_run(offsets)
    read_offsets, charges = pfdcp_post.cycle_charges(time, current, ref, fb, VDD)
    assert read_offsets == pytest.approx(offsets, abs=2e-12)
    expected = 20e-6 * np.array(offsets) + 0.4e-15
    assert charges == pytest.approx(expected, abs=0.02e-15)


def test_cycle_charges_reads_only_steady_cycles():
    time, current, ref, fb = pump_run([-5e-9, 5e-9])
    offsets, charges = pfdcp_post.cycle_charges(time, current, ref, fb, VDD)
    assert len(offsets) == 2
    assert charges[1] > 0 > charges[0]


def test_cycle_charges_without_edges_fails():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError):
        pfdcp_post.cycle_charges(time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), VDD)


# LOCK POINT
def test_zero_crossing_known_answer():
    offsets = np.array([-2e-9, -0.5e-9, 0.0, 0.5e-9, 2e-9])
    charges = 19e-6 * (offsets - 37e-12)
    assert pfdcp_post.zero_crossing(offsets, charges) == pytest.approx(37e-12, abs=1e-15)
    assert pfdcp_post.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(37e-12, abs=1e-15)


def test_zero_crossing_swapped_sign_fails():
    offsets = np.array([-0.5e-9, 0.0, 0.5e-9])
    with pytest.raises(MeasureError, match="swapped"):
        pfdcp_post.zero_crossing(offsets, -19e-6 * (offsets - 40e-12))


def test_zero_crossing_without_bracket_fails():
    offsets = np.array([-0.5e-9, 0.0, 0.5e-9])
    with pytest.raises(MeasureError, match="no zero"):
        pfdcp_post.zero_crossing(offsets, 19e-6 * (offsets + 1e-9))


def test_slope_gives_current():
    offsets = np.array([-5e-9, -0.5e-9, 0.0, 0.5e-9, 5e-9])
    charges = 20e-6 * offsets + 1e-15
    assert pfdcp_post.slope(offsets, charges, 0.5e-9) == pytest.approx(20e-6)
    with pytest.raises(MeasureError):
        pfdcp_post.slope(offsets, charges, 2e-9)


def test_worst_offset_either_order():
    assert pfdcp_post.worst_offset([30e-12, -50e-12]) == -50e-12
    assert pfdcp_post.worst_offset([-50e-12, 30e-12]) == -50e-12
    assert pfdcp_post.worst_offset([60e-12, -50e-12]) == 60e-12
    with pytest.raises(MeasureError):
        pfdcp_post.worst_offset([])


# RIPPLE AND SPUR
def test_fundamental_ignores_drift():
    time = np.linspace(0, 8 * PERIOD, 8001)
    value = 0.85 + 2e-3 * time / PERIOD + 30e-6 * np.sin(2 * np.pi * pfdcp_post.REF_HZ * time + 0.3)
    value += 10e-6 * np.sin(4 * np.pi * pfdcp_post.REF_HZ * time)
    amplitude = pfdcp_post.fundamental(time, value, 4 * PERIOD, 8 * PERIOD, pfdcp_post.REF_HZ)
    assert amplitude == pytest.approx(30e-6, rel=0.01)


def test_spur_known_value():
    assert pfdcp_post.spur_dbc(12e6, 1e-3) == pytest.approx(20 * math.log10(12e6 * 1e-3 / 64e6), abs=1e-9)
    assert pfdcp_post.spur_dbc(12e6, 1e-3) == pytest.approx(-74.54, abs=0.01)
    with pytest.raises(MeasureError):
        pfdcp_post.spur_dbc(-12e6, 1e-3)


def test_pulse_width_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    value = clock(time, [5e-9], high=0.45e-9, rise=0.05e-9)
    # rises through VDD/2 at 5.025 ns and drops at 5.45 ns
    assert pfdcp_post.pulse_width(time, value, VDD, 0, 10e-9) == pytest.approx(0.425e-9, abs=2e-12)


# RUN FILES
def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        pfdcp_post.main(tmp_path)


def test_garbled_charge_file_fails(tmp_path):
    path = tmp_path / "charge_1.txt"
    path.write_text("time ipump held v(rs) v(fs)\n0 1 2 3\n1e-9 nan 0 0 0\n")
    with pytest.raises(MeasureError):
        pfdcp_post.point_charges(path, VDD)


def test_oscillator_run_needs_oscillation(tmp_path):
    time = np.linspace(0, 120e-9, 3000)
    path = write_table(tmp_path / "osc_lo.txt", {"time": time, "vd": 1e-3 * np.sin(2 * np.pi * 400e6 * time),
                                                 "dv": np.full_like(time, -0.05),
                                                 "band_used": np.full_like(time, 7)})
    with pytest.raises(MeasureError, match="no oscillation"):
        pfdcp_post.oscillator_run(path)
    path = write_table(tmp_path / "osc_hi.txt", {"time": time, "vd": 0.4 * np.sin(2 * np.pi * 402e6 * time),
                                                 "dv": np.full_like(time, 0.05),
                                                 "band_used": np.full_like(time, 7)})
    hertz, step, band = pfdcp_post.oscillator_run(path)
    assert hertz == pytest.approx(402e6, rel=1e-4)
    assert (step, band) == (0.05, 7)
