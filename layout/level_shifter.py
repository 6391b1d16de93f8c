# Level shifter layout
import os
import shutil
import sys
import tempfile

import pya

# Load the kit's PCells
# The kit writes preprocessed modules under fixed names in the temporary folder, so each
# build gets its own folder to keep parallel builds of other cells from racing on them.
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))
sys.dont_write_bytecode = True
tempfile.tempdir = tempfile.mkdtemp(prefix="level_shifter-")
import sg13g2_pycell_lib  # noqa: E402, F401
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

output = globals().get("output", "build/gds/level_shifter.gds")

layout = pya.Layout()
layout.dbu = 0.001
shifter = layout.create_cell("level_shifter")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
METAL2_PIN = layout.layer(10, 2)
METAL2_TEXT = layout.layer(10, 25)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)

# Row of devices, left to right: name, PCell, w, l, left, gate, right
# The VOUT well (tap and MP_inv) sits on the left, the VDD well on the right,
# with the NMOS between them far beyond the 1.8 um well spacing.
row = [
    ("tap_vout", "ntap1", "1u", "1u", "VOUT", None, None),
    ("MP_inv", "pmos", "1.2u", "0.3u", "VOUT", "IN", "in_inv"),
    ("well_gap", None, 1.0, None, None, None, None),
    ("MN_inv", "nmos", "0.3u", "0.5u", "in_inv", "IN", "VSS"),
    ("tap_vss_left", "ptap1", "1u", "1u", "VSS", None, None),
    ("MN_en", "nmos", "1u", "0.13u", "VSS", "EN", "tail"),
    ("MN_in", "nmos", "1u", "0.5u", "tail", "IN", "mirror"),
    ("MN_eninv", "nmos", "0.15u", "0.13u", "VSS", "EN", "en_inv"),
    ("MN_off", "nmos", "0.3u", "0.13u", "VSS", "en_inv", "shifted"),
    ("MN_pull", "nmos", "1u", "0.5u", "shifted", "in_inv", "VSS"),
    ("MN_pre", "nmos", "0.15u", "0.13u", "VSS", "shifted", "out_pre"),
    ("MN_drv", "nmos", "0.5u", "0.13u", "VSS", "out_pre", "OUT"),
    ("tap_vss_right", "ptap1", "1u", "1u", "VSS", None, None),
    ("well_gap", None, 1.0, None, None, None, None),
    ("MP_out", "pmos", "0.15u", "5u", "shifted", "mirror", "VDD"),
    ("MP_pre", "pmos", "0.3u", "0.13u", "VDD", "shifted", "out_pre"),
    ("MP_drv", "pmos", "1u", "0.13u", "VDD", "out_pre", "OUT"),
    ("tap_vdd", "ntap1", "1u", "1u", "VDD", None, None),
    ("MP_cut", "pmos", "0.3u", "0.13u", "VDD", "OUT", "cut"),
    ("MP_diode", "pmos", "0.15u", "5u", "cut", "mirror", "mirror"),
    ("MP_off", "pmos", "0.15u", "0.13u", "mirror", "EN", "VDD"),
    ("MP_eninv", "pmos", "0.3u", "0.13u", "VDD", "EN", "en_inv"),
]

# Routing tracks on Metal2, numbered away from the row
# Sources and drains rise on Metal1 to the tracks above, gates drop to the tracks below.
upper = ["VSS", "VDD", "VOUT", "in_inv", "tail", "mirror", "cut", "shifted", "en_inv", "out_pre", "OUT"]
lower = ["IN", "EN", "in_inv", "en_inv", "shifted", "out_pre", "OUT", "mirror"]
pitch = 0.42
upper_y = {net: 2.0 + pitch * index for index, net in enumerate(upper)}
lower_y = {net: -1.0 - pitch * index for index, net in enumerate(lower)}

# Metal3 columns that join a net's upper and lower tracks, at x in um
columns = {"in_inv": 6.5, "en_inv": 13.5, "shifted": 18.5, "out_pre": 21.5, "OUT": 33.0, "mirror": 38.0}
wells = {"VOUT": ["tap_vout", "MP_inv"],
         "VDD": ["MP_out", "MP_pre", "MP_drv", "tap_vdd", "MP_cut", "MP_diode", "MP_off", "MP_eninv"]}
ports = ["IN", "EN", "OUT", "VOUT", "VDD", "VSS"]

# Active to active, which keeps neighbouring pSD 0.44 um apart (pSD.b 0.31 um)
gap = 0.8


def box(layer, left, bottom, right, top):
    shifter.shapes(layer).insert(pya.DBox(left, bottom, right, top))


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def layer_boxes(cell, layer):
    return [shape.shape().dbbox().transformed(shape.dtrans()) for shape in cell.begin_shapes_rec(layer).each()]


def place(pcell, params, x):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    activ = cell.dbbox_per_layer(ACTIV)
    shift = pya.DTrans(x - activ.left, -activ.bottom)
    shifter.insert(pya.DCellInstArray(cell.cell_index(), shift))
    return cell, shift


# Place the row and collect each net's track contacts
upper_x = {net: [] for net in upper}
lower_x = {net: [] for net in lower}
extent = {}
x = 0.0
for name, pcell, w, l, left, gate, right in row:
    if pcell is None:
        x += w
        continue
    params = {"w": w, "l": l} if "tap" in pcell else {"w": w, "l": l, "ng": 1}
    cell, shift = place(pcell, params, x)
    activ = shift * cell.dbbox_per_layer(ACTIV)
    extent[name] = shift * cell.dbbox()
    stripes = sorted((shift * b for b in layer_boxes(cell, METAL1)), key=lambda b: b.center().x)

    # Raise the sources and drains on Metal1
    for net, stripe in ((left, stripes[0]), (right, stripes[-1])):
        if net is None:
            continue
        center = stripe.center().x
        box(METAL1, center - 0.105, stripe.top - 0.1, center + 0.105, upper_y[net] + 0.145)
        via(VIA1, center, upper_y[net])
        upper_x[net].append(center)

    # Drop the gate through a poly pad and a contact
    # The pad starts 0.25 um below the active area, clear of the 0.14 um contact rule (Cnt.e).
    if gate is not None:
        poly = shift * cell.dbbox_per_layer(POLY)
        center = poly.center().x
        half = max(0.15, poly.width() / 2)
        box(POLY, poly.left, -0.25, poly.right, poly.bottom + 0.01)
        box(POLY, center - half, -0.55, center + half, -0.25)
        box(CONT, center - 0.08, -0.48, center + 0.08, -0.32)
        box(METAL1, center - 0.105, lower_y[gate] - 0.145, center + 0.105, -0.27)
        via(VIA1, center, lower_y[gate])
        lower_x[gate].append(center)
    x = activ.right + gap

# Join the upper and lower tracks of nets that have both
for net, column in columns.items():
    upper_x[net].append(column)
    lower_x[net].append(column)
    via(VIA2, column, upper_y[net])
    via(VIA2, column, lower_y[net])
    box(METAL3, column - 0.1, lower_y[net] - 0.145, column + 0.1, upper_y[net] + 0.145)

# Draw the tracks
for tracks, heights in ((upper_x, upper_y), (lower_x, lower_y)):
    for net, points in tracks.items():
        if points:
            box(METAL2, min(points) - 0.145, heights[net] - 0.1, max(points) + 0.145, heights[net] + 0.1)

# Merge each well over its devices and tap
for net, members in wells.items():
    merged = pya.DBox()
    for name in members:
        merged += extent[name]
    box(NWELL, merged.left, merged.bottom, merged.right, merged.top)

# Label the ports on Metal2
for net in ports:
    tracks, heights = (upper_x, upper_y) if upper_x.get(net) else (lower_x, lower_y)
    x = (min(tracks[net]) + max(tracks[net])) / 2
    y = heights[net]
    box(METAL2_PIN, x - 0.2, y - 0.1, x + 0.2, y + 0.1)
    shifter.shapes(METAL2_TEXT).insert(pya.DText(net, pya.DTrans(x, y)))
    shifter.shapes(METAL2_PIN).insert(pya.DText(net, pya.DTrans(x, y)))

# Write the flat cell
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
shifter.flatten(True)
layout.write(output)
print(f"level_shifter: {shifter.dbbox().width():.2f} x {shifter.dbbox().height():.2f} um, written to {output}")
