import argparse
import math
import os
import re
import sys

import numpy as np

from measure.waves import MeasureError

CLOCK_HZ = 2.56e6
BAND_HZ = 10e3
POINTS = 2 ** 16
MINIMUM_POINTS = 2 ** 12
# tone bin and one neighbour each side
SIGNAL_NEIGHBOURS = 1
# bins 0 and 1, the DC lobe
DC_BINS = 2
# bin at band_hz is in the band
EDGE_BIN_IN_BAND = True
# Accept a tone at most a hundred-thousandth of a bin off, which leaks about 114 dB below the tone into the band.
TONE_TOLERANCE_BINS = 1e-5
NOT_A_BIT = re.compile(rb"[^01\s]")


def read_bitstream(path, needed=MINIMUM_POINTS):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such bitstream file")
    with open(path, "rb") as handle:
        text = handle.read()
    wrong = NOT_A_BIT.search(text)
    if wrong:
        line = text.count(b"\n", 0, wrong.start()) + 1
        raise MeasureError(f"{path}:{line}: {wrong.group().decode('latin-1')!r} is not a bit")
    digits = np.frombuffer(re.sub(rb"\s", b"", text), dtype=np.uint8)
    if len(digits) == 0:
        raise MeasureError(f"{path}: the bitstream file holds no bits")
    if len(digits) < needed:
        raise MeasureError(f"{path}: {len(digits)} bits where {needed} are needed")
    return 2.0 * (digits - ord("0")) - 1.0


# Use the Hann window, because its sidelobes fall 18 dB an octave and outrun the 12 dB an octave rise of
# second-order shaped noise, so the noise above the band leaks nothing measurable into it.
def hann(points):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def powers(samples, clock_hz, tone_hz, band_hz=BAND_HZ):
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < MINIMUM_POINTS or points & (points - 1):
        raise MeasureError(f"{points} samples where a power of two of at least {MINIMUM_POINTS} is needed")
    resolution = clock_hz / points
    position = tone_hz / resolution
    tone = round(position)
    # tone on a bin
    if abs(position - tone) > TONE_TOLERANCE_BINS:
        raise MeasureError(f"the tone at {tone_hz} Hz is not on a bin of {points} points at {clock_hz:g} Hz, "
                           f"whose bins are {resolution:g} Hz apart")
    # floor, guarded against float error
    edge = math.floor(band_hz / resolution + 1e-6)
    last = edge if EDGE_BIN_IN_BAND else edge - 1
    # whole lobe in the band
    if tone - SIGNAL_NEIGHBOURS < DC_BINS or tone + SIGNAL_NEIGHBOURS > last:
        raise MeasureError(f"the tone at {tone_hz} Hz and its neighbour bins do not fit in the band "
                           f"from {DC_BINS * resolution:g} Hz to {last * resolution:g} Hz")
    power = np.abs(np.fft.rfft(samples * hann(points))) ** 2
    # signal bins
    signal = power[tone - SIGNAL_NEIGHBOURS:tone + SIGNAL_NEIGHBOURS + 1].sum()
    # noise and distortion, harmonics included
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:last + 1] = True
    in_band[tone - SIGNAL_NEIGHBOURS:tone + SIGNAL_NEIGHBOURS + 1] = False
    noise = power[in_band].sum()
    if signal <= 0 or noise <= 0:
        raise MeasureError("the band holds no tone or no noise, so the SNDR has no value")
    return float(signal), float(noise)


def sndr_db(samples, clock_hz, tone_hz, band_hz=BAND_HZ):
    return averaged_sndr_db([powers(samples, clock_hz, tone_hz, band_hz)])


# Runs of one amplitude with different noise seeds are joined by their mean signal and noise powers.
def averaged_sndr_db(runs):
    if not runs:
        raise MeasureError("no runs to average the SNDR over")
    signal = sum(run[0] for run in runs) / len(runs)
    noise = sum(run[1] for run in runs) / len(runs)
    if not (math.isfinite(signal) and math.isfinite(noise)) or signal <= 0 or noise <= 0:
        raise MeasureError(f"the mean signal {signal:g} and noise {noise:g} give no SNDR")
    return float(10 * np.log10(signal / noise))


def peak(points):
    if not points:
        raise MeasureError("no points to find the peak SNDR in")
    for amplitude, sndr in points:
        if not (math.isfinite(amplitude) and math.isfinite(sndr)):
            raise MeasureError(f"the point ({amplitude}, {sndr}) is not finite")
    return max(points, key=lambda point: point[1])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sndr")
    parser.add_argument("bitstream", help="file of 0 and 1 characters, whitespace ignored")
    parser.add_argument("--tone-hz", type=float, required=True, help="input tone, on a bin of the FFT")
    parser.add_argument("--clock-hz", type=float, default=CLOCK_HZ)
    parser.add_argument("--band-hz", type=float, default=BAND_HZ)
    parser.add_argument("--points", type=int, default=POINTS, help="bits taken from the end of the file")
    options = parser.parse_args(arguments)
    try:
        bits = read_bitstream(options.bitstream, options.points)
        value = sndr_db(bits[len(bits) - options.points:], options.clock_hz, options.tone_hz, options.band_hz)
    except MeasureError as error:
        print(f"sndr measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
