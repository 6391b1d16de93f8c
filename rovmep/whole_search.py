"""Whole transistor search at typical, outside CI.

signoff sim builds the search bench's netlist in a short run (search_stop of 0.1 us).
The same netlist, with search_stop at 1500 us, then runs by hand to its lock with no
time cap, as a single ngspice thread, and the bench's post script reads it.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from .waves import MeasureError, progress

CONFIG = "signoff/rovmep.toml"
SHORT = "search_stop=0.1u"
WHOLE = "search_stop=1500u"
REPORT_EVERY_S = 600


def build_netlist(out):
    """The search bench's run folder at typical from a 0.1 us run; returns its path."""
    command = ["signoff", "sim", CONFIG, "search", "--corner", "typical", "-j", "1",
               "--at", SHORT, "--out", str(out / "netlist")]
    progress(" ".join(command) + "  (builds the netlist; its post fails, for the run ends before any lock)")
    subprocess.run(command, stdout=subprocess.DEVNULL)
    folder = out / "netlist" / "spec" / "search" / "typical_search_stop_0.1u"
    if not (folder / "run.sp").is_file():
        raise MeasureError(f"signoff sim wrote no {folder / 'run.sp'}")
    return folder


def whole_deck(folder):
    """run.sp with the short run's override set to the whole search."""
    lines = (folder / "run.sp").read_text().splitlines()
    override = f".param {SHORT}"
    if override not in (line.strip() for line in lines):
        raise MeasureError(f"no '{override}' line in {folder / 'run.sp'}")
    whole = [f".param {WHOLE}" if line.strip() == override else line for line in lines]
    (folder / "whole.sp").write_text("\n".join(whole) + "\n")


def run_whole(folder, init):
    """ngspice on whole.sp with progress every ten minutes; returns the CPU seconds."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    progress(f"ngspice -b whole.sp in {folder}; a whole search takes hours")
    started = time.time()
    with open(folder / "whole.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "whole.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        while True:
            try:
                process.wait(timeout=REPORT_EVERY_S)
                break
            except subprocess.TimeoutExpired:
                progress(f"still running after {(time.time() - started) / 60:.0f} minutes")
    cpu = os.times().children_user + os.times().children_system
    progress(f"ngspice ended with {process.returncode} after {(time.time() - started) / 60:.1f} minutes, "
             f"{cpu:.0f} CPU-s")
    if process.returncode != 0:
        raise MeasureError(f"ngspice failed; see {folder / 'whole.log'}")
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/search", help="folder for the runs")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    try:
        folder = build_netlist(out)
        whole_deck(folder)
        cpu = run_whole(folder, out / "netlist" / "spice")
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        post = subprocess.run([sys.executable, "-m", "rovmep.search"], env=environment,
                              capture_output=True, text=True)
        summary = post.stderr + post.stdout + f"cpu_s = {cpu:.0f}\n"
        (out / "summary.txt").write_text(summary)
        print(summary, end="")
        if post.returncode != 0:
            raise MeasureError(f"the search post script failed; see {out / 'summary.txt'}")
    except MeasureError as error:
        print(f"rovmep: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
