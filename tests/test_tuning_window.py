"""The tuning window: gain from a sweep, the widest 2:1 span, and unreadable runs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))

import tuning_window  # noqa: E402

GRID = np.round(np.arange(0, 2.01, 0.1), 1)


def test_gain_of_a_falling_line():
    sweep = tuning_window.Sweep(np.array([0.0, 0.1, 0.3]), np.array([2.5, 2.49, 2.45]))
    middle, gain = sweep.gain()
    assert middle == pytest.approx([0.05, 0.2])
    assert gain == pytest.approx([100.0, 200.0])


def test_window_of_one_bell():
    # gains on the intervals 0-0.1 ... 0.5-0.6; 100 to 200 holds from 0.2 to 0.5
    gains = [10, 50, 100, 200, 150, 90]
    low, high, worst = tuning_window.window(GRID, [[gains]])
    assert (low, high) == (0.2, 0.5)
    assert worst == pytest.approx(2.0)


def test_a_corner_that_reaches_less_bounds_the_window():
    wide = [100, 110, 120, 130, 140]
    short = [100, 110, 120]
    low, high, _ = tuning_window.window(GRID, [[wide, short]])
    assert (low, high) == (0.0, 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_every_group_and_corner_counts_in_either_order(order):
    # the second corner's gain doubles at 0.3, which ends the window there whichever comes first
    flat = [100, 100, 100, 100, 100]
    rising = [100, 100, 100, 250, 250]
    corners = [flat, rising][::order]
    low, high, worst = tuning_window.window(GRID, [[flat, flat], corners][::order])
    assert (low, high) == (0.0, 0.3)
    assert worst == pytest.approx(1.0)


def test_a_code_outside_the_band_does_not_bound_the_window():
    inside = tuning_window.Sweep(GRID[:5], np.array([2.50, 2.49, 2.471, 2.452, 2.442]))
    below = tuning_window.Sweep(GRID[:5], np.array([2.30, 2.29, 2.20, 2.19, 2.18]))
    groups = [[inside.gain()[1]], [below.gain()[1]]]
    reaches = tuning_window.band_reach([[inside], [below]])
    assert tuning_window.window(GRID, groups, reaches=reaches)[:2] == (0.0, 0.4)
    assert tuning_window.window(GRID, groups)[:2] == (0.2, 0.4)


def test_corners_three_to_one_apart_leave_no_window():
    with pytest.raises(tuning_window.TuningError):
        tuning_window.window(GRID, [[[100], [300]]])


def test_missing_run_fails(tmp_path):
    with pytest.raises(tuning_window.TuningError):
        tuning_window.read_sweep(tmp_path / "run.log", 3)


def test_run_without_a_step_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_code3_tune0_ghz = 2.6\nvtune_code3_tune0_v = 0\nvtune_steps = 1\n")
    with pytest.raises(tuning_window.TuningError):
        tuning_window.read_sweep(log, 3)


def test_run_is_read(tmp_path):
    text = "\n".join(["vtune_steps = 2"] + [f"f_code5_tune{k}_ghz = {2.4 - 0.01 * k}\nvtune_code5_tune{k}_v = {0.1 * k}"
                                            for k in range(3)])
    (tmp_path / "run.log").write_text(text + "\n")
    sweep = tuning_window.read_sweep(tmp_path / "run.log", 5)
    assert sweep.gain()[1] == pytest.approx([100.0, 100.0])
