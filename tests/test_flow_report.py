import shutil
from pathlib import Path

import pytest

from dacite_lo import flow_report
from dacite_lo.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def flow_folder(tmp_path, slow="flow_timing_slow.txt", fast="flow_timing_fast.txt",
                metrics="flow_route_metrics.json", lock="flow/power/lock.txt", transmit="flow/power/transmit.txt"):
    """A flow work folder laid out as make flow leaves it, from the case files."""
    route = tmp_path / flow_report.ROUTE_METRICS
    timing = tmp_path / flow_report.TIMING
    power = tmp_path / flow_report.POWER
    for folder in (route.parent, timing, power):
        folder.mkdir(parents=True)
    for name, target in ((metrics, route), (slow, timing / "slow.txt"), (fast, timing / "fast.txt"),
                         ("flow_timing_typical.txt", timing / "typical.txt"), (lock, power / "lock.txt"),
                         (transmit, power / "transmit.txt")):
        if name:
            shutil.copy(CASES / name, target)
    return tmp_path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# DETAILED ROUTE
def test_route_violations_known_answer():
    assert flow_report.read_route_violations(CASES / "flow_route_metrics.json") == 2


def test_route_violations_garbled_fails():
    with pytest.raises(MeasureError, match="no violation count"):
        flow_report.read_route_violations(CASES / "flow_route_metrics_garbled.json")


def test_route_violations_not_json_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(MeasureError, match="not JSON"):
        flow_report.read_route_violations(path)


@pytest.mark.parametrize("text", ["", "  \n"])
def test_route_violations_empty_fails(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(MeasureError, match="empty"):
        flow_report.read_route_violations(path)


def test_route_violations_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        flow_report.read_route_violations(tmp_path / "5_2_route.json")


# ROUTED TIMING
def test_timing_known_answer():
    report = flow_report.read_timing(CASES / "flow_timing_slow.txt", "slow")
    assert report["setup_slack_ns"] == 1.25
    assert report["hold_slack_ns"] == 0.31
    assert report["outputs"]["p[3]"] == (2.34, 2.0)
    assert report["outputs"]["s"] == (2.28, 1.99)
    assert report["liberty"] == "sky130_fd_sc_hd__ss_100C_1v60"


def test_timing_other_corner_fails():
    with pytest.raises(MeasureError, match="expected fast"):
        flow_report.read_timing(CASES / "flow_timing_slow.txt", "fast")


def test_timing_garbled_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        flow_report.read_timing(CASES / "flow_timing_garbled.txt", "slow")


def test_timing_missing_port_fails(tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text("".join(line for line in (CASES / "flow_timing_slow.txt").read_text().splitlines(True)
                            if not line.startswith("output s ")))
    with pytest.raises(MeasureError, match="no delay for s"):
        flow_report.read_timing(path, "slow")


def test_timing_missing_slack_fails(tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text((CASES / "flow_timing_slow.txt").read_text().replace("hold_slack_ns 0.3100\n", ""))
    with pytest.raises(MeasureError, match="no hold_slack_ns"):
        flow_report.read_timing(path, "slow")


def test_timing_bad_number_fails(tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text((CASES / "flow_timing_slow.txt").read_text().replace("1.2500", "INF"))
    with pytest.raises(MeasureError, match="not finite"):
        flow_report.read_timing(path, "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_in_both_orders(order):
    reports = [flow_report.read_timing(CASES / f"flow_timing_{corner}.txt", corner) for corner in order]
    assert flow_report.worst_slacks(reports) == (1.25, 0.14)


def test_worst_slacks_need_a_report():
    with pytest.raises(MeasureError):
        flow_report.worst_slacks([])


# ROUTED POWER
def power_case(tmp_path, window="lock", old=None, new=None, drop=None):
    text = (CASES / "flow" / "power" / f"{window}.txt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    if drop is not None:
        text = "".join(line for line in text.splitlines(True) if not line.startswith(drop))
    path = tmp_path / f"{window}.txt"
    path.write_text(text)
    return path


def test_power_known_answer():
    report = flow_report.read_power(CASES / "flow" / "power" / "lock.txt", "lock")
    assert report["groups"]["total"]["total_w"] == pytest.approx(1.0e-3)
    assert report["groups"]["clock"]["switching_w"] == pytest.approx(200e-6)
    assert report["groups"]["combinational"]["total_w"] == pytest.approx(300e-6)
    assert report["blocks"]["dsm"]["total_w"] == pytest.approx(300e-6) and report["blocks"]["dsm"]["cells"] == 107
    assert (report["nets"], report["annotated"], report["constant"]) == (5258, 5256, 2)
    assert report["span_us"] == (204.0, 254.0)
    transmit = flow_report.read_power(CASES / "flow" / "power" / "transmit.txt", "transmit")
    assert transmit["groups"]["total"]["total_w"] == pytest.approx(1.4e-3)
    assert transmit["strobes"] == 10


def test_power_other_window_fails():
    with pytest.raises(MeasureError, match="expected transmit"):
        flow_report.read_power(CASES / "flow" / "power" / "lock.txt", "transmit")


def test_power_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        flow_report.read_power(tmp_path / "lock.txt", "lock")


@pytest.mark.parametrize("old, new, message", [
    ("group clock internal_w", "group clock internal", "unparsed"),
    ("cells 107", "cells 10.7", "not a count"),
    ("switching_w 5.000000e-05 leakage", "switching_w fifty leakage", "not a number"),
    ("window lock", "window lock later", "unparsed")])
def test_power_garbled_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        flow_report.read_power(power_case(tmp_path, old=old, new=new), "lock")


def test_power_cut_short_fails(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text("".join((CASES / "flow" / "power" / "lock.txt").read_text().splitlines(True)[:9]))
    with pytest.raises(MeasureError, match="cut short"):
        flow_report.read_power(path, "lock")


@pytest.mark.parametrize("drop, message", [("group clock", "no power of clock"), ("nets ", "no nets"),
                                           ("replay ", "no replay"), ("cycles ", "no cycles"),
                                           ("block", "any block")])
def test_power_missing_line_fails(tmp_path, drop, message):
    with pytest.raises(MeasureError, match=message):
        flow_report.read_power(power_case(tmp_path, drop=drop), "lock")


@pytest.mark.parametrize("window, old, new, message", [
    ("lock", "mismatches 0", "mismatches 3", "differ from the RTL"),
    ("lock", "annotated 5256", "annotated 700", "nets annotated"),
    ("lock", "locked_low 0", "locked_low 12", "locked low"),
    ("lock", "tx_valid 0", "tx_valid 5", "tx_valid high"),
    ("lock", "total_w 1.000000e-03", "total_w 2.000000e-03", "sum of its parts"),
    ("lock", "switching_w 5.000000e-05 leakage_w 0.000000e+00 total_w 3.000000e-04 cells",
     "switching_w 1.050000e-04 leakage_w 0.000000e+00 total_w 3.550000e-04 cells", "blocks add up"),
    ("lock", "switching_w 1.500000e-04 leakage_w 0.000000e+00 total_w 2.500000e-04",
     "switching_w -1.500000e-04 leakage_w 0.000000e+00 total_w -5.000000e-05", "negative"),
    ("lock", "tt_025C_1v80", "ss_100C_1v60", "Liberty"),
    ("transmit", "tx_valid 1600", "tx_valid 1590", "tx_valid high in 1590"),
    ("transmit", "strobes 10 strobe_gaps_bad 0", "strobes 10 strobe_gaps_bad 1", "off the 160-cycle bit"),
    ("transmit", "strobes 10", "strobes 0", "0 strobes"),
    ("transmit", "cycles 1600", "cycles 800", "800 ref_clk cycles")])
def test_power_inconsistent_fails(tmp_path, window, old, new, message):
    with pytest.raises(MeasureError, match=message):
        flow_report.read_power(power_case(tmp_path, window, old, new), window)


# WHOLE IP
def reports():
    return {window: flow_report.read_power(CASES / "flow" / "power" / f"{window}.txt", window)
            for window in flow_report.POWER_WINDOWS}


def test_ip_power_known_sum():
    total, parts = flow_report.ip_power(2.5e-3, reports())
    assert total == pytest.approx(3.9e-3)
    assert parts == pytest.approx({"logic_lock_w": 1.0e-3, "logic_tx_w": 1.4e-3, "logic_w": 1.4e-3})


def test_ip_power_scales_the_combinational_part():
    total, parts = flow_report.ip_power(2.5e-3, reports(), 0.2)
    assert parts["logic_lock_w"] == pytest.approx(1.0e-3 + 0.2 * 0.3e-3)
    assert parts["logic_tx_w"] == pytest.approx(1.4e-3 + 0.2 * 0.45e-3)
    assert total == pytest.approx(2.5e-3 + 1.49e-3)


@pytest.mark.parametrize("order", [("lock", "transmit"), ("transmit", "lock")])
def test_ip_power_takes_the_larger_window_whichever_it_is(order):
    cases = reports()
    swapped = {order[0]: cases["lock"], order[1]: cases["transmit"]}
    total, parts = flow_report.ip_power(2.0e-3, swapped)
    assert total == pytest.approx(3.4e-3) and parts["logic_w"] == pytest.approx(1.4e-3)


@pytest.mark.parametrize("loop, glitch", [(0.0, 0.0), (2.5e-3, -0.1), (2.5e-3, 1.5)])
def test_ip_power_out_of_range_fails(loop, glitch):
    with pytest.raises(MeasureError):
        flow_report.ip_power(loop, reports(), glitch)


def test_logic_power_missing_window_fails(tmp_path):
    shutil.copy(CASES / "flow" / "power" / "lock.txt", tmp_path / "lock.txt")
    with pytest.raises(MeasureError, match="transmit.txt: no such file"):
        flow_report.logic_power(tmp_path)


# BENCH
POWER_FIGURES = {"logic_lock_uw": 1000.0, "logic_lock_sequential_uw": 400.0, "logic_lock_combinational_uw": 300.0,
                 "logic_lock_clock_uw": 300.0, "logic_lock_leakage_uw": 0.1,
                 "logic_tx_uw": 1400.0, "logic_tx_sequential_uw": 550.0, "logic_tx_combinational_uw": 450.0,
                 "logic_tx_clock_uw": 400.0, "logic_tx_leakage_uw": 0.0}


def test_bench_prints_the_figures(tmp_path, capsys):
    assert flow_report.main(["--flow", str(flow_folder(tmp_path))]) == 0
    assert figures(capsys.readouterr().out) == {"route_violations": 2, "setup_slack_ns": 1.25,
                                                "hold_slack_ns": 0.14, **POWER_FIGURES}


def test_bench_takes_the_worst_corner_whichever_it_is(tmp_path, capsys):
    folder = flow_folder(tmp_path)
    for corner, setup, hold in (("slow", "4.0000", "0.0200"), ("fast", "0.5000", "0.9000")):
        path = folder / flow_report.TIMING / f"{corner}.txt"
        text = path.read_text().splitlines()
        text[3], text[4] = f"setup_slack_ns {setup}", f"hold_slack_ns {hold}"
        path.write_text("\n".join(text) + "\n")
    assert flow_report.main(["--flow", str(folder)]) == 0
    assert figures(capsys.readouterr().out) == {"route_violations": 2, "setup_slack_ns": 0.5,
                                                "hold_slack_ns": 0.02, **POWER_FIGURES}


@pytest.mark.parametrize("missing", ["slow", "fast", "metrics", "lock", "transmit"])
def test_bench_fails_on_a_missing_report(tmp_path, capsys, missing):
    folder = flow_folder(tmp_path, **{missing: None})
    assert flow_report.main(["--flow", str(folder)]) == 1
    output = capsys.readouterr()
    assert "no such file" in output.err
    assert " = " not in output.out


@pytest.mark.parametrize("garbled", [{"slow": "flow_timing_garbled.txt"}, {"transmit": "flow_timing_slow.txt"}])
def test_bench_fails_on_a_garbled_report(tmp_path, capsys, garbled):
    folder = flow_folder(tmp_path, **garbled)
    assert flow_report.main(["--flow", str(folder)]) == 1
    output = capsys.readouterr()
    assert "unparsed" in output.err or "cut short" in output.err
    assert " = " not in output.out


# COUNTER-PORT DELAYS
def test_delays_known_answer():
    delays = flow_report.read_delays(CASES / "flow_ps_delay.txt")
    assert delays["slow"]["p[3]"] == pytest.approx(2.34e-9)
    assert delays["typical"]["p[2]"] == pytest.approx(1.42e-9)
    assert delays["fast"]["s"] == pytest.approx(0.87e-9)


def test_delays_written_from_the_reports(tmp_path):
    folder = flow_folder(tmp_path)
    path = tmp_path / "ps_delay.txt"
    assert flow_report.main(["--flow", str(folder), "--write-delays", str(path)]) == 0
    assert flow_report.read_delays(path) == flow_report.read_delays(CASES / "flow_ps_delay.txt")


def test_delays_not_written_without_the_typical_report(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / flow_report.TIMING / "typical.txt").unlink()
    path = tmp_path / "ps_delay.txt"
    assert flow_report.main(["--flow", str(folder), "--write-delays", str(path)]) == 1
    assert not path.exists()


def test_delays_missing_corner_fails(tmp_path):
    path = tmp_path / "ps_delay.txt"
    path.write_text("".join(line for line in (CASES / "flow_ps_delay.txt").read_text().splitlines(True)
                            if not line.startswith("fast ")))
    with pytest.raises(MeasureError, match="no fast delay"):
        flow_report.read_delays(path)


@pytest.mark.parametrize("old, new", [("slow p[1] 2.2000", "slow p[1] 2.2000 ns"),
                                      ("typical p[0] 1.3100", "typical p[0] -1.3100"),
                                      ("fast s 0.8700", "fast p[0] 0.8700"),
                                      ("corner port late_ns early_ns\n", "")])
def test_delays_garbled_fails(tmp_path, old, new):
    path = tmp_path / "ps_delay.txt"
    path.write_text((CASES / "flow_ps_delay.txt").read_text().replace(old, new))
    with pytest.raises(MeasureError):
        flow_report.read_delays(path)
