"""Writes doc/montecarlo.md from the spec folder of a `make montecarlo` run.

Usage: montecarlo_table.py RUN_SPEC_FOLDER SAMPLES OUTPUT
Start-up times come from values.csv (row startup_mismatch), each sample's seed from its deck.
"""
import csv
import math
import re
import sys
from pathlib import Path

ROW = "startup_mismatch"
LIMIT_NS = 50.0
BINS_NS = (5, 10, 15, 20, 25, 30, 40, 50)
WHERE = re.compile(r"^ss_cold temp=(-?\d+(?:\.\d+)?) sample (\d+)$")
SEED = re.compile(r"^\.option\s.*\bseed=(\d+)", re.MULTILINE)


class RunError(ValueError):
    pass


def read_samples(spec):
    """{temperature: {sample: (t_start_ns, seed)}} from a run's values and decks."""
    values = Path(spec) / "values.csv"
    if not values.is_file():
        raise RunError(f"{values} is missing")
    samples = {}
    with values.open() as handle:
        for line in csv.DictReader(handle):
            if line.get("row") != ROW:
                continue
            match = WHERE.match(line.get("where", ""))
            if not match:
                raise RunError(f"unreadable place of a sample: {line.get('where')!r}")
            temp, sample = float(match[1]), int(match[2])
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"no number for sample {sample} at {temp:g} C: {line.get('value')!r}") from None
            deck = Path(spec) / "startup" / f"ss_cold_temp_{match[1]}_sample_{sample}" / "run.sp"
            if not deck.is_file():
                raise RunError(f"{deck} is missing")
            seed = SEED.search(deck.read_text())
            if not seed:
                raise RunError(f"{deck} sets no seed")
            samples.setdefault(temp, {})[sample] = (value, int(seed[1]))
    if not samples:
        raise RunError(f"{values} has no {ROW} values")
    return samples


def summary(times):
    ordered = sorted(times)
    count = len(ordered)
    mean = sum(ordered) / count
    sigma = math.sqrt(sum((t - mean) ** 2 for t in ordered) / (count - 1)) if count > 1 else 0.0
    median = ordered[count // 2] if count % 2 else (ordered[count // 2 - 1] + ordered[count // 2]) / 2
    return ordered[0], median, mean, sigma, ordered[-1]


def histogram(times):
    edges = (0,) + BINS_NS
    counts = [sum(1 for t in times if low < t <= high) for low, high in zip(edges, edges[1:])]
    over = sum(1 for t in times if t > BINS_NS[-1])
    return [(f"{low} to {high} ns", n) for low, high, n in zip(edges, edges[1:], counts)] + [(f"over {BINS_NS[-1]} ns", over)]


def write(spec, expected, output, command=""):
    samples = read_samples(spec)
    lines = [
        "# Start-up over mismatch at 1.6 V, slow",
        "",
        "This file is written by `doc/montecarlo_table.py` from the run of `make montecarlo`,",
        f"`{command}`." if command else "",
        "Each sample draws every device's mismatch with its own fixed seed, at ss with res and cap high,",
        "1.6 V, at -20 and 85 C. The VCO is simulated with every drawn block extracted. A sample has",
        f"started once the tank reaches 0.6 Vpp differential, and the specification's limit is {LIMIT_NS:g} ns.",
        "The row `startup_mismatch` of CI runs seeds 1 to 30 of the same draw.",
        "",
        "| Temperature | Samples | Seeds | Shortest | Median | Mean | Sigma | Longest | Worst sample (seed) | Over the limit |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    worst_all = None
    for temp in sorted(samples):
        runs = samples[temp]
        times = [value for value, _ in runs.values()]
        shortest, median, mean, sigma, longest = summary(times)
        worst = max(runs, key=lambda k: runs[k][0])
        seeds = sorted(seed for _, seed in runs.values())
        over = sum(1 for t in times if t > LIMIT_NS)
        missing = expected - len(runs)
        count = f"{len(runs)} of {expected}" if missing else f"{len(runs)}"
        lines.append(f"| {temp:g} C | {count} | {seeds[0]} to {seeds[-1]} | {shortest:.2f} ns | {median:.2f} ns | "
                     f"{mean:.2f} ns | {sigma:.2f} ns | {longest:.2f} ns | {worst} ({runs[worst][1]}) | {over} |")
        if worst_all is None or runs[worst][0] > worst_all[0]:
            worst_all = (runs[worst][0], temp, worst, runs[worst][1])
    lines += ["", "## Distribution", "", "| Start-up time | " + " | ".join(f"{t:g} C" for t in sorted(samples)) + " |",
              "|---|" + "---|" * len(samples)]
    columns = [histogram([v for v, _ in samples[temp].values()]) for temp in sorted(samples)]
    for k, (label, _) in enumerate(columns[0]):
        lines.append(f"| {label} | " + " | ".join(str(column[k][1]) for column in columns) + " |")
    value, temp, sample, seed = worst_all
    lines += ["", f"The worst sample is sample {sample} at {temp:g} C (seed {seed}), which starts in {value:.2f} ns."]
    failed = [temp for temp in samples if len(samples[temp]) < expected]
    if failed:
        lines.append("Samples without a start-up time count as failures: "
                     + ", ".join(f"{expected - len(samples[t])} at {t:g} C" for t in sorted(failed)) + ".")
    Path(output).write_text("\n".join(line for line in lines if line is not None) + "\n")
    return value <= LIMIT_NS and not failed


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        met = write(argv[1], int(argv[2]), argv[3], " ".join(argv[4:]))
    except RunError as error:
        print(f"montecarlo_table: {error}", file=sys.stderr)
        return 1
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
