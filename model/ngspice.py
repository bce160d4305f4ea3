"""Running the model's decks in ngspice and reading what they write."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PLACEHOLDER = re.compile(r"\$\{(\w+)\}")

# what ngspice prints when a run's results are worthless
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
                     r"Unable to open|singular matrix|could not find a valid modelname|no convergence", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def deck(template, values):
    """The deck text of a template in benches/, with each ${NAME} filled in."""
    text = (ROOT / "benches" / template).read_text()

    def fill(match):
        if match[1] not in values:
            raise SimulationError(f"{template}: no value for ${{{match[1]}}}")
        return str(values[match[1]])

    return PLACEHOLDER.sub(fill, text)


def write_parameters(folder, settings=None, name="parameters"):
    """The header's .param lines again, for a deck to read after its stimulus.

    The stimulus holds defaults (iref_bias=60u) for running it by hand, and the last .param
    wins, so a parameter that the corner or signoff sim --at sets is placed after it. Settings
    of one run (vtune a step away, say) come last of all, in a file of that run's own.
    """
    header = os.environ.get("SIGNOFF_HEADER", "")
    lines = ["* parameters of the corner and of --at, copied from the run's header"]
    if header:
        lines += [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if settings:
        lines += ["* this run's own"] + [f".param {key}={value}" for key, value in settings.items()]
    path = Path(folder) / (f"{name}_parameters.spice" if settings else "parameters.spice")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(template, values, folder, name, settings=None):
    """Write the deck into the folder, run it in batch mode and return its log."""
    folder = Path(folder)
    environment = {"SIGNOFF_HEADER": os.environ.get("SIGNOFF_HEADER", ""),
                   "SIGNOFF_NETLIST": os.environ.get("SIGNOFF_NETLIST", ""), "ROOT": ROOT,
                   "PARAMETERS": write_parameters(folder, settings, name)}
    path = folder / f"{name}.sp"
    path.write_text(deck(template, environment | values))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


FIGURE = re.compile(r"^\s*([A-Za-z_][\w{}]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(text):
    """{name: value} of every 'name = number' line that a bench printed."""
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def tagged_rows(text, tag):
    """The numbers of every log line that starts with the tag, as an array of rows."""
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if not rows:
        raise SimulationError(f"the log has no line tagged {tag}")
    return np.array(rows, dtype=float)


def read_table(path, columns):
    """A wrdata file as (time, column, ...), checked for its number of columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns and {len(data)} rows, not {2 * columns} columns")
    return (data[:, 0], *(data[:, 2 * k + 1] for k in range(columns)))
