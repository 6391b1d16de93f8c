"""Efficiency window tests."""

import numpy as np
import pytest

from rovmep import efficiency
from rovmep.waves import MeasureError
from wavefiles import pulses, write_wrdata

PERIOD = 10e-6
COUT = 47e-9
WINDOW = (25e-6, 85e-6)


def columns(out_watts=10e-6, static_watts=2e-6, pulse_joules=120e-12, count=11, vout=(0.5, 0.5)):
    time = np.linspace(0, 110e-6, 110001)
    starts = [5e-6 + PERIOD * index for index in range(count)]
    hsp = pulses(time, starts, 20e-9, 1.2)
    # each pulse draws its energy as a 100 ns block just after it starts
    spikes = pulses(time, [start + 10e-9 for start in starts], 100e-9, pulse_joules / 100e-9, edge=1e-12)
    # output voltage moves linearly from its first value at the window's start to its second at the end
    ramp = vout[0] + (vout[1] - vout[0]) * (time - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    return {"time": time, "hsp": hsp, "pin": static_watts + spikes, "pout": out_watts + 0 * time,
            "vout": ramp, "cout": COUT + 0 * time}


def test_known_answer():
    # 6 periods of 10 us: 120 pJ static and 720 pJ of pulses in, 600 pJ out
    assert efficiency.window_efficiency(columns()) == pytest.approx(100 * 600 / 840, rel=2e-3)


@pytest.mark.parametrize("vout, sign", [((0.500, 0.510), 1), ((0.510, 0.500), -1)])
def test_stored_energy_both_signs(vout, sign):
    # 1/2 47 nF (0.51^2 - 0.50^2) is 237.35 pJ, gained or given back over the window
    stored = 0.5 * COUT * (0.510 ** 2 - 0.500 ** 2)
    data = columns(vout=vout)
    assert efficiency.window_energies(data)["stored"] == pytest.approx(sign * stored, rel=1e-4)
    assert efficiency.window_efficiency(data) == pytest.approx(100 * (600e-12 + sign * stored) / 840e-12, rel=2e-3)


def test_factor_of_two_is_seen():
    assert efficiency.window_efficiency(columns(out_watts=20e-6)) == pytest.approx(2 * 100 * 600 / 840, rel=2e-3)


def test_reversed_power_fails():
    data = columns()
    data["pin"] = -data["pin"]
    with pytest.raises(MeasureError):
        efficiency.window_efficiency(data)


def test_too_few_pulses_fail():
    with pytest.raises(MeasureError, match="window needs 9"):
        efficiency.window_efficiency(columns(count=8))


@pytest.mark.parametrize("value", [0.0, -COUT, np.nan])
def test_bad_capacitance_fails(value):
    data = columns()
    data["cout"] = value + 0 * data["time"]
    with pytest.raises(MeasureError, match="capacitance"):
        efficiency.window_efficiency(data)


def test_changing_capacitance_fails():
    data = columns()
    data["cout"] = COUT * (1 + data["time"])
    with pytest.raises(MeasureError, match="capacitance"):
        efficiency.window_efficiency(data)


@pytest.mark.parametrize("values", [{1: 70.0, 2: 74.5, 3: 73.0}, {3: 73.0, 2: 74.5, 1: 70.0}])
def test_best_in_both_orders(values):
    assert efficiency.best(values) == (2, 74.5)


def write_codes(folder, outputs):
    for code, out in zip(efficiency.LS_CODES, outputs):
        write_wrdata(folder / f"efficiency_ls{code}.txt", columns(out_watts=out))


@pytest.mark.parametrize("outputs, best_code", [((9e-6, 10e-6, 8e-6, 7e-6), 2), ((7e-6, 8e-6, 10e-6, 9e-6), 3)])
def test_run_folder(tmp_path, capsys, outputs, best_code):
    write_codes(tmp_path, outputs)
    efficiency.measure(tmp_path)
    printed = capsys.readouterr().out
    assert f"best_ls_code = {best_code}" in printed
    assert f"efficiency_pct = {100 * 600 / 840:.3g}" in printed


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, (9e-6, 10e-6, 8e-6, 7e-6))
    (tmp_path / "efficiency_ls3.txt").unlink()
    with pytest.raises(MeasureError, match="low-side code 3"):
        efficiency.measure(tmp_path)


def test_missing_capacitance_column_fails(tmp_path):
    write_codes(tmp_path, (9e-6, 10e-6, 8e-6, 7e-6))
    data = columns()
    del data["cout"]
    write_wrdata(tmp_path / "efficiency_ls1.txt", data)
    with pytest.raises(MeasureError, match="cout"):
        efficiency.measure(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        efficiency.measure(tmp_path)


def test_short_run_names_its_file(tmp_path):
    write_codes(tmp_path, (9e-6, 10e-6, 8e-6, 7e-6))
    write_wrdata(tmp_path / "efficiency_ls3.txt", columns(count=7))
    with pytest.raises(MeasureError, match="efficiency_ls3.txt: 7 HS pulses, the window needs 9"):
        efficiency.measure(tmp_path)
