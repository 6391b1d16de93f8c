"""Efficiency over whole pulse windows, best low-side code, with the logic's power counted."""

import os
import re
from pathlib import Path

import numpy as np

from . import logic_power
from .waves import MeasureError, crossings, figure, integral, main, progress, pulse_starts, read_wrdata, run_folder, value_at

FIRST_PULSE = 2
PULSES = 4
LOW_SIDE_DELAY = 200e-9
LS_CODES = (2, 3)
START_VOUT = 0.5
START_TOLERANCE = 1e-3
COLUMNS = ["time", "hsp", "lsp", "pin", "pout", "vout", "cout", "ls0", "ls1", "ls2", "vdd_pin"]


def capacitance(columns):
    """The output capacitance that the deck wrote, the same on every row."""
    values = columns["cout"]
    if not np.all(values > 0) or np.ptp(values) > 1e-9 * values[0]:
        raise MeasureError(f"output capacitance column runs from {values.min():.4g} to {values.max():.4g} F; it must be one positive value")
    return float(values[0])


def stored_energy(columns, start, stop):
    """Energy gained by the output capacitor from start to stop, 1/2 C (V_stop^2 - V_start^2)."""
    v_start, v_stop = value_at(columns["time"], columns["vout"], [start, stop])
    return 0.5 * capacitance(columns) * (v_stop ** 2 - v_start ** 2)


def check_start(columns, vout=START_VOUT, tolerance=START_TOLERANCE):
    """VOUT must start where the deck sets it; a failed operating point starts it elsewhere."""
    offset = float(columns["vout"][0] - vout)
    if abs(offset) > tolerance:
        raise MeasureError(f"VOUT starts {1000 * offset:+.1f} mV from {vout} V, so the operating point failed")


def pin_codes(columns, when):
    """The low-side code on the pins at the given times, each bit read against half of VDD."""
    time = columns["time"]
    level = 0.5 * value_at(time, columns["vdd_pin"], when)
    code = np.zeros(len(when), dtype=int)
    for bit in range(3):
        code += (value_at(time, columns[f"ls{bit}"], when) > level).astype(int) << bit
    return code


def code_windows(columns, codes=LS_CODES, first=FIRST_PULSE, pulses=PULSES):
    """Start and stop of each code's window: its first whole periods from HS pulse number first on."""
    starts = pulse_starts(columns, first + pulses + 1)
    codes_at = pin_codes(columns, starts)
    windows = {}
    for code in codes:
        own = np.nonzero(codes_at[first:] == code)[0]
        if len(own) == 0:
            raise MeasureError(f"no HS pulse with low-side code {code} from pulse {first} on")
        begin = first + int(own[0])
        if begin + pulses >= len(starts):
            raise MeasureError(f"low-side code {code}: {len(starts) - 1 - begin} whole periods from pulse {begin}, the window needs {pulses}")
        if np.any(codes_at[begin:begin + pulses] != code):
            raise MeasureError(f"low-side code {code} changes inside its window from pulse {begin}")
        windows[code] = (float(starts[begin]), float(starts[begin + pulses]))
    return windows


def lone_low_side_pulses(columns, start, stop, delay=LOW_SIDE_DELAY):
    """Rising LSP edges from start to stop that no HS pulse started within delay before."""
    time = columns["time"]
    hs = crossings(time, columns["hsp"], 0.5 * float(np.max(columns["hsp"])))
    ls = crossings(time, columns["lsp"], 0.5 * float(np.max(columns["hsp"])))
    ls = ls[(ls >= start) & (ls < stop)]
    return [float(edge) for edge in ls if not np.any((hs <= edge) & (hs > edge - delay))]


def window_energies(columns, start, stop):
    """Input, load and stored energy from start to stop."""
    time = columns["time"]
    return {
        "in": integral(time, columns["pin"], start, stop),
        "load": integral(time, columns["pout"], start, stop),
        "stored": stored_energy(columns, start, stop),
    }


def efficiency_pct(energy, logic=0.0):
    """Output over input energy in percent; the output is the load's energy plus the stored energy gained.

    logic is the logic's energy over the same window, added to the input.
    """
    energy_out = energy["load"] + energy["stored"]
    if energy["in"] <= 0 or energy_out <= 0:
        raise MeasureError(f"energy in {energy['in']:.3g} J and out {energy_out:.3g} J: both must be positive")
    if logic < 0:
        raise MeasureError(f"the logic's energy {logic:.3g} J is negative")
    return 100 * energy_out / (energy["in"] + logic)


def code_energies(columns, codes=LS_CODES):
    """Window and energies of each low-side code."""
    energies = {}
    for code, (start, stop) in code_windows(columns, codes).items():
        lone = lone_low_side_pulses(columns, start, stop)
        if lone:
            times = ", ".join(f"{1e6 * edge:.2f}" for edge in lone)
            raise MeasureError(f"low-side code {code}: low-side pulses without an HS pulse at {times} us, inside its window")
        energies[code] = (start, stop, window_energies(columns, start, stop))
    return energies


def code_efficiencies(energies, logic_nw=0.0):
    """Efficiency in percent of each low-side code over its own window, the logic drawing logic_nw."""
    efficiencies = {}
    for code, (start, stop, energy) in energies.items():
        logic = 1e-9 * logic_nw * (stop - start)
        efficiencies[code] = efficiency_pct(energy, logic)
        progress(f"low-side code {code} from {1e6 * start:.2f} to {1e6 * stop:.2f} us: {efficiencies[code]:.2f} % "
                 f"({1e12 * energy['in']:.1f} pJ in at the pins, {1e12 * logic:.1f} pJ to the logic, "
                 f"{1e12 * energy['load']:.1f} pJ to the load, {1e12 * energy['stored']:+.2f} pJ stored)")
    return efficiencies


def pulse_every(start, stop, pulses=PULSES, period=logic_power.BUCK_PERIOD):
    """CLK_BUCK cycles from one pulse to the next in a window, to the nearest whole cycle."""
    cycles = (stop - start) / pulses / period
    if not 1 <= cycles < 1e4:
        raise MeasureError(f"a pulse every {cycles:.3g} cycles is outside the regulating range")
    return max(1, round(cycles))


def best(efficiencies):
    """The low-side code of the highest efficiency, and that efficiency."""
    if not efficiencies:
        raise MeasureError("no low-side code was simulated")
    code = max(efficiencies, key=lambda key: efficiencies[key])
    return code, efficiencies[code]


HEADER_LINE = re.compile(r"^\s*(\*|\.lib\s|\.option\s|\.temp\s|\.param\s|\.include\s+\S+\.lib\s*$)", re.I)


def run_header(deck):
    """The model, option and corner lines at the head of the run's deck, up to its first circuit line."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    lines = []
    for line in deck.read_text(errors="replace").splitlines():
        if not HEADER_LINE.match(line):
            break
        lines.append(line)
    if not any(re.match(r"\s*\.lib\s+\S*cornerMOSlv\.lib\s+\w+", line, re.I) for line in lines):
        raise MeasureError(f"{deck}: no corner of the low-voltage MOS models at its head")
    if not any(re.match(r"\s*\.temp\s", line, re.I) for line in lines):
        raise MeasureError(f"{deck}: no temperature at its head")
    return "\n".join(lines) + "\n"


def corner_logic(folder, cycles):
    """rovmep_ctrl's power at the run's corner with a pulse every cycles decisions.

    The leakage decks take the models, options and temperature that this run's deck began with.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    work = Path(folder) / "logic"
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(run_header(Path(folder) / "run.sp"))
    return logic_power.corner_power(work, header, vdd, cycles)


def measure(folder=None, logic_at_corner=corner_logic):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "efficiency.txt", COLUMNS)
    check_start(columns)
    energies = code_energies(columns)
    progress("analog top alone, at its pins")
    code, analog = best(code_efficiencies(energies))

    # Logic at the corner, at the pulse rate of the best code
    start, stop, _ = energies[code]
    logic = logic_at_corner(folder, pulse_every(start, stop))

    progress(f"with the logic's {logic.average:.1f} nW")
    code, value = best(code_efficiencies(energies, logic.average))
    figure("efficiency_pct", value)
    figure("best_ls_code", code)
    figure("analog_efficiency_pct", analog)
    figure("logic_power_nw", logic.average)
    figure("logic_idle_leakage_nw", logic.idle_leakage)
    figure("logic_idle_dynamic_nw", logic.idle_dynamic)


if __name__ == "__main__":
    main(measure)
