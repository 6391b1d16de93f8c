"""Energy per pulse into VOUT at the eight codes, largest step between adjacent codes."""

import numpy as np

from .waves import MeasureError, figure, integral, main, progress, pulse_starts, read_wrdata, run_folder

CODES = 8
FIRST_PULSE = 1
WINDOW = 400e-9
# share of the peak coil current that counts as returned to zero
ZERO_SHARE = 0.01


def pulse_energies(columns, first=FIRST_PULSE, window=WINDOW):
    """Energy into VOUT of each pulse from number first on, in joules.

    Each pulse is integrated from its HS command until the coil current has
    returned to zero: up to window after the command, or the next command.
    """
    time = columns["time"]
    starts = pulse_starts(columns, first + 1)
    peak = float(np.max(np.abs(columns["icoil"])))
    if peak <= 0:
        raise MeasureError("the coil current never flows")
    energies = []
    for index in range(first, len(starts)):
        start = starts[index]
        stop = start + window
        if index + 1 < len(starts):
            stop = min(stop, starts[index + 1])
        if stop > time[-1]:
            raise MeasureError(f"pulse {index} at {start:.4g} s is cut short by the end of the run")
        rest = float(np.interp(stop, time, columns["icoil"]))
        if abs(rest) > ZERO_SHARE * peak:
            raise MeasureError(f"pulse {index}: the coil current is {rest:.3g} A at the end of its window, not back to zero")
        energies.append(integral(time, columns["pout"], start, stop))
    return energies


def energy_per_pulse(columns):
    """Mean energy per pulse over the steady window, in joules."""
    energies = pulse_energies(columns)
    energy = float(np.mean(energies))
    if energy <= 0:
        raise MeasureError(f"mean energy per pulse {energy:.3g} J: the output must gain energy")
    return energy


def largest_step(energies):
    """Largest |E(n+1) - E(n)| / E(n) over adjacent codes, in percent."""
    if len(energies) < 2:
        raise MeasureError(f"{len(energies)} codes, a step needs two")
    if any(energy <= 0 for energy in energies):
        raise MeasureError("every code must deliver a positive energy")
    return max(100 * abs(upper - lower) / lower for lower, upper in zip(energies, energies[1:]))


def measure(folder=None):
    folder = folder or run_folder()
    energies = []
    for code in range(CODES):
        path = folder / f"epulse_code{code}.txt"
        energy = energy_per_pulse(read_wrdata(path, ["time", "hsp", "pout", "icoil"]))
        progress(f"code {code} ({440 + 20 * code} mV): {energy * 1e12:.3f} pJ per pulse")
        energies.append(energy)
    # e520_pj feeds the model agreement row
    for code, energy in enumerate(energies):
        figure(f"e{440 + 20 * code}_pj", energy * 1e12)
    figure("step_pct", largest_step(energies))


if __name__ == "__main__":
    main(measure)
