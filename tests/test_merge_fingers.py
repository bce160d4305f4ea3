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
    assert pair[0] == {"l": 0.15, "nf": 2, "w": 10, "ad": 31, "as": 13, "pd": 42, "ps": 24}


def test_wide_group_splits_within_the_bins():
    merged = devices(merge_fingers.merge(CASE))
    tail = [values for nodes, values in merged if nodes[1] == "vbias"]
    assert [values["w"] for values in tail] == [800, 800]
    assert [values["nf"] for values in tail] == [2, 2]


def test_diode_fingers_merge_on_their_drain():
    merged = devices(merge_fingers.merge(CASE))
    diode = [(nodes, values) for nodes, values in merged if nodes[1] == "iref"]
    assert len(diode) == 1
    nodes, values = diode[0]
    assert nodes[0] == "vdd" and nodes[2] == "iref"
    assert values == {"l": 1, "nf": 2, "w": 20, "ad": 2, "as": 6, "pd": 4, "ps": 8}


def test_other_lines_are_kept():
    text = merge_fingers.merge(CASE)
    for name in ("X7", "X8", "Cw0"):
        assert re.search(rf"^{name} ", text, re.M)
    assert not re.search(r"^X([0-6]|9|10) ", text, re.M)
    assert len(devices(text)) == 5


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
    assert len(devices(text)) == 5


def test_fingers_of_another_width_stay_apart():
    merged = devices(merge_fingers.merge(CASE.replace("ps=40 w=5", "ps=40 w=6", 1)))
    pair = [values for nodes, values in merged if nodes[1] == "tankn" and "pfet" in nodes[4]]
    assert sorted(values["w"] for values in pair) == [5, 6]
