import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from decimation import bench, design, reference  # noqa: E402
from measure import sndr  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=DPI)
    plt.close(figure)


def frequency_response(folder):
    taps = reference.full_taps(reference.coefficients())
    frequency = np.linspace(1, 200e3, 40000)
    gain = 20 * np.log10(np.maximum(design.chain_response(*taps, frequency), 1e-12))
    figure, (whole, band) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3))
    whole.plot(frequency / 1e3, gain, linewidth=0.6)
    whole.axhline(-design.REJECTION_LIMIT_DB, color="C3", linestyle="--", linewidth=0.8)
    whole.axvline(design.STOPBAND_HZ / 1e3, color="grey", linestyle=":", linewidth=0.8)
    whole.set_ylim(-160, 5)
    whole.set_xlabel("input frequency (kHz)")
    whole.set_ylabel("gain (dB)")
    inside = frequency <= 10e3
    band.plot(frequency[inside] / 1e3, gain[inside], linewidth=0.8)
    band.axvline(design.PASSBAND_HZ / 1e3, color="grey", linestyle=":", linewidth=0.8)
    band.set_ylim(-0.05, 0.05)
    band.set_xlabel("input frequency (kHz)")
    band.set_ylabel("gain (dB)")
    save(figure, folder, "decimator_response.png")


def decimated_spectrum(run, folder):
    words = np.loadtxt(os.path.join(run, "peak_seed1_words.txt"), dtype=np.int64)
    points = bench.RECORD_BITS // reference.CLOCKS_PER_WORD
    samples = words[-points:] / reference.full_scale()
    window = sndr.hann(points)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    # a full-scale sine reads 0 dBFS
    power /= (np.sum(window) / 2) ** 2
    frequency = np.arange(len(power)) * bench.WORD_RATE_HZ / points
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e3, 10 * np.log10(np.maximum(power, 1e-20)), linewidth=0.5)
    axes.axvline(design.PASSBAND_HZ / 1e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-180, 5)
    save(figure, folder, "decimator_spectrum.png")


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/decimator_plots.py")
    parser.add_argument("run", help="folder of a decimator bench run")
    parser.add_argument("folder", help="folder for the plots")
    options = parser.parse_args()
    frequency_response(options.folder)
    decimated_spectrum(options.run, options.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
