import math

import pytest

from conftest import simulate
from meas.model import cubic_term, follower_probe, follower_swing
from meas.raw import MeasError

SOURCE = 50.0
FEEDBACK = 200.0
GAIN = 4.0
FOLLOWER_CUBIC = 23.7

# rfin over the source emf, and the loop's cubic seen at rfin:
# the follower's c v^3 returns through the feedback resistor, so a tone of
# amplitude v at rfin changes by -3/4 c A^3 / (RF/Rs + 1 + A) v^2
RFIN_PER_EMF = (1 / SOURCE) / (1 / SOURCE + (1 + GAIN) / FEEDBACK)
LOOP_CUBIC = 0.75 * FOLLOWER_CUBIC * GAIN**3 / (FEEDBACK / SOURCE + 1 + GAIN)


def available_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * SOURCE) / 1e-3)


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    directory = tmp_path_factory.mktemp("model")
    simulate("model_loop.sp", directory, name="follower", cubic=FOLLOWER_CUBIC)
    simulate("model_loop.sp", directory, name="linear", cubic=0)
    return directory


def fit(directory, name, rfin_per_emf=RFIN_PER_EMF):
    return cubic_term(directory / f"{name}_m40.raw", directory / f"{name}_m33.raw", rfin_per_emf)


def test_follower_in_the_loop_gives_its_intercept(loops):
    cubic, angle, intercept, _ = fit(loops, "follower")
    expected = available_dbm(math.sqrt(1 / LOOP_CUBIC) / RFIN_PER_EMF)
    assert expected == pytest.approx(-10, abs=0.5)
    assert intercept == pytest.approx(expected, abs=0.1)
    assert cubic == pytest.approx(LOOP_CUBIC, rel=0.02)
    assert abs(angle) == pytest.approx(180, abs=1)


def test_cubic_scales_with_rfin_per_emf(loops):
    cubic, _, intercept, _ = fit(loops, "follower", RFIN_PER_EMF / 2)
    reference, _, same, _ = fit(loops, "follower")
    assert cubic == pytest.approx(4 * reference, rel=1e-9)
    assert intercept == pytest.approx(same, abs=1e-9)


def test_linear_loop_has_no_cubic_term(loops):
    cubic, _, intercept, current = fit(loops, "linear")
    assert cubic == 0
    assert math.isinf(intercept)
    assert current == pytest.approx(14.159e-3 / (SOURCE + FEEDBACK / (1 + GAIN)), rel=1e-3)


def test_input_current_at_the_fit_level(loops):
    *_, current = fit(loops, "follower")
    assert current == pytest.approx(14.159e-3 / (SOURCE + FEEDBACK / (1 + GAIN)), rel=0.01)


def test_levels_given_the_wrong_way_round_are_refused(loops):
    with pytest.raises(MeasError, match="not above"):
        cubic_term(loops / "follower_m33.raw", loops / "follower_m40.raw", RFIN_PER_EMF)


def test_follower_swing_in_the_frames_only(tmp_path):
    simulate("follower.sp", tmp_path)
    swing, bias = follower_swing(tmp_path / "follower.raw")
    assert bias == pytest.approx(5e-4, rel=1e-3)
    assert swing == pytest.approx(2e-4, rel=1e-3)


def test_follower_current_that_is_not_positive_is_refused(tmp_path):
    simulate("follower.sp", tmp_path)
    with pytest.raises(MeasError, match="is not positive"):
        follower_swing(tmp_path / "reversed.raw")


def test_follower_fingers_are_found_by_their_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* hinlna_fb, extracted by Magic\n"
        ".subckt hinlna_core rfin out vbp vcas vdda vss\n"
        "X0 x rfin vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
        ".ends hinlna_core\n"
        ".subckt hinlna_fb out fs fbk rfin vdda vss\n"
        "X0 vdda out fs fs sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15\n"
        "X7 fs out vdda fs sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15\n"
        "X8 fs vss vss sky130_fd_pr__res_high_po_5p73 l=22\n"
        ".ends hinlna_fb\n"
    )
    saved, total = follower_probe(netlist)
    names = [f"@m.xdut.xopen.xfb.{name}.msky130_fd_pr__nfet_01v8_lvt[id]" for name in ("x0", "x7")]
    assert saved == " ".join(names)
    assert total == " + ".join(names)

    netlist.write_text(netlist.read_text().replace("fs out vdda", "fs rfin vdda").replace("vdda out fs", "vdda rfin fs"))
    with pytest.raises(MeasError, match="no transistor with its gate on out"):
        follower_probe(netlist)
