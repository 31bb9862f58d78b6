import os
import sys

import numpy as np

from measure import model
from measure.blocks import header_of_run
from measure.waves import MeasureError, clock_edges, crossings, first_rise, run_bench, time_average, value_at

SETTLING_CLOCKS = 16
COUNTED_CLOCKS = 96
TARGET_DENSITY = 0.75
SWING_LIMIT = 0.4
SETTLED_BEFORE_EDGE = 2e-9
DAC_BITS = 5
OUTPUTS = ["x1p", "x1n", "x2p", "x2n"]
STEADY_INPUT = 1e-6
COLUMNS = ["time", "clk", "avdd", "dvdd", "iavdd", "idvdd", "bitstream", "cal_start", "cal_done", "int_reset"] + OUTPUTS \
    + [f"dac_p{bit}" for bit in range(DAC_BITS)] + [f"dac_n{bit}" for bit in range(DAC_BITS)] + ["input_fraction", "band"]


# the clock edges of the counted window, after the settling clocks that follow a release
def counted_after(edges, release):
    after = edges[edges > release]
    needed = SETTLING_CLOCKS + COUNTED_CLOCKS + 1
    if len(after) < needed:
        raise MeasureError(f"{len(after)} clocks after the int_reset release, {needed} needed")
    return after[SETTLING_CLOCKS:needed]


def window_edges(columns, edges, threshold):
    done = first_rise(columns, "cal_done", threshold)
    releases = crossings(columns["time"], columns["int_reset"], threshold, rising=False)
    releases = releases[releases > done]
    if len(releases) == 0:
        raise MeasureError("int_reset is never released after cal_done")
    return done, counted_after(edges, releases[0])


def ones_density(columns, counted, period, threshold):
    samples = value_at(columns["time"], columns["bitstream"], counted[:-1] + period / 2)
    return float(np.mean(samples > threshold))


def input_fraction(columns, counted):
    time = columns["time"]
    inside = (time >= counted[0]) & (time <= counted[-1])
    fraction = columns["input_fraction"][inside]
    if len(fraction) == 0:
        raise MeasureError("no input samples in the counted window")
    if np.ptp(fraction) > STEADY_INPUT:
        raise MeasureError("the input moves during the counted window")
    value = float(np.median(fraction))
    if abs(value) > 1:
        raise MeasureError(f"the input is {value:g} of full scale")
    return value


def mean_current(columns, start, end, supply="iavdd"):
    return time_average(columns["time"], columns[supply], start, end)


def swing_margin(columns, counted, period):
    time = columns["time"]
    falling = crossings(time, columns["clk"], float(np.median(columns["dvdd"])) / 2, rising=False)
    phase_ends = [falling[(falling > edge) & (falling < edge + period)] for edge in counted[:-1]]
    if any(len(found) != 1 for found in phase_ends):
        raise MeasureError("a counted clock has no single falling edge")
    instants = np.sort(np.concatenate([np.concatenate(phase_ends), counted[1:]])) - SETTLED_BEFORE_EDGE
    supply = value_at(time, columns["avdd"], instants)
    margin = np.inf
    for name in OUTPUTS:
        settled = value_at(time, columns[name], instants)
        margin = min(margin, float(np.min(np.minimum(settled - SWING_LIMIT, supply - SWING_LIMIT - settled))))
    return margin, np.concatenate(phase_ends)


def largest_kick(columns, phase_two_starts, counted):
    time = columns["time"]
    kick = 0.0
    for start, end in zip(phase_two_starts, counted[1:]):
        inside = (time >= start) & (time <= end)
        for name in ("x1p", "x1n"):
            begin, finish = value_at(time, columns[name], [start, end])
            trace = columns[name][inside]
            if len(trace) == 0:
                continue
            kick = max(kick, float(np.max(trace)) - max(begin, finish), min(begin, finish) - float(np.min(trace)))
    return kick


def transient_margin(columns, counted):
    time = columns["time"]
    inside = (time >= counted[0]) & (time <= counted[-1])
    supply = columns["avdd"][inside]
    margin = np.inf
    for name in ("x1p", "x1n"):
        trace = columns[name][inside]
        margin = min(margin, float(np.min(np.minimum(trace - SWING_LIMIT, supply - SWING_LIMIT - trace))))
    return margin


def back_inside(time, values, supply, start, end):
    later = time > start
    grid = np.concatenate([[start], time[later]])
    trace = value_at(time, values, grid)
    excess = np.maximum(SWING_LIMIT - trace, trace - (value_at(time, supply, grid) - SWING_LIMIT))
    outside = np.nonzero((excess > 0) & (grid <= end))[0]
    if len(outside) == 0:
        return start
    returns = np.nonzero(excess[outside[-1]:] <= 0)[0]
    if len(returns) == 0:
        raise MeasureError(f"an OTA1 output never returns inside the swing after {start * 1e6:.3f} us")
    back = outside[-1] + returns[0]
    fraction = excess[back - 1] / (excess[back - 1] - excess[back])
    return float(grid[back - 1] + fraction * (grid[back] - grid[back - 1]))


def kick_recovery(columns, phase_two_starts, counted):
    time = columns["time"]
    recovery = 0.0
    for start, end in zip(phase_two_starts, counted[1:]):
        for name in ("x1p", "x1n"):
            recovery = max(recovery, back_inside(time, columns[name], columns["avdd"], start, end) - start)
    return recovery


def code_moves(columns, done, edges, period, threshold):
    instants = edges[edges > done] + period / 2
    if len(instants) < 2:
        raise MeasureError("no clocks after cal_done")
    codes = np.zeros(len(instants), dtype=int)
    for bit in range(DAC_BITS):
        codes += (value_at(columns["time"], columns[f"dac_p{bit}"], instants) > threshold).astype(int) << bit
        codes -= (value_at(columns["time"], columns[f"dac_n{bit}"], instants) > threshold).astype(int) << bit
    return int(np.count_nonzero(np.diff(codes))), int(codes[0])


# The controller's band output holds one level from the int_reset release to the window's end.
def band_mode(columns, counted, threshold):
    inside = (columns["time"] >= counted[0]) & (columns["time"] <= counted[-1])
    high = columns["band"][inside] > threshold
    if high.any() and not high.all():
        raise MeasureError("band changes inside the counting window")
    return bool(high.all())


def figures(columns):
    threshold = float(np.median(columns["dvdd"])) / 2
    edges, period = clock_edges(columns, threshold)
    done, counted = window_edges(columns, edges, threshold)
    start = first_rise(columns, "cal_start", threshold)
    density = ones_density(columns, counted, period, threshold)
    ideal = (1 + input_fraction(columns, counted)) / 2
    margin, phase_two_starts = swing_margin(columns, counted, period)
    moves, code = code_moves(columns, done, edges, period, threshold)
    result = {
        "ones_density": density,
        "ones_density_ideal": ideal,
        "ones_density_difference": density - ideal,
        "ones_error": abs(density - TARGET_DENSITY),
        "iavdd_ua": mean_current(columns, counted[0], counted[-1]) * 1e6,
        "idvdd_ua": mean_current(columns, counted[0], counted[-1], "idvdd") * 1e6,
        "swing_margin_mv": margin * 1e3,
        "kick_mv": largest_kick(columns, phase_two_starts, counted) * 1e3,
        "x1_transient_margin_mv": transient_margin(columns, counted) * 1e3,
        "code_moves": moves,
        "cal_code": code,
        "cal_clocks": (done - start) / period,
        "band_mode": int(band_mode(columns, counted, threshold)),
    }
    # an output stuck outside the swing has no recovery time, and the swing margin shows it
    try:
        result["kick_recovery_ns"] = kick_recovery(columns, phase_two_starts, counted) * 1e9
    except MeasureError as error:
        print(f"mod: no kick_recovery_ns: {error}", file=sys.stderr)
    return result


# The capacitor ratios come from the unit counts, and the absolute value of the noise deck's
# replica of Cs1 enters only the noise, which is off here.
DESIGN_REPLICA = 1.5e-12


def agreement(folder, density, code, fraction, band):
    # The model runs from the same int_reset release without noise, with the DC terms of OTA1 and
    # OTA2 simulated at this run's corner on this run's netlists.
    here = os.path.join(folder, "agreement")
    os.makedirs(here, exist_ok=True)
    header = os.path.join(here, "header.spice")
    with open(header, "w") as handle:
        handle.write("\n".join(header_of_run(os.path.join(folder, "run.sp"))) + "\n")
    parameters = model.dc_terms(here, header, os.path.join(folder, "cells.spice"))
    parameters.update(model.capacitors(DESIGN_REPLICA))
    parameters["TEMPERATURE"] = float(model.environment("SIGNOFF_TEMP"))
    arguments = [f"+override_code={code}", f"+dc_input={fraction}", f"+counted_from={SETTLING_CLOCKS}",
                 f"+counted={COUNTED_CLOCKS}"]
    if band:
        parameters["C_G"] = model.band_capacitor(here, header, os.path.join(folder, "cells.spice"), parameters["C_I1"])
        arguments.append("+band_mode")
    executable = model.compile_model(here, parameters, noise=False)
    result = model.run_model(executable, here, arguments)
    if "ones" not in result:
        raise MeasureError("the model printed no ones count")
    model_density = result["ones"] / COUNTED_CLOCKS
    return {"ones_density_model": model_density, "ones_agreement": abs(model_density - density)}


def figures_with_agreement(columns):
    result = figures(columns)
    result.update(agreement(os.environ.get("SIGNOFF_DIR", "."), result["ones_density"], result["cal_code"],
                            result["ones_density_ideal"] * 2 - 1, result["band_mode"]))
    return result


def main():
    return run_bench("mod", COLUMNS, figures_with_agreement)


if __name__ == "__main__":
    sys.exit(main())
