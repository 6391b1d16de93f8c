"""Pulse-energy scale table of the search."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .waves import MeasureError, progress

CONFIG = "signoff/rovmep.toml"
BENCH = "epulse"
CORNER = "typical"
OUT = Path("build/energy-table")
TABLE = Path("rtl/rovmep_energy_table.sv")

CODES = 8
LS_CODES = 8
SCALE = 1024
SKIP_MAX = 255

# Map each low-side code to the VIN it tracks
# LS_CODE 4 to 7 would track VIN above the 2.5 V rail limit and take the last row.
VINS = {0: 1.5, 1: 1.8, 2: 2.1, 3: 2.4}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def millivolts(code):
    return 440 + 20 * code


def run_benches(out, jobs):
    """The epulse bench at every VIN of the table, one run each, through signoff."""
    # Sweep VIN in one call
    sweep = ",".join(f"{vin:g}" for vin in VINS.values())
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"vin={sweep}", "-j", str(jobs), "--out", str(out)]
    progress(" ".join(command))

    # The bench's post script needs numpy, so this interpreter's folder goes first on PATH.
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    done = subprocess.run(command, env=environment)
    if done.returncode != 0:
        progress(f"signoff sim exited {done.returncode}; reading the run folders all the same")


def run_folder(out, vin):
    folder = Path(out) / "spec" / BENCH / f"{CORNER}_vin_{vin:g}"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder for VIN {vin:g} V")
    return folder


def read_energies(folder):
    """The eight energies per pulse that the bench's post script printed, in pJ."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no post script output")
    text = path.read_text(errors="replace")

    # Parse one figure a code
    energies = []
    for code in range(CODES):
        name = f"e{millivolts(code)}_pj"
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name} ")]
        if len(lines) != 1:
            raise MeasureError(f"{path}: {len(lines)} lines for {name}, expected one")
        match = re.fullmatch(rf"{name} = ({NUMBER})", lines[0])
        if not match:
            raise MeasureError(f"{path}: garbled energy line {lines[0][:80]!r}")
        energy = float(match.group(1))
        if not (math.isfinite(energy) and energy > 0):
            raise MeasureError(f"{path}: {name} = {energy}, an energy per pulse must be positive")
        energies.append(energy)
    return energies


def read_vin(folder):
    """The VIN that the run's deck was given."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: no deck in the run folder")
    values = set(re.findall(rf"^\.param vin\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE))
    if len(values) != 1:
        raise MeasureError(f"{path}: expected one value of vin, read {sorted(values) or 'none'}")
    return float(values.pop())


def read_ls_code(folder):
    """The low-side code in force, from the pin levels of each operating point in the log.

    Each of the deck's eight transients prints its initial solution. Each must
    show the same code on the buffered pins ls0 to ls2, judged against half the
    bench's logic supply.
    """
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator log in the run folder")
    blocks = path.read_text(errors="replace").split("Initial Transient Solution")[1:]
    if len(blocks) != CODES:
        raise MeasureError(f"{path}: {len(blocks)} operating points printed, the deck runs {CODES}")

    # Decode the pins of each operating point
    codes = set()
    for block in blocks:
        levels = dict(re.findall(rf"^(logic|ls[012])\s+({NUMBER})\s*$", block, re.MULTILINE))
        if len(levels) != 4:
            raise MeasureError(f"{path}: an operating point lacks {', '.join(sorted({'logic', 'ls0', 'ls1', 'ls2'} - set(levels)))}")
        half = 0.5 * float(levels["logic"])
        codes.add(sum(1 << bit for bit in range(3) if float(levels[f"ls{bit}"]) > half))
    if len(codes) != 1:
        raise MeasureError(f"{path}: the low-side code changes between operating points ({sorted(codes)})")
    return codes.pop()


def shares(energies):
    """Share of each code's ring edges to drop, in 1/1024, unrounded: 1 - E(7) / E(code)."""
    if len(energies) != CODES:
        raise MeasureError(f"{len(energies)} energies, the table needs {CODES}")
    if any(not (math.isfinite(energy) and energy > 0) for energy in energies):
        raise MeasureError("every code must deliver a positive energy")
    top = energies[-1]
    return [SCALE * (1 - top / energy) for energy in energies]


def skips(energies):
    """Edges to drop in every 1024 at each code, clipped to 8 bits.

    Rounds half up, so that the table does not depend on Python's rounding to even.
    """
    return [min(SKIP_MAX, max(0, math.floor(exact + 0.5))) for exact in shares(energies)]


def clipped(measured):
    """(LS code, code, share) of every entry that the 8 bits could not hold."""
    entries = []
    for ls_code, energies in measured.items():
        for code, (exact, skip) in enumerate(zip(shares(energies), skips(energies))):
            if skip != math.floor(exact + 0.5):
                entries.append((ls_code, code, exact))
    return entries


def collect(out):
    """Energies of every VIN's run, checked against the low-side code it stands for."""
    measured = {}
    for ls_code, vin in VINS.items():
        folder = run_folder(out, vin)

        # Check the VIN and LS code of the run
        deck_vin = read_vin(folder)
        if abs(deck_vin - vin) > 1e-9:
            raise MeasureError(f"{folder}: the deck ran at VIN {deck_vin:g} V, not {vin:g} V")
        used = read_ls_code(folder)
        if used != ls_code:
            raise MeasureError(f"{folder}: the run used LS_CODE {used}, VIN {vin:g} V stands for {ls_code}")

        # Read its energies
        energies = read_energies(folder)
        progress(f"VIN {vin:g} V, LS_CODE {ls_code}: " + " ".join(f"{energy:.3f}" for energy in energies) + " pJ")
        measured[ls_code] = energies
    return measured


def render(measured):
    """The SystemVerilog table with the energies it came from."""
    rows = {ls_code: skips(energies) for ls_code, energies in measured.items()}
    last = max(VINS)
    vins = ", ".join(f"{vin:g}" for vin in list(VINS.values())[:-1]) + f" and {VINS[last]:g} V"
    outside = clipped(measured)

    # Write the header with the measured energies
    lines = [
        "// Pulse-energy scale table",
        f"// Generated by `make energy-table` from epulse runs at {CORNER}, VIN {vins}.",
        "// Edit the generator, rovmep/energy_table.py, not this file.",
        "//",
        "// Energy per pulse into VOUT (pJ), tracking low-side code of each VIN",
        "//",
        "// LS_CODE  VIN  " + "".join(f"  {millivolts(code):>3} mV" for code in range(CODES)),
    ]
    for ls_code, energies in measured.items():
        lines.append(f"//  {ls_code}      {VINS[ls_code]:.1f} V " + "".join(f"{energy:8.3f}" for energy in energies))
    lines += [
        "//",
        "// skip = round(1024 * (1 - E(7) / E(code))), ring edges dropped in every 1024",
        "// The counts of two codes then compare as cycles per unit of pulse energy.",
        "//",
        "// LS_CODE  " + "".join(f"{code:>4}" for code in range(CODES)),
    ]
    for ls_code, row in rows.items():
        lines.append(f"//  {ls_code}       " + "".join(f"{skip:>4}" for skip in row))
    if outside:
        lines.append("//")
        lines.append("// Clipped entries and their measured share")
        for ls_code, code, exact in outside:
            lines.append(f"//   LS_CODE {ls_code}, code {code}: {exact:+.1f}")
    lines += [
        "//",
        f"// LS_CODE {last + 1} to {LS_CODES - 1} track VIN above the 2.5 V rail limit and take the LS_CODE {last} row.",
        "// Code 7 is the reference and drops no edge.",
        "",
        "`timescale 1ns / 1ps",
        "module rovmep_energy_table (",
        "    input  logic [2:0] code,",
        "    input  logic [2:0] ls_code,",
        "    output logic [7:0] skip",
        ");",
        "    always_comb begin",
        "        skip = 8'd0;",
        "        case (ls_code)",
    ]

    # Write one case a row
    for ls_code, row in rows.items():
        labels = [ls_code] + (list(range(last + 1, LS_CODES)) if ls_code == last else [])
        lines.append("            " + ", ".join(f"3'd{label}" for label in labels) + ":")
        lines.append("                case (code)")
        for code, skip in enumerate(row):
            lines.append(f"                    3'd{code}: skip = 8'd{skip};")
        lines.append("                endcase")
    lines += [
        "        endcase",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def generate(out, table):
    measured = collect(out)

    # Report entries outside 8 bits
    for ls_code, code, exact in clipped(measured):
        progress(f"LS_CODE {ls_code}, code {code}: share {exact:+.1f} clipped to the 0 to {SKIP_MAX} range")

    # Write the table
    Path(table).write_text(render(measured))
    progress(f"wrote {table}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT), help="run folder of the epulse runs")
    parser.add_argument("--table", default=str(TABLE), help="SystemVerilog file to write")
    parser.add_argument("-j", "--jobs", type=int, default=4, choices=range(1, 5), metavar="1-4", help="cores for the runs")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args()
    try:
        if not arguments.no_run:
            run_benches(Path(arguments.out), arguments.jobs)
        generate(Path(arguments.out), Path(arguments.table))
    except MeasureError as error:
        print(f"rovmep: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
