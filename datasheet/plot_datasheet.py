"""Plots of the datasheet, from the model's runs in make check and the sweeps of make datasheet-runs."""
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise, phase_noise  # noqa: E402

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


def style(axes, xlabel, ylabel, legend="best", columns=1):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="#dddddd")
    axes.legend(frameon=False, fontsize=8, loc=legend, ncol=columns)


def plot_tuning(runs, out):
    values = figures(runs / "tuning" / "spec" / "tuning" / "tt" / "run.log")
    supply = values["vtune_step_v"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for code in range(8):
        steps = [step for step in range(5) if f"f_code{code}_tune{step}_ghz" in values]
        vtune = [step * supply / 4 for step in steps]
        frequency = [values[f"f_code{code}_tune{step}_ghz"] for step in steps]
        axes.plot(vtune, frequency, marker="o", markersize=3, label=f"code {code}")
    axes.axhspan(2.35, 2.50, color="#e8f0ff", zorder=0)
    style(axes, "vtune (V)", "frequency (GHz)", legend="lower left", columns=2)
    axes.set_title("Frequency against vtune, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=110)


def plot_peak(runs, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        values = figures(runs / "peak" / "spec" / "peak_curve" / corner / "run.log")
        points = sorted(int(name[len("swing_vpp_point"):]) for name in values
                        if name.startswith("swing_vpp_point"))
        swing = [values[f"swing_vpp_point{point}"] for point in points]
        vpeak = [values[f"vpeak_v_point{point}"] for point in points]
        axes.plot(swing, vpeak, marker="o", markersize=3, label=corner)
    style(axes, "differential swing (Vpp)", "vpeak (V)")
    axes.set_title("Peak detector, iref 30 to 90 uA, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "peak_detector.png", dpi=110)


def model_folder(runs, corner):
    folder = runs / "model" / corner
    for name in ("isf.csv", "tank.csv", "noise.csv", "frequency_sweep.csv"):
        if not (folder / name).is_file():
            sys.exit(f"plot_datasheet: {folder / name} is missing; run make check or make datasheet-runs first")
    return folder


def plot_phase_noise(runs, out):
    # The flicker densities are analysed from 10 kHz, so the curve starts there.
    offsets = np.logspace(4, 8, 49)
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        folder = model_folder(runs, corner)
        table = phase_noise.read_isf(folder / "isf.csv")
        tank = phase_noise.read_tank(folder / "tank.csv")
        densities = noise.read_table(folder / "noise.csv")
        level = [phase_noise.dbc(phase_noise.estimate(table, tank, densities, offset).total) for offset in offsets]
        axes.semilogx(offsets, level, label=corner)
    axes.plot([1e6], [-108], marker="v", color="#aa0000", label="limit at 1 MHz")
    style(axes, "offset (Hz)", "L (dBc/Hz)")
    axes.set_title("Phase noise, code 3, mid-tune (model, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png", dpi=110)


def plot_supply(runs, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        with open(model_folder(runs, corner) / "frequency_sweep.csv") as table:
            rows = [row for row in csv.DictReader(table) if row["sweep"] == "supply"]
        vdd = [float(row["vdd_v"]) for row in rows]
        axes.plot(vdd, [float(row["model_ghz"]) for row in rows], color=colour, label=f"{corner} model")
        measured = [(float(row["vdd_v"]), float(row["transient_ghz"])) for row in rows if row["transient_ghz"]]
        axes.plot(*zip(*measured), color=colour, marker="o", linestyle="none", label=f"{corner} transistors")
    style(axes, "vdd (V), vtune = vdd/2", "frequency (GHz)", columns=2)
    axes.set_title("Frequency against supply, code 3 (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "supply.png", dpi=110)


def main():
    model_runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dalo/spec")
    sweeps = Path(sys.argv[2] if len(sys.argv) > 2 else "build/datasheet")
    out = Path(sys.argv[3] if len(sys.argv) > 3 else "doc")
    plot_phase_noise(model_runs, out)
    plot_supply(model_runs, out)
    plot_tuning(sweeps, out)
    plot_peak(sweeps, out)


if __name__ == "__main__":
    main()
