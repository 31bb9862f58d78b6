import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.sndr import averaged_sndr_db, main, peak, powers, read_bitstream, sndr_db
from measure.waves import MeasureError

CLOCK_HZ = 2.56e6
BAND_HZ = 10e3
POINTS = 2 ** 18
BIN_HZ = CLOCK_HZ / POINTS
EDGE_BIN = 1024
TONE_BIN = 268
TONE_HZ = TONE_BIN * BIN_HZ
AMPLITUDE = 0.5
SIGMA = 1e-3
BAND_FRACTION = 2 * BAND_HZ / CLOCK_HZ
# A noise estimate over a thousand bins spreads about 0.2 dB, so allow three spreads.
NOISE_TOLERANCE_DB = 0.6
# A coherent line under the Hann window puts a quarter of its centre bin's power in each neighbour,
# so the band keeps five sixths of a line on its edge bin.
EDGE_LINE_SHARE = 5 / 6
LOOP_POINTS = 2 ** 16
LOOP_TONE_HZ = 67 * CLOCK_HZ / LOOP_POINTS
ROOT = Path(__file__).resolve().parents[1]


def line(bin, amplitude, points=POINTS):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(points) / points)


def white(sigma, seed=1):
    return np.random.default_rng(seed).normal(0.0, sigma, POINTS)


def expected_db(amplitude, noise_power):
    return 10 * np.log10(amplitude ** 2 / 2 / noise_power)


def modulate(amplitude, tone_hz, points):
    inputs = line(tone_hz * points / CLOCK_HZ, amplitude, points)
    bits = np.empty(points)
    first = second = 0.0
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        # Update the second integrator from the first one's value of the clock before, as both integrators delay.
        first, second = first + 0.2 * (value - bit), second + 0.25 * first - 0.1 * bit
        bits[index] = bit
    return bits


def write_bits(path, bits):
    text = "".join("1" if bit > 0 else "0" for bit in bits)
    path.write_text("\n".join(text[start:start + 64] for start in range(0, len(text), 64)) + "\n")
    return path


def test_sine_in_white_noise():
    measured = sndr_db(line(TONE_BIN, AMPLITUDE) + white(SIGMA), CLOCK_HZ, TONE_HZ)
    assert measured == pytest.approx(expected_db(AMPLITUDE, SIGMA ** 2 * BAND_FRACTION), abs=NOISE_TOLERANCE_DB)


def test_seeds_are_joined_by_their_mean_noise_power():
    quiet = powers(line(TONE_BIN, AMPLITUDE) + white(SIGMA, seed=1), CLOCK_HZ, TONE_HZ)
    loud = powers(line(TONE_BIN, AMPLITUDE) + white(3 * SIGMA, seed=2), CLOCK_HZ, TONE_HZ)
    # the mean noise power of sigma and 3 sigma is 5 sigma squared
    expected = expected_db(AMPLITUDE, 5 * SIGMA ** 2 * BAND_FRACTION)
    assert averaged_sndr_db([quiet, loud]) == pytest.approx(expected, abs=NOISE_TOLERANCE_DB)
    assert averaged_sndr_db([loud, quiet]) == pytest.approx(averaged_sndr_db([quiet, loud]))
    assert averaged_sndr_db([quiet]) == pytest.approx(sndr_db(line(TONE_BIN, AMPLITUDE) + white(SIGMA), CLOCK_HZ, TONE_HZ))


@pytest.mark.parametrize("runs", [[], [(1.0, 0.0)], [(1.0, float("nan"))]])
def test_averaging_without_runs_or_noise_fails(runs):
    with pytest.raises(MeasureError):
        averaged_sndr_db(runs)


def test_offset_is_not_counted():
    measured = sndr_db(line(TONE_BIN, AMPLITUDE) + white(SIGMA) + 0.05, CLOCK_HZ, TONE_HZ)
    assert measured == pytest.approx(expected_db(AMPLITUDE, SIGMA ** 2 * BAND_FRACTION), abs=NOISE_TOLERANCE_DB)


def test_line_just_outside_the_band_is_not_counted():
    samples = line(TONE_BIN, AMPLITUDE) + white(SIGMA) + line(EDGE_BIN + 2, AMPLITUDE / 100)
    measured = sndr_db(samples, CLOCK_HZ, TONE_HZ)
    assert measured == pytest.approx(expected_db(AMPLITUDE, SIGMA ** 2 * BAND_FRACTION), abs=NOISE_TOLERANCE_DB)


def test_line_on_the_edge_bin_is_counted():
    spur = AMPLITUDE * 10 ** (-50 / 20)
    samples = line(TONE_BIN, AMPLITUDE) + white(SIGMA) + line(EDGE_BIN, spur)
    noise = EDGE_LINE_SHARE * spur ** 2 / 2 + SIGMA ** 2 * BAND_FRACTION
    assert sndr_db(samples, CLOCK_HZ, TONE_HZ) == pytest.approx(expected_db(AMPLITUDE, noise), abs=0.1)


def test_harmonic_in_the_band_counts_as_distortion():
    harmonic = AMPLITUDE * 10 ** (-60 / 20)
    samples = line(TONE_BIN, AMPLITUDE) + line(3 * TONE_BIN, harmonic)
    assert sndr_db(samples, CLOCK_HZ, TONE_HZ) == pytest.approx(60.0, abs=0.01)


def test_ideal_loop_bitstream(tmp_path, capsys):
    bits = modulate(10 ** (-6 / 20), LOOP_TONE_HZ, LOOP_POINTS)
    # file round trip
    path = write_bits(tmp_path / "bitstream.txt", bits)
    assert np.array_equal(read_bitstream(path), bits)
    measured = sndr_db(bits, CLOCK_HZ, LOOP_TONE_HZ)
    assert 82.0 < measured < 88.0
    assert sndr_db(bits, CLOCK_HZ, LOOP_TONE_HZ, band_hz=2 * BAND_HZ) < measured - 10.0
    # command line
    assert main([str(path), "--tone-hz", str(LOOP_TONE_HZ)]) == 0
    assert capsys.readouterr().out == f"sndr_db = {measured:.2f}\n"


def test_peak_picks_the_highest_sndr_in_any_order():
    sweep = [(-40.0, 45.2), (-20.0, 65.0), (-6.0, 84.1), (-4.0, 85.6), (-2.0, 80.3), (0.0, 51.7)]
    # peak in the middle
    assert peak(sweep) == (-4.0, 85.6)
    assert peak(sweep[::-1]) == (-4.0, 85.6)
    # peak at the last point
    assert peak(sweep[:4]) == (-4.0, 85.6)
    assert peak(sweep[:2:-1]) == (-4.0, 85.6)
    # peak at the first point
    assert peak(sweep[3::-1]) == (-4.0, 85.6)
    assert peak(sweep[3:]) == (-4.0, 85.6)


@pytest.mark.parametrize("points", [[], [(-6.0, 84.1), (-4.0, float("nan"))], [(float("inf"), 70.0)]])
def test_peak_rejects_empty_or_non_finite(points):
    with pytest.raises(MeasureError):
        peak(points)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such bitstream file"):
        read_bitstream(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n \n"])
def test_empty_bitstream_fails(tmp_path, text):
    path = tmp_path / "bitstream.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="holds no bits"):
        read_bitstream(path)


def test_short_bitstream_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("01" * 100)
    with pytest.raises(MeasureError, match="200 bits where 4096 are needed"):
        read_bitstream(path)


@pytest.mark.parametrize("text, wrong", [("0110\n0120\n", "'2'"), ("0110\n01x0\n", "'x'")])
def test_garbled_bitstream_fails(tmp_path, text, wrong):
    path = tmp_path / "bitstream.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=f":2: {wrong} is not a bit"):
        read_bitstream(path)


def test_tone_off_a_bin_fails():
    with pytest.raises(MeasureError, match="not on a bin"):
        sndr_db(line(TONE_BIN, AMPLITUDE), CLOCK_HZ, TONE_HZ + BIN_HZ / 3)


@pytest.mark.parametrize("bin", [1, EDGE_BIN, 1100])
def test_tone_outside_the_band_fails(bin):
    with pytest.raises(MeasureError, match="do not fit in the band"):
        sndr_db(line(bin, AMPLITUDE), CLOCK_HZ, bin * BIN_HZ)


@pytest.mark.parametrize("points", [5000, 2 ** 11])
def test_length_must_be_a_large_power_of_two(points):
    with pytest.raises(MeasureError, match="power of two"):
        sndr_db(line(3, AMPLITUDE, points), CLOCK_HZ, 3 * CLOCK_HZ / points, band_hz=CLOCK_HZ / 4)


def test_command_line_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("01" * 40000 + "2\n")
    run = subprocess.run([sys.executable, "-m", "measure.sndr", str(path), "--tone-hz", str(LOOP_TONE_HZ)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "sndr_db" not in run.stdout
    assert "is not a bit" in run.stderr
