import pytest

from conftest import SUPPLY_RUNS, simulate
from meas.model import wake
from meas.raw import MeasError
from meas.settle import Inactive, settle

STARVED = dict(SUPPLY_RUNS["wake"], load="pwl(0 10u 1u 10u 1.2u 3.3m 4u 3.3m)")


@pytest.fixture(scope="module")
def starved(tmp_path_factory):
    directory = tmp_path_factory.mktemp("starved")
    simulate("supply.sp", directory, name="starved", step="2n", largest="10n", **STARVED)
    return directory / "starved.raw"


def test_wake_agrees_with_the_wake_bench(runs):
    directory, _ = runs
    duration, supply, current = settle(directory / "wake.raw", 1e-6)
    assert wake(directory / "wake.raw", 5e-3, 1e-6) == pytest.approx((duration * 1e6, supply * current * 1e3))


def test_starved_macro_is_fitted_against_its_operating_point(starved):
    with pytest.raises(Inactive):
        settle(starved, 1e-6)
    duration, power = wake(starved, 3.3e-3, 1e-6)
    assert duration > 0
    assert power == pytest.approx(1.8 * 3.3, rel=1e-3)


@pytest.mark.parametrize(
    "name, operating, message",
    [
        ("wake", 4.5e-3, "not within 2% of the operating point"),
        ("dead", 5e-3, "not within 2% of the operating point"),
        ("dead", 1e-6, "outside 0.3 to 0.8 V"),
        ("rfout_high", 5e-3, "outside 0.3 to 0.8 V"),
        ("ramping", 5e-3, "rfout is not flat"),
        ("already_on", 5e-3, "the edge did not start the macro"),
    ],
)
def test_wake_that_the_fit_cannot_use_is_refused(runs, name, operating, message):
    directory, _ = runs
    with pytest.raises(MeasError, match=message):
        wake(directory / f"{name}.raw", operating, 1e-6)
