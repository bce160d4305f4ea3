"""Renders every drawn leaf block side by side, at one scale, to doc/blocks.png.

Usage: plot_blocks.py [OUTPUT] with the blocks' GDS in build/layout.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["dalo_bias", "dalo_tail_filter", "dalo_buffer", "dalo_peak", "dalo_prescaler"]
GAP_UM = 15.0

png = sys.argv[1] if len(sys.argv) > 1 else "doc/blocks.png"
layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

layout = db.Layout()
layout.dbu = 0.001
for block in BLOCKS:
    gds = Path("build/layout") / f"{block}.gds"
    if not gds.is_file():
        sys.exit(f"plot_blocks: {gds} is missing (make layout)")
    layout.read(str(gds))

# blocks in a row, bottoms aligned, each named under its outline
top = layout.create_cell("dalo_blocks")
text_layer = layout.layer(71, 5)
x = 0
for block in BLOCKS:
    cell = layout.cell(block)
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    top.shapes(text_layer).insert(db.Text(block, db.Trans(x, -round(8 / layout.dbu))))
    x += box.width() + round(GAP_UM / layout.dbu)
path = Path("build/layout/dalo_blocks.gds")
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(str(path), options)

view = lay.LayoutView()
view.load_layout(str(path), True)
view.load_layer_props(str(layers))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "6")

# the implants and markers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (64, 20)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

Path(png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(png, 1600, 700)
