"""Quiescent power tests."""

import numpy as np
import pytest

from rovmep import quiescent
from rovmep.waves import MeasureError
from wavefiles import pulses, square, write_wrdata

VDD = 1.2


def make(static=200e-9, leak=1e-9, pulse_joules=100e-12, pulse_charge=0.2e-9, pulse_times=(31e-6, 33e-6)):
    time = np.arange(0, 50e-6, 1e-9)
    clock = square(time, 1e-6, VDD, start=0.5e-6, edge=2e-9)
    hsp = pulses(time, pulse_times, 20e-9, VDD)
    blocks = [start + 10e-9 for start in pulse_times]
    pin = static + pulses(time, blocks, 200e-9, pulse_joules / 200e-9, edge=1e-12)
    icoil = pulses(time, blocks, 200e-9, pulse_charge / 200e-9, edge=1e-12)
    return {"time": time, "clk": clock, "hsp": hsp, "pin": pin, "ileak": leak + 0 * time, "icoil": icoil}


def figures(tmp_path, capsys, **settings):
    write_wrdata(tmp_path / "quiescent.txt", make(**settings))
    quiescent.measure(tmp_path)
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_known_answer(tmp_path, capsys):
    # 100 pJ per 0.2 nC is 0.5 J/C; 1 nA of leakage then costs 0.5 nW
    found = figures(tmp_path, capsys)
    assert found["p_static_nw"] == pytest.approx(200, rel=1e-3)
    assert found["p_refresh_nw"] == pytest.approx(0.5, rel=1e-2)
    assert found["power_nw"] == pytest.approx(200.5, rel=1e-3)


def test_refresh_scales_with_leakage(tmp_path, capsys):
    assert figures(tmp_path, capsys, leak=2e-9)["p_refresh_nw"] == pytest.approx(1.0, rel=1e-2)


def test_pulse_in_idle_window_fails(tmp_path):
    write_wrdata(tmp_path / "quiescent.txt", make(pulse_times=(12e-6, 31e-6)))
    with pytest.raises(MeasureError):
        quiescent.measure(tmp_path)


def test_no_refresh_pulse_fails(tmp_path):
    write_wrdata(tmp_path / "quiescent.txt", make(pulse_times=()))
    with pytest.raises(MeasureError):
        quiescent.measure(tmp_path)
