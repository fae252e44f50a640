import numpy as np
import pytest

from conftest import figures, measure, refused
from meas.raw import read


def test_good_wake(runs):
    directory, _ = runs
    result = figures(measure("settle", "wake", directory / "wake.raw", "--edge", "1e-6"))
    assert set(result) == {"wake_us", "power_mw", "current_ma"}
    assert result["wake_us"] == pytest.approx(0.812, rel=0.02)
    assert result["current_ma"] == pytest.approx(5.0, rel=0.01)
    assert result["power_mw"] == pytest.approx(9.0, rel=0.01)


def test_good_startup_settles_on_current(runs):
    directory, _ = runs
    result = figures(measure("settle", "startup", directory / "startup.raw", "--edge", "1e-6"))
    assert set(result) == {"settle_us"}
    assert result["settle_us"] == pytest.approx(1.95, rel=0.02)


@pytest.mark.parametrize(
    "mode, name, start, stop, first, last",
    [
        ("wake", "wake_coarse", 1.5e-6, 1.9e-6, 0.6, 0.55),
        ("startup", "startup_coarse", 1e-6, 2.5e-6, 0.0, 0.45),
    ],
    ids=["falling", "rising"],
)
def test_band_crossed_between_samples(runs, mode, name, start, stop, first, last):
    directory, _ = runs
    # rfout ramps from first to last between start and stop and sets the time
    edge = last * (1.02 if first > last else 0.98)
    expected = start + (edge - first) / (last - first) * (stop - start)

    # the band is crossed well inside a step far longer than the tolerance
    time = read(directory / f"{name}.raw").axis("time")
    after = int(np.searchsorted(time, expected))
    assert time[after] - time[after - 1] > 50e-9
    assert min(expected - time[after - 1], time[after] - expected) > 5e-9

    result = figures(measure("settle", mode, directory / f"{name}.raw", "--edge", "1e-6"))
    figure = "wake_us" if mode == "wake" else "settle_us"
    assert result[figure] == pytest.approx((expected - 1e-6) * 1e6, abs=1e-3)


UNSETTLED = [
    ("dead", "supply current settles"),
    ("rfout_high", "rfout settles"),
    ("ramping", "rfout moves"),
]


@pytest.mark.parametrize("name, reason", UNSETTLED + [("already_on", "did not start")])
def test_inactive_or_unsettled_startup_is_refused(runs, name, reason):
    directory, _ = runs
    stderr = refused(measure("settle", "startup", directory / f"{name}.raw", "--edge", "1e-6"))
    assert reason in stderr, stderr


@pytest.mark.parametrize("name, reason", UNSETTLED)
@pytest.mark.parametrize("edge", [1e-6, 2e-6])
def test_unsettled_wake_prints_a_lower_bound(runs, name, reason, edge):
    directory, _ = runs
    completed = measure("settle", "wake", directory / f"{name}.raw", "--edge", edge)
    result = figures(completed)
    assert set(result) == {"wake_us"}
    assert result["wake_us"] == pytest.approx(4.0 - edge * 1e6, rel=1e-6)
    assert "lower bound" in completed.stderr
    assert reason in completed.stderr, completed.stderr


def test_wake_that_never_starts_is_refused(runs):
    directory, _ = runs
    stderr = refused(measure("settle", "wake", directory / "already_on.raw", "--edge", "1e-6"))
    assert "did not start" in stderr


@pytest.mark.parametrize("edge", ["-1e-6", "3.9e-6", "1e-3"])
def test_edge_outside_the_record_is_refused(runs, edge):
    directory, _ = runs
    assert "edge" in refused(measure("settle", "wake", directory / "wake.raw", "--edge", edge))


@pytest.mark.parametrize(
    "arguments",
    [["wake"], ["sleep", "wake.raw", "--edge", "1e-6"], ["wake", "wake.raw"], ["wake", "wake.raw", "--edge", "soon"]],
)
def test_bad_arguments_are_refused(arguments):
    refused(measure("settle", *arguments))


def test_power_down_current(runs):
    directory, _ = runs
    result = figures(measure("pd", directory / "pd.raw"))
    assert result["supply_ua"] == pytest.approx(2.0, rel=0.01)
