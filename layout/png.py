# Layout pictures of the drawn cells
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top: GDS layer and datatype, colour, KLayout dither pattern
# Pattern 0 is solid, 1 an outline, 5 and 9 are light hatches, 2 is dotted.
palette = [
    ((31, 0), 0x999999, 1),
    ((1, 0), 0x2e8b57, 2),
    ((5, 0), 0xd62728, 0),
    ((6, 0), 0x000000, 0),
    ((8, 0), 0x1f77b4, 5),
    ((19, 0), 0x17375e, 0),
    ((10, 0), 0x9467bd, 9),
    ((29, 0), 0x3f1f5f, 0),
    ((30, 0), 0xff7f0e, 5),
    ((50, 0), 0x8c564b, 9),
    ((36, 0), 0xe377c2, 2),
    ((8, 25), 0x000000, 1),
    ((10, 25), 0x000000, 1),
    ((30, 25), 0x000000, 1),
]
TITLE = (1000, 0)


def render(cell_name, gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    bounds = top.dbbox()

    # Write the title above the cell as polygons
    title = f"{cell_name}, {bounds.width():.2f} x {bounds.height():.2f} um"
    size = max(0.6, bounds.width() / 45)
    lettering = db.TextGenerator.default_generator().text(title, layout.dbu, size / 0.8)
    lettering.move(db.DVector(bounds.left, bounds.top + size).to_itype(layout.dbu))
    top.shapes(layout.layer(*TITLE)).insert(lettering)

    # Show the layers in the palette
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(size / 2))
    index = view.show_layout(layout, False)
    for (number, datatype), colour, pattern in palette + [(TITLE, 0x000000, 0)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's shape
    width = 1200
    height = int(width * (bounds.height() + 2 * size) / bounds.width()) + 60
    view.save_image_with_options(png, width, min(height, 1200), 1, 1, 0, db.DBox(), False)


def main(cells):
    if not cells:
        sys.exit("usage: png.py CELL [CELL ...]")
    os.makedirs(os.path.join("doc", "layout"), exist_ok=True)
    for cell_name in cells:
        gds = os.path.join("build", "gds", f"{cell_name}.gds")
        if not os.path.exists(gds):
            sys.exit(f"{gds} is missing, build it first")
        png = os.path.join("doc", "layout", f"{cell_name}.png")
        render(cell_name, gds, png)
        print(f"{cell_name}: {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
