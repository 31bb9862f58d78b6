import math
import os
import re
import subprocess
import sys

import numpy as np

from measure import sndr
from measure.blocks import ROOT, require, run_deck
from measure.waves import MeasureError

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 2.56e6
POINTS = 65536
TONE_BIN = 61
SETTLING_CLOCKS = 1024
AMPLITUDES_DBFS = [-60, -40, -20, -10, -6, -4, -3, -2, -1]
# The band mode's loop has a DC gain of only b1 / g, so its distortion shows at the largest
# accepted input and a low tone, which one more point of each mode reads.
LOW_TONE_BIN = 26
LARGEST_INPUT_DBFS = 20 * math.log10(0.85)
# One seed moved the peak by up to 1.2 dB, so each amplitude is the mean of four seeds' powers.
SEEDS = [1, 2, 3, 4]
BAND_LOW_HZ = 117
# Noise near DC is the mean density from the band's low edge to 1 kHz, in the runs at the smallest
# amplitude, where the tone at 2.4 kHz lies outside it.
NEAR_DC_HZ = 1e3
BAND_HZ = 10e3
OVERSAMPLING = 128
OPTIONS = "xtrtol=7"
SOURCES = ["benches/model_bench.sv", "model/pucdsm_model.sv", "rtl/pucdsm_ctrl.sv"]
RUN_MINUTES = 5

# the design's gm t / C of 1000 over the six open-loop clocks of a calibration step
CAL_GAIN_PER_CLOCK = 1000 / 6
# Three sigma of the comparator's offset in its design record, since no bench here draws mismatch.
QUANTIZER_OFFSET = 3 * 2.35e-3
UNIT_COUNTS = {"C_S1": ("caps1", "csp_top csp_bot"), "C_I1": ("caps1", "sump cip"),
               "C_S2": ("caps2", "csp_top csp_bot"), "C_D2": ("caps2", "cdp_top cdp_bot"),
               "C_I2": ("caps2", "sump outp")}
REPLICA = ("benches/noise.sp", "replica 0")
UNIT = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+W=([\d.]+)\s+L=([\d.]+)", re.IGNORECASE)


def loop_hz(lines, pattern, deck):
    for line in lines:
        match = re.search(pattern, line)
        if match:
            return float(match.group(1))
    raise MeasureError(f"{deck} printed no loop crossover")


def capacitor_units(path, nets):
    units, areas = 0, set()
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            match = UNIT.match(line.strip())
            if match and f"{match.group(1)} {match.group(2)}".lower() == nets:
                units += 1
                areas.add(float(match.group(3)) * float(match.group(4)))
    if units == 0 or len(areas) != 1:
        raise MeasureError(f"{path}: no single unit size on {nets}")
    return units, areas.pop()


# The noise deck's replica of Cs1 gives the capacitance per area at the corner, which the unit
# counts and sizes of the integrators then scale. Perimeter capacitance is left out.
def capacitors(replica):
    units, area = capacitor_units(REPLICA[0], REPLICA[1])
    per_area = replica / (units * area)
    counted = {name: capacitor_units(f"circuits/{cell}.spice", nets) for name, (cell, nets) in UNIT_COUNTS.items()}
    return {name: units * area * per_area for name, (units, area) in counted.items()}


# Cg is too small for a count of units, so the extracted caps1 gives its ratio to Ci1 directly.
def band_capacitor(folder, header, netlist, c_i1):
    deck = "benches/capacitors.sp"
    figures, _ = run_deck(deck, os.path.join(folder, "capacitors"), header, netlist, OPTIONS)
    ratio_p, ratio_n = require(figures, deck, ["band_ratio_p", "band_ratio_n"])
    if not (0 < ratio_p < 0.01 and 0 < ratio_n < 0.01):
        raise MeasureError(f"{deck} gave band ratios {ratio_p:g} and {ratio_n:g}, outside 0 to 0.01")
    return (ratio_p + ratio_n) / 2 * c_i1


def dc_terms(folder, header, netlist):
    deck = "benches/ota1_ac.sp"
    figures, lines = run_deck(deck, os.path.join(folder, "ota1_ac"), header, netlist, OPTIONS)
    gain1, gain1_full, offset1, offset1_full = require(
        figures, deck, ["gain_code0_db", "gain_full_db", "op_outdiff_code0_mv", "op_outdiff_codep31_mv"])
    loop1 = loop_hz(lines, r"differential loop,? phase2: unity gain ([-+.\deE]+) MHz", deck) * 1e6
    deck = "benches/ota2_ac.sp"
    figures, lines = run_deck(deck, os.path.join(folder, "ota2_ac"), header, netlist, OPTIONS)
    gain2, offset2 = require(figures, deck, ["gain_code0_db", "op_outdiff_mv"])
    loop2 = loop_hz(lines, r"^l2d: crossover ([-+.\deE]+) Hz", deck)
    dac_step = (offset1_full - offset1) / 31 * 1e-3
    if dac_step <= 0:
        raise MeasureError(f"the DAC step from {offset1:g} mV and {offset1_full:g} mV is not positive")
    # Without mismatch the quantizer has no offset of its own, so the DC terms give it none.
    return {
        "GAIN1_CODE0_DB": gain1, "GAIN1_FULL_DB": gain1_full, "LOOP1_HZ": loop1, "OFFSET1": offset1 * 1e-3,
        "DAC_STEP": dac_step, "GAIN2_DB": gain2, "LOOP2_HZ": loop2, "OFFSET2": offset2 * 1e-3,
        "QUANTIZER_OFFSET": 0.0,
    }


def characterise(folder, header, netlist, temperature):
    parameters = {"TEMPERATURE": temperature, "CAL_GAIN_PER_CLOCK": CAL_GAIN_PER_CLOCK}
    parameters.update(dc_terms(folder, header, netlist))
    parameters["QUANTIZER_OFFSET"] = QUANTIZER_OFFSET

    deck = "benches/noise.sp"
    figures, _ = run_deck(deck, os.path.join(folder, "noise"), header, netlist, OPTIONS)
    ktc_uv, band_uv, folded_uv, bandwidth_mhz = require(
        figures, deck, ["ktc_inband_uv", "ota_inband_uv", "ota_folded_uv", "noise_bandwidth_mhz"])

    deck = "benches/large_signal.sp"
    figures, _ = run_deck(deck, os.path.join(folder, "large_signal"), header, netlist, OPTIONS)
    slew1, slew2, clip1, clip2 = require(
        figures, deck, ["slew1_v_per_us", "slew2_v_per_us", "clip1_v", "clip2_v"])

    # the noise deck prints in-band figures, turned back here into densities
    kelvin = temperature + 273.15
    ktc = (ktc_uv * 1e-6) ** 2 * OVERSAMPLING / 4
    bandwidth = bandwidth_mhz * 1e6
    thermal = (folded_uv * 1e-6) ** 2 * OVERSAMPLING / bandwidth
    flicker = ((band_uv * 1e-6) ** 2 - thermal * (BAND_HZ - BAND_LOW_HZ)) / math.log(BAND_HZ / BAND_LOW_HZ)
    parameters.update({
        "SLEW1": slew1 * 1e6, "CLIP1": clip1, "THERMAL1": thermal, "NOISE_BANDWIDTH1": bandwidth,
        "FLICKER1": max(flicker, 0.0), "SLEW2": slew2 * 1e6, "CLIP2": clip2,
    })
    parameters.update(capacitors(BOLTZMANN * kelvin / ktc))
    parameters["C_G"] = band_capacitor(folder, header, netlist, parameters["C_I1"])
    return parameters, flicker


def compile_model(folder, parameters, noise=True):
    lines = [f"defparam analog.{name} = {value!r};" for name, value in parameters.items()]
    lines.append(f"defparam analog.NOISE = 1'b{int(noise)};")
    with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    build = os.path.join(folder, "model_build")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    try:
        result = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", f"-I{folder}", "--Mdir", build,
                                 "--top-module", "model_bench", "-o", "model_bench", *sources],
                                capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"verilator ran past {RUN_MINUTES} minutes on the model") from None
    if result.returncode != 0:
        raise MeasureError(f"verilator failed on the model: {result.stderr.strip()[-600:]}")
    return os.path.join(build, "model_bench")


def run_model(executable, folder, arguments):
    try:
        result = subprocess.run([executable, *arguments], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model ran past {RUN_MINUTES} minutes") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Verilog $finish" not in output:
        raise MeasureError(f"the model run {' '.join(arguments)} failed: {output.strip()[-300:]}")
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (-?\d+)$", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return figures


def amplitude_name(amplitude):
    return f"minus{-amplitude}" if amplitude < 0 else f"{amplitude}"


def bitstream_path(folder, mode, amplitude, seed):
    return os.path.join(folder, f"bitstream_{mode}_{amplitude_name(round(amplitude, 2))}_seed{seed}.txt")


def near_dc_density(bits):
    points = len(bits)
    window = sndr.hann(points)
    power = np.abs(np.fft.rfft(bits * window)) ** 2 * 2 / (CLOCK_HZ * np.sum(window ** 2))
    frequency = np.arange(len(power)) * CLOCK_HZ / points
    inside = (frequency >= BAND_LOW_HZ) & (frequency <= NEAR_DC_HZ)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few bins near DC for a noise density")
    return float(np.mean(power[inside]))


def seeded_powers(executable, folder, mode, amplitude, tone_bin, keep_density=False):
    runs, densities = [], []
    for seed in SEEDS:
        path = bitstream_path(folder, mode, amplitude, seed)
        arguments = [f"+seed={seed}", f"+amplitude_dbfs={amplitude}", f"+tone_bin={tone_bin}",
                     f"+points={POINTS}", f"+settling={SETTLING_CLOCKS}", f"+bitstream={path}"]
        if mode == "band":
            arguments.append("+band_mode")
        run_model(executable, folder, arguments)
        bits = sndr.read_bitstream(path, POINTS)
        runs.append(sndr.powers(bits, CLOCK_HZ, tone_bin * CLOCK_HZ / POINTS, BAND_HZ))
        if keep_density:
            densities.append(near_dc_density(bits))
    return runs, densities


# Each mode sweeps the same amplitudes and seeds. A bitstream of +-1 stands for the full scale of
# 1 V differential, so the density comes out in volts.
def sweep(executable, folder, mode):
    points, densities = [], []
    for amplitude in AMPLITUDES_DBFS:
        runs, found = seeded_powers(executable, folder, mode, amplitude, TONE_BIN, amplitude == min(AMPLITUDES_DBFS))
        densities += found
        value = sndr.averaged_sndr_db(runs)
        print(f"sndr_{mode}_{amplitude_name(amplitude)}_dbfs_db = {value:.2f}")
        points.append((amplitude, value))
    amplitude, peak = sndr.peak(points)
    runs, _ = seeded_powers(executable, folder, mode, LARGEST_INPUT_DBFS, LOW_TONE_BIN)
    print(f"sndr_{mode}_low_tone_largest_input_db = {sndr.averaged_sndr_db(runs):.2f}")
    return amplitude, peak, math.sqrt(sum(densities) / len(densities))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temperature = float(environment("SIGNOFF_TEMP"))
        parameters, flicker = characterise(folder, header, netlist, temperature)
        for name, value in parameters.items():
            print(f"model_{name.lower()} = {value:.6g}")
        if flicker < 0:
            print(f"model: OTA1's in-band noise is below its white part, flicker taken as zero", file=sys.stderr)
        executable = compile_model(folder, parameters)
        dc_amplitude, dc_peak, dc_density = sweep(executable, folder, "dc")
        band_amplitude, band_peak, band_density = sweep(executable, folder, "band")
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"sndr_seeds = {len(SEEDS)}")
    print(f"sndr_amplitudes = {len(AMPLITUDES_DBFS)}")
    print(f"sndr_points = {POINTS}")
    print(f"peak_amplitude_dc_dbfs = {dc_amplitude}")
    print(f"sndr_peak_dc_db = {dc_peak:.2f}")
    print(f"peak_amplitude_band_dbfs = {band_amplitude}")
    print(f"sndr_peak_band_db = {band_peak:.2f}")
    print(f"noise_near_dc_band_nv = {band_density * 1e9:.1f}")
    print(f"noise_near_dc_dc_nv = {dc_density * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
