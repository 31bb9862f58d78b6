import pathlib
import subprocess
import tomllib

from sim_output import figure_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "planted_offset.toml"


def test_cal_deck_reads_a_planted_offset():
    case = tomllib.loads(CASE.read_text())
    command = ["signoff", "sim", "signoff/pucdsm.toml", "cal", "--corner", case["corner"], "--samples", "0",
               "--at", f"planted_mv=0,{case['planted_mv']}", "--at", "read_only=1", "-j", "2",
               "--out", "build/tests/planted_offset"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    runs = figure_lines(result.stdout, "cal")
    assert set(runs) == {0.0, case["planted_mv"]}, result.stdout + result.stderr
    read = float(runs[case["planted_mv"]]["offset_before_signed_mv"]) - float(runs[0.0]["offset_before_signed_mv"])
    assert abs(read - case["planted_mv"]) <= case["tolerance_mv"], f"read {read:.4f} mV"


def test_figure_lines_reads_both_points():
    output = ("cal tt planted_mv=0: offset_before_signed_mv=0.1, cal_clocks=20\n"
              "cal tt planted_mv=3 read_only=1: offset_before_signed_mv=3.12\n")
    runs = figure_lines(output, "cal")
    assert runs[3.0]["offset_before_signed_mv"] == "3.12"
    assert runs[0.0]["cal_clocks"] == "20"
    assert set(runs[3.0]) == {"offset_before_signed_mv"}
