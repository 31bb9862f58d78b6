import os
import re
import shutil
import subprocess
import sys

from measure import mod
from measure.blocks import FAILURE, ROOT, compose
from measure.waves import MeasureError, print_figures, read_waves

DECK = "benches/mod.sp"
RUN_MINUTES = 60
CELL_INCLUDE = re.compile(r'^\.include\s+"\$ROOT/circuits/(\w+)\.spice"\s*$')
INCLUDE = re.compile(r'^\.include\s+"([^"]+)"\s*$')
# the deck's parameters that a row or a sweep may set, as signoff names them in the environment
PARAMETERS = ["input_fraction", "band_mode"]


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return value


def defined_cells(netlist):
    with open(netlist) as handle:
        return {line.split()[1] for line in handle if line.lower().startswith(".subckt ")}


def deck_text(header, netlist):
    # The netlist holds the listed cells as drawn, so the deck's own copies of them go, as
    # signoff drops them from a deck. The integrators stay while the modulator is a schematic.
    cells = defined_cells(netlist)
    text = compose(DECK, header, "cells.spice", "")
    kept = []
    for line in text.splitlines():
        match = CELL_INCLUDE.match(line.replace(ROOT, "$ROOT"))
        if match and (match.group(1) in cells or "pucdsm" in cells):
            continue
        # An included file's own $ROOT is written out too, as the controller's co-simulation needs it.
        match = INCLUDE.match(line)
        if match:
            with open(match.group(1)) as handle:
                kept.extend(handle.read().replace("$ROOT", ROOT).splitlines())
            continue
        kept.append(line)
    for name in PARAMETERS:
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            kept.insert(len(kept) - 1, f".param {name}={value}")
    return "\n".join(kept) + "\n"


def simulate(folder, header, netlist):
    # the agreement reads the run's header and cells from the folder, as in a deck's run
    cells = os.path.join(folder, "cells.spice")
    if os.path.abspath(netlist) != os.path.abspath(cells):
        shutil.copyfile(netlist, cells)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(header, os.path.join(folder, "cells.spice")))
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{DECK}: ngspice ran past {RUN_MINUTES} minutes") from None
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{DECK}: ngspice exited with {result.returncode}, see {log}")
    failures = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasureError(f"{DECK}: {failures[0].strip()}")


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        simulate(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        columns = read_waves(os.path.join(folder, "mod_waves.txt"), mod.COLUMNS)
        print_figures(mod.figures_with_agreement(columns))
    except MeasureError as error:
        print(f"mod measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
