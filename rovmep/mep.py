"""Minimum energy point of the bench load from the load bench's points."""

import math

from .waves import MeasureError, figure, main, progress, run_folder

POINTS_FILE = "load_points.txt"
HEADER = ["code_v", "period_s", "power_w"]
CODES_MV = [440 + 20 * code for code in range(8)]


def read_points(path):
    """Rows of (code in mV, period in s, power in W), one for each of the eight codes."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the load deck writes it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != HEADER:
        raise MeasureError(f"{path}: the first line must be '{' '.join(HEADER)}'")
    points = {}
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: expected three numbers, read {' '.join(words)[:80]!r}")
        code_mv = round(1000 * values[0])
        if code_mv not in CODES_MV or abs(1000 * values[0] - code_mv) > 1e-3:
            raise MeasureError(f"{path}:{number}: {values[0]} V is not a code voltage")
        if code_mv in points:
            raise MeasureError(f"{path}:{number}: code {code_mv} mV appears twice")
        if values[1] <= 0 or values[2] <= 0:
            raise MeasureError(f"{path}:{number}: period and power must be positive")
        points[code_mv] = (values[1], values[2])
    missing = [code for code in CODES_MV if code not in points]
    if missing:
        raise MeasureError(f"{path}: no point at {', '.join(str(code) for code in missing)} mV")
    return [(code, *points[code]) for code in CODES_MV]


def minimum_energy(points):
    """The point of least energy per cycle (power times period) as (code_mv, period_s, power_w, energy_j)."""
    rated = [(code, period, power, period * power) for code, period, power in points]
    return min(rated, key=lambda point: point[3])


def measure(folder=None):
    folder = folder or run_folder()
    points = read_points(folder / POINTS_FILE)
    for code, period, power in points:
        progress(f"{code} mV: period {1e9 * period:.1f} ns, {1e6 * power:.3f} uW, {1e12 * period * power:.4f} pJ per cycle")
    code, period, power, energy = minimum_energy(points)
    progress(f"least energy per cycle {1e12 * energy:.4f} pJ at {code} mV")
    figure("mep_mv", code)
    figure("power_uw", 1e6 * power)
    figure("period_ns", 1e9 * period)


if __name__ == "__main__":
    main(measure)
