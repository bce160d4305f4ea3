"""Draws the tank buffer (cells/dalo_buffer.spice) with klayout.db: dalo_buffer and dalo_buffer_core, two top cells in one GDS."""
import sys
from pathlib import Path

import klayout.db as db

from draw import Pen, mim, mos_row, poly_resistor

# Device sizes, as in cells/dalo_buffer.spice
COUPLING_MIM = 7.0
MIM_X = -0.4                  # keeps the gate stack's met3 1.34 um from the MIM (capm.11)
FEEDBACK_L, FEEDBACK_SEGMENTS = 50.0, 6
N1_W, N1_L, N1_NF = 10.0, 0.15, 2
P1_W, P1_L, P1_NF = 20.0, 0.15, 2
N2_W, N2_L, N2_NF = 8.0, 0.2, 2
P2_W, P2_L, P2_NF = 16.0, 0.35, 2

# Floorplan: input (coupling MIM) on the left, output on the right, feedback resistor below
GATE_STACK = (8.1, 8.8)       # gate node from the MIM top plate down to met1
INVERTER_X = 9.91             # first inverter's diffusion
SECOND_X = 13.06              # output inverter's diffusion
# n rows grow down from their gate bars and p rows up, so the middle stays where it is
N_TOP, Y_PMOS = 9.3, 11.8
DROP = max(N1_W / N1_NF, N2_W / N2_NF) - 2.0
VSS_RAIL = (6.2 - DROP, 6.8 - DROP)
VDD_RAIL = (Y_PMOS + P1_W / P1_NF + 0.5, Y_PMOS + P1_W / P1_NF + 1.1)
RAIL_X = (9.0, 15.6)
OUT_X = (15.7, 16.2)
GATE_LINK = (10.3, 10.75)     # first inverter's gate buses joined
SECOND_LINK = (13.27, 13.67)  # output inverter's gate buses joined
DRAIN_Y = (10.35, 10.85)      # drain across to the output inverter
DRAIN_X = (11.2, 11.6)        # drain line clear of the gate buses, down to the resistor
STRAP = (0.45 - DROP, 1.0 - DROP)  # gap between the drain line and the feedback head


def supply_stripes(pen, row, net, y_from, y_to):
    """Source and tap stripes of a row carried on met1 to a rail."""
    for xc, region in row["stripes"]:
        if region == net:
            pen.rect("m1", xc - 0.13, y_from, xc + 0.13, y_to)


def draw_core(layout, cell):
    pen = Pen(layout, cell)
    mirror = pen.mirrored()

    # Transistor rows, gate bars towards the middle
    n1_regions, p1_regions = ["vss", "drain", "vss"], ["vdd", "drain", "vdd"]
    n2_regions, p2_regions = ["vss", "out", "vss"], ["vdd", "out", "vdd"]
    n1_w, n2_w = N1_W / N1_NF, N2_W / N2_NF
    n1 = mos_row(pen, INVERTER_X, N_TOP - n1_w, n1_w, N1_L, ["gate"] * N1_NF, n1_regions, {"gate": "top"},
                 {"drain": (n1_w - 1.4, n1_w - 0.6)}, "vss", ptype=False, lvt=True, reach={"gate": (GATE_STACK[0], None)})
    p1 = mos_row(pen, INVERTER_X, Y_PMOS, P1_W / P1_NF, P1_L, ["gate"] * P1_NF, p1_regions, {"gate": "bottom"},
                 {"drain": (1.2, 2.8)}, "vdd", ptype=True)
    n2 = mos_row(pen, SECOND_X, N_TOP - n2_w, n2_w, N2_L, ["drain"] * N2_NF, n2_regions, {"drain": "top"},
                 {"out": (n2_w - 1.4, n2_w - 0.6)}, "vss", ptype=False, reach={"out": (None, OUT_X[1])})
    p2 = mos_row(pen, SECOND_X, Y_PMOS, P2_W / P2_NF, P2_L, ["drain"] * P2_NF, p2_regions, {"drain": "bottom"},
                 {"out": (1.2, 2.8)}, "vdd", ptype=True, lvt=True, reach={"out": (None, OUT_X[1])})
    pen.rect("nwell", p1["x0"] - 0.3, Y_PMOS - 1.0, p2["x1"] + 0.3, VDD_RAIL[0])

    # Supply rails on met1, each with a met2 patch for its pin
    pen.rect("m1", RAIL_X[0], VSS_RAIL[0], RAIL_X[1], VSS_RAIL[1])
    pen.rect("m1", RAIL_X[0], VDD_RAIL[0], RAIL_X[1], VDD_RAIL[1])
    # mos_row ends a stripe's met1 inside the diffusion, so the straps start at mid-row
    for row, w in ((n1, n1_w), (n2, n2_w)):
        supply_stripes(pen, row, "vss", VSS_RAIL[0], N_TOP - w + 1.0)
    for row in (p1, p2):
        supply_stripes(pen, row, "vdd", Y_PMOS + 2.0, VDD_RAIL[1])
    pen.stack(13.5, VSS_RAIL[0], 14.5, VSS_RAIL[1], "m1", "m2")
    pen.stack(13.5, VDD_RAIL[0], 14.5, VDD_RAIL[1], "m1", "m2")

    # Gates of each inverter joined across the middle
    for top, bottom, net, (x1, x2) in ((p1, n1, "gate", GATE_LINK), (p2, n2, "drain", SECOND_LINK)):
        pen.rect("m1", x1, bottom["buses"][net][1], x2, top["buses"][net][3])

    # First drain: both tracks, the output stage's gates, and down to the resistor
    drain_top = p1["tracks"]["drain"][3]
    pen.rect("m2", DRAIN_X[0], STRAP[1], DRAIN_X[1], drain_top)
    pen.rect("m2", DRAIN_X[0], DRAIN_Y[0], SECOND_LINK[1], DRAIN_Y[1])
    pen.stack(SECOND_LINK[0], DRAIN_Y[0], SECOND_LINK[1], DRAIN_Y[1], "m1", "m2")

    # Output line on the right edge
    pen.rect("m2", OUT_X[0], n2["tracks"]["out"][1], OUT_X[1], p2["tracks"]["out"][3])

    # Coupling MIM: bottom plate is the input, top plate the gate
    y_mim = 6.8
    mim(pen, MIM_X, y_mim, COUPLING_MIM)
    bus = n1["buses"]["gate"]
    pen.rect("m4", MIM_X + COUPLING_MIM - 0.5, bus[1], GATE_STACK[1], bus[3])
    pen.stack(GATE_STACK[0], bus[1], GATE_STACK[1], bus[3], "m1", "m4")

    # Input pin on met4 beside the bottom plate, where a tank trunk lands
    pin_y = y_mim + COUPLING_MIM / 2
    pen.rect("m3", MIM_X - 1.4, pin_y - 0.4, MIM_X - 0.2, pin_y + 0.4)
    pen.stack(MIM_X - 1.4, pin_y - 0.4, MIM_X - 0.7, pin_y + 0.4, "m3", "m4")

    # Feedback resistor, drawn mirrored so that both heads sit under the first inverter
    heads = poly_resistor(mirror, -9.5, -DROP, FEEDBACK_L, FEEDBACK_SEGMENTS)
    feedback, gate = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in heads]
    pen.rect("m1", GATE_STACK[1] - 0.3, gate[3] - 0.3, gate[0] + 0.1, gate[3])
    pen.rect("m1", GATE_STACK[1] - 0.3, gate[3] - 0.3, GATE_STACK[1], bus[3])
    pen.stack(*feedback, "m1", "m2")

    x1, y1, x2, y2 = feedback
    return {"in": ("m4", MIM_X - 1.05, pin_y),
            "out": ("m2", sum(OUT_X) / 2, (n2["tracks"]["out"][1] + p2["tracks"]["out"][3]) / 2),
            "vss": ("m2", 14.0, sum(VSS_RAIL) / 2), "vdd": ("m2", 14.0, sum(VDD_RAIL) / 2),
            "drain": ("m2", sum(DRAIN_X) / 2, STRAP[1] + 0.3),
            "feedback": ("m2", (x1 + x2) / 2, (y1 + y2) / 2)}


def label_ports(pen, spots, names):
    for name in names:
        layer, x, y = spots[name]
        pen.label(layer, name, x, y)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001

    core = layout.create_cell("dalo_buffer_core")
    place = draw_core(layout, core)
    label_ports(Pen(layout, core), place, ["vdd", "vss", "in", "out", "drain", "feedback"])

    # The buffer is the core drawn again with the strap that closes the self-bias loop,
    # flat, so each top cell is checked and extracted on its own.
    buffer = layout.create_cell("dalo_buffer")
    place = draw_core(layout, buffer)
    pen = Pen(layout, buffer)
    pen.rect("m2", DRAIN_X[0], STRAP[0] - 0.1, DRAIN_X[1], STRAP[1] + 0.1)
    label_ports(pen, place, ["vdd", "vss", "in", "out"])

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_buffer.gds"))
