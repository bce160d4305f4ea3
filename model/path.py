"""Path of the ISF's DC term in the tuning window: Gamma_dc beside the local gain, the C-V and the pull of the swing."""
import os
from pathlib import Path

import numpy as np

from model import frequency
from model.bench import PLAIN, Bench, code_from, print_figures, run_command, tune_from

# steps either side of the operating point
TUNE_STEP = 0.05
CURRENT_STEP = 0.1
INJECTION = 50e-6


def curve_shape(curve, centre, amplitude):
    """Slope and curvature of a node's C(V) across its swing, from a quadratic fit in pF/V and pF/V^2."""
    voltage = np.linspace(centre - amplitude, centre + amplitude, 201)
    coefficients = np.polyfit(voltage - centre, curve.at(voltage) * 1e12, 2)
    return coefficients[1], 2 * coefficients[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    current = frequency.spice_number(os.environ.get("SIGNOFF_IREF_BIAS", "60u"))
    bench = Bench(folder, supply, PLAIN, tune_from(os.environ, supply), code_from(os.environ))
    report = {"vtune_v": bench.tune, "code": bench.code}

    # ISF of both nodes at the operating point
    wave, tank, _ = bench.settled_core()
    table = bench.isf_table(wave, tank)
    report["core_f_ghz"] = wave.frequency / 1e9
    report["amplitude_v"] = (wave.amplitude_p + wave.amplitude_n) / 2
    report["q_max_p_pc"] = tank.q_max_p * 1e12
    for node in ("p", "n"):
        gamma = getattr(table, f"gamma_{node}")
        report[f"gamma_dc_{node}"] = table.dc(gamma)
        report[f"gamma_rms_{node}"] = table.rms(gamma)
        report[f"gamma_dc_over_rms_{node}"] = abs(table.dc(gamma)) / table.rms(gamma)

    # C(V) of each node across its swing
    curve_p, curve_n = bench.capacitance_curves(bench.mode.core_circuit(), ("tankp", "tankn", bench.mode.top), wave,
                                                supply, bench.tune, "core_cv_shape")
    for node, curve in (("p", curve_p), ("n", curve_n)):
        slope, curvature = curve_shape(curve, getattr(wave, f"centre_{node}"), getattr(wave, f"amplitude_{node}"))
        report[f"cv_slope_{node}_pf_per_v"] = slope
        report[f"cv_curvature_{node}_pf_per_v2"] = curvature

    # local tuning gain, vtune a step either side
    low, _ = bench.quiet_core("core_tune_low", {"vtune": bench.tune - TUNE_STEP})
    high, _ = bench.quiet_core("core_tune_high", {"vtune": bench.tune + TUNE_STEP})
    report["gain_mhz_per_v"] = (high.frequency - low.frequency) / (2 * TUNE_STEP) / 1e6

    # pull of the swing, iref a step either side at fixed vtune
    less, _ = bench.quiet_core("core_current_low", {"iref_bias": f"{current * (1 - CURRENT_STEP):.6e}"})
    more, _ = bench.quiet_core("core_current_high", {"iref_bias": f"{current * (1 + CURRENT_STEP):.6e}"})
    swing_less = (less.amplitude_p + less.amplitude_n) / 2
    swing_more = (more.amplitude_p + more.amplitude_n) / 2
    report["f_per_current_mhz_per_ua"] = (more.frequency - less.frequency) / (2 * CURRENT_STEP * current * 1e6) / 1e6
    report["f_per_amplitude_mhz_per_v"] = (more.frequency - less.frequency) / (swing_more - swing_less) / 1e6
    report["amplitude_per_current_v_per_ua"] = (swing_more - swing_less) / (2 * CURRENT_STEP * current * 1e6)

    # Gamma_dc again from a steady current into tankp: d(omega) = Gamma_dc I / q_max. The same
    # runs give the tank's common-mode shift and the frequency's pull by it.
    plus, _ = bench.quiet_core("core_inject_plus", {"inject_p": f"{INJECTION:.6e}"})
    minus, _ = bench.quiet_core("core_inject_minus", {"inject_p": f"{-INJECTION:.6e}"})
    shift = plus.frequency - minus.frequency
    common = (plus.centre_p + plus.centre_n - minus.centre_p - minus.centre_n) / 2
    report["gamma_dc_steady_p"] = 2 * np.pi * tank.q_max_p * shift / (2 * INJECTION)
    report["common_mode_ohm"] = common / (2 * INJECTION)
    report["f_per_common_mode_mhz_per_v"] = shift / common / 1e6

    print_figures(report)


if __name__ == "__main__":
    run_command("path", main)
