from pathlib import Path

import numpy as np
import pytest

from dacite_lo import loop
from dacite_lo import loopdecks as decks
from dacite_lo.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
T_REF = decks.T_REF
F_VCO = decks.channel_hz(decks.CHANNEL)
T_VCO = 1 / F_VCO
# lo_dsm at channel 5 with dither, from reset
SEQUENCE = [12, 13, 11, 15, 11, 13, 13, 13, 11, 13, 14, 12, 12, 12, 15, 11]


def square(time, rises, width):
    knots, levels = [time[0]], [0.0]
    for rise in rises:
        knots += [rise - 50e-12, rise + 50e-12, rise + width - 50e-12, rise + width + 50e-12]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, knots + [time[-1]], levels + [0.0])


# SETTLING RUN
def settle_tables(step=3e-9, moved=None, response=None, base_drift=0.0, cycles=160, step_index=32):
    """Base and stepped tables; the stepped run's divider answers with response[k] of the step."""
    time = np.arange(0, (cycles + 1) * T_REF, 0.05e-9)
    ref = 40e-9 + np.arange(cycles) * T_REF
    pattern = 1e-9 * np.sin(np.arange(cycles) * 1.3)
    div_base = ref + pattern + base_drift * np.arange(cycles) ** 2
    shift = np.where(np.arange(cycles) >= step_index, step if moved is None else moved, 0.0)
    ref_step = ref + shift
    if response is None:
        response = np.exp(-np.arange(cycles - step_index) / 20)
    answer = np.concatenate([np.zeros(step_index), np.asarray(response)])
    div_step = div_base + shift * (1 - answer)
    tables = []
    for reference, divider in ((ref, div_base), (ref_step, div_step)):
        tables.append({"time": time, "v(ref)": square(time, reference, T_REF / 2),
                       "v(fb)": square(time, divider, 5e-9), "v(vctrl)": np.zeros_like(time)})
    return tables, ref[step_index] - T_REF / 2


@pytest.mark.parametrize("step", [3e-9, -3e-9])
def test_step_response_normalised_to_one(step):
    (base, stepped), step_at = settle_tables(step=step)
    times, response, _ = loop.settle_response(base, stepped, VDD, step_at, step, 5e-9)
    after = times >= step_at
    assert np.allclose(response[after], np.exp(-np.arange(np.count_nonzero(after)) / 20), atol=2e-3)
    assert np.allclose(response[~after], 0, atol=2e-3)


def test_step_of_twice_the_size_fails():
    (base, stepped), step_at = settle_tables(moved=6e-9)
    with pytest.raises(MeasureError, match="moved"):
        loop.settle_response(base, stepped, VDD, step_at, 3e-9, 5e-9)


def test_missing_step_fails():
    (base, _), step_at = settle_tables()
    with pytest.raises(MeasureError):
        loop.settle_response(base, base, VDD, step_at, 3e-9, 5e-9)
    with pytest.raises(MeasureError, match="no phase step"):
        loop.settle_response(base, base, VDD, step_at, 0.0, 5e-9)


@pytest.mark.parametrize("first", [0.0, -1.0, 1.3])
def test_first_stepped_edge_outside_tolerance_fails(first):
    response = np.exp(-np.arange(128) / 20)
    response[0] = first
    (base, stepped), step_at = settle_tables(response=response)
    with pytest.raises(MeasureError, match="first stepped edge"):
        loop.settle_response(base, stepped, VDD, step_at, 3e-9, 5e-9)


def test_unbounded_base_run_fails():
    (base, stepped), step_at = settle_tables(base_drift=10e-12)
    with pytest.raises(MeasureError, match="unstepped"):
        loop.settle_response(base, stepped, VDD, step_at, 3e-9, 5e-9)


def test_linear_loop_first_order_limit():
    # With C1 far larger and R1 C2 far shorter than the loop, the error decays with
    # tau = T_ref f / (Kvco R1 Icp).
    tau = T_REF * F_VCO / (12e6 * 45.5e3 * 20e-6)
    response = loop.loop_response(20e-6, 45.5e3, 1.0, 0.1e-12, 12e6, F_VCO, 64)
    times = np.arange(64) * T_REF
    assert response[0] == 1
    assert np.allclose(response[10:], np.exp(-times[10:] / tau), rtol=0.02)
    doubled = loop.loop_response(40e-6, 45.5e3, 1.0, 0.1e-12, 12e6, F_VCO, 64)
    assert doubled[40] == pytest.approx(np.exp(-2 * times[40] / tau), rel=0.02)


def test_span_follows_the_loop():
    tau = T_REF * F_VCO / (12e6 * 45.5e3 * 20e-6)
    cycles, predicted = loop.settle_cycles(20e-6, 45.5e3, 1.0, 0.1e-12, 12e6, F_VCO)
    assert predicted == pytest.approx(tau * np.log(20) + 7.5 * T_REF, rel=0.1)
    assert cycles == int(np.ceil(1.25 * predicted / T_REF)) + 16 + 64
    slower, _ = loop.settle_cycles(10e-6, 45.5e3, 1.0, 0.1e-12, 12e6, F_VCO)
    assert slower > cycles


# TEN-CYCLE RUNS
def ten_cycle_table(offset, ratios, vctrl_move, steps_per_cycle=40, f_osc=F_VCO):
    """Oscillator, divider and reference waveforms; divider period k counts ratios[k] cycles."""
    delay = 0.3e-9
    first = 12
    t_osc = 1 / f_osc
    stop = (first + sum(ratios) + 4) * t_osc
    time = np.arange(0, stop, t_osc / steps_per_cycle)
    outp = 0.49 + 0.25 * np.sin(2 * np.pi * f_osc * time)
    starts = first + np.concatenate([[0], np.cumsum(ratios)])
    div = starts * t_osc + delay
    ref = div[0] - offset + np.arange(len(ratios) + 1) * T_REF
    ref = ref[ref < stop - T_REF / 2]
    return {"time": time, "v(outp)": outp, "v(outn)": 0.98 - outp,
            "v(div_out)": square(time, div, 5 * T_VCO), "v(ref)": square(time, ref, T_REF / 2),
            "v(vctrl)": 0.95 + vctrl_move * np.minimum(1, 2 * time / time[-1]), "v(overload)": np.zeros_like(time)}


@pytest.mark.parametrize("name, offset, direction", [("early", -2e-9, -1), ("late", 2e-9, 1)])
def test_locked_run_passes(name, offset, direction):
    table = ten_cycle_table(0.75 * offset, SEQUENCE[:12], direction * 0.02)
    result = loop.ten_cycle_result(table, VDD, SEQUENCE, offset)
    assert result["errors"] == 0 and result["periods"] == 12
    assert result["distinct"] == len(set(SEQUENCE[:12]))
    assert result["phase"][0] == pytest.approx(0.75 * offset, abs=5e-12)
    assert result["vctrl_move"] == pytest.approx(direction * 0.02, rel=0.02)
    assert loop.lock_problems(name, result, direction) == []


def test_start_frequency_of_the_probe():
    table = ten_cycle_table(2e-9, SEQUENCE[:3], 0.0, f_osc=F_VCO + 200e3)
    t_div = loop.first_divider_edge(table, VDD)
    assert loop.start_frequency(table, t_div) == pytest.approx(F_VCO + 200e3, abs=2e3)
    with pytest.raises(MeasureError):
        loop.start_frequency(table, 3.5 * T_VCO)


@pytest.mark.parametrize("shift", [300e3, -300e3])
def test_bound_follows_the_start_frequency(shift):
    # an oscillator 300 kHz off its channel drifts 0.27 ns over the run before the loop corrects it
    table = ten_cycle_table(-2e-9, SEQUENCE[:12], -0.02, f_osc=F_VCO + shift)
    plain = loop.ten_cycle_result(table, VDD, SEQUENCE, -2e-9)
    widened = loop.ten_cycle_result(table, VDD, SEQUENCE, -2e-9, F_VCO + shift)
    assert widened["bound"] - plain["bound"] == pytest.approx(abs(shift) / F_VCO * 11 * T_REF, rel=0.01)
    assert loop.lock_problems("early", widened, -1) == []


def test_drifting_run_fails():
    # N frozen at 12 with the oscillator on channel 5 slips a reference cycle in about ten cycles
    table = ten_cycle_table(2e-9, [12] * 12, 0.02)
    result = loop.ten_cycle_result(table, VDD, SEQUENCE, 2e-9, F_VCO)
    assert result["errors"] > 0
    assert result["distinct"] == 1
    problems = loop.lock_problems("late", result, 1)
    assert any("phase error" in problem for problem in problems)


@pytest.mark.parametrize("name, direction", [("early", -1), ("late", 1)])
def test_wrong_correction_sign_fails(name, direction):
    table = ten_cycle_table(direction * 1.5e-9, SEQUENCE[:12], -direction * 0.02)
    result = loop.ten_cycle_result(table, VDD, SEQUENCE, direction * 2e-9)
    assert any("vctrl moved" in problem for problem in loop.lock_problems(name, result, direction))


def test_late_against_early_is_the_correction():
    early = loop.ten_cycle_result(ten_cycle_table(-1.5e-9, SEQUENCE[:12], -0.012), VDD, SEQUENCE, -2e-9)
    late = loop.ten_cycle_result(ten_cycle_table(1.5e-9, SEQUENCE[:12], 0.030), VDD, SEQUENCE, 2e-9)
    assert late["vctrl_end"] - early["vctrl_end"] == pytest.approx(0.042, rel=0.03)
    assert early["vctrl_move"] < 0 < late["vctrl_move"]


def test_overload_fails():
    table = ten_cycle_table(2e-9, SEQUENCE[:12], 0.02)
    table["v(overload)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="overload"):
        loop.ten_cycle_result(table, VDD, SEQUENCE, 2e-9)


# BAND, CODE AND OSCILLATOR FIT
def cold_run(band=7, code=17):
    return {"cold_start_us": 48.0, "band": float(band), "code": float(code), "cal_fail": 0.0,
            "locked": 1.0, "vctrl_v": 0.88, "phase_ns": 0.0}


@pytest.mark.parametrize("band, code", [(7, 17), (9, 15)])
def test_band_and_code_come_from_the_cold_start(tmp_path, monkeypatch, band, code):
    calls = []

    def cold_start(params_path, phase_ns, folder, channel):
        calls.append((params_path, phase_ns, channel))
        return cold_run(band, code)

    monkeypatch.setattr(loop.model, "cold_start", cold_start)
    chosen_band, chosen_code, run = loop.cold_start_choice(tmp_path / "model.params", tmp_path)
    assert (chosen_band, chosen_code) == (band, code)
    assert calls == [(tmp_path / "model.params", 0.0, loop.decks.CHANNEL)]
    assert run["vctrl_v"] == 0.88


@pytest.mark.parametrize("run", [cold_run(16, 17), cold_run(7, 0), cold_run(7, 32), cold_run(7.5, 17),
                                 {"band": 7.0}, {"band": "x", "code": 17.0}])
def test_cold_start_outside_the_codes_fails(tmp_path, monkeypatch, run):
    monkeypatch.setattr(loop.model, "cold_start", lambda params_path, phase_ns, folder, channel: run)
    with pytest.raises(MeasureError, match="cold start"):
        loop.cold_start_choice(tmp_path / "model.params", tmp_path)


def test_failed_cold_start_fails(tmp_path, monkeypatch):
    def cold_start(params_path, phase_ns, folder, channel):
        raise MeasureError("cold start at 0 ns: locked 0, cal_fail 1")

    monkeypatch.setattr(loop.model, "cold_start", cold_start)
    with pytest.raises(MeasureError, match="locked 0"):
        loop.cold_start_choice(tmp_path / "model.params", tmp_path)


GRID = [0.55, 0.7, 0.85, 1.0, 1.15]


def tuning(vctrl, measured_band=7):
    """The staircase band's frequency: 12.5 MHz/V and 3 MHz/V^2 about 0.85 V."""
    return 402e6 + 12.5e6 * (vctrl - 0.85) + 3e6 * (vctrl - 0.85) ** 2


def oscillator_fit(measured_band=7):
    bands = [430e6 - 4e6 * band for band in range(16)]
    bands[measured_band] = tuning(0.85)
    table = loop.model.BandTable(0.85, bands, measured_band, GRID, [tuning(volts) for volts in GRID])
    return {"table": table, "band": measured_band, "amplitude": 0.58, "vcm": 0.48, "cvar": 1.4e-12,
            "rvar": 2e3}


def test_table_fit_on_the_staircase_band():
    target = 403.65e6
    fit = loop.table_fit(oscillator_fit(), 7, target, (0.6, 1.1))
    dv = (-12.5e6 + np.sqrt(12.5e6 ** 2 + 4 * 3e6 * 1.65e6)) / (2 * 3e6)
    assert fit["vlock"] == pytest.approx(0.85 + dv, abs=1e-5)
    assert fit["kvco"] == pytest.approx(12.5e6 + 6e6 * dv, rel=1e-4)
    assert fit["k2"] == pytest.approx(3e6, rel=1e-2)
    assert fit["f0"] == target and fit["v0"] == fit["vlock"] and fit["band"] == 7
    assert fit["amp_diff"] == 0.58 and fit["amp"] == 0.29
    assert (fit["cvar"], fit["rvar"], fit["vcm"]) == (1.4e-12, 2e3, 0.48)


@pytest.mark.parametrize("band, other", [(7, 8), (8, 7)])
def test_table_fit_follows_the_band(band, other):
    """A band of lower frequency locks higher on vctrl, whichever band is asked first."""
    oscillator = oscillator_fit()
    oscillator["table"].band_hz[8] = tuning(0.85) - 0.8e6
    first = loop.table_fit(oscillator, band, 403.65e6, (0.6, 1.1))
    second = loop.table_fit(oscillator, other, 403.65e6, (0.6, 1.1))
    low, high = (first, second) if band == 7 else (second, first)
    assert low["band"] == 7 and high["band"] == 8
    assert high["vlock"] > low["vlock"] + 0.05


def test_table_fit_outside_the_window_fails():
    with pytest.raises(MeasureError, match="outside the window"):
        loop.table_fit(oscillator_fit(), 7, 403.65e6, (0.6, 0.9))
    with pytest.raises(MeasureError, match="does not reach"):
        loop.table_fit(oscillator_fit(), 7, 420e6, (0.4, 1.3))


def test_table_fit_missing_reading_fails():
    oscillator = oscillator_fit()
    del oscillator["amplitude"]
    with pytest.raises(KeyError):
        loop.table_fit(oscillator, 7, 403.65e6, (0.6, 1.1))


# OUTPUT INVERTER
def inverter_table(delay, falls=(20e-9, 51.25e-9)):
    time = np.arange(0, 80e-9, 5e-12)
    fb_b = VDD - square(time, np.asarray(falls), 15e-9)
    fb = square(time, np.asarray(falls) + delay, 15e-9)
    return {"time": time, "v(fb_b)": fb_b, "v(fb)": fb}


@pytest.mark.parametrize("delay", [40e-12, 95e-12])
def test_inverter_delay_known_answer(delay):
    assert loop.inverter_delay(inverter_table(delay), VDD) == pytest.approx(delay, abs=1e-12)


def test_inverter_with_no_edge_or_too_slow_fails():
    table = inverter_table(50e-12)
    table["v(fb)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no rising edge"):
        loop.inverter_delay(table, VDD)
    with pytest.raises(MeasureError, match="beyond 1 ns"):
        loop.inverter_delay(inverter_table(2e-9), VDD)
    table = inverter_table(50e-12)
    table["v(fb_b)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="no fall"):
        loop.inverter_delay(table, VDD)


# WHOLE-LOOP RUNS
class Runner:
    def __init__(self, errors):
        self.errors = list(errors)
        self.decks = []

    def __call__(self, deck, folder):
        self.decks.append(deck.read_text())
        error = self.errors.pop(0)
        if error:
            raise MeasureError(error)
        return "ok"


def deck_text(tolerance):
    return f"run chgtol={tolerance}"


def test_whole_loop_runs_once_without_the_charge_tolerance(tmp_path):
    runner = Runner([None])
    assert loop.run_whole_loop(tmp_path, "early", deck_text, runner) == "ok"
    assert runner.decks == ["run chgtol=None"]


def test_whole_loop_stall_runs_again_with_the_charge_tolerance(tmp_path):
    runner = Runner(["ngspice failed on early.sp (exit 1): doAnalyses: TRAN:  Timestep too small", None])
    assert loop.run_whole_loop(tmp_path, "early", deck_text, runner) == "ok"
    assert runner.decks == ["run chgtol=None", "run chgtol=1e-15"]
    assert (tmp_path / "early.sp").read_text() == "run chgtol=1e-15"


def test_whole_loop_other_failure_is_not_repeated(tmp_path):
    runner = Runner(["ngspice failed on late.sp (exit 1): Error: unknown model", None])
    with pytest.raises(MeasureError, match="unknown model"):
        loop.run_whole_loop(tmp_path, "late", deck_text, runner)
    assert len(runner.decks) == 1


def test_whole_loop_second_stall_fails(tmp_path):
    stall = "ngspice failed on late.sp (exit 1): Timestep too small"
    runner = Runner([stall, stall])
    with pytest.raises(MeasureError, match="too small"):
        loop.run_whole_loop(tmp_path, "late", deck_text, runner)
    assert len(runner.decks) == 2


def test_sequence_program_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="not built"):
        loop.dsm_sequence(tmp_path, 10)


def test_sequence_from_the_rtl(tmp_path):
    if not (decks.ROOT / "build" / "dsm" / "lo_dsm_sequence").is_file():
        pytest.fail("build/dsm/lo_dsm_sequence is not built (make build)")
    assert loop.dsm_sequence(tmp_path, 15) == SEQUENCE


# CORNER RUN
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_corner_run_uses_the_cold_start_band_and_code(tmp_path, monkeypatch, capsys, corner):
    """Settling run, model step, probe and ten-cycle runs all get the cold start's band and code, and
    the transistor runs the fit stage's tail code."""
    oscillator = oscillator_fit(measured_band=7)
    oscillator["table"].band_hz[8] = tuning(0.85) - 0.8e6
    seen = {}
    params_path = tmp_path / "model.params"

    monkeypatch.setattr(loop.model, "measure_params", lambda header, netlist, vdd, folder, corner: (
        params_path, {"oscillator": oscillator, "divider": {"osc_to_div_s": 2.2e-9}, "tail_code": 11,
                      "tail_cal_fail": False}))
    monkeypatch.setattr(loop.model, "read_params", lambda path: {"vwin_low": 0.6, "vwin_high": 1.2})
    monkeypatch.setattr(loop.model, "cold_start", lambda path, phase_ns, folder, channel: cold_run(8, 19))

    def settling_run(folder, header, netlist, vdd, fit, delay, transistors, c1_node, icp_code, reltol, tx):
        seen["settle"] = (fit["band"], icp_code, fit["vlock"], delay)
        seen["tx"] = tx
        times = np.arange(200) * T_REF
        result = {"settle_s": 5e-6, "predicted_s": 4e-6, "times": times, "response": np.exp(-times / 1e-6),
                  "step_at": 0.0, "stop": times[-1], "inverter_s": 60e-12}
        if tx is not None:
            result["tx"] = {"times": times, "response": 1 - np.exp(-times / 1e-6) + 0.03, "step_at": 8e-6,
                            "stop": 14e-6}
        return result

    def model_tx_step(path, band, code, vlock, edge, folder):
        seen["model_tx"] = (band, code, vlock, edge)
        times = np.arange(300) * T_REF
        return {"times": times, "response": 1 - np.exp(-times / 1e-6), "settle_s": 2e-6, "step_at": 9e-6}

    def step_response(path, band, code, vlock, step_ns, step_us, stop_us, folder):
        seen["model"] = (band, code, vlock)
        times = np.arange(200) * T_REF + 1e-6
        return times, np.exp(-(times - 1e-6) / 1e-6)

    def ten_cycle_probe(folder, header, netlist, vdd, band, vlock, amplitude, c1_node, dsm_delay, icp_code,
                        tail_code):
        seen["probe"] = (band, icp_code, vlock, dsm_delay, tail_code)
        return 30e-9, F_VCO

    def ten_cycle_runs(folder, header, netlist, vdd, band, vlock, amplitude, c1_node, dsm_delay, icp_code, probe,
                       tail_code):
        seen["ten"] = (band, icp_code, vlock, dsm_delay, tail_code)
        results = {}
        for name, offset, move in (("early", -2e-9, -0.01), ("late", 2e-9, 0.01)):
            results[name] = loop.ten_cycle_result(ten_cycle_table(0.75 * offset, SEQUENCE[:12], move),
                                                  VDD, SEQUENCE, offset)
            results[name]["f_start"] = F_VCO
            results[name]["power"] = {supply: 1e-4 for supply in decks.SUPPLIES}
        return 30e-9, results

    monkeypatch.setattr(loop, "settling_run", settling_run)
    monkeypatch.setattr(loop, "model_tx_step", model_tx_step)
    monkeypatch.setattr(loop.model, "step_response", step_response)
    monkeypatch.setattr(loop, "ten_cycle_probe", ten_cycle_probe)
    monkeypatch.setattr(loop, "ten_cycle_runs", ten_cycle_runs)
    monkeypatch.setattr(loop.decks, "dsm_output_delay", lambda process: {"tt": 1.7e-9, "ss": 2.3e-9}[process])
    monkeypatch.setattr(loop.flow_report, "FLOW", CASES / "flow")
    monkeypatch.setattr(loop.flow_report, "GLITCH_SHARE", 0.2)
    monkeypatch.setattr(loop.flow_report, "GLITCH_MEASURED", True)
    process = {"tt": "tt", "ss_cold": "ss"}[corner]
    delay = {"tt": 1.7e-9, "ss_cold": 2.3e-9}[corner]
    result = loop.corner_run(tmp_path, "h.sp", "n.sp", VDD, corner, process)

    vlock = oscillator["table"].lock_voltage(8, F_VCO)
    assert seen["settle"] == (8, 19, pytest.approx(vlock), 2.2e-9)
    assert seen["probe"] == seen["ten"] == (8, 19, pytest.approx(vlock), delay, 11)
    assert seen["model"][:2] == (8, 19)
    assert seen["model"][2] == pytest.approx(oscillator["table"].lock_voltage(8, loop.model.channel_hz(4)))
    assert result["code"] == 19 and result["fit"]["band"] == 8
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert (figures["tail_code"], figures["tail_cal_fail"]) == ("11", "0")
    if corner == "tt":
        edge = seen["model_tx"][3]
        assert seen["model_tx"][:2] == (8, 19) and seen["model_tx"][2] == pytest.approx(vlock)
        assert (edge + 1) % 20 == 0 and seen["tx"][0] == edge
        assert seen["tx"][1] == loop.tx_span_cycles(2e-6)
        assert float(figures["tx_step_error_pct"]) == pytest.approx(3.0)
        loop_mw = 0.1 * len(decks.SUPPLIES)
        assert float(figures["power_mw"]) == pytest.approx(loop_mw)
        assert float(figures["ip_power_mw"]) == pytest.approx(loop_mw + 1.49)
        assert (float(figures["logic_lock_mw"]), float(figures["logic_tx_mw"]), float(figures["logic_mw"])) \
            == pytest.approx((1.06, 1.49, 1.49))
        assert (figures["glitch_share"], figures["glitch_measured"]) == ("0.2", "1")
    else:
        assert "model_tx" not in seen and seen["tx"] is None
        assert "tx_step_error_pct" not in figures and "ip_power_mw" not in figures


@pytest.mark.parametrize("broken", [None, "garbled", "half"])
def test_corner_run_at_tt_stops_on_a_broken_power_report(tmp_path, monkeypatch, broken):
    folder = tmp_path / "flow"
    (folder / "power").mkdir(parents=True)
    text = (CASES / "flow" / "power" / "transmit.txt").read_text()
    (folder / "power" / "lock.txt").write_text((CASES / "flow" / "power" / "lock.txt").read_text())
    if broken == "garbled":
        (folder / "power" / "transmit.txt").write_text(text.replace("group clock internal_w", "group clock"))
    elif broken == "half":
        (folder / "power" / "transmit.txt").write_text(text[:len(text) // 2])
    monkeypatch.setattr(loop.decks, "dsm_output_delay", lambda process: 1.7e-9)
    monkeypatch.setattr(loop.flow_report, "FLOW", folder)
    monkeypatch.setattr(loop.model, "measure_params", lambda *args: pytest.fail("ran without the logic's power"))
    with pytest.raises(MeasureError, match="transmit.txt"):
        loop.corner_run(tmp_path, "h.sp", "n.sp", VDD, "tt", "tt")


# CORNER FROM THE ENVIRONMENT
@pytest.mark.parametrize("corner, process", [("ss_cold", "ss"), ("ff_hot_low", "ff"), ("tt", "tt")])
def test_main_passes_the_corner_and_its_process(monkeypatch, tmp_path, corner, process):
    seen = {}
    monkeypatch.setattr(loop, "corner_run", lambda folder, header, netlist, vdd, name, kind:
                        seen.update(corner=name, process=kind, vdd=vdd))
    for key, value in (("SIGNOFF_HEADER", "h.sp"), ("SIGNOFF_NETLIST", "n.sp"), ("SIGNOFF_VDD", "1.71"),
                       ("SIGNOFF_CORNER", corner), ("SIGNOFF_PROCESS", process)):
        monkeypatch.setenv(key, value)
    assert loop.main(["--folder", str(tmp_path)]) == 0
    assert seen == {"corner": corner, "process": process, "vdd": 1.71}


def test_main_without_a_process_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(loop, "corner_run", lambda *args: pytest.fail("ran without a process"))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.sp")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert loop.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err


# TRANSMIT STEP
F_CHANNEL, F_STEP = loop.tx_frequencies()
T_TX = 20e-6


def stepped_phase(size=1.0, tau=None):
    """Oscillator phase in cycles of a frequency that steps by size times the step at T_TX."""
    def phase(t):
        t = np.asarray(t, dtype=float)
        after = np.clip(t - T_TX, 0, None)
        rise = after if tau is None else after - tau * (1 - np.exp(-after / tau))
        return F_CHANNEL * t + size * F_STEP * rise
    return phase


def edges_around_step(cycles=1200, jitter=1e-9):
    index = np.arange(cycles)
    return 10e-6 + index * T_REF + jitter * np.sin(index * 0.7)


def test_tx_frequency_step_known_answer():
    edges = edges_around_step()
    phase = stepped_phase()
    times, response = loop.tx_step_response(edges, phase(edges), T_TX, F_CHANNEL, F_STEP)
    start, end = edges[:-20], edges[20:]
    kept = end >= T_TX - loop.TX_LEAD * T_REF
    start, end = start[kept], end[kept]
    expected = np.clip((end - np.maximum(start, T_TX)) / (end - start), 0, 1)
    assert np.allclose(times, (start + end) / 2 - T_TX)
    assert np.allclose(response, expected, atol=1e-6)
    assert abs(np.count_nonzero(end < T_TX) - loop.TX_LEAD) <= 1
    assert np.min(np.abs(response - 0.5)) < 0.03


def test_tx_window_frequency_over_whole_periods():
    edges = np.array([0.0, 1e-6, 3e-6, 4e-6])
    start, end, frequency = loop.window_frequency(edges, [0, 5, 25, 30], window=2)
    assert np.allclose(start, [0, 1e-6]) and np.allclose(end, [3e-6, 4e-6])
    assert np.allclose(frequency, [25 / 3e-6, 25 / 3e-6])


@pytest.mark.parametrize("size", [-1.0, 2.0, 0.0])
def test_tx_step_of_wrong_sign_or_size_or_missing_fails(size):
    edges = edges_around_step()
    with pytest.raises(MeasureError, match="settles at"):
        loop.tx_step_response(edges, stepped_phase(size)(edges), T_TX, F_CHANNEL, F_STEP)


def test_tx_frequency_off_before_the_step_fails():
    edges = edges_around_step()
    cycles = stepped_phase()(edges) + 0.3 * F_STEP * (edges - edges[0])
    with pytest.raises(MeasureError, match="before the step"):
        loop.tx_step_response(edges, cycles, T_TX, F_CHANNEL, F_STEP)


def test_tx_error_between_responses_known_answer_and_both_orders():
    edges = edges_around_step()
    times, settled = loop.tx_step_response(edges, stepped_phase(tau=1e-6)(edges), T_TX, F_CHANNEL, F_STEP)
    other = settled + 0.07 * np.exp(-((times - 2e-6) / 0.5e-6) ** 2)
    assert loop.tx_step_error_pct(times, settled, times + 3e-9, other) == pytest.approx(7.0, abs=0.05)
    assert loop.tx_step_error_pct(times + 3e-9, other, times, settled) == pytest.approx(7.0, abs=0.05)
    assert loop.tx_step_error_pct(times, settled, times, settled) == pytest.approx(0.0, abs=1e-9)


def test_tx_error_catches_a_double_step_against_the_model():
    edges = edges_around_step()
    times, single = loop.tx_step_response(edges, stepped_phase(tau=1e-6)(edges), T_TX, F_CHANNEL, F_STEP)
    double = 2 * single
    assert loop.tx_step_error_pct(times, double, times, single) == pytest.approx(100.0, abs=1.0)
    assert loop.tx_step_error_pct(times, -single, times, single) == pytest.approx(200.0, abs=2.0)


@pytest.mark.parametrize("garble", ["nan", "decreasing", "short", "shape", "no_step", "late"])
def test_tx_garbled_edges_fail(garble):
    edges = edges_around_step()
    cycles = stepped_phase()(edges)
    t_step, f_step = T_TX, F_STEP
    if garble == "nan":
        cycles[500] = np.nan
    elif garble == "decreasing":
        edges[600], edges[601] = edges[601], edges[600]
    elif garble == "short":
        edges, cycles = edges[:15], cycles[:15]
    elif garble == "shape":
        cycles = cycles[:-1]
    elif garble == "no_step":
        f_step = 0.0
    else:
        t_step = edges[-30]
    with pytest.raises(MeasureError):
        loop.tx_step_response(edges, cycles, t_step, F_CHANNEL, f_step)


def test_tx_step_edge_is_the_next_sample():
    assert loop.tx_step_edge(496) == 499
    assert loop.tx_step_edge(499) == 499
    assert loop.tx_step_edge(500) == 519


def test_periods_against_the_sequence():
    loop.check_periods([12.1, 12.9, 11.0], [12, 13, 11, 15], "run")
    with pytest.raises(MeasureError, match="period 1 holds 14.000"):
        loop.check_periods([12.0, 14.0, 11.0], [12, 13, 11], "run")
    with pytest.raises(MeasureError, match="ratios"):
        loop.check_periods([12.0, 13.0], [12], "run")
    with pytest.raises(MeasureError, match="not finite"):
        loop.check_periods([12.0, np.nan], [12, 13], "run")


def test_channel_fraction_is_the_rtl_table():
    assert loop.channel_fraction(5) == 643891
    assert loop.channel_fraction(0) == 594739
    assert F_STEP == pytest.approx(49987.8, abs=0.1)


def settle_table_with_fout(phase, edges, vdd=VDD, fb_width=5e-9):
    time = np.arange(edges[0] - 20e-9, edges[-1] + 20e-9, 0.05e-9)
    frequency = np.gradient(phase(time), time)
    fout = (frequency - decks.FREQUENCY_BASE) / decks.FREQUENCY_SCALE
    return {"time": time, "v(fb)": square(time, edges, fb_width), "v(fout)": fout}


def sequence_edges(ratios, phase, t0=10e-6):
    """Divider edges where the phase reaches each counted cycle, the first at t0."""
    from scipy.optimize import brentq
    counted = phase(t0) + np.concatenate([[0.0], np.cumsum(ratios)])
    return np.array([brentq(lambda t: phase(t) - target, t0 - T_REF, t0 + (len(ratios) + 2) * T_REF)
                     for target in counted])


def test_settled_tx_response_reads_fout_at_the_fb_edges(tmp_path):
    if not (decks.ROOT / "build" / "dsm" / "lo_dsm_tx_sequence").is_file():
        pytest.fail("build/dsm/lo_dsm_tx_sequence is not built (make build)")
    edge = 319
    sequence = loop.dsm_tx_sequence(tmp_path, 700, edge, loop.TX_STEP_LSB)
    phase = stepped_phase(tau=0.5e-6)
    edges = sequence_edges(sequence[:700], phase)
    t_step = (edges[edge - 1] + edges[edge]) / 2
    shifted = lambda t: phase(t + T_TX - t_step)
    edges = sequence_edges(sequence[:700], shifted)
    table = settle_table_with_fout(shifted, edges)
    result = loop.settled_tx_response(table, VDD, sequence, t_step, edge)
    assert np.mean(result["response"][-64:]) == pytest.approx(1.0, abs=0.02)
    assert np.all(np.abs(result["response"][result["times"] < -10 * T_REF]) < 0.02)

    with pytest.raises(MeasureError, match="not the modulator's"):
        loop.settled_tx_response(table, VDD, sequence[1:], t_step, edge)
    with pytest.raises(MeasureError, match="not just before divider edge"):
        loop.settled_tx_response(table, VDD, sequence, t_step + T_REF, edge)


def test_tx_sequence_steps_the_mean_ratio(tmp_path):
    if not (decks.ROOT / "build" / "dsm" / "lo_dsm_tx_sequence").is_file():
        pytest.fail("build/dsm/lo_dsm_tx_sequence is not built (make build)")
    plain = np.array(loop.dsm_sequence(tmp_path, 20000))
    assert loop.dsm_tx_sequence(tmp_path, 20000, 399, 0) == plain.tolist()
    stepped = np.array(loop.dsm_tx_sequence(tmp_path, 20000, 399, loop.TX_STEP_LSB))
    assert np.array_equal(stepped[:401], plain[:401])
    gained = np.sum(stepped - plain)
    assert gained == pytest.approx((20000 - 400) * loop.TX_STEP_LSB / 2 ** 20, abs=5)


def test_tx_sequence_program_refuses_a_bad_offset(tmp_path):
    if not (decks.ROOT / "build" / "dsm" / "lo_dsm_tx_sequence").is_file():
        pytest.fail("build/dsm/lo_dsm_tx_sequence is not built (make build)")
    with pytest.raises(MeasureError, match="lo_dsm_tx_sequence failed"):
        loop.dsm_tx_sequence(tmp_path, 100, 19, 5000)


# MODEL FREQUENCY STEP
PLAN_PARAMS = Path(__file__).resolve().parent / "cases" / "model_plan.params"
PLAN_VLOCK = 0.8835                 # band 7 of the plan's table at channel 5


def model_binary():
    if not loop.model.LOOP_BINARY.is_file():
        pytest.fail("build/model/lo_loop_model is not built (make build)")
    return loop.model.LOOP_BINARY


def test_model_tx_step_on_the_plan_loop(tmp_path):
    result = loop.model_tx_step(PLAN_PARAMS, 7, 16, PLAN_VLOCK, 499, tmp_path, model_binary())
    assert np.mean(result["response"][-64:]) == pytest.approx(1.0, abs=0.05)
    assert 0.3e-6 < result["settle_s"] < 8e-6
    first = result["times"][np.argmax(result["response"] > 0.5)]
    assert 0 < first < 1.5e-6
    log = (tmp_path / "tx_step.log").read_text()
    assert "+fstep_lsb=1638" in log and "+channel=5" in log


def test_model_tx_step_of_the_wrong_sign_fails(tmp_path):
    binary = model_binary()
    t_step = 1e-9 + 1.2e-9 + 498.5 * T_REF
    trace = tmp_path / "wrong.txt"
    loop.model.run_loop_model({"params": PLAN_PARAMS, "mode": "step", "channel": 5, "band": 7, "code": 16,
                               "vctrl": PLAN_VLOCK, "step_ns": 0, "step_us": 1, "fstep_lsb": -1638,
                               "fstep_us": f"{t_step * 1e6:.6f}", "stop_us": 40, "out": trace},
                              tmp_path, "wrong.log", binary)
    table = loop.model.read_trace(trace)
    sequence = loop.dsm_tx_sequence(tmp_path, len(table["div_edge"]), 499, -1638)
    edges = table["div_edge"]
    with pytest.raises(MeasureError, match=r"settles at -(1|0\.99\d*) of the step"):
        loop.tx_step_response(edges, loop.counted_cycles(sequence, edges), t_step, F_CHANNEL, F_STEP)


def test_model_refuses_an_offset_beyond_the_preemphasis(tmp_path):
    with pytest.raises(MeasureError, match="fstep_lsb"):
        loop.model.run_loop_model({"params": PLAN_PARAMS, "mode": "step", "band": 7, "code": 16,
                                   "vctrl": PLAN_VLOCK, "step_ns": 0, "step_us": 1, "fstep_lsb": 5000,
                                   "fstep_us": 10, "stop_us": 20, "out": tmp_path / "t.txt"},
                                  tmp_path, "bad.log", model_binary())


def test_model_tx_trace_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.model, "run_loop_model", lambda *args: "")
    with pytest.raises(MeasureError):
        loop.model_tx_step(PLAN_PARAMS, 7, 16, PLAN_VLOCK, 499, tmp_path, model_binary())


def test_behavioural_settling_run_carries_the_frequency_step(tmp_path):
    for built in ("build/cosim/lo_divider_tx_cosim.so", "build/va/lo_vco.osdi", "build/dsm/lo_dsm_tx_sequence"):
        if not (decks.ROOT / built).is_file():
            pytest.fail(f"{built} is not built (make build)")
    fit = loop.plan_fit(VDD)
    cycles, _ = loop.phase_span(fit, set())
    edge = loop.tx_step_edge(cycles)
    result = loop.settling_run(tmp_path, None, None, VDD, fit, 0.5e-9, set(), "lpf_c1",
                               reltol=loop.SETTLE_RELTOL, tx=(edge, 240))
    tx = result["tx"]
    assert result["stop"] < tx["step_at"] < tx["stop"]
    assert tx["stop"] - tx["step_at"] == pytest.approx(240 * T_REF, abs=T_REF)
    assert np.mean(tx["response"][-64:]) == pytest.approx(1.0, abs=0.05)
    # lo_preemph's serial datapath puts its output 13 cycles (0.41 us) after each sample
    assert 0.2 < tx["response"][np.argmin(np.abs(tx["times"] - 0.9e-6))] < 0.9
    with pytest.raises(MeasureError, match="comes before"):
        loop.settling_run(tmp_path, None, None, VDD, fit, 0.5e-9, set(), "lpf_c1", tx=(cycles - 20, 240))


def test_model_edges_against_its_trace(tmp_path):
    traced = 10e-9 + np.arange(40) * T_REF
    path = tmp_path / "edges.txt"
    path.write_text("".join(f"{edge * 1e9:.6f}\n" for edge in traced + 3e-12))
    assert np.allclose(loop.read_edges(path, np.round(traced, 11)), traced + 3e-12, atol=1e-15)
    path.write_text("".join(f"{edge * 1e9:.6f}\n" for edge in traced + 50e-12))
    with pytest.raises(MeasureError, match="differ"):
        loop.read_edges(path, traced)
    path.write_text("12.5\nedge\n")
    with pytest.raises(MeasureError, match="not a number"):
        loop.read_edges(path, traced)
    with pytest.raises(MeasureError):
        loop.read_edges(tmp_path / "missing.txt", traced)
