import math

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import figures, measure, refused
from meas.loop import injection_run, loop_gain, margins

Y_SIDE = (1e3, 0.3e-12)
STAGE_A = (2e3, 5e-12)
STAGE_B = (1e3, 0.1e-12)
STAGE_C = (500.0, 0.4e-12)
OUTPUT_R = 200.0
GM = (2e-3, 2e-3, 15e-3)
BRIDGE_C = 0.2e-12


def shunt(frequency, element):
    resistance, capacitance = element
    return 1 / (1 / resistance + 2j * np.pi * frequency * capacitance)


def admittances(frequency, bridge):
    """Y parameters of the loop seen from the probe, currents leaving x and y."""
    bridge_y = 2j * np.pi * frequency * bridge
    z_a, z_b, z_c = (shunt(frequency, stage) for stage in (STAGE_A, STAGE_B, STAGE_C))
    forward = GM[0] * GM[1] * GM[2] * z_a * z_b * z_c / (OUTPUT_R + z_c)
    y11 = 1 / (OUTPUT_R + z_c) + bridge_y
    y12 = forward - bridge_y
    y21 = -bridge_y
    y22 = 1 / shunt(frequency, Y_SIDE) + bridge_y
    return y11, y12, y21, y22


def analytic_gain(frequency, bridge=0.0):
    y11, y12, y21, y22 = admittances(frequency, bridge)
    return (y12 + y21) / (y11 + y22)


def return_ratio(frequency):
    """Return ratio of g3 with the loop closed, found by hand from the netlist."""
    z_y = shunt(frequency, Y_SIDE)
    z_a, z_b, z_c = (shunt(frequency, stage) for stage in (STAGE_A, STAGE_B, STAGE_C))
    node_c = 1 / (1 / z_c + 1 / (OUTPUT_R + z_y))
    return GM[0] * GM[1] * GM[2] * z_a * z_b * node_c * z_y / (OUTPUT_R + z_y)


def analytic_margins(gain):
    grid = np.logspace(6, 11, 20001)
    values = gain(grid)
    magnitude = np.abs(values)
    unity = np.flatnonzero(np.diff(np.sign(magnitude - 1)))
    assert unity.size == 1
    crossing = brentq(lambda f: abs(gain(f)) - 1, grid[unity[0]], grid[unity[0] + 1], xtol=1.0)
    phase_margin = 180 - abs(math.degrees(np.angle(gain(crossing))))

    flips = np.flatnonzero((np.diff(np.sign(values.imag)) != 0) & (values.real[:-1] < 0))
    assert flips.size == 1
    flip = brentq(lambda f: gain(f).imag, grid[flips[0]], grid[flips[0] + 1], xtol=1.0)
    return phase_margin, -20 * math.log10(abs(gain(flip)))


def measured_gain(directory, voltage="loop_v.raw", current="loop_i.raw"):
    frequency, voltage_x, voltage_current = injection_run(directory / voltage)
    _, current_x, current_current = injection_run(directory / current)
    return frequency, loop_gain(voltage_x, voltage_current, current_x, current_current)


def test_chain_is_unilateral_at_the_break():
    frequency = np.logspace(6, 11, 11)
    np.testing.assert_allclose(analytic_gain(frequency), return_ratio(frequency), rtol=1e-12)


def test_loop_gain_matches_return_ratio(runs):
    directory, _ = runs
    frequency, gain = measured_gain(directory)
    np.testing.assert_allclose(gain, return_ratio(frequency), rtol=1e-6)
    assert gain[0].real > 0 and abs(gain[0].imag) < 0.1 * gain[0].real


def test_margins(runs):
    directory, _ = runs
    phase_margin, gain_margin = analytic_margins(return_ratio)
    assert 20 < phase_margin < 70 and 3 < gain_margin < 20

    result = figures(measure("loop", directory / "loop_v.raw", directory / "loop_i.raw"))
    assert result["phase_margin_deg"] == pytest.approx(phase_margin, abs=1.0)
    assert result["gain_margin_db"] == pytest.approx(gain_margin, abs=0.2)
    assert result["unity_crossings"] == 1
    assert result["phase_crossings"] == 1


def test_swapped_sign_fails_the_check(runs):
    directory, _ = runs
    phase_margin, gain_margin = analytic_margins(return_ratio)

    frequency, gain = measured_gain(directory)
    flipped = dict(margins(frequency, -gain))
    assert (
        abs(flipped["phase_margin_deg"] - phase_margin) > 1.0
        or abs(flipped["gain_margin_db"] - gain_margin) > 0.2
    )

    reversed_run = measure("loop", directory / "loop_v.raw", directory / "loop_i_reversed.raw")
    if reversed_run.returncode == 0:
        result = figures(reversed_run)
        assert (
            abs(result["phase_margin_deg"] - phase_margin) > 1.0
            or abs(result["gain_margin_db"] - gain_margin) > 0.2
        )


def test_plain_voltage_ratio_is_wrong(runs):
    directory, _ = runs
    frequency, voltage_x, _ = injection_run(directory / "loop_v.raw")
    voltage_ratio = voltage_x / (1 - voltage_x)
    expected = return_ratio(frequency)
    near_unity = np.argmin(np.abs(np.abs(expected) - 1))
    assert abs(20 * math.log10(abs(voltage_ratio[near_unity] / expected[near_unity]))) > 0.2
    assert abs(math.degrees(np.angle(voltage_ratio[near_unity] / expected[near_unity]))) > 1.0


def test_bridged_break_uses_both_runs(runs):
    directory, _ = runs
    frequency, gain = measured_gain(directory, "bridge_v.raw", "bridge_i.raw")
    expected = analytic_gain(frequency, BRIDGE_C)
    np.testing.assert_allclose(gain, expected, rtol=1e-6)

    # the unilateral double-injection formula misses the bridge
    _, voltage_x, _ = injection_run(directory / "bridge_v.raw")
    _, _, current_current = injection_run(directory / "bridge_i.raw")
    unilateral = 1 / (1 - voltage_x + current_current) - 1
    assert np.max(np.abs(unilateral - expected) / np.abs(expected)) > 0.1


def test_no_unity_crossing_is_refused(runs):
    directory, _ = runs
    stderr = refused(measure("loop", directory / "loop_v_short.raw", directory / "loop_i_short.raw"))
    assert "never crosses 1" in stderr


def test_no_phase_crossing_prints_a_bound(runs):
    directory, _ = runs
    _, gain_margin = analytic_margins(return_ratio)
    completed = measure("loop", directory / "loop_v_mid.raw", directory / "loop_i_mid.raw")
    result = figures(completed)
    assert "bound" in completed.stderr
    assert result["phase_crossings"] == 0
    assert result["unity_crossings"] == 1

    frequency, gain = measured_gain(directory, "loop_v_mid.raw", "loop_i_mid.raw")
    above = frequency > frequency[np.flatnonzero(np.abs(gain) >= 1)[-1]]
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(np.abs(gain[above]).max()), abs=1e-4)
    assert result["gain_margin_db"] < gain_margin - 3


def test_mismatched_sweeps_are_refused(runs):
    directory, _ = runs
    stderr = refused(measure("loop", directory / "loop_v.raw", directory / "loop_i_mid.raw"))
    assert "same frequencies" in stderr


def band_pass(frequency, order):
    # order zeros at dc, poles at 1 mhz on them and 3 - order poles at 100 mhz
    low = 1j * frequency / 1e6
    return 10 * (low / (1 + low)) ** order / (1 + 1j * frequency / 1e8) ** (3 - order)


def crossing_margins(gain):
    grid = np.logspace(3, 11, 8001)
    magnitude = np.abs(gain(grid))
    found = []
    for index in np.flatnonzero(np.diff(np.sign(magnitude - 1))):
        crossing = brentq(lambda f: abs(gain(f)) - 1, grid[index], grid[index + 1], xtol=1e-3)
        found.append(180 - abs(math.degrees(np.angle(gain(crossing)))))
    return found


@pytest.mark.parametrize("order, smaller", [(1, "last"), (2, "first")], ids=["smaller_last", "smaller_first"])
def test_two_unity_crossings(order, smaller):
    def gain(frequency):
        return band_pass(frequency, order)

    expected = crossing_margins(gain)
    assert len(expected) == 2
    assert (expected[0] < expected[1] - 20) == (smaller == "first")
    assert (expected[1] < expected[0] - 20) == (smaller == "last")

    frequency = np.logspace(3, 11, 801)
    result = dict(margins(frequency, gain(frequency)))
    assert result["unity_crossings"] == 2
    assert result["phase_margin_deg"] == pytest.approx(min(expected), abs=0.5)
