"""Plots of the datasheet from the runs of make datasheet-runs (build/datasheet/spec)."""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w{}]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(run_log):
    """Every 'name = number' line of one run's log."""
    if not run_log.is_file():
        sys.exit(f"plot_datasheet: {run_log} is missing; run make datasheet-runs first")
    values = {}
    for line in run_log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="#dddddd")
    axes.legend(frameon=False, fontsize=8)


def plot_tuning(runs, out):
    values = figures(runs / "tuning" / "tt" / "run.log")
    supply = values["vtune_step_v"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for code in range(8):
        steps = [step for step in range(5) if f"f_code{code}_tune{step}_ghz" in values]
        vtune = [step * supply / 4 for step in steps]
        frequency = [values[f"f_code{code}_tune{step}_ghz"] for step in steps]
        axes.plot(vtune, frequency, marker="o", markersize=3, label=f"code {code}")
    axes.axhspan(2.35, 2.50, color="#e8f0ff", zorder=0)
    style(axes, "vtune (V)", "frequency (GHz)")
    axes.set_title("Frequency against vtune, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=110)


def plot_peak(runs, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        values = figures(runs / "peak_curve" / corner / "run.log")
        points = sorted(int(name[len("swing_vpp_point"):]) for name in values
                        if name.startswith("swing_vpp_point"))
        swing = [values[f"swing_vpp_point{point}"] for point in points]
        vpeak = [values[f"vpeak_v_point{point}"] for point in points]
        axes.plot(swing, vpeak, marker="o", markersize=3, label=corner)
    style(axes, "differential swing (Vpp)", "vpeak (V)")
    axes.set_title("Peak detector, iref 30 to 90 uA, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "peak_detector.png", dpi=110)


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/datasheet/spec")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
    plot_tuning(runs, out)
    plot_peak(runs, out)


if __name__ == "__main__":
    main()
