import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_waves(path, required):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such wave file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty wave file")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: a field is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: a field is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, values, level, rising=True):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, instants):
    return np.interp(instants, time, values)


def time_average(time, values, start, end):
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(value_at(time, values, grid), grid) / (end - start))


def clock_edges(columns, threshold, stops=False):
    edges = crossings(columns["time"], columns["clk"], threshold)
    if len(edges) < 3:
        raise MeasureError("fewer than three rising clock edges")
    periods = np.diff(edges)
    period = float(np.median(periods))
    # a clock that stops for whole periods keeps its edges on the grid of its source
    cycles = np.round(periods / period) if stops else np.ones_like(periods)
    if np.any(cycles < 1) or np.any(np.abs(periods - cycles * period) > 0.01 * period):
        raise MeasureError("the clock period is not steady")
    return edges, period


def first_rise(columns, name, threshold, after=-math.inf):
    times = crossings(columns["time"], columns[name], threshold)
    times = times[times > after]
    if len(times) == 0:
        raise MeasureError(f"{name} never rises")
    return float(times[0])


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(name, columns, figures):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}_waves.txt")
    try:
        print_figures(figures(read_waves(path, columns)))
    except MeasureError as error:
        print(f"{name} measurement failed: {error}", file=sys.stderr)
        return 1
    return 0
