"""The start-up record laid out from a mismatch run's values and decks."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import montecarlo_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "montecarlo"


def table_row(text, temp):
    return [cell.strip() for cell in next(line for line in text.splitlines() if line.startswith(f"| {temp} C |")).strip("|").split("|")]


def test_worst_sample_and_its_seed(tmp_path):
    assert montecarlo_table.write(CASE, 3, tmp_path / "mc.md")
    text = (tmp_path / "mc.md").read_text()
    cells = table_row(text, "-20")
    assert cells[1] == "3" and cells[2] == "11 to 13"
    assert cells[3] == "13.90 ns" and cells[4] == "14.20 ns" and cells[7] == "21.70 ns"
    assert cells[8] == "2 (12)"
    assert table_row(text, "85")[8] == "3 (13)"
    assert "sample 2 at -20 C (seed 12), which starts in 21.70 ns" in text


def test_worst_sample_in_the_other_order(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    values = tmp_path / "run" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    montecarlo_table.write(tmp_path / "run", 3, tmp_path / "mc.md")
    assert table_row((tmp_path / "mc.md").read_text(), "-20")[8] == "2 (12)"


def test_sample_over_the_limit_is_not_met(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    values = tmp_path / "run" / "values.csv"
    values.write_text(values.read_text().replace(",21.7,", ",57.3,"))
    assert not montecarlo_table.write(tmp_path / "run", 3, tmp_path / "mc.md")
    assert table_row((tmp_path / "mc.md").read_text(), "-20")[9] == "1"


def test_missing_samples_count_as_failures(tmp_path):
    assert not montecarlo_table.write(CASE, 4, tmp_path / "mc.md")
    text = (tmp_path / "mc.md").read_text()
    assert table_row(text, "-20")[1] == "3 of 4"
    assert "1 at -20 C" in text


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(montecarlo_table.RunError, match="values.csv is missing"):
        montecarlo_table.write(tmp_path, 3, tmp_path / "mc.md")


def test_deck_without_a_seed_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    deck = tmp_path / "run" / "startup" / "ss_cold_temp_85.0_sample_2" / "run.sp"
    deck.write_text("* no seed\n.end\n")
    with pytest.raises(montecarlo_table.RunError, match="sets no seed"):
        montecarlo_table.write(tmp_path / "run", 3, tmp_path / "mc.md")


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    values = tmp_path / "run" / "values.csv"
    values.write_text(values.read_text().replace(",4.7,", ",n/a,"))
    with pytest.raises(montecarlo_table.RunError, match="no number"):
        montecarlo_table.write(tmp_path / "run", 3, tmp_path / "mc.md")
