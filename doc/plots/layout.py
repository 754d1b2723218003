# Picture of a drawn block: $PYTHON_EXE doc/plots/layout.py build/gds/cp.gds doc/cp_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout.py GDS PNG")
gds, png = sys.argv[1:]

# SKY130 layer, fill colour
layers = [
    ((64, 20), 0xc8c8c8),   # nwell
    ((65, 20), 0x2e8b57),   # diffusion
    ((66, 20), 0xd03030),   # poly
    ((68, 20), 0x4060ff),   # metal1
    ((69, 20), 0xe040e0),   # metal2
    ((70, 20), 0x20b0b0),   # metal3
    ((71, 20), 0xf0a020),   # metal4
    ((72, 20), 0x909000),   # metal5
    ((89, 44), 0x604020),   # MIM top plate
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, round(height * box.width() / box.height()))
view.save_image(png, width, height)
