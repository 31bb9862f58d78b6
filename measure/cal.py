import sys

import numpy as np

from measure.waves import MeasureError, clock_edges, crossings, first_rise, run_bench, value_at

DAC_STEPS = 31
DAC_BITS = 5
COLUMNS = ["time", "clk", "dvdd", "outdiff", "ramp", "window", "ramp_up", "ramp_down",
           "cal_start", "cal_done", "read_only"] + [f"dac_p{bit}" for bit in range(DAC_BITS)] + \
          [f"dac_n{bit}" for bit in range(DAC_BITS)]


def intervals(time, values, threshold):
    starts = crossings(time, values, threshold, rising=True)
    ends = crossings(time, values, threshold, rising=False)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            raise MeasureError("a read window never closes")
        pairs.append((float(start), float(later[0])))
    return pairs


def segment_crossing(columns, start, end, name):
    time = columns["time"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the {name} ramp has no samples")
    segment_time = time[inside]
    segment = columns["outdiff"][inside]
    found = np.concatenate([crossings(segment_time, segment, 0.0, rising=True),
                            crossings(segment_time, segment, 0.0, rising=False)])
    if len(found) == 0:
        raise MeasureError(f"the outputs never cross in the {name} ramp from {start * 1e6:.2f} us")
    return float(value_at(time, columns["ramp"], np.min(found)))


def read_offsets(columns, threshold):
    time = columns["time"]
    offsets = []
    ups = intervals(time, columns["ramp_up"], threshold)
    downs = intervals(time, columns["ramp_down"], threshold)
    for start, end in intervals(time, columns["window"], threshold):
        up = [pair for pair in ups if start - 1e-9 <= pair[0] < end]
        down = [pair for pair in downs if start <= pair[0] < end]
        if len(up) != 1 or len(down) != 1:
            raise MeasureError(f"the read window from {start * 1e6:.2f} us has no single up and down ramp")
        rising = segment_crossing(columns, up[0][0], up[0][1], "up")
        falling = segment_crossing(columns, down[0][0], down[0][1], "down")
        offsets.append(-(rising + falling) / 2)
    return offsets


def held_code(columns, instant, threshold):
    def word(prefix):
        bits = [value_at(columns["time"], columns[f"{prefix}{bit}"], instant) > threshold for bit in range(DAC_BITS)]
        return sum(1 << bit for bit, high in enumerate(bits) if high)
    positive = word("dac_p")
    negative = word("dac_n")
    if positive and negative:
        raise MeasureError("both DACs are on")
    return positive - negative


def figures(columns):
    threshold = float(np.median(columns["dvdd"])) / 2
    _, period = clock_edges(columns, threshold)
    offsets = read_offsets(columns, threshold)
    # a run with read_only set stops after the first read and gives only the offset before
    if float(np.median(columns["read_only"])) > 0.5:
        if len(offsets) != 1:
            raise MeasureError(f"{len(offsets)} offset readings where a read-only run has one")
        return {"offset_before_mv": abs(offsets[0]) * 1e3, "offset_before_signed_mv": offsets[0] * 1e3}
    if len(offsets) != 2:
        raise MeasureError(f"{len(offsets)} offset readings where two are needed")
    before, after = offsets
    start = first_rise(columns, "cal_start", threshold)
    done = first_rise(columns, "cal_done", threshold, after=start)
    code = held_code(columns, done + 2 * period, threshold)
    result = {
        "offset_before_mv": abs(before) * 1e3,
        "offset_after_mv": abs(after) * 1e3,
        "offset_before_signed_mv": before * 1e3,
        "offset_after_signed_mv": after * 1e3,
        "cal_clocks": (done - start) / period,
        "cal_code": code,
    }
    if code != 0:
        lsb = abs(before - after) / abs(code)
        result["lsb_mv"] = lsb * 1e3
        result["range_margin_mv"] = (DAC_STEPS * lsb - abs(before)) * 1e3
    return result


def main():
    return run_bench("cal", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
