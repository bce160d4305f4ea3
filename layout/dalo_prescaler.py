"""Draws the TSPC prescaler (cells/dalo_prescaler.spice) with klayout.db and writes build/layout/dalo_prescaler.gds."""
import sys
from pathlib import Path

import klayout.db as db

from draw import Pen, column, tap_strip

# The stages run in signal order in one bank, the p devices by the vdd rail on top and the n
# devices by the vss rail below, with their gates contacted towards a channel between them.
# Every terminal goes straight to a met2 track of its net in the channel. Each keeper starver is
# a column hanging from the end region of its keeper's strip, so that the node between them is
# uncontacted diffusion. A few femtofarads there let the keeper dump charge onto a, b or q.

GATE_L = 0.15
REGION = 0.7           # every diffusion stripe, so that met1 stubs on stripes and gates clear each other
STRIP_GAP = 0.4
STUB = 0.14            # met1 between its pads, narrow to keep the stubs of two nets apart
PAD_GAP, PAD_H = 0.22, 0.33
TRACK_W, TRACK_PITCH = 0.14, 0.5
FIRST_TRACK = 0.9      # from the diffusion edge to the first track
TAIL_TOP = 0.8         # from the diffusion edge to a starver's gate, clear of the keeper's poly
TAIL_END = 0.4         # contacted far end of a starver
TAIL_PAD = 0.335       # starver gate contact beside its column
M3_W, M3_PITCH = 0.33, 0.7
RAIL_MARGIN = 0.6

# A strip is (regions, gates, tail), each gate (net, l, w, lvt), with a region of None between
# two gates in series left uncontacted. Neighbouring gates of another width share the region.
# A tail (side, l, gate, far) is a starver column under the strip's end region on that side.
SIZES = {
    1: dict(p12=4.2, p4=3.15, p7=6.25, n3=2.1, n56=3.15, n89=4.5, lvt=True),
    2: dict(p12=2.1, p4=1.6, p7=3.15, n3=1.05, n56=2.1, n89=2.1, lvt=False),
    3: dict(p12=1.28, p4=0.84, p7=1.68, n3=0.84, n56=1.28, n89=1.28, lvt=False),
    4: dict(p12=1.28, p4=0.84, p7=1.68, n3=0.84, n56=1.28, n89=1.28, lvt=False),
}
KEEPER_W, STARVE_P_L, STARVE_N_L = 0.42, 4.0, 8.0


def stage(k, clock):
    size, lvt = SIZES[k], SIZES[k]["lvt"]
    q, a, b, s2 = f"q{k}", f"a{k}", f"b{k}", f"s2_{k}"
    short = GATE_L
    p = [
        ([a, None, "vdd", b, None],
         [(clock, short, size["p12"], False), (q, short, size["p12"], False), (clock, short, size["p4"], False),
          (q, short, KEEPER_W, False)],
         ("right", STARVE_P_L, "vss", "vdd")),
        (["vdd", q, None, None],
         [(b, short, size["p7"], False), (a, short, KEEPER_W, False), (clock, short, KEEPER_W, False)],
         ("right", STARVE_P_L, "vss", "vdd")),
    ]
    n = [
        (["vss", None, q, None],
         [(b, short, size["n89"], lvt), (clock, short, size["n89"], lvt), (a, short, KEEPER_W, False)],
         ("right", STARVE_N_L, "vdd", "vss")),
        ([b, None], [(q, short, KEEPER_W, False)], ("right", STARVE_N_L, "vdd", s2)),
        ([None, a, "vss", s2, b],
         [(b, short, KEEPER_W, False), (q, short, size["n3"], lvt), (clock, short, size["n56"], lvt),
          (a, short, size["n56"], lvt)],
         ("left", STARVE_N_L, "vdd", s2)),
    ]
    return p, n


def inverter():
    return ([(["vdd", "div"], [("q4", GATE_L, 1.68, False)], None)],
            [(["vss", "div"], [("q4", GATE_L, 0.84, False)], None)])


def strip_length(strip):
    regions, gates = strip[:2]
    return len(regions) * REGION + sum(gate[1] for gate in gates)


def margin(strip):
    """Room that a tail's gate contact takes left and right of the strip's diffusion."""
    side = strip[2][0] if strip[2] else None
    room = TAIL_PAD + 0.135
    return (room if side == "left" else 0.0), (room if side == "right" else 0.0)


def item_length(strip):
    left, right = margin(strip)
    return left + strip_length(strip) + right


def item_depth(strip):
    tail = strip[2]
    return max([gate[2] for gate in strip[1]] + ([TAIL_TOP + tail[1] + TAIL_END] if tail else []))


def tail_x(x0, strip):
    """Left edge of a tail's column and the x of its gate contact, for a strip whose diffusion starts at x0."""
    if strip[2][0] == "right":
        x1 = x0 + strip_length(strip) - KEEPER_W
        return x1, x1 + KEEPER_W + TAIL_PAD
    return x0, x0 - TAIL_PAD


def on_rail(zone, net):
    """Sources on a zone's own supply go straight to its rail."""
    return (zone, net) in (("p", "vdd"), ("n", "vss"))


class Bank:
    """The stages in a row between the vss rail at y = 0 and the vdd rail, with the n side shifted by shift."""

    def __init__(self, pen, groups, shift=0.0):
        self.pen = pen
        self.items = {"p": [], "n": []}
        x = 0.0
        for p_items, n_items in groups:
            ends = []
            for zone, items in (("p", p_items), ("n", n_items)):
                xz = x + (shift if zone == "n" else 0.0)
                for item in items:
                    self.items[zone].append((xz, item))
                    xz += item_length(item) + STRIP_GAP
                ends.append(xz)
            x = max(ends) + 0.4
        self.x_end = x
        self.depth = {zone: max(item_depth(item) for _, item in self.items[zone]) for zone in "pn"}
        self.y_n = RAIL_MARGIN + self.depth["n"]
        self.terminals = {"p": {}, "n": {}}
        for zone in "pn":
            for x0, item in self.items[zone]:
                self.collect(zone, x0, item)

    def box(self, layer, x1, y1, x2, y2):
        self.pen.rect(layer, x1, y1, x2, y2)

    def add(self, zone, net, x):
        if not on_rail(zone, net):
            self.terminals[zone].setdefault(net, []).append(x)

    def collect(self, zone, x0, strip):
        regions, gates, tail = strip
        x = start = x0 + margin(strip)[0]
        for j, net in enumerate(regions):
            if net is not None:
                self.add(zone, net, x + REGION / 2)
            x += REGION
            if j < len(gates):
                net_g, l = gates[j][:2]
                self.add(zone, net_g, x + l / 2)
                x += l
        if tail:
            x1, pad_x = tail_x(start, strip)
            self.add(zone, tail[2], pad_x)
            self.add(zone, tail[3], x1 + KEEPER_W / 2)

    def plan(self):
        """Nets with terminals on both sides get one track, ordered so that no p stub meets an n stub.

        A p stub comes down to its track and an n stub comes up to its own, so where two of
        them share an x the p net's track must lie above the n net's. A net caught in a cycle
        of such constraints is split into one track a side, joined by met3.
        """
        both = set(self.terminals["p"]) & set(self.terminals["n"])
        self.split = set()
        while True:
            single = both - self.split
            above = {net: set() for net in single}
            for net_p in single:
                for net_n in single - {net_p}:
                    if any(abs(xp - xn) < 0.45 for xp in self.terminals["p"][net_p] for xn in self.terminals["n"][net_n]):
                        above[net_p].add(net_n)
            order, state, cycle = [], {}, []

            def visit(net, path):
                state[net] = 1
                for lower in sorted(above[net]):
                    if state.get(lower) == 1:
                        cycle.extend(path[path.index(lower):] if lower in path else [lower])
                        return
                    if lower not in state:
                        visit(lower, path + [lower])
                        if cycle:
                            return
                state[net] = 2
                order.append(net)

            for net in sorted(single):
                if net not in state:
                    visit(net, [net])
                    if cycle:
                        break
            if not cycle:
                self.order, self.above = order, above        # lowest track first
                return
            self.split.add(min(cycle, key=lambda net: (self.reach(net), net)))

    def place_channels(self, connectors, pins):
        """Left-edge packing of one-sided tracks above and below the ordered shared ones."""
        def span(xs, net):
            xs = list(xs)
            if net in connectors:
                xs.append(connectors[net])
            if net in pins:
                xs.append(pins[net])
            return min(xs) - 0.3, max(xs) + 0.3

        def pack(keys):
            spans = sorted((*span(self.terminals[zone][net], net), zone, net) for zone, net in keys)
            ends, slots = [], {}
            for x1, x2, zone, net in spans:
                for k, end in enumerate(ends):
                    if x1 > end + 0.3:
                        ends[k] = x2
                        break
                else:
                    k = len(ends)
                    ends.append(x2)
                slots[(zone, net)] = (k, x1, x2)
            return len(ends), slots

        single = set(self.order)
        # the starvers' gate supplies run the whole length, so they take the outermost tracks
        lower = [("n", net) for net in self.terminals["n"] if net not in single and net != "vdd"]
        upper = [("p", net) for net in self.terminals["p"] if net not in single and net != "vss"]
        count_low, slots_low = pack(lower)
        count_up, slots_up = pack(upper)
        if "vdd" in self.terminals["n"]:
            slots_low = {key: (k + 1, x1, x2) for key, (k, x1, x2) in slots_low.items()}
            slots_low[("n", "vdd")] = (0, *span(self.terminals["n"]["vdd"], "vdd"))
            count_low += 1
        if "vss" in self.terminals["p"]:
            slots_up[("p", "vss")] = (count_up, *span(self.terminals["p"]["vss"], "vss"))
            count_up += 1
        self.tracks = {}
        base = self.y_n + FIRST_TRACK
        for key, (k, x1, x2) in slots_low.items():
            self.tracks[key] = (base + k * TRACK_PITCH, x1, x2)
        # shared tracks: the lowest free one above every net that must lie below
        level, rows = {}, []
        for net in self.order:
            x1, x2 = span(self.terminals["p"][net] + self.terminals["n"][net], net)
            k = max([level[lower] + 1 for lower in self.above[net]], default=0)
            while k < len(rows) and any(x1 < b + 0.3 and a < x2 + 0.3 for a, b in rows[k]):
                k += 1
            if k == len(rows):
                rows.append([])
            rows[k].append((x1, x2))
            level[net] = k
            y = base + (count_low + k) * TRACK_PITCH
            self.tracks[("p", net)] = self.tracks[("n", net)] = (y, x1, x2)
        top = count_low + len(rows)
        for key, (k, x1, x2) in slots_up.items():
            self.tracks[key] = (base + (top + k) * TRACK_PITCH, x1, x2)
        self.y_p = base + (top + count_up - 1) * TRACK_PITCH + FIRST_TRACK
        self.rail_p = self.y_p + self.depth["p"] + RAIL_MARGIN

    def reach(self, net):
        """Span of a net's terminals, what a second track for it would cost."""
        xs = self.terminals["p"].get(net, []) + self.terminals["n"].get(net, [])
        return max(xs) - min(xs)

    def track_y(self, zone, net):
        return self.tracks[(zone, net)][0]

    def draw(self, x_left, x_right):
        self.vias = {}
        for zone in "pn":
            ptype = zone == "p"
            edge = self.y_p if ptype else self.y_n
            d = -1 if ptype else 1              # towards the channel
            rail = self.rail_p if ptype else 0.0
            for x0, item in self.items[zone]:
                self.strip(zone, x0, item, edge, d, rail)

            # implant over the zone
            x1 = self.items[zone][0][0] - 0.2
            x2 = max(x0 + item_length(item) for x0, item in self.items[zone]) + 0.2
            far = edge - d * self.depth[zone]
            self.box("psdm" if ptype else "nsdm", x1, far - d * 0.125, x2, edge + d * 0.125)

            # one npc strip over every gate contact of the strips
            licon_y = edge + d * (PAD_GAP + PAD_H / 2)
            self.box("npc", x1, licon_y - 0.185, x2, licon_y + 0.185)

            for (track_zone, net), (y, t1, t2) in self.tracks.items():
                if track_zone == zone:
                    self.box("m2", t1, y - TRACK_W / 2, t2, y + TRACK_W / 2)

            tap_strip(self.pen, x_left, x_right, rail, ptype)
        self.box("nwell", x_left - 0.3, self.y_p - 0.8, x_right + 0.3, self.rail_p + 0.6)

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def contact(self, xc, y1, y2):
        """licon, li and mcon across a diffusion end from y1 to y2, with its met1 extent."""
        y1, y2 = sorted((y1, y2))
        licons = column(y1, y2, 0.17, 0.17, 0.06)
        li = (licons[0] - 0.08, licons[-1] + 0.17 + 0.08)
        mcons = column(li[0], li[1], 0.17, 0.19, 0.0)
        for y in licons:
            self.box("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
        self.box("li", xc - 0.085, li[0], xc + 0.085, li[1])
        for y in mcons:
            self.box("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
        return mcons[0] - 0.06, mcons[-1] + 0.17 + 0.06

    def stub(self, zone, net, xc, m1, rail):
        """met1 from a contact to the rail or to its net's track, with the via."""
        if on_rail(zone, net):
            target = rail
        else:
            # a p and an n stub of one net that meet on its track share one via
            target = self.track_y(zone, net)
            vias = self.vias.setdefault(target, [])
            near = [x for x in vias if abs(x - xc) < 0.45]
            if near:
                self.box("m1", min(near[0], xc) - 0.13, target - 0.16, max(near[0], xc) + 0.13, target + 0.16)
            else:
                self.via1(xc, target)
                vias.append(xc)
        ends = (m1[0], m1[1], target - 0.16, target + 0.16)
        self.box("m1", xc - STUB / 2, min(ends), xc + STUB / 2, max(ends))
        self.box("m1", xc - 0.115, m1[0], xc + 0.115, m1[1])

    def strip(self, zone, x0, strip, edge, d, rail):
        regions, gates, tail = strip
        x0 += margin(strip)[0]
        edges = [x0 + j * REGION + sum(g[1] for g in gates[:j]) for j in range(len(regions))]
        widths = [g[2] for g in gates]
        for j, (net, l, w, lvt) in enumerate(gates):
            # a wider gate stops short of a narrower neighbour's poly, past the shared contacts
            left = edges[j] if j == 0 or widths[j - 1] >= w else edges[j] + REGION / 2 - 0.125
            right = edges[j + 1] + REGION if j + 1 == len(gates) or widths[j + 1] >= w else edges[j + 1] + REGION / 2 + 0.125
            self.box("diff", left, edge, right, edge - d * w)
        for j, net in enumerate(regions):
            xc = edges[j] + REGION / 2
            if net is not None:
                w = min(widths[k] for k in (j - 1, j) if 0 <= k < len(gates))
                self.stub(zone, net, xc, self.contact(xc, edge, edge - d * w), rail)
        for j, (net, l, w, lvt) in enumerate(gates):
            self.gate(zone, edges[j] + REGION, l, net, edge, edge - d * w, d)
        lvt = [j for j, gate in enumerate(gates) if gate[3]]
        if lvt:
            x1, x2 = edges[lvt[0]] + REGION - 0.25, edges[lvt[-1]] + REGION + gates[lvt[-1]][1] + 0.25
            deepest = max(gates[j][2] for j in lvt)
            self.box("lvtn", x1, edge + d * 0.2, x2, edge - d * (deepest + 0.2))
        if tail:
            self.tail(zone, x0, strip, edge, d, rail)

    def gate(self, zone, x, l, net, edge, far, d):
        xc = x + l / 2
        pad1, pad2 = edge + d * PAD_GAP, edge + d * (PAD_GAP + PAD_H)
        self.box("poly", x, pad2, x + l, far - d * 0.13)
        half = max(l / 2, 0.135)
        self.box("poly", xc - half, pad1, xc + half, pad2)
        yc = (pad1 + pad2) / 2
        self.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.box("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
        self.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        self.stub(zone, net, xc, (yc - 0.145, yc + 0.145), None)

    def tail(self, zone, x0, strip, edge, d, rail):
        """A starver drawn with its channel along y, its near end merged into the strip's end region."""
        side, l, gate, far_net = strip[2]
        x1, pad_x = tail_x(x0, strip)
        xc = x1 + KEEPER_W / 2
        far = edge - d * (TAIL_TOP + l + TAIL_END)
        self.box("diff", x1, edge, x1 + KEEPER_W, far)
        band = sorted((x1 - 0.13, x1 + KEEPER_W + 0.13, pad_x - 0.135, pad_x + 0.135))
        self.box("poly", band[0], edge - d * TAIL_TOP, band[-1], edge - d * (TAIL_TOP + l))
        self.stub(zone, far_net, xc, self.contact(xc, far, far + d * 0.29), rail)
        yc = edge - d * (TAIL_TOP + 0.3)
        self.box("licon", pad_x - 0.085, yc - 0.085, pad_x + 0.085, yc + 0.085)
        self.box("li", pad_x - 0.085, yc - 0.165, pad_x + 0.085, yc + 0.165)
        self.box("mcon", pad_x - 0.085, yc - 0.085, pad_x + 0.085, yc + 0.085)
        self.box("npc", pad_x - 0.185, yc - 0.185, pad_x + 0.185, yc + 0.185)
        self.stub(zone, gate, pad_x, (yc - 0.145, yc + 0.145), None)


def via2(pen, x, y):
    pen.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    pen.rect("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)


def best_bank(pen, groups):
    """The bank with its n side shifted so that the nets that need a track a side are short."""
    banks = []
    for k in range(17):
        bank = Bank(pen, groups, shift=0.05 * k)
        bank.plan()
        banks.append((sum(bank.reach(net) for net in bank.split), k, bank))
    return min(banks)[2]


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell("dalo_prescaler")
    pen = Pen(layout, top_cell)

    bank = best_bank(pen, [stage(1, "clk"), stage(2, "q1"), stage(3, "q2"), stage(4, "q3"), inverter()])
    x_left, x_right = -1.2, bank.x_end + 0.8

    # met3 lines: one a net that has a track a side, and the supplies at the ends
    connectors = {"vdd": x_left + 0.5, "vss": x_right - 0.5}
    used = [(connectors["vdd"], 0.9), (connectors["vss"], 0.9)]
    for net in sorted(bank.split):
        xs = bank.terminals["p"][net] + bank.terminals["n"][net]
        x_mean = x = round(sum(xs) / len(xs), 2)
        step = 0
        while any(abs(x - other) < clearance for other, clearance in used):
            step += 1
            x = x_mean + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
        connectors[net] = x
        used.append((x, M3_PITCH))
    bank.place_channels(connectors, {"clk": x_left, "div": x_right})
    bank.draw(x_left, x_right)

    for net, x in connectors.items():
        ys = sorted({bank.track_y(zone, net) for zone in "pn" if (zone, net) in bank.tracks})
        for y in ys:
            via2(pen, x, y)
        if net in ("vdd", "vss"):
            y = bank.rail_p if net == "vdd" else 0.0
            pen.stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3, "m1", "m3")
            ys.append(y)
        pen.rect("m3", x - M3_W / 2, min(ys) - 0.165, x + M3_W / 2, max(ys) + 0.165)

    # ports
    pen.label("m3", "vdd", connectors["vdd"], bank.rail_p)
    pen.label("m3", "vss", connectors["vss"], 0.0)
    y, x1, x2 = bank.tracks[("p", "clk")]
    pen.label("m2", "clk", x1 + 0.2, y)
    y, x1, x2 = bank.tracks[("p", "div")]
    pen.label("m2", "div", x2 - 0.2, y)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dalo_prescaler.gds"))
