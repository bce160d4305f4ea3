"""Merging the extracted core's parallel fingers."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("Xm"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found.append((words[1:6], {key: float(value) for key, value in values.items()}))
    return found


def test_flipped_fingers_sum_on_their_own_junctions():
    merged = devices(merge_fingers.merge(CASE))
    pair = [values for nodes, values in merged if nodes[1] == "tankn" and "pfet" in nodes[4]]
    assert len(pair) == 1
    # X1 has drain and source exchanged, so its as belongs with X0's ad
    assert pair[0] == {"l": 0.15, "w": 5, "ad": 15.5, "as": 6.5, "pd": 21, "ps": 12, "mult": 2, "m": 2}


def test_group_keeps_its_finger_width():
    merged = devices(merge_fingers.merge(CASE))
    tail = [values for nodes, values in merged if nodes[1] == "vbias"]
    assert [(values["w"], values["mult"], values["m"]) for values in tail] == [(400, 4, 4)]


def test_diode_fingers_merge_on_their_drain():
    merged = devices(merge_fingers.merge(CASE))
    diode = [(nodes, values) for nodes, values in merged if nodes[1] == "iref"]
    assert len(diode) == 1
    nodes, values = diode[0]
    assert nodes[0] == "vdd" and nodes[2] == "iref"
    assert values == {"l": 1, "w": 10, "ad": 1, "as": 3, "pd": 2, "ps": 4, "mult": 2, "m": 2}


def test_other_lines_are_kept():
    text = merge_fingers.merge(CASE)
    for name in ("X7", "X8", "Cw0"):
        assert re.search(rf"^{name} ", text, re.M)
    assert not re.search(r"^X([0-6]|9|10) ", text, re.M)
    assert len(devices(text)) == 4


def test_line_without_width_fails():
    with pytest.raises(merge_fingers.NetlistError, match="without w"):
        merge_fingers.merge(CASE.replace(" w=5 l=0.15", " l=0.15", 1))


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.replace("w=5", "w=five", 1))


def test_missing_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("* nothing here\n")


def test_any_subcircuit_merges():
    text = merge_fingers.merge(CASE.replace("dalo_core", "dalo_macro"))
    assert len(devices(text)) == 4


def test_fingers_of_another_width_stay_apart():
    merged = devices(merge_fingers.merge(CASE.replace("ps=40 w=5", "ps=40 w=6", 1)))
    pair = [values for nodes, values in merged if nodes[1] == "tankn" and "pfet" in nodes[4]]
    assert sorted(values["w"] for values in pair) == [5, 6]


# One group at f0: the PMOS pair's half and a varactor, each as Magic extracts it (alternate
# fingers flipped), against the same group merged

def pair_half():
    lines = [".subckt pair_half d g s b"]
    for index in range(104):
        drain, source = ("d", "s") if index % 2 == 0 else ("s", "d")
        width, area, perimeter = (4.92, 0.7626, 5.23) if index % 4 < 2 else (4.925, 0.76337, 5.235)
        lines.append(f"X{index} {drain} g {source} b sky130_fd_pr__pfet_01v8 "
                     f"ad={area} pd={perimeter} as={area} ps={perimeter} w={width} l=0.15")
    return "\n".join(lines + [".ends pair_half"]) + "\n"


def varactor():
    lines = [".subckt varactor d g s b"]
    for index in range(200):
        area, perimeter = (1.55, 10.62) if index % 50 == 0 else (0.775, 5.31)
        lines.append(f"X{index} d g s b sky130_fd_pr__pfet_01v8 ad={area} pd={perimeter} as=0 ps=0 w=5 l=0.15")
    return "\n".join(lines + [".ends varactor"]) + "\n"


# gate, drain and source, body: the pair's half at the balance point, the varactor at mid-tune
GROUPS = {"pair_half": (pair_half, 0.4, 0.6, 1.1), "varactor": (varactor, 0.9, 0.9, 1.8)}


@pytest.fixture(scope="module")
def at_f0(tmp_path_factory, kit_ngspice):
    """Drain current and gate admittance at 2.4 GHz of each group, its fingers and merged."""
    folder = tmp_path_factory.mktemp("f0")
    deck = ["* merged groups against their fingers at f0", ".include header.spice"]
    control = []
    for name, (netlist, gate, drain, body) in GROUPS.items():
        fingers = netlist()
        merged = merge_fingers.merge(fingers).replace(f"subckt {name} ", f"subckt {name}_merged ")
        deck += [fingers, merged, f"vb_{name} b_{name} 0 {body}", f"vs_{name} s_{name} 0 {body if name == 'pair_half' else drain}"]
        for form in ("fingers", "merged"):
            cell = name if form == "fingers" else f"{name}_merged"
            node = f"{name}_{form}"
            deck += [f"vg_{node} g_{node} 0 dc {gate} ac 1", f"vd_{node} d_{node} 0 {drain}",
                     f"x_{node} d_{node} g_{node} s_{name} b_{name} {cell}"]
            control.append(node)
    lines = ["op"] + [f'let id_{node} = abs(i(vd_{node}))\necho "{node} id $&id_{node}"' for node in control]
    lines += ["ac lin 1 2.4g 2.4g"]
    lines += [f'let y_{node} = -i(vg_{node})\nlet g_{node} = real(y_{node})\nlet b_{node} = imag(y_{node})\n'
              f'echo "{node} g $&g_{node}"\necho "{node} b $&b_{node}"' for node in control]
    deck += [".control", *lines, ".endc", ".end"]
    (folder / "f0.sp").write_text("\n".join(deck) + "\n")
    result = kit_ngspice(folder, "f0.sp")
    found = {}
    for match in re.finditer(r"^(\w+?)_(fingers|merged) (id|g|b) (\S+)$", result.stdout, re.M):
        found[match[1], match[2], match[3]] = float(match[4])
    if len(found) != 6 * len(GROUPS):
        pytest.fail(f"ngspice gave {len(found)} of {6 * len(GROUPS)} figures:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return found


@pytest.mark.parametrize("name", GROUPS)
def test_merged_group_matches_its_fingers_at_f0(at_f0, name):
    def figure(form, kind):
        return at_f0[name, form, kind]

    # One body network for the whole group read 158 uS of gate conductance against the
    # fingers' 6.6 uS for the pair's half.
    assert figure("merged", "g") == pytest.approx(figure("fingers", "g"), rel=0.05)
    assert figure("merged", "b") == pytest.approx(figure("fingers", "b"), rel=1e-3)
    assert figure("merged", "id") == pytest.approx(figure("fingers", "id"), rel=1e-3, abs=1e-9)
