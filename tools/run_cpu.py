import argparse
import csv
import os
import signal
import sys
import time
from collections import defaultdict

TICKS = os.sysconf("SC_CLK_TCK")


def ngspice_runs():
    runs = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                stat = handle.read()
            folder = os.readlink(f"/proc/{entry}/cwd")
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        if name != "ngspice":
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        # utime and stime are fields 14 and 15 of /proc/PID/stat
        runs[int(entry)] = (folder, (int(fields[11]) + int(fields[12])) / TICKS)
    return runs


def sample(output, period):
    seen = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    while not stopping:
        for pid, (folder, seconds) in ngspice_runs().items():
            seen[pid] = (folder, max(seconds, seen.get(pid, (folder, 0.0))[1]))
        time.sleep(period)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "folder", "cpu_s"])
        for pid, (folder, seconds) in sorted(seen.items()):
            writer.writerow([pid, folder, f"{seconds:.1f}"])


def summarise(path, corners):
    table = defaultdict(lambda: [0, 0.0])
    with open(path) as handle:
        for row in csv.DictReader(handle):
            parts = row["folder"].split(os.sep)
            if "spec" not in parts or len(parts) < parts.index("spec") + 3:
                run, bench, corner = row["folder"], "other", "other"
            else:
                spec = parts.index("spec")
                run, bench, case = parts[spec - 1], parts[spec + 1], parts[spec + 2]
                corner = next((name for name in corners if case == name or case.startswith(name + "_")), "other")
            table[(run, bench, corner)][0] += 1
            table[(run, bench, corner)][1] += float(row["cpu_s"])
    total = 0.0
    for (run, bench, corner), (count, seconds) in sorted(table.items()):
        print(f"{run:16} {bench:12} {corner:10} runs={count:3d} cpu_s={seconds:8.1f}")
        total += seconds
    print(f"total cpu_s={total:.1f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/run_cpu.py")
    parser.add_argument("mode", choices=["sample", "summary"])
    parser.add_argument("csv")
    parser.add_argument("--period", type=float, default=1.0)
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold")
    options = parser.parse_args()
    if options.mode == "sample":
        sample(options.csv, options.period)
    else:
        summarise(options.csv, options.corners.split(","))
    return 0


if __name__ == "__main__":
    sys.exit(main())
