import shutil
from pathlib import Path

import pytest

from dacite_lo import replay
from dacite_lo.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# REPLAY OUTPUT
def output(old=None, new=None):
    text = (CASES / "replay_output.txt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


def test_replay_output_known_answer():
    result = replay.parse_replay(output())
    assert (result["events"], result["end_fs"], result["mismatches"]) == (175271, 325_000_000_000, 0)
    assert result["compares"] == {"ref_clk": 10395, "div_clk": 10606, "pre_clk": 63959}
    assert result["windows"]["transmit"] == {"cycles": 1600, "locked_low": 0, "tx_valid": 1600, "strobes": 10,
                                             "strobe_gaps_bad": 0}
    replay.check_replay(result, 325.0)


@pytest.mark.parametrize("old, new, message", [
    ("replay mismatches 0", "replay mismatches x", "unparsed"),
    ("window lock cycles", "window lock cycle", "unparsed"),
    ("replay compares ref_clk 10395 div_clk 10606 pre_clk 63959\n", "", "no compares"),
    ("window transmit cycles 1600 locked_low 0 tx_valid 1600 strobes 10 strobe_gaps_bad 0\n", "",
     "no transmit window"),
    ("flow/lo_ctrl/replay.v:188", "ERROR: flow/lo_ctrl/replay.v:188", "unparsed")])
def test_replay_output_garbled_fails(old, new, message):
    with pytest.raises(MeasureError, match=message):
        replay.parse_replay(output(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("replay mismatches 0 first_fs 0", "replay mismatches 4 first_fs 120630552", "4 compares differ"),
    ("end_fs 325000000000", "end_fs 320000000000", "ended at 320"),
    ("div_clk 10606", "div_clk 12", "12 compares at div_clk"),
    ("window lock cycles 1600 locked_low 0", "window lock cycles 1600 locked_low 3", "locked low in 3"),
    ("window lock cycles 1600 locked_low 0 tx_valid 0", "window lock cycles 1600 locked_low 0 tx_valid 9",
     "tx_valid high in 9 cycles"),
    ("tx_valid 1600 strobes 10", "tx_valid 1599 strobes 10", "tx_valid high in 1599 of 1600"),
    ("strobes 10 strobe_gaps_bad 0", "strobes 10 strobe_gaps_bad 2", "2 of them"),
    ("strobes 10 strobe_gaps_bad 0", "strobes 4 strobe_gaps_bad 0", "4 strobes"),
    ("window transmit cycles 1600", "window transmit cycles 1200", "1200 ref_clk cycles")])
def test_replay_check_fails(old, new, message):
    with pytest.raises(MeasureError, match=message):
        replay.check_replay(replay.parse_replay(output(old, new)), 325.0)


def test_replay_check_to_the_lock_window_ignores_the_later_window():
    text = output("end_fs 325000000000", "end_fs 254000000000").replace(
        "window transmit cycles 1600 locked_low 0 tx_valid 1600 strobes 10",
        "window transmit cycles 0 locked_low 0 tx_valid 0 strobes 0")
    replay.check_replay(replay.parse_replay(text), 254.0)


# PORT RECORD
def test_record_header_of_other_ports_fails(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text(f"# inputs {replay.INPUTS}\n# outputs {replay.OUTPUTS.replace('tx_valid', 'tx_ready')}\n")
    with pytest.raises(MeasureError, match="other ports"):
        replay.check_record_header(path)
    path.write_text(f"# inputs {replay.INPUTS}\n# outputs {replay.OUTPUTS}\n0 0 0\n")
    replay.check_record_header(path)


def test_record_header_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="other ports"):
        replay.check_record_header(tmp_path / "ports.txt")


# VCD
def test_vcd_known_answer():
    activity, span, unknown = replay.read_vcd(CASES / "replay_window_vcd.txt")
    assert span == pytest.approx(100e-9)
    assert set(activity) == {"ref_clk", "p[1]", "p[0]", "dsm.q[3]"}
    assert activity["ref_clk"] == pytest.approx((4 / 100e-9, 0.1))
    assert activity["p[1]"] == pytest.approx((1 / 100e-9, 0.2))
    assert activity["p[0]"] == pytest.approx((1 / 100e-9, 0.9))
    assert activity["dsm.q[3]"] == pytest.approx((1 / 100e-9, 0.2))
    assert unknown == []


def test_vcd_unknown_net_is_listed():
    activity, _, unknown = replay.read_vcd(CASES / "replay_window_unknown_vcd.txt")
    assert unknown == ["p[1]"]


def test_vcd_garbled_fails():
    with pytest.raises(MeasureError, match="not read"):
        replay.read_vcd(CASES / "replay_window_garbled_vcd.txt")


def test_vcd_other_scope_fails():
    with pytest.raises(MeasureError, match="no variable"):
        replay.read_vcd(CASES / "replay_window_vcd.txt", ("lo_ctrl_replay", "nokit"))


def test_vcd_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        replay.read_vcd(tmp_path / "lock.vcd")


def test_vcd_cut_at_the_header_fails(tmp_path):
    path = tmp_path / "lock.vcd"
    path.write_text((CASES / "replay_window_vcd.txt").read_text().split("#100")[0])
    with pytest.raises(MeasureError, match="no time"):
        replay.read_vcd(path)


# POWER
def test_raw_power_known_answer():
    raw = replay.read_raw_power(CASES / "replay_power_raw.txt")
    assert (raw["nets"], raw["annotated"], raw["constants"], raw["unannotated"]) == (6, 4, ["VDD", "VSS"], [])
    assert raw["groups"]["total"]["total_w"] == pytest.approx(1.0e-3)
    assert raw["instances"]["_6682_"]["total_w"] == pytest.approx(-1.0e-5)
    assert raw["fanout"]["_6682_"] == ["_4391_", "port:p[0]"]
    blocks = replay.blocks(raw)
    assert set(blocks) == {"dsm", "tx", "clock_tree", "shared"}
    assert blocks["dsm"]["total_w"] == pytest.approx(6.6e-4) and blocks["dsm"]["cells"] == 2
    assert blocks["shared"]["total_w"] == pytest.approx(-1.0e-5)
    assert blocks["clock_tree"]["switching_w"] == pytest.approx(1.0e-4)


@pytest.mark.parametrize("old, new, message", [
    ("nets 6 annotated 4", "nets 6 annotated 3", "3 nets unannotated but 2 named"),
    ("leakage_w 0.000000e+00\ngroup sequential", "leakage_w -1.000000e-09\ngroup sequential", "out of range"),
    ("group clock internal_w", "group clock internal", "unparsed"),
    ("instance _4391_ internal_w 2.100000e-04", "instance _4391_ internal_w 2.1e-4e", "not a number"),
    ("constant VSS supply", "constant VSS", "unparsed"),
    ("fanout _4391_ dsm", "fanout _4392_ dsm", "fanout or register of no instance"),
    ("fanout _4391_ dsm.integrator1[3]$_DFF_PN0_\n", "fanout _4391_\n", "unparsed")])
def test_raw_power_garbled_fails(tmp_path, old, new, message):
    path = tmp_path / "lock_power.raw"
    text = (CASES / "replay_power_raw.txt").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        replay.read_raw_power(path)


def test_raw_power_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        replay.read_raw_power(tmp_path / "lock_power.raw")


REGISTERS = {"payload_div[3]$_DFF_PN0_", "dsm.q[0]$_DFF_PN0_"}
FANOUT = {"_1_": ["_2_"], "_2_": ["dsm.q[0]$_DFF_PN0_"], "_3_": ["_2_", "port:p[0]"], "_4_": ["payload_div[3]$_DFF_PN0_"],
          "place9": ["_4_"], "_5_": ["_1_", "tx.q$_DFF_PN0_"]}


@pytest.mark.parametrize("name, block", [("dsm.integrator1[3]$_DFF_PN0_", "dsm"),
                                         ("tx.preemph.count[0]$_DFF_PN0_", "tx"),
                                         ("clkbuf_4_0_0_tx.clock_gate", "clock_tree"),
                                         ("clkbuf_0_div_clk", "clock_tree"), ("payload_div[3]$_DFF_PN0_", "top"),
                                         ("send_gate.gate", "send_gate"), ("_1_", "dsm"), ("_3_", "shared"),
                                         ("place9", "top"), ("_5_", "shared"), ("TAP_7", "rest")])
def test_block_of(name, block):
    assert replay.block_of(name, REGISTERS, FANOUT, {}) == block


def test_block_of_a_loop_of_unnamed_gates_fails():
    with pytest.raises(MeasureError, match="loop"):
        replay.block_of("_1_", REGISTERS, {"_1_": ["_2_"], "_2_": ["_1_"]}, {})


def test_block_of_a_deep_chain():
    chain = {f"_{k}_": [f"_{k + 1}_"] for k in range(5000)} | {"_5000_": ["dsm.q[0]$_DFF_PN0_"]}
    assert replay.block_of("_0_", REGISTERS, chain, {}) == "dsm"


# WHOLE RUN
def test_report_round_trip(tmp_path):
    """A report written from a replay's counts and the raw power reads back with the same figures."""
    raw = replay.read_raw_power(CASES / "replay_power_raw.txt")
    result = replay.parse_replay(output())
    path = tmp_path / "transmit.txt"
    replay.write_report(path, "transmit", (275.0, 325.0), result, result["windows"]["transmit"], raw)
    report = replay.flow_report.read_power(path, "transmit")
    assert report["groups"]["combinational"]["total_w"] == pytest.approx(4.0e-4)
    assert report["blocks"]["dsm"]["cells"] == 2 and report["constant"] == 2


def test_compile_without_the_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no routed netlist"):
        replay.compile_replay(tmp_path / "6_final.v", tmp_path)


def test_compile_without_the_cell_models_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(replay, "CELL_MODELS", tmp_path / "nokit")
    with pytest.raises(MeasureError, match="no sky130_fd_sc_hd cell models"):
        replay.compile_replay(tmp_path / "6_final.v", tmp_path)


# BACK-ANNOTATED RUN
def test_plain_names_known_answer():
    text, originals = replay.plain_netlist(" sky130_fd_sc_hd__dfrtp_1 \\dsm.q[3]$_DFF_PN0_  (.D(\\tx.y[0] ), .Q(_12_));\n")
    assert text == " sky130_fd_sc_hd__dfrtp_1 e_dsm_2e_q_5b_3_5d__24__DFF_PN0_  (.D(e_tx_2e_y_5b_0_5d_ ), .Q(_12_));\n"
    assert originals == {"e_dsm_2e_q_5b_3_5d__24__DFF_PN0_": "dsm.q[3]$_DFF_PN0_", "e_tx_2e_y_5b_0_5d_": "tx.y[0]"}


def test_plain_sdf_known_answer():
    text = ("  (INSTANCE dsm\\.q\\[3\\]\\$_DFF_PN0_)\n"
            "    (INTERCONNECT place191.X tx\\.run_last\\$_DFF_PN0_.D (0.009:0.009:0.009) (0.009:0.009:0.009))\n"
            "    (INTERCONNECT reg_wdata[0] hold293.A (0.012:0.012:0.012) (0.011:0.011:0.011))\n")
    assert replay.plain_sdf(text) == (
        "  (INSTANCE e_dsm_2e_q_5b_3_5d__24__DFF_PN0_)\n"
        "    (INTERCONNECT place191.X e_tx_2e_run_last_24__DFF_PN0_.D (0.009:0.009:0.009) (0.009:0.009:0.009))\n"
        "    (INTERCONNECT reg_wdata[0] hold293.A (0.012:0.012:0.012) (0.011:0.011:0.011))\n")


def record(lines):
    return f"# inputs {replay.INPUTS}\n# outputs {replay.OUTPUTS}\n" + "".join(f"{line}\n" for line in lines)


def test_domain_masks_known_answer(tmp_path):
    # reset released at 10, then p[0] (bit 5) with div_clk and locked (bit 3) with ref_clk
    path = tmp_path / "ports.txt"
    path.write_text(record(["0 0000000 000000000000", "10 4000000 000000000000", "20 5000000 000000000000",
                            "20 5000000 000000000020", "30 d000000 000000000020", "30 d000000 000000000028"]))
    masks = replay.domain_masks(path)
    static = ((1 << 46) - 1) & ~0x28
    assert masks == {"ref_clk": 0x08 | static, "div_clk": 0x20 | static, "pre_clk": static}


def test_domain_masks_bit_of_two_clocks_fails(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text(record(["0 0000000 000000000000", "10 4000000 000000000000", "20 5000000 000000000020",
                            "30 c000000 000000000000"]))
    with pytest.raises(MeasureError, match="bit 5 changes with div_clk, ref_clk"):
        replay.domain_masks(path)


def test_domain_masks_garbled_fails(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text(record(["0 0000000 000000000000", "10 4000000"]))
    with pytest.raises(MeasureError, match="unparsed"):
        replay.domain_masks(path)


def test_sdf_messages_are_counted_only_with_an_sdf():
    text = output().replace("replay events", "SDF ERROR: plain.sdf:8: Chosen value not defined.\nreplay events")
    assert replay.parse_replay(text, sdf=True)["sdf_messages"] == 1
    with pytest.raises(MeasureError, match="unparsed"):
        replay.parse_replay(text)
