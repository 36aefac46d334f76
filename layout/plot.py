import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, colour, stipple (0 solid, 1 hollow), in drawing order
LAYERS = [
    ((1, 0), 0x80a0a0, 1),  # Activ
    ((5, 0), 0xd04040, 0),  # GatPoly
    ((8, 0), 0x4060ff, 1),  # Metal1
    ((10, 0), 0x40c0ff, 1),  # Metal2
    ((30, 0), 0x40d040, 0),  # Metal3
    ((50, 0), 0xe0a020, 0),  # Metal4
    ((67, 0), 0xa040d0, 1),  # Metal5
    ((36, 0), 0x909090, 1),  # MIM
    ((126, 0), 0xf0f060, 1),  # TopMetal1
]
GAP_UM = 20.0

*sources, png = sys.argv[1:]

# Every block side by side in one layout, bottoms aligned, in the order given
layout = db.Layout()
top = layout.create_cell("blocks")
x = 0.0
for path in sources:
    block = db.Layout()
    block.read(path)
    cell = layout.create_cell(block.top_cell().name)
    cell.copy_tree(block.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

view = lay.LayoutView()
view.show_layout(layout, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image(png, 1200, max(200, int(1200 * box.height() / box.width())))
