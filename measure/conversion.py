import sys

import numpy as np

from measure import mod
from measure.waves import MeasureError, clock_edges, crossings, run_bench


# The override loads its code at the reset release, so the window counts from the last release
# of int_reset, with no calibration before it.
def window_edges(columns, edges, threshold):
    releases = crossings(columns["time"], columns["int_reset"], threshold, rising=False)
    if len(releases) == 0:
        raise MeasureError("int_reset is never released")
    return mod.counted_after(edges, releases[-1])


def figures(columns):
    threshold = float(np.median(columns["dvdd"])) / 2
    edges, period = clock_edges(columns, threshold)
    counted = window_edges(columns, edges, threshold)
    density = mod.ones_density(columns, counted, period, threshold)
    ideal = (1 + mod.input_fraction(columns, counted)) / 2
    margin, phase_two_starts = mod.swing_margin(columns, counted, period)
    return {
        "ones_density": density,
        "ones_density_ideal": ideal,
        "ones_error": abs(density - mod.TARGET_DENSITY),
        "iavdd_ua": mod.mean_current(columns, counted[0], counted[-1]) * 1e6,
        "swing_margin_mv": margin * 1e3,
        "kick_mv": mod.largest_kick(columns, phase_two_starts, counted) * 1e3,
        "x1_transient_margin_mv": mod.transient_margin(columns, counted) * 1e3,
    }


def main():
    return run_bench("mod", mod.COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
