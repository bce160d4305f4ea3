"""Tank frequency from the large-signal capacitance of each node and the inductor's netlist."""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FrequencyError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE value such as 2n, 3.047 or 1meg, with any trailing unit letters ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise FrequencyError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


@dataclasses.dataclass
class Inductor:
    inductance: float
    resistance: float


def _series(netlist, cell):
    """Summed inductance and resistance of a subcircuit of series elements in a netlist file."""
    path = Path(netlist)
    if not path.is_file():
        raise FrequencyError(f"netlist {path} is missing")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends\b", path.read_text())
    if not body:
        raise FrequencyError(f"netlist {path} has no subcircuit {cell}")
    inductance = resistance = 0.0
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if len(words) != 4 or words[0][0].lower() not in "lr":
            raise FrequencyError(f"{cell} holds {words[0]}, and only a series inductor and resistor can be read")
        if words[0][0].lower() == "l":
            inductance += spice_number(words[3])
        else:
            resistance += spice_number(words[3])
    return inductance, resistance


def read_inductor(netlist, cell="dalo_inductor"):
    """Series inductance and resistance of the inductor subcircuit in a netlist file."""
    inductance, resistance = _series(netlist, cell)
    if inductance <= 0:
        raise FrequencyError(f"{cell} in {netlist} has no inductance")
    return Inductor(inductance, resistance)


def read_tank_path(netlist):
    """The inductor with the tank path's resistance (dalo_feed) on each side, as one series branch."""
    inductor = read_inductor(netlist)
    _, feed = _series(netlist, "dalo_feed")
    return Inductor(inductor.inductance, inductor.resistance + 2 * feed)


@dataclasses.dataclass
class CapacitanceCurve:
    """Small-signal capacitance of one node against its own voltage along the trajectory."""
    voltage: np.ndarray
    capacitance: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.voltage)
        self.voltage, self.capacitance = np.asarray(self.voltage)[order], np.asarray(self.capacitance)[order]

    def at(self, voltage):
        if np.min(voltage) < self.voltage[0] - 1e-9 or np.max(voltage) > self.voltage[-1] + 1e-9:
            raise FrequencyError(f"the swing {np.min(voltage):.3f} to {np.max(voltage):.3f} V leaves the C-V, "
                                 f"{self.voltage[0]:.3f} to {self.voltage[-1]:.3f} V")
        return np.interp(voltage, self.voltage, self.capacitance)


def node_capacitances(level_p, level_n, current_p, current_n, drive, frequency, inductor):
    """C(V) of both nodes from the AC currents of their holding sources.

    Each node is driven with drive volts, tankn in antiphase. The current that the source
    delivers, less the inductor's share, over the node's own AC voltage, is its admittance.
    """
    omega = 2 * math.pi * frequency
    through_inductor = 2 * drive / (inductor.resistance + 1j * omega * inductor.inductance)
    admittance_p = (-np.asarray(current_p) - through_inductor) / drive
    admittance_n = (-np.asarray(current_n) + through_inductor) / -drive
    return (CapacitanceCurve(level_p, admittance_p.imag / omega), CapacitanceCurve(level_n, admittance_n.imag / omega))


def effective_capacitance(curve, centre, amplitude, samples=4001):
    """C_eff = (2/pi) * integral from 0 to pi of C(V_cm + A cos theta) sin^2 theta dtheta."""
    theta = np.linspace(0, math.pi, samples)
    capacitance = curve.at(centre + amplitude * np.cos(theta))
    return 2 / math.pi * np.trapezoid(capacitance * np.sin(theta) ** 2, theta)


def tank_frequency(capacitance_p, capacitance_n, inductor):
    """f from w^2 = 1/(L C) - (R/L)^2, C being both nodes' capacitances in series across L."""
    capacitance = capacitance_p * capacitance_n / (capacitance_p + capacitance_n)
    square = 1 / (inductor.inductance * capacitance) - (inductor.resistance / inductor.inductance) ** 2
    if square <= 0:
        raise FrequencyError("the series resistance leaves the tank without a resonance")
    return math.sqrt(square) / (2 * math.pi)


@dataclasses.dataclass
class Waveform:
    """Mean, fundamental amplitude and frequency of each node over whole settled cycles."""
    frequency: float
    centre_p: float
    centre_n: float
    amplitude_p: float
    amplitude_n: float
    top: float = math.nan


def settled_waveform(time, tankp, tankn, top=None):
    """The waveform over the whole periods between the first and last rising crossing of tankp - tankn."""
    time = np.asarray(time, float)
    difference = np.asarray(tankp) - np.asarray(tankn)
    below = difference < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(index) < 3:
        raise FrequencyError("fewer than three rising crossings, so the tank is not oscillating")
    crossing = time[index] - difference[index] * (time[index + 1] - time[index]) / (difference[index + 1] - difference[index])
    start, stop = crossing[0], crossing[-1]
    frequency = (len(crossing) - 1) / (stop - start)
    window = (time > start) & (time < stop)
    if window.sum() < 20 * (len(crossing) - 1):
        raise FrequencyError("too few samples a period to read the waveform")
    span = np.concatenate([[start], time[window], [stop]])
    phase = 2 * math.pi * frequency * (span - start)

    def part(value):
        value = np.asarray(value, float)
        return np.concatenate([[np.interp(start, time, value)], value[window], [np.interp(stop, time, value)]])

    def mean(value):
        return np.trapezoid(part(value), span) / (stop - start)

    def fundamental(value):
        return 2 * abs(np.trapezoid(part(value) * np.exp(-1j * phase), span) / (stop - start))

    return Waveform(frequency, mean(tankp), mean(tankn), fundamental(tankp), fundamental(tankn),
                    mean(top) if top is not None else math.nan)


def swing_spread(time, difference):
    """(largest - smallest) / mean of the peak-to-peak swing of each whole period of tankp - tankn."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    below = difference < 0
    edges = time[np.nonzero(below[:-1] & ~below[1:])[0]]
    if len(edges) < 3:
        raise FrequencyError("fewer than three rising crossings, so the tank is not oscillating")
    swings = np.array([np.ptp(difference[(time >= start) & (time < stop)]) for start, stop in zip(edges[:-1], edges[1:])])
    return float((swings.max() - swings.min()) / swings.mean())


def error_percent(model, transient):
    return 100 * abs(model - transient) / transient


def worst_error(model, transient):
    """The largest error over matched points, in percent, and the index where it falls."""
    errors = [error_percent(m, t) for m, t in zip(model, transient, strict=True)]
    if not errors:
        raise FrequencyError("no points to compare")
    worst = int(np.argmax(errors))
    return errors[worst], worst
