"""Writes doc/crossings.md from the spec folder of a `make crossings` run.

Usage: crossings_table.py RUN_SPEC_FOLDER OUTPUT
The limit and the status of each row are signoff's own (table.md); the values at each
crossing come from values.csv.
"""
import csv
import sys
from pathlib import Path

CROSSINGS = {
    "ss_hot": "ss, 1.6 V, 85 C, res and cap high",
    "ff_low_hot": "ff, 1.6 V, 85 C, res and cap low",
    "ff_cold": "ff, 1.98 V, -20 C, res and cap low",
    "ff_cap_high": "ff, 1.98 V, 85 C, res and cap high",
    "ss_cap_low": "ss, 1.6 V, -20 C, res and cap low",
}

HEADER = """# DALO at the crossings

This file is written by `doc/crossings_table.py` from the run of `make crossings`, which is
`signoff sim crossings/dalo_crossings.toml main startup buffer prescaler coverage count
--corner {corners} --samples 0`. It simulates the whole VCO with the extracted core at five
crossings of process, supply and temperature beyond the three corners of sign-off, with nominal
devices. The limits and the status of each row are signoff's. Mismatch is not run here.
Signoff calls each status "on the schematic" because the blocks other than the core are
schematics. The specification holds main_frequency at typical alone, so its status here only
says where the centre code lands; the coverage rows judge the band at every crossing.

| Crossing | Process, supply, temperature, passives |
|---|---|
{crossing_rows}

| Row | Limit | Unit | {corner_heads} | Status |
|---|---|---|{corner_rules}---|
"""


class RunError(ValueError):
    pass


def read_table(path):
    """{row description: (limit, unit, status)} from signoff's table.md."""
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) != 8:
            raise RunError(f"unreadable line in {path}: {line}")
        about, limit, _, unit, _, _, _, status = cells
        rows[about] = (limit, unit, status)
    return rows


def read_values(path):
    """{row name: {crossing: value}} from signoff's values.csv."""
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            crossing = record["where"].split()[0]
            if crossing not in CROSSINGS:
                raise RunError(f"{path}: a value at {record['where']}, which is no crossing")
            values.setdefault(record["row"], {}).setdefault(crossing, []).append(float(record["value"]))
    return values


def write(folder, output):
    folder = Path(folder)
    for name in ("table.md", "values.csv"):
        if not (folder / name).is_file():
            raise RunError(f"{folder / name} is missing: run make crossings first")
    table, values = read_table(folder / "table.md"), read_values(folder / "values.csv")
    if len(table) != len(values):
        raise RunError(f"table.md has {len(table)} rows and values.csv {len(values)}")
    text = HEADER.format(
        corners=",".join(CROSSINGS),
        crossing_rows="\n".join(f"| {name} | {what} |" for name, what in CROSSINGS.items()),
        corner_heads=" | ".join(CROSSINGS),
        corner_rules="---|" * len(CROSSINGS),
    )
    # table.md and values.csv list the rows in the same order
    for (about, (limit, unit, status)), (name, found) in zip(table.items(), values.items()):
        cells = []
        for crossing in CROSSINGS:
            numbers = found.get(crossing)
            cells.append("no value" if not numbers else " / ".join(f"{number:.4g}" for number in numbers))
        text += f"| {name}: {about} | {limit} | {unit} | {' | '.join(cells)} | {status} |\n"
    Path(output).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        write(*sys.argv[1:])
    except (RunError, OSError, KeyError, ValueError) as error:
        sys.exit(f"crossings_table: {error}")
