import subprocess
from pathlib import Path

import pytest

from dacite_lo import logic_bench
from dacite_lo.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build/model/lo_loop_model"
PLAN = ROOT / "tests/cases/model_plan.params"

RUN_OUTPUT = """check ch0_locked = pass (locked 1 since 154.8 us)
check ch0_band = FAIL (band 6, expected 7)
check ch0_code = pass (code 16, expected 16)
case coldstart checks = 3
case coldstart failures = 1
- tests/logic/lo_logic_bench.sv:420: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
"""


# BENCH OUTPUT
def test_run_output_known_answer():
    assert logic_bench.parse_run(RUN_OUTPUT) == (3, 1)


def test_run_output_garbled_line_fails():
    with pytest.raises(MeasureError):
        logic_bench.parse_run(RUN_OUTPUT.replace("check ch0_code = pass", "check ch0_code pass"))


def test_run_output_missing_summary_fails():
    text = "\n".join(line for line in RUN_OUTPUT.splitlines() if "failures =" not in line)
    with pytest.raises(MeasureError):
        logic_bench.parse_run(text)


def test_run_output_summary_must_agree():
    with pytest.raises(MeasureError):
        logic_bench.parse_run(RUN_OUTPUT.replace("failures = 1", "failures = 0"))


def test_run_output_without_checks_fails():
    with pytest.raises(MeasureError):
        logic_bench.parse_run("case coldstart checks = 0\ncase coldstart failures = 0\n")


def test_reset_count_known_answer():
    text = "iverilog -g2012 -o x.vvp\nreset_unknown_outputs = 3\n"
    assert logic_bench.parse_reset(text) == 3


def test_reset_count_missing_or_repeated_fails():
    with pytest.raises(MeasureError):
        logic_bench.parse_reset("iverilog -g2012 -o x.vvp\n")
    with pytest.raises(MeasureError):
        logic_bench.parse_reset("reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n")
    with pytest.raises(MeasureError):
        logic_bench.parse_reset("reset_unknown_outputs = none\n")


# PARAMETER FILES AND DERIVED OSCILLATORS
def test_plan_oscillator_known_answer():
    plan = logic_bench.read_params(PLAN)
    vmid = logic_bench.single(plan, "vmid")
    assert logic_bench.vco_frequency(plan, 7, vmid) == pytest.approx(403.2e6, abs=1e3)
    assert logic_bench.vco_frequency(plan, 8, vmid) == pytest.approx(399.6e6, abs=1e3)
    gain = (logic_bench.vco_frequency(plan, 7, 1.05) - logic_bench.vco_frequency(plan, 7, 0.85)) / 0.2
    assert gain == pytest.approx(12e6, rel=1e-6)
    assert logic_bench.vco_frequency(plan, 7, 2.0) == logic_bench.vco_frequency(plan, 7, 1.25)


def test_nearest_band_in_both_orders():
    plan = logic_bench.read_params(PLAN)
    vmid = logic_bench.single(plan, "vmid")
    f7 = logic_bench.vco_frequency(plan, 7, vmid)
    f8 = logic_bench.vco_frequency(plan, 8, vmid)
    assert logic_bench.nearest_band(plan, f8 + 0.4 * (f7 - f8)) == 8
    assert logic_bench.nearest_band(plan, f8 + 0.6 * (f7 - f8)) == 7


def test_derived_oscillators():
    plan = logic_bench.read_params(PLAN)
    vmid = logic_bench.single(plan, "vmid")
    slow = logic_bench.low_gain(plan, 4e6)
    assert logic_bench.vco_frequency(slow, 3, vmid) == pytest.approx(logic_bench.vco_frequency(plan, 3, vmid))
    assert (logic_bench.vco_frequency(slow, 3, 1.05) - logic_bench.vco_frequency(slow, 3, 0.85)) / 0.2 \
        == pytest.approx(4e6, rel=1e-6)
    up = logic_bench.shifted(plan, 1e6)
    assert logic_bench.vco_frequency(up, 0, vmid) - logic_bench.vco_frequency(plan, 0, vmid) == pytest.approx(1e6)
    cut = logic_bench.clipped(plan, 7, 404.7e6)
    assert logic_bench.vco_frequency(cut, 7, 1.25) == pytest.approx(404.7e6)
    assert logic_bench.vco_frequency(cut, 6, 1.25) == logic_bench.vco_frequency(plan, 6, 1.25)


def test_curved_oscillator_known_answer():
    plan = logic_bench.read_params(PLAN)
    vlo, vmid, vhi = (logic_bench.single(plan, key) for key in ("vlo", "vmid", "vhi"))
    curve = logic_bench.curved(plan, 12.82e6, 0.88)
    points = logic_bench.grid(curve)
    assert [vlo, vmid, vhi] == [point for point in points if point in (vlo, vmid, vhi)]
    for band in (0, 7, 15):
        assert logic_bench.vco_frequency(curve, band, vmid) == pytest.approx(logic_bench.vco_frequency(plan, band, vmid))
    chord = (logic_bench.vco_frequency(curve, 7, vhi) - logic_bench.vco_frequency(curve, 7, vlo)) / (vhi - vlo)
    assert chord == pytest.approx(0.88 * 12.82e6, rel=1e-6)
    # one grid step of 51 mV either side of vmid reads a - c x^2, 0.3 % below the tangent
    assert logic_bench.gain_at(curve, 7, vmid) == pytest.approx(12.82e6, rel=5e-3)
    assert logic_bench.vco_frequency(curve, 7, vlo) < logic_bench.vco_frequency(curve, 7, vhi)


def test_curved_oscillator_refuses_bad_ratio():
    plan = logic_bench.read_params(PLAN)
    for ratio in (0.0, 1.2):
        with pytest.raises(MeasureError):
            logic_bench.curved(plan, 12.82e6, ratio)


def test_loop_code_known_answers():
    plan = logic_bench.read_params(PLAN)
    assert logic_bench.gain_at(plan, 7, logic_bench.single(plan, "vmid")) == pytest.approx(12e6, rel=1e-6)
    assert logic_bench.loop_code(plan, 7) == 16
    assert logic_bench.loop_code(logic_bench.low_gain(plan, 24e6), 7) == 8
    assert logic_bench.loop_code(logic_bench.low_gain(plan, 6e6), 7) == 32
    assert logic_bench.loop_code(logic_bench.curved(plan, 12.82e6, 0.88), 7) == 15


def case(name):
    plan = logic_bench.read_params(PLAN)
    return next((entries, arguments) for label, entries, arguments in logic_bench.cases(plan) if label == name)


def test_clipped_case_expects_the_lower_band_code():
    entries, arguments = case("clipped_ch9")
    vlo, vhi, top = (logic_bench.single(entries, key) for key in ("vlo", "vhi", "vwin_high"))
    target = logic_bench.channel_hz(9)
    assert arguments["expect_band"] == 6 and arguments["expect_band_steps"] == 1
    assert arguments["expect_code"] == 15
    assert max(logic_bench.bands(entries)[7]) == pytest.approx(target - 150e3)
    assert logic_bench.vco_frequency(entries, 6, vlo) < target < logic_bench.vco_frequency(entries, 6, top)
    # the cut band's chord is 0.71 of the band below it, so a code kept from band 7 runs 1.4 times hot
    chord = [logic_bench.vco_frequency(entries, band, vhi) - logic_bench.vco_frequency(entries, band, vlo)
             for band in (7, 6)]
    assert chord[0] / chord[1] == pytest.approx(0.708, abs=0.01)


def test_drift_case_leaves_the_window_one_way():
    entries, arguments = case("drift")
    low, high = (logic_bench.single(entries, key) for key in ("vwin_low", "vwin_high"))
    target = logic_bench.channel_hz(arguments["channel"])
    band = arguments["expect_band"]
    assert arguments["drift_hz"] < 0
    for name, drift, inside in (("before", 0.0, band), ("after", arguments["drift_hz"], band - 1)):
        moved = logic_bench.shifted(entries, drift)
        assert logic_bench.vco_frequency(moved, inside, low) < target < logic_bench.vco_frequency(moved, inside, high), name
    moved = logic_bench.shifted(entries, arguments["drift_hz"])
    assert logic_bench.vco_frequency(moved, band, high) < target
    assert logic_bench.vco_frequency(logic_bench.shifted(entries, -arguments["drift_hz"]), band, low) > target


# TAIL RAMP
def test_tail_amplitude_known_answers():
    plan = logic_bench.read_params(PLAN)
    assert logic_bench.tail_amplitude(plan, 15) == pytest.approx(0.48)
    assert logic_bench.tail_amplitude(plan, 10) == pytest.approx(0.384)
    assert logic_bench.tail_amplitude(plan, 0) == pytest.approx(0.192)
    with pytest.raises(MeasureError):
        logic_bench.tail_amplitude(plan, 16)
    with pytest.raises(MeasureError):
        logic_bench.tail_amplitude(logic_bench.replaced(plan, "tail_step", 0.07), 15)


def test_tail_ramp_known_answers():
    plan = logic_bench.read_params(PLAN)
    # 0.2688 V at code 4 holds 0.25 V and 0.2496 V at code 3 does not
    assert logic_bench.tail_ramp(plan) == (5, 13, 3, False)
    # half the step holds to code 0, one and a half times drops below at code 7
    assert logic_bench.tail_ramp(logic_bench.replaced(plan, "tail_step", 0.02)) == (1, 16, 0, False)
    assert logic_bench.tail_ramp(logic_bench.replaced(plan, "tail_step", 0.06)) == (9, 9, 7, False)
    assert logic_bench.tail_ramp(logic_bench.replaced(plan, "detector_threshold", 0.5)) == (15, 1, 15, True)
    assert logic_bench.tail_ramp(logic_bench.replaced(plan, "detector_threshold", 0.1)) == (1, 16, 0, False)
    # a first low read at 14 or 13 ends at 15, one at 12 at 14
    assert logic_bench.tail_ramp(logic_bench.replaced(plan, "detector_threshold", 0.47)) == (15, 2, 14, False)
    assert logic_bench.tail_ramp(logic_bench.replaced(plan, "detector_threshold", 0.45)) == (15, 3, 13, False)
    assert logic_bench.tail_ramp(logic_bench.replaced(plan, "detector_threshold", 0.44)) == (14, 4, 12, False)


def test_tail_cases():
    entries, arguments = case("tail_fail")
    assert arguments["expect_amp_low"] == 1 and arguments["expect_tail"] == 15
    assert "expect_cal_fail" not in arguments
    entries, arguments = case("tail_long_ch9")
    assert arguments["expect_tail_reads"] == 16 and arguments["expect_tail"] == 1 and arguments["channel"] == 9
    entries, arguments = case("tail_override")
    assert arguments["tail_override"] == 9 and arguments["expect_tail"] == 9 and arguments["expect_amp_ok"] == 1
    assert arguments["expect_tail_reads"] == 0
    entries, arguments = case("cold_ch0")
    assert (arguments["expect_tail"], arguments["expect_tail_reads"], arguments["expect_amp_low"]) == (5, 13, 0)
    assert arguments["expect_amp_raised"] == 0


# READ ON THE BAND IN USE
def test_band_swing_known_answers():
    plan = logic_bench.read_params(PLAN)
    swing = logic_bench.band_swing(plan, 0.02)
    assert logic_bench.band_share(plan, 13) == 1.0
    assert logic_bench.band_share(swing, 13) == pytest.approx(0.9)
    assert logic_bench.band_share(swing, 8) == 1.0
    assert logic_bench.band_share(swing, 3) == pytest.approx(1.1)
    assert logic_bench.tail_amplitude(swing, 15, 13) == pytest.approx(0.432)
    assert logic_bench.tail_amplitude(swing, 15) == pytest.approx(0.48)


def test_band_read_known_answers():
    plan = logic_bench.read_params(logic_bench.PLAN)
    swing = logic_bench.band_swing(logic_bench.replaced(plan, "detector_threshold", 0.287), 0.02)
    # 0.3072 V at code 6 is 0.2765 V on band 13, under 0.287 V, and code 8 gives 0.311 V
    assert logic_bench.band_read(swing, 6, 13) == 8
    assert logic_bench.band_read(swing, 6, 8) == 6
    assert logic_bench.band_read(swing, 14, 13) == 14
    # 0.4608 V at code 14 is 0.4147 V on band 13, and the raise stops at 15
    high = logic_bench.band_swing(logic_bench.replaced(plan, "detector_threshold", 0.44), 0.02)
    assert logic_bench.band_read(high, 14, 13) == 15
    assert logic_bench.band_read(logic_bench.replaced(plan, "detector_threshold", 0.5), 15, 8) == 15


def test_amplitude_cases():
    entries, arguments = case("amp_band_swing")
    assert arguments["expect_band"] == 13 and logic_bench.band_share(entries, 13) == pytest.approx(0.9)
    assert (arguments["expect_tail_lowest"], arguments["expect_tail"], arguments["expect_amp_raised"]) == (4, 8, 1)
    entries, arguments = case("amp_low_ch9")
    assert (arguments["expect_amp_low"], arguments["expect_tail"], arguments["expect_amp_raised"]) == (1, 15, 0)
    assert logic_bench.tail_amplitude(entries, 15) < logic_bench.single(entries, "detector_threshold")
    for name in ("amp_lost", "tail_code0"):
        entries, arguments = case(name)
        assert (arguments["expect_amp_low"], arguments["expect_amp_raised"], arguments["expect_tail"]) == (0, 0, 5)


def test_swing_params_round_trip(tmp_path):
    entries, _ = case("amp_band_swing")
    path = tmp_path / "swing.params"
    logic_bench.write_params(entries, path, "bands that swing less for a test")
    assert logic_bench.read_params(path) == entries


def test_params_without_tail_entries_fail(tmp_path):
    for key in ("amplitude", "tail_step", "detector_threshold"):
        short = tmp_path / f"no_{key}.params"
        short.write_text("".join(line for line in PLAN.read_text().splitlines(True) if not line.startswith(key)))
        with pytest.raises(MeasureError):
            logic_bench.read_params(short)


def test_loop_code_refuses_reversed_gain():
    plan = logic_bench.read_params(PLAN)
    with pytest.raises(MeasureError):
        logic_bench.loop_code(logic_bench.low_gain(plan, -12e6), 7)


def test_params_round_trip(tmp_path):
    plan = logic_bench.read_params(PLAN)
    path = tmp_path / "copy.params"
    logic_bench.write_params(plan, path, "copy for a test")
    assert logic_bench.read_params(path) == plan


def test_params_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic_bench.read_params(tmp_path / "none.params")
    garbled = tmp_path / "garbled.params"
    garbled.write_text(PLAN.read_text().replace("vmid 0.846", "vmid 0.8x6"))
    with pytest.raises(MeasureError):
        logic_bench.read_params(garbled)
    short = tmp_path / "short.params"
    short.write_text("".join(line for line in PLAN.read_text().splitlines(True) if not line.startswith("vco_v")))
    with pytest.raises(MeasureError):
        logic_bench.read_params(short)


# THE MODEL'S OWN PARAMETER READER
def _run_model(params, tmp_path):
    assert MODEL.is_file(), f"{MODEL} is not built"
    return subprocess.run([str(MODEL), f"+params={params}", "+mode=step", "+band=7", "+code=16", "+vctrl=0.85",
                           "+step_ns=3", "+step_us=1", "+stop_us=2", f"+out={tmp_path / 'trace.txt'}"],
                          capture_output=True, text=True, cwd=tmp_path)


def test_model_reads_plan(tmp_path):
    result = _run_model(PLAN, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = (tmp_path / "trace.txt").read_text().splitlines()
    assert rows[0].split() == ["time", "ref_edge", "div_edge", "vctrl", "freq"]
    assert len(rows) > 50


@pytest.mark.parametrize("extra, good", [("", True), ("amplitude_band 13 0.8\n", False),
                                          ("amplitude_band 16 0.9\n", False), ("amplitude_band 3 -0.9\n", False)])
def test_model_reads_band_swing(tmp_path, extra, good):
    entries = logic_bench.band_swing(logic_bench.read_params(PLAN), 0.02)
    path = tmp_path / "swing.params"
    logic_bench.write_params(entries, path, "bands that swing less for a test")
    path.write_text(path.read_text() + extra)
    assert (_run_model(path, tmp_path).returncode == 0) == good


def test_model_reads_curved_grid(tmp_path):
    plan = logic_bench.read_params(PLAN)
    path = tmp_path / "curved.params"
    logic_bench.write_params(logic_bench.curved(plan, 12.82e6, 0.88), path, "curved oscillator for a test")
    assert logic_bench.read_params(path) == logic_bench.curved(plan, 12.82e6, 0.88)
    result = _run_model(path, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("change", [
    ("vmid 0.846", "vmid 0.8x6"),               # garbled number
    ("r1 45.5e3", "r1"),                        # value missing
    ("vco_f 15 ", "vco_f 16 "),                 # band out of range, so band 15 missing
    ("icp_dn 31 ", "icp_up 31 "),               # code given twice
    ("div_delay 1.2e-9", "div_dly 1.2e-9"),     # unknown entry, so div_delay missing
    ("tail_step 0.04", "tail_step 0.07"),       # code 0 would carry no current
    ("amplitude 0.48", "amplitude -0.48"),      # negative amplitude
    ("detector_threshold 0.25", "detector_threshold"),
])
def test_model_refuses_bad_params(tmp_path, change):
    bad = tmp_path / "bad.params"
    text = PLAN.read_text()
    assert change[0] in text
    bad.write_text(text.replace(change[0], change[1], 1))
    assert _run_model(bad, tmp_path).returncode != 0


def test_model_refuses_missing_params(tmp_path):
    assert _run_model(tmp_path / "none.params", tmp_path).returncode != 0


# BLOCK MODELS
def test_block_models_known_answers():
    checks = ROOT / "build/model/lo_model_checks"
    assert checks.is_file(), f"{checks} is not built"
    result = subprocess.run([str(checks), f"+params={PLAN}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    count, failed = logic_bench.parse_run(result.stdout)
    assert count >= 20 and failed == 0, result.stdout


# TRANSMIT
def test_transmit_cases():
    plan = logic_bench.read_params(PLAN)
    names = [label for label, _, _ in logic_bench.cases(plan)]
    transmit = [name for name in names if name.startswith("tx_")]
    first = names.index(transmit[0])
    assert len(transmit) == 9 and names[first:first + len(transmit)] == transmit
    # 1638 LSB of the 20-bit fraction at 32 MHz is 49.988 kHz, not 50 kHz
    assert 32e6 * logic_bench.TX_DEVIATION_LSB / 2 ** 20 == pytest.approx(49988.0, abs=1.0)
    refusals = {case(name)[1]["refusal"] for name in transmit if name.startswith("tx_refused_")}
    assert refusals == {"unlocked", "cal_fail", "override", "band_override", "tail_override"}
    entries, arguments = case("tx_refused_cal_fail")
    assert arguments["expect_cal_fail"] == 1 and arguments["tx_deviation"] == 1638
    entries, arguments = case("tx_flag")
    assert arguments["drift_hz"] < 0 and arguments["tx_pattern"] == "pn9"
    entries, arguments = case("tx_writes_ch0")
    assert arguments["channel"] == 0 and arguments["expect_band"] == case("cold_ch0")[1]["expect_band"]
