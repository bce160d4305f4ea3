"""The model's command bench: its own simulations at one corner, then phase noise and frequency."""
import dataclasses
import math
import re
import os
import sys
from pathlib import Path

import numpy as np

from model import frequency, isf, noise, ngspice, phase_noise

# C-V points across each node's swing, and the AC drive on each node
LEVELS = 49
DRIVE = 0.5

# whole VCO runs from 1 mV and is settled well before 20 ns at every corner
WAVE_STOP = 30e-9
WAVE_KEEP = 19e-9

# Sixteen phases at both nodes take one pair of runs of 280 ns at a 2 ps ceiling, a third of the
# isf bench's time, which injects at tankp alone at 32 phases.
PHASES = 16
SWING_SPREAD = 0.2
FIRST_PULSE = 20e-9
# The quiet run goes on past the first pulse, because in the tuning window the period still
# lengthens by about 0.03 % after 20 ns, and 38 periods between pulses at one node turn that
# into a fifth of the cycle left without a pulse. Its last 8 ns give the period and the waveform.
SETTLE_STOP = 40e-9
PULSE_FRACTION = 0.01
FLICKER_OFFSET = 1e6
FLICKER_FREQUENCIES = (1e4, 1e5, FLICKER_OFFSET)

NOTE = ("model: phase noise is an estimate from .noise densities with the tank held at points along one cycle, "
        "since ngspice has no periodic noise analysis")


@dataclasses.dataclass(frozen=True)
class Mode:
    """The VCO with or without the tail filter. Both hold the tail's drain (tail) in the frozen-phase decks."""
    vco: str
    core: str
    top: str  # the PMOS pair's sources in the core bench
    inner: tuple  # (role, node) of the nodes between the tank and the supplies whose transfers the model reads

    def vco_circuit(self):
        # The whole-VCO stimulus is shared with the main bench, which instantiates dalo_vco.
        # Its text is copied into the deck with the top cell renamed and its own includes made absolute.
        benches = ngspice.ROOT / "benches"
        stimulus = (benches / "vco_code3.sp").read_text()
        stimulus = re.sub(r"\bdalo_vco$", self.vco, stimulus, flags=re.M)
        stimulus = re.sub(r'^\.include\s+"?([^"/\s][^"\s]*)"?', lambda match: f'.include "{benches / match[1]}"', stimulus, flags=re.M | re.I)
        return f'.include "{ngspice.ROOT}/cells/{self.vco}.spice"\n{stimulus}'

    def core_circuit(self):
        return f'.include "{ngspice.ROOT}/benches/{self.core}"'


# Without the filter the tail's drain is the pairs' common source, which the model calls top.
PLAIN = Mode("dalo_vco", "core_code3.sp", "tail", (("top", "tail"),))
FILTER = Mode("dalo_vco_filter", "core_code3_filter.sp", "top", (("top", "top"), ("tail", "tail")))


def mode_from(arguments):
    return FILTER if "--filter" in arguments else PLAIN


def tune_from(environment, supply):
    """vtune in volts as signoff sim --at vtune=... sets it, else mid-tune like the stimulus."""
    text = environment.get("SIGNOFF_VTUNE")
    if text is None:
        return supply / 2
    tune = frequency.spice_number(text)
    if not 0 <= tune <= supply:
        raise frequency.FrequencyError(f"vtune {tune:g} V lies outside 0 to vdd ({supply:g} V)")
    return tune


def code_from(environment):
    """Bank code as signoff sim --at code=... sets it, else code 3 like the stimulus."""
    text = environment.get("SIGNOFF_CODE", "3")
    try:
        code = float(text)
    except ValueError:
        code = math.nan
    if code not in range(8):
        raise frequency.FrequencyError(f"bank code {text!r} is not one of 0 to 7")
    return int(code)


def bank_levels(code, supply):
    """Levels of bank0 to bank2 for a code, as the stimulus sets them."""
    return {f"BANK{bit}": supply * ((code >> bit) & 1) for bit in range(3)}


def numbers(values):
    # ngspice's compose reads "0.1 -0.2" as one difference, so each value is bracketed.
    return " ".join(f"({value:.6f})" for value in values)


def name_of(volts):
    return f"{volts:.2f}".rstrip("0").replace(".", "v")


class Bench:
    def __init__(self, folder, supply, mode=PLAIN, tune=None, code=3):
        self.folder = Path(folder)
        self.supply = supply
        self.tune = supply / 2 if tune is None else tune
        self.code = code
        self.mode = mode
        self.inductor = frequency.read_tank_path(os.environ["SIGNOFF_NETLIST"])

    def banks(self, supply):
        return bank_levels(self.code, supply)

    def run(self, template, values, name, settings=None):
        return ngspice.run(template, values, self.folder, name, settings)

    # Whole VCO

    def vco_waveform(self, supply, tune, name):
        output = f"{name}.txt"
        self.run("model_wave.sp", dict(CIRCUIT=self.mode.vco_circuit(), SUPPLY=supply, TUNE=tune, STOP=WAVE_STOP,
                                       KEEP_FROM=WAVE_KEEP, OUTPUT=output) | self.banks(supply), name)
        time, tankp, tankn, top = ngspice.read_table(self.folder / output, 3)
        return frequency.settled_waveform(time, tankp, tankn, top)

    def capacitance_curves(self, circuit, nodes, wave, supply, tune, name):
        """C(V) of both nodes, with the tank held along the trajectory of wave.

        The pairs' common source is held at the mean of the tail's drain. It carries no f0 in
        oscillation, and with the filter L_t drops only a few millivolts between the two.
        """
        centre = (wave.centre_p + wave.centre_n) / 2
        reach = 1.15 * max(wave.amplitude_p, wave.amplitude_n) + abs(wave.centre_p - wave.centre_n)
        levels = np.linspace(centre - reach, centre + reach, LEVELS)
        tankp, tankn, top = nodes
        log = self.run("model_cv.sp", dict(CIRCUIT=circuit, TANKP=tankp, TANKN=tankn, TOP=top, CENTRE=f"{centre:.6f}",
                                           TOP_MEAN=f"{wave.top:.6f}", DRIVE=DRIVE, SUPPLY=supply, TUNE=tune, LEVELS=numbers(levels),
                                           FREQUENCY=f"{wave.frequency:.6e}") | self.banks(supply), name)
        level_p, level_n, real_p, imag_p, real_n, imag_n = ngspice.tagged_rows(log, "cv").T
        if len(level_p) != LEVELS:
            raise ngspice.SimulationError(f"{name}: {len(level_p)} of {LEVELS} C-V points")
        return frequency.node_capacitances(level_p, level_n, real_p + 1j * imag_p, real_n + 1j * imag_n,
                                           DRIVE, wave.frequency, self.inductor)

    def capacitance(self, circuit, nodes, wave, supply, tune, name):
        """C_eff of both nodes over their swing."""
        curve_p, curve_n = self.capacitance_curves(circuit, nodes, wave, supply, tune, name)
        return (frequency.effective_capacitance(curve_p, wave.centre_p, wave.amplitude_p),
                frequency.effective_capacitance(curve_n, wave.centre_n, wave.amplitude_n))

    def model_frequency(self, wave, supply, tune, name):
        nodes = ("xvco.tankp", "xvco.tankn", f"xvco.xmacro.{self.mode.top}")
        capacitance_p, capacitance_n = self.capacitance(self.mode.vco_circuit(), nodes, wave, supply, tune, name)
        return frequency.tank_frequency(capacitance_p, capacitance_n, self.inductor), capacitance_p, capacitance_n

    # Core for the ISF and the noise

    def core_runs(self, name, current, train, stop, keep_from, vectors, output, settings=None):
        self.run("model_isf.sp", dict(CORE=self.mode.core, CURRENT=f"{current:.6e}", FIRST_P=f"{train.first:.6e}",
                                      FIRST_N=f"{train.first + train.spacing:.6e}",
                                      REPEAT=f"{2 * train.spacing + train.period / train.phases:.9e}", PULSES=train.phases,
                                      STOP=f"{stop:.6e}", KEEP_FROM=f"{keep_from:.6e}", OUTPUT=output, VECTORS=vectors), name, settings)
        return ngspice.read_table(self.folder / output, 3 if "tail" in vectors else 1)

    def quiet_core(self, name="core_settle", settings=None):
        """The core's run without pulses: its settled waveform, and the time and node voltages."""
        quiet = isf.PulseTrain(FIRST_PULSE, 8e-9, 0.41e-9, PHASES)
        time, tankp, tankn, tail = self.core_runs(name, 0.0, quiet, SETTLE_STOP, 0.0, "v(tankp) v(tankn) v(tail)",
                                                  f"{name}.txt", settings)
        settled = time > SETTLE_STOP - 8e-9
        wave = frequency.settled_waveform(time[settled], tankp[settled], tankn[settled], tail[settled])
        # A tank whose swing moves from cycle to cycle (a squegging tail loop) has no ISF to read.
        last = time > SETTLE_STOP - 4e-9
        spread = frequency.swing_spread(time[last], tankp[last] - tankn[last])
        if spread > SWING_SPREAD:
            raise frequency.FrequencyError(f"the tank's swing moves by {100 * spread:.0f} % from cycle to cycle "
                                           f"before the pulses, so the oscillation is not steady")
        return wave, (time, tankp, tankn, tail)

    def settled_core(self):
        """The core's settled run: its waveform, its tank, and the time and node voltages of its last periods."""
        wave, settled = self.quiet_core()
        capacitance_p, capacitance_n = self.capacitance(self.mode.core_circuit(), ("tankp", "tankn", self.mode.top), wave, self.supply,
                                                        self.tune, "core_cv")
        tank = phase_noise.Tank(capacitance_p, capacitance_n, wave.amplitude_p, wave.amplitude_n)
        return wave, tank, settled

    def isf_table(self, wave, tank):
        """ISF of both nodes from the pair of pulsed runs, normalised to each node's q_max."""
        period = 1 / wave.frequency
        # The odd part of the +q and -q runs cancels the simulator's own phase error, so no
        # reference run is needed. The settled run stands for the unperturbed waveform.
        train = isf.PulseTrain(FIRST_PULSE, isf.spacing_for(period), period, PHASES)
        charge = PULSE_FRACTION * min(tank.q_max_p, tank.q_max_n)
        current = charge / isf.PULSE_CHARGE_TIME
        runs = [self.core_runs(f"isf_{sign}", scale * current, train, train.stop(), FIRST_PULSE - 3e-9, "vd", f"isf_{sign}.txt")
                for sign, scale in (("plus", 1), ("minus", -1))]
        response = isf.extract(train, charge, *runs)
        return phase_noise.IsfTable(response.phase, response.sensitivity_p * tank.q_max_p, response.sensitivity_n * tank.q_max_n)

    def transfers(self, held, node, frequencies, name):
        """Frozen-phase transfers of a current into the node, {frequency: (h_p, h_n, z_top)}.

        h_p and h_n are the currents into the held tank nodes and z_top the voltage on the pairs'
        common source, each per ampere.
        """
        # compose makes a scalar of a single value, which cannot be indexed, so a lone frequency is sent twice
        sent = list(frequencies) * (2 if len(frequencies) == 1 else 1)
        log = self.run("model_transfer.sp", held | dict(CORE=self.mode.core, NODE=node, TOP=self.mode.top,
                                                        FREQUENCIES=numbers(sent)), name)
        rows = ngspice.tagged_rows(log, "transfer")
        if len(rows) != PHASES * len(sent):
            raise ngspice.SimulationError(f"{name}: {len(rows)} of {PHASES * len(sent)} transfers")
        found = {}
        for index, hertz in enumerate(frequencies):
            chosen = rows[rows[:, 1] == index]
            found[hertz] = tuple(chosen[:, column] + 1j * chosen[:, column + 1] for column in (2, 4, 6))
        return found

    @staticmethod
    def held_levels(settled, table, period):
        """The tank and tail voltages of the settled run at each ISF phase of its last whole period."""
        time, tankp, tankn, tail = settled
        rising, _ = isf.zero_crossings(time, tankp - tankn)
        start = rising[rising < time[-1] - period][-1]
        instants = start + table.phase / (2 * math.pi) * period
        return {key: numbers(np.interp(instants, time, value)) for key, value in (("HELD_P", tankp), ("HELD_N", tankn), ("HELD_TOP", tail))}

    def isf_and_noise(self, report):
        """Settled core, its tank, the ISF of both nodes and the noise at the same phases."""
        wave, tank, settled = self.settled_core()
        table = self.isf_table(wave, tank)

        phase_noise.write_isf(self.folder / "isf.csv", table)
        phase_noise.write_tank(self.folder / "tank.csv", tank)

        held = self.held_levels(settled, table, 1 / wave.frequency)
        points = self.folder / "noise"
        points.mkdir(exist_ok=True)
        ngspice.run("model_noise.sp", held | dict(CORE=self.mode.core, FREQUENCY=f"{wave.frequency:.6e}",
                                                  THIRD=f"{3 * wave.frequency:.6e}"), points, "noise")
        noise.write_table(self.folder / "noise.csv", noise.collect(points, table.phase))
        frequencies = [*FLICKER_FREQUENCIES, *(harmonic * wave.frequency for harmonic in (1, 2, 3))]
        inner = {role: self.transfers(held, node, frequencies, f"transfer_{role}") for role, node in self.mode.inner}
        phase_noise.write_transfers(self.folder / "transfers.csv", phase_noise.Transfers(table.phase, inner))

        report["core_f_ghz"] = wave.frequency / 1e9
        for node in ("p", "n"):
            gamma = getattr(table, f"gamma_{node}")
            report[f"gamma_rms_{node}"] = table.rms(gamma)
            report[f"gamma_dc_{node}"] = table.dc(gamma)
            report[f"gamma_dc_over_rms_{node}"] = abs(table.dc(gamma)) / table.rms(gamma)
            report[f"q_max_{node}_pc"] = getattr(tank, f"q_max_{node}") * 1e12
            report[f"c_node_{node}_pf"] = getattr(tank, f"capacitance_{node}") * 1e12
            report[f"amplitude_{node}_v"] = getattr(tank, f"amplitude_{node}")


def phase_noise_figures(folder, report):
    """The estimate from the tables that the bench wrote, as figures, and its largest contributors."""
    table = phase_noise.read_isf(folder / "isf.csv")
    tank = phase_noise.read_tank(folder / "tank.csv")
    densities = noise.read_table(folder / "noise.csv")
    transfers = phase_noise.read_transfers(folder / "transfers.csv")
    result = phase_noise.estimate(table, tank, densities, FLICKER_OFFSET, noise.device, transfers)
    report["pn_1mhz_dbc"] = phase_noise.dbc(result.total)
    report["pn_white_1mhz_dbc"] = phase_noise.dbc(result.white)
    if result.flicker > 0:
        report["pn_flicker_1mhz_dbc"] = phase_noise.dbc(result.flicker)
    report["corner_1f3_khz"] = result.corner / 1e3
    for band, share in zip(("dc", "f0", "2f0", "3f0"), result.by_band):
        report[f"white_share_{band}"] = share
    before = phase_noise.estimate(table, tank, phase_noise.unfolded(densities), FLICKER_OFFSET, noise.device)
    plain = phase_noise.estimate(table, tank, densities, FLICKER_OFFSET, noise.device)
    report["pn_without_branches_1mhz_dbc"] = phase_noise.dbc(plain.total)
    frozen = phase_noise.estimate(table, tank, densities, FLICKER_OFFSET, noise.device, transfers, sidebands=False)
    report["pn_frozen_top_1mhz_dbc"] = phase_noise.dbc(frozen.total)
    report["corner_frozen_top_1f3_khz"] = frozen.corner / 1e3
    report["pn_unfolded_1mhz_dbc"] = phase_noise.dbc(before.total)
    report["corner_unfolded_1f3_khz"] = before.corner / 1e3
    return sorted(result.by_device.items(), key=lambda item: -item[1])[:5]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, supply, mode_from(sys.argv[1:]), tune_from(os.environ, supply), code_from(os.environ))
    report = {"vtune_v": bench.tune}

    # frequency at the main bench's operating point, from the transistors and from the model
    main_wave = bench.vco_waveform(supply, bench.tune, "wave_main")
    model_main, capacitance_p, capacitance_n = bench.model_frequency(main_wave, supply, bench.tune, "cv_main")
    report["f_transient_ghz"] = main_wave.frequency / 1e9
    report["f_model_ghz"] = model_main / 1e9
    report["c_eff_p_pf"] = capacitance_p * 1e12
    report["c_eff_n_pf"] = capacitance_n * 1e12
    report["freq_error_pct"] = frequency.error_percent(model_main, main_wave.frequency)

    bench.isf_and_noise(report)
    largest = phase_noise_figures(folder, report)

    print(NOTE)
    print("model: largest shares of the 1/f^2 region: " + ", ".join(f"{name} {100 * share:.1f} %" for name, share in largest))
    print_figures(report)


# what stops a model command with its message, and no figures
FAILURES = (ngspice.SimulationError, isf.IsfError, noise.NoiseFileError, phase_noise.ModelInputError,
            frequency.FrequencyError, KeyError)


def print_figures(report):
    """The figures as signoff reads them, one 'name = value' a line, once every one is a number."""
    for name, value in report.items():
        if not math.isfinite(value):
            raise frequency.FrequencyError(f"{name} is not a number")
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


def run_command(name, main, failures=()):
    """Run a model command's main; a known failure prints its reason and exits with status 1."""
    try:
        main()
    except FAILURES + tuple(failures) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command("model", main)
