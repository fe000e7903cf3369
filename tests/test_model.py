import math
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import loopmodel, model
from dacite_lo.waves import MeasureError
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# FIT LINES
def test_echoes_read_scalars_and_codes():
    values = model.read_echoes("junk\nFIT vlo_run 0.54\nFIT vhi_cal 1.152\n")
    assert values == {"vlo_run": 0.54, "vhi_cal": 1.152}


def test_garbled_echo_fails():
    with pytest.raises(MeasureError):
        model.read_echoes("FIT vlo_run nan\n")
    with pytest.raises(MeasureError):
        model.read_echoes("FIT vlo_run 0.5x\n")
    with pytest.raises(MeasureError):
        model.read_echoes("FIT vlo_run\n")


# WINDOW TRIP POINTS
def window_sweep(low=0.49, high=1.2, vdd=1.8):
    vctrl = np.arange(0.2, 1.7, 0.002)
    vlow = vdd / (1 + np.exp((vctrl - low) / 0.005))
    vhigh = vdd / (1 + np.exp(-(vctrl - high) / 0.005))
    return vctrl, vlow, vhigh


def test_trip_points_known():
    low, high = model.trip_points(*window_sweep(), 1.8)
    assert low == pytest.approx(0.49, abs=1e-3)
    assert high == pytest.approx(1.2, abs=1e-3)


def test_swapped_window_flags_fail():
    vctrl, vlow, vhigh = window_sweep()
    with pytest.raises(MeasureError):
        model.trip_points(vctrl, vhigh, vlow, 1.8)


def test_window_flag_that_never_trips_fails():
    vctrl, vlow, _ = window_sweep()
    with pytest.raises(MeasureError):
        model.trip_points(vctrl, vlow, np.zeros_like(vctrl), 1.8)


# PUMP
def pump_run(up_amps, down_amps, off_amps=1e-12, step=10e-9):
    """A made-up pump run: ngspice's current into vvc for every slot, +up, -down, off. A slot's
    last sample sits on its end, where the next slot's edge begins."""
    _, stop = model.pump_waves()
    time = np.arange(0, stop + step / 2, step)
    index = np.clip(np.ceil(time / model.PUMP_SLOT - 1e-6) - 1, 0, None).astype(int)
    values = []
    for code in model.CODES:
        for name, _, _ in model.PUMP_STATES:
            values.append({"up": up_amps(code), "down": -down_amps(code), "off": 0.0}[name] + off_amps)
    return time, np.array(values)[np.minimum(index, len(values) - 1)]


def test_pump_waves_step_through_every_code():
    waves, stop = model.pump_waves()
    assert stop == pytest.approx(93 * model.PUMP_SLOT)
    # slot 3 * 4 + 1 is code 5, down alone
    t = (3 * 4 + 1.5) * model.PUMP_SLOT
    level = {net: np.interp(t, *zip(*points)) for net, points in waves.items()}
    assert [level[f"icp{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0]
    assert (level["up"], level["upb"], level["dn"], level["dnb"]) == (0, 1, 1, 0)


def test_pump_table_known():
    up, down = model.pump_table(model.slot_currents(*pump_run(lambda c: 1.25e-6 * c, lambda c: 1.3e-6 * c)))
    assert up[16] == pytest.approx(20e-6, rel=1e-6)
    assert down[31] == pytest.approx(31 * 1.3e-6, rel=1e-6)


def test_pump_with_up_and_down_swapped_fails():
    with pytest.raises(MeasureError):
        model.pump_table(model.slot_currents(*pump_run(lambda c: -1.25e-6 * c, lambda c: -1.25e-6 * c)))


def test_pump_that_falls_with_code_fails():
    with pytest.raises(MeasureError):
        model.pump_table(model.slot_currents(*pump_run(lambda c: 1e-6 * (32 - c), lambda c: 1e-6 * c)))


def test_unsettled_pump_slot_fails():
    time, current = pump_run(lambda c: 1.25e-6 * c, lambda c: 1.25e-6 * c)
    end = (16 * 3 + 1) * model.PUMP_SLOT          # code 17, up alone
    ramp = (time > end - 2 * model.PUMP_READ) & (time <= end - model.PUMP_READ)
    current[ramp] *= 0.9
    with pytest.raises(MeasureError):
        model.slot_currents(time, current)


def test_compliance_known():
    vctrl = np.arange(0.1, 1.7, 0.005)
    up = 20e-6 * np.clip((1.5 - vctrl) / 0.2, 0, 1)          # 90 % at 1.32 V
    down = -20e-6 * np.clip((vctrl - 0.3) / 0.2, 0, 1)       # 90 % at 0.48 V
    low, high = model.compliance(vctrl, up, down)
    assert low == pytest.approx(0.50, abs=2e-3)
    assert high == pytest.approx(1.30, abs=2e-3)


def test_compliance_takes_the_first_current_to_fall():
    vctrl = np.arange(0.1, 1.7, 0.005)
    up = 20e-6 * np.clip((1.5 - vctrl) / 0.2, 0, 1)
    early = 20e-6 * np.clip((1.3 - vctrl) / 0.2, 0, 1)
    down = -20e-6 * np.clip((vctrl - 0.3) / 0.2, 0, 1)
    assert model.compliance(vctrl, early, down)[1] < model.compliance(vctrl, up, down)[1] - 0.15
    assert model.compliance(vctrl, down, early)[1] == pytest.approx(model.compliance(vctrl, early, down)[1])


def test_flat_pump_has_no_compliance_edge():
    vctrl = np.arange(0.1, 1.7, 0.005)
    with pytest.raises(MeasureError):
        model.compliance(vctrl, np.full_like(vctrl, 2e-5), np.full_like(vctrl, -2e-5))


# FORCE PATHS AND FILTER
def test_force_resistance_is_the_largest_path():
    sweeps = {tap: (np.array([v - 0.01, v + 0.01]), np.array([0.01, -0.01]) / ohms)
              for tap, v, ohms in (("lo", 0.54, 4e3), ("mid", 0.85, 9e3), ("hi", 1.15, 6e3))}
    assert model.force_resistance(sweeps) == pytest.approx(9e3)


def test_force_path_that_does_not_conduct_fails():
    sweeps = {tap: (np.array([0.5, 0.52]), np.array([1e-6, 1e-6])) for tap in ("lo", "mid", "hi")}
    with pytest.raises(MeasureError):
        model.force_resistance(sweeps)


def filter_admittance(r1, c1, c2, freq):
    s = 2j * np.pi * freq
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def test_filter_values_known():
    freq = np.logspace(2, 7, 101)
    y = filter_admittance(45.5e3, 102e-12, 6.3e-12, freq)
    r1, c1, c2 = model.filter_values(freq, y.real, y.imag)
    assert (r1, c1, c2) == pytest.approx((45.5e3, 102e-12, 6.3e-12), rel=1e-4)


def test_filter_with_c1_and_c2_swapped_is_told_apart():
    freq = np.logspace(2, 7, 101)
    y = filter_admittance(45.5e3, 6.3e-12, 102e-12, freq)
    _, c1, c2 = model.filter_values(freq, y.real, y.imag)
    assert c1 == pytest.approx(6.3e-12, rel=1e-3) and c2 == pytest.approx(102e-12, rel=1e-3)


def test_filter_that_is_a_plain_resistor_fails():
    freq = np.logspace(2, 7, 101)
    with pytest.raises(MeasureError):
        model.filter_values(freq, np.full_like(freq, 1e-5), np.zeros_like(freq))


# PFD RESET
def pulses(width, vdd=1.8, period=31.25e-9, count=3, step=5e-12):
    time = np.arange(0, 5e-9 + count * period, step)
    phase = (time - 5e-9) % period
    ref = np.where((time >= 5e-9) & (phase < period / 2), vdd, 0.0)
    pulse = np.where((time >= 5e-9) & (phase > 0.2e-9) & (phase < 0.2e-9 + width), vdd, 0.0)
    return time, ref, pulse


def test_reset_pulse_known():
    time, ref, up = pulses(400e-12)
    _, _, down = pulses(420e-12)
    assert model.reset_pulse(time, ref, up, down, 1.8) == pytest.approx(410e-12, abs=10e-12)


def test_missing_down_pulse_fails():
    time, ref, up = pulses(400e-12)
    with pytest.raises(MeasureError):
        model.reset_pulse(time, ref, up, np.zeros_like(up), 1.8)


# PUMP CHARGE CURVE
def charge_run(up=21e-6, down=19e-6, zero=0.5e-15, skip=None, step=20e-12):
    """ref and fb edges as the charge deck places them, and a 0.4 ns current pulse after each
    reference edge carrying up * offset or down * offset, plus zero. The first cycle of each
    offset carries 1 fC more, which the reading must skip."""
    ref_edges, fb_edges = model.charge_edges()
    period = 1 / model.F_REF
    time = np.arange(0, ref_edges[-1] + period, step)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, (edge, late) in enumerate(zip(ref_edges, fb_edges)):
        ref += 1.8 * np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1) * (time < edge + period / 2)
        if index != skip:
            fb += 1.8 * np.clip((time - late) / 0.2e-9 + 0.5, 0, 1) * (time < late + period / 2)
        offset = late - edge
        charge = (up if offset > 0 else down) * offset + zero + (1e-15 if index % 2 == 0 else 0)
        start = edge + 1e-9
        current += np.interp(time, start + np.array([0, 0.1e-9, 0.3e-9, 0.4e-9]),
                             [0, 1, 1, 0], left=0, right=0) * charge / 0.3e-9
    return time, ref, fb, current


def test_charge_curve_known_answer():
    time, ref, fb, current = charge_run()
    offsets, charges = model.charge_curve(time, ref, fb, current, 1.8)
    assert offsets == pytest.approx(np.array(model.CHARGE_OFFSETS_NS) * 1e-9)
    expected = np.where(offsets > 0, 21e-6, 19e-6) * offsets + 0.5e-15
    assert charges == pytest.approx(expected, abs=0.01e-15)


def test_charge_curve_swapped_or_missing_edge_fails():
    time, ref, fb, current = charge_run()
    with pytest.raises(MeasureError, match="rise with the offset"):
        model.charge_curve(time, ref, fb, -current, 1.8)
    with pytest.raises(MeasureError, match="not -0.5 ns|after ref"):
        model.charge_curve(time, fb, ref, current, 1.8)
    time, ref, fb, current = charge_run(skip=5)
    with pytest.raises(MeasureError, match="edges in the charge run"):
        model.charge_curve(time, ref, fb, current, 1.8)


def test_charge_deck_holds_each_offset_twice(tmp_path):
    deck = model.charge_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 0.846)
    ref_edges, fb_edges = model.charge_edges()
    assert len(ref_edges) == 2 * len(model.CHARGE_OFFSETS_NS)
    assert fb_edges[1] - ref_edges[1] == pytest.approx(-7e-9)
    assert fb_edges[-1] - ref_edges[-1] == pytest.approx(7e-9)
    assert f"{fb_edges[3]:.6g} 0 " in deck and "reltol=1e-4" in deck and "vvc vctrl 0 dc 0.846" in deck


# OSCILLATOR
def test_resonance_of_a_parallel_tank():
    freq = np.linspace(300e6, 500e6, 401)
    s = 2j * np.pi * freq
    y = 1 / (s * 16e-9) + s * 9.7e-12 - 1e-3
    f0 = 1 / (2 * math.pi * math.sqrt(16e-9 * 9.7e-12))
    assert model.resonance(freq, y.real, y.imag) == pytest.approx(f0, rel=1e-4)
    assert model.resonance(freq, -y.real, -y.imag) == pytest.approx(f0, rel=1e-4)


def trap_sine(hertz, stop=300e-9, seed=3):
    """A sine that turns by 2 atan(w h / 2) a step, as trap turns an LC, on uneven steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(20e-12, 100e-12, int(stop / 50e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    omega = 2 * math.pi * hertz
    phase = np.concatenate([[0.0], np.cumsum(2 * np.arctan(omega * steps / 2))])
    return time, 0.5 * np.sin(phase - 0.3)


def test_trap_frequency_recovers_the_true_frequency():
    time, value = trap_sine(403.35e6)
    corrected = model.trap_frequency(time, value, 100e-9, 250e-9)
    assert corrected == pytest.approx(403.35e6, abs=2e3)
    edges = np.diff(model.crossings(time, value, 0.0))
    assert 1 / np.mean(edges) < 403.35e6 - 400e3       # uncorrected, trap reads low


def test_trap_frequency_needs_cycles():
    time, value = trap_sine(403.35e6, stop=20e-9)
    with pytest.raises(MeasureError):
        model.trap_frequency(time, value, 0, 20e-9)


def test_decaying_envelope_fails():
    time = np.linspace(0, 40e-9, 4001)
    value = np.exp(-time / 100e-9) * np.sin(2 * np.pi * 400e6 * time)
    with pytest.raises(MeasureError):
        model.window_amplitude(time, value, 0, 40e-9, "decay")
    steady = np.sin(2 * np.pi * 400e6 * time)
    assert model.window_amplitude(time, steady, 0, 40e-9, "steady") == pytest.approx(1.0, rel=1e-3)


def bank(step=3.6e6, top=430e6):
    return [top - step * band for band in range(16)]


def test_bank_falls_with_band_in_one_order_only():
    model.check_bank(bank())
    with pytest.raises(MeasureError):
        model.check_bank(bank()[::-1])


def test_calibration_follows_a_quadratic_map():
    small = np.array(bank(top=425e6))
    x = small ** -2.0
    truth = (0.98 * x + 0.01 * x * x / x.mean()) ** -0.5
    running = {band: truth[band] for band in (0, 7, 15)}
    assert model.calibrate(list(small), running) == pytest.approx(truth, rel=1e-9)


def test_calibration_needs_three_bands():
    with pytest.raises(MeasureError):
        model.calibrate(bank(), {0: 430e6, 15: 376e6})


def linear_table(kvco=12e6):
    grid = [0.45, 0.65, 0.85, 1.05, 1.25]
    measured = [402e6 + kvco * (v - 0.85) for v in grid]
    return model.BandTable(0.85, bank(top=427.2e6), 7, grid, measured)


def test_band_table_known_gain_and_lock_point():
    table = linear_table()
    assert table.frequency(7, 0.85) == pytest.approx(402e6)
    assert table.gain(7, 0.85) == pytest.approx(12e6, rel=1e-4)
    assert table.lock_voltage(7, 403.35e6) == pytest.approx(0.85 + 1.35 / 12, abs=1e-4)
    # a band below runs 3.6 MHz higher, with a gain larger by the cube of the frequency ratio
    assert table.frequency(6, 0.85) == pytest.approx(405.6e6)
    assert table.gain(6, 0.85) == pytest.approx(12e6 * (405.6 / 402) ** 3, rel=1e-3)


def test_band_table_falling_with_vctrl_fails():
    with pytest.raises(MeasureError):
        linear_table(kvco=-12e6)


def test_channel_out_of_band_reach_fails():
    with pytest.raises(MeasureError):
        linear_table().lock_voltage(0, 403.35e6)


def test_grid_covers_the_window_about_vmid():
    grid = model.vctrl_grid(0.846, 0.485, 1.203)
    assert grid[2] == pytest.approx(0.846)
    assert grid[0] <= 0.485 - 0.04 + 1e-4 and grid[-1] >= 1.203 + 0.04 - 1e-4


# PARAMETER FILE
def params(corner="tt"):
    grid = list(np.linspace(0.45, 1.25, 5))
    return {"corner": corner, "vdd": 1.8, "f_ref": 32e6, "vlo": 0.54, "vmid": 0.846, "vhi": 1.152,
            "vwin_low": 0.49, "vwin_high": 1.2, "vco_v": grid,
            "vco_f": {band: [4.3e8 - 3.6e6 * band + 1.2e7 * (v - 0.85) for v in grid] for band in range(16)},
            "cvar": 1.6e-12, "rvar": 5e3, "icp_up": {code: 1.25e-6 * code for code in model.CODES},
            "icp_dn": {code: 1.26e-6 * code for code in model.CODES}, "cp_low": 0.45, "cp_high": 1.35,
            "r1": 45.5e3, "c1": 102e-12, "c2": 6.3e-12, "force_r": 4e3, "pfd_reset": 4e-10,
            "div_delay": 1.2e-9, "amplitude": 0.478, "tail_step": model.TAIL_STEP,
            "detector_threshold": 0.25}


def test_params_round_trip(tmp_path):
    path = model.write_params(tmp_path / "model.params", params(), {"vlo": "cal high"})
    back = model.read_params(path)
    assert back["corner"] == "tt"
    assert back["icp_dn"][16] == pytest.approx(1.26e-6 * 16)
    assert back["vco_f"][15][4] == pytest.approx(params()["vco_f"][15][4], rel=1e-7)
    assert "# cal high" in path.read_text()
    assert back["amplitude"] == pytest.approx(0.478) and back["tail_step"] == pytest.approx(1 / 24, rel=1e-5)
    assert back["detector_threshold"] == pytest.approx(0.25)


def test_plan_params_read():
    back = model.read_params(CASES / "model_plan.params")
    assert back["r1"] == pytest.approx(45.5e3)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "none.params")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("r1 45500", "r1 45.5k"),
    lambda text: text.replace("vco_v 5", "vco_v 6"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("icp_up 7 ")),
    lambda text: text + "c2 1e-12\n",
    lambda text: text.replace("force_r", "force_ohms"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tail_step")),
    lambda text: text.replace("detector_threshold 0.25", "detector_threshold 0.25 V"),
])
def test_garbled_params_fail(tmp_path, change):
    path = model.write_params(tmp_path / "model.params", params())
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError):
        model.read_params(path)


# REAL-NUMBER LOOP
def test_figures_parsed_and_missing_ones_fail():
    text = "cold_start_us = 131.2\nband = 7\ncode = 15\n"
    assert model.parse_figures(text, ["band", "code"])["cold_start_us"] == pytest.approx(131.2)
    with pytest.raises(MeasureError):
        model.parse_figures(text, ["vctrl_v"])
    with pytest.raises(MeasureError):
        model.parse_figures("band = seven\n", ["band"])


def test_worst_cold_start_in_both_orders():
    runs = [{"cold_start_us": 120.0, "phase_ns": 0}, {"cold_start_us": 150.0, "phase_ns": 7.8}]
    assert model.worst_cold_start(runs)["phase_ns"] == 7.8
    assert model.worst_cold_start(runs[::-1])["phase_ns"] == 7.8
    with pytest.raises(MeasureError):
        model.worst_cold_start([])


def test_missing_loop_binary_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.run_loop_model({"mode": "coldstart"}, tmp_path, "run.log", binary=tmp_path / "lo_loop_model")


def trace(step=0.0, step_at=2e-6, count=400, decay=1e-6, error0=0.0, drift=0.0):
    """Reference edges, late by step from step_at, and a divider that catches up exponentially."""
    ref = np.arange(count) / model.F_REF + 1e-7
    late = ref >= step_at
    ref = ref + np.where(late, step, 0.0)
    error = error0 + drift * np.arange(count) - np.where(late, step * np.exp(-(ref - step_at) / decay), 0.0)
    return {"time": ref, "ref_edge": ref, "div_edge": ref + error, "vctrl": np.full(count, 0.9),
            "freq": np.full(count, 403.35e6)}


def test_normalised_response_known():
    times, response = model.normalised_response(trace(), trace(step=3e-9), 3e-9, 2e-6)
    after = times >= 2e-6
    assert response[after][0] == pytest.approx(1.0, abs=0.03)
    later = np.argmin(np.abs(times - 3e-6))
    assert response[later] == pytest.approx(math.exp(-1), abs=0.02)
    assert np.all(response[~after] == 0)


def test_step_of_the_other_sign_fails():
    with pytest.raises(MeasureError):
        model.normalised_response(trace(), trace(step=-3e-9), 3e-9, 2e-6)


def test_missing_step_fails():
    with pytest.raises(MeasureError):
        model.normalised_response(trace(), trace(), 3e-9, 2e-6)


def test_held_phase_error_bounded_and_drifting():
    assert model.held_phase_error(trace(error0=2e-9), 1e-6) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        model.held_phase_error(trace(drift=0.1e-9), 1e-6)


def test_trace_file_garbled_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time ref_edge div_edge vctrl freq\n1e-9 1e-9 oops 0.9 4e8\n")
    with pytest.raises(MeasureError):
        model.read_trace(path)
    write_table(tmp_path / "short.txt", {name: np.zeros(4) for name in ("time", "ref_edge", "div_edge", "vctrl", "freq")})
    with pytest.raises(MeasureError):
        model.read_trace(tmp_path / "short.txt")


# DECKS
def test_decks_carry_the_bias_cell_and_one_thread():
    decks = [model.blocks_deck("h.spice", "c.spice", 1.8), model.pfd_deck("h.spice", "c.spice", 1.8, 0.846),
             model.tank_deck("h.spice", "c.spice", 1.8, 0.846, [0, 15]),
             model.staircase_deck("h.spice", "c.spice", 1.8, 7, [0.45, 0.65, 0.85, 1.05, 1.25])]
    for text in decks:
        assert "set num_threads=1" in text
    for text in decks[:2]:
        assert "xbias en cal iref" in text and "xcp up upb dn dnb" in text
    for text in decks[2:]:
        assert "vco_fixture.sp" in text and " tcode=15 " in text


def test_oscillator_decks_run_at_the_given_tail_code():
    assert " tcode=7 " in model.tank_deck("h.spice", "c.spice", 1.8, 0.846, [0, 15], 7)
    assert " tcode=4 " in model.staircase_deck("h.spice", "c.spice", 1.8, 7, [0.45, 0.85, 1.25], 4)


def test_measure_params_fits_at_the_ramp_code(tmp_path, monkeypatch):
    seen = {}

    class Stop(Exception):
        pass

    monkeypatch.setattr(model, "measure_blocks", lambda header, netlist, vdd, folder: {
        "vmid_cal": 0.846, "vwin_low": 0.48, "vwin_high": 1.2})
    def ramp(header, netlist, vdd, vmid, folder):
        seen["vmid"] = vmid
        return 9, False, []

    monkeypatch.setattr(model.tailramp, "measure", ramp)

    def oscillator(header, netlist, vdd, vmid, low, high, target, folder, tail_code):
        seen["tail_code"] = tail_code
        raise Stop

    monkeypatch.setattr(model, "measure_oscillator", oscillator)
    with pytest.raises(Stop):
        model.measure_params("h", "n", 1.8, tmp_path)
    assert seen == {"vmid": 0.846, "tail_code": 9}


def test_band_out_of_range_fails():
    with pytest.raises(MeasureError):
        model.alter_band(16, 1.8)


# TAIL RAMP IN THE MODEL
def ramp_code(full, threshold):
    """The code that the ramp rule of lo_ctrl keeps on the model's amplitude law."""
    code = model.TAIL_TOP
    if full * model.tail_share(code) < threshold:
        return code, True
    while code > 0 and full * model.tail_share(code - 1) >= threshold:
        code -= 1
    return min(model.TAIL_TOP, code + 1), False


@pytest.mark.parametrize("kept", [1, 2, 7, 14, 15])
def test_model_ramp_keeps_the_measured_code(kept):
    full, threshold = model.ramp_amplitudes(0.3, kept, False)
    assert full == pytest.approx(0.3 / model.tail_share(kept))
    assert ramp_code(full, threshold) == (kept, False)


def test_model_ramp_code_7_known_answer():
    full, threshold = model.ramp_amplitudes(0.3, 7, False)
    assert full == pytest.approx(0.3 / (1 - 8 / 24))
    assert threshold == pytest.approx(full * (1 - 9.5 / 24))


def test_model_ramp_failed_detector_reads_low_at_15():
    full, threshold = model.ramp_amplitudes(0.3, 15, True)
    assert threshold > full
    assert ramp_code(full, threshold) == (15, True)


@pytest.mark.parametrize("code, amplitude", [(0, 0.3), (16, 0.3), (7, 0.0), (7, -0.1)])
def test_model_ramp_rejects_bad_input(code, amplitude):
    with pytest.raises(MeasureError):
        model.ramp_amplitudes(amplitude, code, False)


# GAIN AT THE GRID'S ENDS
# The fast corner's staircase at tail code 3 (clean-clone CI run of 86f6a36): its quartic turns
# by -7 kHz/V at the lowest grid point, 0.0125 V below the window.
FAST_GRID = [0.4775, 0.6824, 0.8874, 1.0923, 1.2973]
FAST_STAIR = [400.5830e6, 401.7040e6, 404.1211e6, 406.7973e6, 409.2218e6]


def fast_table(window):
    return model.BandTable(0.8874, bank(top=427.2e6), 7, FAST_GRID, FAST_STAIR, window)


def test_gain_turning_beyond_the_window_is_held_flat():
    table = fast_table((0.49, 1.2025))
    assert FAST_GRID[0] < table.low < 0.49 and table.high == pytest.approx(FAST_GRID[-1])
    assert table.frequency(7, FAST_GRID[0]) == pytest.approx(table.frequency(7, table.low))
    assert table.gain(7, 0.8874) > 10e6
    levels = np.linspace(FAST_GRID[0], FAST_GRID[-1], 400)
    assert np.all(np.diff([table.frequency(7, level) for level in levels]) >= 0)


def test_gain_turning_inside_the_window_fails():
    with pytest.raises(MeasureError):
        fast_table((0.478, 1.2025))


def test_gain_turning_fails_without_a_window():
    with pytest.raises(MeasureError):
        fast_table(None)


# TRANSMIT
def transmit_result(error, plain, width):
    return {"fsk_error_pct": error, "fsk_error_nopre_pct": plain, "bandwidth_khz": width}


def test_transmit_figures_take_the_worst_channel_in_both_orders():
    first = model.transmit_figures({3: transmit_result(1.2, 9.0, 231.0), 8: transmit_result(0.7, 11.0, 233.0)})
    assert (first["fsk_error_pct"], first["fsk_error_channel"]) == (1.2, 3)
    assert first["fsk_error_nopre_pct"] == 11.0
    assert (first["tx_bandwidth_khz"], first["tx_bandwidth_channel"]) == (233.0, 8)
    second = model.transmit_figures({3: transmit_result(0.7, 11.0, 233.0), 8: transmit_result(1.2, 9.0, 231.0)})
    assert (second["fsk_error_pct"], second["fsk_error_channel"]) == (1.2, 8)
    assert (second["tx_bandwidth_khz"], second["tx_bandwidth_channel"]) == (233.0, 3)
    with pytest.raises(MeasureError):
        model.transmit_figures({})


def test_transmit_without_the_loop_binary_fails(tmp_path):
    params = model.read_params(CASES / "model_plan.params")
    with pytest.raises(MeasureError):
        model.transmit(CASES / "model_plan.params", params, None, 4, tmp_path, binary=tmp_path / "none")


# PRE-EMPHASIS LOOP
FIT_LOOP = CASES / "model_fit_loop.txt"


def fitted_loop(scale=None):
    """The loop of the round-valued case file, one input scaled by a factor."""
    values = model.read_fit_loop(FIT_LOOP)
    name, factor = scale if scale else (None, 1.0)
    if name:
        values[name] *= factor
    return loopmodel.Loop(icp=values["icp_ua"] * 1e-6, kvco=values["kvco_mhz_v"] * 1e6,
                          n_div=values["n_div"], r1=values["r1_kohm"] * 1e3, c1=values["c1_pf"] * 1e-12,
                          c2=values["c2_pf"] * 1e-12, cvar=values["cvar_pf"] * 1e-12,
                          rvar=values["rvar_kohm"] * 1e3)


def test_fit_loop_file_read():
    values = model.read_fit_loop(FIT_LOOP)
    assert values["icp_ua"] == 20
    assert values["kvco_mhz_v"] == 12.5
    assert values["c1_pf"] == 100
    assert set(model.FIT_NAMES) <= set(values)


def test_committed_fit_loop_file_reads():
    assert set(model.FIT_NAMES) <= set(model.read_fit_loop())


def test_equal_loops_differ_by_nothing():
    fitted = model.read_fit_loop(FIT_LOOP)
    differences = model.loop_differences(model.fit_inputs(fitted_loop()), fitted)
    assert set(differences) == set(model.FIT_NAMES)
    assert max(differences.values()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_ten_percent_either_way_reads_ten(factor):
    fitted = model.read_fit_loop(FIT_LOOP)
    differences = model.loop_differences(model.fit_inputs(fitted_loop(("kvco_mhz_v", factor))), fitted)
    assert differences["kvco_mhz_v"] == pytest.approx(10, rel=1e-9)
    assert differences["icp_ua"] == pytest.approx(0, abs=1e-9)


def test_difference_is_taken_from_the_fitted_value():
    # 25 against 20 is 25 % of the fit, while 20 against 25 is 20 %
    assert model.loop_differences({"icp_ua": 25}, {"icp_ua": 20}, ["icp_ua"])["icp_ua"] == pytest.approx(25)
    assert model.loop_differences({"icp_ua": 20}, {"icp_ua": 25}, ["icp_ua"])["icp_ua"] == pytest.approx(20)


@pytest.mark.parametrize("first, second", [(("icp_ua", 1.03), ("c1_pf", 0.93)),
                                           (("c1_pf", 0.93), ("icp_ua", 1.03)),
                                           (("icp_ua", 0.93), ("c1_pf", 1.03))])
def test_worst_input_picked_in_both_orders(first, second):
    fitted = model.read_fit_loop(FIT_LOOP)
    measured = model.fit_inputs(fitted_loop())
    for name, factor in (first, second):
        measured[name] = fitted[name] * factor
    name, worst = model.worst_difference(model.loop_differences(measured, fitted))
    expected = first if abs(first[1] - 1) > abs(second[1] - 1) else second
    assert name == expected[0]
    assert worst == pytest.approx(7, rel=1e-9)


def test_bench_prints_each_input_and_the_worst(capsys):
    worst = model.check_fit_loop(fitted_loop(("c2_pf", 1.2)), FIT_LOOP)
    assert worst == pytest.approx(20, rel=1e-9)
    out = capsys.readouterr().out
    for name in model.FIT_NAMES:
        assert f"pre-emphasis loop {name}:" in out
    assert "pre-emphasis loop worst: c2_pf" in out
    assert model.parse_figures(out, ["preemph_loop_error_pct"])["preemph_loop_error_pct"] == pytest.approx(20)


@pytest.mark.parametrize("path", [CASES / "model_fit_loop_garbled.txt", CASES / "model_fit_loop_missing.txt"])
def test_garbled_or_missing_fit_loop_prints_no_figure(path, capsys):
    with pytest.raises(MeasureError):
        model.read_fit_loop(path)
    assert model.check_fit_loop(fitted_loop(), path) is None
    captured = capsys.readouterr()
    assert "preemph_loop_error_pct" not in captured.out
    assert path.name in captured.err


def test_fit_loop_without_an_input_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(line for line in FIT_LOOP.read_text().splitlines(True)
                             if not line.startswith("rvar_kohm")))
    with pytest.raises(MeasureError):
        model.read_fit_loop(short)
    infinite = tmp_path / "infinite.txt"
    infinite.write_text(FIT_LOOP.read_text().replace("icp_ua = 20", "icp_ua = inf"))
    with pytest.raises(MeasureError):
        model.read_fit_loop(infinite)


def test_zero_fitted_value_fails():
    with pytest.raises(MeasureError):
        model.loop_differences({"icp_ua": 20}, {"icp_ua": 0}, ["icp_ua"])
    with pytest.raises(MeasureError):
        model.loop_differences({}, {"icp_ua": 20}, ["icp_ua"])
    with pytest.raises(MeasureError):
        model.worst_difference({})
