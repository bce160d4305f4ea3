"""The crossings document laid out from a run's table and values."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import crossings_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossings"


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name}:"))


def test_values_land_under_their_crossing(tmp_path):
    crossings_table.write(CASE, tmp_path / "crossings.md")
    text = (tmp_path / "crossings.md").read_text()
    cells = [cell.strip() for cell in row(text, "main_frequency").strip("|").split("|")]
    assert cells[3:8] == ["2.31", "no value", "2.48", "no value", "no value"]
    assert cells[8] == "missed"
    cells = [cell.strip() for cell in row(text, "startup_corners").strip("|").split("|")]
    assert cells[3:8] == ["no value", "2.2", "no value", "no value", "21.5"]


def test_missing_values_file_fails(tmp_path):
    shutil.copy(CASE / "table.md", tmp_path / "table.md")
    with pytest.raises(crossings_table.RunError, match="values.csv is missing"):
        crossings_table.write(tmp_path, tmp_path / "crossings.md")


def test_value_at_another_corner_fails(tmp_path):
    shutil.copy(CASE / "table.md", tmp_path / "table.md")
    text = (CASE / "values.csv").read_text().replace("ss_hot", "tt")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(crossings_table.RunError, match="no crossing"):
        crossings_table.write(tmp_path, tmp_path / "crossings.md")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text("| Row |\n|---|\n| only one cell |\n")
    shutil.copy(CASE / "values.csv", tmp_path / "values.csv")
    with pytest.raises(crossings_table.RunError, match="unreadable"):
        crossings_table.write(tmp_path, tmp_path / "crossings.md")


FILTER_CASE = ROOT / "tests" / "cases" / "filter_mode"


def test_filter_mode_values_land_under_their_current(tmp_path):
    crossings_table.write(FILTER_CASE, tmp_path / "filter_mode.md", layout="filter-mode")
    text = (tmp_path / "filter_mode.md").read_text()
    # read from the end, since the ISF row's description holds escaped bars
    cells = [cell.strip() for cell in row(text, "filter_coverage_low").strip("|").split("|")]
    assert cells[-4:] == ["2.18", "no value", "2.21", "met"]
    cells = [cell.strip() for cell in row(text, "filter_isf_ratio").strip("|").split("|")]
    assert cells[-4:] == ["0.12", "0.04", "no value", "missed"]


def test_filter_mode_value_at_another_current_fails(tmp_path):
    shutil.copy(FILTER_CASE / "table.md", tmp_path / "table.md")
    text = (FILTER_CASE / "values.csv").read_text().replace("iref_bias=66u", "iref_bias=72u")
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(crossings_table.RunError, match="no reference current"):
        crossings_table.write(tmp_path, tmp_path / "filter_mode.md", layout="filter-mode")


def test_crossing_run_is_no_filter_mode_run(tmp_path):
    with pytest.raises(crossings_table.RunError, match="no reference current"):
        crossings_table.write(CASE, tmp_path / "filter_mode.md", layout="filter-mode")


def moved_case(folder, old, new):
    """The filter-mode case with its wheres rewritten, in its own folder."""
    folder.mkdir()
    shutil.copy(FILTER_CASE / "table.md", folder / "table.md")
    text = (FILTER_CASE / "values.csv").read_text()
    for before, after in zip(old, new):
        text = text.replace(before, after)
    (folder / "values.csv").write_text(text)
    return folder


def test_best_current_sections_take_their_columns_from_the_run(tmp_path):
    best = moved_case(tmp_path / "best", ["54u", "60u", "66u"], ["57u", "63u", "69u"])
    rows = moved_case(tmp_path / "rows", ["tt iref_bias=54u", "tt iref_bias=60u", "tt iref_bias=66u"],
                      ["ss_cold iref_bias=63u", "tt iref_bias=63u", "ff_hot iref_bias=63u"])
    crossings_table.write_filter_mode(tmp_path / "filter_mode.md", FILTER_CASE, best, rows, "63")
    text = (tmp_path / "filter_mode.md").read_text()
    sections = text.split("\n## ")
    assert len(sections) == 4 and "--at iref_bias=57u,63u,69u" in sections[2]
    # the values file lists 66u (now 69u) first, and the columns go by current
    best_row = [cell.strip() for cell in row(sections[2], "filter_coverage_low").strip("|").split("|")]
    assert best_row[-4:] == ["2.18", "no value", "2.21", "met"]
    rows_row = [cell.strip() for cell in row(sections[3], "filter_coverage_low").strip("|").split("|")]
    assert rows_row[-4:] == ["2.21", "2.18", "no value", "met"]
    assert "| ss_cold iref_bias=63u | ss_cold, iref 63 uA |" in sections[3]


def test_best_current_run_with_another_parameter_fails(tmp_path):
    best = moved_case(tmp_path / "best", ["iref_bias=54u"], ["iref_bias=54u isf_checks=0"])
    with pytest.raises(crossings_table.RunError, match="no corner and reference current"):
        crossings_table.write_filter_mode(tmp_path / "filter_mode.md", FILTER_CASE, best, best, "63")
