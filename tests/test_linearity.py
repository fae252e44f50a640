import math

import pytest

from conftest import figures, measure, refused
from test_raw import damaged_files

LINEAR = 5.0
CUBIC = -166.67
WINDOW = ["--frequency", "2.44e9", "--frame", "25e-9", "--settle", "10e-9", "--stand-in", "v(lrfout)"]


def compare(directory, reference, *levels, window=WINDOW):
    return measure("linearity", *window, "--reference", directory / reference, *[directory / name for name in levels])


def test_known_cubic(runs):
    directory, _ = runs
    result = figures(compare(directory, "linearity_m60.raw", "linearity_m36.raw", "linearity_m30.raw"))
    expected = 10 * math.log10(LINEAR / (300 * abs(CUBIC)) / 1e-3)
    assert expected == pytest.approx(-10, abs=0.01)
    for label, emf in (("m36", 10.024e-3), ("m30", 20e-3)):
        assert result[f"iip3_{label}_dbm"] == pytest.approx(expected, abs=0.5)
        assert abs(abs(result[f"change_angle_{label}_deg"]) - 180) < 1
        assert result[f"input_current_{label}_ua"] == pytest.approx(emf / 100 * 1e6, rel=1e-3)
    squeeze = 1 + 0.75 * CUBIC / LINEAR * 20e-3**2
    assert result["gain_change_m30_db"] == pytest.approx(20 * math.log10(squeeze), abs=0.005)
    assert result["reference_dbm"] == pytest.approx(-60, abs=0.01)


def test_linear_circuit_reads_no_change(runs):
    directory, _ = runs
    result = figures(compare(directory, "linear_m60.raw", "linear_m30.raw"))
    assert result["change_m30_db"] <= result["floor_m30_db"] + 20
    assert result["floor_m30_db"] < -200
    assert abs(result["gain_change_m30_db"]) < 1e-9
    assert result["iip3_m30_dbm"] > 100


def test_other_time_grid_is_refused(runs):
    directory, _ = runs
    assert "time grid" in refused(compare(directory, "linearity_m60.raw", "linearity_coarse_m40.raw"))


def test_level_at_the_reference_is_refused(runs):
    directory, _ = runs
    assert "above the reference" in refused(compare(directory, "linearity_m60.raw", "linearity_m60.raw"))


def test_missing_stand_in_trace_is_named(runs):
    directory, _ = runs
    window = WINDOW[:-1] + ["v(nothing)"]
    stderr = refused(compare(directory, "linearity_m60.raw", "linearity_m36.raw", window=window))
    assert "no trace v(nothing)" in stderr


def test_damaged_records_are_refused(runs):
    directory, _ = runs
    assert "no such file" in refused(compare(directory, "linearity_m60.raw", "absent.raw"))
    for damaged in damaged_files(directory / "linearity_m36.raw", directory):
        assert str(damaged) in refused(compare(directory, "linearity_m60.raw", damaged.name))
        assert str(damaged) in refused(compare(directory, damaged.name, "linearity_m36.raw"))


@pytest.mark.parametrize(
    "arguments, reason",
    [
        (["--frequency", "2.44e9", "--frame", "25e-9", "--settle", "10e-9"], "required"),
        (["--frequency", "2.44e9", "--frame", "0", "--settle", "10e-9", "--reference", "x.raw", "y.raw"], "positive"),
    ],
)
def test_bad_arguments_are_refused(arguments, reason):
    assert reason in refused(measure("linearity", *arguments))


def test_tone_off_the_frame_is_refused(runs):
    directory, _ = runs
    window = ["--frequency", "2.45e9", "--frame", "25e-9", "--settle", "10e-9"]
    stderr = refused(compare(directory, "linearity_m60.raw", "linearity_m36.raw", window=window))
    assert "off its bin" in stderr


def test_tone_other_than_the_source_is_refused(runs):
    directory, _ = runs
    window = ["--frequency", "2.48e9", "--frame", "25e-9", "--settle", "10e-9"]
    stderr = refused(compare(directory, "linearity_m60.raw", "linearity_m36.raw", window=window))
    assert "away from" in stderr
