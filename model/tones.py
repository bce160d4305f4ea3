"""The model against the circuit: phase modulation of the core by small current tones.

Each tone is injected alone into the core's transient, at f0 + df into tankp, at 2 f0 + df
into the pair's sources (top) and at df into top, the path that flicker takes. The phase
modulation at df is read from the tank's zero crossings against a run with the opposite tone,
which cancels the simulator's own phase error and the tone's even-order effects, and compared
with what the model predicts from its ISF and the transfers of that injection to the held
tank nodes, frozen-phase at tankp and through top's sidebands at top, as for the noise.
"""
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import bench as model_bench
from model import frequency, isf, ngspice, phase_noise

OFFSET = 20e6
TONE_START = 20e-9
READ_FROM = 26e-9
OFFSET_PERIODS = 2
STEP = 2e-12

# Each tone is aimed at this phase deviation, well above the error left after the reference
# run and small enough to leave the tank amplitude alone. The caps keep a tone whose path is
# nearly cancelled from swamping the core.
PHASE_TARGET = 0.02
CAPS = {"tankp": 50e-6, "top": 200e-6}


class ToneError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Tone:
    name: str
    node: str  # "tankp" or "top"
    harmonic: int


TONES = (Tone("f0", "tankp", 1), Tone("2f0", "top", 2), Tone("dc", "top", 0))


def stop_time(offset=OFFSET):
    return READ_FROM + OFFSET_PERIODS / offset


def option(arguments, name, default):
    """The value of --name=value among the arguments, or the default."""
    return next((argument.split("=", 1)[1] for argument in arguments if argument.startswith(f"--{name}=")), default)


# Measurement

def phase_difference(tone, reference, start, stop):
    """Phase of the tone run against the reference run at each crossing in the window, in rad.

    tone and reference are (time, v(tankp) - v(tankn)). Rising and falling crossings are both
    used, and each tone crossing is matched with the nearest reference crossing.
    """
    crossings = []
    for time, value in (tone, reference):
        if len(time) < 2:
            raise ToneError("a run holds no samples")
        rising, falling = isf.zero_crossings(time, value)
        every = np.sort(np.concatenate([rising, falling]))
        crossings.append(every)
    period = isf.period_of(*reference, start)
    chosen = crossings[0][(crossings[0] >= start) & (crossings[0] <= stop)]
    if len(chosen) < 8 or (chosen[-1] - chosen[0]) < 0.9 * (stop - start):
        raise ToneError(f"too few crossings between {start:.4g} and {stop:.4g} s to read a tone")
    nearest = np.abs(crossings[1][None, :] - chosen[:, None]).argmin(axis=1)
    delay = chosen - crossings[1][nearest]
    if np.any(np.abs(delay) > period / 8):
        raise ToneError(f"a crossing near {chosen[np.abs(delay).argmax()]:.4g} s moved by more than T/8 against the reference")
    return chosen, -2 * math.pi * delay / period


def sideband(tone, reference, offset, start, stop):
    """Peak phase deviation at the offset (rad) and the rms of what the fit leaves (rad).

    A constant and a slope are fitted with the tone, for the step at the tone's onset and
    a small shift of the frequency.
    """
    time, phase = phase_difference(tone, reference, start, stop)
    omega = 2 * math.pi * offset
    basis = np.column_stack([np.ones_like(time), time - start, np.cos(omega * time), np.sin(omega * time)])
    fit, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    residual = phase - basis @ fit
    return math.hypot(fit[2], fit[3]), float(np.sqrt(np.mean(residual ** 2)))


def differential_amplitude(run):
    """Fundamental amplitude of v(tankp) - v(tankn) over the whole periods of a run."""
    time, difference = run
    return frequency.settled_waveform(time, difference, np.zeros_like(difference)).amplitude_p


def odd_sideband(plus, minus, offset, start, stop):
    """Peak deviation (rad) and fit residual (rad) of the part of the response that follows the tone's sign.

    plus and minus carry the same tone with opposite signs. Half their phase difference keeps
    the odd part, so the simulator's own error and the tone's even-order effects (a shift of
    the frequency, a term at twice the offset) cancel.
    """
    deviation, residual = sideband(plus, minus, offset, start, stop)
    return deviation / 2, residual / 2


def read_run(path):
    """(time, v(tankp) - v(tankn)) of a tone run's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ToneError(f"tone run {path} is missing")
    time, difference = ngspice.read_table(path, 1)
    return time, difference


# Prediction

def coefficient(table, tank, transfer_p, transfer_n, harmonic):
    """<G(theta) e^(j k theta)> of an injection whose frozen-phase transfers to the held nodes are given, in 1/C.

    G = Gamma_p h_p / q_max,p + Gamma_n h_n / q_max,n. The transfers are ngspice's phasors at
    k f0 + df, whose time dependence is e^(j w t), so a tone at k f0 + df meets G's coefficient at -k.
    """
    effective = table.gamma_p * np.asarray(transfer_p) / tank.q_max_p + table.gamma_n * np.asarray(transfer_n) / tank.q_max_n
    return phase_noise.fourier(table.phase, effective, -harmonic)


def sideband_frequencies(fundamental, offset, order=phase_noise.ORDER):
    return sorted({offset} | {side * fundamental + sign * offset for side in range(1, order + 1) for sign in (-1, 1)})


def predicted_deviation(current, coefficient_value, offset):
    """Peak phase deviation (rad) of a tone of peak current I: I |c| / dw."""
    return current * abs(coefficient_value) / (2 * math.pi * offset)


def error_db(measured, predicted):
    if measured <= 0 or predicted <= 0:
        raise ToneError("a sideband is zero, so the model cannot be compared with the circuit")
    return 20 * math.log10(measured / predicted)


# Bench

class ToneBench(model_bench.Bench):
    def tone_run(self, node, current, tone_frequency, stop, name):
        output = f"{name}.txt"
        self.run("model_tone.sp", dict(CORE=self.mode.core, NODE=node, CURRENT=f"{current:.6e}",
                                       FREQUENCY=f"{tone_frequency:.9e}", START=f"{TONE_START:.6e}", STEP=f"{STEP:.3e}",
                                       STOP=f"{stop:.6e}", KEEP_FROM=f"{READ_FROM - 2e-9:.6e}", OUTPUT=output), name)
        return read_run(self.folder / output)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    # --scale, --offset (Hz) and --tones (names) are for checks outside CI
    mode = model_bench.mode_from(sys.argv[1:])
    scale = float(option(sys.argv[1:], "scale", 1.0))
    offset = float(option(sys.argv[1:], "offset", OFFSET))
    chosen = option(sys.argv[1:], "tones", ",".join(tone.name for tone in TONES)).split(",")
    bench = ToneBench(folder, supply, mode)
    report = {}

    wave, tank, settled = bench.settled_core()
    table = bench.isf_table(wave, tank)
    phase_noise.write_isf(folder / "isf.csv", table)
    phase_noise.write_tank(folder / "tank.csv", tank)
    held = bench.held_levels(settled, table, 1 / wave.frequency)
    report["core_f_ghz"] = wave.frequency / 1e9

    # top's transfers at every sideband that the model solves together
    sidebands = phase_noise.Transfers(table.phase, {"top": bench.transfers(held, mode.top, sideband_frequencies(wave.frequency, offset),
                                                                           "transfer_sidebands")})
    phase_noise.write_transfers(folder / "transfers.csv", sidebands)

    stop = stop_time(offset)
    errors, swings = [], []
    for tone in (tone for tone in TONES if tone.name in chosen):
        node = "tankp" if tone.node == "tankp" else mode.top
        tone_frequency = tone.harmonic * wave.frequency + offset
        if tone.node == "tankp":
            transfer_p, transfer_n, _ = bench.transfers(held, node, [tone_frequency], f"transfer_{tone.name}")[tone_frequency]
            value = frozen = coefficient(table, tank, transfer_p, transfer_n, tone.harmonic)
        else:
            value = phase_noise.sideband_row(table, tank, sidebands, wave.frequency, offset)[tone.harmonic]
            transfer_p, transfer_n, _ = sidebands.at(tone_frequency)["top"]
            frozen = coefficient(table, tank, transfer_p, transfer_n, tone.harmonic)
        current = scale * min(CAPS[tone.node], PHASE_TARGET * 2 * math.pi * offset / abs(value))
        predicted = predicted_deviation(current, value, offset)
        plus = bench.tone_run(node, current, tone_frequency, stop, f"tone_{tone.name}_plus")
        minus = bench.tone_run(node, -current, tone_frequency, stop, f"tone_{tone.name}_minus")
        measured, residual = odd_sideband(plus, minus, offset, READ_FROM, stop)
        errors.append(error_db(measured, predicted))
        report[f"tone_{tone.name}_current_ua"] = current * 1e6
        report[f"tone_{tone.name}_model_mrad"] = predicted * 1e3
        report[f"tone_{tone.name}_frozen_mrad"] = predicted_deviation(current, frozen, offset) * 1e3
        report[f"tone_{tone.name}_measured_mrad"] = measured * 1e3
        report[f"tone_{tone.name}_residual_mrad"] = residual * 1e3
        report[f"tone_{tone.name}_error_db"] = errors[-1]
        report[f"tone_{tone.name}_swing_difference_pct"] = 100 * (differential_amplitude(plus) / differential_amplitude(minus) - 1)
        swings.append(differential_amplitude(minus))
    report["swing_v"] = min(swings)
    report["tone_error_db"] = max(abs(error) for error in errors)

    print("tones: the model's frozen-phase prediction of the phase modulation at "
          f"{offset / 1e6:.3g} MHz against the transient core, each tone against its reversal")
    model_bench.print_figures(report)


if __name__ == "__main__":
    model_bench.run_command("tones", main, (ToneError,))
