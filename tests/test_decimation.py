import numpy as np
import pytest

from decimation import design, reference
from decimation import patterns
from decimation.patterns import modulator

WORD_RATE = design.CLOCK_HZ / reference.CLOCKS_PER_WORD


@pytest.fixture(scope="module")
def tables():
    return reference.coefficients()


def settled(bits, tables):
    return reference.words(bits, tables)[reference.first_valid_word(tables):]


def test_full_scale_ones_and_zeros(tables):
    clocks = reference.CLOCKS_PER_WORD * 100
    ones = settled(np.ones(clocks, dtype=int), tables)
    zeros = settled(np.zeros(clocks, dtype=int), tables)
    gain = design.figures(*reference.full_taps(tables))["dc_gain"]
    assert np.all(ones == ones[0]) and np.all(zeros == zeros[0])
    assert ones[0] == pytest.approx(gain * reference.full_scale(), abs=8)
    assert zeros[0] == pytest.approx(-gain * reference.full_scale(), abs=8)


def test_known_tone(tables):
    points = 1024
    clocks = reference.CLOCKS_PER_WORD * (points + reference.first_valid_word(tables))
    tone_hz = 37 * WORD_RATE / points
    time = np.arange(clocks) / design.CLOCK_HZ
    bits = modulator(0.5 * np.sin(2 * np.pi * tone_hz * time))
    samples = settled(bits, tables)[-points:] / reference.full_scale()
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
    expected = 0.5 * design.chain_response(*reference.full_taps(tables), [tone_hz])[0]
    assert np.argmax(spectrum) == 37
    assert 20 * np.log10(spectrum[37] / expected) == pytest.approx(0.0, abs=0.01)


def test_step_settles_after_the_group_delay(tables):
    clocks = reference.CLOCKS_PER_WORD * 160
    change = reference.CLOCKS_PER_WORD * 80
    bits = modulator(np.where(np.arange(clocks) < change, -0.5, 0.5))
    samples = reference.words(bits, tables) / reference.full_scale()
    # the delay puts the step's middle 4110 clocks after the bit where it changes
    middle = (change + 4110 - reference.newest_bit(0)) / reference.CLOCKS_PER_WORD
    crossing = np.nonzero(np.diff(np.sign(samples[70:])))[0][0] + 70
    assert abs(crossing - middle) <= 1
    assert samples[-1] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("levels", [(0.3, -0.7), (-0.7, 0.3)])
def test_unequal_pair_in_either_order(tables, levels):
    clocks = reference.CLOCKS_PER_WORD * 160
    change = reference.CLOCKS_PER_WORD * 80
    bits = modulator(np.where(np.arange(clocks) < change, levels[0], levels[1]))
    samples = reference.words(bits, tables) / reference.full_scale()
    assert samples[75] == pytest.approx(levels[0], abs=3e-3)
    assert samples[-1] == pytest.approx(levels[1], abs=3e-3)


def test_flushed_words_ignore_what_came_before(tables):
    generator = np.random.default_rng(7)
    after = generator.integers(0, 2, reference.CLOCKS_PER_WORD * 90)
    before = generator.integers(0, 2, reference.CLOCKS_PER_WORD * 30)
    alone = settled(after, tables)
    joined = reference.words(np.concatenate([before, after]), tables)[30 + reference.first_valid_word(tables):]
    assert np.array_equal(alone, joined)


def test_garbled_bitstream_fails(tables):
    with pytest.raises(reference.ReferenceError, match="0 and 1"):
        reference.words(np.array([0, 1, 2, 1]), tables)
    with pytest.raises(reference.ReferenceError, match="0 and 1"):
        reference.words(np.array([], dtype=int), tables)


def test_missing_or_garbled_coefficients_fail(tmp_path):
    with pytest.raises(reference.ReferenceError, match="no such coefficient file"):
        reference.coefficients(tmp_path / "absent.svh")
    garbled = tmp_path / "garbled.svh"
    header = "function automatic logic signed [20:0] {0}_tap(input logic [6:0] index);\n    case (index)\n"
    garbled.write_text(header.format("hb1") + "        7'd0: hb1_tap = 21'sd1;\n    endcase\nendfunction\n")
    with pytest.raises(reference.ReferenceError, match="no table for HB2, FIR3"):
        reference.coefficients(garbled)
    garbled.write_text(header.format("hb1") + "        7'd1: hb1_tap = 21'sd1;\n    endcase\nendfunction\n")
    with pytest.raises(reference.ReferenceError, match="not a run of taps"):
        reference.coefficients(garbled)


def test_design_meets_ripple_and_rejection(tables):
    figures = design.figures(*reference.full_taps(tables))
    assert figures["ripple_db"] <= design.RIPPLE_LIMIT_DB
    assert figures["rejection_db"] >= design.REJECTION_LIMIT_DB


@pytest.mark.parametrize("polarity", [1, -1])
def test_worst_case_bits_stay_inside_the_word(tables, polarity):
    taps = reference.full_taps(tables)
    first = reference.first_valid_word(tables)
    bits = patterns.worst_case(taps, design.CIC_ORDER, design.CIC_RATIO, 2 ** design.COEFFICIENT_BITS,
                               reference.newest_bit(first), polarity)
    peak = reference.words(bits, tables)[first] / reference.full_scale()
    norm = np.abs(patterns.word_response(taps, design.CIC_ORDER, design.CIC_RATIO, 2 ** design.COEFFICIENT_BITS)).sum()
    assert polarity * peak == pytest.approx(norm, rel=1e-5)
    assert 2 < norm < 4


# Each tone lands on about 9 kHz in the words, where only the stages before FIR3 stand against it.
@pytest.mark.parametrize("tone_hz", [31e3, 71e3, 151e3])
def test_tones_that_fold_onto_the_band_are_rejected(tables, tone_hz):
    points = 2048
    first = reference.first_valid_word(tables)
    bits = patterns.tone(reference.CLOCKS_PER_WORD * (points + first), 0.5, tone_hz)
    samples = reference.words(bits, tables)[-points:] / reference.full_scale()
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(samples * window)) * 4 / points
    folded_hz = abs(tone_hz - round(tone_hz / WORD_RATE) * WORD_RATE)
    bin_ = round(folded_hz * points / WORD_RATE)
    alias = spectrum[bin_ - 3:bin_ + 4].max()
    assert 20 * np.log10(alias / 0.5) < -90
