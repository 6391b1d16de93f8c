"""Pulse count and settling of the closed loop through its code steps."""

import numpy as np

from .waves import MeasureError, crossings, figure, main, progress, read_wrdata, run_folder

SETTLE_MV = 12
# A code edge and its ramp lie within this span
EDGE_S = 50e-9
# The new code is read this long after its edge
AFTER_S = 200e-9


def code_steps(time, code):
    """(time, new code in volts) of each step of the code reference."""
    changes = time[1:][np.abs(np.diff(code)) > 1e-3]
    starts = [float(when) for index, when in enumerate(changes) if index == 0 or when - changes[index - 1] > EDGE_S]
    return [(start, float(np.interp(start + AFTER_S, time, code))) for start in starts]


def settling(columns):
    """Pulse count and, for each code step, the time until VOUT is within SETTLE_MV of the new code (None: never)."""
    time, vout = columns["time"], columns["vout"]
    half = 0.5 * float(np.max(columns["hsp"]))
    if half < 0.3:
        raise MeasureError("HSP never rose: the loop made no pulse")
    pulses = len(crossings(time, columns["hsp"], half))
    steps = code_steps(time, columns["code"])
    if not steps:
        raise MeasureError("the code never steps")
    settled = []
    for start, target in steps:
        inside = np.nonzero((time > start) & (np.abs(vout - target) < SETTLE_MV / 1000))[0]
        settled.append((start, target, float(time[inside[0]] - start) if len(inside) else None))
    return pulses, settled


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "step.txt", ["time", "vout", "hsp", "code"])
    pulses, settled = settling(columns)
    progress(f"{pulses} HS pulses in {1e6 * columns['time'][-1]:.1f} us")
    figure("pulses", pulses)
    for number, (start, target, after) in enumerate(settled, start=1):
        reached = f"{1e6 * after:.1f} us later" if after is not None else "never in the run"
        progress(f"code step to {1000 * target:.0f} mV at {1e6 * start:.2f} us: VOUT within {SETTLE_MV} mV {reached}")
        if after is None:
            raise MeasureError(f"VOUT never came within {SETTLE_MV} mV of {1000 * target:.0f} mV")
        figure(f"settle{number}_us", 1e6 * after)


if __name__ == "__main__":
    main(measure)
