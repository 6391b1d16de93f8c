"""Waveform files and the measurements shared by the benches."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or result that no figure can be taken from."""


def progress(message):
    print(f"[rovmep] {message}", file=sys.stderr, flush=True)


def run_folder():
    """The bench's run folder: $SIGNOFF_DIR under signoff, else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name in lower case: array}; the first column is time. Raises MeasureError
    for a missing, empty or garbled file, or one that lacks a wanted column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = [name.lower() for name in lines[0]]
    if any(_number(word) is not None for word in header):
        raise MeasureError(f"{path}: the first line has no column names (set wr_vecnames)")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        values = [_number(word) for word in words]
        if len(values) != len(header) or any(value is None for value in values):
            raise MeasureError(f"{path}:{number}: expected {len(header)} numbers, read {' '.join(words)[:80]!r}")
        rows.append(values)
    table = np.array(rows, dtype=float)
    columns = {name: table[:, index] for index, name in enumerate(header)}
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
    return columns


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, rising or falling, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_starts(columns, least):
    """Rising edges of the HS pulse column at half its height; fewer than least is an error."""
    level = 0.5 * float(np.max(columns["hsp"]))
    starts = crossings(columns["time"], columns["hsp"], level)
    if len(starts) < least:
        raise MeasureError(f"{len(starts)} HS pulses, the window needs {least}")
    return starts


def value_at(time, signal, when):
    """The signal at the given times, by linear interpolation."""
    return np.interp(when, time, signal)


def integral(time, signal, start, stop):
    """Integral of the signal from start to stop (trapezoids, ends interpolated)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((value_at(time, signal, [start]), signal[inside], value_at(time, signal, [stop])))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def mean(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def figure(name, value):
    """Print one figure as signoff reads it; a figure that is not a finite number is an error."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def main(measure):
    """Run a measurement, exiting 1 with a clear message when it cannot be made."""
    try:
        measure()
    except MeasureError as error:
        print(f"rovmep: error: {error}", file=sys.stderr)
        sys.exit(1)
