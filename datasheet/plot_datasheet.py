"""Plots of the datasheet, from the model's runs in make check and the sweeps of make datasheet-runs."""
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import ngspice, noise, phase_noise  # noqa: E402
from datasheet import tuning_window  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def figures(run_log):
    """Every 'name = number' line of one run's log."""
    if not run_log.is_file():
        sys.exit(f"plot_datasheet: {run_log} is missing; run make datasheet-runs first")
    return ngspice.printed_figures(run_log.read_text())


def style(axes, xlabel, ylabel, legend="best", columns=1):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="#dddddd")
    axes.legend(frameon=False, fontsize=8, loc=legend, ncol=columns)


def tuning_window_of(runs):
    try:
        return tuning_window.tuning_window(tuning_window.read_runs(runs / "tuning"))[:2]
    except tuning_window.TuningError as failure:
        sys.exit(f"plot_datasheet: {failure}; run make tuning-grid first")


def tuning_sweep(runs, code, corner):
    run_log = runs / "tuning" / f"code{code}" / "spec" / "tuning" / f"{corner}_code_{code}.0" / "run.log"
    try:
        return tuning_window.read_sweep(run_log, code)
    except tuning_window.TuningError as failure:
        sys.exit(f"plot_datasheet: {failure}; run make tuning-grid first")


def plot_tuning(runs, out, window):
    figure, (curves, gains) = plt.subplots(1, 2, figsize=(9, 3.6))
    for code in range(8):
        sweep = tuning_sweep(runs, code, "tt")
        curves.plot(sweep.vtune, sweep.frequency, label=f"code {code}")
    curves.axhspan(2.35, 2.50, color="#e8f0ff", zorder=0)
    curves.axvspan(*window, color="#f4f4f4", zorder=0)
    style(curves, "vtune (V)", "frequency (GHz)", legend="lower left", columns=2)
    curves.set_title("Frequency against vtune, tt (extracted core)", fontsize=9)

    for index, corner in enumerate(CORNERS):
        for code in range(8):
            midpoint, gain = tuning_sweep(runs, code, corner).gain()
            gains.plot(midpoint, gain, color=f"C{index}", linewidth=1.6 if code == 3 else 0.6,
                       label=corner if code == 3 else None)
    gains.axvspan(*window, color="#f4f4f4", zorder=0)
    style(gains, "vtune (V)", "gain (MHz/V)", legend="upper left")
    gains.set_title("Gain of every code, code 3 bold (extracted core)", fontsize=9)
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


def model_folder(runs, corner, bench="model"):
    folder = runs / bench / corner
    for name in ("isf.csv", "tank.csv", "noise.csv", "transfers.csv"):
        if not (folder / name).is_file():
            sys.exit(f"plot_datasheet: {folder / name} is missing; run make check or make datasheet-runs first")
    return folder


def plot_phase_noise(runs, out):
    # The flicker densities are analysed from 10 kHz, so the curve starts there.
    offsets = np.logspace(4, 8, 49)
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    # solid without the tail filter (model bench), dashed with it (model_filter bench)
    for index, corner in enumerate(CORNERS):
        for bench, line, label in (("model", "-", corner), ("model_filter", "--", f"{corner}, filter")):
            folder = model_folder(runs, corner, bench)
            table = phase_noise.read_isf(folder / "isf.csv")
            tank = phase_noise.read_tank(folder / "tank.csv")
            densities = noise.read_table(folder / "noise.csv")
            transfers = phase_noise.read_transfers(folder / "transfers.csv")
            # the estimate that the model bench prints, through top's sidebands
            level = [phase_noise.dbc(one.total)
                     for one in phase_noise.spectrum(table, tank, densities, offsets, noise.device, transfers)]
            axes.semilogx(offsets, level, line, color=f"C{index}", label=label)
    axes.plot([1e6], [-108], marker="v", color="#aa0000", label="limit at 1 MHz")
    style(axes, "offset (Hz)", "L (dBc/Hz)", legend="lower left", columns=2)
    axes.set_title("Phase noise, code 3, mid-tune, 60 uA (model, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png", dpi=110)


def plot_pushing(runs, out):
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.2), sharey=False)
    for axes, corner in zip(panels, CORNERS):
        table = runs / "pushing" / "spec" / "pushing" / corner / "pushing.csv"
        if not table.is_file():
            sys.exit(f"plot_datasheet: {table} is missing; run make datasheet-runs first")
        with open(table) as rows:
            rows = list(csv.DictReader(rows))
        for index, tune in enumerate(sorted({row["vtune_v"] for row in rows}, key=float)):
            points = [row for row in rows if row["vtune_v"] == tune]
            vdd = [float(row["vdd_v"]) for row in points]
            axes.plot(vdd, [float(row["model_ghz"]) for row in points], color=f"C{index}", label=f"{tune} V model")
            axes.plot(vdd, [float(row["transient_ghz"]) for row in points], color=f"C{index}", marker="o",
                      linestyle="none", label=f"{tune} V transistors")
        style(axes, "vdd (V)", "frequency (GHz)" if corner == CORNERS[0] else "", legend="best")
        axes.legend().set_visible(corner == CORNERS[0])
        if corner == CORNERS[0]:
            axes.legend(frameon=False, fontsize=6)
        axes.set_title(f"{corner}, code 3, vtune fixed (extracted core)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "supply.png", dpi=110)


def path_points(runs, code):
    """(vtune, figures) of each path run at one code, by vtune."""
    points = []
    for folder in sorted((runs / "path").glob(f"tt_code_{code}.0_vtune_*")):
        values = figures(folder / "command.log")
        if "gamma_dc_over_rms_p" not in values:
            sys.exit(f"plot_datasheet: {folder / 'command.log'} has no figures; the path run failed")
        points.append((values["vtune_v"], values))
    if not points:
        sys.exit(f"plot_datasheet: no path runs at code {code} in {runs}; run make window-path first")
    return sorted(points, key=lambda point: point[0])


def plot_path(runs, out):
    figure, (balance, gains) = plt.subplots(1, 2, figsize=(9.5, 3.8))
    for index, code in enumerate((1, 3)):
        points = path_points(runs, code)
        tune = [point[0] for point in points]
        values = [point[1] for point in points]
        balance.plot(tune, [value["gamma_dc_p"] / value["gamma_rms_p"] for value in values], color=f"C{index}",
                     marker="o", markersize=3, label=f"code {code}, pulses")
        balance.plot(tune, [value["gamma_dc_steady_p"] / value["gamma_rms_p"] for value in values], color=f"C{index}",
                     linestyle="none", marker="x", label=f"code {code}, steady current")
        # the share of the steady term that the varactors' pull on the common mode accounts for
        balance.plot(tune, [value["gamma_dc_steady_p"] * -value["gain_mhz_per_v"] / value["f_per_common_mode_mhz_per_v"]
                            / value["gamma_rms_p"] for value in values], color=f"C{index}", linestyle=":",
                     label=f"code {code}, varactors' share")
        gains.plot(tune, [-value["gain_mhz_per_v"] for value in values], color=f"C{index}", marker="o", markersize=3,
                   label=f"code {code}, -df/dvtune")
        gains.plot(tune, [value["f_per_common_mode_mhz_per_v"] for value in values], color=f"C{index}", linestyle="--",
                   label=f"code {code}, df/dV_cm")
        gains.plot(tune, [value["f_per_amplitude_mhz_per_v"] for value in values], color=f"C{index}", linestyle=":",
                   label=f"code {code}, df/dA")
    balance.axhspan(-0.1, 0.1, color="#e8f0ff", zorder=0)
    balance.axvspan(1.1, 1.4, color="#f4f4f4", zorder=0)
    style(balance, "vtune (V)", "Gamma_dc / Gamma_rms at tankp", legend="upper left")
    balance.set_title("DC term of the ISF, tt, 60 uA (model, every block extracted)", fontsize=9)
    gains.axvspan(1.1, 1.4, color="#f4f4f4", zorder=0)
    gains.axhline(0, color="#888888", linewidth=0.6)
    style(gains, "vtune (V)", "MHz/V", legend="upper left", columns=2)
    gains.set_title("Tuning gain, pull of the common mode and of the swing", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "window_path.png", dpi=110)


def window_points(runs, corner):
    """(vtune, figures) of the model's runs of make window at one corner, by vtune."""
    points = []
    for folder in (runs / "model" / "spec" / "model").glob(f"{corner}_vtune_*"):
        values = figures(folder / "command.log")
        if "pn_1mhz_dbc" not in values:
            sys.exit(f"plot_datasheet: {folder / 'command.log'} has no figures; the model run failed")
        points.append((values["vtune_v"], values))
    if len(points) < 2:
        sys.exit(f"plot_datasheet: fewer than two model runs at {corner} in {runs}; run make window first")
    return sorted(points, key=lambda point: point[0])


def plot_window(runs, out):
    figure, panels = plt.subplots(1, 4, figsize=(13, 3.4))
    noise, corner_axes, balance, gains = panels
    for index, corner in enumerate(CORNERS):
        points = window_points(runs, corner)
        tune = np.array([point[0] for point in points])
        values = [point[1] for point in points]
        frequency = np.array([value["f_transient_ghz"] for value in values])
        noise.plot(tune, [value["pn_1mhz_dbc"] for value in values], marker="o", markersize=3, color=f"C{index}", label=corner)
        corner_axes.plot(tune, [value["corner_1f3_khz"] for value in values], marker="o", markersize=3, color=f"C{index}", label=corner)
        balance.plot(tune, [value["gamma_dc_over_rms_p"] for value in values], marker="o", markersize=3, color=f"C{index}",
                     label=f"{corner}, tankp")
        balance.plot(tune, [value["gamma_dc_over_rms_n"] for value in values], linestyle="--", color=f"C{index}",
                     label=f"{corner}, tankn")
        gains.plot((tune[1:] + tune[:-1]) / 2, -np.diff(frequency) / np.diff(tune) * 1e3, marker="o", markersize=3,
                   color=f"C{index}", label=corner)
    noise.axhline(-108, color="#aa0000", linewidth=0.8, label="limit")
    corner_axes.axhline(200, color="#aa0000", linewidth=0.8, label="limit")
    balance.axhline(0.1, color="#aa0000", linewidth=0.8, linestyle=":", label="stretch")
    for axes in panels:
        axes.axvspan(1.1, 1.4, color="#f4f4f4", zorder=0)
    style(noise, "vtune (V)", "L at 1 MHz (dBc/Hz)", legend="lower left")
    style(corner_axes, "vtune (V)", "1/f^3 corner (kHz)", legend="upper left")
    style(balance, "vtune (V)", "|Gamma_dc| / Gamma_rms", legend="upper left")
    style(gains, "vtune (V)", "-df/dvtune (MHz/V)", legend="upper left")
    noise.set_title("Phase noise at 1 MHz", fontsize=9)
    corner_axes.set_title("1/f^3 corner", fontsize=9)
    balance.set_title("DC term of the ISF", fontsize=9)
    gains.set_title("Gain between the points", fontsize=9)
    figure.suptitle("Code 3, 60 uA, against vtune (model, every block extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "window.png", dpi=100)


def main():
    if sys.argv[1:2] == ["--path"]:
        plot_path(Path(sys.argv[2]), Path(sys.argv[3]))
        return
    if sys.argv[1:2] == ["--window"]:
        plot_window(Path(sys.argv[2]), Path(sys.argv[3]))
        return
    model_runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dalo/spec")
    sweeps = Path(sys.argv[2] if len(sys.argv) > 2 else "build/datasheet")
    out = Path(sys.argv[3] if len(sys.argv) > 3 else "doc")
    plot_phase_noise(model_runs, out)
    plot_pushing(sweeps, out)
    plot_tuning(sweeps, out, tuning_window_of(sweeps))
    plot_peak(sweeps, out)


if __name__ == "__main__":
    main()
