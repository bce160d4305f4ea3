"""Netlist rules that the simulator does not enforce."""
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
MOSFET = re.compile(r"^x\S+\s.*\bsky130_fd_pr__[np]fet_\S+", re.IGNORECASE)


def device_lines(path):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = "" if line.lstrip().startswith("*") else line.strip()
        if text:
            yield number, text


def own_subcircuits():
    names = set()
    for path in CELLS.glob("*.spice"):
        names.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE))
    return names


def netlists():
    paths = sorted(CELLS.glob("*.spice"))
    assert paths, "no cell netlists found"
    return paths


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.name)
def test_mosfets_carry_junction_geometry(path):
    for number, text in device_lines(path):
        if MOSFET.match(text):
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=", text), f"{path.name}:{number} has no {key}="


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    own = {name.lower() for name in own_subcircuits()}
    for number, text in device_lines(path):
        fields = text.split()
        if fields[0].lower().startswith("x") and any(field.lower() in own for field in fields):
            assert not re.search(r"\bm\s*=", text, re.IGNORECASE), f"{path.name}:{number} has m="


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.name)
def test_poly_resistors_are_high_po(path):
    for number, text in device_lines(path):
        assert "res_xhigh_po" not in text, f"{path.name}:{number} uses res_xhigh_po"


def test_rules_catch_a_bad_line(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    found = [text for _, text in device_lines(bad) if MOSFET.match(text)]
    assert found and not re.search(r"\bad=", found[0])


def sizes(text):
    return {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([0-9.]+)", text)}


def test_main_bench_probe_stands_for_one_tail_finger():
    """main_measure.sp reads the tail current as its probe finger times the tail's fingers."""
    core = (CELLS / "dalo_core.spice").read_text()
    tails = [sizes(line) for line in core.splitlines() if re.match(r"^xtail\d*\s", line)]
    assert tails, "no tail instances in dalo_core"
    fingers = sum(tail["nf"] for tail in tails)
    measure = (CELLS.parent / "benches" / "main_measure.sp").read_text()
    probe = sizes(re.search(r"^xprobe\s.*$", measure, re.MULTILINE)[0])
    assert probe["nf"] == 1
    for tail in tails:
        assert (tail["w"] / tail["nf"], tail["l"]) == (probe["w"], probe["l"])
    scale = float(re.search(r"^let tail_ma = ([0-9.e]+)\*probe_id_avg", measure, re.MULTILINE)[1])
    assert scale == fingers * 1e3
