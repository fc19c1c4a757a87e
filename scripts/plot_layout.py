import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
cell = sys.argv[3] if len(sys.argv) > 3 else "pa_core"
width = int(sys.argv[4]) if len(sys.argv) > 4 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
layout = view.cellview(0).layout()
if not layout.has_cell(cell):
    sys.exit(f"plot_layout.py: {gds} has no cell {cell}")
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()

# Fill, implant and marker layers hide the devices, so only the wiring and the device bodies are drawn.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (33, 0), (128, 0),
         (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

box = layout.cell(cell).dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
