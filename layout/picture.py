import sys

import klayout.lay as lay

# layer, colour, dither pattern
STYLE = [
    ((1, 0), 0x00cc66, 5),
    ((5, 0), 0xcc0000, 5),
    ((8, 0), 0x0066ff, 9),
    ((10, 0), 0xcc00cc, 9),
    ((30, 0), 0x00aaaa, 9),
    ((50, 0), 0x999900, 9),
    ((67, 0), 0xff8800, 9),
    ((36, 0), 0x444444, 2),
    ((126, 0), 0xaa5500, 9),
    ((134, 0), 0x660099, 9),
]

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = layout.top_cell().dbbox()
width = 1400
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
