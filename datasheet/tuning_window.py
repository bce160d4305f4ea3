"""Tuning gain of every code on the vtune grid, and the window in which it stays within 2:1.

Usage: tuning_window.py RUNS   (the folder of make tuning-grid, with one run a code and corner)
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(8)
RATIO = 2.0
BAND_GHZ = (2.35, 2.50)


class TuningError(ValueError):
    pass


@dataclass
class Sweep:
    """One code at one corner: the vtune levels as measured and the frequency at each."""
    vtune: np.ndarray
    frequency: np.ndarray

    def gain(self):
        """Gain in MHz/V between neighbouring levels, and the midpoints where it applies."""
        step = np.diff(self.vtune)
        if np.any(step <= 0):
            raise TuningError("vtune levels do not rise")
        return (self.vtune[:-1] + self.vtune[1:]) / 2, -np.diff(self.frequency) * 1e3 / step


def read_sweep(run_log, code):
    """The sweep that one run of benches/tuning.sp printed."""
    if not Path(run_log).is_file():
        raise TuningError(f"{run_log} is missing")
    values = ngspice.printed_figures(Path(run_log).read_text())
    if "vtune_steps" not in values:
        raise TuningError(f"{run_log} has no vtune_steps")
    steps = int(values["vtune_steps"])
    try:
        vtune = [values[f"vtune_code{code}_tune{step}_v"] for step in range(steps + 1)]
        frequency = [values[f"f_code{code}_tune{step}_ghz"] for step in range(steps + 1)]
    except KeyError as missing:
        raise TuningError(f"{run_log} lacks {missing.args[0]}") from None
    return Sweep(np.array(vtune), np.array(frequency))


def window(grid, groups, ratio=RATIO, reaches=None):
    """The widest span [low, high] of the grid in which, for each group, the largest gain over
    the smallest is at most ratio.

    grid: the nominal vtune levels. groups: for each code, a list of gain arrays (one a corner),
    each with a value for each interval of the grid that its corner reaches. A span counts only
    where every corner of every group reaches it. reaches(group, first, last), where given, says
    whether a group's code is used inside the span (its frequencies there meet the band), and a
    group that is not used does not bound the span. Returns (low, high, worst ratio inside).
    """
    grid = np.asarray(grid, dtype=float)
    reach = min(len(gain) for gains in groups for gain in gains)
    if reach < 1:
        raise TuningError("no gain interval common to every sweep")
    best = None
    for first in range(reach):
        for last in range(first, reach):
            worst = 0.0
            used = [index for index in range(len(groups)) if reaches is None or reaches(index, first, last)]
            for index in used:
                inside = np.concatenate([np.asarray(gain[first:last + 1], dtype=float) for gain in groups[index]])
                if np.any(inside <= 0):
                    worst = np.inf
                    break
                worst = max(worst, inside.max() / inside.min())
            if worst > ratio:
                continue
            width = grid[last + 1] - grid[first]
            if used and (best is None or width > best[1] - best[0] + 1e-9):
                best = (grid[first], grid[last + 1], worst)
    if best is None:
        raise TuningError(f"no interval of the grid holds the gain within {ratio}:1")
    return best


def band_reach(sweeps, band=BAND_GHZ):
    """reaches() for window(): whether a code's frequency meets the band inside the span at
    any corner, from sweeps[code] as a list of Sweep, one a corner."""
    def reaches(code, first, last):
        for sweep in sweeps[code]:
            inside = sweep.frequency[first:last + 2]
            if inside.min() <= band[1] and inside.max() >= band[0]:
                return True
        return False
    return reaches


def read_runs(runs):
    """Sweeps by corner and code from the folders that signoff sim leaves."""
    sweeps = {}
    for corner in CORNERS:
        for code in CODES:
            matches = sorted(Path(runs).glob(f"code{code}/spec/tuning/{corner}*/run.log"))
            if not matches:
                raise TuningError(f"no run of code {code} at {corner} under {runs}")
            sweeps[corner, code] = read_sweep(matches[0], code)
    return sweeps


def tuning_window(sweeps):
    """The window of the grid over the codes that reach the band in it: (low, high, worst ratio, reaches)."""
    grid = np.round(np.arange(0, 2.01, 0.1), 1)
    groups = [[sweeps[corner, code].gain()[1] for corner in CORNERS] for code in CODES]
    reaches = band_reach([[sweeps[corner, code] for corner in CORNERS] for code in CODES])
    return (*window(grid, groups, reaches=reaches), reaches)


def main(runs):
    sweeps = read_runs(runs)
    low, high, worst, reaches = tuning_window(sweeps)
    first, last = int(round(low * 10)), int(round(high * 10)) - 1
    print(f"window_low_v = {low:.2f}")
    print(f"window_high_v = {high:.2f}")
    print(f"window_gain_ratio = {worst:.3f}")
    print("window_codes = " + " ".join(str(code) for code in CODES if reaches(code, first, last)))
    for corner in CORNERS:
        for code in CODES:
            middle, gain = sweeps[corner, code].gain()
            inside = (middle > low) & (middle < high)
            print(f"gain_{corner}_code{code}_mhz_per_v = {gain[inside].min():.1f} to {gain[inside].max():.1f}, "
                  f"peak {gain.max():.1f} at {middle[np.argmax(gain)]:.2f} V")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    try:
        main(sys.argv[1])
    except TuningError as error:
        sys.exit(f"tuning_window: {error}")
