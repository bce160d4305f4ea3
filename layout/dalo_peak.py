"""Draws the peak detector (cells/dalo_peak.spice) with klayout.db and writes build/layout/dalo_peak.gds."""
import sys
from pathlib import Path

import klayout.db as db

from draw import SD, Pen, mim, mos_row, poly_resistor

# Device sizes, as in cells/dalo_peak.spice
FOLLOWER_W, FOLLOWER_L = 2.0, 0.15
HOLD_MIM = 22.4
LOAD_L, LOAD_SEGMENTS = 32.0, 2


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell("dalo_peak")
    right = Pen(layout, top_cell)
    left = right.mirrored()

    # Followers: one row, tankp left and tankn right of the axis
    # The centre gate is a dummy on vpeak with its contact bar below the row. Adjacent tank gates
    # would need their bars on opposite sides, and the two tank nodes would no longer be mirror images.
    gates = ["vdd", "tankp", "vpeak", "tankn", "vdd"]
    regions = ["vdd", "vdd", "vpeak", "vpeak", "vdd", "vdd"]
    width = len(gates) * (FOLLOWER_L + SD) + SD
    tracks = {"vpeak": (0.1, 0.6), "vss": (0.75, 1.25), "vdd": (1.4, 1.9)}
    pin = (2.4, 3.2)
    y_row = 0.0
    row = mos_row(right, -width / 2, y_row, FOLLOWER_W, FOLLOWER_L, gates, regions,
                  {"tankp": "top", "tankn": "top", "vpeak": "bottom"}, tracks, "vss", ptype=False,
                  reach={"tankp": (-pin[1], None), "tankn": (None, pin[1]), "vss": (-pin[1], pin[1])})

    # centre dummy's gate bus joined to both source stripes
    x1, y1, x2, y2 = row["buses"]["vpeak"]
    right.rect("m1", -0.36, y2 - 0.06, 0.36, y_row + 0.05)

    # tank pins
    for pen, net in ((left, "tankp"), (right, "tankn")):
        x1, y1, x2, y2 = row["buses"][net]
        pen.stack(pin[0], y1, pin[1], y2, "m1", "m3")
        pen.label("m3", net, sum(pin) / 2, (y1 + y2) / 2)

    # vdd pin over the row's centre, narrow to stay clear of the tank buses
    x1, y1, x2, y2 = row["tracks"]["vdd"]
    right.stack(-0.2, y1, 0.2, y2, "m2", "m3")
    right.rect("m3", -0.2, y1, 0.2, row["buses"]["tankn"][3])
    right.label("m3", "vdd", 0, (y1 + y2) / 2)

    # Hold capacitor under the row, bottom plate on vss
    plate_top = y_row - 1.4
    y_mim = plate_top - 0.2 - HOLD_MIM
    mim(right, -HOLD_MIM / 2, y_mim, HOLD_MIM)
    x1, y1, x2, y2 = row["tracks"]["vss"]
    for pen in (left, right):
        pen.stack(pin[0], y1, pin[1], y2, "m2", "m3")
        pen.rect("m3", pin[0], plate_top - 0.5, pin[1], y2)
    right.label("m3", "vss", sum(pin) / 2, plate_top + 0.5)

    # top plate up to the row's sources on met4
    x1, y1, x2, y2 = row["tracks"]["vpeak"]
    right.stack(-0.4, y1, 0.4, y2, "m2", "m4")
    right.rect("m4", -0.4, y_mim + HOLD_MIM - 0.5, 0.4, y2)
    right.label("m4", "vpeak", 0, plate_top + 0.5)

    # Load resistor under the capacitor, both heads on the left
    y_load = y_mim - 0.2 - 2.0 - 1.0 - 0.35
    heads = poly_resistor(right, -LOAD_L / LOAD_SEGMENTS / 2, y_load, LOAD_L, LOAD_SEGMENTS)
    x1, y1, x2, y2 = heads[0]
    right.stack(x1, y1, x2, y2, "m1", "m4")
    right.rect("m4", x1, y1, x2, y_mim + 0.5)
    x1, y1, x2, y2 = heads[1]
    right.stack(x1, y1, x2, y2, "m1", "m3")
    right.rect("m3", x1, y1, x2, y_mim)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_peak.gds"))
