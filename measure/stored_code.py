import argparse
import glob
import os
import re
import subprocess
import sys

from measure.blocks import require
from measure.waves import MeasureError

CONFIG = "sweeps/mismatch.toml"
BENCH = "cal_mismatch"
SAMPLES = 2
TEMPERATURES = [-20, 85]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def simulate(folder, arguments, cores):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(SAMPLES), "-j", str(cores),
               "--out", folder, *arguments]
    with open(f"{folder}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    # a row that misses still leaves its figures, which are read below
    if result.returncode not in (0, 1):
        raise MeasureError(f"{' '.join(command)} failed, see {folder}.log")


def read(path, names):
    with open(path) as handle:
        found = {name: float(value) for name, value in FIGURE.findall(handle.read())}
    return require(found, path, names)


def sample_run(folder, sample):
    runs = glob.glob(os.path.join(folder, "spec", BENCH, f"*sample_{sample}", "post.log"))
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} runs of sample {sample}")
    return runs[0]


def temperature_runs(folder):
    runs = {}
    for path in glob.glob(os.path.join(folder, "spec", BENCH, "*", "post.log")):
        match = re.search(r"temp_(-?[\d.]+)_sample_(\d+)$", os.path.dirname(path))
        if match:
            runs[(float(match.group(1)), int(match.group(2)))] = path
    return runs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("-j", "--cores", type=int, default=2)
    arguments = parser.parse_args()
    os.makedirs(arguments.folder, exist_ok=True)
    try:
        # calibrate at 27 C
        calibrated = os.path.join(arguments.folder, "calibrate")
        simulate(calibrated, [], arguments.cores)
        rows = []
        for sample in range(1, SAMPLES + 1):
            before, after, code = read(sample_run(calibrated, sample),
                                       ["offset_before_signed_mv", "offset_after_signed_mv", "cal_code"])
            rows.append([sample, int(code), before, after])

        # load each code through the override and read the offset at both temperatures
        for row in rows:
            sample, code = row[0], row[1]
            loaded = os.path.join(arguments.folder, f"override_sample_{sample}")
            simulate(loaded, ["--at", "temp=" + ",".join(str(t) for t in TEMPERATURES), "--at", "read_only=1",
                              "--at", "ovr_en=1", "--at", f"ovr_code={code}"], arguments.cores)
            runs = temperature_runs(loaded)
            for temperature in TEMPERATURES:
                path = runs.get((float(temperature), sample))
                if path is None:
                    raise MeasureError(f"{loaded}: no run of sample {sample} at {temperature} C")
                row.extend(read(path, ["offset_before_signed_mv"]))
    except MeasureError as error:
        print(f"stored code: {error}", file=sys.stderr)
        return 1
    print("sample  code  offset_before_27C_mv  offset_after_27C_mv  "
          + "  ".join(f"loaded_{t}C_mv" for t in TEMPERATURES))
    for sample, code, before, after, *loaded in rows:
        print(f"{sample:6d}  {code:+4d}  {before:20.3f}  {after:19.3f}  "
              + "  ".join(f"{value:{len(f'loaded_{t}C_mv')}.3f}" for t, value in zip(TEMPERATURES, loaded)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
