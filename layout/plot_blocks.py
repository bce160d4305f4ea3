"""Renders every drawn leaf block side by side, at one scale, to doc/blocks.png.

Usage: plot_blocks.py [OUTPUT] with the blocks' GDS in build/layout.
"""
import sys
from pathlib import Path

import klayout.db as db

from plot_layout import render

BLOCKS = ["dalo_bias", "dalo_tail_filter", "dalo_buffer", "dalo_peak", "dalo_prescaler"]
GAP_UM = 15.0

png = sys.argv[1] if len(sys.argv) > 1 else "doc/blocks.png"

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

render(path, png, 1600, 700)
