import numpy as np
import pytest

from dacite_lo import ampdet_post
from dacite_lo.waves import MeasureError
from tables import write_table

VDD = 1.71
F_TANK = 410e6


# SWEEPS
def sweep(trip=0.300, start=0.35, stop=0.27, length=8e-6, rise_at=0.2e-6, edge=5e-9, rising_end=False):
    """A decaying sine with amp_ok high from rise_at until the envelope crosses trip."""
    time = np.arange(0, length, 100e-12)
    envelope = start * (stop / start) ** (time / length)
    vd = envelope * np.sin(2 * np.pi * F_TANK * time)
    fall = length * np.log(trip / start) / np.log(stop / start)
    high = np.clip((time - rise_at) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    if rising_end:
        high = 1 - high
    return time, vd, VDD * high, fall


def test_known_trip_is_read_from_the_envelope():
    time, vd, amp_ok, fall = sweep(trip=0.3)
    trip, at = ampdet_post.trip_point(time, vd, amp_ok, VDD)
    assert trip == pytest.approx(0.3, abs=0.5e-3)
    assert at == pytest.approx(fall, abs=10e-9)


def test_a_lower_trip_reads_lower():
    low = ampdet_post.trip_point(*sweep(trip=0.28)[:3], VDD)[0]
    high = ampdet_post.trip_point(*sweep(trip=0.32)[:3], VDD)[0]
    assert low == pytest.approx(0.28, abs=0.5e-3) and high == pytest.approx(0.32, abs=0.5e-3)


def test_swapped_edge_fails():
    time, vd, amp_ok, _ = sweep(rising_end=True)
    with pytest.raises(MeasureError):
        ampdet_post.trip_point(time, vd, amp_ok, VDD)


def test_amp_ok_that_never_falls_fails():
    time, vd, _, _ = sweep()
    amp_ok = np.full_like(time, VDD)
    with pytest.raises(MeasureError, match="falls 0 times"):
        ampdet_post.trip_point(time, vd, amp_ok, VDD)


def test_second_rise_after_the_fall_fails():
    time, vd, amp_ok, fall = sweep()
    amp_ok = amp_ok.copy()
    amp_ok[time > fall + 1e-6] = VDD
    amp_ok[time > fall + 1.5e-6] = 0
    with pytest.raises(MeasureError):
        ampdet_post.trip_point(time, vd, amp_ok, VDD)


def test_fall_during_the_start_fails():
    time, vd, amp_ok, _ = sweep(trip=0.349, rise_at=0.05e-6)
    with pytest.raises(MeasureError, match="outside the sweep"):
        ampdet_post.trip_point(time, vd, amp_ok, VDD)


def test_growing_envelope_fails():
    time, vd, amp_ok, _ = sweep(start=0.27, stop=0.35, trip=0.3)
    amp_ok = VDD * ((time > 0.2e-6) & (time < 5e-6))
    with pytest.raises(MeasureError, match="not falling"):
        ampdet_post.trip_point(time, vd, amp_ok, VDD)


# FILES
def test_main_prints_the_trip(tmp_path, capsys):
    time, vd, amp_ok, _ = sweep(trip=0.31)
    write_table(tmp_path / "trip.txt", {"time": time, "vd": vd, "v(amp_ok)": amp_ok,
                                         "vdd_v": np.full_like(time, VDD)})
    ampdet_post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trip_mv"]) == pytest.approx(310, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ampdet_post.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "trip.txt").write_text("time vd v(amp_ok) vdd_v\n0 0.1 1.7 1.71\n1e-10 x 1.7 1.71\n")
    with pytest.raises(MeasureError):
        ampdet_post.main(tmp_path)


def test_missing_column_fails(tmp_path):
    time, vd, amp_ok, _ = sweep()
    write_table(tmp_path / "trip.txt", {"time": time, "vd": vd, "vdd_v": np.full_like(time, VDD)})
    with pytest.raises(MeasureError, match="no column"):
        ampdet_post.main(tmp_path)
