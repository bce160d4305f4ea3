"""Draws the DALO core (cells/dalo_core.spice) with klayout.db and writes build/layout/dalo_core.gds."""
import sys
from pathlib import Path

import klayout.db as db

from draw import RES_PITCH, SD, STRIP_DROP, Pen, abba, mim, mos_row, paired_regions, poly_resistor, row_height

# Device sizes, as in cells/dalo_core.spice
NMOS_PAIR_W, NMOS_PAIR_L, NMOS_PAIR_NF = 100, 0.25, 20   # each of xmn1, xmn2
PMOS_PAIR_W, PMOS_PAIR_NF = 512, 104      # each of xmp1, xmp2
PMOS_PAIR_ROWS = 4
VARACTOR_W, VARACTOR_NF, VARACTOR_ROWS = 1000, 200, 4
FIXED_MIM = 26.2
UNIT_MIM = 10.0
SWITCH_W, SWITCH_NF = 40, 8
PULLDOWN_W = 1.0
GATE_L = 0.15
UNIT_RES_L, UNIT_RES_SEGMENTS = 105.0, 3
DIVIDER_RES_L, DIVIDER_RES_SEGMENTS = 300.0, 3
BANK_BITS = (1, 2, 4)                     # units for bank0, bank1, bank2

# Tail and mirror diode share one array of 10/1 um fingers: xtail0 and xtail1 (88 each) and
# xdiode (6). Every row holds its diode fingers as one pair on the axis, so both devices have
# their centroid at the array's centre.
TAIL_FINGER_W, TAIL_L = 10.0, 1.0
TAIL_FINGERS = (60, 56, 60)               # per row, split evenly about the axis
DIODE_FINGERS = (2, 2, 2)                 # per row, on the axis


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

    # Tail and mirror diode: one array in an n-well on vdd, its drains on met2 tracks
    # A row that holds fewer diode fingers than another keeps dummies in their place, and
    # shorter rows are padded with dummies, so every finger sits at the same pitch.
    slot = max(DIODE_FINGERS)
    positions = max(TAIL_FINGERS) + slot + 2
    t_width = positions * (TAIL_L + SD) + SD
    t_pitch = row_height(TAIL_FINGER_W, strip=True)
    t_tracks = {"tail": (0.3, 4.7), "vdd": (5.3, 9.7)}
    vbias_x = -t_width / 2 - 2.5
    y_tail = top_stack_y + 9.0
    drains = {"vbias": "tail", "iref": "iref"}
    tail_rows = []
    for r, (tail_count, diode_count) in enumerate(zip(TAIL_FINGERS, DIODE_FINGERS)):
        assert tail_count % 4 == 0 and diode_count % 2 == 0 and slot % 2 == 0, "odd runs would put a drain beside a source"
        half, spare = tail_count // 2, (slot - diode_count) // 2
        middle = ["vbias"] * half + ["vdd"] * spare + ["iref"] * diode_count + ["vdd"] * spare + ["vbias"] * half
        pad = (positions - len(middle)) // 2
        gates = ["vdd"] * pad + middle + ["vdd"] * pad
        regions = ["vdd"]
        for k in range(1, len(gates) + 1):
            left_gate, right_gate = gates[k - 1], gates[k] if k < len(gates) else "vdd"
            if left_gate in drains and left_gate == right_gate and regions[-1] == "vdd":
                regions.append(drains[left_gate])
            else:
                regions.append("vdd")
        tail_rows.append(mos_row(right, -t_width / 2, y_tail + r * t_pitch, TAIL_FINGER_W, TAIL_L, gates, regions,
                                 {"vbias": "top", "iref": "bottom"}, t_tracks, "vdd", ptype=True, strip=True,
                                 reach={"vbias": (vbias_x, None)}, diodes=("iref",)))
    t_top = y_tail + (len(tail_rows) - 1) * t_pitch + TAIL_FINGER_W
    right.rect("nwell", tail_rows[0]["x0"] - 0.3, y_tail - STRIP_DROP - 0.6, tail_rows[0]["x1"] + 0.3, t_top + 1.2)

    # tail gate line on the left
    for row in tail_rows:
        x1, y1, x2, y2 = row["buses"]["vbias"]
        right.stack(vbias_x, y1, vbias_x + 1.0, y2, "m1", "m3")
    right.rect("m3", vbias_x, tail_rows[0]["buses"]["vbias"][1], vbias_x + 1.0, tail_rows[-1]["buses"]["vbias"][3])
    right.label("m3", "vbias", vbias_x + 0.5, tail_rows[0]["buses"]["vbias"][1] + 0.3)

    # diode gates and drains on the axis, out below the array
    iref_low = top_stack_y + 3.3
    for row in tail_rows:
        if "iref" in row["buses"]:
            x1, y1, x2, y2 = row["buses"]["iref"]
            right.stack(-0.5, y1, 0.5, y2, "m1", "m3")
    iref_rows = [row for row in tail_rows if "iref" in row["buses"]]
    right.rect("m3", -0.5, iref_low, 0.5, iref_rows[-1]["buses"]["iref"][3])
    right.label("m3", "iref", 0, iref_low + 0.5)

    # vdd rail over the array, one strap for the tail and the diode, and the outer vdd lines
    rail = t_top + 2.5
    right.rect("m3", -edge, rail, edge, rail + 2.0)
    right.label("m3", "vdd", 0, rail + 1.0)
    for pen in (right, left):
        x = outer["vdd"]
        pen.rect("m3", x - 0.3, strap_y["vdd"], x + 0.3, rail + 1.0)
        for name in ("bias0", "bias1", "bias2", "vss"):
            x = outer[name]
            pen.rect("m3", x - 0.3, strap_y[name], x + 0.3, y_bank_top - 1.0)
    for x in (-36.0, -22.0, -8.0, 8.0, 22.0, 36.0):
        for row in tail_rows:
            x1, y1, x2, y2 = row["tracks"]["vdd"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m2", "m3")
            x1, y1, x2, y2 = row["strip"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m1", "m3")
        right.rect("m3", x - 0.5, tail_rows[0]["strip"][1], x + 0.5, rail + 1.0)

    # Pins of the tail's drain (tail) and the pair's sources (top), side by side on met4 under
    # the array, where a tail filter or the top level joins them
    top_bar = (top_stack_y + 3.6, top_stack_y + 5.1)
    tail_bar = (top_stack_y + 5.7, top_stack_y + 7.2)
    bar_x = 12.5
    right.rect("m4", -bar_x, top_bar[0], bar_x, top_bar[1])
    right.rect("m4", -bar_x, tail_bar[0], bar_x, tail_bar[1])
    right.label("m4", "top", -bar_x + 1.0, sum(top_bar) / 2)
    right.label("m4", "tail", -bar_x + 1.0, sum(tail_bar) / 2)
    for x in (-12.0, -4.0, 4.0, 12.0):
        for row in pmos_rows:
            x1, y1, x2, y2 = row["tracks"]["top"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m2", "m3")
            x1, y1, x2, y2 = row["strip"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m1", "m3")
        right.rect("m3", x - 0.5, pmos_rows[0]["strip"][1], x + 0.5, top_bar[1])
        right.stack(x - 0.5, top_bar[0], x + 0.5, top_bar[1], "m3", "m4")
        for row in tail_rows:
            x1, y1, x2, y2 = row["tracks"]["tail"]
            right.stack(x - 0.5, y1, x + 0.5, y2, "m2", "m3")
        right.rect("m3", x - 0.5, tail_bar[0], x + 0.5, tail_rows[-1]["tracks"]["tail"][3])
        right.stack(x - 0.5, tail_bar[0], x + 0.5, tail_bar[1], "m3", "m4")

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
