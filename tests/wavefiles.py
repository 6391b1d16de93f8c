"""Synthetic waveform files for the measurement tests."""

import numpy as np


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def square(time, period, high, start=0.0, duty=0.5, edge=1e-9):
    """A square wave with linear edges, low before start."""
    phase = np.mod(time - start, period)
    wave = np.clip(np.minimum(phase / edge, (duty * period + edge - phase) / edge), 0, 1) * high
    return np.where(time < start, 0.0, wave)


def pulses(time, starts, width, high, edge=1e-9):
    """High pulses of the given width at the given start times."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, high * np.clip(np.minimum((time - start) / edge, (start + width + edge - time) / edge), 0, 1))
    return wave
