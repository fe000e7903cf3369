import pytest

from dacite_lo import tailramp
from dacite_lo.tailramp import RampError, pick_tail_code, read_ramp
from dacite_lo.waves import MeasureError

CASES = "tests/cases/tailramp"


def ramp(lowest_high, length=None):
    codes = range(15, -1, -1)
    reads = [(code, code >= lowest_high) for code in codes]
    return reads[:length] if length else reads


def test_first_low_read_gives_two_above():
    assert pick_tail_code(ramp(8, length=9)) == (9, False)


def test_low_at_fourteen_keeps_fifteen():
    assert pick_tail_code([(15, True), (14, False)]) == (15, False)


def test_low_at_fifteen_sets_cal_fail():
    assert pick_tail_code([(15, False)]) == (15, True)


def test_high_to_code_zero_gives_one():
    assert pick_tail_code(ramp(0)) == (1, False)


def test_reads_after_first_low_are_ignored():
    reads = [(15, True), (14, True), (13, False), (12, True), (11, True)]
    assert pick_tail_code(reads) == (15, False)
    assert pick_tail_code([(15, True), (14, True), (13, True), (12, False)]) == (14, False)


def test_ramp_must_start_at_fifteen_and_descend():
    with pytest.raises(RampError):
        pick_tail_code([(14, True), (13, False)])
    with pytest.raises(RampError):
        pick_tail_code([(15, True), (13, False)])


def test_empty_and_unfinished_ramps_fail():
    with pytest.raises(RampError):
        pick_tail_code([])
    with pytest.raises(RampError):
        pick_tail_code(ramp(0, length=5))


def test_ramp_file():
    reads = read_ramp(f"{CASES}/stop_at_12.txt", 1.8)
    assert reads == [(15, True), (14, True), (13, True), (12, False)]
    assert pick_tail_code(reads) == (14, False)


def test_bad_ramp_files_fail():
    with pytest.raises(RampError):
        read_ramp(f"{CASES}/mid_level.txt", 1.8)
    with pytest.raises(RampError):
        read_ramp(f"{CASES}/garbled.txt", 1.8)
    with pytest.raises(RampError):
        read_ramp(f"{CASES}/missing.txt", 1.8)


# RAMP DECK AND ITS RUNS
def write_ramp_runs(folder, first_low, level_low=0.0):
    import numpy as np
    time = np.arange(0, 400.5e-9, 1e-9)
    for code in range(15, first_low - 1, -1):
        level = level_low if code == first_low else 1.8
        table = np.column_stack([time, np.full_like(time, level)])
        np.savetxt(folder / f"ramp{code}.txt", table, header="time v(amp_ok)", comments="")


def test_ramp_deck_steps_down_from_fifteen_at_vmid():
    text = tailramp.ramp_deck("/x/h.sp", "/x/n.sp", 1.8, 0.846)
    assert ".param band=8 tcode=15 vc=0.846 ikick=0.0375 " in text
    assert "foreach code 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0\n" in text
    assert "alterparam tcode=$code" in text and "tran 1e-10 4e-07 0 1e-10" in text
    assert "find v(amp_ok) at=3.99e-07" in text and "if ok_level < 0.9\n" in text
    assert "tb/vco_fixture.sp" in text


def test_measure_reads_the_runs_it_made(tmp_path, monkeypatch):
    monkeypatch.setattr(tailramp, "run_ngspice", lambda deck, folder: write_ramp_runs(folder, 9))
    code, cal_fail, reads = tailramp.measure("h", "n", 1.8, 0.846, tmp_path)
    assert (code, cal_fail) == (11, False)
    assert reads[0] == (15, True) and reads[-1] == (9, False)
    monkeypatch.setattr(tailramp, "run_ngspice", lambda deck, folder: write_ramp_runs(folder, 15))
    assert tailramp.measure("h", "n", 1.8, 0.846, tmp_path)[:2] == (15, True)


def test_measure_fails_without_runs_or_on_a_mid_level(tmp_path, monkeypatch):
    monkeypatch.setattr(tailramp, "run_ngspice", lambda deck, folder: None)
    with pytest.raises(MeasureError, match="no amp_ok read"):
        tailramp.measure("h", "n", 1.8, 0.846, tmp_path)
    monkeypatch.setattr(tailramp, "run_ngspice", lambda deck, folder: write_ramp_runs(folder, 12, 0.9))
    with pytest.raises(MeasureError, match="ramp12"):
        tailramp.measure("h", "n", 1.8, 0.846, tmp_path)


def test_measure_writes_the_code_for_the_noise_budget(tmp_path, monkeypatch):
    monkeypatch.setattr(tailramp, "run_ngspice", lambda deck, folder: write_ramp_runs(folder, 4))
    tailramp.measure("h", "n", 1.8, 0.846, tmp_path)
    assert tailramp.read_code(tmp_path / "tail_code.txt") == 6


def test_read_code_refuses_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tailramp.read_code(tmp_path / "tail_code.txt")
    for text in ("", "seven\n", "16\n", "-1\n", "6 7\n"):
        (tmp_path / "tail_code.txt").write_text(text)
        with pytest.raises(MeasureError):
            tailramp.read_code(tmp_path / "tail_code.txt")
