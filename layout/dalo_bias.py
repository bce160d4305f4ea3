"""Draws the tail's bias filter (cells/dalo_bias.spice) with klayout.db."""
import sys
from pathlib import Path

import klayout.db as db

from draw import RES_PITCH, Pen, mim, poly_resistor, tap_strip

FILTER_MIM = 89.4
FILTER_RES_L, FILTER_RES_SEGMENTS = 108.0, 3


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    pen = Pen(layout, layout.create_cell("dalo_bias"))

    # Filter capacitor, bottom plate on vss
    mim(pen, 0, 0, FILTER_MIM)
    pen.label("m3", "vss", -0.1, FILTER_MIM / 2)
    pen.label("m4", "vbias", FILTER_MIM / 2, FILTER_MIM / 2)

    # Resistor below, iref head on the left and vbias head on the right
    segment = FILTER_RES_L / FILTER_RES_SEGMENTS
    x0 = (FILTER_MIM - segment) / 2
    y0 = -3.0 - FILTER_RES_SEGMENTS * RES_PITCH
    iref_head, vbias_head = poly_resistor(pen, x0, y0, FILTER_RES_L, FILTER_RES_SEGMENTS)

    x1, y1, x2, y2 = iref_head
    pen.stack(x1, y1 - 0.3, x2, y2, "m1", "m3")
    pen.label("m3", "iref", (x1 + x2) / 2, (y1 + y2) / 2)

    # vbias joins the top plate on met4, clear of the bottom plate's met3
    x1, y1, x2, y2 = vbias_head
    pen.stack(x1, y1, x2, y2 + 0.3, "m1", "m4")
    pen.rect("m4", x1, y1, x2, 1.0)

    # Substrate tap on vss under the resistor, for its body and the plates' substrate
    tap_y = y0 - 2.0
    tx1, ty1, tx2, ty2 = tap_strip(pen, 0.0, x0 + segment + 2.3, tap_y, ptype=False)
    pen.stack(tx1, ty1, tx1 + 2.0, ty2, "m1", "m3")
    pen.rect("m3", tx1, ty1, tx1 + 2.0, 0.0)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_bias.gds"))
