import math

import pytest

from conftest import CASES, figures, measure, refused, simulate
from meas.raw import read


@pytest.mark.parametrize("name", ["pad3.raw", "pad3_ascii.raw"])
def test_3db_pad(runs, name):
    directory, _ = runs
    assert read(directory / name).kind("inoise_spectrum") == "voltage-density"
    result = figures(measure("noise", directory / name))
    assert result["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.05)


def test_6db_pad_written_as_squared_density(runs):
    directory, _ = runs
    raw = read(directory / "pad6.raw")
    assert raw.kind("inoise_spectrum") == "voltage^2-density"
    assert raw.axis("frequency").size == 5
    result = figures(measure("noise", directory / "pad6.raw"))
    assert result["nf_db"] == pytest.approx(10 * math.log10(4), abs=0.05)


def test_integrated_noise_plot_is_refused(runs):
    directory, _ = runs
    assert "integrated noise" in refused(measure("noise", directory / "pad6_total.raw"))


def test_source_resistor_alone_at_290_kelvin(runs):
    directory, _ = runs
    result = figures(measure("noise", directory / "source_only.raw"))
    assert result["nf_db"] == pytest.approx(0.0, abs=0.01)


def test_noiseless_source_adds_the_290_kelvin_source(runs):
    directory, _ = runs
    result = figures(measure("noise", "--noiseless-source", directory / "quiet_290.raw"))
    assert result["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.05)


def test_noiseless_source_keeps_the_pad_temperature(runs):
    # a pad at 85 C adds (L - 1) T / T0 of noise, so NF sits above the 3 dB of a 290 K pad
    directory, _ = runs
    result = figures(measure("noise", "--noiseless-source", directory / "quiet_358.raw"))
    assert result["nf_db"] == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=0.05)


@pytest.fixture(scope="module")
def two_resistors(tmp_path_factory):
    directory = tmp_path_factory.mktemp("shares")
    simulate("noise_shares.sp", directory)
    return directory


@pytest.mark.parametrize(
    "name, kind",
    [("shares.raw", "voltage-density"), ("shares_ascii.raw", "voltage-density"), ("shares_squared.raw", "voltage^2-density")],
)
def test_shares_of_two_resistors_add_in_power(two_resistors, name, kind):
    # added as densities the two would read 0.88 and 0.62
    assert read(two_resistors / name).kind("onoise_spectrum") == kind
    result = figures(measure("noise_shares", two_resistors / name, "--netlist", CASES / "noise_shares.sp"))
    assert result["share_r1"] == pytest.approx(1.0, rel=1e-4)
    assert result["share_r2"] == pytest.approx(0.5, rel=1e-4)
    assert result["f_minus_one"] == pytest.approx(1.5, rel=1e-4)
    assert result["share_r1"] + result["share_r2"] == pytest.approx(result["f_minus_one"], rel=1e-5)
    assert result["nf_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-3)


def test_shares_that_miss_a_device_are_refused(two_resistors):
    message = refused(measure("noise_shares", two_resistors / "shares_r1_only.raw", "--netlist", CASES / "noise_shares.sp"))
    assert "add up to" in message


def test_truncated_summary_is_refused(two_resistors, tmp_path):
    damaged = tmp_path / "short.raw"
    damaged.write_bytes((two_resistors / "shares.raw").read_bytes()[:-12])
    assert "the header says" in refused(measure("noise_shares", damaged, "--netlist", CASES / "noise_shares.sp"))


def test_noise_without_a_summary_is_refused(runs):
    directory, _ = runs
    message = refused(measure("noise_shares", directory / "pad3.raw", "--netlist", CASES / "noise_pad.sp"))
    assert "no device noise" in message


def test_device_outside_the_netlist_is_refused(two_resistors, tmp_path):
    deck = tmp_path / "other.sp"
    deck.write_text("other deck\nr1 a b 50\n.end\n")
    assert "not in the netlist" in refused(measure("noise_shares", two_resistors / "shares.raw", "--netlist", deck))


def test_devices_are_grouped_by_their_nets(tmp_path):
    simulate("noise_roles.sp", tmp_path)
    result = figures(measure("noise_shares", tmp_path / "roles.raw", "--netlist", CASES / "noise_roles.sp"))
    assert set(result) == {"f_minus_one", "nf_db", "share_rf", "share_rs", "share_bias", "share_other"}
    assert result["share_other"] == 0
    assert result["share_rf"] > result["share_bias"] > 0
    total = result["share_rf"] + result["share_rs"] + result["share_bias"]
    assert total == pytest.approx(result["f_minus_one"], rel=1e-5)
