import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "planted_offset.toml"


def figure_lines(output):
    runs = {}
    for line in output.splitlines():
        found = re.match(r"cal \S+ .*planted_mv=([-0-9.e+]+)[^:]*: (.*)$", line)
        if found:
            figures = dict(item.split("=", 1) for item in found.group(2).split(", "))
            runs[float(found.group(1))] = figures
    return runs


def test_cal_deck_reads_a_planted_offset():
    case = tomllib.loads(CASE.read_text())
    command = ["signoff", "sim", "signoff/pucdsm.toml", "cal", "--corner", case["corner"], "--samples", "0",
               "--at", f"planted_mv=0,{case['planted_mv']}", "--at", "read_only=1", "-j", "2",
               "--out", "build/tests/planted_offset"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    runs = figure_lines(result.stdout)
    assert set(runs) == {0.0, case["planted_mv"]}, result.stdout + result.stderr
    read = float(runs[case["planted_mv"]]["offset_before_signed_mv"]) - float(runs[0.0]["offset_before_signed_mv"])
    assert abs(read - case["planted_mv"]) <= case["tolerance_mv"], f"read {read:.4f} mV"


def test_figure_lines_reads_both_points():
    output = ("cal tt planted_mv=0: offset_before_signed_mv=0.1, cal_clocks=20\n"
              "cal tt planted_mv=3 read_only=1: offset_before_signed_mv=3.12\n")
    runs = figure_lines(output)
    assert runs[3.0]["offset_before_signed_mv"] == "3.12"
    assert runs[0.0]["cal_clocks"] == "20"
    assert set(runs[3.0]) == {"offset_before_signed_mv"}
