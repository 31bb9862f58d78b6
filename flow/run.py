#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
SDC = FLOW / "constraint.sdc"
# the controller alone, which CI runs, or the digital top with the decimation filter
DESIGNS = {"controller": (FLOW / "config.mk", FLOW.parent / "build" / "flow"),
           "digital": (FLOW / "digital.mk", FLOW.parent / "build" / "flow-digital")}
FIGURE = re.compile(r"^(setup|hold)_slack_ns = (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def make_command(flow_home, config, work, *arguments):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", *arguments]


def run_logged(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}:\n" + "\n".join(tail))
    return log.read_text(errors="replace")


def flow_variables(flow_home, config, work, names):
    command = make_command(flow_home, config, work, "-s", *(f"print-{name}" for name in names))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not print its variables:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("the flow has no value for " + " ".join(missing))
    return values


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{source}: {text!r} is not a number") from None
    # An unconstrained design reports an infinite slack, which is no result.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: {text} is out of range")
    return value


def drc_violations(logs):
    # Read the detailed routing stage's metrics in 5_2_route.json. They count the router's violations
    # after its last iteration, which 5_route_drc.rpt lists, and the nets that check_antennas flags.
    metrics_file = logs / "5_2_route.json"
    if not metrics_file.is_file():
        raise FlowError(f"{metrics_file} is missing")
    metrics = json.loads(metrics_file.read_text())
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise FlowError(f"{metrics_file} has no {key}")
        count = metrics[key]
        if not isinstance(count, int) or count < 0:
            raise FlowError(f"{metrics_file}: {key} is {count!r}")
        total += count
    return total


# The flow's own report of the finished design: standard-cell and die area, and its power estimate
# with OpenROAD's default switching activity.
def finish_figures(logs):
    report = logs / "6_report.json"
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    metrics = json.loads(report.read_text())
    keys = {"cell_area_um2": "finish__design__instance__area__stdcell", "die_area_um2": "finish__design__die__area",
            "power_uw": "finish__power__total"}
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise FlowError(f"{report} has no {key}")
        figures[name] = number(str(metrics[key]), f"{key} in {report}")
    figures["power_uw"] *= 1e6
    return figures


def corner_slacks(corner, liberty, results, reports, work):
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    environment = dict(
        os.environ,
        TIMING_LIBERTY=liberty,
        TIMING_ODB=str(odb),
        TIMING_SPEF=str(spef),
        TIMING_SDC=str(SDC),
        TIMING_REPORT=str(reports / f"timing_{corner}.rpt"),
    )
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "corner_timing.tcl")]
    output = run_logged(command, work / f"timing_{corner}.log", environment)
    slacks = {}
    for check, text in FIGURE.findall(output):
        if check in slacks:
            raise FlowError(f"timing at {corner} printed {check} slack twice")
        slacks[check] = number(text, f"{check} slack at {corner}")
    if set(slacks) != {"setup", "hold"}:
        raise FlowError(f"timing at {corner} printed no setup or hold slack, see {work}/timing_{corner}.log")
    return slacks


def main():
    design = sys.argv[1] if len(sys.argv) > 1 else "controller"
    if design not in DESIGNS or len(sys.argv) > 2:
        raise FlowError(f"usage: flow/run.py [{' | '.join(DESIGNS)}]")
    config, work = DESIGNS[design]
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # flow from an empty build folder
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run_logged(make_command(flow_home, config, work), work / "flow.log")

    variables = flow_variables(
        flow_home, config, work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    )
    corners = variables["CORNERS"].split()
    if corners != ["slow", "fast"]:
        raise FlowError(f"the flow's corners are {corners}, not slow and fast")

    figures = {"drc_violations": drc_violations(Path(variables["LOG_DIR"]))}
    figures.update(finish_figures(Path(variables["LOG_DIR"])))
    for corner in corners:
        slacks = corner_slacks(
            corner,
            variables[f"{corner.upper()}_LIB_FILES"],
            Path(variables["RESULTS_DIR"]),
            Path(variables["REPORTS_DIR"]),
            work,
        )
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
