import shutil
from pathlib import Path

import pytest

from dacite_lo import flow_report
from dacite_lo.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def flow_folder(tmp_path, slow="flow_timing_slow.txt", fast="flow_timing_fast.txt",
                metrics="flow_route_metrics.json", power="flow_power.txt"):
    """A flow work folder laid out as make flow leaves it, from the case files."""
    route = tmp_path / flow_report.ROUTE_METRICS
    timing = tmp_path / flow_report.TIMING
    route.parent.mkdir(parents=True)
    timing.mkdir(parents=True)
    for name, target in ((metrics, route), (slow, timing / "slow.txt"), (fast, timing / "fast.txt"),
                         ("flow_timing_typical.txt", timing / "typical.txt"), (power, tmp_path / flow_report.POWER)):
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
def test_power_known_answer():
    report = flow_report.read_power(CASES / "flow_power.txt")
    assert report["groups"]["total"]["total_w"] == pytest.approx(90.2e-6)
    assert report["groups"]["clock"]["switching_w"] == pytest.approx(19e-6)
    assert report["groups"]["sequential"]["leakage_w"] == pytest.approx(80e-9)
    assert report["clock_periods_ns"]["pre_clk"] == 4.96
    assert (report["signals"], report["annotated"], report["capped"]) == (812, 640, 590)


def test_power_garbled_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        flow_report.read_power(CASES / "flow_power_garbled.txt")


def test_power_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        flow_report.read_power(tmp_path / "power.txt")


@pytest.mark.parametrize("drop, message", [("clock ", "no power of clock"), ("signals ", "no signals"),
                                           ("liberty ", "no liberty"), ("capped ", "no capped")])
def test_power_missing_line_fails(tmp_path, drop, message):
    path = tmp_path / "power.txt"
    path.write_text("".join(line for line in (CASES / "flow_power.txt").read_text().splitlines(True)
                            if not line.startswith(drop)))
    with pytest.raises(MeasureError, match=message):
        flow_report.read_power(path)


@pytest.mark.parametrize("old, new, message", [("total_w 9.020000e-05", "total_w 1.804000e-04", "sum of its parts"),
                                               ("annotated 640", "annotated 0", "signals annotated"),
                                               ("switching_w 4.000000e-06", "switching_w -4.000000e-06",
                                                "negative power")])
def test_power_inconsistent_fails(tmp_path, old, new, message):
    path = tmp_path / "power.txt"
    path.write_text((CASES / "flow_power.txt").read_text().replace(old, new))
    with pytest.raises(MeasureError, match=message):
        flow_report.read_power(path)


# BENCH
POWER_FIGURES = {"logic_power_uw": 90.2, "logic_power_sequential_uw": 25.08, "logic_power_combinational_uw": 11.1,
                 "logic_power_clock_uw": 54.02, "logic_leakage_uw": 0.2}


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


@pytest.mark.parametrize("missing", ["slow", "fast", "metrics", "power"])
def test_bench_fails_on_a_missing_report(tmp_path, capsys, missing):
    folder = flow_folder(tmp_path, **{missing: None})
    assert flow_report.main(["--flow", str(folder)]) == 1
    output = capsys.readouterr()
    assert "no such file" in output.err
    assert " = " not in output.out


@pytest.mark.parametrize("garbled", [{"slow": "flow_timing_garbled.txt"}, {"power": "flow_power_garbled.txt"}])
def test_bench_fails_on_a_garbled_report(tmp_path, capsys, garbled):
    folder = flow_folder(tmp_path, **garbled)
    assert flow_report.main(["--flow", str(folder)]) == 1
    output = capsys.readouterr()
    assert "unparsed" in output.err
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
