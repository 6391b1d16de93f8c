"""Waveform reading and shared measurement tests."""

import numpy as np
import pytest

from rovmep import waves
from rovmep.waves import MeasureError
from wavefiles import write_wrdata


def test_read_columns(tmp_path):
    path = write_wrdata(tmp_path / "w.txt", {"time": [0, 1e-9, 2e-9], "v(a)": [0, 0.5, 1.0]})
    columns = waves.read_wrdata(path, ["time", "V(A)"])
    assert list(columns) == ["time", "v(a)"]
    assert columns["v(a)"][2] == 1.0


@pytest.mark.parametrize("text", ["", "time a\n0 1\n", "0 1\n1 2\n2 3\n", "time a\n0 1\n1 x\n2 3\n",
                                  "time a\n0 1\n1\n2 3\n", "time a\n0 1\n2 1\n1 1\n", "time a\n0 nan\n1 1\n2 1\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waves.read_wrdata(path)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_wrdata(tmp_path / "absent.txt")
    path = write_wrdata(tmp_path / "w.txt", {"time": [0, 1, 2], "a": [0, 1, 2]})
    with pytest.raises(MeasureError):
        waves.read_wrdata(path, ["time", "b"])


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert waves.crossings(time, signal, 0.25) == pytest.approx([0.25, 3.25])
    assert waves.crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_integral_and_mean_known_answer():
    time = np.linspace(0, 2, 2001)
    # integral of 3 t^2 from 0.5 to 1.5 is 3.25
    assert waves.integral(time, 3 * time**2, 0.5, 1.5) == pytest.approx(3.25, rel=1e-5)
    assert waves.mean(time, 2 + 0 * time, 0.3, 0.7) == pytest.approx(2.0)
    assert waves.integral(time, -time, 0, 1) == pytest.approx(-0.5)


def test_window_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        waves.integral(time, time, 0.5, 1.5)
    with pytest.raises(MeasureError):
        waves.integral(time, time, 0.7, 0.2)


def test_figure_refuses_nan(capsys):
    waves.figure("good", 1.5)
    assert capsys.readouterr().out == "good = 1.5\n"
    with pytest.raises(MeasureError):
        waves.figure("bad", float("nan"))
