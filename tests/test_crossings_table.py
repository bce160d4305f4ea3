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
