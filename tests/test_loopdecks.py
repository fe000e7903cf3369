import re
from pathlib import Path

import numpy as np
import pytest

from dacite_lo import loopdecks as decks
from dacite_lo.crossings import crossing_corners
from dacite_lo.waves import MeasureError, crossings

VDD = 1.8


def pwl_points(text):
    body = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    values = np.array([float(item) for item in body])
    return values[0::2], values[1::2]


def rises(text):
    knots, levels = pwl_points(text)
    time = np.linspace(0, knots[-1], 200001)
    return crossings(time, np.interp(time, knots, levels), VDD / 2)


# REFERENCE
def test_reference_edges_and_period():
    edges = rises(decks.reference_pwl(VDD, 40e-9, 5))
    assert len(edges) == 5
    assert np.allclose(edges, 40e-9 + decks.EDGE / 2 + np.arange(5) * decks.T_REF, atol=2e-12)
    _, levels = pwl_points(decks.reference_pwl(VDD, 40e-9, 5))
    assert levels.max() == pytest.approx(VDD)


@pytest.mark.parametrize("step", [3e-9, -3e-9, 6e-9])
def test_reference_step_moves_later_edges_only(step):
    base = rises(decks.reference_pwl(VDD, 40e-9, 8))
    moved = rises(decks.reference_pwl(VDD, 40e-9, 8, step_at=40e-9 + 4.5 * decks.T_REF, step=step))
    assert np.allclose(moved[:5] - base[:5], 0, atol=2e-12)
    assert np.allclose(moved[5:] - base[5:], step, atol=2e-12)


# ROUTED MODULATOR DELAY
CASES = Path(__file__).resolve().parent / "cases"
CROSSINGS = Path(__file__).resolve().parent.parent / "signoff" / "crossings.toml"


@pytest.mark.parametrize("process, delay", [("tt", 1.42e-9), ("ss", 2.34e-9), ("ff", 0.87e-9)])
def test_dsm_delay_is_the_latest_port_at_the_process(process, delay):
    assert decks.dsm_output_delay(process, CASES / "flow_ps_delay.txt") == pytest.approx(delay)


def test_crossings_take_their_transistors_liberty():
    processes = {corner["name"]: corner["process"] for corner in crossing_corners(CROSSINGS)}
    assert decks.dsm_output_delay(processes["ss_cold"], CASES / "flow_ps_delay.txt") == pytest.approx(2.34e-9)
    assert decks.dsm_output_delay(processes["ff_hot_low"], CASES / "flow_ps_delay.txt") == pytest.approx(0.87e-9)


def test_dsm_delay_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no routed modulator delay report"):
        decks.dsm_output_delay("tt", tmp_path / "ps_delay.txt")


@pytest.mark.parametrize("process", ["sf", "slow", "ss_cold", ""])
def test_dsm_delay_unknown_process_fails(process):
    with pytest.raises(MeasureError, match=f"process {process}"):
        decks.dsm_output_delay(process, CASES / "flow_ps_delay.txt")


# CODES
def test_digital_word_is_lsb_first():
    assert decks.digital_word(6, 4) == [0, 1, 1, 0]
    assert decks.digital_word(1, 5) == [1, 0, 0, 0, 0]
    assert decks.digital_word(16, 5) == [0, 0, 0, 0, 1]


def source_level(deck, net):
    match = re.search(rf"^v{net} {net}_src 0 (\S+)$", deck, re.M)
    assert match, f"no source for {net}"
    return float(match.group(1))


@pytest.mark.parametrize("band, code", [(6, 16), (9, 3)])
def test_transistor_deck_band_and_pump_bits(band, code):
    deck = decks.transistor_deck("h.sp", "n.sp", VDD, band, 0.9, "xtop.xlpf.c1t", 0.5, "dc 0",
                                 100e-9, "run.txt", 1.5e-9, icp_code=code)
    for bit in range(4):
        assert source_level(deck, f"band{bit}") == pytest.approx(VDD * ((band >> bit) & 1))
    for bit in range(5):
        assert source_level(deck, f"icp{bit}") == pytest.approx(VDD * ((code >> bit) & 1))


# START IN LOCK
def test_transistor_deck_starts_the_pfd_idle():
    deck = decks.transistor_deck("h.sp", "n.sp", VDD, 6, 0.95, "xtop.xlpf.c1t", 0.5, "dc 0",
                                 100e-9, "run.txt", 1.5e-9)
    assert "v(xtop.xpfd.qr)=1.8" in deck and "v(xtop.xpfd.qf)=1.8" in deck
    assert "v(xtop.xpfd.pf)=0" in deck
    assert ".ic v(vctrl)=0.95 v(xtop.xlpf.c1t)=0.95" in deck
    assert "set num_threads=1" in deck
    assert 'd_cosim simulation="' in deck and "delay=1.500e-09" in deck


FIT = {"f0": 403.65e6, "v0": 0.95, "kvco": 12e6, "k2": 1e5, "amp": 0.25, "vcm": 0.49, "rvar": 1e3,
       "cvar": 1.6e-12, "vlock": 0.95}


@pytest.mark.parametrize("transistors, idle", [({"pfd", "cp", "lpf"}, True), ({"cp"}, False), (set(), False)])
def test_settle_deck_pfd_start(transistors, idle):
    deck = decks.settle_deck("h.sp" if transistors else None, "n.sp", VDD, FIT, 1.2e-9, transistors,
                             "dc 0", 0.95, 1e-6, "run.txt", "xlpf.c1t", {"icp": 20e-6, "r1": 45.5e3,
                             "c1": 102e-12, "c2": 7.9e-12}, max_step=1e-9)
    assert ("v(xpfd.qf)=1.8" in deck) == idle
    assert "tran 20p 1.0000e-06 0 1.000e-09" in deck
    assert "set num_threads=1" in deck


def test_divider_delay_leaves_out_the_bridge_edge():
    text = decks.divider_behavioural(VDD, 1.25e-9)
    assert re.search(r"delay=1\.2000e-09", text)
    assert "t_rise=1e-10" in text
    assert "d_vco] [d_ovl" in text
    assert "[d_div d_p3" in text and "[fb p3" in text and "sky130" not in text


@pytest.mark.parametrize("inverter, model_delay", [(60e-12, "2.1900e-09"), (90e-12, "2.1600e-09")])
def test_divider_drives_fb_through_the_counter_inverter(inverter, model_delay):
    text = decks.divider_behavioural(VDD, 2.3e-9, inverter_delay=inverter)
    assert f"delay={model_delay}" in text
    assert "adiv_inv d_div d_divb div_inv" in text
    assert "[d_divb d_p3" in text and "[fb_b p3" in text
    pcounter = (decks.ROOT / "spice" / "pcounter.sp").read_text()
    for device in ("pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94",
                   "nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26"):
        assert "div_out dqb" in pcounter and device in pcounter
    assert "xfb_p fb fb_b vdd_divout vdd_divout sky130_fd_pr__pfet_01v8 w=1.68 l=0.15" in text
    assert "xfb_n fb fb_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15" in text
    assert "cfb fb 0 1.7e-14" in text


def test_counter_output_devices_read_from_the_cell(tmp_path):
    cell = tmp_path / "pcounter.sp"
    cell.write_text("XM116 div_out dqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ load\n"
                    "XM117 div_out dqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    devices = decks.counter_output_devices(cell)
    assert devices == {"p": "sky130_fd_pr__pfet_01v8 w=2 l=0.15", "n": "sky130_fd_pr__nfet_01v8 w=1 l=0.15"}


@pytest.mark.parametrize("text", ["XM116 div_out dqb vdd vdd sky130_fd_pr__pfet_01v8 w=2\n",
                                  "XM116 q dqb vdd vdd p w=2\nXM117 div_out dqb vss vss n w=1\n", ""])
def test_counter_output_devices_missing_or_moved_fails(tmp_path, text):
    cell = tmp_path / "pcounter.sp"
    cell.write_text(text)
    with pytest.raises(MeasureError):
        decks.counter_output_devices(cell)


@pytest.mark.parametrize("header, inverted", [("h.sp", True), (None, False)])
def test_settle_deck_inverter_with_the_kit(header, inverted):
    deck = decks.settle_deck(header, "n.sp", VDD, FIT, 2.3e-9, {"pfd"} if header else set(), "dc 0", 0.95,
                             1e-6, "run.txt", "lpf_c1", {"icp": 20e-6, "r1": 45.5e3, "c1": 102e-12,
                             "c2": 7.9e-12}, inverter_delay=80e-12, reltol=3e-3)
    assert ("xfb_n fb fb_b" in deck) == inverted
    assert ("v(fb_b)" in deck.split("wrdata")[1]) == inverted
    assert ("delay=2.1700e-09" if inverted else "delay=2.2500e-09") in deck
    assert ".options method=trap reltol=0.003" in deck
    assert "rusage all" in deck


def test_oscillator_edges_come_from_its_frequency():
    text = decks.oscillator_behavioural(FIT)
    assert "nvco fout vctrl lo_vco_fit" in text
    assert "f0=4.036500e+08 v0=0.95 kvco=1.200000e+07" in text
    assert "fbase=2e+08 fscale=1e+09" in text and "freq_array=[2e+08 1.2e+09]" in text
    assert "avco fout d_vco vco_edges" in text


def test_decks_keep_the_xspice_trtol():
    settle = decks.settle_deck("h.sp", "n.sp", VDD, FIT, 1.2e-9, {"pfd", "cp", "lpf"}, "dc 0", 0.95,
                               1e-6, "run.txt", "xlpf.c1t", {"icp": 20e-6, "r1": 45.5e3,
                               "c1": 102e-12, "c2": 7.9e-12})
    whole = decks.transistor_deck("h.sp", "n.sp", VDD, 6, 0.95, "xtop.xlpf.c1t", 0.5, "dc 0",
                                  100e-9, "run.txt", 1.5e-9)
    assert "trtol" not in settle and "trtol" not in whole
    whole = decks.transistor_deck("h.sp", "n.sp", VDD, 6, 0.95, "xtop.xlpf.c1t", 0.5, "dc 0",
                                  100e-9, "run.txt", 1.5e-9, reltol=3e-3)
    assert ".options method=trap reltol=0.003 rshunt=1e12" in whole
    assert "rusage all" in whole


@pytest.mark.parametrize("tolerance, text", [(None, ".options method=trap rshunt=1e12"),
                                             (1e-15, ".options method=trap chgtol=1e-15 rshunt=1e12")])
def test_whole_loop_charge_tolerance(tolerance, text):
    deck = decks.transistor_deck("h.sp", "n.sp", VDD, 6, 0.95, "xtop.xlpf.c1t", 0.5, "dc 0",
                                 100e-9, "run.txt", 1.5e-9, charge_tolerance=tolerance)
    assert text in deck
    assert deck.count("chgtol") == (0 if tolerance is None else 1)


# TRANSMIT STEP
@pytest.mark.parametrize("lsb", [1638, -1638])
def test_divider_offset_bits_step_at_their_time(lsb):
    text = decks.divider_behavioural(VDD, 1.25e-9, offset=(15e-6, lsb))
    assert "lo_divider_tx_cosim.so" in text
    word = decks.digital_word(lsb & 0x1FFF, 13)
    for index, bit in enumerate(word):
        match = re.search(rf"^vdiv_off{index} div_off{index}_src 0 (pwl\(.*\))$", text, re.M)
        assert match, f"no source for offset bit {index}"
        knots, levels = pwl_points(match.group(1))
        assert np.allclose(knots, [0, 15e-6, 15e-6 + decks.EDGE])
        assert levels[0] == levels[1] == 0 and levels[2] == pytest.approx(VDD * bit)
    order = " ".join(f"d_off{index}" for index in reversed(range(13)))
    assert f"adiv [{order} d_ch3 d_ch2 d_ch1 d_ch0 d_dither d_rst d_vco]" in text


def test_divider_without_offset_keeps_the_plain_modulator():
    text = decks.divider_behavioural(VDD, 1.25e-9)
    assert "lo_divider_cosim.so" in text and "div_off" not in text


def test_settle_deck_with_offset_writes_fout():
    deck = decks.settle_deck("h.sp", "n.sp", VDD, FIT, 1.2e-9, {"pfd", "cp", "lpf"}, "dc 0", 0.95,
                             1e-6, "run.txt", "xlpf.c1t", {"icp": 20e-6, "r1": 45.5e3, "c1": 102e-12,
                             "c2": 7.9e-12}, offset=(0.5e-6, 1638))
    assert deck.split("wrdata")[1].splitlines()[0].split()[-1] == "v(fout)"
    assert "lo_divider_tx_cosim.so" in deck
