import os
import re
import subprocess

from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|no such vector|is not available or has zero length|timestep too small|"
                     r"simulation\(s\) aborted|undefined parameter|unable to open|too (few|many) parameters",
                     re.IGNORECASE)
DECK_MINUTES = 10


def compose(deck, header, netlist, options):
    with open(os.path.join(ROOT, deck)) as handle:
        title, *body = handle.read().splitlines()
    with open(header) as handle:
        lines = [title, *handle.read().splitlines(), f".include {netlist}"]
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines + [line.replace("$ROOT", ROOT) for line in body]) + "\n"


def run_deck(deck, folder, header, netlist, options=""):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist, options))
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran past {DECK_MINUTES} minutes") from None
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    lines = (result.stdout + result.stderr).splitlines()
    failures = [line for line in lines if FAILURE.search(line)]
    if failures:
        raise MeasureError(f"{deck}: {failures[0].strip()}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, lines


def require(figures, deck, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# the lines that signoff put ahead of a deck's own, up to its cells
def header_of_run(run_deck_path, netlist_name="cells.spice"):
    with open(run_deck_path) as handle:
        lines = handle.read().splitlines()
    include = f".include {netlist_name}"
    if include not in lines:
        raise MeasureError(f"{run_deck_path}: no '{include}' line")
    return lines[1:lines.index(include)]
