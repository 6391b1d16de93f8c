"""Efficiency over whole pulse windows, best low-side code."""

import re

from .waves import MeasureError, figure, integral, main, progress, pulse_starts, read_wrdata, run_folder

FIRST_PULSE = 2
PULSES = 6


def window_efficiency(columns, first=FIRST_PULSE, pulses=PULSES):
    """Output over input energy, in percent, from HS pulse number first to pulse first + pulses."""
    time = columns["time"]
    starts = pulse_starts(columns, first + pulses + 1)
    start, stop = starts[first], starts[first + pulses]
    energy_in = integral(time, columns["pin"], start, stop)
    energy_out = integral(time, columns["pout"], start, stop)
    if energy_in <= 0 or energy_out <= 0:
        raise MeasureError(f"energy in {energy_in:.3g} J and out {energy_out:.3g} J: both must be positive")
    return 100 * energy_out / energy_in


def best(efficiencies):
    """The low-side code of the highest efficiency, and that efficiency."""
    if not efficiencies:
        raise MeasureError("no low-side code was simulated")
    code = max(efficiencies, key=lambda key: efficiencies[key])
    return code, efficiencies[code]


def measure(folder=None):
    folder = folder or run_folder()
    files = sorted(folder.glob("efficiency_ls*.txt"))
    if not files:
        raise MeasureError(f"no efficiency_ls*.txt in {folder}")
    efficiencies = {}
    for path in files:
        code = int(re.search(r"ls(\d+)", path.name)[1])
        efficiencies[code] = window_efficiency(read_wrdata(path, ["time", "hsp", "pin", "pout"]))
        progress(f"low-side code {code}: {efficiencies[code]:.2f} %")
    code, value = best(efficiencies)
    figure("efficiency_pct", value)
    figure("best_ls_code", code)


if __name__ == "__main__":
    main(measure)
