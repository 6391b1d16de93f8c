"""The code at which the search locks, with each window's count and each decision of the search."""

from dataclasses import dataclass

import numpy as np

from .waves import MeasureError, crossings, figure, main, progress, read_wrdata, run_folder

LOWEST_MV = 440
STEP_MV = 20


@dataclass
class Window:
    start: float
    end: float
    code: int
    count: int


@dataclass
class Decision:
    time: float
    code: int
    count: int
    previous_code: int
    previous_count: int

    @property
    def steps_down(self):
        """Whether the lower code read more raw ring edges.

        The logic compares counts scaled by each code's pulse energy, so near a tie its
        step can go the other way. Whether a step follows the load is judged by the model
        bench against the swept minimum, not here.
        """
        return self.count > self.previous_count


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


def counted_windows(columns, level):
    """Every closed window with its code and the ring's rising edges inside it."""
    time = columns["time"]
    bits = [columns["code0"], columns["code1"], columns["code2"]]
    found = []
    for start, end in windows(time, columns["window"], level):
        ring_level = 0.5 * float(np.interp(start, time, columns["vout"]))
        edges = crossings(time, columns["ring"], ring_level)
        count = int(np.count_nonzero((edges > start) & (edges <= end)))
        found.append(Window(start, end, code_at(time, bits, start, level), count))
    return found


def decisions(found):
    """A decision for each window whose code is one below the window before it."""
    made = []
    previous = None
    for window in found:
        if previous is not None and window.code == previous.code - 1:
            made.append(Decision(window.end, window.code, window.count, previous.code, previous.count))
        previous = window
    return made


def report(decision):
    """One line for a decision: both counts and what the raw counts say."""
    count_step = 100 * (decision.count / decision.previous_count - 1) if decision.previous_count else float("inf")
    if not decision.steps_down:
        action = "reads fewer edges, so a step back up and a lock follow"
    elif decision.code == 0:
        action = "reads more edges at the lowest code"
    else:
        action = "reads more edges, so a step down follows"
    return (f"decision at {1e6 * decision.time:.1f} us: code {decision.code} counts {decision.count}, "
            f"code {decision.previous_code} counted {decision.previous_count}; count step "
            f"{count_step:+.1f} %; the lower code {action}")


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "search.txt", ["time", "vout", "code0", "code1", "code2", "lock", "window", "ring"])
    level = 0.5 * max(float(np.max(columns["code0"])), float(np.max(columns["lock"])), float(np.max(columns["window"])))
    if level < 0.3:
        raise MeasureError("the logic outputs never rose")

    found = counted_windows(columns, level)
    for window in found:
        progress(f"window {1e6 * window.start:7.1f} to {1e6 * window.end:7.1f} us at code {window.code}: {window.count} ring edges")
    made = decisions(found)
    for decision in made:
        progress(report(decision))
    progress(f"the run ends at {1e6 * float(columns['time'][-1]):.1f} us with {len(found)} windows closed")

    figure("windows", len(found))
    figure("decisions", len(made))
    code, when = locked_code(columns, level)
    progress(f"locked at code {code} at {1e6 * when:.1f} us")
    figure("code_mv", LOWEST_MV + STEP_MV * code)
    figure("lock_us", 1e6 * when)


if __name__ == "__main__":
    main(measure)
