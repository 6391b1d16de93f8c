# Comparator layout
import os
import shutil
import sys
import tempfile

import pya

# Load the kit's PCells
# The kit writes preprocessed modules under fixed names in the temporary folder, so each
# build gets its own folder to keep parallel builds of other cells from racing on them.
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
sys.dont_write_bytecode = True
tempfile.tempdir = tempfile.mkdtemp(prefix="comparator-")
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

OUTPUT = globals().get("output", "build/gds/comparator.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "m1pin": (8, 2), "m2pin": (10, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def place(pcell, x, y, params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# Via stacks and pads
PAD = 0.29
CUT = 0.19


def via(lower, x, y):
    cut, upper = {"m1": ("via1", "m2"), "m2": ("via2", "m3"), "m3": ("via3", "m4"), "m4": ("via4", "m5")}[lower]
    square(lower, x, y, PAD)
    square(cut, x, y, CUT)
    square(upper, x, y, PAD)


def stack(x, y, lower, upper, pad=0.4):
    """Vias from lower to upper metal; the inner metals get pads large enough for their area rule."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    metals = order[order.index(lower):order.index(upper) + 1]
    for metal in metals[:-1]:
        via(metal, x, y)
    for metal in metals[1:-1]:
        square(metal, x, y, pad)


def strip_stack(x, y, row):
    """Metal1 to Metal3 on a device strip, with the Metal1 and Metal2 pads drawn away from the gate."""
    stack(x, y, "m1", "m3", pad=PAD)
    far = 1 if row == "p" else -1
    for metal, length in (("m1", 0.39), ("m2", 0.52)):
        box(metal, x - PAD / 2, y - far * PAD / 2, x + PAD / 2, y - far * PAD / 2 + far * length)


# Rows, channel and tracks
# The pairs are stacked as a palindrome about fire_out and hold_out, so each latch node
# couples to the mirror image of what its partner couples to.
# The two drain nets share the top two tracks and swap them at the axis of the input pair.
# Each drain then has half its length beside the P row and half beside tail, so both see
# the same load. Each fF of imbalance between the drains moves the offset by 3 to 4 mV.
# INP and INN have no track. They are wired above the input pair, away from every net
# that switches during a decision, because INP rests on the DAC's 2 pF.
TRACKS = ["upper_drain", "lower_drain", "tail", "latch_q", "mirror", "set_n", "fire_out",
          "hold_out", "reset_n", "FIRE", "latch_qn", "DEC", "clock_n", "CLK"]
DRAINS = {"fire_drain": ("upper_drain", "lower_drain"), "hold_drain": ("lower_drain", "upper_drain")}
PITCH = 0.55
N_ROW = 0.0
CHANNEL_BOTTOM = 1.9
CHANNEL_TOP = CHANNEL_BOTTOM + PITCH * len(TRACKS)
P_ROW = CHANNEL_TOP + 0.9
VSS_RAIL = (N_ROW - 1.6, N_ROW - 0.6)
VDD_RAIL = (P_ROW + 4.0, P_ROW + 5.0)
track_y = {net: CHANNEL_TOP - (index + 0.5) * PITCH for index, net in enumerate(TRACKS)}
track_x = {net: [] for net in TRACKS if net not in ("upper_drain", "lower_drain")}
landed = {net: [] for net in track_x}
drain_lines = []
RAILS = {"VDD", "VSS"}


def to_track(net, layer_name, x, y):
    """Draw a vertical line from (x, y) to the net's track and drop a via onto the track."""
    if net in DRAINS:
        # Drain lines wait for the axis of the input pair, which picks their track.
        drain_lines.append((net, layer_name, x, y))
        return
    if net not in track_y:
        raise ValueError(f"net {net} has no track")
    ty = track_y[net]
    width = 0.26 if layer_name == "m1" else 0.2
    box(layer_name, x - width / 2, y, x + width / 2, ty)
    # Lines of one net that land within a pad of each other share the first via.
    if any(abs(x - other) < 0.4 and kind == layer_name for other, kind in landed[net]):
        return
    via("m1" if layer_name == "m1" else "m2", x, ty)
    track_x[net].append(x)
    landed[net].append((x, layer_name))


# Transistors
top_gates = []
stacks = []
gate_lines = []


# Each device: (row, name, pcell, w, l, x offset, left strip net, gate net, right strip net)
def device(row, x, spec, gate_on_top=False):
    pcell, w, l, dx, left, gate, right = spec
    y = P_ROW if row == "p" else N_ROW
    cell = place(pcell, x + dx, y, {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    strips = sorted((b for b in shapes_of(cell, "m1")), key=lambda b: b.left)
    strips = [strips[0], strips[-1]]
    poly = shapes_of(cell, "poly")[0]
    active = shapes_of(cell, "activ")
    width = max(b.right for b in active)
    origin = pya.DVector(x + dx, y)
    for strip, net in zip(strips, (left, right)):
        strip = strip.moved(origin)
        sx = strip.center().x
        if net == "VDD":
            box("m1", strip.left, strip.top, strip.right, VDD_RAIL[0] + 0.05)
        elif net == "VSS":
            box("m1", strip.left, VSS_RAIL[1] - 0.05, strip.right, strip.bottom)
        elif net.startswith("bridge:"):
            pass
        else:
            sy = strip.bottom + PAD / 2 if row == "p" else strip.top - PAD / 2
            strip_stack(sx, sy, row)
            to_track(net, "m3", sx, sy)
            stacks.append((net, row, sx, sy))

    # Gate contact on the channel side, or above a P device that takes an input
    poly = poly.moved(origin)
    gx = poly.center().x
    half = max(0.15, (poly.right - poly.left) / 2)
    if gate_on_top:
        yc = poly.top + 0.22
        box("poly", gx - half, poly.top, gx + half, yc + 0.15)
        square("cont", gx, yc, 0.16)
        square("m1", gx, yc, 0.26)
        top_gates.append((gate, gx, yc))
        return width + dx, [s.moved(origin) for s in strips]
    if row == "p":
        yc = poly.bottom - 0.22
        box("poly", gx - half, yc - 0.15, gx + half, poly.bottom)
    else:
        yc = poly.top + 0.22
        box("poly", gx - half, poly.top, gx + half, yc + 0.15)
    square("cont", gx, yc, 0.16)
    square("m1", gx, yc, 0.26)
    to_track(gate, "m1", gx, yc)
    gate_lines.append((gate, row, gx, yc))
    return width + dx, [s.moved(origin) for s in strips]


def bridge(left_strip, right_strip):
    """Join the facing strips of two neighbouring devices in Metal1."""
    y0 = max(left_strip.bottom, right_strip.bottom)
    y1 = min(left_strip.top, right_strip.top)
    middle = (y0 + y1) / 2
    box("m1", left_strip.left, middle - 0.08, right_strip.right, middle + 0.08)


# Columns, fire side to hold side
# A column holds a PMOS over an NMOS; strips marked bridge join their neighbour.
N, P = "nmos", "pmos"
LEFT = [
    ("clk", (P, 1, 0.13, 0, "clock_n", "CLK", "VDD"), (N, 0.5, 0.13, 0, "clock_n", "CLK", "VSS")),
    ("srq1", (P, 0.3, 0.13, 0, "latch_q", "set_n", "VDD"), (N, 0.3, 0.13, 0, "latch_q", "set_n", "bridge:sr_q_mid")),
    ("srq2", (P, 0.3, 0.13, 0, "VDD", "latch_qn", "latch_q"), (N, 0.3, 0.13, 0, "bridge:sr_q_mid", "latch_qn", "VSS")),
    ("mir1", (P, 1.2, 0.13, 0, "VDD", "reset_n", "bridge:mirror_x"), (N, 0.3, 0.13, 0, "VSS", "reset_n", "mirror")),
    ("mir2", (P, 1.2, 0.13, 0, "bridge:mirror_x", "fire_out", "mirror"), (N, 0.3, 0.13, 0, "bridge:mirror", "fire_out", "VSS")),
    ("set", (P, 0.3, 0.13, 0, "set_n", "fire_out", "VDD"), (N, 0.15, 0.13, 0, "set_n", "fire_out", "VSS")),
    ("latch_f", (P, 1, 1, 0, "fire_drain", "hold_out", "fire_out"), (N, 1, 1, 0, "VSS", "hold_out", "fire_out")),
    ("rst_fo", None, (N, 0.3, 0.13, 0, "bridge:fire_out", "clock_n", "VSS")),
    ("rst_fd", (P, 0.3, 2, 0, "VDD", "clock_n", "tail"), (N, 0.3, 0.13, 0.935, "fire_drain", "clock_n", "VSS")),
]
RIGHT = [
    ("rst_hd", None, (N, 0.3, 0.13, 0.935, "VSS", "clock_n", "hold_drain")),
    ("rst_ho", None, (N, 0.3, 0.13, 0, "VSS", "clock_n", "bridge:hold_out")),
    ("latch_h", (P, 1, 1, 0, "hold_out", "fire_out", "hold_drain"), (N, 1, 1, 0, "hold_out", "fire_out", "VSS")),
    ("reset", (P, 0.3, 0.13, 0, "VDD", "hold_out", "reset_n"), (N, 0.15, 0.13, 0, "VSS", "hold_out", "reset_n")),
    ("fire2", (P, 1.2, 0.13, 0, "FIRE", "hold_out", "bridge:fire_x"), (N, 0.3, 0.13, 0, "VSS", "hold_out", "FIRE")),
    ("fire1", (P, 1.2, 0.13, 0, "bridge:fire_x", "set_n", "VDD"), (N, 0.3, 0.13, 0, "bridge:FIRE", "set_n", "VSS")),
    ("srn2", (P, 0.3, 0.13, 0, "latch_qn", "latch_q", "VDD"), (N, 0.3, 0.13, 0, "VSS", "latch_q", "bridge:sr_qn_mid")),
    ("srn1", (P, 0.3, 0.13, 0, "VDD", "reset_n", "latch_qn"), (N, 0.3, 0.13, 0, "bridge:sr_qn_mid", "reset_n", "latch_qn")),
    ("dec", (P, 0.6, 0.13, 0, "VDD", "latch_qn", "DEC"), (N, 0.3, 0.13, 0, "VSS", "latch_qn", "DEC")),
]
# Input pair, common-centroid ABBA with a dummy at each end, in its own well tied to tail
# Every drain strip faces a strip of the other drain and the two tail strips face each other
# at the axis, so neither drain sees more of tail than the other. The inner tail strips join
# the outer ones through a Metal2 strap across the row, because lines from them to the
# channel would cross only fire_drain, whose tracks pass the axis.
INPUT = [
    ("dummy", "tail", "tail", "tail"),
    ("in_n", "tail", "INN", "fire_drain"),
    ("in_p", "hold_drain", "INP", "bridge:tail"),
    ("in_p", "bridge:tail", "INP", "hold_drain"),
    ("in_n", "fire_drain", "INN", "tail"),
    ("dummy", "tail", "tail", "tail"),
]
GAP = 0.7
WELL_GAP = 2.6


def place_columns(columns, x):
    previous = None
    for name, *devices in columns:
        # The hold side's first column is as wide as the tail column that it mirrors.
        widest = 2.68 if name == "rst_hd" else 0
        current = {}
        for row, spec in zip("pn", devices):
            if spec is None:
                continue
            width, strips = device(row, x, spec)
            widest = max(widest, width)
            current[row] = (spec, strips)
            if previous and row in previous:
                last_spec, last_strips = previous[row]
                facing = (last_spec[6], spec[4])
                if any(net.startswith("bridge:") for net in facing) and len({net.removeprefix("bridge:") for net in facing}) == 1:
                    bridge(last_strips[1], strips[0])
        previous = current
        x += widest + GAP
    return x - GAP


# Fire side
left_end = place_columns(LEFT, 0.0)
vdd_wells = [(-0.31, left_end + 0.31)]

# Input pair
# The four inner devices take their gates above the row, so INP and INN stay out of the
# channel. The dummies tie their gates to tail through the channel as before.
PAIR_GAP = 1.0
tap_left = left_end + WELL_GAP
place("ntap1", tap_left, P_ROW, {"w": "1u", "l": "1u"})
x = tap_left + 1.0 + PAIR_GAP
strips_of = []
for name, left, gate, right in INPUT:
    width, strips = device("p", x, (P, 2, 1, 0, left, gate, right), gate_on_top=name != "dummy")
    strips_of.append(strips)
    x += width + PAIR_GAP
tap_right = x
place("ntap1", tap_right, P_ROW, {"w": "1u", "l": "1u"})
for tap_x, strip in ((tap_left + 0.92, strips_of[0][0]), (tap_right + 0.08, strips_of[-1][1])):
    box("m1", tap_x, P_ROW + 0.75, strip.left if tap_x < strip.left else strip.right, P_ROW + 0.95)
strap = [strips_of[1][0], strips_of[2][1], strips_of[3][0], strips_of[4][1]]
for strip in strap:
    via("m1", strip.center().x, P_ROW + 1.0)
box("m2", strap[0].center().x - 0.145, P_ROW + 0.9, strap[-1].center().x + 0.145, P_ROW + 1.1)
tail_well = (tap_left - 0.24, tap_right + 1.24)
box("nwell", tail_well[0], P_ROW - 0.31, tail_well[1], P_ROW + 2.31)
axis = (tap_left + tap_right + 1.0) / 2

# Wire the inputs above the pair
# INP joins the inner gates in Metal1 and rises at the axis to the kick cap. INN joins the
# outer gates in Metal2 above it.
gates = {net: sorted(gx for name, gx, _ in top_gates if name == net) for net in ("INP", "INN")}
GATE_Y = top_gates[0][2]
INN_Y = P_ROW + 3.1
box("m1", gates["INP"][0] - 0.13, GATE_Y - 0.13, gates["INP"][-1] + 0.13, GATE_Y + 0.13)
stack(axis, GATE_Y, "m1", "m3")
for gx in gates["INN"]:
    square("m1", gx, GATE_Y, 0.32)
    via("m1", gx, GATE_Y)
    box("m2", gx - 0.1, GATE_Y, gx + 0.1, INN_Y)
box("m2", gates["INN"][0] - 0.1, INN_Y - 0.1, gates["INN"][-1] + 0.1, INN_Y + 0.1)

# Hold side
right_start = tap_right + 1.0 + WELL_GAP
right_end = place_columns(RIGHT, right_start)
vdd_wells.append((right_start - 0.31, right_end + 0.31))

# Well and substrate ties
# The kit generates buried n-layer under wells wider than 3 um, 1 um inside their edges. Each
# ntap1 brings its own, so the taps sit 1.3 um inside the well to merge with it cleanly (NBL.a).
for x0, x1 in vdd_wells:
    box("nwell", x0, P_ROW - 0.31, x1, VDD_RAIL[1] + 1.3)
    span = x1 - x0 - 2.6 - 1.0
    count = int(span // 3.2) + 1
    for index in range(count):
        place("ntap1", round(x0 + 1.3 + index * span / max(1, count - 1), 2), VDD_RAIL[0], {"w": "1u", "l": "1u"})


# Capacitors, one at each end of the channel
def capacitor(x0, side, top_net, bottom_net, outward):
    """cap_cmim with its top plate led out away from the columns and its bottom plate toward them."""
    yc = (CHANNEL_BOTTOM + CHANNEL_TOP) / 2
    y0 = yc - side / 2
    place("cmim", x0, y0, {"w": f"{side}u", "l": f"{side}u"})
    sign = -1 if outward == "left" else 1
    plate_out = x0 - 0.6 if sign < 0 else x0 + side + 0.6
    plate_in = x0 + side + 0.6 if sign < 0 else x0 - 0.6
    island = plate_out + sign * 0.61
    box("m5", island - 0.31, yc - 0.31, island + 0.31, yc + 0.31)
    square("topvia1", island, yc, 0.42)
    box("topmetal1", island + sign * 0.82, yc - 0.82, x0 + side / 2 - sign * 0.82, yc + 0.82)
    stack(island, yc, "m3", "m5")
    to_track(top_net, "m3", island, yc)
    landing = plate_in - sign * 0.4
    box("m5", plate_in, yc - 0.3, plate_in - sign * 0.7, yc + 0.3)
    stack(landing, yc, "m3", "m5")
    if bottom_net == "VSS":
        box("m3", landing - 0.1, VSS_RAIL[0] + 0.5, landing + 0.1, yc)
        stack(landing, VSS_RAIL[0] + 0.5, "m1", "m3")
    else:
        to_track(bottom_net, "m3", landing, yc)
    return island


far_left = capacitor(-4.2, 1.8, "latch_q", "VSS", "left")
far_right = capacitor(right_end + 2.4, 1.8, "latch_qn", "VSS", "right")

# Kick cap above the VDD rail at the axis
# The top plate (INP) faces only its own bottom plate, which is clock_n. The bottom plate is
# led in Metal5 above the rail to the clock buffer's PMOS drain at the fire-side end, so no
# clock_n line crosses the drain tracks.
KICK_SIDE = 1.45
kick_bottom = VDD_RAIL[1] + 1.6
place("cmim", axis - KICK_SIDE / 2, kick_bottom, {"w": f"{KICK_SIDE}u", "l": f"{KICK_SIDE}u"})
island_y = kick_bottom - 0.6 - 0.61
box("m5", axis - 0.31, island_y - 0.31, axis + 0.31, island_y + 0.31)
square("topvia1", axis, island_y, 0.42)
box("topmetal1", axis - 0.82, island_y - 0.82, axis + 0.82, kick_bottom + KICK_SIDE / 2 + 0.82)
stack(axis, island_y, "m3", "m5")
box("m3", axis - 0.1, GATE_Y, axis + 0.1, island_y)
plate_y = kick_bottom + KICK_SIDE / 2
clock_x, clock_y = next((x, y) for net, row, x, y in stacks if net == "clock_n" and row == "p")
box("m5", clock_x - 0.3, plate_y - 0.3, axis - KICK_SIDE / 2 - 0.6, plate_y + 0.3)
box("m5", clock_x - 0.3, clock_y, clock_x + 0.3, plate_y)
stack(clock_x, clock_y, "m3", "m5")

# Mirror the tail switch's lines on the hold side
# The tail switch sits on the fire side only, and its gate and drain lines cross the upper
# drain track there. Equal stubs of clock_n and tail cross it on the hold side.
tail_x, tail_y = next((x, y) for net, row, x, y in stacks if net == "tail" and row == "p" and x < tap_left)
to_track("tail", "m3", 2 * axis - tail_x, tail_y)
gate_x, gate_y = next((x, y) for net, row, x, y in gate_lines if net == "clock_n" and row == "p")
to_track("clock_n", "m1", 2 * axis - gate_x, gate_y)

# Drain tracks
# A drain line lands on the upper track on its own side of the axis and on the lower one
# across it. fire_drain changes track at the axis in Metal3, and hold_drain crosses over
# it in Metal4 between the tail lines of the two inner strips.
# Both fire_drain tracks reach the axis, so hold_drain's lower track runs on outward by
# TRIM to balance them. 0.9 um gave 5.66 and 5.65 fF of extracted wiring.
LINK = 1.2
TRIM = 0.9
drain_x = {}
for net, layer_name, x, y in drain_lines:
    side = 0 if x < axis else 1
    ty = track_y[DRAINS[net][side]]
    box(layer_name, x - 0.1, y, x + 0.1, ty)
    via("m2", x, ty)
    drain_x.setdefault((net, side), []).append(x)
for track in ("upper_drain", "lower_drain"):
    via("m2", axis, track_y[track])
box("m3", axis - 0.1, track_y["lower_drain"], axis + 0.1, track_y["upper_drain"])
stack(axis - LINK, track_y["lower_drain"], "m2", "m4")
stack(axis + LINK, track_y["upper_drain"], "m2", "m4")
box("m4", axis - LINK - 0.1, track_y["lower_drain"], axis - LINK + 0.1, track_y["upper_drain"] + 0.1)
box("m4", axis - LINK - 0.1, track_y["upper_drain"] - 0.1, axis + LINK, track_y["upper_drain"] + 0.1)
drain_x[("hold_drain", 0)].append(axis - LINK)
drain_x[("hold_drain", 1)].append(axis + LINK)
PARTNER = {"fire_drain": "hold_drain", "hold_drain": "fire_drain"}
for (net, side), xs in drain_x.items():
    own = xs + ([axis] if net == "fire_drain" else [])
    mirrored = [2 * axis - x for x in drain_x[(PARTNER[net], 1 - side)] if abs(x - axis) > LINK + 0.1]
    ty = track_y[DRAINS[net][side]]
    if side == 0:
        outward = TRIM if net == "hold_drain" else 0
        box("m2", min(own + mirrored) - 0.4 - outward, ty - 0.1, max(own) + PAD / 2, ty + 0.1)
    else:
        box("m2", min(own) - PAD / 2, ty - 0.1, max(own + mirrored) + 0.4, ty + 0.1)

# Tracks
# Port tracks run out to the cell edge for the level above.
cell_left, cell_right = far_left - 0.6, far_right + 0.6
track_x["CLK"].append(cell_left)
track_x["FIRE"].append(cell_right)
track_x["DEC"].append(cell_right)
# Each track of a pair also covers its partner's mirror image about the input pair's centre,
# and tail is made symmetric, so the pairs see equal overlap where the columns differ.
PAIRS = [("latch_q", "latch_qn"), ("mirror", "FIRE"), ("set_n", "reset_n"),
         ("fire_out", "hold_out"), ("tail", "tail")]
mirrored = {}
for first, second in PAIRS:
    mirrored[first] = [2 * axis - x for x in track_x[second]]
    mirrored[second] = [2 * axis - x for x in track_x[first]]
for net, xs in mirrored.items():
    track_x[net] += xs
for net, xs in track_x.items():
    if not xs:
        raise ValueError(f"track {net} has no connection")
    box("m2", min(xs) - 0.4, track_y[net] - 0.1, max(xs) + 0.4, track_y[net] + 0.1)

# Rails
box("m1", cell_left, VSS_RAIL[0], cell_right, VSS_RAIL[1])
box("m1", cell_left, VDD_RAIL[0], cell_right, VDD_RAIL[1])
count = int((cell_right - cell_left - 1.0) // 3.0) + 1
for index in range(count):
    x = cell_left + 0.3 + index * 3.0
    if x + 0.78 < cell_right:
        place("ptap1", x, (VSS_RAIL[0] + VSS_RAIL[1]) / 2 - 0.39, {"w": "0.78u", "l": "0.78u"})


# Port labels on metal
def label(metal, net, x, y):
    pin = {"m1": "m1pin", "m2": "m2pin"}[metal]
    box(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[pin]).insert(pya.DText(net, pya.DTrans(x, y)))


label("m2", "CLK", min(track_x["CLK"]), track_y["CLK"])
label("m1", "INP", axis, GATE_Y)
label("m2", "INN", gates["INN"][0], INN_Y)
for net in ("FIRE", "DEC"):
    label("m2", net, max(track_x[net]), track_y[net])
label("m1", "VDD", cell_left + 0.3, sum(VDD_RAIL) / 2)
label("m1", "VSS", cell_left + 0.3, sum(VSS_RAIL) / 2)

# Write the cell
os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
layout.write(OUTPUT)
print(f"comparator: wrote {OUTPUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
