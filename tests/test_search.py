"""Search measurement tests."""

import numpy as np
import pytest

from rovmep import search
from rovmep.waves import MeasureError
from wavefiles import write_wrdata

VDD = 1.2


def make(codes=(7, 6, 5, 4, 3, 2, 3), lock_index=6, step=100e-6, counts=None):
    """Search waves; each window holds the given count of ring periods, or 150 for every window."""
    time = np.arange(0, step * len(codes) + 50e-6, 10e-9)
    code = np.array([codes[min(int(t // step), len(codes) - 1)] for t in time])
    bits = {f"code{place}": ((code >> place) & 1) * VDD for place in range(3)}
    lock = (time >= step * lock_index) * VDD
    window = (np.mod(time, step) > 60e-6) * (np.mod(time, step) < 90e-6) * VDD
    ring = np.zeros_like(time)
    for index in range(len(codes)):
        count = 150 if counts is None else counts[index]
        # count rising edges from 1 us after the window opens
        start = step * index + 61e-6
        inside = (time > start) & (time < start + 28e-6)
        ring[inside] = (np.mod(time[inside] - start, 28e-6 / count) < 14e-6 / count) * 0.5
    return {"time": time, "vout": 0.5 + 0 * time, **bits, "lock": lock, "window": window, "ring": ring}


def write_run(folder, search_waves=None):
    write_wrdata(folder / "search.txt", search_waves or make())


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_locked_code_known_answer(tmp_path, capsys):
    write_run(tmp_path)
    search.measure(tmp_path)
    assert figures(capsys.readouterr().out)["code_mv"] == 500


def test_code_bits_in_order():
    data = make(codes=(1, 4, 6), lock_index=2)
    assert search.locked_code(data, VDD / 2)[0] == 6
    data = make(codes=(6, 4, 1), lock_index=2)
    assert search.locked_code(data, VDD / 2)[0] == 1


def test_windows_count_ring_edges():
    found = search.counted_windows(make(counts=(160, 170, 175, 178, 176, 170, 170)), VDD / 2)
    assert [window.code for window in found] == [7, 6, 5, 4, 3, 2, 3]
    assert [window.count for window in found] == [160, 170, 175, 178, 176, 170, 170]


@pytest.mark.parametrize("counts, steps_down", [((160, 170), True), ((170, 160), False)])
def test_decision_direction_in_both_orders(counts, steps_down):
    found = search.counted_windows(make(codes=(7, 6), lock_index=9, counts=counts), VDD / 2)
    (decision,) = search.decisions(found)
    assert (decision.code, decision.previous_code) == (6, 7)
    assert (decision.previous_count, decision.count) == counts
    assert decision.steps_down is steps_down


def test_decisions_and_windows_printed(tmp_path, capsys):
    # counts rise down to code 4, then code 3 reads fewer edges and the search returns
    write_run(tmp_path, make(codes=(7, 6, 5, 4, 3, 4), lock_index=5, counts=(160, 170, 175, 178, 177, 178)))
    search.measure(tmp_path)
    captured = capsys.readouterr()
    result = figures(captured.out)
    assert result["code_mv"] == 520
    assert result["decisions"] == 4
    assert result["windows"] == 6
    assert "code 3 counts 177, code 4 counted 178" in captured.err
    assert "reads fewer edges" in captured.err


def test_lock_at_code_zero(tmp_path, capsys):
    write_run(tmp_path, make(codes=(1, 0, 0), lock_index=2, counts=(150, 160, 160)))
    search.measure(tmp_path)
    captured = capsys.readouterr()
    assert figures(captured.out)["code_mv"] == 440
    assert "locked at code 0" in captured.err


def test_no_lock_fails_after_the_windows(tmp_path, capsys):
    write_run(tmp_path, make(lock_index=99))
    with pytest.raises(MeasureError, match="LOCK never rose"):
        search.measure(tmp_path)
    assert figures(capsys.readouterr().out)["windows"] == 7


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "search.txt").write_text("time vout\n0 0.5\n1e-6 zz\n")
    with pytest.raises(MeasureError):
        search.measure(tmp_path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError, match="search.txt"):
        search.measure(tmp_path)
