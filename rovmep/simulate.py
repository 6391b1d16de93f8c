"""Whole circuit at typical: run the search bench and plot VOUT, the code and the counts."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from .search import code_at, windows
from .waves import MeasureError, crossings, progress, read_wrdata

CONFIG = "signoff/rovmep.toml"


def run_bench(out):
    """The search bench at typical through signoff, one ngspice thread; returns the waves and whether it ran through."""
    command = ["signoff", "sim", CONFIG, "search", "--corner", "typical", "-j", "1", "--out", str(out / "signoff")]
    progress(" ".join(command))
    done = subprocess.run(command)
    return out / "signoff" / "spec" / "search" / "typical" / "search.txt", done.returncode == 0


def plot(waves, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_wrdata(waves, ["time", "vout", "code0", "code1", "code2", "lock", "window", "ring"])
    time = columns["time"]
    level = 0.5 * float(np.max(columns["code0"]))
    bits = [columns["code0"], columns["code1"], columns["code2"]]
    codes = np.array([code_at(time, bits, when, level) for when in time])
    counted = []
    for start, end in windows(time, columns["window"], level):
        edges = crossings(time, columns["ring"], 0.5 * float(np.interp(start, time, columns["vout"])))
        counted.append((end, int(np.count_nonzero((edges > start) & (edges <= end)))))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(1e6 * time, 1000 * columns["vout"], linewidth=0.6)
    axes[0].set_ylabel("VOUT (mV)")
    axes[1].step(1e6 * time, 440 + 20 * codes, where="post")
    axes[1].set_ylabel("code (mV)")
    if counted:
        axes[2].plot([1e6 * end for end, _ in counted], [count for _, count in counted], "o")
    axes[2].set_ylabel("ring cycles\nper window")
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Search on transistors at typical, 4-pulse windows")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    progress(f"wrote {picture}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sim", help="folder for the run and the plot")
    parser.add_argument("--waves", help="plot an existing search.txt instead of running the bench")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        waves, complete = (Path(arguments.waves), True) if arguments.waves else run_bench(out)
        plot(waves, out / "search.png")
        if not complete:
            raise MeasureError("the search bench did not run through; the plot shows the run up to where it stopped")
    except MeasureError as error:
        print(f"rovmep: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
