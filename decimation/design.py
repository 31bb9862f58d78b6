import argparse
import os
import sys

import numpy as np

CLOCK_HZ = 2.56e6
CIC_ORDER = 4
CIC_RATIO = 16
PASSBAND_HZ = 9e3
STOPBAND_HZ = 11e3
HALF_BAND_FLAT_HZ = 11e3
HB1_TAPS = 11
HB2_TAPS = 23
FIR3_TAPS = 115
COEFFICIENT_BITS = 20
RIPPLE_LIMIT_DB = 0.05
REJECTION_LIMIT_DB = 90
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = os.path.join(ROOT, "rtl", "pucdsm_decimator_coefficients.svh")


def cic_response(frequency):
    angle = np.pi * np.asarray(frequency, dtype=float) / CLOCK_HZ
    small = np.abs(np.sin(angle)) < 1e-12
    ratio = np.sin(CIC_RATIO * angle) / (CIC_RATIO * np.where(small, 1.0, np.sin(angle)))
    return np.abs(np.where(small, 1.0, ratio)) ** CIC_ORDER


def fir_response(taps, frequency, rate):
    offsets = np.arange(len(taps)) - (len(taps) - 1) / 2
    return np.abs(np.exp(-2j * np.pi * np.outer(frequency, offsets) / rate) @ taps)


# A half-band is 0.5 plus odd cosine terms, so flattening its passband also sets its stopband,
# which mirrors the passband about a quarter of the rate. The weights are raised where the error
# is largest, which takes the least-squares fit towards equiripple.
def half_band(taps, rate, flat_hz, points=2000, rounds=30):
    terms = (taps + 1) // 4
    grid = np.linspace(0, flat_hz, points)
    basis = np.cos(2 * np.pi * np.outer(grid, 2 * np.arange(1, terms + 1) - 1) / rate)
    weight = np.ones(points)
    for _ in range(rounds):
        amplitudes = np.linalg.lstsq(basis * weight[:, None], 0.5 * weight, rcond=None)[0]
        error = np.abs(basis @ amplitudes - 0.5)
        weight *= 1 + error / error.max()
    centre = 2 * terms - 1
    result = np.zeros(2 * centre + 1)
    result[centre] = 0.5
    for term, amplitude in enumerate(amplitudes, start=1):
        result[centre + 2 * term - 1] = result[centre - 2 * term + 1] = amplitude / 2
    return result


# The passband target is the inverse of the stages before, so FIR3 corrects their droop. The
# passband weight is scaled to the ripple limit and the stopband's to the rejection, so that one
# weighted error stands for both.
def droop_corrected(taps, rate, before, points=3000, rounds=40):
    half = (taps - 1) // 2
    passband = np.linspace(0, PASSBAND_HZ, points)
    stopband = np.linspace(STOPBAND_HZ, rate / 2, points)
    pass_basis = np.cos(2 * np.pi * np.outer(passband, np.arange(half + 1)) / rate)
    stop_basis = np.cos(2 * np.pi * np.outer(stopband, np.arange(half + 1)) / rate)
    target = 1 / before(passband)
    pass_weight = np.full(points, 1 / (RIPPLE_LIMIT_DB / 8.686 / 2))
    stop_weight = np.full(points, 10 ** (96 / 20))
    for _ in range(rounds):
        system = np.vstack([pass_basis * pass_weight[:, None], stop_basis * stop_weight[:, None]])
        wanted = np.concatenate([target * pass_weight, np.zeros(points)])
        amplitudes = np.linalg.lstsq(system, wanted, rcond=None)[0]
        pass_error = np.abs(pass_basis @ amplitudes - target) * pass_weight
        stop_error = np.abs(stop_basis @ amplitudes) * stop_weight
        largest = max(pass_error.max(), stop_error.max())
        pass_weight *= 1 + pass_error / largest
        stop_weight *= 1 + stop_error / largest
    return np.concatenate([amplitudes[:0:-1] / 2, [amplitudes[0]], amplitudes[1:] / 2])


def quantised(taps):
    return np.round(np.asarray(taps) * 2 ** COEFFICIENT_BITS).astype(np.int64)


def design():
    hb1 = quantised(half_band(HB1_TAPS, CLOCK_HZ / CIC_RATIO, HALF_BAND_FLAT_HZ))
    hb2 = quantised(half_band(HB2_TAPS, CLOCK_HZ / CIC_RATIO / 2, HALF_BAND_FLAT_HZ))

    fir3 = quantised(droop_corrected(FIR3_TAPS, CLOCK_HZ / CIC_RATIO / 4,
                                     lambda frequency: front_response(hb1, hb2, frequency)))
    return hb1, hb2, fir3


# the CIC and both half-bands, whose droop FIR3 corrects
def front_response(hb1, hb2, frequency):
    scale = 2.0 ** COEFFICIENT_BITS
    return (cic_response(frequency) * fir_response(hb1 / scale, frequency, CLOCK_HZ / CIC_RATIO)
            * fir_response(hb2 / scale, frequency, CLOCK_HZ / CIC_RATIO / 2))


def chain_response(hb1, hb2, fir3, frequency):
    scale = 2.0 ** COEFFICIENT_BITS
    return front_response(hb1, hb2, frequency) * fir_response(fir3 / scale, frequency, CLOCK_HZ / CIC_RATIO / 4)


# Inputs within the stopband edge of the clock frequency alias to DC in the modulator's own
# sampling, so the grid ends there.
def figures(hb1, hb2, fir3):
    passband = np.linspace(0, PASSBAND_HZ, 4000)
    stopband = np.concatenate([np.linspace(STOPBAND_HZ, 400e3, 200000),
                               np.linspace(400e3, CLOCK_HZ - STOPBAND_HZ, 100000)])
    passing = chain_response(hb1, hb2, fir3, passband)
    rejected = chain_response(hb1, hb2, fir3, stopband)
    return {
        "ripple_db": 20 * np.log10(passing.max() / passing.min()),
        "rejection_db": -20 * np.log10(rejected.max() / passing.mean()),
        "worst_rejection_hz": float(stopband[np.argmax(rejected)]),
        "dc_gain": float(passing[0]),
    }


def svh_text(hb1, hb2, fir3):
    # Each table is a function of the tap's index, since Icarus and Yosys read no array parameter.
    # The half-bands keep their centre and their odd taps from the centre out, FIR3 its centre half.
    kept = [("hb1", np.concatenate([[hb1[len(hb1) // 2]], hb1[len(hb1) // 2 + 1::2]])),
            ("hb2", np.concatenate([[hb2[len(hb2) // 2]], hb2[len(hb2) // 2 + 1::2]])),
            ("fir3", fir3[len(fir3) // 2:])]
    width = COEFFICIENT_BITS + 1
    lines = ["// generated by python3 -m decimation.design --write; edit the design, not this file"]
    for name, taps in kept:
        lines.append(f"localparam int {name.upper()}_COUNT = {len(taps)};")
        lines.append("")
        lines.append(f"function automatic logic signed [{width - 1}:0] {name}_tap(input logic [6:0] index);")
        lines.append("    case (index)")
        for index, value in enumerate(taps):
            sign = "-" if value < 0 else ""
            lines.append(f"        7'd{index}: {name}_tap = {sign}{width}'sd{abs(int(value))};")
        lines.append(f"        default: {name}_tap = {width}'sd0;")
        lines.append("    endcase")
        lines.append("endfunction")
        lines.append("")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m decimation.design",
                                     description="the whole filter's response from the committed coefficients")
    parser.add_argument("--write", action="store_true",
                        help=f"design the coefficients again and write {os.path.relpath(TARGET, ROOT)}")
    options = parser.parse_args(arguments)
    if options.write:
        hb1, hb2, fir3 = design()
        with open(TARGET, "w") as handle:
            handle.write(svh_text(hb1, hb2, fir3))
    from decimation import reference
    try:
        taps = reference.full_taps(reference.coefficients())
    except reference.ReferenceError as error:
        print(f"decimator design: {error}", file=sys.stderr)
        return 1
    for name, value in figures(*taps).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
