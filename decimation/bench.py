import argparse
import os
import re
import subprocess
import sys

import numpy as np

from decimation import design, patterns, reference
from measure import model, sndr
from measure.waves import MeasureError

SOURCES = ["benches/decimator_bench.sv", "rtl/pucdsm_decimator.sv"]
RUN_MINUTES = 10
WORD_RATE_HZ = design.CLOCK_HZ / reference.CLOCKS_PER_WORD
# The words carry DC to 9 kHz, so both SNDRs are read in that band.
BAND_HZ = design.PASSBAND_HZ
RECORD_BITS = 2 ** 21
# One word record of 2^14 words needs 64 words of fill and one spare, so the model runs 2^14 bits
# longer, and its tone bin is scaled so that the tone stays on bin 1920 of both records.
FILL_BITS = 2 ** 14
TONE_BIN = 1920
MODEL_TONE_BIN = TONE_BIN * (RECORD_BITS + FILL_BITS) // RECORD_BITS
TONE_HZ = TONE_BIN * design.CLOCK_HZ / RECORD_BITS
PEAK_DBFS = -4
LARGEST_INPUT = 0.85
DC_BITS = 2 ** 18
PATTERN_CLOCKS = reference.CLOCKS_PER_WORD * 200
RESET_CLOCKS = 4
IDLE_CLOCKS = 40
SYNCHRONISER_CLOCKS = 2
# clocks from the edge that takes bit 0 to the strobe of the first valid word, word 64, whose newest
# bit is bit 8271
LATENCY_CLOCKS = 8354
SUMMARY = re.compile(r"^(words|expected|mismatches|unknown_outputs|first_valid_clock|word_period_clocks) = (-?\d+)$",
                     re.MULTILINE)


class Run:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.expected = []

    def idle(self, clocks, reset, generator):
        for bit in generator.integers(0, 2, clocks):
            self.lines.append(f"{reset} 0 {bit}")

    # The override raises cal_done at the release of reset, and the filter's own synchroniser
    # releases two clocks after the pin, so those two bits are not taken.
    def release_with_cal_done(self, clocks, generator):
        for reset in [1] * clocks + [0] * SYNCHRONISER_CLOCKS:
            self.lines.append(f"{reset} 1 {generator.integers(0, 2)}")

    # The words whose strobe comes while cal_done is still high, the stated latency after bit 0
    # for the first and a word period apart after it.
    def segment(self, bits, tables):
        self.lines.extend(f"0 1 {bit}" for bit in bits)
        count = max(0, (len(bits) - 1 - LATENCY_CLOCKS) // reference.CLOCKS_PER_WORD + 1)
        first = reference.first_valid_word(tables)
        self.expected.extend(reference.words(bits, tables)[first:first + count])

    def write(self, folder):
        stimulus = os.path.join(folder, f"{self.name}_stimulus.txt")
        expected = os.path.join(folder, f"{self.name}_expected.txt")
        with open(stimulus, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
        with open(expected, "w") as handle:
            handle.write("".join(f"{int(word)}\n" for word in self.expected))
        return stimulus, expected


def record(name, bits, tables, seed=0):
    generator = np.random.default_rng(seed)
    run = Run(name)
    run.idle(RESET_CLOCKS, 1, generator)
    run.idle(IDLE_CLOCKS, 0, generator)
    run.segment(bits, tables)
    run.idle(8, 0, generator)
    return run


# cal_done falls in the middle of a word and rises again, reset is released while cal_done is high,
# and reset comes in the middle of a word
def restarts(tables):
    generator = np.random.default_rng(11)
    run = Run("restarts")
    run.idle(RESET_CLOCKS, 1, generator)
    run.idle(IDLE_CLOCKS, 0, generator)
    for clocks in (reference.CLOCKS_PER_WORD * 90 + 37, reference.CLOCKS_PER_WORD * 80 + 101):
        run.segment(patterns.tone(clocks, 0.5, 1e3), tables)
        run.idle(5, 0, generator)
    run.segment(patterns.tone(reference.CLOCKS_PER_WORD * 75 + 64, -0.3, 2e3), tables)
    run.release_with_cal_done(3, generator)
    run.segment(patterns.tone(reference.CLOCKS_PER_WORD * 100 + 5, 0.4, 3e3), tables)
    run.idle(3, 1, generator)
    run.idle(IDLE_CLOCKS, 0, generator)
    run.segment(patterns.step(PATTERN_CLOCKS, PATTERN_CLOCKS // 2, 0.2, -0.6), tables)
    run.idle(8, 0, generator)
    return run


def compile_bench(folder):
    executable = os.path.join(folder, "decimator_bench")
    command = ["iverilog", "-g2012", "-I", os.path.join(model.ROOT, "rtl"), "-o", executable,
               *(os.path.join(model.ROOT, source) for source in SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on the decimator bench: {result.stderr.strip()[-600:]}")
    return executable


def simulate(executable, folder, stimulus, expected, words):
    command = ["vvp", "-n", executable, f"+stimulus={stimulus}", f"+expected={expected}", f"+words={words}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the decimator bench ran past {RUN_MINUTES} minutes on {stimulus}") from None
    return result.returncode, result.stdout + result.stderr


def run_bench(executable, folder, run):
    stimulus, expected = run.write(folder)
    words = os.path.join(folder, f"{run.name}_words.txt")
    status, output = simulate(executable, folder, stimulus, expected, words)
    with open(os.path.join(folder, f"{run.name}.log"), "w") as handle:
        handle.write(output)
    summary = {name: int(value) for name, value in SUMMARY.findall(output)}
    missing = [name for name in ("words", "expected", "mismatches", "unknown_outputs", "first_valid_clock",
                                 "word_period_clocks") if name not in summary]
    if status != 0 or missing:
        raise MeasureError(f"the decimator bench on {run.name} ended with status {status} and no "
                           f"{', '.join(missing) or 'error'} line, see {folder}/{run.name}.log")
    for line in output.splitlines():
        if line.startswith("mismatch "):
            print(f"{run.name}: {line}", file=sys.stderr)
    return summary, np.loadtxt(words, dtype=np.int64, ndmin=1) if summary["words"] else np.zeros(0, np.int64)


def garbled_input_fails(executable, folder):
    stimulus = os.path.join(folder, "garbled_stimulus.txt")
    with open(stimulus, "w") as handle:
        handle.write("1 0 0\n0 1 1\n0 1 x\n")
    expected = os.path.join(folder, "garbled_expected.txt")
    open(expected, "w").close()
    status, _ = simulate(executable, folder, stimulus, expected, os.path.join(folder, "garbled_words.txt"))
    return status != 0


def model_bits(executable, folder, name, arguments, points):
    path = os.path.join(folder, f"{name}_bits.txt")
    model.run_model(executable, folder, [*arguments, f"+points={points}", f"+settling={model.SETTLING_CLOCKS}",
                                         f"+bitstream={path}"])
    return (sndr.read_bitstream(path, points) > 0).astype(int)


def sndr_pair(bits, words):
    if len(words) < RECORD_BITS // reference.CLOCKS_PER_WORD:
        raise MeasureError(f"{len(words)} words where {RECORD_BITS // reference.CLOCKS_PER_WORD} are needed")
    bitstream = sndr.sndr_db(2.0 * bits[-RECORD_BITS:] - 1, design.CLOCK_HZ, TONE_HZ, BAND_HZ)
    decimated = sndr.sndr_db(words[-(RECORD_BITS // reference.CLOCKS_PER_WORD):] / reference.full_scale(),
                             WORD_RATE_HZ, TONE_HZ, BAND_HZ)
    return bitstream, decimated


def figures(folder):
    tables = reference.coefficients()
    executable = compile_bench(folder)
    if not garbled_input_fails(executable, folder):
        raise MeasureError("the decimator bench accepted a garbled stimulus")
    # The model without noise gives a record whose in-band noise is quantization alone.
    quiet_folder = os.path.join(folder, "quiet")
    os.makedirs(quiet_folder, exist_ok=True)
    quiet_executable = model.compile_model(quiet_folder, {}, noise=False)
    model_executable = model.compile_model(folder, {}, noise=True)

    runs, tones = [], {}
    for name, amplitude, seed, executable_used in (("minus60_dbfs", -60, 1, model_executable),
                                                   ("peak_seed1", PEAK_DBFS, 1, model_executable),
                                                   ("peak_seed2", PEAK_DBFS, 2, model_executable),
                                                   ("peak_quiet", PEAK_DBFS, 1, quiet_executable)):
        bits = model_bits(executable_used, folder, name, [f"+seed={seed}", f"+amplitude_dbfs={amplitude}",
                                                         f"+tone_bin={MODEL_TONE_BIN}"], RECORD_BITS + FILL_BITS)
        tones[name] = bits
        runs.append(record(name, bits, tables, seed))
    for name, level in (("plus085", LARGEST_INPUT), ("minus085", -LARGEST_INPUT)):
        bits = model_bits(model_executable, folder, name, ["+seed=1", f"+dc_input={level}"], DC_BITS)
        runs.append(record(name, bits, tables))
    clocks = PATTERN_CLOCKS
    for name, bits in (("ones", np.ones(clocks, dtype=int)), ("zeros", np.zeros(clocks, dtype=int)),
                       ("tone", patterns.tone(clocks, 0.5, 37 * WORD_RATE_HZ / 128)),
                       ("step", patterns.step(clocks, clocks // 2, -0.5, 0.5)),
                       ("pair_rising", patterns.step(clocks, clocks // 2, -0.7, 0.3)),
                       ("pair_falling", patterns.step(clocks, clocks // 2, 0.3, -0.7)),
                       ("zeros_then_ones", np.where(np.arange(clocks) < clocks // 2, 0, 1))):
        runs.append(record(name, bits, tables))
    taps = reference.full_taps(tables)
    for name, polarity in (("worst_positive", 1), ("worst_negative", -1)):
        bits = patterns.worst_case(taps, design.CIC_ORDER, design.CIC_RATIO, 2 ** design.COEFFICIENT_BITS,
                                   reference.newest_bit(reference.first_valid_word(tables) + 8), polarity)
        runs.append(record(name, np.concatenate([bits, np.zeros(reference.CLOCKS_PER_WORD * 4, dtype=int)]), tables))
    runs.append(restarts(tables))

    result = {"mismatches": 0, "unknown_outputs": 0}
    latencies, periods = set(), set()
    for run in runs:
        summary, words = run_bench(executable, folder, run)
        result["mismatches"] += summary["mismatches"]
        result["unknown_outputs"] += summary["unknown_outputs"]
        print(f"{run.name}_mismatches = {summary['mismatches']}")
        latencies.add(summary["first_valid_clock"])
        periods.add(summary["word_period_clocks"])
        if run.name in tones:
            bitstream, decimated = sndr_pair(tones[run.name], words)
            print(f"sndr_bits_{run.name}_db = {bitstream:.2f}")
            print(f"sndr_words_{run.name}_db = {decimated:.2f}")
            result[f"sndr_loss_{run.name}_db"] = bitstream - decimated
    if len(latencies) != 1 or len(periods) != 1:
        raise MeasureError(f"the first word came after {sorted(latencies)} clocks and the words every "
                           f"{sorted(periods)} clocks, where one fixed value of each is needed")
    losses = [value for name, value in result.items() if name.startswith("sndr_loss_")]
    result["sndr_loss_db"] = max(losses, key=abs)
    result["sndr_loss_seed_spread_db"] = abs(result["sndr_loss_peak_seed1_db"] - result["sndr_loss_peak_seed2_db"])
    result["first_valid_clock"] = latencies.pop()
    result["word_period_clocks"] = periods.pop()
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m decimation.bench")
    parser.add_argument("folder", help="work folder for the runs")
    options = parser.parse_args(arguments)
    os.makedirs(options.folder, exist_ok=True)
    try:
        result = figures(os.path.abspath(options.folder))
    except (MeasureError, reference.ReferenceError) as error:
        print(f"decimator bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
