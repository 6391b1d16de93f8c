"""Efficiency window tests."""

import numpy as np
import pytest

from rovmep import efficiency
from rovmep.waves import MeasureError
from wavefiles import pulses, write_wrdata

PERIOD = 10e-6


def columns(out_watts=10e-6, static_watts=2e-6, pulse_joules=120e-12, count=11):
    time = np.linspace(0, 110e-6, 110001)
    starts = [5e-6 + PERIOD * index for index in range(count)]
    hsp = pulses(time, starts, 20e-9, 1.2)
    # each pulse draws its energy as a 100 ns block just after it starts
    spikes = pulses(time, [start + 10e-9 for start in starts], 100e-9, pulse_joules / 100e-9, edge=1e-12)
    return {"time": time, "hsp": hsp, "pin": static_watts + spikes, "pout": out_watts + 0 * time}


def test_known_answer():
    # 6 periods of 10 us: 120 pJ static and 720 pJ of pulses in, 600 pJ out
    assert efficiency.window_efficiency(columns()) == pytest.approx(100 * 600 / 840, rel=2e-3)


def test_factor_of_two_is_seen():
    assert efficiency.window_efficiency(columns(out_watts=20e-6)) == pytest.approx(2 * 100 * 600 / 840, rel=2e-3)


def test_reversed_power_fails():
    data = columns()
    data["pin"] = -data["pin"]
    with pytest.raises(MeasureError):
        efficiency.window_efficiency(data)


def test_too_few_pulses_fail():
    with pytest.raises(MeasureError):
        efficiency.window_efficiency(columns(count=6))


@pytest.mark.parametrize("values", [{1: 70.0, 2: 74.5, 3: 73.0}, {3: 73.0, 2: 74.5, 1: 70.0}])
def test_best_in_both_orders(values):
    assert efficiency.best(values) == (2, 74.5)


def test_run_folder(tmp_path, capsys):
    for code, out in ((1, 9e-6), (2, 10e-6)):
        data = columns(out_watts=out)
        write_wrdata(tmp_path / f"efficiency_ls{code}.txt", data)
    efficiency.measure(tmp_path)
    printed = capsys.readouterr().out
    assert "best_ls_code = 2" in printed
    assert f"efficiency_pct = {100 * 600 / 840:.3g}" in printed


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        efficiency.measure(tmp_path)
