import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): fill colour; every other layer is hidden
COLOURS = {
    (31, 0): 0xd8e8d0,   # NWell
    (1, 0): 0x2e8b57,    # Activ
    (5, 0): 0xd02020,    # GatPoly
    (8, 0): 0x3050c0,    # Metal1
    (10, 0): 0xb0a020,   # Metal2
    (30, 0): 0x20a0a0,   # Metal3
    (50, 0): 0xa040c0,   # Metal4
    (67, 0): 0x808080,   # Metal5
    (36, 0): 0xe08030,   # MIM
    (126, 0): 0x604020,  # TopMetal1
}

gds, png = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
for (number, datatype), colour in COLOURS.items():
    layer = layout.find_layer(number, datatype)
    if layer is None:
        continue
    props = lay.LayerProperties()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if (number, datatype) == (31, 0) else 2
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 800, 800, 0, 0, 0, db.DBox(), False)
