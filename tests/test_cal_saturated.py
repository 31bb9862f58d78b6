import pathlib
import tomllib

import numpy as np
import pytest

from measure import cal
from measure.waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "saturated_code.toml"
PERIOD = 390.625e-9
STEP = PERIOD / 8
DVDD = 1.8


# One read holds OTA1 closed for 8 clocks with the clock running and 4 with it stopped, and its
# feedback falls on its last sample so that each read is a window of its own.
def wave_record(case):
    reads = [(0, case["offset_before_mv"]), (case["held_code"], case["offset_after_mv"]),
             (case["neighbour_code"], case["offset_beside_mv"])]
    segments = [("idle", 0, 0.0, 2, 0)]
    for index, (code, offset_mv) in enumerate(reads):
        segments.append(("read", code, offset_mv, 8, 4))
        if index == 0:
            segments.append(("calibrate", 0, 0.0, case["cal_clocks"], 0))
    samples = {name: [] for name in cal.COLUMNS}
    time, started, done = 0.0, 0.0, 0.0
    for kind, code, offset_mv, running, stopped in segments:
        if kind == "calibrate":
            started = time + STEP
            done = started + running * PERIOD
        for clock in range(running + stopped):
            for step in range(8):
                now = time + step * STEP
                row = dict.fromkeys(cal.COLUMNS, 0.0)
                row["time"] = now
                row["dvdd"] = DVDD
                row["clk"] = DVDD if clock < running and 0 < step <= 4 else 0.0
                last = clock == running + stopped - 1 and step == 7
                row["feedback"] = DVDD if kind == "read" and not last else 0.0
                row["outdiff"] = -offset_mv * 1e-3 if kind == "read" else 0.0
                row["cal_start"] = DVDD if started and now >= started else 0.0
                row["cal_done"] = DVDD if done and now >= done else 0.0
                held = code if kind == "read" else (case["held_code"] if done and now >= done else 0)
                for bit in range(cal.DAC_BITS):
                    row[f"dac_p{bit}"] = DVDD if held > 0 and held >> bit & 1 else 0.0
                    row[f"dac_n{bit}"] = DVDD if held < 0 and -held >> bit & 1 else 0.0
                for name in cal.COLUMNS:
                    samples[name].append(row[name])
            time += PERIOD
    return {name: np.array(values) for name, values in samples.items()}


def test_saturated_code_gives_every_figure_but_the_residual(capsys):
    case = tomllib.loads(CASE.read_text())
    figures = cal.figures(wave_record(case))
    assert figures["cal_code"] == case["held_code"]
    assert figures["offset_after_signed_mv"] == pytest.approx(case["offset_after_mv"])
    assert figures["range_margin_mv"] == pytest.approx(-case["offset_after_mv"])
    assert figures["cal_clocks"] == pytest.approx(case["cal_clocks"], abs=0.25)
    assert "residual_steps" not in figures
    assert "no residual_steps" in capsys.readouterr().err


def test_neighbour_on_the_wrong_side_inside_the_range_fails():
    case = tomllib.loads(CASE.read_text()) | {"held_code": 21, "neighbour_code": 20}
    with pytest.raises(MeasureError):
        cal.figures(wave_record(case))
