import sys

import numpy as np

from measure.waves import MeasureError, clock_edges, crossings, first_rise, run_bench, time_average, value_at

DAC_STEPS = 31
DAC_BITS = 5
# The clock stops for four periods in a static read, and OTA1 has settled well before its last 0.4 us.
STATIC_WINDOW = 0.4e-6
# A residual this small has no side worth checking, since either neighbour's step leaves it under
# 0.03 of a step, and the bench sequencer reads its sign from a difference of microvolts.
SIDE_TOLERANCE = 10e-6
# OTA1's output difference alternates from one clock to the next in the closed loop, so the clocked
# read averages an even number of periods.
CLOCKED_PERIODS = 4
COLUMNS = ["time", "clk", "dvdd", "outdiff", "ramp", "window", "ramp_up", "ramp_down", "feedback",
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


def ramp_offsets(columns, threshold):
    time = columns["time"]
    offsets = []
    ups = intervals(time, columns["ramp_up"], 0.5)
    downs = intervals(time, columns["ramp_down"], 0.5)
    for start, end in intervals(time, columns["window"], threshold):
        # the ramp that returns to zero starts on the edge that closes the window
        up = [pair for pair in ups if start - 1e-9 <= pair[0] < end - 1e-9]
        down = [pair for pair in downs if start - 1e-9 <= pair[0] < end - 1e-9]
        if len(up) != 1 or len(down) != 1:
            raise MeasureError(f"the read window from {start * 1e6:.2f} us has no single up and down ramp")
        rising = segment_crossing(columns, up[0][0], up[0][1], "up")
        falling = segment_crossing(columns, down[0][0], down[0][1], "down")
        offsets.append(-(rising + falling) / 2)
    return offsets


def static_offsets(columns, edges, reads):
    # OTA1 is closed around the bench's feedback, so its output difference is the offset with its sign turned
    time = columns["time"]
    offsets = []
    for start, end in reads:
        stopped = max([start, *edges[(edges > start) & (edges < end)]])
        if end - stopped < 2 * STATIC_WINDOW:
            raise MeasureError(f"the static read at {end * 1e6:.2f} us holds the clock for less than {2 * STATIC_WINDOW * 1e6:.1f} us")
        inside = (time >= end - STATIC_WINDOW) & (time <= end)
        if np.count_nonzero(inside) < 5:
            raise MeasureError(f"the static read from {start * 1e6:.2f} us has too few samples")
        settled = np.trapezoid(columns["outdiff"][inside], time[inside]) / np.ptp(time[inside])
        offsets.append(-float(settled))
    return offsets


def clocked_offset(columns, edges, last_read):
    # The code is held with OTA1 already closed around the bench's feedback and the clock still
    # running, so the last periods before the clock stops read the offset of the clocked circuit.
    start, end = last_read
    edges = edges[(edges > start) & (edges < end)]
    if len(edges) < CLOCKED_PERIODS + 1:
        raise MeasureError(f"the last static read has {max(len(edges) - 1, 0)} clocked periods where {CLOCKED_PERIODS} are needed")
    return -time_average(columns["time"], columns["outdiff"], edges[-CLOCKED_PERIODS - 1], edges[-1])


def held_code(columns, instant, threshold):
    def word(prefix):
        bits = [value_at(columns["time"], columns[f"{prefix}{bit}"], instant) > threshold for bit in range(DAC_BITS)]
        return sum(1 << bit for bit, high in enumerate(bits) if high)
    positive = word("dac_p")
    negative = word("dac_n")
    if positive and negative:
        raise MeasureError("both DACs are on")
    return positive - negative


def signed_pair(name, offset):
    return {f"{name}_mv": abs(offset) * 1e3, f"{name}_signed_mv": offset * 1e3}


def figures(columns):
    threshold = float(np.median(columns["dvdd"])) / 2
    edges, period = clock_edges(columns, threshold, stops=True)
    static_reads = intervals(columns["time"], columns["feedback"], 0.5)
    static = static_offsets(columns, edges, static_reads)
    ramps = ramp_offsets(columns, threshold)
    # A read-only run stops after the first read and gives only the offset before. A whole run
    # reads before and after calibration, and then at the code next to the held one.
    read_only = float(np.median(columns["read_only"])) > threshold
    reads = 1 if read_only else 3
    if len(static) != reads:
        raise MeasureError(f"{len(static)} static offset reads where {reads} are needed")
    if len(ramps) not in (0, min(reads, 2)):
        raise MeasureError(f"{len(ramps)} ramp offset reads where {min(reads, 2)} or none are needed")
    result = signed_pair("offset_before", static[0])
    if ramps:
        result |= signed_pair("ramp_offset_before", ramps[0])
    if read_only:
        return result

    before, after, beside = static
    start = first_rise(columns, "cal_start", threshold)
    done = first_rise(columns, "cal_done", threshold, after=start)
    code = held_code(columns, done + 2 * period, threshold)
    if held_code(columns, static_reads[1][1], threshold) != code:
        raise MeasureError("the code moved after cal_done")
    neighbour = held_code(columns, static_reads[2][1], threshold)
    if abs(neighbour - code) != 1:
        raise MeasureError(f"the last read is at code {neighbour}, not next to the held code {code}")
    # The neighbour on the residual's side leaves a residual of the other sign or a smaller one.
    on_side = abs(after) <= SIDE_TOLERANCE or np.sign(beside) != np.sign(after) or abs(beside) < abs(after)
    # At the end of the DAC's range no code lies on the residual's side, so the bench reads the code
    # inside it. Every other figure still holds there, and the residual in steps is left out.
    saturated = abs(code) == DAC_STEPS
    if not on_side and not saturated:
        raise MeasureError(f"the read at code {neighbour} ({beside * 1e3:.3f} mV) is not on the residual's side "
                           f"of code {code} ({after * 1e3:.3f} mV)")
    step = abs(after - beside)
    result |= signed_pair("offset_after", after)
    result["clocked_offset_after_signed_mv"] = clocked_offset(columns, edges, static_reads[1]) * 1e3
    if ramps:
        result |= signed_pair("ramp_offset_after", ramps[1])
    result |= {"cal_clocks": (done - start) / period, "cal_code": code, "neighbour_code": neighbour,
               "step_mv": step * 1e3}
    if on_side:
        result["residual_steps"] = abs(after) / step
    else:
        print(f"cal: no residual_steps: code {code} ends the DAC's range and the offset after it "
              f"({after * 1e3:.3f} mV) lies beyond, where no code is on the residual's side", file=sys.stderr)
    # the mean step from code 0 to the held code, or to the neighbour at a held code of 0
    far_code, far_offset = (code, after) if code != 0 else (neighbour, beside)
    lsb = abs(before - far_offset) / abs(far_code)
    result["lsb_mv"] = lsb * 1e3
    result["range_margin_mv"] = (DAC_STEPS * lsb - abs(before)) * 1e3
    return result


def main():
    return run_bench("cal", COLUMNS, figures)


if __name__ == "__main__":
    sys.exit(main())
