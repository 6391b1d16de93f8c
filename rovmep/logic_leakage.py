"""Logic leakage from an operating point of the gate netlist on the kit's transistors."""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .waves import MeasureError, progress

# Kit cells
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
POWER_PINS = ("VDD", "VSS")

# A net must sit within this share of VDD of its logic level
LEVEL_TOLERANCE = 0.1

# Verilog netlist of Yosys write_verilog
MODULE = re.compile(r"^\s*module\s+(\S+)\s*\((.*?)\)\s*;(.*?)^\s*endmodule", re.M | re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(\\\S+|[A-Za-z_][\w$]*)\s*;", re.M)
INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(")
ASSIGN = re.compile(r"^\s*assign\s+(.*?)\s*=\s*(.*?)\s*;", re.M | re.S)
CONSTANT = re.compile(r"(\d+)'([bhd])([0-9a-fA-FxXzZ_]+)")
IDENTIFIER = re.compile(r"(\\\S+|[A-Za-z_][\w$.]*)\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?")

# Lines that ngspice prints
PRINTED_LINE = re.compile(r"^([iv]\([\w.#]+\)) = (\S+)\s*$", re.M | re.I)
NAMED_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


@dataclass
class Module:
    """One module of a flat gate netlist: ports, bus ranges, instances and aliases."""
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)

    def bits(self, name):
        """The bit names of a declared signal, most significant first."""
        if name not in self.ranges:
            raise MeasureError(f"module {self.name}: {name} is not declared")
        msb, lsb = self.ranges[name]
        if msb is None:
            return [name]
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]

    def port_bits(self):
        """Every bit of every port, in port order."""
        return [bit for port in self.ports for bit in self.bits(port)]


def _name(word):
    """An identifier without the escape of Verilog."""
    return word[1:] if word.startswith("\\") else word


def parse_expression(text, module):
    """The bits of a netlist expression, most significant first; constants as '0' and '1'."""
    text = text.strip()
    if text.startswith("{"):
        if not text.endswith("}"):
            raise MeasureError(f"module {module.name}: unbalanced concatenation {text[:60]!r}")
        bits = []
        for part in _split_top(text[1:-1]):
            bits += parse_expression(part, module)
        return bits
    constant = CONSTANT.fullmatch(text)
    if constant:
        width, base, digits = int(constant.group(1)), constant.group(2), constant.group(3).replace("_", "")
        if re.search(r"[xXzZ]", digits):
            raise MeasureError(f"module {module.name}: undefined constant {text}")
        value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
        return [str((value >> index) & 1) for index in range(width - 1, -1, -1)]
    match = IDENTIFIER.fullmatch(text)
    if not match:
        raise MeasureError(f"module {module.name}: unreadable connection {text[:60]!r}")
    name = _name(match.group(1))
    if match.group(2) is None:
        return module.bits(name)
    high = int(match.group(2))
    low = int(match.group(3)) if match.group(3) is not None else high
    if name not in module.ranges or module.ranges[name][0] is None:
        raise MeasureError(f"module {module.name}: bit select of undeclared or scalar {name}")
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def _split_top(text):
    """Comma-separated parts of a concatenation, nested braces kept whole."""
    parts, depth, start = [], 0, 0
    for index, char in enumerate(text):
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "," and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    parts.append(text[start:])
    return [part for part in parts if part.strip()]


def _connections(body, module):
    """Port name to bits of an instance's connection list."""
    connections = {}
    starts = list(CONNECTION.finditer(body))
    for index, start in enumerate(starts):
        stop = starts[index + 1].start() if index + 1 < len(starts) else len(body)
        inner = body[start.end():stop].rstrip().rstrip(",").rstrip()
        if not inner.endswith(")"):
            raise MeasureError(f"module {module.name}: unreadable connection of port {start.group(1)}")
        inner = inner[:-1].strip()
        connections[start.group(1)] = parse_expression(inner, module) if inner else []
    return connections


def read_netlist(text):
    """Modules of a Yosys netlist written with write_verilog -noattr."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = {}
    for match in MODULE.finditer(text):
        name, header, body = _name(match.group(1)), match.group(2), match.group(3)
        ports = [_name(word.strip()) for word in header.split(",") if word.strip()]
        module = Module(name, ports)
        for kind, msb, lsb, word in DECLARATION.findall(body):
            signal = _name(word)
            module.ranges[signal] = (int(msb), int(lsb)) if msb else (None, None)
            if kind != "wire":
                module.directions[signal] = kind
        missing = [port for port in ports if port not in module.directions]
        if missing:
            raise MeasureError(f"module {name}: ports without a direction: {', '.join(missing)}")
        for lhs, rhs in ASSIGN.findall(body):
            left, right = parse_expression(lhs, module), parse_expression(rhs, module)
            if len(left) != len(right):
                raise MeasureError(f"module {name}: assign of {len(right)} bits to {len(left)}")
            module.aliases += list(zip(left, right))
        body = ASSIGN.sub("", body)
        body = DECLARATION.sub("", body)
        for cell, instance, connections in INSTANCE.findall(body):
            module.instances.append((cell, _name(instance), _connections(connections, module)))
        modules[name] = module
    if not modules:
        raise MeasureError("the netlist holds no module")
    return modules


@dataclass
class Cell:
    """A subcircuit of the cell SPICE: its ports in order and its internal nodes."""
    ports: list
    internal: list


def kit_cells(spice_text):
    """Ports and internal nodes of each subcircuit of a cell SPICE file."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", spice_text, re.M | re.S | re.I):
        ports = match.group(2).split()
        nodes = set()
        for words in (line.split() for line in match.group(3).splitlines()):
            if not words or words[0].startswith("*"):
                continue
            kind = words[0][0].upper()
            if kind in "XM":
                nodes.update(words[1:5])
            elif kind in "RCD":
                nodes.update(words[1:3])
        internal = sorted(node for node in nodes - set(ports) if node != "0" and "=" not in node)
        cells[match.group(1)] = Cell(ports, internal)
    if not cells:
        raise MeasureError("the cell SPICE holds no subcircuit")
    return cells


def liberty_cells(text):
    """Name and text of each cell group of a Liberty file, in order."""
    starts = list(re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M))
    for index, start in enumerate(starts):
        stop = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        yield start.group(1), text[start.end():stop]


def liberty_outputs(text):
    """Output pin names of each cell of a Liberty file."""
    outputs = {}
    for name, body in liberty_cells(text):
        pins = re.findall(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*(?:[^{}]*?)direction\s*:\s*\"?(\w+)\"?", body, re.S)
        outputs[name] = {pin for pin, direction in pins if direction == "output"}
    if not any(outputs.values()):
        raise MeasureError("the Liberty file names no output pin")
    return outputs



class Nets:
    """Union of aliased bits, each group named n1, n2 ... or tied to a rail."""

    def __init__(self):
        self.parent = {}
        self.names = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if _is_rail(left) and _is_rail(right):
            raise MeasureError(f"the netlist ties {left} to {right}")
        # Keep a rail as the root, so that the group takes its name
        if _is_rail(right):
            left, right = right, left
        self.parent[right] = left

    def node(self, bit):
        root = self.find(bit)
        if root == "=VSS":
            return "0"
        if _is_rail(root):
            return root[1:]
        if root not in self.names:
            self.names[root] = f"n{len(self.names) + 1}"
        return self.names[root]


def _is_rail(bit):
    return bit.startswith("=")


@dataclass
class Flat:
    """A netlist flattened to kit cells: instances, the nodes of the top's port bits, and drivers."""
    instances: list
    ports: dict
    drivers: dict
    rails: set = field(default_factory=lambda: {"0", "VDD"})


def flatten(modules, top, cells, outputs, domains=None):
    """Flatten the top module to cells of the given SPICE port lists.

    domains maps an instance path of a submodule (such as "core") to the supply node that
    its cells take for VDD. A cell pin named like a domain's supply goes to that node.
    """
    domains = domains or {}
    if top not in modules:
        raise MeasureError(f"the netlist has no module {top}")
    nets = Nets()
    placed = []

    def walk(module, path, bind, supply):
        def bit_of(bit):
            if bit in ("0", "1"):
                return "=VSS" if bit == "0" else f"={supply}"
            return bind.get(bit, f"{path}/{bit}" if path else bit)

        for left, right in module.aliases:
            nets.join(bit_of(left), bit_of(right))
        for cell, instance, connections in module.instances:
            where = f"{path}/{instance}" if path else instance
            if cell in cells:
                pins = {}
                for pin in cells[cell].ports:
                    if pin == "VDD":
                        pins[pin] = f"={supply}"
                    elif pin == "VSS":
                        pins[pin] = "=VSS"
                    elif pin in domains.values():
                        pins[pin] = f"={pin}"
                    else:
                        bits = connections.get(pin)
                        if bits is None or len(bits) != 1:
                            raise MeasureError(f"{where}: pin {pin} of {cell} is not connected to one bit")
                        pins[pin] = bit_of(bits[0])
                placed.append((where, cell, pins))
            elif cell in modules:
                child = modules[cell]
                bind = {}
                for port in child.ports:
                    bits = connections.get(port)
                    if bits is None or len(bits) != len(child.bits(port)):
                        raise MeasureError(f"{where}: port {port} of {cell} is not fully connected")
                    for inner, outer in zip(child.bits(port), bits):
                        bind[inner] = bit_of(outer)
                walk(child, where, bind, domains.get(where, supply))
            else:
                raise MeasureError(f"{where}: {cell} is neither a cell with SPICE nor a module of the netlist")

    walk(modules[top], "", {}, "VDD")
    unknown = [path for path in domains if not any(where.startswith(path + "/") for where, _, _ in placed)]
    if unknown:
        raise MeasureError(f"no cell lies in the supply domain of {', '.join(unknown)}")
    instances = []
    drivers = {}
    for where, cell, pins in placed:
        nodes = {pin: nets.node(bit) for pin, bit in pins.items()}
        instances.append((where, cell, nodes))
        for pin in outputs.get(cell, ()):
            drivers.setdefault(nodes[pin], []).append((where, pin))
    ports = {bit: nets.node(bit) for bit in modules[top].port_bits()}
    return Flat(instances, ports, drivers, {"0", "VDD", *domains.values()})


def domain_of(path, domains):
    """The supply node of an instance path."""
    for prefix, supply in domains.items():
        if path.startswith(prefix + "/"):
            return supply
    return "VDD"


# Value change dump
TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, scope, times):
    """Values of the VCD's scalar variables under scope at each of the given times in seconds.

    Returns [{variable path below scope: '0', '1', 'x' or 'z'}] in the order of times, and
    the time of the last change.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such VCD")
    text = path.read_text(errors="replace")
    header, separator, changes = text.partition("$enddefinitions")
    if not separator:
        raise MeasureError(f"{path}: no $enddefinitions")
    timescale = TIMESCALE.search(header)
    if not timescale:
        raise MeasureError(f"{path}: no $timescale")
    tick = int(timescale.group(1)) * UNITS[timescale.group(2)]
    names = {}
    defined = set()
    stack = []
    for words in (line.split() for line in header.splitlines()):
        if not words:
            continue
        if words[0] == "$scope" and len(words) >= 3:
            stack.append(words[2])
        elif words[0] == "$upscope":
            if not stack:
                raise MeasureError(f"{path}: $upscope without a scope")
            stack.pop()
        elif words[0] == "$var" and len(words) >= 5:
            defined.add(words[3])
            where = ".".join(stack)
            if where != scope and not where.startswith(scope + "."):
                continue
            local = where[len(scope) + 1:]
            name = f"{local}.{words[4]}" if local else words[4]
            width = int(words[2])
            if width == 1:
                names.setdefault(words[3], []).append([name])
                continue
            bus = re.fullmatch(r"\[(\d+):(\d+)\]", words[5]) if len(words) > 5 else None
            if not bus or abs(int(bus.group(1)) - int(bus.group(2))) + 1 != width:
                raise MeasureError(f"{path}: vector {name} has no range of its width")
            high, low = int(bus.group(1)), int(bus.group(2))
            step = -1 if high >= low else 1
            names.setdefault(words[3], []).append([f"{name}[{index}]" for index in range(high, low + step, step)])
    if not names:
        raise MeasureError(f"{path}: no scalar variable under scope {scope}")
    wanted = sorted((round(time / tick), index) for index, time in enumerate(times))
    current = {}
    states = [None] * len(times)
    now = 0
    tokens = changes.split()[1:]
    position = 0
    while position < len(tokens):
        token = tokens[position]
        position += 1
        head = token[0]
        if token == "$comment":
            while position < len(tokens) and tokens[position] != "$end":
                position += 1
            position += 1
        elif head == "#":
            stamp = int(token[1:])
            while wanted and wanted[0][0] < stamp:
                states[wanted.pop(0)[1]] = dict(current)
            now = stamp
        elif head in "bB":
            if position >= len(tokens) or tokens[position] not in defined:
                raise MeasureError(f"{path}: unreadable vector value {token!r} without a variable")
            value = token[1:].lower()
            for bits in names.get(tokens[position], ()):
                fill = value[0] if value[0] in "xz" else "0"
                value = value.rjust(len(bits), fill)[-len(bits):]
                for bit, level in zip(bits, value):
                    current[bit] = level
            position += 1
        elif head in "rR":
            position += 1
        elif head in "01xzXZ" and len(token) > 1:
            if token[1:] not in defined:
                raise MeasureError(f"{path}: unreadable value change {token!r} of no variable")
            for bits in names.get(token[1:], ()):
                if len(bits) != 1:
                    raise MeasureError(f"{path}: scalar value for the vector {bits[0]}")
                current[bits[0]] = head.lower()
        elif head == "$" or token == "$end":
            continue
        else:
            raise MeasureError(f"{path}: unreadable value change {token!r}")
    while wanted:
        stamp, index = wanted.pop(0)
        if stamp > now:
            raise MeasureError(f"{path}: ends at {now * tick:.6g} s, before {stamp * tick:.6g} s")
        states[index] = dict(current)
    return states, now * tick


# Sequential cells of the kit
# Each stored level is written by operating the cell, because a nodeset on an output does
# not reach the latch behind its buffer. A step holds its pins for STEP_NS.
STEP_NS = 5
SETTLE_NS = 30
SEQUENTIAL = {
    "sg13g2_dfrbpq_": "flop",
    "sg13g2_dfrbp_": "flop",
    "sg13g2_lgcp_": "clock gate",
}


def stored_level(cell, pins):
    """The level that a sequential cell holds in the given pin state, or None for a combinational cell."""
    kind = next((kind for prefix, kind in SEQUENTIAL.items() if cell.startswith(prefix)), None)
    if kind == "flop":
        return pins["Q"]
    if kind == "clock gate":
        return pins["GCLK"] if pins["CLK"] == "1" else pins["GATE"]
    return None


def write_steps(cell, pins, inputs):
    """Input levels step by step that leave the cell in the given pin state."""
    final = {pin: pins[pin] for pin in inputs}
    stored = stored_level(cell, pins)
    if stored is None:
        return [final]
    if cell.startswith("sg13g2_lgcp_"):
        first = dict(final, CLK="0", GATE=stored)
        return [first, dict(first, CLK="1"), dict(final, GATE=stored), final]
    if final.get("RESET_B") == "0":
        return [final]
    first = dict(final, CLK="0", D=stored)
    return [first, dict(first, CLK="1"), dict(final, D=stored), final]


def check_sequential(used, sequential):
    """Every used cell that the Liberty marks as sequential must have a write sequence."""
    missing = sorted(cell for cell in used if cell in sequential and
                     not any(cell.startswith(prefix) for prefix in SEQUENTIAL))
    if missing:
        raise MeasureError(f"no write sequence for the sequential cells {', '.join(missing)}")


@dataclass
class CellStates:
    """Each instance's pin state as an index into the distinct states, and what each state draws."""
    states: list
    of_instance: list
    current: list = field(default_factory=list)
    internal: list = field(default_factory=list)


def cell_states(flat, levels):
    """The distinct pin states of the cells; each is (cell, ((pin, level), ...))."""
    index = {}
    of_instance = []
    for where, cell, nodes in flat.instances:
        pins = tuple((pin, levels[node]) for pin, node in nodes.items() if pin not in POWER_PINS and node in levels)
        key = (cell, pins)
        of_instance.append(index.setdefault(key, len(index)))
    return CellStates(list(index), of_instance)


def characterisation_deck(states, cells, outputs, header, includes, vdd):
    """A transient of one cell per state, each on its own supply, written into its state by its inputs."""
    lines = [f"* cell states at {vdd} V", f".include {header}"]
    lines += [f".include {path}" for path in includes]
    lines.append(".option klu")
    steps_of = []
    for number, (cell, pins) in enumerate(states):
        pins = dict(pins)
        inputs = [pin for pin in cells[cell].ports if pin not in POWER_PINS and pin not in outputs.get(cell, ())]
        missing = [pin for pin in inputs if pin not in pins]
        if missing:
            raise MeasureError(f"{cell}: no level for the inputs {', '.join(missing)}")
        steps = write_steps(cell, pins, inputs)
        steps_of.append(len(steps))
        words = []
        for pin in cells[cell].ports:
            if pin == "VDD":
                words.append(f"s{number}")
            elif pin == "VSS":
                words.append("0")
            elif pin in outputs.get(cell, ()):
                words.append(f"o{number}_{pin}")
            else:
                words.append(f"i{number}_{pin}")
                points = []
                for step, levels in enumerate(steps):
                    level = vdd if levels[pin] == "1" else 0
                    start = step * STEP_NS
                    points.append(f"{start}n {level}" if step == 0 else f"{start + 0.1:.1f}n {level}")
                    points.append(f"{start + STEP_NS}n {level}")
                lines.append(f"Vi{number}_{pin} i{number}_{pin} 0 pwl({' '.join(points)})")
        lines.append(f"Vs{number} s{number} 0 {vdd}")
        lines.append(f"Xk{number} {' '.join(words)} {cell}")
    stop = max(steps_of) * STEP_NS + SETTLE_NS
    prints = ["let last = length(time) - 1"]
    for number, (cell, pins) in enumerate(states):
        prints.append(f"let current{number} = -i(Vs{number})[last]")
        prints += [f"let output{number}_{pin} = v(o{number}_{pin})[last]" for pin in sorted(outputs.get(cell, ()))]
        prints += [f"let internal{number}_{index} = v(xk{number}.{node})[last]"
                   for index, node in enumerate(cells[cell].internal)]
    prints += [f"print {line.split()[1]}" for line in prints[1:]]
    lines += [".control", "set num_threads=1", f"tran 0.1n {stop}n", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_characterisation(output, states, cells, outputs, vdd, tolerance=LEVEL_TOLERANCE):
    """Supply current and internal node voltages of each state; an output off its level is an error."""
    values = {name.lower(): float(value) for name, value in NAMED_LINE.findall(output)}

    def value(name):
        if name.lower() not in values:
            raise MeasureError(f"the cell states printed no {name}")
        return values[name.lower()]

    current, internal = [], []
    for number, (cell, pins) in enumerate(states):
        pins = dict(pins)
        for pin in sorted(outputs.get(cell, ())):
            if pin not in pins:
                continue
            level = value(f"output{number}_{pin}")
            if abs(level - (vdd if pins[pin] == "1" else 0)) > tolerance * vdd:
                raise MeasureError(f"{cell} in state {pins}: {pin} sits at {level:.3f} V")
        current.append(value(f"current{number}"))
        internal.append({node: value(f"internal{number}_{index}") for index, node in enumerate(cells[cell].internal)})
    return current, internal


@dataclass
class OperatingPoint:
    """Power drawn at one operating point, in nW, and what was checked."""
    supply_nw: float
    inputs_nw: float
    checked: int
    domains: dict

    @property
    def total_nw(self):
        return self.supply_nw + self.inputs_nw


def expected_levels(flat, state):
    """The logic level of each driven node from the VCD's cell pins, and of each top port bit."""
    levels = {}
    for node, pins in flat.drivers.items():
        values = {state.get(f"{where.replace('/', '.')}.{pin}") for where, pin in pins}
        if len(values) != 1 or None in values:
            where, pin = pins[0]
            raise MeasureError(f"the VCD gives no single value for {where}.{pin}")
        levels[node] = values.pop()
    for bit, node in flat.ports.items():
        if node in flat.rails:
            continue
        value = state.get(bit)
        if value is None:
            raise MeasureError(f"the VCD has no top port bit {bit}")
        if node in levels and levels[node] != value:
            raise MeasureError(f"port bit {bit} reads {value} in the VCD and its driver {levels[node]}")
        levels.setdefault(node, value)
    for where, cell, nodes in flat.instances:
        for pin, node in nodes.items():
            if pin not in POWER_PINS and node not in levels and node not in flat.rails:
                value = state.get(f"{where.replace('/', '.')}.{pin}")
                if value is None:
                    raise MeasureError(f"the VCD has no value of {where}.{pin}")
                levels[node] = value
    for rail in flat.rails:
        levels[rail] = "0" if rail == "0" else "1"
    unknown = sorted(node for node, value in levels.items() if value not in ("0", "1"))
    if unknown:
        raise MeasureError(f"{len(unknown)} nodes are unknown or floating in the VCD, such as {unknown[0]}")
    return levels


def operating_point_deck(flat, cells, header, includes, vdd, inputs, levels, states, internal, domains, off=()):
    """An ngspice deck of the operating point, every node set near its level.

    Nodes of a cell in a domain listed in off are set near 0 V.
    """
    lines = [f"* logic operating point at {vdd} V", f".include {header}"]
    lines += [f".include {path}" for path in includes]
    # A 100 Tohm shunt on every node takes away the singular start, and adds under 0.1 nW
    lines.append(".option rshunt=1e14 klu")
    lines.append(f"Vsupply VDD 0 {vdd}")
    for number, bit in enumerate(inputs):
        node = flat.ports[bit]
        lines.append(f"Vinput{number} {node} 0 {vdd if levels[node] == '1' else 0}")
    nodesets = {}
    for number, (where, cell, nodes) in enumerate(flat.instances):
        lines.append(f"Xc{number} {' '.join(nodes.values())} {cell}")
        dark = domain_of(where, domains) in off
        for pin, node in nodes.items():
            if node in flat.drivers and node not in ("0", "VDD"):
                nodesets[node] = 0.0 if dark else (vdd if levels[node] == "1" else 0.0)
        for node, voltage in internal[states.of_instance[number]].items():
            nodesets[f"xc{number}.{node}"] = 0.0 if dark else voltage
    lines += [f".nodeset v({node})={voltage:.6g}" for node, voltage in nodesets.items()]
    prints = ["print i(Vsupply)"] + [f"print i(Vinput{number})" for number in range(len(inputs))]
    prints += [f"print v({supply})" for supply in sorted(set(domains.values()))]
    prints += [f"print v({node})" for node in sorted(flat.drivers) if node not in ("0", "VDD")]
    lines += [".control", "set num_threads=1", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, environment=None, timeout=1800):
    """Run one deck in folder; a failed run or an ngspice error is an error."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran past {timeout} s on {folder / name}.sp") from None
        except FileNotFoundError:
            raise MeasureError("ngspice is not on PATH") from None
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited {done.returncode} on {folder / name}.sp (see {name}.log)")
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise MeasureError(f"ngspice on {folder / name}.sp: {errors[0].strip()}")
    return output


def read_operating_point(output, flat, inputs, levels, domains, vdd, tolerance=LEVEL_TOLERANCE):
    """Power of the supply and the inputs, and the check of every driven node in a powered domain."""
    values = {name.lower(): float(value) for name, value in PRINTED_LINE.findall(output)}
    if "i(vsupply)" not in values:
        raise MeasureError("the operating point printed no supply current")
    missing = [number for number in range(len(inputs)) if f"i(vinput{number})" not in values]
    if missing:
        raise MeasureError(f"the operating point printed no current of {len(missing)} inputs")
    supplies = {supply: values.get(f"v({supply})".lower()) for supply in set(domains.values())}
    if None in supplies.values():
        raise MeasureError("the operating point printed no voltage of a switched supply")
    supply_of = {}
    for where, cell, nodes in flat.instances:
        for pin, node in nodes.items():
            if (where, pin) in flat.drivers.get(node, ()):
                supply_of[node] = domain_of(where, domains)
    checked = 0
    for node, supply in supply_of.items():
        rail = vdd if supply == "VDD" else supplies[supply]
        if rail < (1 - tolerance) * vdd:
            continue
        key = f"v({node})".lower()
        if key not in values:
            raise MeasureError(f"the operating point printed no voltage of node {node}")
        target = vdd if levels[node] == "1" else 0.0
        if abs(values[key] - target) > tolerance * vdd:
            where, pin = flat.drivers[node][0]
            raise MeasureError(f"{where}.{pin} sits at {values[key]:.3f} V where the VCD gives {levels[node]}")
        checked += 1
    if checked == 0:
        raise MeasureError("no node of the operating point was checked against its level")
    supply_nw = -vdd * values["i(vsupply)"] * 1e9
    inputs_nw = sum(-(vdd if levels[flat.ports[bit]] == "1" else 0.0) * values[f"i(vinput{number})"] * 1e9
                    for number, bit in enumerate(inputs))
    return OperatingPoint(supply_nw, inputs_nw, checked, supplies)
