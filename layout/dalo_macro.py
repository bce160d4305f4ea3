"""Places the drawn blocks of cells/dalo_macro.spice, wires them and writes build/layout/dalo_macro.gds."""
import re
import sys
from pathlib import Path

import klayout.db as db

from draw import Pen, tap_ring

BLOCKS = Path(__file__).resolve().parent.parent / "build" / "layout"
FEED_CELL = Path(__file__).resolve().parent.parent / "cells" / "dalo_feed.spice"
DRAWING = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# Sheet resistance of met4 and met5 in ohm/sq, from the kit's Magic tech file
SHEETS = {"low": (0.038, 0.021), "nominal": (0.047, 0.029), "high": (0.056, 0.036)}
FEED_BUDGET = 0.15

# Core geometry, as drawn by layout/dalo_core.py; check_core() holds it to the drawn core
TRUNK = (16.0, 22.0)              # met4 tank trunk, tankn; tankp mirrored
TRUNK_Y = (-132.6, 29.29)         # bank end, pairs' end
CORE_TOP, CORE_BOTTOM, CORE_EDGE = 78.59, -162.6, 75.4
PMOS_Y, NMOS_Y = (0.0, 28.39), (-11.9, -8.5)
FIXED_MIM_Y = (-40.1, -13.9)
RAIL_Y = (76.59, 78.59)           # core's vdd rail, met3
VSS_STRAP_Y, VDD_STRAP_Y = (-157.8, -157.2), (-159.0, -158.4)
VBIAS_Y = 60.0                    # on the tail's gate line, whose x comes from the core's pin
VBIAS_LANE = -52.0                # vbias on met5, well clear of the tankp feed
IREF_Y = 37.3                     # on the diode's line just above the tail's bar, in every diode row
TOP_BAR, TAIL_BAR = (32.89, 34.39), (34.99, 36.49)
VTUNE_Y, VTUNE_END = (30.79, 32.29), 46.0
BANK_X = {"bank0": -2.4, "bank1": -1.2, "bank2": 1.2}
BANK_BOTTOM = -133.6
PLATE_LABELS = {"xcore_b2u0_platep": (-11.25, -87.2), "xcore_b2u0_platen": (11.25, -87.2)}

# Tank capacitance a node at code 3 and mid-tune, in pF, for the feed's weighting. The plan's
# 1.10 pF of both pairs is split by gate area, 0.8 beside the PMOS rows and 0.3 at the NMOS
# row, and the varactor's 0.33 at mid-tune lies beside the PMOS rows too. The MIMs come from
# their drawn area at 2 fF/um2.
MIM_DENSITY = 2.0e-3
PMOS_AND_VARACTOR, NMOS = 1.10, 0.30
CODE3_UNITS, OFF_UNIT = 3, 0.03
CORE_WIRING, LOADS = 0.447, 0.10

# Tank feed on met5: pin and feed from the top edge, clear of the tail's bars, then a strap
# over the trunk as far as the fixed MIM. Each piece is (bottom, top) and (left, right), pairs'
# end first. Over the varactors the strap keeps to the trunk, clear of their vtune and vdd
# tracks; beside the NMOS pair and over the fixed MIM only the tank lies under it. Along the
# bank the trunk carries little current, and a strap there added more capacitance than it saved.
FEED_X = (14.0, 38.5)
STRAPS = [((PMOS_Y[0], TRUNK_Y[1]), (16.0, 22.5)),
          ((FIXED_MIM_Y[0], PMOS_Y[0]), (16.0, 38.5))]

# Straps on met5 down both sides
VSS_X, VDD_X = (72.0, 75.0), (76.6, 79.6)
IREF_X = (-81.5, -80.7)
EDGE = 81.5

ROW_GAP = 4.0


def read_block(layout, name, top=None):
    """Copies a drawn block's top cell into layout and returns it with its pin boxes in um."""
    source = db.Layout()
    source.read(str(BLOCKS / f"{name}.gds"))
    cell = source.cell(top or name)
    if cell is None:
        raise SystemExit(f"dalo_macro: {name}.gds has no cell {top or name}")
    target = layout.create_cell(top or name)
    target.copy_tree(cell)
    pins = {}
    for metal, spec in LABEL.items():
        texts = [shape for shape in cell.shapes(source.layer(*spec)).each() if shape.is_text()]
        if not texts:
            continue
        drawn = db.Region(cell.begin_shapes_rec(source.layer(*DRAWING[metal]))).merged()
        for shape in texts:
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found = drawn.interacting(probe)
            if found.is_empty():
                raise SystemExit(f"dalo_macro: label {shape.text.string} of {name} is on no {metal}")
            pins[shape.text.string] = (metal, found.bbox().to_dtype(source.dbu), found)
    return target, pins


class Placed:
    """A block placed with a transformation in um; its pins come back placed."""

    def __init__(self, top, cell, pins, trans):
        self.pins, self.trans = pins, trans
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pin(self, name):
        metal, box, _ = self.pins[name]
        placed = self.trans * box
        return metal, (placed.left, placed.bottom, placed.right, placed.top)

    def box(self, name):
        return self.pin(name)[1]

    def hold(self, name, x1, y1, x2, y2):
        """Stops unless the box, in the macro's um, lies wholly on the pin's own metal."""
        _, _, drawn = self.pins[name]
        local = (self.trans.inverted() * db.DBox(x1, y1, x2, y2)).to_itype(0.001)
        if not (db.Region(local) - drawn).is_empty():
            raise SystemExit(f"dalo_macro: ({x1:.2f}, {y1:.2f}) ({x2:.2f}, {y2:.2f}) is not wholly on {name}")


def feed_resistance(core_mims, sheet_m4, sheet_m5):
    """The tank path's series resistance a side, in ohm, weighted by where the capacitance sits.

    Each 0.1 um of the path carries the current of the capacitance beyond it, so its loss
    counts with (C_beyond / C_total) squared, as a series resistor at the entry would.
    """
    step = 0.1
    charges = [(y, OFF_UNIT) for y in core_mims["off"]] + [(y, c) for y, c in core_mims["on"]]
    charges.append((sum(FIXED_MIM_Y) / 2, core_mims["fixed"]))
    charges.append((TRUNK_Y[0], LOADS))
    spread = [(PMOS_Y, PMOS_AND_VARACTOR), (NMOS_Y, NMOS), (TRUNK_Y, CORE_WIRING)]
    total = sum(c for _, c in charges) + sum(c for _, c in spread)

    def beyond(y):
        held = sum(c for position, c in charges if position < y)
        for (low, high), c in spread:
            held += c * min(max((y - low) / (high - low), 0.0), 1.0)
        return held

    resistance = 0.0
    # feed from the pin to the trunk's top end, met5 alone
    resistance += sheet_m5 * (CORE_TOP - TRUNK_Y[1]) / (FEED_X[1] - FEED_X[0]) * (beyond(TRUNK_Y[1]) / total) ** 2
    # along the trunk, met4 and the met5 strap in parallel
    y = TRUNK_Y[1]
    while y > TRUNK_Y[0] + 1e-9:
        strap = [x for (low, high), x in STRAPS if low - 1e-9 <= y - step / 2 <= high + 1e-9]
        conductance = (TRUNK[1] - TRUNK[0]) / sheet_m4 + sum(x2 - x1 for x1, x2 in strap) / sheet_m5
        resistance += step / conductance * (beyond(y - step / 2) / total) ** 2
        y -= step
    return resistance, total


def core_capacitance(layout, core):
    """MIM capacitance on the tankn side of the core by position: fixed MIM and bank units."""
    region = db.Region(core.begin_shapes_rec(layout.layer(89, 44)))
    units = []
    fixed = 0.0
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.left < 0:
            continue
        capacitance = box.width() * box.height() * MIM_DENSITY
        if box.width() > 20:
            fixed = capacitance
        else:
            units.append((box.center().y, capacitance))
    units.sort(reverse=True)   # bit 0 on top, then bit 1, then bit 2
    return {"fixed": fixed, "on": units[:CODE3_UNITS], "off": [y for y, _ in units[CODE3_UNITS:]]}


def check_core(core, outline):
    """Stops where the drawn core no longer matches the geometry that this script wires to."""
    drawn = {
        "outline": ((outline.bottom, outline.top, outline.right), (CORE_BOTTOM, CORE_TOP, CORE_EDGE)),
        "tankn trunk": (core.box("tankn")[0:2] + (core.box("tankn")[3],), (TRUNK[0], TRUNK_Y[0], TRUNK_Y[1])),
        "top bar": (core.box("top")[1::2], TOP_BAR),
        "tail bar": (core.box("tail")[1::2], TAIL_BAR),
        "vtune bar": (core.box("vtune")[1::2], VTUNE_Y),
    }
    for net, x in BANK_X.items():
        x1, _, x2, y2 = core.box(net)
        drawn[net] = (((x1 + x2) / 2, core.box(net)[1]), (x, BANK_BOTTOM))
    for net, (x, y) in PLATE_LABELS.items():
        core.hold(net.removeprefix("xcore_"), x - 0.05, y - 0.05, x + 0.05, y + 0.05)
    for what, (found, expected) in drawn.items():
        if any(abs(a - b) > 0.001 for a, b in zip(found, expected)):
            raise SystemExit(f"dalo_macro: the core's {what} is at {found}, not at {expected}")


def deck_resistance():
    match = re.search(r"^r1\s+\S+\s+\S+\s+(\S+)", FEED_CELL.read_text(), re.M)
    if not match:
        raise SystemExit(f"dalo_macro: no r1 in {FEED_CELL}")
    return float(match[1])


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dalo_macro")
    right = Pen(layout, top)
    left = right.mirrored()

    core_cell, core_pins = read_block(layout, "dalo_core")
    bias_cell, bias_pins = read_block(layout, "dalo_bias")
    buffer_cell, buffer_pins = read_block(layout, "dalo_buffer")
    peak_cell, peak_pins = read_block(layout, "dalo_peak")
    prescaler_cell, prescaler_pins = read_block(layout, "dalo_prescaler")

    # Core at the origin, its pairs' end towards the top edge where the inductor lands
    core = Placed(top, core_cell, core_pins, db.DCplxTrans())
    check_core(core, core_cell.dbbox())

    # Row under the core: peak detector on the axis, buffers under the trunks' ends, and the
    # prescalers turned upright in the corners inside their own tap rings
    row_top = CORE_BOTTOM - ROW_GAP
    peak = Placed(top, peak_cell, peak_pins, db.DCplxTrans(0, row_top - peak_cell.dbbox().top))
    _, in_box, _ = buffer_pins["in"]
    landing = in_box.left - 1.2
    buffer_y = row_top - 1.0 - buffer_cell.dbbox().top
    buffer_n = Placed(top, buffer_cell, buffer_pins, db.DCplxTrans(sum(TRUNK) / 2 - (landing + in_box.left) / 2, buffer_y))
    buffer_p = Placed(top, buffer_cell, buffer_pins,
                      db.DCplxTrans(1, 180, True, -(sum(TRUNK) / 2 - (landing + in_box.left) / 2), buffer_y))
    prescaler_x, prescaler_y = 44.83, row_top - 4.0
    dummy = Placed(top, prescaler_cell, prescaler_pins, db.DCplxTrans(1, 270, False, prescaler_x, prescaler_y))
    prescaler = Placed(top, prescaler_cell, prescaler_pins, db.DCplxTrans(1, 270, True, -prescaler_x, prescaler_y))
    upright = dummy.trans * prescaler_cell.dbbox()
    ring_x = (upright.left - 1.5, upright.right + 1.5)
    ring_y = (upright.bottom - 1.5, upright.top + 1.5)
    for pen in (right, left):
        tap_ring(pen, ring_x[0], ring_y[0], ring_x[1], ring_y[1])
    row_bottom = ring_y[0] - 0.4

    # Bias filter under the row, centred
    bias_top = row_bottom - ROW_GAP
    outline = bias_cell.dbbox()
    bias = Placed(top, bias_cell, bias_pins, db.DCplxTrans(-outline.center().x, bias_top - outline.top))
    bottom = bias_top - outline.height()

    # Tank feed: the pins and the feed on met5 from the top edge, the strap over the trunks
    for pen, net in ((right, "ln"), (left, "lp")):
        pen.rect("m5", FEED_X[0], TRUNK_Y[1] - 0.5, FEED_X[1], CORE_TOP)
        pen.label("m5", net, sum(FEED_X) / 2, CORE_TOP - 1.0)
        for (low, high), (x1, x2) in STRAPS:
            pen.rect("m5", x1, low, x2, high)
        # Magic takes a via4 at the fixed MIM's edge for a MIM contact, so the cuts stop short of it
        pen.cuts("via4", TRUNK[0], STRAPS[-1][0][0] + 1.5, TRUNK[1], TRUNK_Y[1], 0.8, 0.8, 0.32)

    # Tank down from the trunks' bank ends on met5 past the bank's lines, then on met4 to the
    # buffers' inputs and the detector. Over the buffer the met4 keeps clear of its coupling MIM.
    x1, in_bottom, x2, in_top = buffer_n.box("in")
    step_y = TRUNK_Y[0] - 9.0
    descent = (x2 - 2.0, x2)    # the loads' own current only, so kept narrow
    for pen, net in ((right, "tankn"), (left, "tankp")):
        # joined under the trunk's end, clear of the last bank unit's MIM
        pen.rect("m5", descent[0], step_y, descent[1], TRUNK_Y[0])
        pen.stack(descent[0], TRUNK_Y[0] - 1.7, descent[1], TRUNK_Y[0], "m4", "m5")
        pen.stack(descent[0], step_y, descent[1], step_y + 1.6, "m4", "m5")
        pen.rect("m4", descent[0], in_bottom, descent[1], step_y + 1.6)
        px1, py1, px2, py2 = peak.box(net)
        px1, px2 = sorted((abs(px1), abs(px2)))
        pen.stack(px1, py1, px2, py2, "m3", "m4")
        pen.rect("m4", px1, py1, descent[0] + 0.5, py2)

    # vtune out to the right edge, the bank's lines out to the right edge under the bank
    right.rect("m4", VTUNE_END, VTUNE_Y[0], EDGE, VTUNE_Y[1])
    right.label("m4", "vtune", EDGE - 0.5, sum(VTUNE_Y) / 2)
    for k, (net, x) in enumerate(BANK_X.items()):
        y = BANK_BOTTOM - 2.4 - 1.2 * k
        right.rect("m3", x - 0.3, y, x + 0.3, BANK_BOTTOM + 0.5)
        right.stack(x - 0.3, y, x + 0.3, y + 0.6, "m3", "m4")
        right.rect("m4", x - 0.3, y, EDGE, y + 0.6)
        right.label("m4", net, EDGE - 0.5, y + 0.3)

    # The tail's drain and the pairs' sources are one net without the tail filter
    right.rect("m4", -12.5, TOP_BAR[0], -11.5, TAIL_BAR[1])
    right.label("m4", "tail", -12.0, sum(TAIL_BAR) / 2)
    for net, (x, y) in PLATE_LABELS.items():
        right.label("m3", net, x, y)

    # vbias from the filter's plate, where no MIM lies under it, across and up to the tail's gate line
    x1, y1, x2, y2 = core.box("vbias")
    vbias_x = (x1 + x2) / 2
    landing = (bias.trans.disp.x + 92.3, bias.trans.disp.y + 31.75)
    bias.hold("vbias", landing[0] - 0.6, landing[1] - 0.6, landing[0] + 2.6, landing[1] + 2.1)
    right.stack(landing[0], landing[1], landing[0] + 2.0, landing[1] + 1.5, "m4", "m5")
    right.rect("m5", VBIAS_LANE - 0.8, landing[1], landing[0] + 2.0, landing[1] + 1.6)
    right.rect("m5", VBIAS_LANE - 0.8, landing[1], VBIAS_LANE + 0.8, VBIAS_Y + 0.8)
    right.stack(VBIAS_LANE - 0.8, VBIAS_Y - 0.8, VBIAS_LANE + 0.8, VBIAS_Y + 0.8, "m4", "m5")
    right.rect("m4", VBIAS_LANE - 0.8, VBIAS_Y - 0.4, vbias_x + 0.4, VBIAS_Y + 0.4)
    right.stack(vbias_x - 0.4, VBIAS_Y - 0.4, vbias_x + 0.4, VBIAS_Y + 0.4, "m3", "m4")
    right.label("m5", "vbias", VBIAS_LANE, VBIAS_Y - 5.0)

    # iref from the filter's pin along the left edge to the mirror diode's line in the core
    x1, y1, x2, y2 = bias.box("iref")
    right.stack(x1, y1, x2, y2, "m3", "m4")
    right.rect("m4", IREF_X[0], y1, x2, y2)
    right.rect("m4", IREF_X[0], y1, IREF_X[1], IREF_Y + 0.4)
    # narrow where it passes under the tankp feed
    right.rect("m4", IREF_X[0], IREF_Y - 0.2, 0.5, IREF_Y + 0.2)
    right.stack(-0.4, IREF_Y - 0.4, 0.4, IREF_Y + 0.4, "m3", "m4")
    right.label("m4", "iref", sum(IREF_X) / 2, y1 + 1.0)

    # vpeak out to the right edge under the buffer
    x1, y1, x2, y2 = peak.box("vpeak")
    vpeak_y = peak.trans.disp.y - 20.0
    right.rect("m4", 10.0, vpeak_y - 0.4, EDGE, vpeak_y + 0.4)
    right.label("m4", "vpeak", EDGE - 0.5, vpeak_y)

    # Buffer outputs over the ring's top side into the prescalers' clock pins
    for pen, placed, partner in ((right, buffer_n, dummy), (left, buffer_p, prescaler)):
        x1, y1, x2, y2 = placed.box("out")
        x1, x2 = sorted((abs(x1), abs(x2)))
        cx1, cy1, cx2, cy2 = partner.box("clk")
        cx1, cx2 = sorted((abs(cx1), abs(cx2)))
        lane = x2 + 0.4
        middle = (y1 + y2) / 2
        pen.rect("m2", x2 - 0.25, middle - 0.3, lane + 0.5, middle + 0.3)
        pen.rect("m2", lane, y1, lane + 0.5, row_top - 0.3)
        pen.rect("m2", lane, row_top - 0.8, cx2, row_top - 0.3)
        pen.rect("m2", cx1, cy1, cx2, row_top - 0.3)

    # div out below the ring to the left edge
    x1, y1, x2, y2 = prescaler.box("div")
    lane = ring_y[0] - 2.0
    right.rect("m2", x1, lane, x2, y2)
    right.rect("m2", -EDGE, lane, x2, lane + 0.6)
    right.label("m2", "div", -EDGE + 0.5, lane + 0.3)

    # Supplies: met5 straps down both sides, joined to the core's rail at the top and to
    # its vss strap at the bottom, and to every block's pins on met4 stubs
    for pen in (right, left):
        pen.rect("m5", VDD_X[0], bottom, VDD_X[1], CORE_TOP)
        pen.rect("m3", CORE_EDGE - 0.5, RAIL_Y[0], VDD_X[1], RAIL_Y[1])
        pen.stack(VDD_X[0], RAIL_Y[0], VDD_X[1], RAIL_Y[1], "m3", "m5")
        # inside the core's outer met3 lines, then out on met4 under the strap
        pen.rect("m5", VSS_X[0], bottom, VSS_X[1], VSS_STRAP_Y[1] + 1.0)
        pen.stack(66.5, VSS_STRAP_Y[0], 69.5, VSS_STRAP_Y[1], "m2", "m4")
        pen.rect("m4", 66.5, VSS_STRAP_Y[0] - 0.3, VSS_X[1], VSS_STRAP_Y[1] + 0.9)
        pen.cuts("via4", VSS_X[0], VSS_STRAP_Y[0] - 0.3, VSS_X[1], VSS_STRAP_Y[1] + 0.9, 0.8, 0.8, 0.32)
    def to_strap(pen, metal, x1, y1, x2, y2, strap):
        """A stub on metal from a pin box to a strap, and a via stack up to met5 under the strap."""
        pen.rect(metal, x1, y1, strap[1], y2)
        middle = (y1 + y2) / 2
        pen.stack(strap[0], min(y1, middle - 0.75), strap[1], max(y2, middle + 0.75), metal, "m5")

    for pen, placed, partner in ((right, buffer_n, dummy), (left, buffer_p, prescaler)):
        for net, strap in (("vdd", VDD_X), ("vss", VSS_X)):
            x1, y1, x2, y2 = placed.box(net)
            x1, x2 = sorted((abs(x1), abs(x2)))
            pen.stack(x1, y1, x2, y2, "m2", "m4")
            to_strap(pen, "m4", x1, y1, x2, y2, strap)
        x1, y1, x2, y2 = partner.box("vdd")
        x1, x2 = sorted((abs(x1), abs(x2)))
        to_strap(pen, "m3", x1, y1, x2, y2, VDD_X)
        x1, y1, x2, y2 = partner.box("vss")
        x1, x2 = sorted((abs(x1), abs(x2)))
        to_strap(pen, "m3", x1, y1, x2, y2, VSS_X)
        ring_bottom = ring_y[0]
        to_strap(pen, "m1", ring_x[1], ring_bottom - 0.3, ring_x[1] + 0.3, ring_bottom + 0.3, VSS_X)

    # Detector's supplies up to the core's vdd and vss straps
    x1, y1, x2, y2 = peak.box("vdd")
    right.stack(-0.6, y1, 0.6, row_top + 0.2, "m3", "m4")
    right.stack(-0.8, row_top - 1.44, 0.8, row_top + 0.2, "m4", "m5")
    # met3 stays short here, under the core's vss line
    landing = (VDD_STRAP_Y[1] - 2.0, VDD_STRAP_Y[1])
    right.rect("m5", -0.8, row_top - 1.44, 0.8, landing[1] - 0.5)
    right.stack(-0.8, VDD_STRAP_Y[0], 0.8, VDD_STRAP_Y[1], "m2", "m4")
    right.stack(-0.8, landing[0], 0.8, landing[1] - 0.5, "m4", "m5")
    right.rect("m4", -0.8, landing[0], 0.8, landing[1])
    x1, y1, x2, y2 = peak.box("vss")
    for pen in (right, left):
        pen.rect("m3", 7.7, y2 - 1.0, 8.3, VSS_STRAP_Y[1])
        pen.cuts("via2", 7.7, VSS_STRAP_Y[0], 8.3, VSS_STRAP_Y[1], 0.2, 0.2)

    # Filter's supplies: its vdd plate out to both vdd straps, its vss frame to both vss straps
    x1, y1, x2, y2 = bias.box("vdd")
    plate_y = bias.trans.disp.y + 44.7
    for pen in (right, left):
        to_strap(pen, "m3", 60.0, plate_y - 0.5, 60.0, plate_y + 0.5, VDD_X)
    bias.hold("vdd", 59.5, plate_y - 0.2, 60.0, plate_y + 0.5)
    bias.hold("vdd", -60.0, plate_y - 0.2, -59.5, plate_y + 0.5)
    frame_right = bias.trans.disp.x + 137.2
    to_strap(right, "m3", frame_right, bias.trans.disp.y + 20.0, frame_right, bias.trans.disp.y + 21.0, VSS_X)
    to_strap(left, "m3", -(bias.trans.disp.x + 2.0), bias.trans.disp.y - 10.0, -(bias.trans.disp.x + 2.0), bias.trans.disp.y - 8.0, VSS_X)
    bias.hold("vss", frame_right, bias.trans.disp.y + 20.0, frame_right + 1.0, bias.trans.disp.y + 21.0)
    bias.hold("vss", bias.trans.disp.x, bias.trans.disp.y - 10.0, bias.trans.disp.x + 2.0, bias.trans.disp.y - 8.0)

    right.label("m5", "vdd", sum(VDD_X) / 2, bottom + 1.0)
    right.label("m5", "vss", sum(VSS_X) / 2, bottom + 1.0)

    # Tank path's resistance a side at the tech file's sheet values
    mims = core_capacitance(layout, core_cell)
    figures = {corner: feed_resistance(mims, *sheets)[0] for corner, sheets in SHEETS.items()}
    print("tank path's resistance a side: " + ", ".join(f"{value:.4f} ohm {corner}" for corner, value in figures.items())
          + f" (budget {FEED_BUDGET} ohm)")
    in_deck = deck_resistance()
    if in_deck < figures["high"] - 5e-4:
        raise SystemExit(f"dalo_macro: {FEED_CELL.name} holds {in_deck} ohm, under the high figure {figures['high']:.4f}")

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_macro.gds"))
