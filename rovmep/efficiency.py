"""Efficiency over whole pulse windows, best low-side code."""

import numpy as np

from .waves import MeasureError, figure, integral, main, progress, pulse_starts, read_wrdata, run_folder, value_at

FIRST_PULSE = 2
PULSES = 6
LS_CODES = (1, 2, 3, 4)
COLUMNS = ["time", "hsp", "pin", "pout", "vout", "cout"]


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


def window_energies(columns, first=FIRST_PULSE, pulses=PULSES):
    """Input, load and stored energy from HS pulse number first to pulse first + pulses."""
    time = columns["time"]
    starts = pulse_starts(columns, first + pulses + 1)
    start, stop = starts[first], starts[first + pulses]
    return {
        "in": integral(time, columns["pin"], start, stop),
        "load": integral(time, columns["pout"], start, stop),
        "stored": stored_energy(columns, start, stop),
    }


def efficiency_pct(energy):
    """Output over input energy in percent; the output is the load's energy plus the stored energy gained."""
    energy_out = energy["load"] + energy["stored"]
    if energy["in"] <= 0 or energy_out <= 0:
        raise MeasureError(f"energy in {energy['in']:.3g} J and out {energy_out:.3g} J: both must be positive")
    return 100 * energy_out / energy["in"]


def window_efficiency(columns, first=FIRST_PULSE, pulses=PULSES):
    return efficiency_pct(window_energies(columns, first, pulses))


def best(efficiencies):
    """The low-side code of the highest efficiency, and that efficiency."""
    if not efficiencies:
        raise MeasureError("no low-side code was simulated")
    code = max(efficiencies, key=lambda key: efficiencies[key])
    return code, efficiencies[code]


def measure(folder=None):
    folder = folder or run_folder()
    missing = [code for code in LS_CODES if not (folder / f"efficiency_ls{code}.txt").is_file()]
    if missing:
        raise MeasureError(f"no run of low-side code {', '.join(map(str, missing))} in {folder}")
    efficiencies = {}
    for code in LS_CODES:
        path = folder / f"efficiency_ls{code}.txt"
        columns = read_wrdata(path, COLUMNS)
        try:
            energy = window_energies(columns)
            efficiencies[code] = efficiency_pct(energy)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        progress(f"low-side code {code}: {efficiencies[code]:.2f} % ({1e12 * energy['in']:.1f} pJ in, "
                 f"{1e12 * energy['load']:.1f} pJ to the load, {1e12 * energy['stored']:+.2f} pJ stored)")
    code, value = best(efficiencies)
    figure("efficiency_pct", value)
    figure("best_ls_code", code)


if __name__ == "__main__":
    main(measure)
