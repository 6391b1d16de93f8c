"""Logic power from OpenSTA at the activity of Icarus runs."""

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import logic_leakage
from .waves import MeasureError, figure, main, progress, run_folder

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = (f"{KIT}/verilog/sg13g2_stdcell.v", f"{KIT}/verilog/sg13g2_udp.v")
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Kit Liberty of each logic supply
# Dynamic power is read at the corner's supply. The kit's Liberty temperatures (25, 125
# and -40 C) differ from the corners', so leakage comes from the transistors instead.
CORNER_LIBERTIES = {
    1.08: f"{KIT}/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    1.2: LIBERTY,
    1.32: f"{KIT}/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
VDD_TOLERANCE = 1e-3

# Switched core and its header
SWITCH = ROOT / "circuits/rovmep_power_switch.sp"
DOMAINS = {"core": "VDD_CORE"}
SWITCH_INSTANCE = "switch"
SWITCH_VIEW = ROOT / "rtl/rovmep_power_switch.sv"
CORE_MODULE = "rovmep_core"
SWITCH_MODULE = "rovmep_power_switch"

# Activity of the locked state
# One decision in PULSE_EVERY fires, as at 10 uW from 1.8 V. The repeat interval is the
# RTL's default REPEAT in pulses.
PULSE_EVERY = 10
BUCK_PERIOD = 1e-6
CTRL = ROOT / "rtl/rovmep_ctrl.sv"
REPEAT_LINE = re.compile(r"parameter\s+int\s+REPEAT\s*=\s*(\d+)")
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
    for name, body in logic_leakage.liberty_cells(text):
        if "clock_gating_integrated_cell" in body:
            classes[name] = "clock gate"
        elif re.search(r"^\s*ff\s*\(", body, re.M):
            classes[name] = "flip-flop"
        elif re.search(r"^\s*latch\s*\(", body, re.M):
            classes[name] = "latch"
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
    counts = {"cells": cells, "flip-flop": 0, "latch": 0, "clock gate": 0, "switch": 0}
    for name, count in by_type.items():
        if name == CORE_MODULE:
            continue
        if name == SWITCH_MODULE:
            counts["switch"] += int(count)
            continue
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
             f"{counts['clock gate']} clock gates, {counts['latch']} latches, {counts['switch']} core switch")
    if counts["flip-flop"] == 0:
        raise MeasureError("the netlist holds no flip-flop")
    if counts["switch"] != 1:
        raise MeasureError(f"the netlist holds {counts['switch']} core switches, not one")
    return netlist


def simulate(folder, netlist, models, pulse_every=PULSE_EVERY):
    """Compile the activity bench on the netlist and dump one VCD for each state.

    Returns the VCD of each state and the search's length in CLK_BUCK cycles.
    """
    if not (isinstance(pulse_every, int) and pulse_every >= 1):
        raise MeasureError(f"a pulse every {pulse_every} decisions is not a whole number of cycles")
    progress(f"compiling the activity bench on the netlist, a pulse every {pulse_every} decisions")
    image = folder / "logic_activity.vvp"
    run(["iverilog", "-g2012", "-o", image, "-s", BENCH_TOP, BENCH, netlist, SWITCH_VIEW, *models],
        folder, "compile.log", "Icarus compilation")
    dumps = {}
    search_cycles = None
    for state in STATES:
        vcd = folder / f"{state}.vcd"
        vcd.unlink(missing_ok=True)
        progress(f"simulating the {state} state")
        text = run(["vvp", "-n", image, f"+state={state}", f"+vcd={vcd.name}", f"+pulse_every={pulse_every}"],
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
        if state == "search":
            search_cycles = cycles
        dumps[state] = vcd
    return dumps, search_cycles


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
    others = {origin: count for origin, count in origins.items() if origin not in ("vcd", "constant", "switch")}
    if others:
        raise MeasureError("pins whose activity does not come from the VCD: "
                           + ", ".join(f"{count} {origin}" for origin, count in others.items()))
    if origins.get("switch") != 1:
        raise MeasureError(f"the core switch has {origins.get('switch', 0)} pins in the OpenSTA log, not one")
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
    progress(f"OpenSTA power of the {state} state on {liberty.name}")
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


def corner_liberty(vdd):
    """The kit Liberty at the corner's logic supply; a supply with none is an error."""
    for supply, name in CORNER_LIBERTIES.items():
        if abs(vdd - supply) <= VDD_TOLERANCE:
            path = Path(os.environ.get("PDK_ROOT", "")) / name
            if not path.is_file():
                raise MeasureError(f"{path}: no such kit file")
            return path
    raise MeasureError(f"the kit has no Liberty at {vdd} V; it has {', '.join(f'{key} V' for key in CORNER_LIBERTIES)}")


def repeat_pulses(path=CTRL):
    """The RTL's default repeat interval in pulses."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such RTL file")
    found = REPEAT_LINE.findall(Path(path).read_text())
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one REPEAT parameter, found {len(found)}")
    return int(found[0])


@dataclass
class CornerPower:
    """The logic's power at one corner, in nW, and the cycle that it is averaged over."""
    idle_dynamic: float
    idle_leakage: float
    search_dynamic: float
    search_leakage: float
    search_cycles: int
    repeat: int
    pulse_every: int

    @property
    def idle(self):
        return self.idle_dynamic + self.idle_leakage

    @property
    def search(self):
        return self.search_dynamic + self.search_leakage

    @property
    def average(self):
        """Mean over one search and the locked interval of REPEAT pulses that follows it."""
        search_time = self.search_cycles * BUCK_PERIOD
        locked_time = self.repeat * self.pulse_every * BUCK_PERIOD
        return (self.search * search_time + self.idle * locked_time) / (search_time + locked_time)


def spice_environment(folder):
    """An ngspice start-up file in folder that loads the kit's compiled models."""
    osdi = Path(os.environ.get("PDK_ROOT", "")) / OSDI
    missing = [name for name in OSDI_MODELS if not (osdi / name).is_file()]
    if missing:
        raise MeasureError(f"{osdi}: no {', '.join(missing)}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in OSDI_MODELS))
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def leakage(folder, header, vdd, netlist, vcd, times, name):
    """Mean power of the netlist at operating points in the VCD's states at the given times, in nW."""
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    kit_spice = pdk_root / logic_leakage.KIT_SPICE
    for path in (kit_spice, SWITCH, Path(header)):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    cells = logic_leakage.kit_cells(kit_spice.read_text() + "\n" + SWITCH.read_text())
    outputs = logic_leakage.liberty_outputs((pdk_root / LIBERTY).read_text())
    modules = logic_leakage.read_netlist(Path(netlist).read_text())
    flat = logic_leakage.flatten(modules, TOP, cells, outputs, DOMAINS)
    logic_leakage.check_sequential({cell for _, cell, _ in flat.instances},
                                   liberty_classes((pdk_root / LIBERTY).read_text()))
    top = modules[TOP]
    inputs = [bit for port in top.ports if top.directions[port] == "input" for bit in top.bits(port)]
    states, _ = logic_leakage.read_vcd(vcd, SCOPE.replace("/", "."), times)
    environment = spice_environment(folder)
    includes = [kit_spice, SWITCH]
    powers = []
    for number, state in enumerate(states):
        levels = logic_leakage.expected_levels(flat, state)
        switch_off = state.get(f"{SWITCH_INSTANCE}.OFF")
        if switch_off not in ("0", "1"):
            raise MeasureError(f"{vcd}: the core switch's OFF reads {switch_off}")
        off = set(DOMAINS.values()) if switch_off == "1" else set()
        cell_states = logic_leakage.cell_states(flat, levels)
        text = logic_leakage.characterisation_deck(cell_states.states, cells, outputs, header, includes, vdd)
        output = logic_leakage.run_ngspice(folder, f"{name}_cells{number}", text, environment)
        currents, internal = logic_leakage.read_characterisation(output, cell_states.states, cells, outputs, vdd)
        text = logic_leakage.operating_point_deck(flat, cells, header, includes, vdd, inputs, levels, cell_states,
                                                  internal, DOMAINS, off)
        output = logic_leakage.run_ngspice(folder, f"{name}_op{number}", text, environment)
        point = logic_leakage.read_operating_point(output, flat, inputs, levels, DOMAINS, vdd)
        powered = [index for (where, _, _), index in zip(flat.instances, cell_states.of_instance)
                   if logic_leakage.domain_of(where, DOMAINS) not in off]
        cell_sum = 1e9 * vdd * sum(currents[index] for index in powered)
        supplies = ", ".join(f"{supply} at {voltage:.3f} V" for supply, voltage in point.domains.items())
        progress(f"{name} at {1e6 * times[number]:.2f} us: {point.total_nw:.1f} nW, "
                 f"{point.checked} nodes at their levels{', ' + supplies if supplies else ''} "
                 f"(powered cells apart: {cell_sum:.1f} nW)")
        powers.append(point.total_nw)
    return sum(powers) / len(powers)


def clock_instants(vcd):
    """Two instants near the end of a VCD, one with CLK_BUCK high and one low."""
    _, end = logic_leakage.read_vcd(vcd, SCOPE.replace("/", "."), [0.0])
    times = [end - 1.25 * BUCK_PERIOD, end - 1.75 * BUCK_PERIOD]
    states, _ = logic_leakage.read_vcd(vcd, SCOPE.replace("/", "."), times)
    if {state.get("CLK_BUCK") for state in states} != {"0", "1"}:
        raise MeasureError(f"{vcd}: CLK_BUCK is not high at one instant and low at the other")
    for time, state in zip(times, states):
        if state.get("RST_N") != "1":
            raise MeasureError(f"{vcd}: reset is asserted at {time:.6g} s")
    return times


def corner_power(folder, header, vdd, pulse_every=PULSE_EVERY):
    """The logic's power at a corner: dynamic from OpenSTA, leakage from operating points."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tools()
    liberty, models = kit_files()
    netlist = synthesise(folder, liberty, rtl_sources())
    dumps, search_cycles = simulate(folder, netlist, models, pulse_every)
    dynamic_liberty = corner_liberty(vdd)
    powers = {state: analyse(folder, dynamic_liberty, netlist, vcd) for state, vcd in dumps.items()}
    idle_times = clock_instants(dumps["idle"])
    states, _ = logic_leakage.read_vcd(dumps["idle"], SCOPE.replace("/", "."), idle_times)
    if any(state.get("LOCK") != "1" for state in states):
        raise MeasureError("LOCK is low at an instant of the idle state")
    idle_leakage = leakage(folder, header, vdd, netlist, dumps["idle"], idle_times, "idle")
    search_leakage = leakage(folder, header, vdd, netlist, dumps["search"], clock_instants(dumps["search"]), "search")
    result = CornerPower(
        idle_dynamic=powers["idle"].internal + powers["idle"].switching,
        idle_leakage=idle_leakage,
        search_dynamic=powers["search"].internal + powers["search"].switching,
        search_leakage=search_leakage,
        search_cycles=search_cycles,
        repeat=repeat_pulses(),
        pulse_every=pulse_every)
    progress(f"logic at {vdd} V: idle {result.idle:.1f} nW ({result.idle_dynamic:.1f} dynamic, "
             f"{result.idle_leakage:.1f} leakage), search {result.search:.1f} nW for {search_cycles} cycles, "
             f"{result.average:.1f} nW on average over a repeat interval of {result.repeat} pulses")
    return result


def measure(folder=None):
    folder = Path(folder or run_folder()).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise MeasureError("SIGNOFF_HEADER is not set; the leakage needs the corner's models")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    result = corner_power(folder, header, vdd)
    figure("idle_power_nw", result.idle)
    figure("idle_dynamic_nw", result.idle_dynamic)
    figure("idle_leakage_nw", result.idle_leakage)
    figure("search_power_nw", result.search)
    figure("average_power_nw", result.average)


if __name__ == "__main__":
    main(measure)
