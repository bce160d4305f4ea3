"""Types out the model's synthetic cases: python3 tests/cases/model/write_cases.py"""
import csv
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
PHASES = 16
BOLTZMANN_T = 1.380649e-23 * 300.0

# sinusoidal ISF on both nodes with a common DC term: Gamma = dc +- first cos(theta)
SINE_DC = 0.05
SINE_FIRST = 0.5
SINE_CAPACITANCE = 4.2e-12
SINE_AMPLITUDE = 0.36
SINE_COMMON = 2.0e-22  # white, into both nodes alike, A^2/Hz
SINE_DIFFERENTIAL = 1.0e-23  # white, into tankp and out of tankn
SINE_FLICKER = 5.0e-17  # flicker into both nodes alike, A^2 (density K/f)
FLICKER_FREQUENCIES = (1e4, 1e5, 1e6)

# white densities near DC and at f0, 2 f0 and 3 f0
BANDS = (1e6, 2.4e9, 4.8e9, 7.2e9)

# second harmonic of the ISF, common to both nodes: Gamma = dc +- first cos(theta) + second cos(2 theta)
SECOND = 0.12
SECOND_COMMON = 3.0e-22  # white at 2 f0 alone, into both nodes alike, A^2/Hz
SECOND_DIFFERENTIAL = 5.0e-22  # white at 2 f0 alone, into tankp and out of tankn

# top's impedance in the rotating case, the same at every phase and frequency
TOP_RESISTANCE = 40.0

# linear LC tank with its parallel loss alone, differential
TANK_CAPACITANCE = 4.3e-12
TANK_AMPLITUDE = 0.68
TANK_RESISTANCE = 305.0


def phases():
    return [2 * math.pi * k / PHASES for k in range(PHASES)]


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def number(value):
    return f"{value:.10g}"


def tank(path, capacitance, amplitude):
    write(path, ("node", "capacitance_f", "amplitude_v"),
          [(node, number(capacitance), number(amplitude)) for node in ("tankp", "tankn")])


def noise_rows(sources):
    """sources: (generator, kind, frequency, p, n, sum) with densities given at every phase."""
    rows = []
    for point, phase in enumerate(phases()):
        for name, kind, frequency, p, n, both in sources:
            rows.append((point, number(phase), name, kind, number(frequency), number(p), number(n), number(both)))
    return rows


NOISE_HEADER = ("point", "phase_rad", "generator", "kind", "frequency_hz", "p", "n", "sum")
TRANSFER_HEADER = ("point", "phase_rad", "node", "frequency_hz", "real_p", "imag_p", "real_n", "imag_n", "real_top", "imag_top")


def sine():
    folder = HERE / "sine"
    write(folder / "isf.csv", ("phase_rad", "gamma_p", "gamma_n"),
          [(number(theta), number(SINE_DC + SINE_FIRST * math.cos(theta)), number(SINE_DC - SINE_FIRST * math.cos(theta)))
           for theta in phases()])
    tank(folder / "tank.csv", SINE_CAPACITANCE, SINE_AMPLITUDE)
    sources = [("onoise_common_thermal", "white", 2.4e9, SINE_COMMON, SINE_COMMON, 4 * SINE_COMMON),
               ("onoise_differential_thermal", "white", 2.4e9, SINE_DIFFERENTIAL, SINE_DIFFERENTIAL, 0.0)]
    sources += [("onoise.m.common.msky130_fd_pr__nfet_01v8.1overf", "flicker", frequency,
                 SINE_FLICKER / frequency, SINE_FLICKER / frequency, 4 * SINE_FLICKER / frequency) for frequency in FLICKER_FREQUENCIES]
    write(folder / "noise.csv", NOISE_HEADER, noise_rows(sources))


def opposite():
    """One source into tankp and out of tankn, with antiphase ISFs, so its contributions add."""
    folder = HERE / "opposite"
    write(folder / "isf.csv", ("phase_rad", "gamma_p", "gamma_n"),
          [(number(theta), number(SINE_FIRST * math.cos(theta)), number(-SINE_FIRST * math.cos(theta))) for theta in phases()])
    tank(folder / "tank.csv", SINE_CAPACITANCE, SINE_AMPLITUDE)
    sources = [("onoise_differential_thermal", "white", 2.4e9, SINE_DIFFERENTIAL, SINE_DIFFERENTIAL, 0.0)]
    sources += [("onoise.m.quiet.msky130_fd_pr__nfet_01v8.1overf", "flicker", frequency, 0.0, 0.0, 0.0) for frequency in FLICKER_FREQUENCIES]
    write(folder / "noise.csv", NOISE_HEADER, noise_rows(sources))


def folded():
    """The sinusoidal case with its white densities equal near DC and at the first three harmonics."""
    folder = HERE / "folded"
    write(folder / "isf.csv", ("phase_rad", "gamma_p", "gamma_n"),
          [(number(theta), number(SINE_DC + SINE_FIRST * math.cos(theta)), number(SINE_DC - SINE_FIRST * math.cos(theta)))
           for theta in phases()])
    tank(folder / "tank.csv", SINE_CAPACITANCE, SINE_AMPLITUDE)
    sources = []
    for frequency in BANDS:
        sources += [("onoise_common_thermal", "white", frequency, SINE_COMMON, SINE_COMMON, 4 * SINE_COMMON),
                    ("onoise_differential_thermal", "white", frequency, SINE_DIFFERENTIAL, SINE_DIFFERENTIAL, 0.0)]
    sources += [("onoise.m.common.msky130_fd_pr__nfet_01v8.1overf", "flicker", frequency,
                 SINE_FLICKER / frequency, SINE_FLICKER / frequency, 4 * SINE_FLICKER / frequency) for frequency in FLICKER_FREQUENCIES]
    write(folder / "noise.csv", NOISE_HEADER, noise_rows(sources))


def second():
    """White densities at 2 f0 alone, against an ISF with a common second harmonic."""
    folder = HERE / "second"
    write(folder / "isf.csv", ("phase_rad", "gamma_p", "gamma_n"),
          [(number(theta), number(SINE_DC + SINE_FIRST * math.cos(theta) + SECOND * math.cos(2 * theta)),
            number(SINE_DC - SINE_FIRST * math.cos(theta) + SECOND * math.cos(2 * theta))) for theta in phases()])
    tank(folder / "tank.csv", SINE_CAPACITANCE, SINE_AMPLITUDE)
    sources = []
    for frequency in BANDS:
        common = SECOND_COMMON if frequency == BANDS[2] else 0.0
        differential = SECOND_DIFFERENTIAL if frequency == BANDS[2] else 0.0
        sources += [("onoise_common_thermal", "white", frequency, common, common, 4 * common),
                    ("onoise_differential_thermal", "white", frequency, differential, differential, 0.0)]
    sources += [("onoise.m.quiet.msky130_fd_pr__nfet_01v8.1overf", "flicker", frequency, 0.0, 0.0, 0.0) for frequency in FLICKER_FREQUENCIES]
    write(folder / "noise.csv", NOISE_HEADER, noise_rows(sources))


def rotating():
    """A generator at the pairs' source, whose transfer to both nodes turns with the phase: h = e^(2j theta) / 2."""
    folder = HERE / "rotating"
    write(folder / "isf.csv", ("phase_rad", "gamma_p", "gamma_n"),
          [(number(theta), number(SINE_DC + SINE_FIRST * math.cos(theta) + SECOND * math.cos(2 * theta)),
            number(SINE_DC - SINE_FIRST * math.cos(theta) + SECOND * math.cos(2 * theta))) for theta in phases()])
    tank(folder / "tank.csv", SINE_CAPACITANCE, SINE_AMPLITUDE)
    sources = []
    for frequency in BANDS:
        density = SECOND_COMMON if frequency == BANDS[2] else 0.0
        sources.append(("onoise.m.tail.msky130_fd_pr__pfet_01v8.id", "white", frequency, density / 4, density / 4, density))
    sources += [("onoise.m.quiet.msky130_fd_pr__nfet_01v8.1overf", "flicker", frequency, 0.0, 0.0, 0.0) for frequency in FLICKER_FREQUENCIES]
    write(folder / "noise.csv", NOISE_HEADER, noise_rows(sources))
    rows = []
    for frequency in (*FLICKER_FREQUENCIES, *BANDS[1:]):
        for point, theta in enumerate(phases()):
            turn = complex(math.cos(2 * theta), math.sin(2 * theta)) / 2
            rows.append((point, number(theta), "top", number(frequency), *(number(value) for value in (turn.real, turn.imag) * 2),
                         number(TOP_RESISTANCE), "0"))
    write(folder / "transfers.csv", TRANSFER_HEADER, rows)


def lc_tank():
    """Tank loss alone: 4kT/R between the nodes, into tankp and out of tankn."""
    folder = HERE / "lc_tank"
    tank(folder / "tank.csv", TANK_CAPACITANCE, TANK_AMPLITUDE)
    density = 4 * BOLTZMANN_T / TANK_RESISTANCE
    sources = [("onoise_r.xinductor.r1_thermal", "white", 2.4e9, density, density, 0.0)]
    sources += [("onoise.m.quiet.msky130_fd_pr__nfet_01v8.1overf", "flicker", frequency, 0.0, 0.0, 0.0) for frequency in FLICKER_FREQUENCIES]
    write(folder / "noise.csv", NOISE_HEADER, noise_rows(sources))


def write_all():
    sine()
    opposite()
    folded()
    second()
    rotating()
    lc_tank()


if __name__ == "__main__":
    write_all()
