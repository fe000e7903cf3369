import pytest

from dacite_lo import activity
from dacite_lo.waves import MeasureError
from tests.test_flow_report import CASES


# VCD READING
def test_vcd_known_answer():
    bits, span = activity.read_vcd(CASES / "activity_locked_vcd.txt", "bench.ctrl")
    assert span == pytest.approx(40e-9)
    assert bits["ref_clk"] == (4.0, 0.5)
    assert bits["band[0]"] == (2.0, 0.75)
    assert bits["band[1]"] == (1.0, 0.5)
    assert bits["sequencer.state[2]"] == (1.0, 0.5)
    assert bits["sequencer.state[0]"] == (0.0, 0.0)
    assert "sequencer.vctrl" not in bits


def test_vcd_scope_excludes_the_bench():
    bits, _ = activity.read_vcd(CASES / "activity_locked_vcd.txt", "bench.ctrl.sequencer")
    assert sorted(bits) == ["state[0]", "state[1]", "state[2]"]


def test_vcd_garbled_fails():
    with pytest.raises(MeasureError, match="unparsed value"):
        activity.read_vcd(CASES / "activity_garbled_vcd.txt", "bench.ctrl")


def test_vcd_other_scope_fails():
    with pytest.raises(MeasureError, match="no signal under"):
        activity.read_vcd(CASES / "activity_locked_vcd.txt", "bench.nokit")


def test_vcd_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        activity.read_vcd(tmp_path / "locked.vcd", "bench.ctrl")


def test_vcd_cut_header_fails(tmp_path):
    path = tmp_path / "locked.vcd"
    path.write_text((CASES / "activity_locked_vcd.txt").read_text().split("$enddefinitions")[0])
    with pytest.raises(MeasureError, match="no \\$enddefinitions"):
        activity.read_vcd(path, "bench.ctrl")


# ACTIVITY FILE
def test_activity_file(tmp_path):
    path = tmp_path / "activity.txt"
    assert activity.write_activity(CASES / "activity_locked_vcd.txt", "bench.ctrl", path, "test")[0] == 6
    rows = {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()[3:]}
    assert rows["ref_clk"] == ["1e+08", "0.5"]
    assert rows["band[1]"] == ["2.5e+07", "0.5"]
