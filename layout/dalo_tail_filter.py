"""Draws the tail filter's capacitor C_t (cells/dalo_tail_filter.spice) with klayout.db."""
import sys
from pathlib import Path

import klayout.db as db

from draw import Pen, mim

UNIT_MIM, UNITS = 30.0, 3
GAP = 1.2


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    pen = Pen(layout, layout.create_cell("dalo_tail_filter"))

    # Three units in a row on one met3 bottom plate (vdd), top plates joined on met4 (tail)
    pitch = UNIT_MIM + GAP
    for k in range(UNITS):
        mim(pen, k * pitch, 0, UNIT_MIM)
    right = (UNITS - 1) * pitch + UNIT_MIM
    pen.rect("m3", -0.2, -0.2, right + 0.2, UNIT_MIM + 0.2)
    pen.rect("m4", 0.2, UNIT_MIM - 2.2, right - 0.2, UNIT_MIM - 0.2)

    pen.label("m3", "vdd", -0.1, UNIT_MIM / 2)
    pen.label("m4", "tail", right / 2, UNIT_MIM - 1.2)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_tail_filter.gds"))
