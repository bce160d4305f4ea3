"""Draws the DALO core (cells/dalo_core.spice) with klayout.db and writes build/layout/dalo_core.gds."""
import sys
from pathlib import Path

import klayout.db as db

# Device sizes, as in cells/dalo_core.spice
NMOS_PAIR_W, NMOS_PAIR_L, NMOS_PAIR_NF = 100, 0.25, 20   # each of xmn1, xmn2
PMOS_PAIR_W, PMOS_PAIR_NF = 512, 104      # each of xmp1, xmp2
PMOS_PAIR_ROWS = 4
TAIL_W, TAIL_L, TAIL_NF, TAIL_COUNT = 700, 1.0, 70, 2   # one row for each instance
VARACTOR_W, VARACTOR_NF, VARACTOR_ROWS = 1000, 200, 4
FIXED_MIM = 26.2
UNIT_MIM = 10.0
SWITCH_W, SWITCH_NF = 40, 8
PULLDOWN_W = 1.0
GATE_L = 0.15
RES_W = 0.35
UNIT_RES_L, UNIT_RES_SEGMENTS = 105.0, 3
DIVIDER_RES_L, DIVIDER_RES_SEGMENTS = 300.0, 3
BANK_BITS = (1, 2, 4)                     # units for bank0, bank1, bank2

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
    "rpm": (86, 20),
}
LABELS = {"m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# Cuts: size, spacing, and the enclosure we give on both metals
CUTS = {"li": ("mcon", 0.17, 0.19), "m1": ("via1", 0.15, 0.17), "m2": ("via2", 0.2, 0.2), "m3": ("via3", 0.2, 0.2)}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUT_MARGIN = 0.1

# Transistor row rules
SD = 0.31              # source/drain stripe between gates
STRIP = 0.26           # met1 stripe over a source/drain, wide enough for via1
BAR_GAP, BAR_H = 0.22, 0.33
BUS_H = 0.6
TAP_GAP, TAP_W = 0.4, 0.41
STRIP_DROP = 1.4       # body tap strip centre below the diffusion
RES_PITCH = 1.0        # poly resistor segments

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws boxes in um into one cell, mirrored about x = 0 when sx is -1."""

    def __init__(self, layout, cell, sx=1):
        self.layout, self.cell, self.sx = layout, cell, sx
        self.index = {name: layout.layer(*spec) for name, spec in {**LAYERS, **{f"{k}.label": v for k, v in LABELS.items()}}.items()}

    def mirrored(self):
        return Pen(self.layout, self.cell, -self.sx)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1 * self.sx, x2 * self.sx))
        y1, y2 = sorted((y1, y2))
        box = db.Box(*(round(snap(v) * 1000) for v in (x1, y1, x2, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[f"{layer}.label"]).insert(db.Text(text, db.Trans(round(snap(x * self.sx) * 1000), round(snap(y) * 1000))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin=CUT_MARGIN):
        """Fills a box with square cuts, centred."""
        x1, x2 = sorted((x1, x2))
        nx = int((x2 - x1 - 2 * margin + space + 1e-6) // (size + space))
        ny = int((y2 - y1 - 2 * margin + space + 1e-6) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {layer} in ({x1}, {y1}) ({x2}, {y2})")
        pitch = size + space
        left = (x1 + x2 - (nx * pitch - space)) / 2
        bottom = (y1 + y2 - (ny * pitch - space)) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal boxes from low to high with cut arrays between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            cut, size, space = CUTS[metal]
            self.cuts(cut, x1, y1, x2, y2, size, space)


# MOS finger row

def column(start, stop, size, space, margin):
    """Centred positions of cuts along one stripe."""
    count = int((stop - start - 2 * margin + space + 1e-6) // (size + space))
    span = count * (size + space) - space
    first = (start + stop - span) / 2
    return [snap(first + k * (size + space)) for k in range(count)]


def mos_row(pen, x0, y0, w, l, gates, regions, sides, tracks, body, ptype, lvt=False, reach=None, strip=False):
    """One row of fingers with the diffusion from x0 and y0.

    gates[i] is the net of finger i, regions[j] the net of the stripe left of finger j.
    sides[net] puts a gate net's poly bars and met1 bus on "top" or "bottom".
    tracks[net] = (bottom, top) of its met2 bus over the diffusion, relative to y0.
    reach[net] = (left, right) extends a met2 track or met1 gate bus to these x (None leaves a side).
    strip adds a body tap along the bottom, under the gate bars, with its met1 returned as "strip".
    """
    reach = reach or {}
    pitch = l + SD
    n = len(gates)
    x_end = x0 + n * pitch + SD
    tap_left, tap_right = x0 - TAP_GAP - TAP_W, x_end + TAP_GAP + TAP_W
    pen.rect("diff", x0, y0, x_end, y0 + w)
    pen.rect("psdm" if ptype else "nsdm", x0 - 0.2, y0 - 0.125, x_end + 0.2, y0 + w + 0.125)
    if lvt:
        pen.rect("lvtn", x0 - 0.2, y0 - 0.2, x_end + 0.2, y0 + w + 0.2)

    licons = column(y0, y0 + w, 0.17, 0.17, 0.06)
    li_bottom, li_top = licons[0] - 0.08, licons[-1] + 0.17 + 0.08
    mcons = column(li_bottom, li_top, 0.17, 0.19, 0.0)
    m1_bottom, m1_top = mcons[0] - 0.06, mcons[-1] + 0.17 + 0.06

    def stripe(xc, net):
        for y in licons:
            pen.rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
        pen.rect("li", xc - 0.085, li_bottom, xc + 0.085, li_top)
        for y in mcons:
            pen.rect("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
        low, high = m1_bottom, m1_top
        if net in tracks:
            bottom, top = tracks[net]
            vias = column(y0 + bottom, y0 + top, 0.15, 0.17, CUT_MARGIN)
            for y in vias:
                pen.rect("via1", xc - 0.075, y, xc + 0.075, y + 0.15)
            low, high = min(low, vias[0] - 0.09), max(high, vias[-1] + 0.15 + 0.09)
        pen.rect("m1", xc - STRIP / 2, low, xc + STRIP / 2, high)

    centres = [x0 + j * pitch + SD / 2 for j in range(n + 1)]
    for xc, net in zip(centres, regions):
        stripe(xc, net)

    # body taps at both ends
    for left in (tap_left, x_end + TAP_GAP):
        pen.rect("tap", left, y0, left + TAP_W, y0 + w)
        pen.rect("nsdm" if ptype else "psdm", left - 0.2, y0 - 0.125, left + TAP_W + 0.2, y0 + w + 0.125)
        stripe(left + TAP_W / 2, body)

    # gates, joined in runs of the same net by a contacted poly bar
    runs, start = [], 0
    for i in range(1, n + 1):
        if i == n or gates[i] != gates[start]:
            runs.append((start, i - 1, gates[start]))
            start = i
    gate_x = [x0 + SD + i * pitch for i in range(n)]
    buses, npc = {}, {}
    for first, last, net in runs:
        side = sides.get(net)
        if side is None:  # a dummy: bar opposite its neighbour, tied to the end stripe
            neighbour = gates[last + 1] if first == 0 else gates[first - 1]
            side = "bottom" if sides[neighbour] == "top" else "top"
        x1, x2 = gate_x[first], gate_x[last] + l
        if x2 - x1 < 0.27:
            x1, x2 = (x1 + x2) / 2 - 0.135, (x1 + x2) / 2 + 0.135
        if side == "top":
            bar1, bar2 = y0 + w + BAR_GAP, y0 + w + BAR_GAP + BAR_H
        else:
            bar1, bar2 = y0 - BAR_GAP - BAR_H, y0 - BAR_GAP
        for i in range(first, last + 1):
            if side == "top":
                pen.rect("poly", gate_x[i], y0 - 0.13, gate_x[i] + l, bar2)
            else:
                pen.rect("poly", gate_x[i], bar1, gate_x[i] + l, y0 + w + 0.13)
        pen.rect("poly", x1, bar1, x2, bar2)
        licon_y = (bar1 + bar2) / 2 - 0.085
        for x in column(x1, x2, 0.17, 0.17, 0.05):
            pen.rect("licon", x, licon_y, x + 0.17, licon_y + 0.17)
        pen.rect("li", x1, bar1, x2, bar2)
        old = npc.get(side, (x1, x2, licon_y))
        npc[side] = (min(old[0], x1), max(old[1], x2), licon_y)
        if net in sides:
            for x in column(x1, x2, 0.17, 0.19, 0.0):
                pen.rect("mcon", x, licon_y, x + 0.17, licon_y + 0.17)
            bus1, bus2 = (licon_y - 0.06, licon_y - 0.06 + BUS_H) if side == "top" else (licon_y + 0.23 - BUS_H, licon_y + 0.23)
            old = buses.get(net, (x1 - 0.06, x2 + 0.06, bus1, bus2))
            buses[net] = (min(old[0], x1 - 0.06), max(old[1], x2 + 0.06), bus1, bus2)
        else:
            end = centres[0] if first == 0 else centres[-1]
            pen.rect("li", min(end - 0.085, x1), bar1, max(end + 0.085, x2), bar2)
            pen.rect("li", end - 0.085, min(li_bottom, bar1), end + 0.085, max(li_top, bar2))

    # one npc strip a side, since npc between neighbouring bars would be too narrow a gap
    for x1, x2, licon_y in npc.values():
        pen.rect("npc", x1 - 0.1, licon_y - 0.1, x2 + 0.1, licon_y + 0.27)

    result = {"x0": tap_left, "x1": tap_right, "diff": (x0, x_end), "tracks": {}, "buses": {}}

    # Latch-up wants a body tap within 15 um of every diffusion, which a long row's end taps miss.
    if strip:
        yc = y0 - STRIP_DROP
        pen.rect("tap", tap_left, yc - 0.205, tap_right, yc + 0.205)
        pen.rect("nsdm" if ptype else "psdm", tap_left - 0.125, yc - 0.33, tap_right + 0.125, yc + 0.33)
        for x in column(tap_left, tap_right, 0.17, 0.17, 0.12):
            pen.rect("licon", x, yc - 0.085, x + 0.17, yc + 0.085)
        pen.rect("li", tap_left, yc - 0.165, tap_right, yc + 0.165)
        for x in column(tap_left, tap_right, 0.17, 0.19, 0.06):
            pen.rect("mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
        pen.rect("m1", tap_left, yc - 0.3, tap_right, yc + 0.3)
        result["strip"] = (tap_left, yc - 0.3, tap_right, yc + 0.3)
    for net, (x1, x2, y1, y2) in buses.items():
        left, right = reach.get(net, (None, None))
        x1, x2 = min(x1, x1 if left is None else left), max(x2, x2 if right is None else right)
        pen.rect("m1", x1, y1, x2, y2)
        result["buses"][net] = (x1, y1, x2, y2)
    for net, (bottom, top) in tracks.items():
        left, right = reach.get(net, (None, None))
        x1, x2 = min(tap_left, tap_left if left is None else left), max(tap_right, tap_right if right is None else right)
        pen.rect("m2", x1, y0 + bottom, x2, y0 + top)
        result["tracks"][net] = (x1, y0 + bottom, x2, y0 + top)
    return result


def row_height(w, strip=False):
    return w + 2.9 if strip else w + 2 * (BAR_GAP + BAR_H + 0.3) + 0.5


def abba(a, b, units):
    """Gate nets of units of two fingers in the order A B B A."""
    order = [(a, b, b, a)[k % 4] for k in range(units)]
    return [f for unit in order for f in (unit, unit)]


def paired_regions(source, drains):
    """Stripe nets for two-finger units sharing their sources."""
    regions = [source]
    for drain in drains:
        regions += [drain, source]
    return regions


# MIM capacitor: capm over a met3 bottom plate, top plate met4 through via3

def mim(pen, x1, y1, side):
    x2, y2 = x1 + side, y1 + side
    pen.rect("capm", x1, y1, x2, y2)
    pen.rect("m3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    pen.rect("m4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    pen.cuts("via3", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, 0.2, 0.4)


# High-resistance poly: straight segments in series, each as the kit's PCell draws one


def poly_resistor(pen, x0, y0, length, segments):
    """Segments along x from x0, stacked up from y0. Returns the two terminal heads as boxes of met1."""
    body = length / segments
    x1, x2 = x0, x0 + body
    for k in range(segments):
        y = y0 + k * RES_PITCH
        pen.rect("polyres", x1, y, x2, y + RES_W)
        pen.rect("poly", x1 - 2.1, y, x2 + 2.1, y + RES_W)
        pen.rect("licon", x1 - 2.02, y + 0.08, x1 - 0.02, y + 0.27)
        pen.rect("licon", x2 + 0.02, y + 0.08, x2 + 2.02, y + 0.27)
        pen.rect("li", x1 - 2.1, y, x1 + 0.06, y + RES_W)
        pen.rect("li", x2 - 0.06, y, x2 + 2.1, y + RES_W)
        if k + 1 < segments:  # join to the next segment at alternate ends
            if k % 2 == 0:
                pen.rect("li", x2 - 0.06, y, x2 + 2.1, y + RES_PITCH + RES_W)
            else:
                pen.rect("li", x1 - 2.1, y, x1 + 0.06, y + RES_PITCH + RES_W)
    top = y0 + (segments - 1) * RES_PITCH + RES_W
    # a margin of half a pitch merges the implants of resistors stacked at the same pitch
    margin = RES_PITCH / 2
    pen.rect("rpm", x1 - 2.3, y0 - margin, x2 + 2.3, top + margin)
    pen.rect("psdm", x1 - 2.21, y0 - margin, x2 + 2.21, top + margin)
    pen.rect("npc", x1 - 2.195, y0 - margin, x2 + 2.195, top + margin)

    heads = []
    last = y0 + (segments - 1) * RES_PITCH
    for xa, y in ((x1 - 2.1, y0), (x2 if segments % 2 else x1 - 2.1, last)):
        xb = xa + 2.1
        for x in column(xa, xb, 0.17, 0.19, 0.06):
            pen.rect("mcon", x, y + 0.09, x + 0.17, y + 0.26)
        pen.rect("m1", xa, y - 0.1, xb, y + RES_W + 0.1)
        heads.append((xa, y - 0.1, xb, y + RES_W + 0.1))
    return heads


# Floorplan

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell("dalo_core")
    right = Pen(layout, top_cell)
    left = right.mirrored()

    trunk = (16.0, 22.0)            # tank trunk on met4, mirrored for tankp
    stack_x = (17.5, 20.5)          # where rows reach the trunk
    outer = {"bias0": 70.3, "bias1": 71.5, "bias2": 72.7, "vdd": 73.9, "vss": 75.1}
    centre = {"bank0": -2.4, "bank1": -1.2, "vss": 0.0, "bank2": 1.2}
    edge = 75.4

    # PMOS pair: ABBA rows in their own n-well on top
    p_finger = PMOS_PAIR_W / PMOS_PAIR_NF
    p_units = PMOS_PAIR_NF * 2 // PMOS_PAIR_ROWS // 2
    assert p_units * 2 * PMOS_PAIR_ROWS == PMOS_PAIR_NF * 2 and p_units % 2 == 0, "PMOS fingers do not fill the rows"
    p_gates = ["top"] + abba("tankn", "tankp", p_units) + ["top"]
    p_regions = ["top"] + paired_regions("top", [g for g in abba("tankp", "tankn", p_units)[::2]]) + ["top"]
    p_width = (len(p_gates)) * (GATE_L + SD) + SD
    p_pitch = row_height(p_finger, strip=True)
    p_tracks = {"tankp": (0.25, 1.45), "top": (1.9, 3.1), "tankn": (3.55, 4.75)}
    y_pmos = 0.0
    pmos_rows = []
    for r in range(PMOS_PAIR_ROWS):
        y = y_pmos + r * p_pitch
        pmos_rows.append(mos_row(right, -p_width / 2, y, p_finger, GATE_L, p_gates, p_regions,
                                 {"tankn": "top", "tankp": "bottom"}, p_tracks, "top", ptype=True, strip=True,
                                 reach={"tankn": (None, stack_x[1]), "tankp": (-stack_x[1], None)}))
    p_top = y_pmos + (PMOS_PAIR_ROWS - 1) * p_pitch + p_finger
    right.rect("nwell", pmos_rows[0]["x0"] - 0.3, y_pmos - STRIP_DROP - 0.6, pmos_rows[0]["x1"] + 0.3, p_top + 1.0)
    for row in pmos_rows:
        for net, pen in (("tankn", right), ("tankp", left)):
            x1, y1, x2, y2 = row["tracks"][net]
            pen.stack(stack_x[0], y1, stack_x[1], y2, "m2", "m3")
        x1, y1, x2, y2 = row["buses"]["tankn"]
        right.stack(stack_x[0], y1, stack_x[1], y2, "m1", "m3")
        x1, y1, x2, y2 = row["buses"]["tankp"]
        left.stack(stack_x[0], y1, stack_x[1], y2, "m1", "m3")

    # Varactors beside the PMOS rows, n-well on vdd
    v_finger = VARACTOR_W / VARACTOR_NF
    v_per_row = VARACTOR_NF // VARACTOR_ROWS
    v_x0 = 23.5
    v_tracks = {"vtune": (0.25, 2.35), "vdd": (2.75, 4.75)}
    varactor_rows = []
    for pen, tank in ((right, "tankn"), (left, "tankp")):
        rows = []
        for r in range(VARACTOR_ROWS):
            y = y_pmos + (PMOS_PAIR_ROWS - VARACTOR_ROWS + r) * p_pitch
            rows.append(mos_row(pen, v_x0, y, v_finger, GATE_L, [tank] * v_per_row, ["vtune"] * (v_per_row + 1),
                                {tank: "top"}, v_tracks, "vdd", ptype=True,
                                reach={tank: (stack_x[0], None), "vdd": (None, outer["vdd"] + 0.3)}))
        y_bottom = y_pmos + (PMOS_PAIR_ROWS - VARACTOR_ROWS) * p_pitch
        pen.rect("nwell", rows[0]["x0"] - 0.3, y_bottom - 1.0, rows[0]["x1"] + 0.3, p_top + 1.0)
        for row in rows:
            # Beside the pair's own stacks, whose cuts lie at other heights and would merge with these
            x1, y1, x2, y2 = row["buses"][tank]
            pen.stack(stack_x[1], y1, stack_x[1] + 1.2, y2, "m1", "m3")
            x1, y1, x2, y2 = row["tracks"]["vdd"]
            pen.stack(outer["vdd"] - 0.3, y1, outer["vdd"] + 0.3, y2, "m2", "m3")
        varactor_rows.append(rows)
    v_right = varactor_rows[0][0]["x1"]

    # NMOS pair: one ABBA row below the PMOS rows
    n_finger = NMOS_PAIR_W / NMOS_PAIR_NF
    n_units = NMOS_PAIR_NF * 2 // 2
    n_gates = ["vss"] + abba("tankn", "tankp", n_units) + ["vss"]
    n_regions = ["vss"] + paired_regions("vss", [g for g in abba("tankp", "tankn", n_units)[::2]]) + ["vss"]
    n_width = len(n_gates) * (NMOS_PAIR_L + SD) + SD
    n_tracks = {"tankp": (0.2, 1.2), "vss": (1.5, 2.5), "tankn": (2.8, 3.8)}
    y_nmos = y_pmos - STRIP_DROP - 0.6 - 1.5 - row_height(n_finger) + 0.5
    nmos = mos_row(right, -n_width / 2, y_nmos, n_finger, NMOS_PAIR_L, n_gates, n_regions,
                   {"tankn": "top", "tankp": "bottom"}, n_tracks, "vss", ptype=False, lvt=True,
                   reach={"tankn": (None, stack_x[1]), "tankp": (-stack_x[1], None)})
    for net, pen in (("tankn", right), ("tankp", left)):
        x1, y1, x2, y2 = nmos["tracks"][net]
        pen.stack(stack_x[0], y1, stack_x[1], y2, "m2", "m3")
    for net, pen in (("tankn", right), ("tankp", left)):
        x1, y1, x2, y2 = nmos["buses"][net]
        pen.stack(stack_x[0], y1, stack_x[1], y2, "m1", "m3")
    vss_track = nmos["tracks"]["vss"]
    right.stack(-0.3, vss_track[1], 0.3, vss_track[3], "m2", "m3")

    # met3 under the trunks joins every row's stack
    m3_low = y_nmos - 1.2
    for pen in (right, left):
        pen.rect("m3", stack_x[0], m3_low, stack_x[1], p_top + 0.9)
        pen.cuts("via3", stack_x[0], m3_low, stack_x[1], p_top + 0.9, 0.2, 0.4)

    # Fixed MIMs, bottom plates to the vss line
    y_fixed = m3_low - 2.5 - FIXED_MIM
    for pen in (right, left):
        mim(pen, stack_x[0], y_fixed, FIXED_MIM)
        mid = y_fixed + FIXED_MIM / 2
        pen.rect("m3", 0, mid - 1.5, stack_x[0], mid + 1.5)

    # Bank: units stacked on the axis, bit 0 on top
    unit_h = 13.0
    y_bank_top = y_fixed - 2.5
    s_finger = SWITCH_W / SWITCH_NF
    s_gates = ["bit"] * SWITCH_NF
    s_regions = [("platep", "platen")[k % 2] for k in range(SWITCH_NF + 1)]
    s_width = SWITCH_NF * (GATE_L + SD) + SD
    s_tracks = {"platep": (0.25, 1.45), "platen": (1.85, 3.05), "vss": (3.45, 4.65)}
    unit_res_x = 31.0
    units = [(bit, unit) for bit, count in enumerate(BANK_BITS) for unit in range(count)]
    for k, (bit, unit) in enumerate(units):
        y = y_bank_top - (k + 1) * unit_h
        bank = f"bank{bit}"
        sw = mos_row(right, -s_width / 2, y + 3.0, s_finger, GATE_L, s_gates, s_regions, {"bit": "top"}, s_tracks,
                     "vss", ptype=False, lvt=True, reach={"platep": (-11.0, None), "platen": (None, 11.0), "bit": (-3.0, 3.0)})
        bx1, by1, bx2, by2 = sw["buses"]["bit"]
        right.stack(centre[bank] - 0.3, by1, centre[bank] + 0.3, by2, "m1", "m3")
        x1, y1, x2, y2 = sw["tracks"]["vss"]
        right.stack(-0.3, y1, 0.3, y2, "m2", "m3")
        for pen, plate in ((right, "platen"), (left, "platep")):
            pd = mos_row(pen, 4.2, y + 9.8, PULLDOWN_W, GATE_L, ["bit"], [plate, "vss"], {"bit": "bottom"},
                         {"vss": (0.05, 0.45), plate: (0.6, 0.95)}, "vss", ptype=False,
                         reach={plate: (None, 12.0), "vss": (0.0, None)})
            px1, py1, px2, py2 = pd["buses"]["bit"]
            pen.rect("m1", 2.0, by1, px2, py2)
            ty1, ty2 = sw["tracks"][plate][1], pd["tracks"][plate][3]
            pen.stack(10.5, ty1, 12.0, ty2, "m2", "m3")
            capm_y = y + (unit_h - UNIT_MIM) / 2
            mim(pen, stack_x[0], capm_y, UNIT_MIM)
            pen.rect("m3", 10.5, ty1, stack_x[0], ty2)
            pen.label("m3", f"b{bit}u{unit}_{plate}", 11.25, (ty1 + ty2) / 2)
            heads = poly_resistor(pen, unit_res_x, y + 5.0, UNIT_RES_L, UNIT_RES_SEGMENTS)
            hx1, hy1, hx2, hy2 = heads[0]
            pen.stack(hx1, hy1, hx2, hy2, "m1", "m3")
            pen.rect("m3", stack_x[0] + UNIT_MIM, hy1, hx1 + 0.5, hy2)
            hx1, hy1, hx2, hy2 = heads[1]
            line = outer[f"bias{bit}"]
            pen.stack(hx1, hy1, hx2, hy2, "m1", "m2")
            pen.rect("m2", hx1, hy1, line + 0.3, hy2)
            pen.stack(line - 0.3, hy1, line + 0.3, hy2, "m2", "m3")
        # both pull-downs' sources meet on the vss line
        x1, y1, x2, y2 = pd["tracks"]["vss"]
        right.rect("m2", -4.3, y1, 4.3, y2)
        right.stack(-0.3, y1, 0.3, y2, "m2", "m3")
    y_bank_bottom = y_bank_top - len(units) * unit_h

    # Centre lines: vss from the NMOS pair down, the bits over the bank
    for bit in range(3):
        x = centre[f"bank{bit}"]
        right.rect("m3", x - 0.3, y_bank_bottom, x + 0.3, y_bank_top)
        right.label("m3", f"bank{bit}", x, y_bank_bottom + 0.5)

    # Dividers, then the straps that join both sides' lines
    y_div = y_bank_bottom - 3.0
    div_len = DIVIDER_RES_L / DIVIDER_RES_SEGMENTS
    for bit in range(3):
        for part, rail in enumerate(("vdd", "vss")):
            y = y_div - (bit * 2 + part + 1) * DIVIDER_RES_SEGMENTS * RES_PITCH
            heads = poly_resistor(right, -div_len / 2, y, DIVIDER_RES_L, DIVIDER_RES_SEGMENTS)
            for (hx1, hy1, hx2, hy2), pen, net in ((heads[0], left, rail), (heads[1], right, f"bias{bit}")):
                if pen is left:
                    hx1, hx2 = -hx2, -hx1
                line = outer[net]
                pen.stack(hx1, hy1, hx2, hy2, "m1", "m2")
                pen.rect("m2", hx1, hy1, line + 0.3, hy2)
                pen.stack(line - 0.3, hy1, line + 0.3, hy2, "m2", "m3")
    y_low = y_div - 6 * DIVIDER_RES_SEGMENTS * RES_PITCH - 2.0
    strap_y = {}
    for k, net in enumerate(("vss", "vdd", "bias0", "bias1", "bias2")):
        y1 = y_low - (k + 1) * 1.2
        strap_y[net] = y1
        right.rect("m2", -edge, y1, edge, y1 + 0.6)
        for pen in (right, left):
            pen.stack(outer[net] - 0.3, y1, outer[net] + 0.3, y1 + 0.6, "m2", "m3")
    right.stack(-0.3, strap_y["vss"], 0.3, strap_y["vss"] + 0.6, "m2", "m3")
    right.rect("m3", -0.3, strap_y["vss"], 0.3, vss_track[3])
    y_bottom = strap_y["bias2"] - 1.0

    # Tank trunks
    for pen, net in ((right, "tankn"), (left, "tankp")):
        pen.rect("m4", trunk[0], y_bank_bottom + 1.0, trunk[1], p_top + 0.9)
        pen.label("m4", net, (trunk[0] + trunk[1]) / 2, y_nmos)
    top_stack_y = p_top + 0.9

    # Tail: one row for each instance in an n-well on vdd
    t_gates = ["vdd"] + ["vbias"] * TAIL_NF + ["vdd"]
    t_regions = ["vdd"] + [("vdd", "top")[k % 2] for k in range(TAIL_NF + 1)] + ["vdd"]
    t_width = len(t_gates) * (TAIL_L + SD) + SD
    t_finger = TAIL_W / TAIL_NF
    t_tracks = {"top": (0.3, 4.7), "vdd": (5.3, 9.7)}
    y_tail = top_stack_y + 5.0
    tail_rows = []
    for r in range(TAIL_COUNT):
        y = y_tail + r * row_height(t_finger, strip=True)
        tail_rows.append(mos_row(right, -t_width / 2, y, t_finger, TAIL_L, t_gates, t_regions, {"vbias": "top"},
                                 t_tracks, "vdd", ptype=True, strip=True, reach={"vbias": (-t_width / 2 - 2.5, None)}))
    t_top = y_tail + (TAIL_COUNT - 1) * row_height(t_finger, strip=True) + t_finger
    right.rect("nwell", tail_rows[0]["x0"] - 0.3, y_tail - STRIP_DROP - 0.6, tail_rows[0]["x1"] + 0.3, t_top + 1.2)
    vbias_x = -t_width / 2 - 2.5
    for row in tail_rows:
        x1, y1, x2, y2 = row["buses"]["vbias"]
        right.stack(vbias_x, y1, vbias_x + 1.0, y2, "m1", "m3")
    right.rect("m3", vbias_x, tail_rows[0]["buses"]["vbias"][1], vbias_x + 1.0, tail_rows[-1]["buses"]["vbias"][3])
    right.label("m3", "vbias", vbias_x + 0.5, tail_rows[0]["buses"]["vbias"][1] + 0.3)

    # vdd rail over the tail and the outer vdd lines down to the straps
    rail = t_top + 2.5
    right.rect("m3", -edge, rail, edge, rail + 2.0)
    right.label("m3", "vdd", 0, rail + 1.0)
    for pen in (right, left):
        x = outer["vdd"]
        pen.rect("m3", x - 0.3, strap_y["vdd"], x + 0.3, rail + 1.0)
        for name in ("bias0", "bias1", "bias2", "vss"):
            x = outer[name]
            pen.rect("m3", x - 0.3, strap_y[name], x + 0.3, y_bank_top - 1.0)
    for x in range(-40, 41, 16):
        for row in tail_rows:
            x1, y1, x2, y2 = row["tracks"]["vdd"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m2", "m3")
            x1, y1, x2, y2 = row["strip"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m1", "m3")
        right.rect("m3", x - 0.5, tail_rows[0]["strip"][1], x + 0.5, rail + 1.0)

    # top: tail drains down to the PMOS pair's sources
    for x in (-12.0, -4.0, 4.0, 12.0):
        for row in tail_rows + pmos_rows:
            x1, y1, x2, y2 = row["tracks"]["top"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m2", "m3")
        for row in pmos_rows:
            x1, y1, x2, y2 = row["strip"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m1", "m3")
        right.rect("m3", x - 0.5, pmos_rows[0]["strip"][1], x + 0.5, tail_rows[-1]["tracks"]["top"][3])

    # vtune on met4 between the tail and the PMOS pair, down to both varactors
    vtune_y = top_stack_y + 1.5
    right.rect("m4", -(v_right - 1.0), vtune_y, v_right - 1.0, vtune_y + 1.5)
    right.label("m4", "vtune", 0, vtune_y + 0.75)
    for pen, rows in zip((right, left), varactor_rows):
        for x in (v_x0 + 3.0, v_x0 + 10.0, v_x0 + 17.0):
            for row in rows:
                x1, y1, x2, y2 = row["tracks"]["vtune"]
                pen.stack(x - 0.5, y1, x + 0.5, y2, "m2", "m3")
            pen.stack(x - 0.5, vtune_y, x + 0.5, vtune_y + 1.5, "m3", "m4")
            pen.rect("m3", x - 0.5, rows[0]["tracks"]["vtune"][1], x + 0.5, vtune_y + 1.5)

    right.label("m3", "vss", 0, y_nmos - 0.5)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_core.gds"))
