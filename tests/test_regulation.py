"""Regulation measurement tests."""

import numpy as np
import pytest

from rovmep import regulation
from rovmep.waves import MeasureError
from wavefiles import pulses, write_wrdata


def sawtooth(offset=0.002, count=8, period=10e-6):
    """VOUT rising 4 mV at each pulse and falling back over the period, about code plus offset."""
    time = np.arange(0, period * (count + 1), 10e-9)
    starts = [2e-6 + period * index for index in range(count)]
    phase = np.mod(time - 2e-6, period) / period
    vout = 0.52 + offset + 0.004 * (0.5 - phase)
    # the deck starts VOUT at the code
    vout[0] = 0.52
    return {"time": time, "vout": vout, "hsp": pulses(time, starts, 20e-9, 1.2), "vcode": 0.52 + 0 * time}


@pytest.mark.parametrize("offset", [0.002, -0.003])
def test_known_answer_and_sign(tmp_path, capsys, offset):
    write_wrdata(tmp_path / "regulation.txt", sawtooth(offset))
    regulation.measure(tmp_path)
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert value == pytest.approx(1000 * offset, abs=0.02)


def test_too_few_pulses_fail():
    with pytest.raises(MeasureError):
        regulation.regulation_error(sawtooth(count=4))


@pytest.mark.parametrize("start", [0.5148, 0.5252, -0.003])
def test_failed_operating_point_fails(tmp_path, start):
    data = sawtooth()
    data["vout"][0] = start
    write_wrdata(tmp_path / "regulation.txt", data)
    with pytest.raises(MeasureError, match="operating point failed"):
        regulation.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        regulation.measure(tmp_path)
