"""Energy-per-pulse tests."""

import numpy as np
import pytest

from rovmep import epulse
from rovmep.waves import MeasureError
from wavefiles import pulses, write_wrdata

STARTS = [100e-9, 1.1e-6, 2.1e-6]


def columns(joules=60e-12, reverse_joules=0.0, tail_amps=0.0):
    """Three pulses, each a 60 ns block of output power and an optional reverse block."""
    time = np.linspace(0, 2.6e-6, 13001)
    hsp = pulses(time, STARTS, 20e-9, 1.2)
    power = pulses(time, [start + 5e-9 for start in STARTS], 60e-9, joules / 60e-9, edge=1e-12)
    if reverse_joules:
        power -= pulses(time, [start + 70e-9 for start in STARTS], 10e-9, reverse_joules / 10e-9, edge=1e-12)
    current = pulses(time, [start + 5e-9 for start in STARTS], 60e-9, 5e-3, edge=1e-12)
    current += tail_amps * (time > 2.2e-6)
    return {"time": time, "hsp": hsp, "pout": power, "icoil": current}


def test_known_answer():
    assert epulse.energy_per_pulse(columns()) == pytest.approx(60e-12, rel=1e-3)


def test_factor_of_two_is_seen():
    assert epulse.energy_per_pulse(columns(joules=120e-12)) == pytest.approx(120e-12, rel=1e-3)


def test_reverse_flow_counts():
    assert epulse.energy_per_pulse(columns(reverse_joules=5e-12)) == pytest.approx(55e-12, rel=1e-3)


def test_first_pulse_is_left_out():
    data = columns()
    data["pout"] = data["pout"] * np.where(data["time"] < 1e-6, 2.0, 1.0)
    assert epulse.energy_per_pulse(data) == pytest.approx(60e-12, rel=1e-3)


def test_current_left_flowing_fails():
    with pytest.raises(MeasureError):
        epulse.energy_per_pulse(columns(tail_amps=1e-3))


def test_negative_energy_fails():
    data = columns()
    data["pout"] = -data["pout"]
    with pytest.raises(MeasureError):
        epulse.energy_per_pulse(data)


@pytest.mark.parametrize(
    "energies, expected",
    [
        ([100.0, 103.0, 103.5, 104.0], 3.0),
        ([104.0, 103.5, 103.0, 100.0], 100 * 3.0 / 103.0),
        ([100.0, 100.5, 98.0, 98.2], 100 * 2.5 / 100.5),
    ],
)
def test_largest_step_in_both_orders(energies, expected):
    assert epulse.largest_step(energies) == pytest.approx(expected, rel=1e-9)


def test_one_code_fails():
    with pytest.raises(MeasureError):
        epulse.largest_step([60e-12])


def test_run_folder(tmp_path, capsys):
    for code in range(8):
        write_wrdata(tmp_path / f"epulse_code{code}.txt", columns(joules=(62 - 0.5 * code) * 1e-12))
    epulse.measure(tmp_path)
    printed = capsys.readouterr().out
    assert "e520_pj = 60\n" in printed
    assert f"step_pct = {100 * 0.5 / 59:.6g}\n" in printed


def test_every_code_prints_its_energy(tmp_path, capsys):
    # The pulse-energy weight table reads these eight figures
    for code in range(8):
        write_wrdata(tmp_path / f"epulse_code{code}.txt", columns(joules=(62 - 0.5 * code) * 1e-12))
    epulse.measure(tmp_path)
    figures = [line for line in capsys.readouterr().out.splitlines() if "_pj = " in line]
    assert figures == [f"e{440 + 20 * code}_pj = {62 - 0.5 * code:g}" for code in range(8)]


def test_missing_code_fails(tmp_path):
    for code in range(7):
        write_wrdata(tmp_path / f"epulse_code{code}.txt", columns())
    with pytest.raises(MeasureError):
        epulse.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    for code in range(8):
        write_wrdata(tmp_path / f"epulse_code{code}.txt", columns())
    (tmp_path / "epulse_code3.txt").write_text("time hsp pout icoil\n0 1 2\nnot numbers at all\n")
    with pytest.raises(MeasureError):
        epulse.measure(tmp_path)


def test_command_exits_nonzero_on_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        epulse.main(epulse.measure)
    assert stop.value.code == 1
