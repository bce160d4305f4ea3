"""Merges the parallel MOS fingers of a Magic extraction into one instance each, in every subcircuit.

Usage: merge_fingers.py EXTRACTED OUTPUT
"""
import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional engineering suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def finger(line):
    """(group key, drain, source, values) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOSFET.match(words[5]):
        return None
    drain, gate, source, body, model = words[1:6]
    try:
        values = dict(word.split("=", 1) for word in words[6:])
    except ValueError:
        raise NetlistError(f"unreadable device line: {line}") from None
    missing = [key for key in ("l", *SUMMED) if key not in values]
    if missing:
        raise NetlistError(f"device line without {', '.join(missing)}: {line}")
    sizes = {key: number(values[key]) for key in SUMMED}
    sizes["nf"] = number(values.get("nf", "1"))
    # Fingers of another width would take another bin, so they stay apart. Magic gives the
    # fingers of one device widths a few nm apart, hence the 0.1 um grid.
    per_finger = round(sizes["w"] / sizes["nf"], 1)
    key = (model, number(values["l"]), per_finger, gate, body, frozenset((drain, source)))
    return key, drain, source, sizes


def oriented(one, drain):
    """A finger's sizes with its junctions named from the group's drain, since Magic flips every other finger."""
    finger_drain, _, sizes = one
    if finger_drain == drain:
        return sizes
    return sizes | {"ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}


def merged_lines(groups):
    """One instance a group: a finger of the group's mean size, multiplied by m.

    The kit's fets keep a body network of fixed resistors in each instance (rbodymod = 1), so
    a group written as one instance with nf reaches all its junction and gate-to-body
    capacitance through one network, which loads the tank at f0. ngspice multiplies the whole
    instance by m, body network included, so the group behaves as its fingers do. mult scales
    the kit's mismatch term to the group's whole width, which shares one draw as before.
    """
    lines = []
    for (model, length, _, gate, body, _), fingers in groups.items():
        drain, source = fingers[0][0], fingers[0][1]
        count = round(sum(sizes["nf"] for *_, sizes in fingers))
        total = {key: sum(oriented(one, drain)[key] for one in fingers) for key in SUMMED}
        fields = " ".join(f"{key}={total[key] / count:.6g}" for key in SUMMED)
        lines.append(f"Xm{len(lines)} {drain} {gate} {source} {body} {model} l={length:.6g} {fields} mult={count} m={count}")
    return lines


def merge(text):
    """The netlist with each group of parallel fingers as one device; every other line is kept."""
    lines, groups, inside, merged = [], {}, False, 0
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"nested subcircuit: {line}")
            inside, groups = True, {}
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            lines += merged_lines(groups)
            merged += len(groups)
            inside = False
        elif inside:
            found = finger(line)
            if found:
                key, drain, source, sizes = found
                groups.setdefault(key, []).append((drain, source, sizes))
                continue
        lines.append(line)
    if not merged or inside:
        raise NetlistError("no complete .subckt with transistors")
    lines.insert(0, "* written by layout/merge_fingers.py from Magic's extraction, each group of parallel fingers as one instance with m")
    return "\n".join(lines) + "\n"


def main(source, target):
    Path(target).write_text(merge(Path(source).read_text()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        main(*sys.argv[1:])
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
