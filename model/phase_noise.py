"""Phase noise of the tank from its ISF and the noise densities at its nodes (Hajimiri and Lee).

Each generator's effective ISF is G = Gamma_p h_p / q_max,p + Gamma_n h_n / q_max,n, with its
contributions at both tank nodes added before squaring. In the harmonic form, its one-sided
white density S_k near k f0 is weighed with the power of G's Fourier coefficients at k,

    L(dw) = sum over sources of  [c_0^2 S_0 / 2 + c_1^2 S_1 + c_2^2 S_2 + c_rest^2 S_3] / (4 dw^2),

with G = c_0 / 2 + sum c_k cos(k theta + theta_k) and c_rest^2 the power of G above 2 f0. This is
Hajimiri and Lee's sum of c_k^2 i_k^2/df / (8 q_max^2 dw^2), scaled so that equal densities give
<G^2> S / (2 dw^2), with c_0 at half the weight because the band near DC has one sideband, not two.
The 1/f^3 region is <G>^2 with each source's flicker density at the offset, over 2 dw^2.

A generator at the pairs' common source (top) is taken through that node's sideband
transfers rather than its frozen ones, because top holds its voltage over a cycle and the
pairs' capacitances move with the phase (see sideband_row).
"""
import csv
import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np

from model.isf import circular_mean


class ModelInputError(RuntimeError):
    pass


@dataclasses.dataclass
class Tank:
    """Large-signal capacitance and amplitude of each node, whose product is the node's q_max."""
    capacitance_p: float
    capacitance_n: float
    amplitude_p: float
    amplitude_n: float

    @property
    def q_max_p(self):
        return self.capacitance_p * self.amplitude_p

    @property
    def q_max_n(self):
        return self.capacitance_n * self.amplitude_n


@dataclasses.dataclass
class IsfTable:
    phase: np.ndarray
    gamma_p: np.ndarray
    gamma_n: np.ndarray

    def dc(self, gamma):
        return circular_mean(self.phase, gamma)

    def rms(self, gamma):
        return math.sqrt(circular_mean(self.phase, gamma ** 2))


def _rows(path, columns, what):
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{what} {path} is missing")
    with open(path, newline="") as source:
        reader = csv.reader(source)
        if tuple(next(reader, ())) != columns:
            raise ModelInputError(f"{what} {path} does not begin with the columns {','.join(columns)}")
        rows = list(reader)
    if not rows:
        raise ModelInputError(f"{what} {path} has no rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(columns):
            raise ModelInputError(f"{what} {path}, line {number}: not a row of {len(columns)} columns")
    return rows


def _number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ModelInputError(f"{what} {path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelInputError(f"{what} {path}: {text!r} is not finite")
    return value


ISF_COLUMNS = ("phase_rad", "gamma_p", "gamma_n")
TANK_COLUMNS = ("node", "capacitance_f", "amplitude_v")


def write_isf(path, table):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(ISF_COLUMNS)
        for row in zip(table.phase, table.gamma_p, table.gamma_n):
            writer.writerow([f"{value:.10g}" for value in row])


def read_isf(path):
    rows = _rows(path, ISF_COLUMNS, "ISF table")
    values = np.array([[_number(text, path, "ISF table") for text in row] for row in rows])
    if len(values) < 4:
        raise ModelInputError(f"ISF table {path} has {len(values)} phases, too few for one period")
    return IsfTable(*values.T)


TRANSFER_COLUMNS = ("point", "phase_rad", "node", "frequency_hz", "real_p", "imag_p", "real_n", "imag_n", "real_top", "imag_top")


def write_transfers(path, transfers):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(TRANSFER_COLUMNS)
        for node, table in transfers.nodes.items():
            for frequency, parts in table.items():
                for point, phase in enumerate(transfers.phase):
                    values = [phase, frequency] + [number for part in parts for number in (part[point].real, part[point].imag)]
                    writer.writerow([point, f"{values[0]:.10g}", node, *(f"{value:.10g}" for value in values[1:])])


def read_transfers(path):
    rows = _rows(path, TRANSFER_COLUMNS, "transfer table")
    points = sorted({int(row[0]) for row in rows})
    if points != list(range(len(points))):
        raise ModelInputError(f"transfer table {path} skips a point")
    phase = np.zeros(len(points))
    nodes = {}
    for row in rows:
        point = int(row[0])
        phase[point], frequency, *parts = (_number(text, path, "transfer table") for text in (row[1], *row[3:]))
        found = nodes.setdefault(row[2], {}).setdefault(frequency, tuple(np.zeros(len(points), complex) for _ in range(3)))
        for part, real, imaginary in zip(found, parts[0::2], parts[1::2]):
            part[point] = complex(real, imaginary)
    return Transfers(phase, nodes)



def write_tank(path, tank):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(TANK_COLUMNS)
        writer.writerow(["tankp", f"{tank.capacitance_p:.10g}", f"{tank.amplitude_p:.10g}"])
        writer.writerow(["tankn", f"{tank.capacitance_n:.10g}", f"{tank.amplitude_n:.10g}"])


def read_tank(path):
    rows = {row[0]: [_number(text, path, "tank table") for text in row[1:]] for row in _rows(path, TANK_COLUMNS, "tank table")}
    if set(rows) != {"tankp", "tankn"}:
        raise ModelInputError(f"tank table {path} must give tankp and tankn, not {', '.join(sorted(rows))}")
    if min(rows["tankp"] + rows["tankn"]) <= 0:
        raise ModelInputError(f"tank table {path}: a capacitance or amplitude is not positive")
    return Tank(rows["tankp"][0], rows["tankn"][0], rows["tankp"][1], rows["tankn"][1])


def effective_white(isf, tank, source):
    """G^2 i_n^2/df of one generator at each phase, in 1/(s^2 Hz).

    |Gp hp + Gn hn|^2 S = Gp^2 |hp|^2 S + Gn^2 |hn|^2 S + Gp Gn (|hp + hn|^2 - |hp|^2 - |hn|^2) S,
    where G = Gamma/q_max of each node.
    """
    weight_p = isf.gamma_p / tank.q_max_p
    weight_n = isf.gamma_n / tank.q_max_n
    cross = source.sum - source.p - source.n
    return weight_p ** 2 * source.p + weight_n ** 2 * source.n + weight_p * weight_n * cross


def effective_isf(isf, tank, source, nodes=None):
    """G sqrt(i_n^2/df) of one generator at each phase, complex, in 1/(s sqrt(Hz)).

    With the transfers of the nodes, a generator that sits in a branch between two of them
    takes that branch's complex transfers. Otherwise the densities give |hp|, |hn| and the
    cosine of the angle between hp and hn, not the angle's sign or the phase of hp, so hp is
    taken real and hn leads it. Either way its square is effective_white exactly.
    """
    found = branch(source, nodes) if nodes else None
    if found is not None:
        first, second, amplitude = found
        transfer_p, transfer_n = ((nodes[first][index] - nodes[second][index]) * amplitude for index in (0, 1))
        return isf.gamma_p * transfer_p / tank.q_max_p + isf.gamma_n * transfer_n / tank.q_max_n
    amplitude_p, amplitude_n = np.sqrt(source.p), np.sqrt(source.n)
    product = amplitude_p * amplitude_n
    cosine = np.divide(source.sum - source.p - source.n, 2 * product, out=np.ones_like(product), where=product > 0)
    cosine = np.clip(cosine, -1, 1)
    return (isf.gamma_p * amplitude_p / tank.q_max_p
            + isf.gamma_n * amplitude_n * (cosine + 1j * np.sqrt(1 - cosine ** 2)) / tank.q_max_n)


def fourier(phase, value, harmonic):
    """<value e^(-j k theta)> over one period of samples at uneven phases, with circular_mean's weights."""
    turn = np.asarray(value) * np.exp(-1j * harmonic * np.asarray(phase))
    return complex(circular_mean(phase, turn.real), circular_mean(phase, turn.imag))


def band_power(phase, value, harmonic):
    """Power of a complex effective ISF in its band near harmonic k: both sidebands above DC."""
    if harmonic == 0:
        return abs(fourier(phase, value, 0)) ** 2
    return abs(fourier(phase, value, harmonic)) ** 2 + abs(fourier(phase, value, -harmonic)) ** 2


BANDS = 4  # densities near DC, f0, 2 f0 and 3 f0; the ISF's power above 2 f0 is weighed at 3 f0


def white_bands(white):
    """{k: (frequency, {generator: Source})} for k = 0 to 3 from the white densities by frequency.

    A frequency below a tenth of the highest is the band near DC. The others are numbered as
    multiples of the lowest of them, which is f0. A band that was not analysed takes f0's
    densities, so a table with white densities at f0 alone gives the model without folding.
    """
    if not white:
        raise ModelInputError("the noise table has no white densities")
    frequencies = sorted(white)
    high = [frequency for frequency in frequencies if frequency >= 0.1 * frequencies[-1]]
    bands = {}
    for frequency in frequencies:
        harmonic = round(frequency / high[0]) if frequency in high else 0
        if frequency in high and abs(frequency / high[0] - harmonic) > 0.05 or harmonic >= BANDS or harmonic in bands:
            raise ModelInputError(f"white densities at {frequency:.6g} Hz are at no harmonic of {high[0]:.6g} Hz up to the third")
        bands[harmonic] = frequency
    if 1 not in bands:
        raise ModelInputError("the noise table has no white densities at f0")
    names = set().union(*white.values())
    example = next(iter(white[bands[1]].values()))
    zero = lambda: dataclasses.replace(example, **{field: np.zeros(len(example.p)) for field in ("p", "n", "sum")})
    chosen = {harmonic: bands.get(harmonic, bands[1]) for harmonic in range(BANDS)}
    return {harmonic: (frequency, {name: white[frequency].get(name) or zero() for name in names})
            for harmonic, frequency in chosen.items()}


# Transfers of a unit current into a tank node, or into a node whose transfer was analysed
BRANCH_TOLERANCE = 0.02


@dataclasses.dataclass
class Transfers:
    """Frozen-phase transfers of a current into each named node, by frequency.

    h_p and h_n are the currents into the held tank nodes, z_top the voltage on the pairs' common source.
    """
    phase: np.ndarray
    nodes: dict  # {node: {frequency: (h_p, h_n, z_top)}}, complex arrays over the phases

    def at(self, frequency):
        """{node: (h_p, h_n, z_top)} at the analysed frequency nearest to the given one, with the tank and ground added."""
        ones, zeros = np.ones(len(self.phase), complex), np.zeros(len(self.phase), complex)
        found = {"tankp": (ones, zeros, zeros), "tankn": (zeros, ones, zeros), "ground": (zeros, zeros, zeros)}
        for node, table in self.nodes.items():
            nearest = min(table, key=lambda analysed: abs(math.log(analysed / frequency)))
            if abs(math.log(nearest / frequency)) > 0.05:
                raise ModelInputError(f"no transfer of {node} near {frequency:.6g} Hz")
            found[node] = table[nearest]
        return found


def branch(source, nodes):
    """The branch (a, b, sqrt(S)) between two nodes whose powers match the source's, or None.

    A generator between nodes a and b injects h_a - h_b. Its densities give |h_p|^2 S, |h_n|^2 S
    and |h_p + h_n|^2 S, and the branch whose transfers give the same ratios at every phase,
    within BRANCH_TOLERANCE, is taken, with S from the sum of the three.
    """
    total = source.p + source.n + source.sum
    if total.max() <= 0:
        return None
    counted = total > 1e-3 * total.max()
    best = None
    for first, second in itertools.combinations(nodes, 2):
        transfer_p, transfer_n = (nodes[first][index] - nodes[second][index] for index in (0, 1))
        powers = np.abs(transfer_p) ** 2, np.abs(transfer_n) ** 2, np.abs(transfer_p + transfer_n) ** 2
        scale = np.divide(total, sum(powers), out=np.zeros_like(total), where=sum(powers) > 0)
        miss = sum(np.abs(measured - scale * power) for measured, power in zip((source.p, source.n, source.sum), powers))
        score = float(np.max(miss[counted] / total[counted]))
        if best is None or score < best[0]:
            best = (score, first, second, np.sqrt(scale))
    return best[1:] if best[0] < BRANCH_TOLERANCE else None


# Sidebands n f0 + df of the pairs' common source, for |n| up to this. The transfers' harmonics
# then reach 2 ORDER, which sixteen phases still resolve.
ORDER = 3
INNER = ("top", "tail")


def sideband_row(isf, tank, transfers, fundamental, offset, order=ORDER):
    """Phase slope at the offset (rad/s) per ampere into top at each sideband n f0 + offset, {n: value}.

    Top holds its voltage over a cycle (the pairs' sources against their capacitance), so its
    sidebands are solved together: Y V = I, with Y[m, n] the harmonic m - n of top's frozen
    admittance 1/z_top and the currents into the held tank nodes A V, A[m, n] the harmonic of
    h / z_top. Both are read at the output's frequency m f0 + offset, because a capacitance
    that moves with the phase passes d(C v)/dt, and frozen transfers read at the input's
    frequency would drop the C' v part. A steady voltage on top thus moves the frequency
    through the pairs' capacitance, as the C-V does. The ISF then weighs each tank sideband m
    with its harmonic at -m.
    """
    sides = list(range(-order, order + 1))

    def frozen(side):
        frequency = side * fundamental + offset
        parts = transfers.at(abs(frequency))["top"]
        return parts if frequency > 0 else tuple(np.conj(part) for part in parts)

    admittance = np.zeros((len(sides), len(sides)), complex)
    response = np.zeros(len(sides), complex)
    for row, output in enumerate(sides):
        transfer_p, transfer_n, voltage = frozen(output)
        if np.any(voltage == 0):
            raise ModelInputError(f"top's transfers near {abs(output * fundamental + offset):.6g} Hz leave no voltage on top")
        for column, side in enumerate(sides):
            admittance[row, column] = fourier(isf.phase, 1 / voltage, output - side)
        weight = fourier(isf.phase, isf.gamma_p / tank.q_max_p, -output), fourier(isf.phase, isf.gamma_n / tank.q_max_n, -output)
        for column, side in enumerate(sides):
            response[column] += (weight[0] * fourier(isf.phase, transfer_p / voltage, output - side)
                                 + weight[1] * fourier(isf.phase, transfer_n / voltage, output - side))
    return dict(zip(sides, np.linalg.solve(admittance.T, response)))


def sideband_coefficient(isf, tank, transfers, fundamental, offset, found, harmonic, order=ORDER):
    """Phase slope at the offset per unit of a generator's noise near harmonic f0 + offset, in its branch found.

    found is (a, b, sqrt(S)) from branch, and S moves with the phase, so the generator's
    sideband n carries harmonic n - k of sqrt(S). A current into the tail's drain reaches top
    as the ratio of its voltage there to top's own, which holds no phase.
    """
    first, second, amplitude = found
    row = sideband_row(isf, tank, transfers, fundamental, offset, order)
    value = 0j
    for node, sign in ((first, 1), (second, -1)):
        if node in INNER:
            for side, slope in row.items():
                frequency = side * fundamental + offset
                parts = transfers.at(abs(frequency))
                share = 1.0 if node == "top" else fourier(isf.phase, parts["tail"][2] / parts["top"][2], 0)
                share = share if frequency > 0 else np.conj(share)
                value += sign * slope * share * fourier(isf.phase, amplitude, side - harmonic)
        elif node in ("tankp", "tankn"):
            gamma = isf.gamma_p / tank.q_max_p if node == "tankp" else isf.gamma_n / tank.q_max_n
            value += sign * fourier(isf.phase, gamma * amplitude, -harmonic)
    return value


def at_top(found):
    return found is not None and bool(set(INNER) & set(found[:2]))


def unfolded(table):
    """The noise table with f0's white densities alone, which every band then takes, as the model did before folding."""
    frequencies = sorted(table.white)
    fundamental = min(frequency for frequency in frequencies if frequency >= 0.1 * frequencies[-1])
    return dataclasses.replace(table, white={fundamental: table.white[fundamental]})


def folded_white(isf, tank, bands, name, transfers=None, sidebands=True):
    """Band-weighed <G^2 S> of one generator, in 1/(s^2 Hz), and its share in each band.

    A generator in a branch at the pairs' common source takes the sideband transfers up to
    2 f0. Above, the ISF's remaining power is read from the frozen transfers.
    """
    def effective(harmonic):
        frequency, sources = bands[harmonic]
        return effective_isf(isf, tank, sources[name], transfers.at(frequency) if transfers else None)

    def power(harmonic):
        frequency, sources = bands[harmonic]
        found = branch(sources[name], transfers.at(frequency)) if transfers else None
        if not (sidebands and at_top(found)):
            return band_power(isf.phase, effective(harmonic), harmonic)
        offset = frequency if harmonic == 0 else bands[0][0]
        fundamental = bands[1][0]
        return sum(abs(sideband_coefficient(isf, tank, transfers, fundamental, offset, found, sign * harmonic)) ** 2
                   for sign in ({1, -1} if harmonic else {1}))

    shares = [power(harmonic) for harmonic in range(BANDS - 1)]
    top = effective(BANDS - 1)
    rest = circular_mean(isf.phase, np.abs(top) ** 2) - sum(band_power(isf.phase, top, harmonic) for harmonic in range(BANDS - 1))
    shares.append(rest)
    return sum(shares), shares


def signed_amplitudes(source):
    """Current amplitudes (A/sqrt(Hz)) of one generator at each node, with their signs.

    The node that takes more of the generator's power over the cycle is taken positive, and
    the other node's sign at each phase comes from the cross term. This holds for a source
    whose path to each node keeps its sign over the cycle, such as a drain current or the
    tail current through the pair.
    """
    amplitude_p, amplitude_n = np.sqrt(source.p), np.sqrt(source.n)
    opposite = (source.sum - source.p - source.n) < 0
    if source.p.sum() >= source.n.sum():
        return amplitude_p, np.where(opposite, -amplitude_n, amplitude_n)
    return np.where(opposite, -amplitude_p, amplitude_p), amplitude_n


def effective_dc(isf, tank, source, nodes=None):
    """|<G i_n>| of one generator over the cycle, in 1/(s sqrt(Hz)); its square sets the 1/f^3 region.

    A generator in a branch between analysed nodes takes that branch's transfers, as in effective_isf.
    """
    found = branch(source, nodes) if nodes else None
    if found is not None:
        return abs(fourier(isf.phase, effective_isf(isf, tank, source, nodes), 0))
    amplitude_p, amplitude_n = signed_amplitudes(source)
    return circular_mean(isf.phase, isf.gamma_p * amplitude_p / tank.q_max_p + isf.gamma_n * amplitude_n / tank.q_max_n)


def flicker_dc(isf, tank, source, transfers, fundamental, frequency, sidebands=True):
    """effective_dc of a flicker generator at the frequency, through top's sidebands when its branch is at top."""
    nodes = transfers.at(frequency) if transfers else None
    found = branch(source, nodes) if nodes else None
    if sidebands and at_top(found):
        return abs(sideband_coefficient(isf, tank, transfers, fundamental, frequency, found, 0))
    return effective_dc(isf, tank, source, nodes)


def dbc(value):
    return 10 * math.log10(value) if value > 0 else -math.inf


@dataclasses.dataclass
class Estimate:
    offset: float
    white: float  # L in the 1/f^2 region at the offset, 1/Hz
    flicker: float  # L in the 1/f^3 region at the offset, 1/Hz
    corner: float  # Hz, where the two regions meet
    by_device: dict  # share of the 1/f^2 region
    by_band: list = dataclasses.field(default_factory=list)  # share of the 1/f^2 region near DC, f0, 2 f0 and above

    @property
    def total(self):
        return self.white + self.flicker


def _matched(isf, table):
    if len(isf.phase) != len(table.phase) or not np.allclose(isf.phase, table.phase, atol=1e-3):
        raise ModelInputError(f"the {'transfer' if isinstance(table, Transfers) else 'noise'} table is not held at the phases of the ISF table")


def estimate(isf, tank, table, offset=1e6, device=lambda name: name, transfers=None, sidebands=True):
    """Phase noise at the offset, and the 1/f^3 corner.

    Without sidebands, generators at top take their frozen transfers, as the model did before.
    """
    return spectrum(isf, tank, table, [offset], device, transfers, sidebands)[0]


def spectrum(isf, tank, table, offsets, device=lambda name: name, transfers=None, sidebands=True):
    """The estimate at each offset; the sources are weighed once, since only the division by
    2 omega^2 and the flicker term's interpolation depend on the offset."""
    _matched(isf, table)
    if transfers is not None:
        _matched(isf, transfers)

    bands = white_bands(table.white)
    per_source, by_band = {}, np.zeros(BANDS)
    for name in bands[1][1]:
        per_source[name], shares = folded_white(isf, tank, bands, name, transfers, sidebands)
        by_band += shares
    white_sum = sum(per_source.values())
    if white_sum <= 0:
        raise ModelInputError("the white sources give no phase noise")
    by_device = {}
    for name, value in per_source.items():
        by_device[device(name)] = by_device.get(device(name), 0) + value / white_sum

    frequencies = sorted(table.flicker)
    fundamental = bands[1][0]
    flicker_sum = [sum(flicker_dc(isf, tank, source, transfers, fundamental, frequency, sidebands) ** 2
                       for source in table.flicker[frequency].values()) for frequency in frequencies]
    estimates = []
    for offset in offsets:
        omega = 2 * math.pi * offset
        at_offset, corner = _flicker_at(frequencies, flicker_sum, offset, white_sum)
        estimates.append(Estimate(offset, white_sum / (2 * omega ** 2), at_offset / (2 * omega ** 2), corner, by_device,
                                  list(by_band / white_sum)))
    return estimates


def _flicker_at(frequencies, values, offset, white):
    """The flicker term at the offset and the frequency where it equals the white term.

    Between the analysed frequencies the term is interpolated on log scales, and beyond them
    it follows the slope of the nearest pair.
    """
    if len(frequencies) < 2:
        raise ModelInputError("flicker densities are needed at two frequencies at least")
    if not any(values):
        return 0.0, 0.0
    if min(values) <= 0:
        raise ModelInputError("a flicker density vanishes at one frequency but not at another")
    log_f, log_v = np.log(frequencies), np.log(values)
    if np.any(np.diff(log_v) >= 0):
        raise ModelInputError("the flicker term does not fall with frequency")
    at_offset = math.exp(_line(math.log(offset), log_f, log_v))
    corner = math.exp(_line(math.log(white), log_v[::-1], log_f[::-1]))
    return at_offset, corner


def _line(x, xs, ys):
    """Piecewise-linear y(x) through the points, extended by the end segments."""
    if x <= xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x >= xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.interp(x, xs, ys))
