"""Noise densities at the held tank nodes, from ngspice's .noise files to one table."""
import csv
import dataclasses
import re
from pathlib import Path

import numpy as np

DENSITY_PLOT = "Noise Spectral Density Curves"
OUTPUTS = ("p", "n", "sum")
COLUMNS = ("point", "phase_rad", "generator", "kind", "frequency_hz", "p", "n", "sum")


class NoiseFileError(RuntimeError):
    pass


def read_raw(path):
    """The vectors of an ASCII raw file of .noise spectral densities, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFileError(f"noise file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseFileError(f"noise file {path} has no Variables section")
    if header.get("Plotname") != DENSITY_PLOT:
        raise NoiseFileError(f"noise file {path} holds '{header.get('Plotname')}', not {DENSITY_PLOT.lower()}")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseFileError(f"noise file {path} does not give its number of variables and points") from None
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2]
    if len(names) != count or lines[start + count].strip() != "Values:":
        raise NoiseFileError(f"noise file {path} lists {len(names)} of its {count} variables")
    words = " ".join(lines[start + count + 1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseFileError(f"noise file {path} has {len(words)} values, not {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseFileError(f"noise file {path} has a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseFileError(f"noise file {path} has a value that is not finite")
    return dict(zip(names, table.T))


def generators(vectors):
    """Names of the single noise generators, leaving out the totals of a device or of the output."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {name[:cut.start()] for name in names for cut in re.finditer(r"[._]", name)}
    return [name for name in names if name not in parents]


def kind(generator):
    return "flicker" if generator.endswith("1overf") else "white"


def device(generator):
    """The instance that a generator belongs to, by its path in the netlist (xcore.xm4, xinductor.r1)."""
    name = re.sub(r"^onoise[._]", "", generator)
    name = re.sub(r"^[mr]\.", "", name)
    name = re.sub(r"\.msky130_fd_pr__.*$", "", name)
    name = re.sub(r"_(thermal|1overf)$", "", name)
    return re.sub(r"\.(rbody|rhead)$", "", name)


def _densities(path):
    vectors = read_raw(path)
    names = generators(vectors)
    total = np.sum([vectors[name] ** 2 for name in names], axis=0)
    if "onoise_spectrum" in vectors and not np.allclose(total, vectors["onoise_spectrum"] ** 2, rtol=1e-3, atol=1e-40):
        raise NoiseFileError(f"noise file {path}: its generators do not add up to its total")
    return vectors["frequency"], {name: vectors[name] ** 2 for name in names}


def collect(folder, phases):
    """Rows of the noise table from the files point{k}_{output}_{band}.raw of each held point.

    Densities are one-sided, in A^2/Hz, of the current into each held node (p, n) and of
    their sum. The white files hold every generator at f0, 2 f0 and 3 f0, the flicker files at
    the low frequencies. Flicker generators are taken at each low frequency, and the white ones
    at the highest of them, the offset, as their density near DC.
    """
    rows = []
    for point, phase in enumerate(phases):
        for band in ("white", "flicker"):
            found = [_densities(Path(folder) / f"point{point}_{output}_{band}.raw") for output in OUTPUTS]
            frequency = found[0][0]
            names = list(found[0][1])
            for output_frequency, densities in found[1:]:
                if set(densities) != set(names) or not np.allclose(output_frequency, frequency):
                    raise NoiseFileError(f"point {point}: the {band} files of its outputs list other generators or frequencies")
            for name in names:
                if band == "white":
                    chosen = range(len(frequency)) if kind(name) == "white" else []
                else:
                    chosen = range(len(frequency)) if kind(name) == "flicker" else [len(frequency) - 1]
                for index in chosen:
                    values = [densities[name][index] for _, densities in found]
                    if any(values):
                        rows.append((point, phase, name, kind(name), frequency[index], *values))
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.10g}" if isinstance(value, float) else value for value in row])


@dataclasses.dataclass
class Source:
    """One generator's densities (A^2/Hz) at each held point: into p, into n and into both together."""
    p: np.ndarray
    n: np.ndarray
    sum: np.ndarray


@dataclasses.dataclass
class NoiseTable:
    phase: np.ndarray
    white: dict  # {frequency: {generator: Source}}, near DC and at the harmonics of f0
    flicker: dict  # {frequency: {generator: Source}}


def read_table(path):
    """The noise table, checked for its columns, its numbers and a value at every point."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFileError(f"noise table {path} is missing")
    with open(path, newline="") as source:
        reader = csv.reader(source)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise NoiseFileError(f"noise table {path} does not begin with the columns {','.join(COLUMNS)}")
        records = []
        for number, record in enumerate(reader, start=2):
            if len(record) != len(COLUMNS) or record[3] not in ("white", "flicker"):
                raise NoiseFileError(f"noise table {path}, line {number}: not a row of {len(COLUMNS)} columns")
            try:
                values = [int(record[0]), float(record[1]), record[2], record[3], *map(float, record[4:])]
            except ValueError:
                raise NoiseFileError(f"noise table {path}, line {number}: a value is not a number") from None
            if not all(np.isfinite(values[4:])) or min(values[5:]) < 0:
                raise NoiseFileError(f"noise table {path}, line {number}: a density is negative or not finite")
            records.append(values)
    if not records:
        raise NoiseFileError(f"noise table {path} has no rows")

    points = sorted({record[0] for record in records})
    if points != list(range(len(points))):
        raise NoiseFileError(f"noise table {path} skips a point")
    phase = np.zeros(len(points))
    for record in records:
        phase[record[0]] = record[1]
    white, flicker = {}, {}
    for record in records:
        point, _, name, wanted, frequency, *densities = record
        group = (white if wanted == "white" else flicker).setdefault(frequency, {})
        source = group.setdefault(name, Source(*(np.zeros(len(points)) for _ in OUTPUTS)))
        source.p[point], source.n[point], source.sum[point] = densities
    if not white:
        raise NoiseFileError(f"noise table {path} has no white generator")
    return NoiseTable(phase, white, flicker)
