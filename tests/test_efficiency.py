"""Efficiency window tests."""

import numpy as np
import pytest

from rovmep import efficiency, logic_power
from rovmep.waves import MeasureError
from wavefiles import pulses, write_wrdata

PERIOD = 10e-6
COUT = 47e-9
VDD = 1.2
# pulses start at 5 us and every 10 us after; code 2 has pulses 2 to 5, code 3 pulses 6 to 9
WINDOWS = {2: (25e-6, 65e-6), 3: (65e-6, 105e-6)}


def columns(out_watts=(10e-6, 10e-6), static_watts=2e-6, pulse_joules=120e-12, count=11, switch_after=5,
            vout=(0.5, 0.5), lone=()):
    time = np.linspace(0, 150e-6, 150001)
    starts = [5e-6 + PERIOD * index for index in range(count)]
    hsp = pulses(time, starts, 20e-9, 1.2)
    # the low side follows each HS pulse 22 ns after it starts, and fires alone at the lone times
    lsp = pulses(time, [start + 22e-9 for start in starts] + list(lone), 50e-9, 1.2)
    # each pulse draws its energy as a 100 ns block just after it starts
    spikes = pulses(time, [start + 10e-9 for start in starts], 100e-9, pulse_joules / 100e-9, edge=1e-12)
    # the pins step 300 ns after the last pulse of the first window
    step = starts[switch_after] + 320e-9 if switch_after < count else time[-1] + 1
    after = time >= step
    pins = {"ls0": np.where(after, VDD, 0.0), "ls1": VDD + 0 * time, "ls2": 0 * time}
    # the load steps at the window boundary, so each window sees its own code's output
    pout = np.where(time < WINDOWS[3][0], out_watts[0], out_watts[1])
    # output voltage moves linearly from its first value at code 2's window start to its second at the end
    ramp = vout[0] + (vout[1] - vout[0]) * (time - WINDOWS[2][0]) / (WINDOWS[2][1] - WINDOWS[2][0])
    # the deck starts VOUT at 0.5 V
    ramp[0] = 0.5
    return {"time": time, "hsp": hsp, "lsp": lsp, "pin": static_watts + spikes, "pout": pout, "vout": ramp,
            "cout": COUT + 0 * time, **pins, "vdd_pin": VDD + 0 * time}


def rates(data, logic_nw=0.0):
    return efficiency.code_efficiencies(efficiency.code_energies(data), logic_nw)


def logic_stub(average_nw, seen=None):
    """A corner logic of known average power, recording the pulse spacing that it was asked for."""
    def at_corner(folder, cycles):
        if seen is not None:
            seen.append(cycles)
        return logic_power.CornerPower(idle_dynamic=0.2 * average_nw, idle_leakage=0.8 * average_nw,
                                       search_dynamic=0.2 * average_nw, search_leakage=0.8 * average_nw,
                                       search_cycles=2000, repeat=65536, pulse_every=cycles)
    return at_corner


def test_windows_follow_the_pins():
    windows = efficiency.code_windows(columns())
    assert set(windows) == {2, 3}
    for code, (start, stop) in WINDOWS.items():
        assert windows[code] == pytest.approx((start, stop), abs=2e-9)


def test_known_answer():
    # 4 periods of 10 us: 80 pJ static and 480 pJ of pulses in, 400 pJ out
    result = rates(columns())
    assert result[2] == pytest.approx(100 * 400 / 560, rel=2e-3)
    assert result[3] == pytest.approx(100 * 400 / 560, rel=2e-3)


def test_factor_of_two_is_seen():
    result = rates(columns(out_watts=(20e-6, 10e-6)))
    assert result[2] == pytest.approx(2 * 100 * 400 / 560, rel=2e-3)
    assert result[3] == pytest.approx(100 * 400 / 560, rel=2e-3)


@pytest.mark.parametrize("vout, sign", [((0.500, 0.510), 1), ((0.510, 0.500), -1)])
def test_stored_energy_both_signs(vout, sign):
    # 1/2 47 nF (0.51^2 - 0.50^2) is 237.35 pJ, gained or given back over code 2's window
    stored = 0.5 * COUT * (0.510 ** 2 - 0.500 ** 2)
    data = columns(vout=vout)
    assert efficiency.window_energies(data, *WINDOWS[2])["stored"] == pytest.approx(sign * stored, rel=1e-4)
    assert rates(data)[2] == pytest.approx(100 * (400e-12 + sign * stored) / 560e-12, rel=2e-3)


def test_reversed_power_fails():
    data = columns()
    data["pin"] = -data["pin"]
    with pytest.raises(MeasureError):
        rates(data)


def test_too_few_pulses_fail():
    with pytest.raises(MeasureError, match="low-side code 3: 3 whole periods from pulse 6, the window needs 4"):
        rates(columns(count=10))


def test_code_that_never_came_fails():
    with pytest.raises(MeasureError, match="no HS pulse with low-side code 3"):
        rates(columns(switch_after=20))


def test_code_change_inside_a_window_fails():
    with pytest.raises(MeasureError, match="low-side code 2 changes inside its window"):
        rates(columns(switch_after=3))


def test_lone_low_side_pulse_in_a_window_fails():
    with pytest.raises(MeasureError, match=r"low-side code 3: low-side pulses without an HS pulse at 99.50 us"):
        rates(columns(lone=[99.5e-6]))


def test_lone_low_side_pulse_before_the_windows_is_ignored():
    result = rates(columns(lone=[19.5e-6]))
    assert result[2] == pytest.approx(100 * 600 / 840, rel=2e-3)


def test_low_side_pulses_after_hs_pulses_are_kept():
    assert efficiency.lone_low_side_pulses(columns(), 0, 150e-6) == []
    lone = efficiency.lone_low_side_pulses(columns(lone=[33.5e-6, 99.5e-6]), *WINDOWS[2])
    assert lone == pytest.approx([33.5e-6], abs=2e-9)


@pytest.mark.parametrize("value", [0.0, -COUT, np.nan])
def test_bad_capacitance_fails(value):
    data = columns()
    data["cout"] = value + 0 * data["time"]
    with pytest.raises(MeasureError, match="capacitance"):
        rates(data)


def test_changing_capacitance_fails():
    data = columns()
    data["cout"] = COUT * (1 + data["time"])
    with pytest.raises(MeasureError, match="capacitance"):
        rates(data)


@pytest.mark.parametrize("values", [{1: 70.0, 2: 74.5, 3: 73.0}, {3: 73.0, 2: 74.5, 1: 70.0}])
def test_best_in_both_orders(values):
    assert efficiency.best(values) == (2, 74.5)


@pytest.mark.parametrize("outputs, best_code", [((10e-6, 9e-6), 2), ((9e-6, 10e-6), 3)])
def test_run_folder(tmp_path, capsys, outputs, best_code):
    # 2 uW of logic adds 80 pJ to each 40 us window: 400 pJ out of 640 pJ in
    seen = []
    write_wrdata(tmp_path / "efficiency.txt", columns(out_watts=outputs))
    efficiency.measure(tmp_path, logic_stub(2000.0, seen))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["best_ls_code"] == str(best_code)
    assert float(printed["efficiency_pct"]) == pytest.approx(100 * 400 / 640, rel=2e-3)
    assert float(printed["analog_efficiency_pct"]) == pytest.approx(100 * 400 / 560, rel=2e-3)
    assert float(printed["logic_power_nw"]) == pytest.approx(2000.0)
    assert seen == [10]


def test_logic_power_of_twice_the_size_is_seen():
    assert rates(columns(), 2000.0)[2] == pytest.approx(100 * 400 / 640, rel=2e-3)
    assert rates(columns(), 4000.0)[2] == pytest.approx(100 * 400 / 720, rel=2e-3)


def test_negative_logic_energy_fails():
    with pytest.raises(MeasureError, match="negative"):
        rates(columns(), -1.0)


@pytest.mark.parametrize("start, stop, cycles", [(0.0, 40e-6, 10), (0.0, 38.4e-6, 10), (0.0, 4e-6, 1), (0.0, 10e-6, 3)])
def test_pulse_spacing(start, stop, cycles):
    assert efficiency.pulse_every(start, stop) == cycles


@pytest.mark.parametrize("start, stop", [(0.0, 1e-6), (40e-6, 0.0), (0.0, 1.0)])
def test_pulse_spacing_out_of_range_fails(start, stop):
    with pytest.raises(MeasureError):
        efficiency.pulse_every(start, stop)


RUN_DECK = """* run at ff, 1.32 V, 70 C
.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear
.temp 70
.param vdd=1.32
.include cells.spice
.subckt rovmep_analog VIN VDD
.temp 27
"""


def test_header_of_the_run(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    header = efficiency.run_header(tmp_path / "run.sp")
    assert header.splitlines() == RUN_DECK.splitlines()[:7]


@pytest.mark.parametrize("old, new", [
    (".lib /kit/models/cornerMOSlv.lib mos_ff\n", ""),
    (".temp 70\n", ""),
    (".lib /kit/models/cornerMOSlv.lib mos_ff\n", ".include cells.spice\n.lib /kit/models/cornerMOSlv.lib mos_ff\n"),
])
def test_run_without_its_corner_fails(tmp_path, old, new):
    (tmp_path / "run.sp").write_text(RUN_DECK.replace(old, new))
    with pytest.raises(MeasureError):
        efficiency.run_header(tmp_path / "run.sp")


def test_run_folder_without_the_deck_fails(tmp_path):
    write_wrdata(tmp_path / "efficiency.txt", columns())
    with pytest.raises(MeasureError, match="run.sp"):
        efficiency.measure(tmp_path)


def test_missing_pin_column_fails(tmp_path):
    data = columns()
    del data["ls1"]
    write_wrdata(tmp_path / "efficiency.txt", data)
    with pytest.raises(MeasureError, match="ls1"):
        efficiency.measure(tmp_path)


@pytest.mark.parametrize("start", [0.4948, 0.5052, -0.003])
def test_failed_operating_point_fails(tmp_path, start):
    data = columns()
    data["vout"][0] = start
    write_wrdata(tmp_path / "efficiency.txt", data)
    with pytest.raises(MeasureError, match="operating point failed"):
        efficiency.measure(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        efficiency.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_wrdata(tmp_path / "efficiency.txt", columns())
    path = tmp_path / "efficiency.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="efficiency.txt:501"):
        efficiency.measure(tmp_path)
