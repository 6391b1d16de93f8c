"""Whole-circuit measurement tests."""

import numpy as np
import pytest

from rovmep import system
from rovmep.waves import MeasureError
from wavefiles import square, write_wrdata

VDD = 1.2
RING_PERIOD = 200e-9


def sdo_for(time, clock_edges, value, shift_rise, bits=18):
    """SDO as the logic drives it: the MSB until the second edge after SHIFT rises, then one bit per edge."""
    sequence = [(value >> (bits - 1 - index)) & 1 for index in range(bits)]
    edges = clock_edges[clock_edges > shift_rise]
    sdo = np.full_like(time, float(sequence[0]))
    for index, bit in enumerate(sequence[1:], start=1):
        # the tester reads bit index at edge index + 1, the first edge being skipped
        sdo[time >= edges[index + 1] - 0.5e-6] = bit
    return sdo * VDD


def make(count_read=101, window=(150e-6, 170e-6), lock_at=172.2e-6, shift_at=174.6e-6, vout_final=0.521):
    time = np.arange(0, 220e-6, 5e-9)
    clock = square(time, 1e-6, VDD, start=0.5e-6, duty=0.5, edge=2e-9)
    edges = 0.5e-6 + 1e-6 * np.arange(0, 220) + 1e-9
    vout = np.minimum(time / 100e-6, 1.0) * vout_final
    windowed = ((time >= window[0]) & (time < window[1])) * VDD
    lock = (time >= lock_at) * VDD
    shift = ((time >= shift_at) & (time < shift_at + 21e-6)) * VDD
    ring = square(time, RING_PERIOD, vout_final, start=0.0, edge=5e-9)
    return {"time": time, "vout": vout, "clk": clock, "shift": shift, "sdo": sdo_for(time, edges, count_read, shift_at),
            "lock": lock, "window": windowed, "ring": ring}


def test_known_answers(tmp_path, capsys):
    write_wrdata(tmp_path / "system.txt", make())
    system.measure(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # VOUT passes 508 mV at 508/521 of 100 us
    assert float(figures["startup_us"]) == pytest.approx(100 * 0.508 / 0.521, abs=0.01)
    assert float(figures["vout_error_mv"]) == pytest.approx(1.0, abs=0.01)
    assert int(figures["count"]) == 101
    # 20 us of a 200 ns ring holds 100 rising edges
    assert int(figures["count_error"]) == 1


def test_count_bits_in_order():
    data = make(count_read=0b100000000000000110)
    level = VDD / 2
    assert system.read_count(data["time"], data["clk"], data["shift"], data["sdo"], level) == 0b100000000000000110


def test_count_below_edges_is_negative(tmp_path, capsys):
    write_wrdata(tmp_path / "system.txt", make(count_read=97))
    system.measure(tmp_path)
    assert "count_error = -3" in capsys.readouterr().out


def test_no_lock_fails(tmp_path):
    write_wrdata(tmp_path / "system.txt", make(lock_at=1.0))
    with pytest.raises(MeasureError):
        system.measure(tmp_path)


def test_never_started_fails():
    time = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasureError):
        system.startup(time, 0.3 + 0 * time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        system.measure(tmp_path)
