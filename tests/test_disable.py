import pytest

from conftest import figures, measure, refused, simulate

ON_OFF = "pwl(0 4.5m 1u 4.5m 1.2u 2u 2u 0.1u 5u 0.1u)"
FALLING = "pwl(0 0.9 1u 0.9 1.5u 0.05 5u 0.004)"

RECORDS = {
    "settles": dict(load=ON_OFF, vbp=FALLING),
    "dip_after_edge": dict(load=ON_OFF, vbp="pwl(0 0.9 1u 0.9 1.1u -0.3 1.4u 0.02 5u 0.004)"),
    "dip_inside": dict(load=ON_OFF, vbp="pwl(0 0.9 1u 0.9 1.5u 0.05 3u -0.12 3.5u 0.01 5u 0.004)"),
    "dip_before_edge": dict(load=ON_OFF, vbp="pwl(0 0.9 0.5u -0.5 0.7u 0.9 1u 0.9 1.5u 0.05 5u 0.004)"),
    "never_on": dict(load="dc 1u", vbp=FALLING),
    "late_on": dict(load="pwl(0 1u 0.5u 1u 0.6u 4.5m 1u 4.5m 1.2u 2u 5u 0.1u)", vbp=FALLING),
    "never_off": dict(load="dc 4.5m", vbp=FALLING),
}


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    directory = tmp_path_factory.mktemp("disable")
    for name, values in RECORDS.items():
        simulate("disable.sp", directory, name=name, **values)
    return directory


def lowest(records, name):
    result = figures(measure("disable", records / f"{name}.raw", "--edge", "1e-6"))
    assert result["active_ma"] == pytest.approx(4.5, rel=1e-6)
    return result["vbp_min_mv"]


def test_vbp_that_follows_the_supply_down(records):
    assert lowest(records, "settles") == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("name, expected", [("dip_after_edge", -300), ("dip_inside", -120)])
def test_lowest_vbp_in_any_place_after_the_edge(records, name, expected):
    assert lowest(records, name) == pytest.approx(expected, rel=1e-6)


def test_vbp_before_the_edge_is_not_judged(records):
    assert lowest(records, "dip_before_edge") == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("name, message", [("never_on", "not settled on"), ("late_on", "not settled on"),
                                           ("never_off", "did not turn off")])
def test_macro_that_does_not_switch_is_refused(records, name, message):
    assert message in refused(measure("disable", records / f"{name}.raw", "--edge", "1e-6"))


def test_edge_outside_the_record_is_refused(records):
    assert "not inside the record" in refused(measure("disable", records / "settles.raw", "--edge", "6e-6"))
