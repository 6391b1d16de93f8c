# High-side one-shot layout
import os
import sys

sys.dont_write_bytecode = True
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(KIT)
sys.path.append(os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = globals().get("output", "build/gds/oneshot_hs.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("oneshot_hs")
LAYERS = {"NWell": (31, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "Metal1.label": (8, 25), "Metal2.label": (10, 25)}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


def via(bottom, upper, x, y):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1,
                        "vt1_columns": 1, "vt1_rows": 1}, x, y)

    # Widen the stack's inner pads to the minimum metal area
    if upper in ("Metal5", "TopMetal1"):
        for layer in ("Metal2", "Metal3", "Metal4"):
            box(layer, x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(pya.Text(text, um(x), um(y)))


# Floorplan in um
# NMOS actives end at y = 0 and PMOS actives start at GAP. Every net that
# leaves its column runs on its own Metal2 track in the gap between them.
GAP = 4.4
TRACK = {"ramp": 0.9, "doneb": 1.4, "trign": 1.9, "TRIG": 2.4, "outn": 2.9, "charge": 3.4}
VSS_RAIL = (-3.6, -2.6)
VDD_RAIL = (GAP + 4.6, GAP + 5.6)
PITCH = 2.5
runs = {net: [] for net in TRACK}

# Columns: name, gate net, pmos (w, drain), nmos (w, l, drain, source)
COLUMNS = [
    ("buffer", "outn", (4.0, "OUT"), (2.0, 0.13, "OUT", "VSS")),
    ("nand_b", "doneb", (1.0, "outn"), (1.0, 0.13, "og_x", "VSS")),
    ("nand_a", "TRIG", (1.0, "outn"), (1.0, 0.13, "outn", "og_x")),
    ("trigger", "TRIG", (1.0, "trign"), (0.5, 0.13, "trign", "VSS")),
    ("switch", "trign", (2.0, "charge"), (1.0, 0.13, "ramp", "VSS")),
    ("detector", "ramp", (2.0, "doneb"), (0.3, 0.5, "doneb", "VSS")),
]

# Place the transistor columns
for index, (_, gate, (wp, drain_p), (wn, ln, drain_n, source_n)) in enumerate(COLUMNS):
    x = index * PITCH
    place("pmos", {"w": f"{wp}u", "l": "0.13u", "ng": 1}, x, GAP)
    place("nmos", {"w": f"{wn}u", "l": f"{ln}u", "ng": 1}, x, -wn)
    left, right_p, right_n = x + 0.15, x + 0.66, x + 0.66 + ln - 0.13

    # Tie the sources to the rails
    box("Metal1", left - 0.08, GAP + wp, left + 0.08, VDD_RAIL[0])
    if source_n == "VSS":
        box("Metal1", left - 0.08, -wn, left + 0.08, VSS_RAIL[1])

    # Strap the gate across the gap and contact it on the left at its track
    y_gate = TRACK.get(gate, TRACK["outn"])
    box("GatPoly", x + 0.34, 0.1, x + 0.47, GAP - 0.1)
    box("GatPoly", x - 0.7, y_gate - 0.15, x + 0.47, y_gate + 0.15)
    via("GatPoly", "Metal1", x - 0.55, y_gate)
    box("Metal1", x - 0.75, y_gate - 0.15, x - 0.35, y_gate + 0.15)
    via("Metal1", "Metal2", x - 0.55, y_gate)
    runs[gate].append(x - 0.55)

    # Bring the drains into the gap
    if drain_p == drain_n:
        y_drain = TRACK.get(drain_p, 0.5 * GAP)
        box("Metal1", right_p - 0.08, GAP, right_p + 0.08, y_drain - 0.105)
        box("Metal1", right_n - 0.08, 0, right_n + 0.08, y_drain + 0.105)
        box("Metal1", right_p - 0.08, y_drain - 0.105, right_n + 0.08, y_drain + 0.105)
        if drain_p in TRACK:
            via("Metal1", "Metal2", right_p, y_drain)
            runs[drain_p].append(right_p)
        else:
            label("Metal1", drain_p, right_p, y_drain)
        continue
    box("Metal1", right_p - 0.08, GAP, right_p + 0.08, TRACK[drain_p] - 0.105)
    via("Metal1", "Metal2", right_p, TRACK[drain_p])
    runs[drain_p].append(right_p)
    if drain_n in TRACK:
        box("Metal1", right_n - 0.08, 0, right_n + 0.08, TRACK[drain_n] + 0.105)
        via("Metal1", "Metal2", right_n, TRACK[drain_n])
        runs[drain_n].append(right_n)

# Join the NAND stack node
# The lower nmos of the stack sits left of the upper one, so og_x joins
# their facing strips below the gap.
box("Metal1", 1 * PITCH + 0.58, -0.6, 2 * PITCH + 0.23, -0.4)

# Place the timing capacitor with its bottom plate tied to VSS below it
CAP_X, CAP_Y, CAP_SIDE = 16.4, -2.0, 12.9
place("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"}, CAP_X, CAP_Y)
box("Metal5", CAP_X - 0.6, VSS_RAIL[0], CAP_X + CAP_SIDE + 0.6, CAP_Y - 0.6)
for step in range(5):
    via("Metal1", "Metal5", CAP_X + 0.6 + 3.0 * step, sum(VSS_RAIL) / 2)

# Drop the top plate to the ramp track, left of the bottom plate
RAMP_VIA = CAP_X - 1.4
via("Metal1", "TopMetal1", RAMP_VIA, TRACK["ramp"])
box("TopMetal1", RAMP_VIA, TRACK["ramp"] - 0.82, CAP_X + 1.0, TRACK["ramp"] + 0.82)
box("Metal1", RAMP_VIA - 0.2, TRACK["ramp"] - 0.15, RAMP_VIA + 0.2, TRACK["ramp"] + 0.15)
runs["ramp"].append(RAMP_VIA)

# Place the timing resistor as eight straight segments in series
# Straight segments extract with the drawn length. Both ends lie at the
# bottom, ramp on the left next to the capacitor and charge on the right.
RES_X, RES_Y, SEGMENTS, SPACING = 31.0, 4.2, 8, 1.5
place("rppd", {"w": "0.5u", "l": "21.5u", "b": 0, "NumberOfSegments": SEGMENTS,
               "SegmentConnection": "Serial", "SegmentSpacing": f"{SPACING}u"}, RES_X, RES_Y)
x = RES_X + 0.25 + (SEGMENTS - 1) * SPACING
box("Metal1", x - 0.08, RES_Y - 0.3, x + 0.08, TRACK["charge"] - 0.105)
via("Metal1", "Metal2", x, TRACK["charge"])
runs["charge"].append(x)

# Lift the resistor's ramp end to the top plate
# The plate carries ramp across the capacitor, far above the substrate, to
# keep the node's wiring capacitance low.
x = RES_X + 0.25
box("Metal1", x - 0.08, RES_Y - 0.3, x + 0.08, TRACK["ramp"])
box("Metal1", x - 0.2, TRACK["ramp"] - 0.15, x + 0.2, TRACK["ramp"] + 0.15)
via("Metal1", "TopMetal1", x, TRACK["ramp"])
box("TopMetal1", CAP_X + CAP_SIDE - 1.0, TRACK["ramp"] - 0.82, x, TRACK["ramp"] + 0.82)

# Run the Metal2 tracks
for net, xs in runs.items():
    box("Metal2", min(xs) - 0.145, TRACK[net] - 0.1, max(xs) + 0.145, TRACK[net] + 0.1)
label("Metal2", "TRIG", runs["TRIG"][0], TRACK["TRIG"])

# Draw the rails with their taps
right_end = RES_X + SEGMENTS * SPACING
box("Metal1", -1.5, VSS_RAIL[0], right_end, VSS_RAIL[1])
box("Metal1", -1.5, VDD_RAIL[0], (len(COLUMNS) - 1) * PITCH + 1.5, VDD_RAIL[1])
for index in range(len(COLUMNS)):
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, index * PITCH - 1.3, VSS_RAIL[0] + 0.11)
for x in (1.1, 3 * PITCH + 1.1):
    place("ntap1", {"w": "1u", "l": "0.78u"}, x, VDD_RAIL[0] + 0.11)
box("NWell", -1.64, GAP - 0.31, (len(COLUMNS) - 1) * PITCH + 1.12, VDD_RAIL[1] + 0.35)
label("Metal1", "VSS", 0, sum(VSS_RAIL) / 2)
label("Metal1", "VDD", 0, sum(VDD_RAIL) / 2)

# Write the cell
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
