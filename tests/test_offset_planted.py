import pathlib
import subprocess
import tomllib

import pytest
from sim_output import figure_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "offset_planted.toml"


def offset_figures(output):
    return {point: {name: float(value) for name, value in figures.items()}
            for point, figures in figure_lines(output, "offset").items()}


def test_offset_deck_reads_a_planted_offset_in_each_sign():
    case = tomllib.loads(CASE.read_text())
    planted = case["planted_mv"]
    command = ["signoff", "sim", "sweeps/mismatch.toml", "offset", "--corner", case["corner"], "--samples", "0",
               "--at", f"planted_mv={-planted},0,{planted}", "-j", "1", "--out", "build/tests/offset_planted"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    runs = offset_figures(result.stdout)
    assert set(runs) == {-planted, 0.0, planted}, result.stdout + result.stderr
    for sign in (1, -1):
        figures = runs[sign * planted]
        read = figures["offset_mv"] - runs[0.0]["offset_mv"]
        assert read == pytest.approx(sign * planted, abs=case["tolerance_mv"])
        cancelling = figures["range_p_mv"] if sign > 0 else figures["range_n_mv"]
        assert cancelling > planted
        assert figures["range_margin_mv"] == pytest.approx(cancelling - abs(figures["offset_mv"]), abs=1e-3)


def test_figure_lines_reads_every_point():
    output = ("offset tt planted_mv=-6.0: offset_mv=-5.9983, range_p_mv=10.634\n"
              "offset tt planted_mv=6.0: offset_mv=5.9983, range_margin_mv=4.6365\n")
    runs = offset_figures(output)
    assert runs[-6.0]["offset_mv"] == pytest.approx(-5.9983)
    assert runs[6.0]["range_margin_mv"] == pytest.approx(4.6365)
