"""Draws the tail's bias filter and its power-on kick (cells/dalo_bias.spice) with klayout.db."""
import sys
from pathlib import Path

import klayout.db as db

from draw import RES_PITCH, Pen, mim, mos_row, poly_resistor, tap_strip

FILTER_MIM = 89.4
FILTER_RES_L, FILTER_RES_SEGMENTS = 108.0, 3
RAMP_MIM = 44.7
RAMP_RES_L, RAMP_RES_SEGMENTS = 540.0, 15
KICK_W, KICK_L, KICK_NF = 200.0, 0.15, 20


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    pen = Pen(layout, layout.create_cell("dalo_bias"))

    # Filter capacitor, bottom plate on vdd
    mim(pen, 0, 0, FILTER_MIM)
    pen.label("m3", "vdd", -0.1, FILTER_MIM / 2)
    pen.label("m4", "vbias", FILTER_MIM / 2, FILTER_MIM / 2)

    # Ramp capacitor to its right, top-aligned, bottom plates joined on met3
    x_ramp = FILTER_MIM + 1.6
    y_ramp = FILTER_MIM - RAMP_MIM
    mim(pen, x_ramp, y_ramp, RAMP_MIM)
    pen.rect("m3", FILTER_MIM, y_ramp, x_ramp, FILTER_MIM)

    # Filter resistor below, iref head on the left and vbias head on the right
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
    vss_y = (ty1 - 1.7, ty1 - 0.7)
    pen.rect("m3", tx1, vss_y[0], tx1 + 2.0, ty2)

    # Kick device under the ramp capacitor, vss spine on its right, drains on vbias and sources on vss
    spine = (x_ramp + RAMP_MIM + 1.5, x_ramp + RAMP_MIM + 3.0)
    y_kick = y_ramp - 14.7
    regions = ["vss" if k % 2 == 0 else "vbias" for k in range(KICK_NF + 1)]
    kick = mos_row(pen, x_ramp + 4.0, y_kick, KICK_W / KICK_NF, KICK_L, ["kick"] * KICK_NF, regions,
                   {"kick": "top"}, {"vbias": (1.0, 4.0), "vss": (5.0, 8.0)}, "vss", ptype=False,
                   reach={"kick": (None, x_ramp + RAMP_MIM - 1.0), "vss": (None, spine[1])})

    # gate bus up to the ramp capacitor's top plate
    x1, y1, x2, y2 = kick["buses"]["kick"]
    pen.stack(x1, y1, x1 + 2.0, y2, "m1", "m4")
    pen.rect("m4", x1, y1, x1 + 2.0, y_ramp + 0.5)

    # drains across to the filter capacitor's top plate on met4
    x1, y1, x2, y2 = kick["tracks"]["vbias"]
    pen.stack(x1, y1, x1 + 2.0, y2, "m2", "m4")
    pen.rect("m4", FILTER_MIM - 0.5, y1, x1 + 2.0, y2)

    # Ramp resistor under the kick device, its far head on the gate bus and its near head on vss
    y_res = y_kick - 3.0 - RAMP_RES_SEGMENTS * RES_PITCH
    near, far = poly_resistor(pen, x_ramp + 4.0, y_res, RAMP_RES_L, RAMP_RES_SEGMENTS)
    x1, y1, x2, y2 = far
    pen.stack(x1, y1, x2, y2, "m1", "m3")
    bx1, by1, bx2, by2 = kick["buses"]["kick"]
    pen.stack(bx2 - 1.5, by1, bx2, by2, "m1", "m3")
    pen.rect("m3", min(x1, bx2 - 1.5), y1, max(x2, bx2), by2)

    # vss spine on met3 from the kick's sources and the near head down to the substrate tap
    x1, y1, x2, y2 = kick["tracks"]["vss"]
    pen.stack(spine[0], y1, spine[1], y2, "m2", "m3")
    x1, y1, x2, y2 = near
    pen.stack(x1, y1, x2, y2, "m1", "m2")
    pen.rect("m2", x1, y1, spine[1], y2)
    pen.stack(spine[0], y1, spine[1], y2, "m2", "m3")
    pen.rect("m3", spine[0], vss_y[0], spine[1], kick["tracks"]["vss"][3])
    pen.rect("m3", tx1, vss_y[0], spine[1], vss_y[1])
    pen.label("m3", "vss", (tx1 + spine[1]) / 2, sum(vss_y) / 2)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_bias.gds"))
