"""Writes doc/supply_step.md from the run of `make supply-steps`.

Usage: supply_step_table.py RUN OUTPUT
RUN is the output folder of signoff sim with the supply_step bench at every corner and vtune.
"""
import re
import sys
from pathlib import Path

from crossings_table import RunError

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUN = re.compile(r"^(tt|ss_cold|ff_hot)_vtune_([0-9.]+)$")
COLUMNS = ("f_vco_ghz", "pushing_fast_mhz_per_v", "pushing_static_mhz_per_v", "tail_path_fast_mhz_per_v",
           "rest_fast_mhz_per_v", "tail_fast_ma_per_v", "f_per_tail_mhz_per_ma", "vsg_fast_per_v",
           "common_fast_per_v", "common_static_per_v")

HEADER = """# DALO against supply steps

This file is written by `doc/supply_step_table.py` from the run of `make supply-steps`,
`signoff sim signoff/dalo.toml supply_step --corner tt,ss_cold,ff_hot --at vtune=1.1,1.25,1.4
--samples 0`. Every block is extracted and the devices are nominal. The bench holds vtune and
the bank code (3), steps the VCO's supply by 20 mV at 30 ns and reads the frequency over 80
periods from 20 ns after the step. Static pushing is read the same way with the supply 20 mV
higher from the start, so that the bias filter has settled at both supplies. A third run with
iref 10 % high gives the frequency's sensitivity to the tail's current, and the tail's path is
that sensitivity times the tail's current per volt of supply. The rest comes through the
capacitances that see vdd, the varactors' n-well first (doc/design_notes.md, "Supply pushing").
The tank's common mode is the mean of tankp and tankn over the reading window.

| Corner | vtune (V) | f (GHz) | Fast pushing (MHz/V) | Static pushing (MHz/V) | Fast, tail's path (MHz/V) | Fast, rest (MHz/V) | Tail current per supply, fast (mA/V) | f per tail current (MHz/mA) | V_SG per supply, fast | Common mode per supply, fast | Common mode per supply, static |
|---|---|---|---|---|---|---|---|---|---|---|---|
"""


def figures(log):
    """Every 'name = number' line of a run's log, checked for the table's columns."""
    if not log.is_file():
        raise RunError(f"{log} is missing: run make supply-steps first")
    found = ngspice.printed_figures(log.read_text())
    missing = [name for name in COLUMNS if name not in found]
    if missing:
        raise RunError(f"{log} printed no {', '.join(missing)}")
    return found


def main(run, output):
    runs = [(RUN.match(folder.name), folder) for folder in sorted((run / "spec" / "supply_step").iterdir())
            if RUN.match(folder.name)]
    if not runs:
        raise RunError(f"{run} holds no supply_step run")
    lines = []
    for corner in CORNERS:
        for match, folder in sorted(((m, f) for m, f in runs if m[1] == corner), key=lambda item: float(item[0][2])):
            found = figures(folder / "run.log")
            cells = [f"{found['f_vco_ghz']:.4f}"] + [f"{found[name]:.1f}" for name in COLUMNS[1:6]] + \
                    [f"{found['f_per_tail_mhz_per_ma']:.2f}"] + [f"{found[name]:.3f}" for name in COLUMNS[7:]]
            lines.append(f"| {corner} | {match[2]} | " + " | ".join(cells) + " |")
    output.write_text(HEADER + "\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]), Path(sys.argv[2]))
    except RunError as error:
        sys.exit(f"supply_step_table: {error}")
