"""The code at which the search locks, and each decision of the search against the load."""

from dataclasses import dataclass

import numpy as np

from .waves import MeasureError, crossings, figure, integral, main, progress, read_wrdata, run_folder

LOWEST_MV = 440
STEP_MV = 20
CODES = 8
SETTLE_EDGES = 2
LEAST_PERIODS = 5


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
    energy: float
    previous_code: int
    previous_count: int
    previous_energy: float

    @property
    def steps_down(self):
        """Whether the lower code read more raw ring edges.

        The logic compares counts scaled by each code's pulse energy, so near a tie its
        step can go the other way.
        """
        return self.count > self.previous_count

    @property
    def follows_load(self):
        """True when the step matches the load: down exactly when the lower code takes less energy per cycle."""
        return self.steps_down == (self.energy < self.previous_energy)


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


def load_energies(columns):
    """Energy per ring cycle of the swept bench load at each code, {code: joules}.

    Each code's step of the supply is found from the supply column. The first ring periods
    after a step are left out, and the supply energy is taken over the whole periods that follow.
    """
    time, supply = columns["time"], columns["supply"]
    energies = {}
    for code in range(CODES):
        volts = (LOWEST_MV + STEP_MV * code) / 1000
        held = np.nonzero(np.abs(supply - volts) < 1e-4)[0]
        if len(held) < 2:
            raise MeasureError(f"the load sweep never holds {1000 * volts:.0f} mV")
        start, stop = time[held[0]], time[held[-1]]
        edges = crossings(time, columns["ring"], volts / 2)
        edges = edges[(edges > start) & (edges < stop)][SETTLE_EDGES:]
        periods = len(edges) - 1
        if periods < LEAST_PERIODS:
            raise MeasureError(f"{max(periods, 0)} whole ring periods at {1000 * volts:.0f} mV in the load sweep, "
                               f"{LEAST_PERIODS} are needed")
        energy = integral(time, supply * columns["current"], edges[0], edges[-1]) / periods
        if energy <= 0:
            raise MeasureError(f"load energy per cycle at {1000 * volts:.0f} mV is {energy:.3g} J; it must be positive")
        energies[code] = energy
    return energies


def decisions(found, energies):
    """A decision for each window whose code is one below the window before it."""
    made = []
    previous = None
    for window in found:
        if previous is not None and window.code == previous.code - 1:
            made.append(Decision(window.end, window.code, window.count, energies[window.code],
                                 previous.code, previous.count, energies[previous.code]))
        previous = window
    return made


def report(decision):
    """One line for a decision: both counts, both energies and whether the step follows the load."""
    count_step = 100 * (decision.count / decision.previous_count - 1) if decision.previous_count else float("inf")
    load_step = 100 * (decision.previous_energy / decision.energy - 1)
    if not decision.steps_down:
        action = "steps back up and locks"
    elif decision.code == 0:
        action = "locks at code 0"
    else:
        action = "steps down"
    verdict = "follows the load" if decision.follows_load else "goes against the load"
    return (f"decision at {1e6 * decision.time:.1f} us: code {decision.code} counts {decision.count} "
            f"({1e12 * decision.energy:.4f} pJ per cycle), code {decision.previous_code} counted "
            f"{decision.previous_count} ({1e12 * decision.previous_energy:.4f} pJ per cycle); count step "
            f"{count_step:+.1f} %, load step {load_step:+.1f} %; the search {action}, which {verdict}")


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "search.txt", ["time", "vout", "code0", "code1", "code2", "lock", "window", "ring"])
    sweep = read_wrdata(folder / "search_load.txt", ["time", "supply", "ring", "current"])
    level = 0.5 * max(float(np.max(columns["code0"])), float(np.max(columns["lock"])), float(np.max(columns["window"])))
    if level < 0.3:
        raise MeasureError("the logic outputs never rose")

    energies = load_energies(sweep)
    for code, energy in energies.items():
        progress(f"load at {LOWEST_MV + STEP_MV * code} mV: {1e12 * energy:.4f} pJ per cycle")
    least = min(energies, key=energies.get)
    progress(f"the load takes the least energy per cycle at {LOWEST_MV + STEP_MV * least} mV")

    found = counted_windows(columns, level)
    for window in found:
        progress(f"window {1e6 * window.start:7.1f} to {1e6 * window.end:7.1f} us at code {window.code}: {window.count} ring edges")
    made = decisions(found, energies)
    for decision in made:
        progress(report(decision))

    code, when = locked_code(columns, level)
    progress(f"locked at code {code} at {1e6 * when:.1f} us")
    figure("code_mv", LOWEST_MV + STEP_MV * code)
    figure("lock_us", 1e6 * when)
    figure("decisions", len(made))
    figure("decisions_against_load", sum(not decision.follows_load for decision in made))


if __name__ == "__main__":
    main(measure)
