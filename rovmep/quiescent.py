"""Quiescent power: idle clock cycles plus the refresh that VOUT leakage costs."""

import numpy as np

from .waves import MeasureError, crossings, figure, integral, main, progress, read_wrdata, run_folder

IDLE_FROM = 5e-6
STEP_AT = 30e-6


def idle_window(time, clock, hsp, level, start=IDLE_FROM, stop=STEP_AT):
    """Whole clock periods between start and stop, from rising edge to rising edge, with no HS pulse."""
    edges = crossings(time, clock, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} clock edges between {start * 1e6:g} and {stop * 1e6:g} us, 5 or more needed")
    pulses = crossings(time, hsp, level)
    if np.any((pulses >= edges[0]) & (pulses <= edges[-1])):
        raise MeasureError("an HS pulse fired inside the idle window")
    return float(edges[0]), float(edges[-1])


def refresh_ratio(time, pin, icoil, static_watts, hsp, level, start=STEP_AT):
    """Input energy per delivered charge (J/C) over the pulses after the code step."""
    pulses = crossings(time, hsp, level)
    pulses = pulses[pulses > start]
    if len(pulses) == 0:
        raise MeasureError("no HS pulse fired after the code step")
    stop = float(time[-1])
    energy = integral(time, pin, start, stop) - static_watts * (stop - start)
    charge = integral(time, icoil, start, stop)
    if charge <= 0 or energy <= 0:
        raise MeasureError(f"pulses delivered {charge:.3g} C for {energy:.3g} J: both must be positive")
    return energy / charge, len(pulses)


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "quiescent.txt", ["time", "clk", "hsp", "pin", "ileak", "icoil"])
    time = columns["time"]
    level = 0.5 * float(np.max(columns["clk"]))
    start, stop = idle_window(time, columns["clk"], columns["hsp"], level)
    static = integral(time, columns["pin"], start, stop) / (stop - start)
    leak = integral(time, columns["ileak"], start, stop) / (stop - start)
    ratio, pulses = refresh_ratio(time, columns["pin"], columns["icoil"], static, columns["hsp"], level)
    refresh = max(leak, 0.0) * ratio
    progress(f"idle from {1e6 * start:.2f} to {1e6 * stop:.2f} us; {pulses} refresh pulses give {ratio:.3f} J/C")
    figure("p_static_nw", 1e9 * static)
    figure("leak_na", 1e9 * leak)
    figure("p_refresh_nw", 1e9 * refresh)
    figure("power_nw", 1e9 * (static + refresh))


if __name__ == "__main__":
    main(measure)
