import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import model, sndr  # noqa: E402
from measure.waves import first_rise, read_waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SIZE = (5.0, 3.2)
DPI = 110
POINT = re.compile(r"^sndr_(dc|band)_minus(\d+)_dbfs_db = (\S+)$", re.MULTILINE)
PEAK = re.compile(r"^peak_amplitude_dc_dbfs = (\S+)$", re.MULTILINE)


def command_log(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner, "command.log")
    with open(path) as handle:
        return handle.read()


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=DPI)
    plt.close(figure)


def sndr_against_amplitude(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2", "C3"]):
        found = POINT.findall(command_log(run, "model", corner))
        for mode, style in (("band", "-"), ("dc", "--")):
            points = sorted((-float(amplitude), float(value)) for name, amplitude, value in found if name == mode)
            if not points:
                raise SystemExit(f"the model run at {corner} printed no SNDR points in the {mode} mode")
            axes.plot(*zip(*points), marker="o", markersize=3, linestyle=style, color=colour,
                      label=f"{corner}, {mode} mode")
    axes.axhline(78, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, folder, "sndr_amplitude.png")


# Both modes at the DC mode's peak amplitude, so that the zeros' positions show side by side.
def spectrum_at_peak(run, folder, corner):
    peak = PEAK.search(command_log(run, "model", corner))
    if not peak:
        raise SystemExit(f"the model run at {corner} printed no peak amplitude")
    amplitude = int(float(peak.group(1)))
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, width in (("dc", 0.4), ("band", 0.4)):
        path = model.bitstream_path(os.path.join(run, "spec", "model", corner), mode, amplitude, model.SEEDS[0])
        bits = sndr.read_bitstream(path, model.POINTS)
        window = np.hanning(len(bits) + 1)[:-1]
        power = np.abs(np.fft.rfft(bits * window)) ** 2
        power /= power.max()
        frequency = np.arange(len(power)) * model.CLOCK_HZ / len(bits)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=width, label=f"{mode} mode")
    axes.axvline(model.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(model.CLOCK_HZ / model.POINTS, model.CLOCK_HZ / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB below the tone)")
    axes.set_title(f"model at {corner}, {amplitude} dBFS, seed {model.SEEDS[0]}, 2^16 points, Hann", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, folder, "spectrum_peak.png")


def calibration_trajectory(run, folder, case):
    path = os.path.join(run, "spec", "cal", case, "cal_waves.txt")
    columns = read_waves(path, ["time", "outdiff", "cal_start", "cal_done", "dvdd"])
    threshold = float(np.median(columns["dvdd"])) / 2
    code = np.zeros_like(columns["time"])
    for bit in range(5):
        code += (columns[f"dac_p{bit}"] > threshold) * 2 ** bit
        code -= (columns[f"dac_n{bit}"] > threshold) * 2 ** bit
    start = first_rise(columns, "cal_start", threshold)
    done = first_rise(columns, "cal_done", threshold, after=start)
    inside = (columns["time"] > start - 2e-6) & (columns["time"] < done + 4e-6)
    time = (columns["time"][inside] - start) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(time, columns["outdiff"][inside], linewidth=0.6)
    upper.set_ylabel("OTA1 outp - outn (V)")
    upper.grid(True, linewidth=0.3)
    lower.step(time, code[inside], where="post", linewidth=0.8)
    lower.set_ylabel("DAC code")
    lower.set_xlabel("time from cal_start (us)")
    lower.grid(True, linewidth=0.3)
    upper.set_title(f"cal deck, run {case}, every leaf extracted", fontsize=9)
    save(figure, folder, "calibration.png")


def loop_gain(run, folder):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for corner in CORNERS:
        path = os.path.join(run, "spec", "ota1_ac", corner, "ota1_loop_phase2.txt")
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] < 3:
            raise SystemExit(f"{path}: no frequency, gain and phase columns")
        upper.semilogx(data[:, 0], data[:, 1], linewidth=0.8, label=corner)
        lower.semilogx(data[:, 0], data[:, 2], linewidth=0.8, label=corner)
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.grid(True, linewidth=0.3)
    lower.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    upper.set_title("OTA1 differential loop in phase 2, extracted", fontsize=9)
    save(figure, folder, "ota1_loop_gain.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the folder of a signoff run of signoff/pucdsm.toml")
    parser.add_argument("folder", help="where the plots go")
    parser.add_argument("--spectrum-corner", default="ss_hot")
    parser.add_argument("--calibration", default="tt_planted_mv_6")
    parser.add_argument("--calibration-run", help="the folder of a signoff run of signoff/calibration.toml (default: run)")
    arguments = parser.parse_args()
    if not glob.glob(os.path.join(arguments.run, "spec", "model", "*")):
        raise SystemExit(f"{arguments.run} holds no model runs")
    os.makedirs(arguments.folder, exist_ok=True)
    sndr_against_amplitude(arguments.run, arguments.folder)
    spectrum_at_peak(arguments.run, arguments.folder, arguments.spectrum_corner)
    calibration_trajectory(arguments.calibration_run or arguments.run, arguments.folder, arguments.calibration)
    loop_gain(arguments.run, arguments.folder)


if __name__ == "__main__":
    main()
