"""The code at which the search locks, with the count of each window."""

import numpy as np

from .waves import MeasureError, crossings, figure, main, progress, read_wrdata, run_folder

LOWEST_MV = 440
STEP_MV = 20


def code_at(time, bits, when, level):
    """The code on the three code pins (bit 0 first) at the given time."""
    return sum(int(np.interp(when, time, bit) > level) << place for place, bit in enumerate(bits))


def windows(time, window, level):
    """(start, end) of every window that closed."""
    opens, closes = crossings(time, window, level), crossings(time, window, level, rising=False)
    return [(float(start), float(closes[closes > start][0])) for start in opens if np.any(closes > start)]


def locked_code(columns, level):
    """The code at the first rise of LOCK, and the time of that rise."""
    rises = crossings(columns["time"], columns["lock"], level)
    if len(rises) == 0:
        raise MeasureError("LOCK never rose: the search did not settle in the run")
    bits = [columns["code0"], columns["code1"], columns["code2"]]
    return code_at(columns["time"], bits, rises[0] + 1e-7, level), float(rises[0])


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "search.txt", ["time", "vout", "code0", "code1", "code2", "lock", "window", "ring"])
    time = columns["time"]
    level = 0.5 * max(float(np.max(columns["code0"])), float(np.max(columns["lock"])), float(np.max(columns["window"])))
    if level < 0.3:
        raise MeasureError("the logic outputs never rose")
    bits = [columns["code0"], columns["code1"], columns["code2"]]
    for start, end in windows(time, columns["window"], level):
        ring_level = 0.5 * float(np.interp(start, time, columns["vout"]))
        edges = crossings(time, columns["ring"], ring_level)
        count = int(np.count_nonzero((edges > start) & (edges <= end)))
        progress(f"window {1e6 * start:7.1f} to {1e6 * end:7.1f} us at code {code_at(time, bits, start, level)}: {count} ring edges")
    code, when = locked_code(columns, level)
    progress(f"locked at code {code} at {1e6 * when:.1f} us")
    figure("code_mv", LOWEST_MV + STEP_MV * code)
    figure("lock_us", 1e6 * when)


if __name__ == "__main__":
    main(measure)
