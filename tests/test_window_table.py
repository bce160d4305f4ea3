"""The tuning window's record laid out from the runs of make window."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import window_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase noise at 1 MHz with vtune at 1.25 V (model) | at most -108 | -120.9 | dBc/Hz | tt vtune=1.4 | -124 | -120.9 | met on the schematic |
"""


def make_runs(folder, model_runs, isf_runs):
    for bench, names, log, text in (("model", model_runs, "command.log", "pn_1mhz_dbc = -121.5\ngamma_dc_over_rms_p = 0.25\n"),
                                    ("isf", isf_runs, "run.log", "phase_span_rad = 5.9\ngamma_rms = 0.36\n")):
        for name in names:
            run = folder / bench / "spec" / bench / name
            run.mkdir(parents=True)
            (run / log).write_text("model: a note\n" + text)
        (folder / bench / "spec" / "table.md").write_text(TABLE)


CORNER_RUNS = [f"{corner}_vtune_{tune}" for corner in window_table.CORNERS for tune in ("1.1", "1.4")]


def test_every_corner_and_vtune_gets_its_line(tmp_path):
    make_runs(tmp_path, CORNER_RUNS, CORNER_RUNS + ["tt_iref_bias_54u_isf_checks_0_vtune_1.1"])
    window_table.write(tmp_path, tmp_path / "window.md")
    text = (tmp_path / "window.md").read_text()
    assert "| ss_cold | 1.4 | no value | -121.5 | no value | 0.25 |" in text
    assert "| tt | 1.1 | 54 | 5.9 | 0.36 | no value |" in text
    assert text.count("| met on the schematic |") == 2


def test_a_missing_corner_fails(tmp_path):
    make_runs(tmp_path, CORNER_RUNS[:-1], CORNER_RUNS)
    with pytest.raises(window_table.RunError, match="no model run at ff_hot, vtune 1.4 V"):
        window_table.write(tmp_path, tmp_path / "window.md")


def test_a_run_outside_the_window_layout_fails(tmp_path):
    make_runs(tmp_path, CORNER_RUNS + ["tt_code_1.0_vtune_1.1"], CORNER_RUNS)
    with pytest.raises(window_table.RunError, match="is no corner and vtune"):
        window_table.write(tmp_path, tmp_path / "window.md")
