"""Whole-circuit figures: start-up, VOUT error and the count read by the tester."""

import numpy as np

from .waves import MeasureError, crossings, figure, main, mean, progress, read_wrdata, run_folder

CODE_VOLTS = 0.520
BAND_VOLTS = 0.012
BITS = 18
SKIPPED_EDGES = 1


def startup(time, vout, target=CODE_VOLTS, band=BAND_VOLTS):
    """Seconds from the start of the run until VOUT first comes within the band below the target."""
    reached = np.nonzero(vout >= target - band)[0]
    if len(reached) == 0:
        raise MeasureError(f"VOUT never reached {1000 * (target - band):.0f} mV (highest {1000 * np.max(vout):.1f} mV)")
    return float(time[reached[0]])


def read_count(time, clock, shift, sdo, level, bits=BITS, skipped=SKIPPED_EDGES):
    """The count as a tester reads it: SDO at rising CLK_BUCK edges while SHIFT is high, MSB first.

    SHIFT passes through a two-stage synchroniser, so the MSB stays on SDO for the first
    rising edge after SHIFT rises; that edge is skipped.
    """
    raised = crossings(time, shift, level)
    if len(raised) == 0:
        raise MeasureError("the tester never raised SHIFT")
    edges = crossings(time, clock, level)
    edges = edges[edges > raised[0]][skipped:skipped + bits]
    if len(edges) < bits:
        raise MeasureError(f"only {len(edges)} clock edges after SHIFT rose, {bits} needed")
    if np.any(np.interp(edges, time, shift) < level):
        raise MeasureError("SHIFT fell before the whole count was read")
    value = 0
    for bit in np.interp(edges, time, sdo) > level:
        value = 2 * value + int(bit)
    return value


def counted_window(time, window, lock, level):
    """Start and end of the last window that closed before LOCK rose."""
    locked = crossings(time, lock, level)
    if len(locked) == 0:
        raise MeasureError("LOCK never rose, so no count was captured")
    opens, closes = crossings(time, window, level), crossings(time, window, level, rising=False)
    closes = closes[closes < locked[0]]
    if len(closes) == 0:
        raise MeasureError("no window closed before LOCK rose")
    opens = opens[opens < closes[-1]]
    if len(opens) == 0:
        raise MeasureError("the last window has no start")
    return float(opens[-1]), float(closes[-1])


def ring_edges(time, ring, vout, start, stop):
    """Rising ring edges between start and stop, at half the ring's own supply."""
    level = 0.5 * float(np.interp(start, time, vout))
    edges = crossings(time, ring, level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "system.txt", ["time", "vout", "clk", "shift", "sdo", "lock", "window", "ring"])
    time = columns["time"]
    level = 0.5 * float(np.max(columns["clk"]))
    progress(f"read {len(time)} samples to {1e6 * time[-1]:.1f} us")

    start_seconds = startup(time, columns["vout"])
    opened, closed = counted_window(time, columns["window"], columns["lock"], level)
    progress(f"counted window from {1e6 * opened:.2f} to {1e6 * closed:.2f} us")
    count = read_count(time, columns["clk"], columns["shift"], columns["sdo"], level)
    edges = ring_edges(time, columns["ring"], columns["vout"], opened, closed)
    progress(f"tester read {count}, ring edges in the window {edges}")

    figure("startup_us", 1e6 * start_seconds)
    figure("vout_error_mv", 1000 * (mean(time, columns["vout"], opened, closed) - CODE_VOLTS))
    figure("count", count)
    figure("count_error", count - edges)


if __name__ == "__main__":
    main(measure)
