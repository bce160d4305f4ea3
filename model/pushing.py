"""Supply pushing with vtune held in volts inside the tuning window, from the model and from the transistors."""
import csv
import os
import sys
from pathlib import Path

from model import frequency
from model.bench import Bench, mode_from, name_of, print_figures, run_command

SUPPLIES = (1.6, 1.8, 1.98)

# the tuning window's ends and centre (doc/datasheet.md, tuning)
TUNES = (1.1, 1.25, 1.4)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    nominal = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, nominal, mode_from(sys.argv[1:]))
    report, rows = {}, []

    # The model keeps the waveform at the corner's own supply and takes the C-V at each supply,
    # as the main point does. The transistors run at every supply.
    for tune in TUNES:
        label = name_of(tune)
        waves = {volts: bench.vco_waveform(volts, tune, f"wave_{label}_{name_of(volts)}") for volts in SUPPLIES}
        reference = waves[min(SUPPLIES, key=lambda volts: abs(volts - nominal))]
        model, transient = {}, {}
        for volts in SUPPLIES:
            model[volts] = bench.model_frequency(reference, volts, tune, f"cv_{label}_{name_of(volts)}")[0]
            transient[volts] = waves[volts].frequency
            report[f"f_model_{label}_{name_of(volts)}_ghz"] = model[volts] / 1e9
            report[f"f_transient_{label}_{name_of(volts)}_ghz"] = transient[volts] / 1e9
            rows.append((tune, volts, model[volts] / 1e9, transient[volts] / 1e9, 2 * (waves[volts].amplitude_p + waves[volts].amplitude_n)))

        low, high = SUPPLIES[0], SUPPLIES[-1]
        report[f"pushing_model_{label}_mhz_per_v"] = (model[high] - model[low]) / (high - low) / 1e6
        report[f"pushing_transient_{label}_mhz_per_v"] = (transient[high] - transient[low]) / (high - low) / 1e6
        report[f"error_{label}_pct"] = frequency.worst_error([model[volts] for volts in SUPPLIES],
                                                             [transient[volts] for volts in SUPPLIES])[0]

    with open(folder / "pushing.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(("vtune_v", "vdd_v", "model_ghz", "transient_ghz", "swing_vpp"))
        for tune, volts, model_ghz, transient_ghz, swing in rows:
            writer.writerow((f"{tune:.4g}", f"{volts:.4g}", f"{model_ghz:.6f}", f"{transient_ghz:.6f}", f"{swing:.4f}"))

    print_figures(report)


if __name__ == "__main__":
    run_command("pushing", main)
