import math

import numpy as np
import pytest

from conftest import figures, measure, refused
from meas.raw import read

RESISTANCE = 200.0
CAPACITANCE = 1e-12
TONES = {2.40e9: "tone_2400.raw", 2.44e9: "tone_2440.raw", 2.48e9: "tone_2480.raw"}


def low_pass_db(frequency):
    return -10 * math.log10(1 + (2 * math.pi * frequency * RESISTANCE * CAPACITANCE) ** 2)


def test_time_step_is_not_uniform(runs):
    directory, _ = runs
    time = read(directory / "tone_2440.raw").axis("time")
    steps = np.diff(time[time > time[-1] / 2])
    assert steps.max() / steps.min() > 2


def test_three_tones(runs):
    directory, _ = runs
    arguments = [f"{frequency:g}={directory / name}" for frequency, name in TONES.items()]
    result = figures(measure("tone", *arguments))
    assert set(result) == {"gain_2400_db", "gain_2440_db", "gain_2480_db", "gain_min_db"}

    expected = {frequency: low_pass_db(frequency) for frequency in TONES}
    # neighbouring tones differ by more than the tolerance, so a mixed-up file shows
    assert min(abs(a - b) for a, b in zip(list(expected.values()), list(expected.values())[1:])) > 0.1
    for frequency, value in expected.items():
        assert result[f"gain_{frequency / 1e6:.0f}_db"] == pytest.approx(value, abs=0.05)
    assert result["gain_min_db"] == pytest.approx(min(expected.values()), abs=0.05)


def test_ascii_tone(runs):
    directory, _ = runs
    result = figures(measure("tone", f"2.44e9={directory / 'tone_2440_ascii.raw'}"))
    assert result["gain_2440_db"] == pytest.approx(low_pass_db(2.44e9), abs=0.05)


def test_coarse_time_step_is_refused(runs):
    directory, _ = runs
    assert "too coarse" in refused(measure("tone", f"2.48e9={directory / 'tone_coarse.raw'}"))


@pytest.mark.parametrize(
    "arguments",
    [[], ["2.44e9"], ["fast=tone.raw"], ["-1=tone.raw"], ["2.44e9="]],
)
def test_bad_arguments_are_refused(arguments):
    refused(measure("tone", *arguments))


def test_repeated_frequency_is_refused(runs):
    directory, _ = runs
    path = directory / "tone_2440.raw"
    assert "twice" in refused(measure("tone", f"2.44e9={path}", f"2440e6={path}"))


@pytest.mark.parametrize(
    "order",
    [(2.40e9, 2.44e9, 2.48e9), (2.48e9, 2.44e9, 2.40e9), (2.44e9, 2.48e9, 2.40e9)],
    ids=["lowest_last", "lowest_first", "lowest_inside"],
)
def test_lowest_gain_in_any_place(runs, order):
    directory, _ = runs
    result = figures(measure("tone", *[f"{frequency:g}={directory / TONES[frequency]}" for frequency in order]))
    assert result["gain_min_db"] == pytest.approx(low_pass_db(2.48e9), abs=0.05)
    assert result["gain_min_db"] < min(result["gain_2400_db"], result["gain_2440_db"]) - 0.1
