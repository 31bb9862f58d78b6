import argparse
import math
import os
import re
import sys

import numpy as np

from measure.waves import MeasureError

DAC_STEPS = 31
OFFSET_FIGURES = ["offset_mv", "range_p_mv", "range_n_mv", "lsb_mv", "range_margin_mv"]
CAL_FIGURES = ["offset_before_signed_mv", "offset_after_signed_mv", "cal_clocks", "cal_code"]
READ_FIGURES = ["offset_before_signed_mv", "ramp_offset_before_signed_mv", "offset_after_signed_mv",
                "ramp_offset_after_signed_mv", "cal_code"]
READ_TOLERANCE_MV = 0.05
SAMPLE_FOLDER = re.compile(r"(?P<corner>.+)_sample_(?P<sample>[0-9]+)$")
FIGURE_LINE = re.compile(r"(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")


def read_figures(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such log")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            name = re.split(r"[\s=]", line, maxsplit=1)[0]
            if name not in names:
                continue
            match = FIGURE_LINE.fullmatch(line)
            if not match:
                raise MeasureError(f"{path}:{number}: {name} is not printed as 'name = number'")
            try:
                value = float(match["value"])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            if name in found:
                raise MeasureError(f"{path}:{number}: {name} is printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return found


def bench_folder_of(folder, bench):
    bench_folder = os.path.join(folder, "spec", bench)
    if not os.path.isdir(bench_folder):
        raise MeasureError(f"{bench_folder}: no such run folder")
    return bench_folder


def read_runs(folder, bench, log, names):
    bench_folder = bench_folder_of(folder, bench)
    runs = {entry: read_figures(os.path.join(bench_folder, entry, log), names)
            for entry in sorted(os.listdir(bench_folder)) if os.path.isdir(os.path.join(bench_folder, entry))}
    if not runs:
        raise MeasureError(f"{bench_folder}: no runs")
    return runs


def read_samples(folder, bench, log, names, corners, count):
    bench_folder = bench_folder_of(folder, bench)
    runs = {corner: {} for corner in corners}
    for entry in sorted(os.listdir(bench_folder)):
        match = SAMPLE_FOLDER.fullmatch(entry)
        if not match or match["corner"] not in runs:
            continue
        path = os.path.join(bench_folder, entry, log)
        runs[match["corner"]][int(match["sample"])] = read_figures(path, names)
    for corner, samples in runs.items():
        expected = set(range(1, count + 1))
        if set(samples) != expected:
            absent = sorted(expected - set(samples))
            shown = ", ".join(str(sample) for sample in absent[:5]) if absent else "none"
            raise MeasureError(f"{corner}: {len(samples)} samples where {count} are needed (absent: {shown})")
    return runs


def check_offset_sample(corner, sample, figures):
    offset = figures["offset_mv"]
    cancelling = figures["range_p_mv"] if offset >= 0 else figures["range_n_mv"]
    where = f"{corner} sample {sample}"
    if abs(figures["range_margin_mv"] - (cancelling - abs(offset))) > 1e-3:
        raise MeasureError(f"{where}: range_margin_mv does not follow from the offset and the cancelling range")
    if abs(figures["lsb_mv"] * DAC_STEPS - cancelling) > 1e-3:
        raise MeasureError(f"{where}: lsb_mv is not the cancelling range over {DAC_STEPS} steps")


def least(samples, name):
    sample = min(samples, key=lambda number: (samples[number][name], number))
    return samples[sample][name], sample


def summarise_offsets(corner, samples):
    if len(samples) < 2:
        raise MeasureError(f"{corner}: a sigma needs at least two samples")
    for sample, figures in samples.items():
        check_offset_sample(corner, sample, figures)
    offsets = np.array([figures["offset_mv"] for figures in samples.values()])
    steps = np.array([figures["lsb_mv"] for figures in samples.values()])
    largest = max(samples, key=lambda number: (abs(samples[number]["offset_mv"]), -number))
    step_least, step_sample = least(samples, "lsb_mv")
    margin_least, margin_sample = least(samples, "range_margin_mv")
    outside = sorted(number for number, figures in samples.items() if figures["range_margin_mv"] < 0)
    return {
        "samples": len(samples),
        "offset_mean_mv": float(np.mean(offsets)),
        "offset_sigma_mv": float(np.std(offsets, ddof=1)),
        "offset_largest_mv": samples[largest]["offset_mv"],
        "offset_largest_sample": largest,
        "lsb_mean_mv": float(np.mean(steps)),
        "lsb_least_mv": step_least,
        "lsb_least_sample": step_sample,
        "margin_least_mv": margin_least,
        "margin_least_sample": margin_sample,
        "out_of_range": outside,
    }


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = []
    for row in [header] + rows:
        cells = [str(row[0]).ljust(widths[0])] + [str(cell).rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells))
    return lines


def offset_report(runs):
    header = ["corner", "samples", "offset_mean_mv", "offset_sigma_mv", "largest_offset_mv (sample)",
              "lsb_mean_mv", "least_lsb_mv (sample)", "least_margin_mv (sample)", "out_of_range"]
    rows = []
    listed = []
    for corner, samples in runs.items():
        summary = summarise_offsets(corner, samples)
        rows.append([corner, summary["samples"], f"{summary['offset_mean_mv']:.3f}",
                     f"{summary['offset_sigma_mv']:.3f}",
                     f"{summary['offset_largest_mv']:.3f} ({summary['offset_largest_sample']})",
                     f"{summary['lsb_mean_mv']:.4f}",
                     f"{summary['lsb_least_mv']:.4f} ({summary['lsb_least_sample']})",
                     f"{summary['margin_least_mv']:.3f} ({summary['margin_least_sample']})",
                     len(summary["out_of_range"])])
        listed += [f"{corner} sample {sample}: offset {samples[sample]['offset_mv']:.3f} mV,"
                   f" margin {samples[sample]['range_margin_mv']:.3f} mV" for sample in summary["out_of_range"]]
    lines = table(header, rows)
    lines.append("samples out of range: " + ("none" if not listed else str(len(listed))))
    return "\n".join(lines + listed)


def cal_report(runs):
    header = ["corner", "sample", "offset_before_mv", "offset_after_mv", "cal_clocks", "cal_code"]
    rows = []
    for corner, samples in runs.items():
        for sample in sorted(samples):
            figures = samples[sample]
            rows.append([corner, sample, f"{figures['offset_before_signed_mv']:.3f}",
                         f"{figures['offset_after_signed_mv']:.3f}", f"{figures['cal_clocks']:.0f}",
                         f"{figures['cal_code']:+.0f}"])
    return "\n".join(table(header, rows))


def reads_report(runs):
    header = ["run", "cal_code", "static_before_mv", "ramp_before_mv", "before_difference_mv",
              "static_after_mv", "ramp_after_mv", "after_difference_mv"]
    rows = []
    apart = []
    for run, figures in runs.items():
        differences = []
        for read in ("before", "after"):
            differences.append(figures[f"ramp_offset_{read}_signed_mv"] - figures[f"offset_{read}_signed_mv"])
        rows.append([run, f"{figures['cal_code']:+.0f}",
                     f"{figures['offset_before_signed_mv']:.3f}", f"{figures['ramp_offset_before_signed_mv']:.3f}",
                     f"{differences[0]:+.3f}",
                     f"{figures['offset_after_signed_mv']:.3f}", f"{figures['ramp_offset_after_signed_mv']:.3f}",
                     f"{differences[1]:+.3f}"])
        if max(abs(difference) for difference in differences) > READ_TOLERANCE_MV:
            apart.append(run)
    lines = table(header, rows)
    lines.append(f"runs whose reads differ by more than {READ_TOLERANCE_MV} mV: "
                 + (", ".join(apart) if apart else "none"))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mismatch")
    parser.add_argument("kind", choices=["offset", "cal", "reads"])
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--bench", help="bench name in the run folder (default: offset or cal_mismatch)")
    parser.add_argument("--corners", help="corners, with commas between them")
    parser.add_argument("--samples", type=int, help="samples expected at each corner")
    options = parser.parse_args(arguments)
    if options.kind != "reads" and (options.corners is None or options.samples is None):
        parser.error(f"{options.kind} needs --corners and --samples")
    try:
        if options.kind == "reads":
            print(reads_report(read_runs(options.folder, options.bench or "cal", "post.log", READ_FIGURES)))
            return 0
        corners = options.corners.split(",")
        if options.kind == "offset":
            runs = read_samples(options.folder, options.bench or "offset", "run.log", OFFSET_FIGURES, corners,
                                options.samples)
            print(offset_report(runs))
        else:
            runs = read_samples(options.folder, options.bench or "cal_mismatch", "post.log", CAL_FIGURES, corners,
                                options.samples)
            print(cal_report(runs))
    except MeasureError as error:
        print(f"mismatch summary failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
