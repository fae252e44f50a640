import math

import numpy as np
import pytest

from conftest import figures, measure, refused
from meas.ac import BAND, CENTER, response

SERIES_R = 30.0
SERIES_L = 2e-9
COUPLING_C = 10e-12
TRAP_R = 20.0
TRAP_L = 60e-9


def complex_load(frequency):
    omega = 2 * np.pi * frequency
    impedance = 1 / (1j * omega * COUPLING_C) + SERIES_R + 1j * omega * SERIES_L
    reflection = (impedance - 50) / (impedance + 50)
    gain = 1j * omega * SERIES_L / (SERIES_R + 1j * omega * SERIES_L)
    return reflection, gain


@pytest.mark.parametrize("name", ["ac_real.raw", "ac_real_ascii.raw"])
def test_real_load(runs, name):
    directory, _ = runs
    frequency, reflection, gain = response(directory / name)
    np.testing.assert_allclose(reflection, 1 / 3, atol=1e-9)
    np.testing.assert_allclose(gain, -3, atol=1e-9)

    result = figures(measure("ac", directory / name))
    assert result["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)


@pytest.mark.parametrize("name", ["ac_complex.raw", "ac_complex_ascii.raw"])
def test_complex_load(runs, name):
    directory, _ = runs
    frequency, reflection, gain = response(directory / name)
    expected, expected_gain = complex_load(frequency)

    # a sign or factor-of-two slip in S11 moves it far more than this
    assert np.min(np.abs(expected)) > 0.3
    assert np.max(np.abs(expected.imag)) > 0.1
    np.testing.assert_allclose(reflection, expected, atol=1e-9)
    np.testing.assert_allclose(gain, expected_gain, atol=1e-9)

    band = np.linspace(*BAND, 8001)
    worst = np.max(20 * np.log10(np.abs(complex_load(band)[0])))
    result = figures(measure("ac", directory / name))
    assert result["s11_db"] == pytest.approx(worst, abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(abs(complex_load(CENTER)[1])), abs=1e-3)


def test_coarse_sweep_is_interpolated(runs):
    directory, _ = runs
    frequency, _, _ = response(directory / "ac_coarse.raw")
    assert not np.any(np.isclose(frequency, CENTER))
    assert not np.any(np.isclose(frequency, BAND[1]))

    band = np.linspace(*BAND, 8001)
    worst = np.max(20 * np.log10(np.abs(complex_load(band)[0])))
    result = figures(measure("ac", directory / "ac_coarse.raw"))
    assert result["s11_db"] == pytest.approx(worst, abs=0.02)
    assert result["gain_db"] == pytest.approx(20 * math.log10(abs(complex_load(CENTER)[1])), abs=0.02)


def test_sweep_short_of_the_band_is_refused(runs):
    directory, _ = runs
    assert "does not cover" in refused(measure("ac", directory / "ac_narrow.raw"))


def test_missing_port_trace_is_refused(runs):
    directory, _ = runs
    assert "no trace v(port)" in refused(measure("ac", directory / "ac_no_port.raw"))


def test_usage_is_refused():
    assert "usage" in refused(measure("ac"))


def trap_reflection_db(frequency, resonance):
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * TRAP_L)
    trap = TRAP_R + 1j * omega * TRAP_L + 1 / (1j * omega * capacitance)
    impedance = 1 / (1 / 50 + 1 / trap)
    return 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))


@pytest.mark.parametrize(
    "name, resonance, worst_at",
    [("ac_trap_low.raw", 2.30e9, BAND[0]), ("ac_trap_inside.raw", 2.45e9, 2.45e9)],
    ids=["low_edge", "inside"],
)
def test_worst_reflection_away_from_the_high_edge(runs, name, resonance, worst_at):
    directory, _ = runs
    band = np.linspace(*BAND, 8001)
    expected = trap_reflection_db(band, resonance)

    # the case only holds if the worst point is where it is meant to be
    assert band[np.argmax(expected)] == pytest.approx(worst_at, abs=1e6)
    assert expected.max() - expected[-1] > 0.5

    result = figures(measure("ac", directory / name))
    assert result["s11_db"] == pytest.approx(expected.max(), abs=0.01)
