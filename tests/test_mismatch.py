import pytest

from measure import mismatch
from measure.waves import MeasureError


def offset_log(offset, range_p, range_n):
    cancelling = range_p if offset >= 0 else range_n
    return (f"outdiff_code_zero_mv = {-offset}\n"
            f"offset_mv = {offset}\n"
            f"range_p_mv = {range_p}\n"
            f"range_n_mv = {range_n}\n"
            f"lsb_mv = {cancelling / 31}\n"
            f"range_margin_mv = {cancelling - abs(offset)}\n")


def write_run(root, corner, logs, bench="offset", log="run.log"):
    for sample, text in logs.items():
        folder = root / "spec" / bench / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / log).write_text(text)
    return root


def read_offsets(root, corners, count):
    return mismatch.read_samples(root, "offset", "run.log", mismatch.OFFSET_FIGURES, corners, count)


def test_offset_statistics_known_answer(tmp_path):
    logs = {1: offset_log(1.0, 10.0, 10.0), 2: offset_log(-2.0, 9.0, 11.0),
            3: offset_log(3.0, 10.5, 9.5), 4: offset_log(-0.4, 10.0, 10.0)}
    runs = read_offsets(write_run(tmp_path, "ss_cold", logs), ["ss_cold"], 4)
    summary = mismatch.summarise_offsets("ss_cold", runs["ss_cold"])
    assert summary["samples"] == 4
    assert summary["offset_mean_mv"] == pytest.approx(0.4, abs=1e-9)
    assert summary["offset_sigma_mv"] == pytest.approx(2.12289, abs=1e-4)
    assert summary["offset_largest_mv"] == pytest.approx(3.0)
    assert summary["offset_largest_sample"] == 3
    assert summary["lsb_mean_mv"] == pytest.approx((10.0 + 11.0 + 10.5 + 10.0) / 4 / 31)
    assert summary["lsb_least_mv"] == pytest.approx(10.0 / 31)
    assert summary["margin_least_mv"] == pytest.approx(7.5)
    assert summary["margin_least_sample"] == 3
    assert summary["out_of_range"] == []


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_margin_and_step_in_either_order(tmp_path, order):
    narrow, wide = order
    logs = {narrow: offset_log(-1.5, 10.0, 8.0), wide: offset_log(0.5, 9.0, 11.0)}
    runs = read_offsets(write_run(tmp_path, "tt", logs), ["tt"], 2)
    summary = mismatch.summarise_offsets("tt", runs["tt"])
    assert summary["margin_least_mv"] == pytest.approx(6.5)
    assert summary["margin_least_sample"] == narrow
    assert summary["lsb_least_mv"] == pytest.approx(8.0 / 31)
    assert summary["lsb_least_sample"] == narrow
    assert summary["offset_largest_sample"] == narrow


def test_sample_beyond_the_range_is_counted_and_listed(tmp_path):
    logs = {1: offset_log(9.0, 8.5, 12.0), 2: offset_log(-9.0, 8.5, 12.0), 3: offset_log(0.2, 8.5, 8.5)}
    runs = read_offsets(write_run(tmp_path, "ss_cold", logs), ["ss_cold"], 3)
    assert mismatch.summarise_offsets("ss_cold", runs["ss_cold"])["out_of_range"] == [1]
    report = mismatch.offset_report(runs)
    assert "ss_cold sample 1: offset 9.000 mV, margin -0.500 mV" in report
    assert "sample 2:" not in report


def test_margin_from_the_wrong_dac_fails(tmp_path):
    text = offset_log(3.0, 10.0, 8.0).replace("range_margin_mv = 7.0", "range_margin_mv = 5.0")
    runs = read_offsets(write_run(tmp_path, "tt", {1: text, 2: offset_log(1.0, 10.0, 8.0)}), ["tt"], 2)
    with pytest.raises(MeasureError, match="does not follow"):
        mismatch.summarise_offsets("tt", runs["tt"])


def test_step_twice_too_large_fails(tmp_path):
    text = offset_log(-1.0, 10.0, 9.3).replace("lsb_mv = 0.3", "lsb_mv = 0.6")
    runs = read_offsets(write_run(tmp_path, "tt", {1: text, 2: offset_log(1.0, 10.0, 8.0)}), ["tt"], 2)
    with pytest.raises(MeasureError, match="lsb_mv"):
        mismatch.summarise_offsets("tt", runs["tt"])


@pytest.mark.parametrize("text, message", [
    ("offset_mv = 1.0\nrange_p_mv = 10\nrange_n_mv = 10\nrange_margin_mv = 9\n", "no figure lsb_mv"),
    ("offset_mv = 1.0x\nrange_p_mv = 10\nrange_n_mv = 10\nlsb_mv = 0.3\nrange_margin_mv = 9\n", "not a number"),
    ("offset_mv = nan\nrange_p_mv = 10\nrange_n_mv = 10\nlsb_mv = 0.3\nrange_margin_mv = 9\n", "not finite"),
    ("offset_mv 1.0\nrange_p_mv = 10\nrange_n_mv = 10\nlsb_mv = 0.3\nrange_margin_mv = 9\n", "not printed"),
    (offset_log(1.0, 10.0, 10.0) + "offset_mv = 2.0\n", "printed twice"),
    ("", "no figure"),
])
def test_garbled_log_fails(tmp_path, text, message):
    write_run(tmp_path, "tt", {1: text})
    with pytest.raises(MeasureError, match=message):
        read_offsets(tmp_path, ["tt"], 1)


def test_missing_sample_run_log_or_folder_fails(tmp_path):
    write_run(tmp_path, "tt", {1: offset_log(1.0, 10.0, 10.0), 3: offset_log(1.0, 10.0, 10.0)})
    with pytest.raises(MeasureError, match="absent: 2"):
        read_offsets(tmp_path, ["tt"], 3)
    (tmp_path / "spec" / "offset" / "tt_sample_2").mkdir()
    with pytest.raises(MeasureError, match="no such log"):
        read_offsets(tmp_path, ["tt"], 3)
    with pytest.raises(MeasureError, match="no such run folder"):
        read_offsets(tmp_path / "elsewhere", ["tt"], 3)


def test_corner_names_with_underscores_stay_apart(tmp_path):
    write_run(tmp_path, "ss_cold", {1: offset_log(1.0, 9.0, 9.0), 2: offset_log(-1.0, 9.0, 9.0)})
    write_run(tmp_path, "ss", {1: offset_log(5.0, 9.0, 9.0)})
    runs = read_offsets(tmp_path, ["ss_cold"], 2)
    assert list(runs) == ["ss_cold"]
    assert runs["ss_cold"][2]["offset_mv"] == pytest.approx(-1.0)
    with pytest.raises(MeasureError, match="ff_cold: 0 samples"):
        read_offsets(tmp_path, ["ss_cold", "ff_cold"], 2)


def test_cal_table_keeps_signs(tmp_path, capsys):
    logs = {1: "offset_before_signed_mv = 4.2\noffset_after_signed_mv = -0.15\ncal_clocks = 123\ncal_code = 15\n",
            2: "offset_before_signed_mv = -2.1\noffset_after_signed_mv = 0.2\ncal_clocks = 75\ncal_code = -7\n"}
    write_run(tmp_path, "ss_cold", logs, bench="cal_mismatch", log="post.log")
    assert mismatch.main(["cal", str(tmp_path), "--corners", "ss_cold", "--samples", "2"]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert rows == [["ss_cold", "1", "4.200", "-0.150", "123", "+15"],
                    ["ss_cold", "2", "-2.100", "0.200", "75", "-7"]]


def test_main_fails_on_a_short_run(tmp_path, capsys):
    write_run(tmp_path, "tt", {1: offset_log(1.0, 10.0, 10.0)})
    assert mismatch.main(["offset", str(tmp_path), "--corners", "tt", "--samples", "2"]) == 1
    assert "1 samples where 2 are needed" in capsys.readouterr().err


def read_log(before, ramp_before, after, ramp_after, code):
    return (f"offset_before_signed_mv = {before}\nramp_offset_before_signed_mv = {ramp_before}\n"
            f"offset_after_signed_mv = {after}\nramp_offset_after_signed_mv = {ramp_after}\ncal_code = {code}\n")


def write_reads(folder, logs):
    for run, text in logs.items():
        path = folder / "spec" / "cal" / run
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)


def test_reads_table_lists_the_runs_that_differ(tmp_path, capsys):
    write_reads(tmp_path, {"tt_planted_mv_-6.0": read_log(-5.998, -5.922, 0.167, 0.264, -18),
                           "tt_planted_mv_6.0": read_log(6.001, 6.02, -0.2, -0.21, 18)})
    assert mismatch.main(["reads", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["tt_planted_mv_-6.0", "-18", "-5.998", "-5.922", "+0.076", "0.167", "0.264", "+0.097"]
    assert lines[2].split()[4] == "+0.019"
    assert lines[-1].endswith(": tt_planted_mv_-6.0")


def test_reads_table_needs_both_reads(tmp_path, capsys):
    write_reads(tmp_path, {"tt_planted_mv_0.0": "offset_before_signed_mv = 0.1\noffset_after_signed_mv = 0.3\n"
                                                "cal_code = 1\n"})
    assert mismatch.main(["reads", str(tmp_path)]) == 1
    assert "no figure ramp_offset_before_signed_mv" in capsys.readouterr().err


def test_reads_table_fails_without_runs(tmp_path, capsys):
    (tmp_path / "spec" / "cal").mkdir(parents=True)
    assert mismatch.main(["reads", str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err
