import math
from pathlib import Path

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


def pump_run(offsets, gain=20e-6, charge_zero=0.4e-15, step=10e-12, repeat=2, extra=None, down_gain=None):
    """repeat cycles per offset; each cycle carries gain * offset + charge_zero in one pulse, or
    down_gain * offset for a negative offset when down_gain is given.

    extra adds charge to chosen cycles, by index. The pulses are piecewise linear with corners on
    the time grid, so the trapezoidal rule is exact for them.
    """
    cycle_offsets = np.repeat(offsets, repeat)
    cycles = len(cycle_offsets)
    time = step * np.arange(int(round((10e-9 + (cycles + 0.5) * PERIOD) / step)))
    ref_edges = 10e-9 + PERIOD * np.arange(cycles)
    fb_edges = ref_edges + cycle_offsets
    current = np.zeros_like(time)
    for index, (edge, offset) in enumerate(zip(ref_edges, cycle_offsets)):
        slope = down_gain if down_gain is not None and offset < 0 else gain
        height = (slope * offset + charge_zero + (extra or {}).get(index, 0.0)) / 0.4e-9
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


def test_cycle_charges_skip_the_warm_cycle():
    # the deck's phase runs: a warm cycle, then -0.5, 0 and +0.5 ns, each after a 0.5 ns step
    time, current, ref, fb = pump_run([-0.5e-9, -0.5e-9, 0.0, 0.5e-9], repeat=1, extra={0: 1e-15})
    offsets, charges = pfdcp_post.cycle_charges(time, current, ref, fb, VDD)
    assert offsets == pytest.approx([-0.5e-9, 0.0, 0.5e-9], abs=2e-12)
    assert charges == pytest.approx(20e-6 * offsets + 0.4e-15, abs=0.02e-15)


def test_cycle_charges_skip_a_cycle_after_a_jump():
    # the wide run: -5, -5, +5, +5 ns; the first +5 ns cycle follows a 10 ns jump
    time, current, ref, fb = pump_run([-5e-9, -5e-9, 5e-9, 5e-9], repeat=1, extra={0: 1e-15, 2: 3e-15})
    offsets, charges = pfdcp_post.cycle_charges(time, current, ref, fb, VDD)
    assert offsets == pytest.approx([-5e-9, 5e-9], abs=2e-12)
    assert charges == pytest.approx([-99.6e-15, 100.4e-15], abs=0.02e-15)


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


# UP/DOWN MISMATCH
def test_slope_mismatch_known_answer():
    offsets = np.array([-0.5e-9, 0.0, 0.5e-9])
    # up 20.4 uA and down 19.6 uA: 0.8 uA over their 20 uA mean
    charges = np.where(offsets > 0, 20.4e-6, 19.6e-6) * offsets + 0.4e-15
    assert pfdcp_post.slope_mismatch_pct(offsets, charges) == pytest.approx(4.0)
    charges = np.where(offsets > 0, 19.6e-6, 20.4e-6) * offsets + 0.4e-15
    assert pfdcp_post.slope_mismatch_pct(offsets, charges) == pytest.approx(-4.0)
    # twice the current one way: 20 uA over a 30 uA mean
    charges = np.where(offsets > 0, 40e-6, 20e-6) * offsets
    assert pfdcp_post.slope_mismatch_pct(offsets, charges) == pytest.approx(200 / 3)


def test_slope_mismatch_swapped_or_missing_fails():
    offsets = np.array([-0.5e-9, 0.0, 0.5e-9])
    with pytest.raises(MeasureError, match="rise with offset"):
        pfdcp_post.slope_mismatch_pct(offsets, -20e-6 * offsets)
    with pytest.raises(MeasureError, match="no single cycle"):
        pfdcp_post.slope_mismatch_pct(offsets[1:], 20e-6 * offsets[1:])


def test_worst_mismatch_either_order():
    assert pfdcp_post.worst_mismatch([1.5, -3.0]) == 3.0
    assert pfdcp_post.worst_mismatch([-3.0, 1.5]) == 3.0
    assert pfdcp_post.worst_mismatch([3.5, -3.0]) == 3.5
    assert pfdcp_post.worst_mismatch([-3.0, 3.5]) == 3.5
    with pytest.raises(MeasureError):
        pfdcp_post.worst_mismatch([])
    with pytest.raises(MeasureError):
        pfdcp_post.worst_mismatch([1.0, math.nan])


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


# CODE SWEEP
def proportional(scale=1.25e-6, errors=None):
    """Up and down currents at codes 1 to 31, with errors {(direction, code): fraction}."""
    errors = errors or {}
    currents = {}
    for direction, sign in (("up", 1), ("down", -1)):
        for code in range(1, 32):
            currents[(direction, code)] = sign * scale * code * (1 + errors.get((direction, code), 0))
    return currents


def test_code_error_known_answer():
    assert pfdcp_post.code_error_pct(proportional()) == pytest.approx(0, abs=1e-9)
    assert pfdcp_post.code_error_pct(proportional(errors={("up", 31): 0.02})) == pytest.approx(2.0)
    # codes 1 to 3 are not judged, and code 16 sets the scale
    assert pfdcp_post.code_error_pct(proportional(errors={("down", 2): 0.2})) == pytest.approx(0, abs=1e-9)
    assert pfdcp_post.code_error_pct(proportional(errors={("down", 16): 0.05})) == pytest.approx(100 * (1 - 1 / 1.05))


def test_code_error_either_order():
    errors = {("up", 5): 0.015, ("down", 30): -0.025}
    forward = proportional(errors=errors)
    backward = dict(reversed(list(forward.items())))
    assert pfdcp_post.code_error_pct(forward) == pytest.approx(2.5)
    assert pfdcp_post.code_error_pct(backward) == pytest.approx(2.5)
    errors = {("up", 5): 0.035, ("down", 30): -0.025}
    assert pfdcp_post.code_error_pct(dict(reversed(list(proportional(errors=errors).items())))) == pytest.approx(3.5)


def test_code_error_swapped_fails():
    swapped = {(("down" if direction == "up" else "up"), code): value
               for (direction, code), value in proportional().items()}
    with pytest.raises(MeasureError, match="swapped"):
        pfdcp_post.code_error_pct(swapped)


def test_code_error_missing_code_fails():
    currents = proportional()
    del currents[("down", 17)]
    with pytest.raises(MeasureError, match="code 17"):
        pfdcp_post.code_error_pct(currents)


def sweep(codes, directions, slot=16e-9, step=0.05e-9, settle=None):
    """Pins and current for one code a slot; current is 1.25 uA a code with the direction's sign.

    settle maps a slot index to an extra current that the slot carries, to mimic an unsettled reading.
    """
    time = step * np.arange(int(round(len(codes) * slot / step)) + 1)
    index = np.minimum((time / slot).astype(int), len(codes) - 1)
    code = np.array(codes)[index]
    sign = np.array([{"up": 1, "down": -1}[d] for d in directions])[index]
    current = sign * 1.25e-6 * code
    for slot_index, extra in (settle or {}).items():
        current[index == slot_index] += extra
    pins = [VDD * ((code >> bit) & 1) for bit in range(5)]
    upb = np.where(sign > 0, 0.0, VDD)
    dn = np.where(sign < 0, VDD, 0.0)
    return time, current, upb, dn, pins


def test_code_currents_known_answer():
    codes = [16, 4, 31, 16, 4, 31]
    directions = ["down"] * 3 + ["up"] * 3
    time, current, upb, dn, pins = sweep(codes, directions)
    currents = pfdcp_post.code_currents(time, current, upb, dn, pins, VDD)
    assert currents[("up", 31)] == pytest.approx(31 * 1.25e-6, rel=1e-6)
    assert currents[("down", 4)] == pytest.approx(-4 * 1.25e-6, rel=1e-6)
    assert len(currents) == 6


def test_code_currents_keep_the_later_reading():
    codes = [5, 6, 5]
    time, current, upb, dn, pins = sweep(codes, ["up"] * 3, settle={0: -0.5e-6})
    currents = pfdcp_post.code_currents(time, current, upb, dn, pins, VDD)
    assert currents[("up", 5)] == pytest.approx(5 * 1.25e-6, rel=1e-6)
    time, current, upb, dn, pins = sweep(codes, ["up"] * 3, settle={2: -0.5e-6})
    currents = pfdcp_post.code_currents(time, current, upb, dn, pins, VDD)
    assert currents[("up", 5)] == pytest.approx(5 * 1.25e-6 - 0.5e-6, rel=1e-6)


def test_code_currents_need_an_asserted_line():
    time, current, upb, dn, pins = sweep([4, 5], ["up", "up"])
    with pytest.raises(MeasureError, match="no code held"):
        pfdcp_post.code_currents(time, current, np.full_like(time, VDD), np.zeros_like(time), pins, VDD)


def code_file(tmp_path, code, run_code=None, directions=("up", "down")):
    time, current, upb, dn, pins = sweep([code, code], list(directions))
    columns = {"time": time, "ipump": current, "vd": np.zeros_like(time),
               "code_run": np.full_like(time, code if run_code is None else run_code), "v(upb)": upb, "v(dn)": dn}
    columns.update({f"v(icp{bit})": pin for bit, pin in enumerate(pins)})
    return write_table(tmp_path / f"code_{code}.txt", columns)


def test_code_run_known_answer(tmp_path):
    readings = pfdcp_post.code_run(code_file(tmp_path, 12), 12, VDD)
    assert readings[("up", 12)] == pytest.approx(15e-6, rel=1e-6)
    assert readings[("down", 12)] == pytest.approx(-15e-6, rel=1e-6)


def test_code_run_wrong_or_one_sided_fails(tmp_path):
    with pytest.raises(MeasureError, match="holds the run of code 13"):
        pfdcp_post.code_run(code_file(tmp_path, 12, run_code=13), 12, VDD)
    with pytest.raises(MeasureError, match="not code 12 up and down"):
        pfdcp_post.code_run(code_file(tmp_path, 12, directions=("up", "up")), 12, VDD)


def test_code_run_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        pfdcp_post.code_run(tmp_path / "code_4.txt", 4, VDD)


def test_sample_mean_ignores_trap_ringing():
    time = np.arange(0, 40) * 0.5e-9
    current = 20e-6 + 2e-6 * (-1) ** np.arange(40)
    # the trapezoidal sum between time points cancels the ringing exactly
    assert pfdcp_post.sample_mean(time, current, 2.2e-9, 9.3e-9) == pytest.approx(20e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        pfdcp_post.sample_mean(time, current, 2.2e-9, 2.4e-9)


def test_started_tank_fails(tmp_path):
    offsets = [-0.5e-9, 0.0, 0.5e-9]
    time, current, ref, fb = pump_run(offsets)
    columns = {"time": time, "ipump": current, "held": np.full_like(time, 0.846), "v(rs)": ref,
               "v(fs)": VDD - fb, "vd": np.zeros_like(time)}
    path = write_table(tmp_path / "charge_2.txt", columns)
    read, charges, held = pfdcp_post.point_charges(path, VDD)
    assert read == pytest.approx(offsets, abs=2e-12)
    columns["vd"] = 0.3 * np.sin(2 * np.pi * 400e6 * time)
    path = write_table(tmp_path / "charge_2.txt", columns)
    with pytest.raises(MeasureError, match="oscillator started"):
        pfdcp_post.point_charges(path, VDD)


# DRIVERS
def test_driver_skew_known_answer():
    time = np.linspace(0, 100e-9, 100001)
    edges = np.array([10e-9, 41.25e-9, 72.5e-9])
    ref_source = clock(time, edges)
    ref_pin = clock(time, edges + 30e-12)
    fb_source = VDD - clock(time, edges + 1e-9, high=4.96e-9)
    fb_pin = clock(time, edges + 1e-9 + 110e-12, high=4.96e-9)
    skew = pfdcp_post.driver_skew(time, ref_source, fb_source, ref_pin, fb_pin, VDD)
    assert skew == pytest.approx(80e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        pfdcp_post.driver_skew(time, ref_source, fb_source, ref_pin, np.zeros_like(time), VDD)


def test_code_error_catches_a_factor_of_two():
    assert pfdcp_post.code_error_pct(proportional(errors={("up", 8): 1.0})) == pytest.approx(100.0)
    assert pfdcp_post.code_error_pct(proportional(errors={("down", 24): -0.5})) == pytest.approx(50.0)


def test_wide_currents_known_answer():
    offsets = np.array([-5e-9, 5e-9])
    up, down = 21e-6, 19e-6
    gain, i_up, i_down = pfdcp_post.wide_currents(0.4e-15, offsets, np.array([0.4e-15 - down * 5e-9, 0.4e-15 + up * 5e-9]))
    assert (gain, i_up, i_down) == pytest.approx((20e-6, 21e-6, 19e-6), rel=1e-9)
    # ends swapped: each current takes the other's magnitude and the wrong sign
    swapped = pfdcp_post.wide_currents(0.4e-15, offsets[::-1], np.array([0.4e-15 - down * 5e-9, 0.4e-15 + up * 5e-9]))
    assert swapped == pytest.approx((-20e-6, -19e-6, -21e-6), rel=1e-9)


def test_wide_currents_need_both_ends():
    with pytest.raises(MeasureError, match="no single cycle read at 5 ns"):
        pfdcp_post.wide_currents(0.0, np.array([-5e-9]), np.array([-1e-13]))


# MISMATCH FLAG
CASES = Path(__file__).parent / "cases"


def test_sample_flag_read_from_the_bias_point():
    assert pfdcp_post.is_sample(pfdcp_post.bias_point(CASES / "pfdcp_bias_sample.txt")["sample_flag"])
    assert not pfdcp_post.is_sample(pfdcp_post.bias_point(CASES / "pfdcp_bias_nominal.txt")["sample_flag"])


def test_sample_flag_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="no column sample_flag"):
        pfdcp_post.bias_point(CASES / "pfdcp_bias_noflag.txt")
    flag = pfdcp_post.bias_point(CASES / "pfdcp_bias_garbled.txt")["sample_flag"]
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        pfdcp_post.is_sample(flag)
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        pfdcp_post.is_sample(2.0)


# WHOLE RUN FOLDERS
DECK_OFFSETS = [-0.5e-9, -0.5e-9, 0.0, 0.5e-9]


def charge_files(folder, bias_case, charge_zero=0.4e-15, ref_lag=30e-12, fb_lag=100e-12, down_gains=None):
    """Charge files of every point, locked at -charge_zero / 20 uA, with the PFD pins lagging their sources.

    The vmid run also carries the bias point of bias_case in its columns, as the deck writes it.
    """
    with open(bias_case) as handle:
        bias = dict(zip(handle.readline().split(), (float(value) for value in handle.readline().split())))
    for point in pfdcp_post.POINTS:
        offsets = np.array(DECK_OFFSETS)
        time, current, ref, fb = pump_run(offsets, charge_zero=charge_zero, repeat=1, extra={0: 1e-15},
                                          down_gain=(down_gains or {}).get(point))
        share, shift = pfdcp_post.HELD[point]
        ref_edges = 10e-9 + PERIOD * np.arange(len(offsets))
        fb_edges = ref_edges + offsets
        columns = {"time": time, "ipump": current, "held": np.full_like(time, share * VDD + shift), "v(rs)": ref,
                   "v(fs)": VDD - fb, "vd": np.zeros_like(time), "v(ref)": clock(time, ref_edges + ref_lag),
                   "v(fb)": clock(time, fb_edges + fb_lag, high=4.96e-9)}
        for name in ("i_pfd", "i_cp", "i_lpf", "i_bias", "i_vwin", "v(upb)", "v(dn)", "v(vlow)", "v(vhigh)"):
            columns[name] = np.zeros_like(time)
        if point == pfdcp_post.VMID_POINT:
            for name, value in bias.items():
                if name != "vdd_pfd":
                    columns[name] = np.full_like(time, value)
        write_table(folder / f"charge_{point}.txt", columns)


def wide_file(folder, charge_zero=0.4e-15):
    offsets = np.array([-5e-9, -5e-9, 5e-9, 5e-9])
    time, current, ref, fb = pump_run(offsets, charge_zero=charge_zero, repeat=1, extra={0: 1e-15, 2: 3e-15})
    columns = {"time": time, "ipump": current, "held": np.full_like(time, 0.47 * VDD), "v(rs)": ref,
               "v(fs)": VDD - fb, "vd": np.zeros_like(time)}
    write_table(folder / "charge_wide.txt", columns)


def test_bias_point_is_the_first_row(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    columns = {"time": time, "vdd_v": np.full_like(time, VDD), "v(vlo)": 0.54 + time * 1e6, "v(vmid)": 0.846 - time * 1e6,
               "v(vhi)": np.full_like(time, 1.152), "v(vvar)": np.full_like(time, 1.5), "v(vtail)": np.full_like(time, 0.53),
               "iref_a": np.full_like(time, 5e-6), "sample_flag": np.zeros_like(time)}
    bias = pfdcp_post.bias_point(write_table(tmp_path / "charge_2.txt", columns))
    assert bias["v(vlo)"] == pytest.approx(0.54, abs=1e-12) and bias["v(vmid)"] == pytest.approx(0.846, abs=1e-12)


def test_sample_run_prints_phase_figures_only(tmp_path, capsys):
    charge_files(tmp_path, CASES / "pfdcp_bias_sample.txt")
    pfdcp_post.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # lock at -20 ps at the sources, and fb reaches its pin 70 ps later than ref
    assert float(figures["phase_error_ps"]) == pytest.approx(50, abs=1)
    assert float(figures["fb_skew_ps"]) == pytest.approx(70, abs=1)
    assert float(figures["offset_vmid_ps"]) == pytest.approx(50, abs=1)
    assert "code_error_pct" not in figures and "ref_spur_dbc" not in figures


def test_sample_run_prints_the_worst_mismatch(tmp_path, capsys):
    # down at 19.2 uA at vhi and 21 uA at vwin_low against up at 20 uA: -4.08 % and +4.88 %
    charge_files(tmp_path, CASES / "pfdcp_bias_sample.txt", down_gains={3: 19.2e-6, 4: 21e-6})
    pfdcp_post.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["updown_vhi_pct"]) == pytest.approx(200 * 0.8 / 39.2, abs=0.01)
    assert float(figures["updown_vwin_low_pct"]) == pytest.approx(-200 / 41, abs=0.01)
    assert float(figures["updown_vmid_pct"]) == pytest.approx(0, abs=0.01)
    assert float(figures["updown_mismatch_pct"]) == pytest.approx(200 / 41, abs=0.01)


def test_sample_run_sign_of_the_lock_offset(tmp_path, capsys):
    charge_files(tmp_path, CASES / "pfdcp_bias_sample.txt", charge_zero=-2e-15, ref_lag=100e-12, fb_lag=30e-12)
    pfdcp_post.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # lock at +100 ps at the sources, less 70 ps of skew
    assert float(figures["offset_vmid_ps"]) == pytest.approx(30, abs=1)


def test_nominal_run_needs_every_file(tmp_path, capsys):
    charge_files(tmp_path, CASES / "pfdcp_bias_nominal.txt")
    with pytest.raises(MeasureError, match="charge_wide.txt: no such file"):
        pfdcp_post.main(tmp_path)
    wide_file(tmp_path)
    with pytest.raises(MeasureError, match="code_1.txt: no such file"):
        pfdcp_post.main(tmp_path)
    assert capsys.readouterr().out == ""


def test_nominal_run_missing_one_code_fails(tmp_path, capsys):
    charge_files(tmp_path, CASES / "pfdcp_bias_nominal.txt")
    wide_file(tmp_path)
    for code in pfdcp_post.CODES_RUN:
        if code != 23:
            code_file(tmp_path, code)
    with pytest.raises(MeasureError, match="code_23.txt: no such file"):
        pfdcp_post.main(tmp_path)
    assert capsys.readouterr().out == ""


def test_run_without_flag_fails(tmp_path):
    charge_files(tmp_path, CASES / "pfdcp_bias_noflag.txt")
    with pytest.raises(MeasureError, match="sample_flag"):
        pfdcp_post.main(tmp_path)


def test_code_sweep_from_files_known_answer(tmp_path):
    for code in pfdcp_post.CODES_RUN:
        code_file(tmp_path, code)
    currents = {}
    for code in pfdcp_post.CODES_RUN:
        currents.update(pfdcp_post.code_run(tmp_path / f"code_{code}.txt", code, VDD))
    assert pfdcp_post.code_error_pct(currents) == pytest.approx(0, abs=1e-6)
    assert currents[("up", 1)] == pytest.approx(1.25e-6, rel=1e-6)
