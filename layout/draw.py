"""Drawing helpers shared by the layout scripts: boxes, cut arrays, via stacks, MOS rows, MIMs and poly resistors."""
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
    "rpm": (86, 20),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# Cuts: size, spacing, and the enclosure we give on both metals
CUTS = {"li": ("mcon", 0.17, 0.19), "m1": ("via1", 0.15, 0.17), "m2": ("via2", 0.2, 0.2), "m3": ("via3", 0.2, 0.2),
        "m4": ("via4", 0.8, 0.8)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT_MARGIN = 0.1
CUT_MARGINS = {"via4": 0.32}    # met5 must enclose via4 by 0.31

# Transistor row rules
SD = 0.31              # source/drain stripe between gates
STRIP = 0.26           # met1 stripe over a source/drain, wide enough for via1
BAR_GAP, BAR_H = 0.22, 0.33
BUS_H = 0.6
TAP_GAP, TAP_W = 0.4, 0.41
STRIP_DROP = 1.4       # body tap strip centre below the diffusion
RES_PITCH = 1.0        # poly resistor segments
RES_W = 0.35           # res_high_po body width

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
            self.cuts(cut, x1, y1, x2, y2, size, space, CUT_MARGINS.get(cut, CUT_MARGIN))


# MOS finger row

def column(start, stop, size, space, margin):
    """Centred positions of cuts along one stripe."""
    count = int((stop - start - 2 * margin + space + 1e-6) // (size + space))
    span = count * (size + space) - space
    first = (start + stop - span) / 2
    return [snap(first + k * (size + space)) for k in range(count)]


def mos_row(pen, x0, y0, w, l, gates, regions, sides, tracks, body, ptype, lvt=False, reach=None, strip=False,
            diodes=()):
    """One row of fingers with the diffusion from x0 and y0.

    gates[i] is the net of finger i, regions[j] the net of the stripe left of finger j.
    sides[net] puts a gate net's poly bars and met1 bus on "top" or "bottom".
    tracks[net] = (bottom, top) of its met2 bus over the diffusion, relative to y0.
    The result's "stripes" lists the centre x and net of every source/drain and body tap stripe.
    reach[net] = (left, right) extends a met2 track or met1 gate bus to these x (None leaves a side).
    strip adds a body tap along the bottom, under the gate bars, with its met1 returned as "strip".
    diodes lists gate nets whose own stripes inside their runs are tied to the gate bar in li.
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
        if side is None:  # a dummy: bar opposite its neighbour, tied to the stripe on its left (the end stripe at the right end)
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
        if net in diodes:
            for j in range(first + 1, last + 1):
                if regions[j] == net:
                    xc = centres[j]
                    if side == "top":
                        pen.rect("li", xc - 0.085, li_top - 0.1, xc + 0.085, bar1 + 0.1)
                    else:
                        pen.rect("li", xc - 0.085, bar2 - 0.1, xc + 0.085, li_bottom + 0.1)
        old = npc.get(side, (x1, x2, licon_y))
        npc[side] = (min(old[0], x1), max(old[1], x2), licon_y)
        if net in sides:
            for x in column(x1, x2, 0.17, 0.19, 0.0):
                pen.rect("mcon", x, licon_y, x + 0.17, licon_y + 0.17)
            bus1, bus2 = (licon_y - 0.06, licon_y - 0.06 + BUS_H) if side == "top" else (licon_y + 0.23 - BUS_H, licon_y + 0.23)
            old = buses.get(net, (x1 - 0.06, x2 + 0.06, bus1, bus2))
            buses[net] = (min(old[0], x1 - 0.06), max(old[1], x2 + 0.06), bus1, bus2)
        else:
            end = centres[-1] if last == n - 1 else centres[first]
            pen.rect("li", min(end - 0.085, x1), bar1, max(end + 0.085, x2), bar2)
            pen.rect("li", end - 0.085, min(li_bottom, bar1), end + 0.085, max(li_top, bar2))

    # one npc strip a side, since npc between neighbouring bars would be too narrow a gap
    for x1, x2, licon_y in npc.values():
        pen.rect("npc", x1 - 0.1, licon_y - 0.1, x2 + 0.1, licon_y + 0.27)

    result = {"x0": tap_left, "x1": tap_right, "diff": (x0, x_end), "tracks": {}, "buses": {},
              "stripes": list(zip(centres, regions)) + [(tap_left + TAP_W / 2, body), (tap_right - TAP_W / 2, body)]}

    # Latch-up wants a body tap within 15 um of every diffusion, which a long row's end taps miss.
    if strip:
        result["strip"] = tap_strip(pen, tap_left, tap_right, y0 - STRIP_DROP, ptype)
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


def tap_strip(pen, x1, x2, yc, ptype):
    """A body tap along x centred on yc (n-tap in a p row's n-well), returned as its met1 box."""
    pen.rect("tap", x1, yc - 0.205, x2, yc + 0.205)
    pen.rect("nsdm" if ptype else "psdm", x1 - 0.125, yc - 0.33, x2 + 0.125, yc + 0.33)
    for x in column(x1, x2, 0.17, 0.17, 0.12):
        pen.rect("licon", x, yc - 0.085, x + 0.17, yc + 0.085)
    pen.rect("li", x1, yc - 0.165, x2, yc + 0.165)
    for x in column(x1, x2, 0.17, 0.19, 0.06):
        pen.rect("mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
    pen.rect("m1", x1, yc - 0.3, x2, yc + 0.3)
    return (x1, yc - 0.3, x2, yc + 0.3)


def tap_ring(pen, x1, y1, x2, y2):
    """A substrate tap ring on the box's outline, four tap strips whose met1 meet at the corners."""
    sides = [tap_strip(pen, x1, x2, y, False) for y in (y1, y2)]
    for x in (x1, x2):
        pen.rect("tap", x - 0.205, y1, x + 0.205, y2)
        pen.rect("psdm", x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
        for y in column(y1 + 0.4, y2 - 0.4, 0.17, 0.17, 0.12):
            pen.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
        pen.rect("li", x - 0.165, y1, x + 0.165, y2)
        for y in column(y1 + 0.4, y2 - 0.4, 0.17, 0.19, 0.06):
            pen.rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
        pen.rect("m1", x - 0.3, y1 - 0.3, x + 0.3, y2 + 0.3)
    return sides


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
