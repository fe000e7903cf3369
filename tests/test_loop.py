import numpy as np
import pytest

from dacite_lo import loop
from dacite_lo import loopdecks as decks
from dacite_lo.waves import MeasureError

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


# BAND, FIT AND TRIM
def falling_bank(band):
    return 430e6 - 3.6e6 * band


@pytest.mark.parametrize("target, band", [(403.65e6, 7), (401.5e6, 8), (429e6, 0), (371e6, 15)])
def test_band_search_picks_the_nearer_band(target, band):
    assert loop.search_band(falling_bank, target) == band


@pytest.mark.parametrize("target", [403.65e6, 401.5e6])
def test_band_search_refuses_a_rising_bank(target):
    with pytest.raises(MeasureError, match="bank"):
        loop.search_band(lambda band: 376e6 + 3.6e6 * band, target)


def test_band_search_out_of_range_fails():
    with pytest.raises(MeasureError):
        loop.search_band(falling_bank, 440e6)


def test_oscillator_fit_known_curve():
    vmid = 0.846
    volts = vmid + np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    hertz = 401.8e6 + 12.5e6 * (volts - vmid) + 3e6 * (volts - vmid) ** 2
    curve = loop.fit_curve(volts, hertz, vmid, 403.65e6)
    dv = (-12.5e6 + np.sqrt(12.5e6 ** 2 + 4 * 3e6 * 1.85e6)) / (2 * 3e6)
    assert curve["vlock"] == pytest.approx(vmid + dv, abs=1e-6)
    assert curve["kvco"] == pytest.approx(12.5e6 + 6e6 * dv, rel=1e-6)
    assert curve["k2"] == pytest.approx(3e6, rel=1e-6)


def test_oscillator_fit_falling_gain_fails():
    volts = np.array([0.6, 0.7, 0.8, 0.9, 1.0])
    with pytest.raises(MeasureError, match="gain"):
        loop.fit_curve(volts, 410e6 - 12e6 * volts, 0.8, 400e6)


def test_oscillator_fit_out_of_reach_fails():
    volts = np.array([0.6, 0.7, 0.8, 0.9, 1.0])
    with pytest.raises(MeasureError):
        loop.fit_curve(volts, 390e6 + 12e6 * volts, 0.8, 403.65e6)
    with pytest.raises(MeasureError):
        loop.fit_curve(volts[:2], 390e6 + 12e6 * volts[:2], 0.8, 400e6)


def test_oscillator_fit_three_points_is_exact():
    vmid = 0.846
    volts = vmid + np.array([-0.2, 0.0, 0.2])
    hertz = 401.8e6 + 12.5e6 * (volts - vmid) + 3e6 * (volts - vmid) ** 2
    curve = loop.fit_curve(volts, hertz, vmid, 403.65e6)
    dv = (-12.5e6 + np.sqrt(12.5e6 ** 2 + 4 * 3e6 * 1.85e6)) / (2 * 3e6)
    assert curve["vlock"] == pytest.approx(vmid + dv, abs=1e-9)
    assert curve["kvco"] == pytest.approx(12.5e6 + 6e6 * dv, rel=1e-9)


def reading(hertz, amplitude=0.58, common=0.477):
    return {"frequency_hz": [hertz], "amplitude_v": [amplitude], "common_mode_v": [common]}


@pytest.mark.parametrize("offsets", [(-0.2, 0.0, 0.2), (0.2, -0.2, 0.0)])
def test_fit_points_in_voltage_order(offsets):
    values = {-0.2: reading(399.8e6, 0.57, 0.478), 0.0: reading(402.2e6, 0.58, 0.477),
              0.2: reading(404.7e6, 0.59, 0.476)}
    volts, hertz, amplitude, common = loop.fit_points({offset: values[offset] for offset in offsets}, 0.846)
    assert volts == pytest.approx([0.646, 0.846, 1.046])
    assert hertz == [399.8e6, 402.2e6, 404.7e6]
    assert amplitude == [0.57, 0.58, 0.59]
    assert common == [0.478, 0.477, 0.476]


@pytest.mark.parametrize("bad", [{}, {"frequency_hz": [], "amplitude_v": [0.58], "common_mode_v": [0.47]},
                                 reading(float("nan")), None])
def test_fit_points_missing_or_garbled_reading_fails(bad):
    with pytest.raises(MeasureError, match="reading"):
        loop.fit_points({-0.2: reading(399.8e6), 0.0: bad, 0.2: reading(404.7e6)}, 0.846)


def bank_hertz(band, vctrl, vmid=0.846):
    return 430e6 - 3.6e6 * band + 12.5e6 * (vctrl - vmid) + 3e6 * (vctrl - vmid) ** 2


class FakeOscillator:
    """vco_fit stand-in with a falling bank and a quadratic tuning curve; it logs every run."""

    def __init__(self):
        self.runs = []

    def measure(self, header, netlist, band, vctrl_list, folder):
        self.runs.append((band, tuple(round(vctrl, 6) for vctrl in vctrl_list)))
        return {"frequency_hz": [bank_hertz(band, vctrl) for vctrl in vctrl_list],
                "amplitude_v": [0.5 + vctrl / 10 for vctrl in vctrl_list],
                "common_mode_v": [0.47] * len(vctrl_list)}

    def measure_load(self, header, netlist, band, vctrl, folder):
        return {"capacitance_f": 1.4e-12, "resistance_ohm": 2e3}


def test_band_and_fit_reuse_the_vmid_reading(tmp_path, monkeypatch):
    from dacite_lo import vco_fit
    fake = FakeOscillator()
    monkeypatch.setattr(vco_fit, "measure", fake.measure)
    monkeypatch.setattr(vco_fit, "measure_load", fake.measure_load)
    target = bank_hertz(7, 0.846) + 1.5e6
    band, readings = loop.select_band("h.sp", "n.sp", 1.8, target, tmp_path / "bands")
    assert band == 7 and sorted(readings) == [4, 6, 7, 8]
    assert readings[7]["frequency_hz"][0] == pytest.approx(bank_hertz(7, 0.846))
    searched = len(fake.runs)

    fit = loop.fit_oscillator("h.sp", "n.sp", 1.8, band, target, tmp_path / "oscillator", readings[band])
    assert sorted(fake.runs[searched:]) == [(7, (0.646,)), (7, (1.046,))]
    dv = (-12.5e6 + np.sqrt(12.5e6 ** 2 + 4 * 3e6 * 1.5e6)) / (2 * 3e6)
    assert fit["vlock"] == pytest.approx(0.846 + dv, abs=1e-6)
    assert fit["kvco"] == pytest.approx(12.5e6 + 6e6 * dv, rel=1e-6)
    assert fit["amp_diff"] == pytest.approx(0.5846, abs=1e-6)
    assert [volts for volts, _ in fit["fit_points"]] == pytest.approx([0.646, 0.846, 1.046])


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


@pytest.mark.parametrize("kvco, code", [(12e6, 16), (24e6, 8), (15e6, 13), (6.2e6, 31), (3e6, 31),
                                        (400e6, 1)])
def test_trim_code(kvco, code):
    assert loop.trim_code(kvco) == code


def test_sequence_program_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="not built"):
        loop.dsm_sequence(tmp_path, 10)


def test_sequence_from_the_rtl(tmp_path):
    if not (decks.ROOT / "build" / "dsm" / "lo_dsm_sequence").is_file():
        pytest.fail("build/dsm/lo_dsm_sequence is not built (make build)")
    assert loop.dsm_sequence(tmp_path, 15) == SEQUENCE
