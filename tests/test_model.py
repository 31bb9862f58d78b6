import numpy as np
import pytest

from measure import blocks, model, sndr
from measure.waves import MeasureError


def test_capacitor_ratios_follow_the_unit_counts():
    capacitors = model.capacitors(1.5e-12)
    assert capacitors["C_S1"] / capacitors["C_I1"] == pytest.approx(0.2)
    assert capacitors["C_S2"] / capacitors["C_I2"] == pytest.approx(0.25)
    assert capacitors["C_D2"] / capacitors["C_I2"] == pytest.approx(0.1)
    assert capacitors["C_S1"] == pytest.approx(1.5e-12)


def test_capacitors_scale_with_the_replica():
    assert model.capacitors(3e-12)["C_I1"] == pytest.approx(2 * model.capacitors(1.5e-12)["C_I1"])


def test_loop_crossover_is_read_in_its_unit():
    lines = ["common-mode loop phase2: unity gain 3.7 MHz margin 92 deg",
             "differential loop phase2: unity gain 29.5 MHz margin 80 deg gain at 1 kHz 68 dB",
             "differential loop phase1: unity gain 43.2 MHz margin 63 deg"]
    pattern = r"differential loop,? phase2: unity gain ([-+.\deE]+) MHz"
    assert model.loop_hz(lines, pattern, "deck") == pytest.approx(29.5)
    with pytest.raises(MeasureError):
        model.loop_hz(lines[:1], pattern, "deck")


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        blocks.require({"gain_code0_db": 70.0}, "deck", ["gain_code0_db", "gain_full_db"])
    assert blocks.require({"a": 1.0, "b": 2.0}, "deck", ["b", "a"]) == [2.0, 1.0]


def test_run_header_stops_at_the_cells(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* title\n.temp 27\n.param vdd=1.8\n.include cells.spice\nVavdd avdd 0 1.8\n")
    assert blocks.header_of_run(run) == [".temp 27", ".param vdd=1.8"]
    run.write_text("* title\n.temp 27\n")
    with pytest.raises(MeasureError):
        blocks.header_of_run(run)


def test_failed_deck_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n")
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        blocks.run_deck(str(deck), str(tmp_path / "run"), str(header), str(netlist))


# 23 bins near DC scatter by about a fifth, so the mean of eight seeds is compared.
def test_noise_density_near_dc_of_white_bits():
    densities = [model.near_dc_density(np.random.default_rng(seed).choice([-1.0, 1.0], size=2 ** 16))
                 for seed in range(8)]
    assert np.mean(densities) == pytest.approx(2 / model.CLOCK_HZ, rel=0.25)


def test_noise_density_needs_bins_near_dc():
    with pytest.raises(MeasureError, match="too few bins"):
        model.near_dc_density(np.ones(2 ** 8))


# A tone off its bin leaks through the Hann window into the bins two away, which sndr.py counts as
# noise. Without noise those bins hold only shaped quantisation noise, far below the tone.
def test_model_bench_tone_is_coherent(tmp_path):
    executable = model.compile_model(str(tmp_path), {}, noise=False)
    path = str(tmp_path / "bitstream.txt")
    model.run_model(executable, str(tmp_path), ["+override_code=0", "+amplitude_dbfs=-3",
                                                f"+tone_bin={model.TONE_BIN}", f"+points={model.POINTS}",
                                                f"+settling={model.SETTLING_CLOCKS}", f"+bitstream={path}"])
    bits = sndr.read_bitstream(path, model.POINTS)
    power = np.abs(np.fft.rfft(bits * sndr.hann(len(bits)))) ** 2
    tone = power[model.TONE_BIN]
    neighbours = power[[model.TONE_BIN - 2, model.TONE_BIN + 2]]
    assert 10 * np.log10(tone / neighbours.max()) > 110
