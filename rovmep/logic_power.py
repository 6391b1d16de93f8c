"""Logic power from OpenSTA at the activity of Icarus runs."""

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, figure, main, progress, run_folder

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = (f"{KIT}/verilog/sg13g2_stdcell.v", f"{KIT}/verilog/sg13g2_udp.v")
SYNTHESIS = ROOT / "flow/logic_synth.tcl"
POWER = ROOT / "flow/logic_power.tcl"
BENCH = ROOT / "benches/logic_activity.sv"
TOP = "rovmep_ctrl"
BENCH_TOP = "logic_activity"
SCOPE = f"{BENCH_TOP}/dut"
WRAPPER = "rovmep_cosim.sv"
TOOLS = ("yosys", "iverilog", "vvp", "sta")
STATES = ("search", "idle")

# CLK_BUCK runs at 1 MHz in both states, two transitions a microsecond
BUCK_DENSITY = 2e6
BUCK_TOLERANCE = 0.01

# Lines of the OpenSTA log
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", re.M)
UNIT_LINE = re.compile(r"^\s+Power\s+Power\s+Power\s+Power\s+\((\w+)\)\s*$", re.M)
ANNOTATED_LINE = re.compile(r"^vcd\s+(\d+)\s*$", re.M)
UNANNOTATED_LINE = re.compile(r"^unannotated\s+(\d+)\s*$", re.M)
ORIGIN_LINE = re.compile(r"^activity origin (\w+) (\d+)\s*$", re.M)
PORT_LINE = re.compile(rf"^activity port (\w+) ({NUMBER}) ({NUMBER}) (\w+)\s*$", re.M)
# Power unit of report_power, to nW
UNITS = {"Watts": 1e9}

# Lines of the activity bench
LOCK_LINE = re.compile(r"^logic_activity: LOCK rose at .*?, (\d+) cycles after reset release, code (\d+), (\d+) ring edges$", re.M)
DUMPED_LINE = re.compile(r"^logic_activity: (search|idle) state dumped(.*)$", re.M)


@dataclass
class Power:
    """One Total row of report_power, in nW."""
    internal: float
    switching: float
    leakage: float
    total: float


def tools():
    """Every tool the bench runs must be on PATH."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise MeasureError(f"not on PATH: {', '.join(missing)}")


def kit_files():
    """The typical Liberty and the cell models of the kit in $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    files = [Path(pdk_root) / name for name in (LIBERTY, *CELL_MODELS)]
    for path in files:
        if not path.is_file():
            raise MeasureError(f"{path}: no such kit file")
    return files[0], files[1:]


def rtl_sources(root=ROOT):
    """The RTL of rovmep_ctrl: every rtl/*.sv but the d_cosim wrapper."""
    sources = sorted(path for path in (root / "rtl").glob("*.sv") if path.name != WRAPPER)
    if not any(path.name == f"{TOP}.sv" for path in sources):
        raise MeasureError(f"{root / 'rtl'}: no {TOP}.sv")
    return sources


def run(command, folder, log, what, env=None):
    """Run one step with its output in a log; a failed step is an error."""
    with open(folder / log, "w") as output:
        done = subprocess.run([str(part) for part in command], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=env)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        lines = text.strip().splitlines()
        shown = [line for line in lines if "error" in line.lower()][:5] or lines[-5:]
        raise MeasureError(f"{what} failed with exit {done.returncode} (see {folder / log}):\n" + "\n".join(shown))
    return text


def liberty_classes(text):
    """Flip-flops, latches and clock gates of a Liberty file, by cell name."""
    classes = {}
    starts = list(re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M))
    for index, start in enumerate(starts):
        stop = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        body = text[start.end():stop]
        if "clock_gating_integrated_cell" in body:
            classes[start.group(1)] = "clock gate"
        elif re.search(r"^\s*ff\s*\(", body, re.M):
            classes[start.group(1)] = "flip-flop"
        elif re.search(r"^\s*latch\s*\(", body, re.M):
            classes[start.group(1)] = "latch"
    if not any(kind == "flip-flop" for kind in classes.values()):
        raise MeasureError("the Liberty file holds no flip-flop")
    return classes


def cell_counts(stat, classes):
    """Cells, flip-flops, latches and clock gates of a Yosys stat -json report."""
    try:
        design = json.loads(stat)["design"]
        by_type = design["num_cells_by_type"]
        cells = int(design["num_cells"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"the synthesis statistics are unreadable ({error})") from None
    counts = {"cells": cells, "flip-flop": 0, "latch": 0, "clock gate": 0}
    for name, count in by_type.items():
        if not name.startswith("sg13g2_"):
            raise MeasureError(f"the netlist holds {count} unmapped {name} cells")
        kind = classes.get(name)
        if kind:
            counts[kind] += int(count)
    return counts


def synthesise(folder, liberty, sources):
    """Synthesise rovmep_ctrl into folder/rovmep_ctrl.v and report its cells."""
    progress(f"synthesising {TOP} from {len(sources)} files")
    run(["yosys", "-p", " ".join(["tcl", str(SYNTHESIS), str(liberty), str(folder.resolve()), *map(str, sources)])],
        folder, "synthesis.log", "Yosys synthesis")
    netlist = folder / f"{TOP}.v"
    stat = folder / "stat.json"
    if not netlist.is_file() or not stat.is_file():
        raise MeasureError(f"Yosys wrote no netlist or statistics into {folder}")
    counts = cell_counts(stat.read_text(), liberty_classes(liberty.read_text()))
    progress(f"{counts['cells']} cells, {counts['flip-flop']} flip-flops, "
             f"{counts['clock gate']} clock gates, {counts['latch']} latches")
    if counts["flip-flop"] == 0:
        raise MeasureError("the netlist holds no flip-flop")
    return netlist


def simulate(folder, netlist, models):
    """Compile the activity bench on the netlist and dump one VCD for each state."""
    progress("compiling the activity bench on the netlist")
    image = folder / "logic_activity.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", BENCH_TOP, BENCH, netlist, *models],
        folder, "compile.log", "Icarus compilation")
    dumps = {}
    for state in STATES:
        vcd = folder / f"{state}.vcd"
        vcd.unlink(missing_ok=True)
        progress(f"simulating the {state} state")
        text = run(["vvp", "-n", image, f"+state={state}", f"+vcd={vcd.name}"],
                   folder, f"{state}.log", f"the {state} simulation")
        lock = LOCK_LINE.search(text)
        dumped = DUMPED_LINE.search(text)
        if not lock or not dumped or dumped.group(1) != state:
            raise MeasureError(f"the {state} simulation did not report its lock and dump (see {folder / (state + '.log')})")
        if not vcd.is_file() or vcd.stat().st_size == 0:
            raise MeasureError(f"{vcd}: no VCD")
        cycles, code, edges = (int(group) for group in lock.groups())
        progress(f"{state}: LOCK rose {cycles} cycles after reset release at code {code} ({edges} ring edges)")
        if dumped.group(2):
            progress(f"{state}: dumped{dumped.group(2)}")
        dumps[state] = vcd
    return dumps


def read_log(path):
    """The text of a tool's log; a missing or empty log is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty report")
    return text


def parse_annotation(text):
    """Check that every pin took its activity from the VCD; return the annotated count."""
    annotated = ANNOTATED_LINE.search(text)
    unannotated = UNANNOTATED_LINE.search(text)
    if not annotated or not unannotated:
        raise MeasureError("no activity annotation in the OpenSTA log (the VCD scope may be wrong)")
    if int(unannotated.group(1)) != 0:
        raise MeasureError(f"{unannotated.group(1)} pins have no activity from the VCD")
    origins = {origin: int(count) for origin, count in ORIGIN_LINE.findall(text)}
    if not origins:
        raise MeasureError("no activity origins in the OpenSTA log")
    others = {origin: count for origin, count in origins.items() if origin not in ("vcd", "constant")}
    if others:
        raise MeasureError("pins whose activity does not come from the VCD: "
                           + ", ".join(f"{count} {origin}" for origin, count in others.items()))
    ports = {name: (float(density), float(duty), origin) for name, density, duty, origin in PORT_LINE.findall(text)}
    if "CLK_BUCK" not in ports:
        raise MeasureError("no CLK_BUCK activity in the OpenSTA log")
    density, _, origin = ports["CLK_BUCK"]
    if origin != "vcd" or abs(density / BUCK_DENSITY - 1) > BUCK_TOLERANCE:
        raise MeasureError(f"CLK_BUCK toggles {density:.4g} times a second ({origin}), "
                           f"the bench drives {BUCK_DENSITY:.4g}")
    return int(annotated.group(1))


def parse_power(text):
    """The Total row of report_power, converted to nW."""
    units = UNIT_LINE.findall(text)
    totals = TOTAL_LINE.findall(text)
    if "Total" not in text and not units:
        raise MeasureError("no report_power table in the OpenSTA log")
    if len(units) != 1 or units[0] not in UNITS:
        raise MeasureError(f"report_power gives no single known power unit (read {units})")
    if len(totals) != 1:
        raise MeasureError(f"expected one Total row of report_power, found {len(totals)}")
    scale = UNITS[units[0]]
    internal, switching, leakage, total = (float(value) * scale for value in totals[0])
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise MeasureError(f"report_power Total row is not four non-negative numbers: {totals[0]}")
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-9):
        raise MeasureError(f"report_power Total {total:.6g} nW is not the sum of its parts")
    return Power(internal, switching, leakage, total)


def analyse(folder, liberty, netlist, vcd):
    """report_power of the netlist at the activity of one VCD."""
    state = vcd.stem
    progress(f"OpenSTA power of the {state} state")
    env = dict(os.environ, ROVMEP_LIBERTY=str(liberty), ROVMEP_NETLIST=str(netlist.resolve()),
               ROVMEP_VCD=str(vcd.resolve()), ROVMEP_SCOPE=SCOPE)
    log = f"power_{state}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", POWER], folder, log, f"OpenSTA on the {state} state", env)
    text = read_log(folder / log)
    annotated = parse_annotation(text)
    power = parse_power(text)
    progress(f"{state}: {annotated} pins annotated from the VCD, {power.total:.1f} nW "
             f"({power.internal:.1f} internal, {power.switching:.1f} switching, {power.leakage:.1f} leakage)")
    return power


def measure(folder=None):
    folder = Path(folder or run_folder()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tools()
    liberty, models = kit_files()
    netlist = synthesise(folder, liberty, rtl_sources())
    dumps = simulate(folder, netlist, models)
    powers = {state: analyse(folder, liberty, netlist, vcd) for state, vcd in dumps.items()}
    figure("idle_power_nw", powers["idle"].total)
    figure("idle_internal_nw", powers["idle"].internal)
    figure("idle_switching_nw", powers["idle"].switching)
    figure("idle_leakage_nw", powers["idle"].leakage)
    figure("search_power_nw", powers["search"].total)


if __name__ == "__main__":
    main(measure)
