"""Writes doc/crossings.md from the spec folder of a `make crossings` run, or doc/filter_mode.md from
the three of `make filter-mode`.

Usage: crossings_table.py RUN_SPEC_FOLDER OUTPUT
       crossings_table.py --filter-mode OUTPUT TODAY_SPEC BEST_SPEC BEST_ROWS_SPEC BEST_CURRENT_UA
The limit and the status of each row are signoff's own (table.md); the values at each
crossing, or at each reference current, come from values.csv.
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
--corner {corners} --samples 0`. It simulates the whole VCO with every drawn block extracted at
five crossings of process, supply and temperature beyond the three corners of sign-off, with
nominal devices. The limits and the status of each row are signoff's. Mismatch is not run here.
Signoff calls a status "on the schematic" where a bench holds the lumped inductor, which has no
layout. The specification holds main_frequency at typical alone, so its status here only
says where the centre code lands; the coverage rows judge the band at every crossing.

| Crossing | Process, supply, temperature, passives |
|---|---|
{crossing_rows}

| Row | Limit | Unit | {corner_heads} | Status |
|---|---|---|{corner_rules}---|
"""


# A column is named by the words of signoff's "where" that pick it out.
CURRENTS = {
    "tt iref_bias=54u": "tt, iref 54 uA, 10 percent low",
    "tt iref_bias=60u": "tt, iref 60 uA, nominal",
    "tt iref_bias=66u": "tt, iref 66 uA, 10 percent high",
}

# the columns and the head of the rows' table, under each section of doc/filter_mode.md
CURRENT_TABLE = """| Column | Corner and reference current |
|---|---|
{crossing_rows}

| Row | Limit | Unit | {corner_heads} | Status |
|---|---|---|{corner_rules}---|
"""

FILTER_MODE_HEADER = """# DALO with the tail filter at today's and at its best reference current

This file is written by `doc/crossings_table.py --filter-mode` from the three runs of
`make filter-mode`. It simulates the VCO with the tail second-harmonic filter (`dalo_vco_filter`,
and the core with the filter cells for the ISF) with every drawn block extracted and nominal
devices. The limits are those of the rows without the filter, and the status of each row is
signoff's over the columns of its table. Signoff calls a status "on the schematic" where a bench
holds a lumped inductor, which has no layout. The filter mode's frequency, division, headroom, start-up, power and phase
noise at 60 uA are rows of `signoff/dalo.toml` and run in CI.

## Today's reference current, 60 uA, and 10 percent either side

`signoff sim filter_mode/dalo_filter_mode.toml coverage_filter count_filter isf_filter --corner tt
--at iref_bias={currents} --samples 0`

""" + CURRENT_TABLE

FILTER_BEST_HEADER = """
## The reference current of the best phase noise, and 10 percent either side

The model's phase noise at 1 MHz with the filter at tt is best at {best} uA of iref (the search
is in `doc/datasheet.md`, section "Tail filter option"). Coverage, count and ISF there and 10
percent either side:

`signoff sim filter_mode/dalo_filter_mode.toml coverage_filter count_filter isf_filter --corner tt
--at iref_bias={currents} --samples 0`

""" + CURRENT_TABLE

FILTER_ROWS_HEADER = """
## The filter mode's CI rows at the best reference current

The rows that CI runs at 60 uA, run at {best} uA at every corner (mismatch samples left out):

`signoff sim signoff/dalo.toml main_filter startup_filter power_filter model_filter
--corner tt,ss_cold,ff_hot --at iref_bias={best}u --samples 0`

""" + CURRENT_TABLE

LAYOUTS = {
    "crossings": (CROSSINGS, HEADER, "crossing"),
    "filter-mode": (CURRENTS, FILTER_MODE_HEADER, "reference current"),
}


class RunError(ValueError):
    pass


def column_of(where, columns):
    """The one column whose words are all in signoff's where."""
    words = set(where.split())
    found = [column for column in columns if set(column.split()) <= words]
    return found[0] if len(found) == 1 else None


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


def read_values(path, columns=CROSSINGS, noun="crossing"):
    """{row name: {column: value}} from signoff's values.csv."""
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            column = column_of(record["where"], columns)
            if column is None:
                raise RunError(f"{path}: a value at {record['where']}, which is no {noun}")
            values.setdefault(record["row"], {}).setdefault(column, []).append(float(record["value"]))
    return values


def current_columns(path):
    """{where: description} for every corner and reference current of a run's values.csv, by current."""
    wheres = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record["where"] not in wheres:
                wheres.append(record["where"])
    columns = {}
    for where in wheres:
        words = dict(word.split("=", 1) for word in where.split() if "=" in word)
        corner = " ".join(word for word in where.split() if "=" not in word)
        if set(words) != {"iref_bias"} or not words["iref_bias"].endswith("u"):
            raise RunError(f"{path}: a value at {where}, which is no corner and reference current")
        columns[where] = f"{corner}, iref {words['iref_bias'][:-1]} uA"
    # by current, and in the run's order at one current
    order = sorted(columns, key=lambda where: float(where.split("=")[1][:-1]))
    return {where: columns[where] for where in order}


def section(folder, columns, header, noun, layout, **fields):
    """One table of a run's rows, its columns in the given order."""
    folder = Path(folder)
    for name in ("table.md", "values.csv"):
        if not (folder / name).is_file():
            raise RunError(f"{folder / name} is missing: run make {layout} first")
    if columns is None:
        columns = current_columns(folder / "values.csv")
    table, values = read_table(folder / "table.md"), read_values(folder / "values.csv", columns, noun)
    if len(table) != len(values):
        raise RunError(f"table.md has {len(table)} rows and values.csv {len(values)}")
    text = header.format(
        corners=",".join(columns),
        crossing_rows="\n".join(f"| {name} | {what} |" for name, what in columns.items()),
        corner_heads=" | ".join(columns),
        corner_rules="---|" * len(columns),
        **fields,
    )
    # table.md and values.csv list the rows in the same order
    for (about, (limit, unit, status)), (name, found) in zip(table.items(), values.items()):
        cells = []
        for crossing in columns:
            numbers = found.get(crossing)
            cells.append("no value" if not numbers else " / ".join(f"{number:.4g}" for number in numbers))
        text += f"| {name}: {about} | {limit} | {unit} | {' | '.join(cells)} | {status} |\n"
    return text


def write(folder, output, layout="crossings"):
    """One table: the crossings, or the filter mode at today's three currents."""
    columns, header, noun = LAYOUTS[layout]
    Path(output).write_text(section(folder, columns, header, noun, layout, currents=currents_of(columns)))


def currents_of(columns):
    """54u,60u,66u from the columns' wheres, as the run's --at gave them."""
    return ",".join(where.split("=")[1] for where in columns if "=" in where)


def write_filter_mode(output, today, best, best_rows, best_current):
    """doc/filter_mode.md from the three runs of make filter-mode."""
    text = section(today, CURRENTS, FILTER_MODE_HEADER, "reference current", "filter-mode", currents=currents_of(CURRENTS))
    best_columns = current_columns(Path(best) / "values.csv")
    text += section(best, best_columns, FILTER_BEST_HEADER, "reference current", "filter-mode", best=best_current,
                    currents=currents_of(best_columns))
    text += section(best_rows, None, FILTER_ROWS_HEADER, "corner and reference current", "filter-mode", best=best_current)
    Path(output).write_text(text)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        if arguments[:1] == ["--filter-mode"] and len(arguments) == 6:
            write_filter_mode(*arguments[1:])
        elif len(arguments) == 2:
            write(*arguments)
        else:
            sys.exit(__doc__.strip())
    except (RunError, OSError, KeyError, ValueError) as error:
        sys.exit(f"crossings_table: {error}")
