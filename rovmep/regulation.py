"""Mean VOUT against the code over whole pulse periods."""

from .waves import figure, main, mean, progress, pulse_starts, read_wrdata, run_folder

FIRST_PULSE = 1
LEAST_PERIODS = 3


def regulation_error(columns, first=FIRST_PULSE, least=LEAST_PERIODS):
    """Mean of VOUT minus the code voltage, from HS pulse number first to the last pulse, in volts."""
    starts = pulse_starts(columns, first + least + 1)
    start, stop = float(starts[first]), float(starts[-1])
    progress(f"{len(starts) - first - 1} pulse periods from {1e6 * start:.2f} to {1e6 * stop:.2f} us")
    return mean(columns["time"], columns["vout"] - columns["vcode"], start, stop)


def measure(folder=None):
    folder = folder or run_folder()
    columns = read_wrdata(folder / "regulation.txt", ["time", "vout", "hsp", "vcode"])
    figure("vout_error_mv", 1000 * regulation_error(columns))


if __name__ == "__main__":
    main(measure)
