import os
import re

import numpy as np

from decimation.design import CIC_ORDER, CIC_RATIO, COEFFICIENT_BITS, ROOT, TARGET

CIC_BITS = 18
DATA_BITS = 21
WORD_BITS = 24
DATA_SHIFT = 2
WORD_SHIFT = COEFFICIENT_BITS - 3
CLOCKS_PER_WORD = CIC_RATIO * 8
# Each half-band's word i takes its input samples up to 2i, and FIR3's up to 2i + 1, which is the
# phase that the RTL's schedule keeps.
HALF_BAND_NEWEST = 0
FIR3_NEWEST = 1
STAGE_NEWEST = (HALF_BAND_NEWEST, HALF_BAND_NEWEST, FIR3_NEWEST)


class ReferenceError(Exception):
    pass


def coefficients(path=TARGET):
    if not os.path.isfile(path):
        raise ReferenceError(f"{path}: no such coefficient file")
    with open(path) as handle:
        text = handle.read()
    tables = {}
    for name, body in re.findall(r"function automatic logic signed \[\d+:0\] (\w+)_tap\(.*?\n(.*?)endfunction", text,
                                 re.DOTALL):
        entries = re.findall(r"7'd(\d+): \w+ = (-?)\d+'sd(\d+);", body)
        if not entries or [int(index) for index, _, _ in entries] != list(range(len(entries))):
            raise ReferenceError(f"{path}: the table {name} is not a run of taps from 0")
        tables[name.upper()] = np.array([int(sign + value) for _, sign, value in entries], dtype=np.int64)
    missing = [name for name in ("HB1", "HB2", "FIR3") if name not in tables]
    if missing:
        raise ReferenceError(f"{path}: no table for {', '.join(missing)}")
    return tables


def half_band_taps(kept):
    # the centre and the odd taps from the centre out
    side = np.zeros(2 * len(kept) - 3, dtype=np.int64)
    side[0::2] = kept[1:]
    return np.concatenate([side[::-1], [kept[0]], side])


def symmetric_taps(kept):
    return np.concatenate([kept[:0:-1], kept])


def full_taps(tables):
    return half_band_taps(tables["HB1"]), half_band_taps(tables["HB2"]), symmetric_taps(tables["FIR3"])


def wrapped(values, bits):
    half = 1 << (bits - 1)
    return ((values + half) & ((1 << bits) - 1)) - half


def bits_to_levels(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.isin(bits, (0, 1)).all():
        raise ReferenceError("the bitstream must be a non-empty sequence of 0 and 1")
    return 2 * bits.astype(np.int64) - 1


# y = (1 - z^-R)^N / (1 - z^-1)^N, integrators at the clock rate and combs after the decimation,
# all wrapping in CIC_BITS
def cic(levels):
    blocks = len(levels) // CIC_RATIO
    integrated = levels[:blocks * CIC_RATIO]
    for _ in range(CIC_ORDER):
        integrated = wrapped(np.cumsum(integrated), CIC_BITS)
    combed = integrated[CIC_RATIO - 1::CIC_RATIO]
    for _ in range(CIC_ORDER):
        combed = wrapped(combed - np.concatenate([[0], combed[:-1]]), CIC_BITS)
    return combed


# y[i] = round(sum_k h[k] x[2i + newest - k] / 2^shift), x before the start being zero
def decimate_by_two(samples, taps, shift, bits, newest):
    padded = np.concatenate([np.zeros(len(taps) - 1, dtype=np.int64), samples])
    outputs = []
    for last in range(newest, len(samples), 2):
        window = padded[last:last + len(taps)][::-1]
        total = int(np.dot(window, taps))
        outputs.append((total + (1 << (shift - 1))) >> shift)
    outputs = np.array(outputs, dtype=np.int64)
    limit = 1 << (bits - 1)
    if np.any(outputs >= limit) or np.any(outputs < -limit):
        raise ReferenceError(f"a stage output leaves {bits} bits")
    return outputs


def words(bits, tables=None):
    tables = tables or coefficients()
    hb1, hb2, fir3 = full_taps(tables)
    data = cic(bits_to_levels(bits)) << DATA_SHIFT
    data = decimate_by_two(data, hb1, COEFFICIENT_BITS, DATA_BITS, HALF_BAND_NEWEST)
    data = decimate_by_two(data, hb2, COEFFICIENT_BITS, DATA_BITS, HALF_BAND_NEWEST)
    return decimate_by_two(data, fir3, WORD_SHIFT, WORD_BITS, FIR3_NEWEST)


# The first word whose every tap reaches back no further than the first bit, stage by stage from
# the CIC's impulse response of N (R - 1) + 1 bits.
def first_valid_word(tables=None):
    tables = tables or coefficients()
    first = -(-(CIC_ORDER * (CIC_RATIO - 1) - (CIC_RATIO - 1)) // CIC_RATIO)
    for taps, newest in zip(full_taps(tables), STAGE_NEWEST):
        first = -(-(first + len(taps) - 1 - newest) // 2)
    return first


# the newest bit that word i takes, 128 i + 79
def newest_bit(word):
    sample = word
    for newest in reversed(STAGE_NEWEST):
        sample = 2 * sample + newest
    return CIC_RATIO * sample + CIC_RATIO - 1


def full_scale():
    return 1 << (WORD_BITS - 3)
