"""Closed-loop step measurement tests."""

import numpy as np
import pytest

from rovmep import simulate, step
from rovmep.waves import MeasureError, read_wrdata
from wavefiles import pulses, write_wrdata

VDD = 1.2


def make(up_settle=6e-6, down_settle=19e-6, starts=(1e-6, 3e-6, 11e-6, 12e-6)):
    """VOUT that ramps to each new code in the given time after steps at 10 and 30 us."""
    time = np.arange(0, 55e-6, 10e-9)
    code = np.where((time >= 10e-6) & (time < 30e-6), 0.56, 0.52)
    vout = np.full_like(time, 0.52)
    rising = (time >= 10e-6) & (time < 30e-6)
    vout[rising] = 0.52 + 0.04 * np.minimum((time[rising] - 10e-6) / up_settle, 1.0)
    falling = time >= 30e-6
    vout[falling] = 0.56 - 0.04 * np.minimum((time[falling] - 30e-6) / down_settle, 1.0)
    return {"time": time, "vout": vout, "hsp": pulses(time, starts, 20e-9, VDD), "code": code}


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_known_answer(tmp_path, capsys):
    write_wrdata(tmp_path / "step.txt", make())
    step.measure(tmp_path)
    result = figures(capsys.readouterr().out)
    assert result["pulses"] == 4
    # within 12 mV of 560 mV once 28 of 40 mV are climbed: 0.7 of 6 us
    assert result["settle1_us"] == pytest.approx(4.2, abs=0.02)
    assert result["settle2_us"] == pytest.approx(13.3, abs=0.02)


def test_settle_times_in_both_orders():
    _, settled = step.settling(make(up_settle=19e-6, down_settle=6e-6))
    assert [(round(1e6 * start, 2), round(1000 * target), round(1e6 * after, 1)) for start, target, after in settled] == \
        [(10.0, 560, 13.3), (30.0, 520, 4.2)]


def test_ramped_code_edge_is_one_step():
    waves = make()
    ramp = (waves["time"] > 9.995e-6) & (waves["time"] < 10.02e-6)
    waves["code"][ramp] = 0.54
    _, settled = step.settling(waves)
    assert [round(1000 * target) for _, target, _ in settled] == [560, 520]


def test_never_settles_fails(tmp_path):
    write_wrdata(tmp_path / "step.txt", make(down_settle=200e-6))
    with pytest.raises(MeasureError, match="never came within 12 mV of 520 mV"):
        step.measure(tmp_path)


def test_no_pulse_fails():
    with pytest.raises(MeasureError, match="HSP never rose"):
        step.settling(make(starts=()))


def test_no_code_step_fails():
    waves = make()
    waves["code"] = np.full_like(waves["time"], 0.52)
    with pytest.raises(MeasureError, match="never steps"):
        step.settling(waves)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError, match="step.txt"):
        step.measure(tmp_path)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "step.txt").write_text("time vout hsp code\n0 0.52 0 0.52\n1e-7 zz 0 0.52\n")
    with pytest.raises(MeasureError):
        step.measure(tmp_path)


def test_plot_written(tmp_path):
    write_wrdata(tmp_path / "step.txt", make())
    columns = read_wrdata(tmp_path / "step.txt", ["time", "vout", "hsp", "code"])
    simulate.plot(columns, tmp_path / "step.png")
    assert (tmp_path / "step.png").stat().st_size > 1000
