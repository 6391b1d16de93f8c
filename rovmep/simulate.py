"""Closed loop at typical: run the step bench and plot VOUT, the code and the HS pulses."""

import argparse
import subprocess
import sys
from pathlib import Path

from . import step
from .waves import MeasureError, progress, read_wrdata

CONFIG = "signoff/rovmep.toml"

def run_bench(out):
    """The step bench at typical through signoff, one ngspice thread; returns its waves."""
    command = ["signoff", "sim", CONFIG, "step", "--corner", "typical", "-j", "1", "--out", str(out / "signoff")]
    progress(" ".join(command) + "  (about five CPU-minutes)")
    done = subprocess.run(command)
    if done.returncode != 0:
        raise MeasureError("signoff sim of the step bench failed")
    return out / "signoff" / "spec" / "step" / "typical" / "step.txt"

def plot(columns, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = 1e6 * columns["time"]
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5), gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, 1000 * columns["vout"], linewidth=0.7, label="VOUT")
    axes[0].plot(time, 1000 * columns["code"], linewidth=0.9, linestyle="--", label="code")
    axes[0].set_ylabel("mV")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, columns["hsp"], linewidth=0.5)
    axes[1].set_ylabel("HSP (V)")
    axes[1].set_xlabel("time (us)")
    figure.suptitle("Closed loop at typical through two code steps, 50 uA load")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    progress(f"wrote {picture}")

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sim", help="folder for the run and the plot")
    parser.add_argument("--waves", help="plot an existing step.txt instead of running the bench")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        waves = Path(arguments.waves) if arguments.waves else run_bench(out)
        step.measure(waves.parent)
        plot(read_wrdata(waves, ["time", "vout", "hsp", "code"]), out / "step.png")
    except MeasureError as error:
        print(f"rovmep: error: {error}", file=sys.stderr)
        sys.exit(1)

if __name__ == "__main__":
    main()
