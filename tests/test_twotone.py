import math

import pytest

from conftest import figures, measure, refused, simulate
from test_raw import damaged_files

EMF = 10.024e-3
LINEAR = 5.0
CUBIC = -166.67
SPURS = {"twotone_spur_low.raw": (2e-3, 0.5e-3), "twotone_spur_high.raw": (0.5e-3, 2e-3)}
WINDOW = ["--frame", "100e-9", "--settle", "5e-9"]

# tone gains of 5 and 2.5, and products of 2 and 0.5 mV added at the output
UNEVEN = """two tones with unequal gains and products
.param emf=10.024m
vlow src mid dc 0 sin(0 {emf} 2.43g)
vhigh mid 0 dc 0 sin(0 {emf} 2.45g)
vspurlow sl 0 dc 0 sin(0 2m 2.41g)
vspurhigh sh 0 dc 0 sin(0 0.5m 2.47g)
brf rfout 0 v = 5*(v(src) - v(mid)) + 2.5*v(mid) + v(sl) + v(sh)
.control
tran 1p 105n 0 1p
write twotone_uneven.raw v(src) v(rfout)
.endc
.end
"""


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / 400 / 1e-3)


def intercept(directory, name, tones="2.43e9,2.45e9"):
    return measure("twotone", directory / name, "--tones", tones, *WINDOW)


def test_known_cubic(runs):
    directory, _ = runs
    result = figures(intercept(directory, "twotone_cubic.raw"))
    expected = dbm(math.sqrt(4 / 3 * LINEAR / abs(CUBIC)))
    assert expected == pytest.approx(-10, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.5)
    assert result["iip3_2410_dbm"] == pytest.approx(expected, abs=0.5)
    assert result["iip3_2470_dbm"] == pytest.approx(expected, abs=0.5)
    assert result["tone_dbm"] == pytest.approx(dbm(EMF), abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(LINEAR), abs=0.1)


def test_swapped_tones_give_the_same_answer(runs):
    directory, _ = runs
    forward = intercept(directory, "twotone_cubic.raw", "2.43e9,2.45e9")
    backward = intercept(directory, "twotone_cubic.raw", "2.45e9,2.43e9")
    assert figures(forward) == figures(backward)


@pytest.mark.parametrize("name", sorted(SPURS))
def test_lower_intercept_of_unequal_sides(runs, name):
    directory, _ = runs
    result = figures(intercept(directory, name))
    fundamental = LINEAR * EMF
    expected = [dbm(math.sqrt(fundamental * EMF * EMF / spur)) for spur in SPURS[name]]
    assert abs(expected[0] - expected[1]) > 5
    assert result["iip3_2410_dbm"] == pytest.approx(expected[0], abs=0.05)
    assert result["iip3_2470_dbm"] == pytest.approx(expected[1], abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(min(expected), abs=0.05)


@pytest.fixture(scope="module")
def uneven(tmp_path_factory):
    directory = tmp_path_factory.mktemp("uneven")
    deck = directory / "uneven.cir"
    deck.write_text(UNEVEN)

    # an absolute path replaces the cases folder in simulate()
    simulate(deck, directory)
    return directory / "twotone_uneven.raw"


def test_tones_of_unequal_gain(uneven):
    result = figures(measure("twotone", uneven, "--tones", "2.43e9,2.45e9", *WINDOW))
    tones = (5 * EMF, 2.5 * EMF)
    products = (2e-3, 0.5e-3)
    assert result["gain_db"] == pytest.approx(10 * math.log10(5 * 2.5), abs=0.01)
    assert result["im3_2410_dbc"] == pytest.approx(20 * math.log10(products[0] / tones[0]), abs=0.05)
    assert result["im3_2470_dbc"] == pytest.approx(20 * math.log10(products[1] / tones[1]), abs=0.05)
    assert result["iip3_2410_dbm"] == pytest.approx(dbm(math.sqrt(tones[0] * EMF * EMF / products[0])), abs=0.05)
    assert result["iip3_2470_dbm"] == pytest.approx(dbm(math.sqrt(tones[1] * EMF * EMF / products[1])), abs=0.05)


def test_tone_off_its_bin_is_refused(runs):
    # the deck's upper tone is 30 Hz high, 3e-6 of a cycle over the 100 ns frame
    directory, _ = runs
    assert "off its bin" in refused(intercept(directory, "twotone_off_bin.raw"))


def test_stated_tone_off_its_bin_is_refused(runs):
    directory, _ = runs
    assert "off its bin" in refused(intercept(directory, "twotone_off_bin.raw", "2.43e9,2.4500000300e9"))


def test_tones_other_than_the_source_are_refused(runs):
    directory, _ = runs
    assert "away from" in refused(intercept(directory, "twotone_cubic.raw", "2.42e9,2.46e9"))


def test_damaged_records_are_refused(runs):
    directory, _ = runs
    assert "no such file" in refused(intercept(directory, "absent.raw"))
    for damaged in damaged_files(directory / "twotone_cubic.raw", directory):
        assert str(damaged) in refused(intercept(directory, damaged.name))


@pytest.mark.parametrize(
    "arguments, reason",
    [
        (["--tones", "2.43e9", *WINDOW], "two comma-separated"),
        (["--tones", "2.43e9,2.43e9", *WINDOW], "distinct"),
        (["--tones", "2.43e9,2.45e9", "--frame", "100e-9", "--settle", "50e-9"], "no whole frame"),
        (["--tones", "2.43e9,2.45e9", "--frame", "0", "--settle", "5e-9"], "positive"),
        (["--tones", "2.43e9,2.45e9", "--frame", "100e-9"], "settle"),
    ],
)
def test_bad_arguments_are_refused(runs, arguments, reason):
    directory, _ = runs
    assert reason in refused(measure("twotone", directory / "twotone_cubic.raw", *arguments))
