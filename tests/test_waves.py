import numpy as np
import pytest

from dacite_lo import waves
from dacite_lo.waves import MeasureError


def test_crossings_known_sine():
    time = np.linspace(0, 1e-6, 20001)
    value = np.sin(2 * np.pi * 10e6 * time)
    rising = waves.crossings(time, value, 0.0)
    falling = waves.crossings(time, value, 0.0, rising=False)
    assert rising[0] == pytest.approx(1e-7, abs=1e-12)
    assert falling[0] == pytest.approx(0.5e-7, abs=1e-12)


def test_frequency_not_half_or_double():
    time = np.linspace(0, 2e-6, 40001)
    value = 0.9 + 0.4 * np.sin(2 * np.pi * 403.65e6 * time)
    assert waves.frequency(time, value, 0.9) == pytest.approx(403.65e6, rel=1e-4)


def test_frequency_needs_cycles():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        waves.frequency(time, np.sin(2 * np.pi * 1e8 * time), 0.0)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = waves.read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2, 4]


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 nan\n")
    with pytest.raises(MeasureError):
        waves.read_table(path, ["time"])
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        waves.read_table(path, ["time"])
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(MeasureError):
        waves.read_table(path, ["v(c)"])


def test_emit_refuses_nan(capsys):
    waves.emit("power_mw", 3.25)
    assert capsys.readouterr().out == "power_mw = 3.25\n"
    with pytest.raises(MeasureError):
        waves.emit("power_mw", float("nan"))
