"""Search measurement tests."""

import numpy as np
import pytest

from rovmep import search
from rovmep.waves import MeasureError
from wavefiles import square, write_wrdata

VDD = 1.2

# energy per cycle in pJ and ring period in ns at codes 0 to 7, least at code 3
ENERGIES_PJ = [2.60, 2.45, 2.30, 2.24, 2.27, 2.35, 2.50, 2.70]
PERIODS_NS = [446, 331, 252, 197, 158, 129, 107, 90]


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


def sweep(energies_pj=ENERGIES_PJ, periods_ns=PERIODS_NS, span=4e-6, sign=1.0):
    """Load sweep waves from 580 mV down to 440 mV, with the given energy per cycle at each code."""
    time = np.arange(0, 8 * span, 1e-9)
    supply, ring, current = (np.zeros_like(time) for _ in range(3))
    for step, code in enumerate(range(7, -1, -1)):
        volts = 0.44 + 0.02 * code
        period = periods_ns[code] * 1e-9
        inside = (time >= step * span) & (time < (step + 1) * span)
        supply[inside] = volts
        ring[inside] = square(time[inside], period, volts, start=step * span, edge=1e-9)
        current[inside] = sign * energies_pj[code] * 1e-12 / (volts * period)
    return {"time": time, "supply": supply, "ring": ring, "current": current}


def write_run(folder, search_waves=None, sweep_waves=None):
    write_wrdata(folder / "search.txt", search_waves or make())
    write_wrdata(folder / "search_load.txt", sweep_waves or sweep())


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


def test_load_energies_known_answer():
    energies = search.load_energies(sweep())
    assert [1e12 * energies[code] for code in range(8)] == pytest.approx(ENERGIES_PJ, rel=2e-3)


def test_load_energy_factor_of_two_is_seen():
    energies = search.load_energies(sweep(energies_pj=[2 * value for value in ENERGIES_PJ]))
    assert 1e12 * energies[3] == pytest.approx(2 * ENERGIES_PJ[3], rel=2e-3)


def test_reversed_load_current_fails():
    with pytest.raises(MeasureError, match="must be positive"):
        search.load_energies(sweep(sign=-1.0))


def test_short_sweep_fails():
    # 2 us at 440 mV holds only 4 periods of 446 ns, and two of them are left out
    with pytest.raises(MeasureError, match="440 mV"):
        search.load_energies(sweep(span=2e-6))


def test_sweep_missing_a_code_fails():
    waves = sweep()
    waves["supply"] = np.where(np.abs(waves["supply"] - 0.50) < 1e-6, 0.505, waves["supply"])
    with pytest.raises(MeasureError, match="500 mV"):
        search.load_energies(waves)


def test_windows_count_ring_edges():
    found = search.counted_windows(make(counts=(160, 170, 175, 178, 176, 170, 170)), VDD / 2)
    assert [window.code for window in found] == [7, 6, 5, 4, 3, 2, 3]
    assert [window.count for window in found] == [160, 170, 175, 178, 176, 170, 170]


@pytest.mark.parametrize("counts, steps_down", [((160, 170), True), ((170, 160), False)])
def test_decision_direction_in_both_orders(counts, steps_down):
    found = search.counted_windows(make(codes=(7, 6), lock_index=9, counts=counts), VDD / 2)
    energies = {code: 1e-12 * value for code, value in enumerate(ENERGIES_PJ)}
    (decision,) = search.decisions(found, energies)
    assert (decision.code, decision.previous_code) == (6, 7)
    assert (decision.previous_count, decision.count) == counts
    assert decision.steps_down is steps_down
    # code 6 takes less energy per cycle than code 7, so only the step down follows the load
    assert decision.follows_load is steps_down


@pytest.mark.parametrize("energies_pj, follows", [((2.50, 2.70), True), ((2.70, 2.50), False)])
def test_follows_load_in_both_orders(energies_pj, follows):
    found = search.counted_windows(make(codes=(7, 6), lock_index=9, counts=(160, 170)), VDD / 2)
    energies = {6: 1e-12 * energies_pj[0], 7: 1e-12 * energies_pj[1]}
    (decision,) = search.decisions(found, energies)
    assert decision.follows_load is follows


def test_decisions_printed_against_the_load(tmp_path, capsys):
    # counts follow the load down to code 4, then code 3 reads low by ripple phase
    write_run(tmp_path, make(codes=(7, 6, 5, 4, 3, 4), lock_index=5, counts=(160, 170, 175, 178, 177, 178)))
    search.measure(tmp_path)
    captured = capsys.readouterr()
    result = figures(captured.out)
    assert result["code_mv"] == 520
    assert result["decisions"] == 4
    assert result["decisions_against_load"] == 1
    assert "code 3 counts 177" in captured.err
    assert "code 4 counted 178" in captured.err
    assert "goes against the load" in captured.err


def test_lock_at_code_zero(tmp_path, capsys):
    write_run(tmp_path, make(codes=(1, 0, 0), lock_index=2, counts=(150, 160, 160)))
    search.measure(tmp_path)
    captured = capsys.readouterr()
    assert figures(captured.out)["code_mv"] == 440
    assert "locks at code 0" in captured.err


def test_no_lock_fails(tmp_path):
    write_run(tmp_path, make(lock_index=99))
    with pytest.raises(MeasureError):
        search.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "search.txt").write_text("time vout\n0 0.5\n1e-6 zz\n")
    with pytest.raises(MeasureError):
        search.measure(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_wrdata(tmp_path / "search.txt", make())
    with pytest.raises(MeasureError, match="search_load.txt"):
        search.measure(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "search_load.txt").write_text("time supply ring\n0 0.58 0\n1e-9 0.58 0.1\n2e-9 0.58 0.2\n")
    with pytest.raises(MeasureError, match="current"):
        search.measure(tmp_path)
