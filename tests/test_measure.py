import numpy as np
import pytest

from measure import cal, conversion, mod
from measure.waves import MeasureError, read_waves

PERIOD = 390.625e-9
STEP = PERIOD / 80
SUPPLY = 1.8


def write_waves(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def clock(time):
    return np.where(np.round(time / STEP).astype(int) % 80 < 40, SUPPLY, 0.0)


def level(time, start_clock, end_clock=np.inf):
    return np.where((time >= start_clock * PERIOD) & (time < end_clock * PERIOD), SUPPLY, 0.0)


def code_bits(time, start_clock, code, end_clock=np.inf):
    bits = {}
    for bit in range(5):
        positive = code > 0 and (code >> bit) & 1
        negative = code < 0 and (-code >> bit) & 1
        bits[f"dac_p{bit}"] = level(time, start_clock, end_clock) if positive else np.zeros_like(time)
        bits[f"dac_n{bit}"] = level(time, start_clock, end_clock) if negative else np.zeros_like(time)
    return bits


def cal_columns(offset_before, offset_after, code, planted=0.0, ramps=False, lag=2e-6, gain=2000.0,
                neighbour=None, offset_beside=None):
    if neighbour is None:
        neighbour = code - 1 if offset_after > 0 else code + 1
    if offset_beside is None:
        offset_beside = offset_after + 0.67e-3 * (neighbour - code)
    if ramps:
        ramp_starts, static_starts, cal_start, total = (8, 140), (106, 246, 260), 116, 266
    else:
        ramp_starts, static_starts, cal_start, total = (), (4, 26, 40), 10, 46
    time = np.arange(total * 80) * STEP
    slope = 24e-3 / (32 * PERIOD)
    direction = np.zeros_like(time)
    window = np.zeros_like(time)
    ramp_up = np.zeros_like(time)
    ramp_down = np.zeros_like(time)
    for first in ramp_starts:
        direction -= level(time, first, first + 16) / SUPPLY
        direction += level(time, first + 16, first + 48) / SUPPLY
        direction -= level(time, first + 48, first + 80) / SUPPLY
        direction += level(time, first + 80, first + 96) / SUPPLY
        window += level(time, first + 16, first + 80)
        ramp_up += level(time, first + 16, first + 48) + level(time, first + 80, first + 96)
        ramp_down += level(time, first, first + 16) + level(time, first + 48, first + 80)
    ramp = np.cumsum(direction) * STEP * slope
    # the code is held for eight clocks in the closed loop before the clock stops for the later reads
    first, last, beside = static_starts
    feedback = (level(time, first, first + 4) + level(time, last - 8, last + 4)
                + level(time, beside - 8, beside + 4)) / SUPPLY
    running = 1 - sum(level(time, start + 0.5, start + 4.5) for start in static_starts) / SUPPLY
    offset = np.where(time < (cal_start + 6.1) * PERIOD, offset_before,
                      np.where(time < (beside - 9) * PERIOD, offset_after, offset_beside))
    # The closed loop settles in 0.1 us. Its samples alternate by 20 uV, as trapezoidal steps do,
    # and with the clock running its periods alternate by 30 uV.
    chatter = 20e-6 * (-1.0) ** np.arange(len(time)) + 30e-6 * running * (-1.0) ** np.floor(time / PERIOD)
    outdiff = np.zeros_like(time)
    for index in range(1, len(time)):
        if feedback[index]:
            target, settling = -(planted + offset[index]) + chatter[index], 0.1e-6
        else:
            target, settling = np.clip(-gain * (planted + ramp[index] + offset[index]), -0.8, 0.8), lag
        outdiff[index] = outdiff[index - 1] + (target - outdiff[index - 1]) * min(1.0, STEP / settling)
    columns = {"time": time, "clk": clock(time) * running, "dvdd": np.full_like(time, SUPPLY),
               "outdiff": outdiff, "ramp": ramp, "window": window, "ramp_up": ramp_up / SUPPLY,
               "ramp_down": ramp_down / SUPPLY, "feedback": feedback, "cal_start": level(time, cal_start),
               "cal_done": level(time, cal_start + 6.1), "read_only": np.zeros_like(time)}
    held = code_bits(time, cal_start + 2.1, code, beside - 9)
    loaded = code_bits(time, beside - 9, neighbour)
    columns.update({name: held[name] + loaded[name] for name in held})
    return columns


def read_only_columns(columns, periods):
    kept = columns["time"] < periods * PERIOD
    shortened = {name: values[kept] for name, values in columns.items()}
    shortened["read_only"] = np.full(np.count_nonzero(kept), SUPPLY)
    return shortened


def cal_figures(tmp_path, columns):
    return cal.figures(read_waves(write_waves(tmp_path / "cal_waves.txt", columns), cal.COLUMNS))


def test_cal_reads_static_offsets(tmp_path):
    figures = cal_figures(tmp_path, cal_columns(3.2e-3, -0.15e-3, -5))
    assert figures["offset_before_signed_mv"] == pytest.approx(3.2, abs=0.002)
    assert figures["offset_after_signed_mv"] == pytest.approx(-0.15, abs=0.002)
    assert figures["offset_after_mv"] == pytest.approx(0.15, abs=0.002)
    assert figures["cal_code"] == -5
    assert figures["neighbour_code"] == -4
    assert figures["step_mv"] == pytest.approx(0.67, abs=0.002)
    assert figures["residual_steps"] == pytest.approx(0.15 / 0.67, abs=0.005)
    assert figures["lsb_mv"] == pytest.approx(0.67, abs=0.001)
    assert figures["range_margin_mv"] == pytest.approx(31 * 0.67 - 3.2, abs=0.03)
    assert figures["cal_clocks"] == pytest.approx(6.1, abs=0.02)
    assert figures["clocked_offset_after_signed_mv"] == pytest.approx(-0.15, abs=0.002)
    assert "ramp_offset_before_mv" not in figures


def test_cal_reads_ramps_through_lag_beside_static_reads(tmp_path):
    figures = cal_figures(tmp_path, cal_columns(3.2e-3, -0.15e-3, -5, ramps=True))
    assert figures["ramp_offset_before_signed_mv"] == pytest.approx(3.2, abs=0.02)
    assert figures["ramp_offset_after_signed_mv"] == pytest.approx(-0.15, abs=0.02)
    assert figures["offset_before_signed_mv"] == pytest.approx(3.2, abs=0.002)
    assert figures["offset_after_signed_mv"] == pytest.approx(-0.15, abs=0.002)
    assert figures["cal_clocks"] == pytest.approx(6.1, abs=0.02)


def test_cal_read_only_run_gives_the_offset_before(tmp_path):
    figures = cal_figures(tmp_path, read_only_columns(cal_columns(3.2e-3, -0.15e-3, -5), 9))
    assert set(figures) == {"offset_before_mv", "offset_before_signed_mv"}
    assert figures["offset_before_signed_mv"] == pytest.approx(3.2, abs=0.002)


def test_cal_read_only_run_with_two_reads_fails(tmp_path):
    with pytest.raises(MeasureError, match="2 static offset reads where 1"):
        cal_figures(tmp_path, read_only_columns(cal_columns(3.2e-3, -0.15e-3, -5), 32))


def test_cal_offset_sign_and_planted_source(tmp_path):
    figures = cal_figures(tmp_path, cal_columns(-2.0e-3, 0.3e-3, 7, planted=1.5e-3, ramps=True))
    assert figures["offset_before_signed_mv"] == pytest.approx(-0.5, abs=0.002)
    assert figures["offset_after_signed_mv"] == pytest.approx(1.8, abs=0.002)
    assert figures["ramp_offset_before_signed_mv"] == pytest.approx(-0.5, abs=0.02)
    assert figures["cal_code"] == 7


def test_cal_fails_without_ramp_crossing(tmp_path):
    with pytest.raises(MeasureError, match="never cross"):
        cal_figures(tmp_path, cal_columns(30e-3, 0.0, 3, ramps=True))


def test_cal_fails_when_the_code_moves_after_cal_done(tmp_path):
    columns = cal_columns(3.2e-3, -0.15e-3, 5)
    columns["dac_p1"] = np.where(columns["time"] > 24 * PERIOD, SUPPLY, columns["dac_p1"])
    with pytest.raises(MeasureError, match="code moved"):
        cal_figures(tmp_path, columns)


def test_cal_takes_the_step_from_code_zero_to_its_neighbour(tmp_path):
    figures = cal_figures(tmp_path, cal_columns(0.2e-3, 0.2e-3, 0, neighbour=-1, offset_beside=-0.15e-3))
    assert figures["cal_code"] == 0
    assert figures["step_mv"] == pytest.approx(0.35, abs=0.002)
    assert figures["residual_steps"] == pytest.approx(0.2 / 0.35, abs=0.01)
    assert figures["lsb_mv"] == pytest.approx(0.35, abs=0.002)


def test_cal_fails_on_a_neighbour_away_from_the_residual(tmp_path):
    with pytest.raises(MeasureError, match="not on the residual's side"):
        cal_figures(tmp_path, cal_columns(3.2e-3, -0.15e-3, -5, neighbour=-6, offset_beside=-0.82e-3))


def test_cal_fails_on_a_last_read_that_is_not_a_neighbour(tmp_path):
    with pytest.raises(MeasureError, match="not next to the held code"):
        cal_figures(tmp_path, cal_columns(3.2e-3, -0.15e-3, -5, neighbour=-3, offset_beside=1.19e-3))


def test_cal_fails_on_a_short_static_read(tmp_path):
    columns = cal_columns(3.2e-3, -0.15e-3, 5)
    columns["feedback"] = np.where(np.abs(columns["time"] - 29 * PERIOD) < 1.5 * PERIOD, 0.0, columns["feedback"])
    with pytest.raises(MeasureError, match="holds the clock for less than"):
        cal_figures(tmp_path, columns)


def test_cal_needs_clocked_periods_before_the_last_read(tmp_path):
    columns = cal_columns(3.2e-3, -0.15e-3, 5)
    columns["feedback"] = np.where(np.abs(columns["time"] - 20 * PERIOD) < 3.5 * PERIOD, 0.0, columns["feedback"])
    with pytest.raises(MeasureError, match="2 clocked periods where 4"):
        cal_figures(tmp_path, columns)


def test_cal_fails_on_a_clock_stopped_off_its_grid(tmp_path):
    columns = cal_columns(3.2e-3, -0.15e-3, 5)
    columns["clk"] = np.where((columns["time"] > 26 * PERIOD) & (columns["time"] < 31.2 * PERIOD), 0.0, columns["clk"])
    with pytest.raises(MeasureError, match="not steady"):
        cal_figures(tmp_path, columns)


def mod_columns(ones, kick=0.0, low_node=None, low_value=None, fraction=0.5):
    time = np.arange(160 * 80) * STEP
    release = 12.2
    first_counted = int(np.ceil(release)) + 16
    bits = np.zeros(200)
    chosen = np.linspace(0, 95, ones).round().astype(int) if ones else []
    bits[first_counted + np.array(chosen, dtype=int)] = 1
    bit_now = bits[np.floor((time - 5e-9) / PERIOD).astype(int).clip(0)]
    columns = {"time": time, "clk": clock(time), "avdd": np.full_like(time, SUPPLY),
               "dvdd": np.full_like(time, SUPPLY), "iavdd": np.full_like(time, 300e-6),
               "idvdd": np.full_like(time, 40e-6),
               "bitstream": bit_now * SUPPLY, "cal_start": level(time, 2), "cal_done": level(time, 10.2),
               "int_reset": level(time, 10.2, release), "input_fraction": np.clip(time / 1e-6, 0, 1) * fraction,
               "band": np.zeros_like(time)}
    for name in mod.OUTPUTS:
        columns[name] = np.full_like(time, 0.9)
    if kick:
        phase_two = (time > (first_counted + 40.5) * PERIOD) & (time < (first_counted + 40.5) * PERIOD + 10e-9)
        columns["x1n"] = np.where(phase_two, 0.9 + kick, 0.9)
    if low_node:
        columns[low_node] = np.full_like(time, low_value)
    columns.update(code_bits(time, 5, 3))
    return columns


def test_mod_ones_density_and_current(tmp_path):
    path = write_waves(tmp_path / "mod_waves.txt", mod_columns(72))
    figures = mod.figures(read_waves(path, mod.COLUMNS))
    assert figures["ones_density"] == pytest.approx(0.75)
    assert figures["ones_error"] == pytest.approx(0.0)
    assert figures["iavdd_ua"] == pytest.approx(300.0, rel=1e-6)
    assert figures["idvdd_ua"] == pytest.approx(40.0, rel=1e-6)
    assert figures["cal_clocks"] == pytest.approx(8.2, abs=0.01)
    assert figures["code_moves"] == 0
    assert figures["cal_code"] == 3
    assert figures["band_mode"] == 0


def test_mod_reads_the_band_mode(tmp_path):
    columns = mod_columns(72)
    columns["band"] = level(columns["time"], 3)
    figures = mod.figures(read_waves(write_waves(tmp_path / "mod_waves.txt", columns), mod.COLUMNS))
    assert figures["band_mode"] == 1


def test_mod_fails_on_a_band_change_while_counting(tmp_path):
    columns = mod_columns(72)
    columns["band"] = level(columns["time"], 60)
    with pytest.raises(MeasureError, match="band changes"):
        mod.figures(read_waves(write_waves(tmp_path / "mod_waves.txt", columns), mod.COLUMNS))


def test_mod_ones_error_off_target(tmp_path):
    path = write_waves(tmp_path / "mod_waves.txt", mod_columns(75))
    figures = mod.figures(read_waves(path, mod.COLUMNS))
    assert figures["ones_error"] == pytest.approx(3 / 96)


def test_mod_swing_takes_the_worst_node_in_either_order(tmp_path):
    high = write_waves(tmp_path / "high.txt", mod_columns(72, low_node="x2n", low_value=1.45))
    low = write_waves(tmp_path / "low.txt", mod_columns(72, low_node="x1p", low_value=0.37))
    assert mod.figures(read_waves(high, mod.COLUMNS))["swing_margin_mv"] == pytest.approx(-50.0, abs=1e-6)
    assert mod.figures(read_waves(low, mod.COLUMNS))["swing_margin_mv"] == pytest.approx(-30.0, abs=1e-6)
    assert mod.figures(read_waves(high, mod.COLUMNS))["kick_mv"] == pytest.approx(0.0)


def test_mod_phase_two_kick(tmp_path):
    path = write_waves(tmp_path / "mod_waves.txt", mod_columns(72, kick=0.2))
    assert mod.figures(read_waves(path, mod.COLUMNS))["kick_mv"] == pytest.approx(200.0, abs=1e-6)


def test_mod_ones_density_against_the_input(tmp_path):
    low = write_waves(tmp_path / "low.txt", mod_columns(7, fraction=-0.85))
    high = write_waves(tmp_path / "high.txt", mod_columns(89, fraction=0.85))
    figures = mod.figures(read_waves(low, mod.COLUMNS))
    assert figures["ones_density_ideal"] == pytest.approx(0.075)
    assert figures["ones_density_difference"] == pytest.approx(7 / 96 - 0.075)
    figures = mod.figures(read_waves(high, mod.COLUMNS))
    assert figures["ones_density_ideal"] == pytest.approx(0.925)
    assert figures["ones_density_difference"] == pytest.approx(89 / 96 - 0.925)


def test_mod_needs_the_input_fraction(tmp_path):
    columns = mod_columns(72)
    del columns["input_fraction"]
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    with pytest.raises(MeasureError, match="no column for input_fraction"):
        mod.figures(read_waves(path, mod.COLUMNS))


def test_mod_rejects_a_moving_or_impossible_input(tmp_path):
    moving = mod_columns(72)
    moving["input_fraction"] = np.where(moving["time"] > 60 * PERIOD, 0.6, 0.5)
    beyond = mod_columns(72, fraction=1.7)
    for name, columns, message in (("moving", moving, "moves"), ("beyond", beyond, "of full scale")):
        path = write_waves(tmp_path / f"{name}.txt", columns)
        with pytest.raises(MeasureError, match=message):
            mod.figures(read_waves(path, mod.COLUMNS))


def dip(columns, node, clock, peak, duration, hold=0.0):
    time = columns["time"]
    edges = mod.crossings(time, columns["clk"], SUPPLY / 2, rising=False)
    start = edges[edges > clock * PERIOD][0]
    after = (time >= start) & (time < start + hold + duration)
    shape = peak + (0.9 - peak) * np.clip(time - start - hold, 0, None) / duration
    columns[node] = np.where(after, shape, columns[node])
    return columns


def test_mod_kick_recovery_from_the_start_of_phase_two(tmp_path):
    columns = dip(mod_columns(72), "x1p", 60, 0.2, 70e-9)
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    assert mod.figures(read_waves(path, mod.COLUMNS))["kick_recovery_ns"] == pytest.approx(20.0, abs=0.01)


def test_mod_kick_recovery_takes_the_later_node_in_either_order(tmp_path):
    high_late = dip(dip(mod_columns(72), "x1p", 50, 0.2, 70e-9), "x1n", 70, 1.6, 122.5e-9)
    low_late = dip(dip(mod_columns(72), "x1n", 50, 1.6, 70e-9), "x1p", 70, 0.2, 122.5e-9)
    for name, columns in (("high_late", high_late), ("low_late", low_late)):
        path = write_waves(tmp_path / f"{name}.txt", columns)
        assert mod.figures(read_waves(path, mod.COLUMNS))["kick_recovery_ns"] == pytest.approx(35.0, abs=0.01)


def test_mod_transient_margin_takes_the_worse_node_in_either_order(tmp_path):
    low_worse = dip(dip(mod_columns(72), "x1p", 50, 0.2, 70e-9, 10e-9), "x1n", 70, 1.5, 70e-9, 10e-9)
    high_worse = dip(dip(mod_columns(72), "x1n", 50, 0.3, 70e-9, 10e-9), "x1p", 70, 1.6, 70e-9, 10e-9)
    for name, columns in (("low_worse", low_worse), ("high_worse", high_worse)):
        path = write_waves(tmp_path / f"{name}.txt", columns)
        assert mod.figures(read_waves(path, mod.COLUMNS))["x1_transient_margin_mv"] == pytest.approx(-200.0, abs=1e-6)


def test_mod_kick_recovery_is_zero_inside_the_swing(tmp_path):
    columns = dip(mod_columns(72), "x1n", 60, 0.45, 70e-9, 10e-9)
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    figures = mod.figures(read_waves(path, mod.COLUMNS))
    assert figures["kick_recovery_ns"] == 0.0
    assert figures["x1_transient_margin_mv"] == pytest.approx(50.0, abs=1e-6)


def test_mod_output_that_never_returns_has_no_recovery(tmp_path, capsys):
    columns = mod_columns(72)
    columns["x1p"] = np.where(columns["time"] > 80 * PERIOD, 0.3, 0.9)
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    figures = mod.figures(read_waves(path, mod.COLUMNS))
    assert "kick_recovery_ns" not in figures
    assert figures["swing_margin_mv"] == pytest.approx(-100.0, abs=1e-6)
    assert "never returns inside the swing" in capsys.readouterr().err


def test_mod_code_moving_after_done_is_counted(tmp_path):
    columns = mod_columns(72)
    columns.update(code_bits(columns["time"], 5, 3))
    columns["dac_p2"] = level(columns["time"], 60)
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    assert mod.figures(read_waves(path, mod.COLUMNS))["code_moves"] == 1


def test_mod_needs_a_full_window(tmp_path):
    columns = mod_columns(72)
    columns = {name: values[: len(values) // 2] for name, values in columns.items()}
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    with pytest.raises(MeasureError, match="clocks after the int_reset release"):
        mod.figures(read_waves(path, mod.COLUMNS))


def override_columns(ones):
    # The override loads its code at the reset release, so cal_done rises after int_reset falls.
    columns = mod_columns(ones)
    time = columns["time"]
    columns["int_reset"] = level(time, 0, 12.2)
    columns["cal_done"] = level(time, 13)
    columns["cal_start"] = level(time, 14, 18)
    return columns


def test_conversion_counts_from_the_reset_release(tmp_path):
    path = write_waves(tmp_path / "mod_waves.txt", override_columns(72))
    figures = conversion.figures(read_waves(path, mod.COLUMNS))
    assert figures["ones_density"] == pytest.approx(0.75)
    assert figures["ones_error"] == pytest.approx(0.0)
    assert figures["x1_transient_margin_mv"] == pytest.approx(500.0, abs=1e-6)


def test_conversion_ones_error_off_target(tmp_path):
    path = write_waves(tmp_path / "mod_waves.txt", override_columns(69))
    assert conversion.figures(read_waves(path, mod.COLUMNS))["ones_error"] == pytest.approx(3 / 96)


def test_conversion_needs_a_reset_release(tmp_path):
    columns = override_columns(72)
    columns["int_reset"] = np.full_like(columns["time"], SUPPLY)
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    with pytest.raises(MeasureError, match="int_reset is never released"):
        conversion.figures(read_waves(path, mod.COLUMNS))


def test_conversion_needs_a_full_window(tmp_path):
    columns = {name: values[: len(values) // 2] for name, values in override_columns(72).items()}
    path = write_waves(tmp_path / "mod_waves.txt", columns)
    with pytest.raises(MeasureError, match="clocks after the int_reset release"):
        conversion.figures(read_waves(path, mod.COLUMNS))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such wave file"):
        read_waves(tmp_path / "absent.txt", ["time"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clk\n0 0\n1e-9 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_waves(path, ["time", "clk"])


def test_short_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clk\n0 0\n1e-9\n")
    with pytest.raises(MeasureError, match="fields where the header has"):
        read_waves(path, ["time", "clk"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clk\n0 0\n1e-9 1\n")
    with pytest.raises(MeasureError, match="no column for bitstream"):
        read_waves(path, ["time", "clk", "bitstream"])


def test_main_prints_nothing_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mod.main() == 1
    assert cal.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such wave file" in captured.err
