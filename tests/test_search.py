"""Search measurement tests."""

import numpy as np
import pytest

from rovmep import search
from rovmep.waves import MeasureError
from wavefiles import write_wrdata

VDD = 1.2


def make(codes=(7, 6, 5, 4, 3, 2, 3), lock_index=6, step=100e-6):
    time = np.arange(0, step * len(codes) + 50e-6, 50e-9)
    code = np.array([codes[min(int(t // step), len(codes) - 1)] for t in time])
    bits = {f"code{place}": ((code >> place) & 1) * VDD for place in range(3)}
    lock = (time >= step * lock_index) * VDD
    window = (np.mod(time, step) > 60e-6) * (np.mod(time, step) < 90e-6) * VDD
    ring = (np.mod(time, 200e-9) < 100e-9) * 0.5
    return {"time": time, "vout": 0.5 + 0 * time, **bits, "lock": lock, "window": window, "ring": ring}


def test_locked_code_known_answer(tmp_path, capsys):
    write_wrdata(tmp_path / "search.txt", make())
    search.measure(tmp_path)
    assert "code_mv = 500" in capsys.readouterr().out


def test_code_bits_in_order():
    data = make(codes=(1, 4, 6), lock_index=2)
    assert search.locked_code(data, VDD / 2)[0] == 6
    data = make(codes=(6, 4, 1), lock_index=2)
    assert search.locked_code(data, VDD / 2)[0] == 1


def test_no_lock_fails(tmp_path):
    write_wrdata(tmp_path / "search.txt", make(lock_index=99))
    with pytest.raises(MeasureError):
        search.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "search.txt").write_text("time vout\n0 0.5\n1e-6 zz\n")
    with pytest.raises(MeasureError):
        search.measure(tmp_path)
