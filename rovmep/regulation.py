"""Mean VOUT against the code over whole pulse periods."""

from .waves import MeasureError, figure, main, mean, progress, pulse_starts, read_wrdata, run_folder

FIRST_PULSE = 1
LEAST_PERIODS = 3
START_TOLERANCE = 1e-3


def check_start(columns, tolerance=START_TOLERANCE):
    """VOUT must start at the code, as the deck sets it; a failed operating point starts it elsewhere."""
    offset = float(columns["vout"][0] - columns["vcode"][0])
    if abs(offset) > tolerance:
        raise MeasureError(f"VOUT starts {1000 * offset:+.1f} mV from the code, so the operating point failed")


def regulation_error(columns, first=FIRST_PULSE, least=LEAST_PERIODS):
    """Mean of VOUT minus the code voltage, from HS pulse number first to the last pulse, in volts."""
    starts = pulse_starts(columns, first + least + 1)
    start, stop = float(starts[first]), float(starts[-1])
    progress(f"{len(starts) - first - 1} pulse periods from {1e6 * start:.2f} to {1e6 * stop:.2f} us")
    return mean(columns["time"], columns["vout"] - columns["vcode"], start, stop)


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "regulation.txt", ["time", "vout", "hsp", "vcode"])
    check_start(columns)
    figure("vout_error_mv", 1000 * regulation_error(columns))


if __name__ == "__main__":
    main(measure)
