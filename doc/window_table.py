"""Writes doc/window.md from the runs of `make window`.

Usage: window_table.py RUNS OUTPUT
RUNS holds model/ and isf/, the output folders of the two signoff sim runs. The limit and the
status of each row are signoff's own (table.md); the figures at each corner and vtune come from
each run's log.
"""
import re
import sys
from pathlib import Path

from crossings_table import RunError

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUN = re.compile(r"^(tt|ss_cold|ff_hot)_(?:iref_bias_(\d+)u_isf_checks_0_)?vtune_([0-9.]+)$")

HEADER = """# DALO in the tuning window

This file is written by `doc/window_table.py` from the runs of `make window`. A PLL holds vtune
between 1.1 and 1.4 V, where the gain of code 3 is 170 to 365 MHz/V at tt. The window's rows
(`window_phase_noise`, `window_flicker_corner` and the stretch rows `window_isf_ratio_p` and
`_n`) run at 1.25 V in CI; this run reads the model at every corner from 0.6 to 1.6 V, which
holds the rows' ends at 1.1 and 1.4 V, and the isf bench with its own checks at 1.1, 1.25 and
1.4 V. Every block is extracted and the devices are nominal. Signoff calls a status "on the
schematic" where a bench holds the lumped inductor, which has no layout.

## The model across vtune

`signoff sim signoff/dalo.toml model --corner tt,ss_cold,ff_hot --at vtune={tunes} --samples 0`

| Corner | vtune (V) | f (GHz) | Phase noise at 1 MHz (dBc/Hz) | 1/f^3 corner (kHz) | Gamma_dc/Gamma_rms, tankp | Gamma_dc/Gamma_rms, tankn | Gamma_rms, tankp | Model error (%) |
|---|---|---|---|---|---|---|---|---|
"""

ROWS_HEADER = """
The rows of the {bench} over every point above, with signoff's limits and status. A row written
for mid-tune or for 1.25 V is judged here at every vtune of the run, also outside the window.

| Row | Limit | Unit | Worst | Where | Status |
|---|---|---|---|---|---|
"""

ISF_HEADER = """
## The isf bench and its own checks

`signoff sim signoff/dalo.toml isf --corner tt,ss_cold,ff_hot --at vtune={tunes} --samples 0`
(also at iref 10 % either side, with the checks left out, as the row `isf_ratio_current` asks). The phase span is that of the 32 pulses, 31/32 of a cycle when the pulses land evenly.

| Corner | vtune (V) | iref (uA) | Phase span (rad) | Gamma_rms | Gamma_dc/Gamma_rms | Half pulses | Zero pulse, largest | Pulse agreement |
|---|---|---|---|---|---|---|---|---|
"""


def figures(log):
    """Every 'name = number' line of a run's log."""
    if not log.is_file():
        raise RunError(f"{log} is missing: run make window first")
    return ngspice.printed_figures(log.read_text(errors="replace"))


def runs(folder, bench, log_name):
    """{(corner, current in uA, vtune): figures} of every run of one bench."""
    found = {}
    base = folder / bench / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{base} is missing: run make window first")
    for run in sorted(base.iterdir()):
        match = RUN.match(run.name)
        if not match:
            raise RunError(f"{run} is no corner and vtune of the window")
        corner, current, tune = match[1], int(match[2] or 60), float(match[3])
        found[(corner, current, tune)] = figures(run / log_name)
    if not found:
        raise RunError(f"{base} holds no runs")
    return found


def cell(values, name, digits=4):
    return f"{values[name]:.{digits}g}" if name in values else "no value"


def rows_table(folder):
    """The rows of a run's table.md with their worst value and where it fell."""
    path = folder / "spec" / "table.md"
    if not path.is_file():
        raise RunError(f"{path} is missing: run make window first")
    text = ""
    for line in path.read_text().splitlines()[2:]:
        cells = [part.strip() for part in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise RunError(f"unreadable line in {path}: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        text += f"| {about} | {limit} | {unit} | {worst} | {where} | {status} |\n"
    return text


def write(folder, output):
    folder = Path(folder)
    model = runs(folder, "model", "command.log")
    tunes = sorted({tune for _, _, tune in model})
    text = HEADER.format(tunes=",".join(f"{tune:g}" for tune in tunes))
    for corner in CORNERS:
        for tune in tunes:
            values = model.get((corner, 60, tune))
            if values is None:
                raise RunError(f"no model run at {corner}, vtune {tune:g} V")
            text += (f"| {corner} | {tune:g} | {cell(values, 'f_transient_ghz')} | {cell(values, 'pn_1mhz_dbc')} | "
                     f"{cell(values, 'corner_1f3_khz', 3)} | {cell(values, 'gamma_dc_over_rms_p', 2)} | "
                     f"{cell(values, 'gamma_dc_over_rms_n', 2)} | {cell(values, 'gamma_rms_p', 3)} | {cell(values, 'freq_error_pct', 2)} |\n")
    text += ROWS_HEADER.format(bench="model") + rows_table(folder / "model")

    checks = runs(folder, "isf", "run.log")
    text += ISF_HEADER.format(tunes=",".join(f"{tune:g}" for tune in sorted({tune for _, _, tune in checks})))
    for corner, current, tune in sorted(checks, key=lambda key: (CORNERS.index(key[0]), key[2], key[1])):
        values = checks[(corner, current, tune)]
        text += (f"| {corner} | {tune:g} | {current} | {cell(values, 'phase_span_rad', 3)} | {cell(values, 'gamma_rms', 3)} | "
                 f"{cell(values, 'gamma_dc_over_rms', 2)} | {cell(values, 'gamma_dc_over_rms_half_pulse', 2)} | "
                 f"{cell(values, 'gamma_zero_pulse_max', 2)} | {cell(values, 'gamma_ratio_difference', 2)} |\n")
    text += ROWS_HEADER.format(bench="isf bench") + rows_table(folder / "isf")
    Path(output).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        write(*sys.argv[1:])
    except (RunError, OSError, KeyError, ValueError) as error:
        sys.exit(f"window_table: {error}")
