import math

import pytest

import meas.model
from conftest import simulate
from meas.model import CARRIER, LEAK_RESISTANCE, input_branch, small_signal
from meas.raw import MeasError
from test_raw import damaged_files

RAW_FILES = ("op", "ac", "output", "noise")

IDEAL = dict(
    input_resistance=47.5,
    input_inductance=1.62e-9,
    input_bias=0.655,
    ibias_resistance=61.9e3,
    gain=12.8,
    pole_frequency=1.09e9,
    output_conductance=14.2e-3,
    output_capacitance=11.5e-15,
    output_bias=0.571,
    quiescent_current=4.35e-3,
)

# thermal noise of rnoise at the deck's 27 C, in series with the gain's
# controlling input, so it reaches rfout exactly as rfin does
NOISE_RESISTANCE = 40.0
INPUT_NOISE = math.sqrt(4 * 1.380649e-23 * 300.15 * NOISE_RESISTANCE)

EXPECTED = dict(
    IDEAL, input_noise=INPUT_NOISE, input_capacitance=0, input_leak_resistance=LEAK_RESISTANCE, second_pole_frequency=0
)

# port of the bench
SOURCE = 50.0
COUPLING = 10e-12
PAD = 200e-15


def rfin_per_emf():
    omega = 2 * math.pi * CARRIER
    macro = IDEAL["input_resistance"] + 1j * omega * IDEAL["input_inductance"]
    shunt = 1 / (1 / macro + 1j * omega * PAD)
    return abs(shunt / (shunt + SOURCE + 1 / (1j * omega * COUPLING)))


def run_deck(factory, name, **changes):
    directory = factory.mktemp(name)
    # a second pole far above the carrier stands for none
    values = dict(IDEAL, tank_capacitance=0, noise_resistance=NOISE_RESISTANCE, polarity=-1, name="model_small",
                  second_pole=1e15)
    values.update(changes)
    simulate("model_small.sp", directory, **values)
    return directory


def fit(directory, **paths):
    files = {name: directory / f"{name}.raw" for name in RAW_FILES}
    files.update(paths)
    return small_signal(*(files[name] for name in RAW_FILES))


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_deck(tmp_path_factory, "ideal")


@pytest.fixture(scope="module")
def ideal_fit(ideal):
    return fit(ideal)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_fitted_parameter(ideal_fit, name):
    parameters, _ = ideal_fit
    assert parameters[name] == pytest.approx(EXPECTED[name], rel=1e-3)


def test_fit_returns_exactly_the_model_parameters(ideal_fit):
    parameters, _ = ideal_fit
    assert sorted(parameters) == sorted(EXPECTED)


def test_rfin_per_emf_from_the_port(ideal_fit):
    _, ratio = ideal_fit
    assert ratio == pytest.approx(rfin_per_emf(), rel=1e-3)


def series_branch(resistance, inductance, capacitance):
    omega = 2 * math.pi * CARRIER
    branch = resistance + 1j * omega * inductance
    if capacitance > 0:
        branch += LEAK_RESISTANCE / (1 + 1j * omega * LEAK_RESISTANCE * capacitance)
    return branch


def test_capacitive_input_is_fitted_with_a_series_capacitor(tmp_path_factory):
    # 5 pF across the inductance puts its resonance near 1.77 GHz, so the
    # input is capacitive at the carrier
    directory = run_deck(tmp_path_factory, "capacitive", tank_capacitance=5e-12)
    parameters, _ = fit(directory)
    omega = 2 * math.pi * CARRIER
    inductive = 1j * omega * IDEAL["input_inductance"]
    expected = IDEAL["input_resistance"] + inductive / (1 - omega**2 * IDEAL["input_inductance"] * 5e-12)
    assert expected.imag < 0
    assert parameters["input_inductance"] == 0
    assert parameters["input_capacitance"] > 0
    branch = series_branch(parameters["input_resistance"], 0, parameters["input_capacitance"])
    assert abs(branch - expected) < 1e-3 * abs(expected)


@pytest.mark.parametrize("impedance", [170 - 7j, 68 - 40j, 50.4 - 0.01j, 45 + 12j, 80 + 0j])
def test_input_branch_gives_the_impedance_back(impedance):
    resistance, inductance, capacitance = input_branch(impedance, 2 * math.pi * CARRIER)
    assert resistance > 0 and inductance >= 0 and capacitance >= 0
    assert (capacitance > 0) == (impedance.imag < 0)
    assert (inductance > 0) == (impedance.imag > 0)
    assert series_branch(resistance, inductance, capacitance) == pytest.approx(impedance, rel=1e-9, abs=1e-9)


def test_capacitor_carries_the_current_and_not_its_leak():
    # 170 - j7 Ohm, the replica fault's input at ss_hot, wants about 9.3 pF
    _, _, capacitance = input_branch(170 - 7j, 2 * math.pi * CARRIER)
    assert capacitance == pytest.approx(1 / (2 * math.pi * CARRIER * 7), rel=1e-3)


@pytest.mark.parametrize(
    "impedance, message",
    [(-5 + 3j, "no positive resistance"), (20 - 600j, "too capacitive"), (0.01 - 100j, "leaves no resistance")],
)
def test_input_that_no_branch_holds_is_refused(impedance, message):
    with pytest.raises(MeasError, match=message):
        input_branch(impedance, 2 * math.pi * CARRIER)


def test_gain_lagging_beyond_one_pole_takes_two(tmp_path_factory):
    # two equal poles at 1 GHz lag by 135 degrees at the carrier
    directory = run_deck(tmp_path_factory, "two_poles", pole_frequency=1e9, second_pole=1e9)
    parameters, _ = fit(directory)
    assert parameters["pole_frequency"] == pytest.approx(1e9, rel=1e-3)
    assert parameters["second_pole_frequency"] == pytest.approx(1e9, rel=1e-3)
    assert parameters["gain"] == pytest.approx(IDEAL["gain"], rel=1e-3)


def test_non_inverting_gain_is_refused(tmp_path_factory):
    directory = run_deck(tmp_path_factory, "non_inverting", polarity=1)
    with pytest.raises(MeasError, match="does not fit one pole"):
        fit(directory)


def test_squared_noise_density_is_refused(ideal):
    with pytest.raises(MeasError, match="not a voltage density"):
        fit(ideal, noise=ideal / "noise_squared.raw")


@pytest.mark.parametrize("name", RAW_FILES)
def test_damaged_raw_file_is_refused(ideal, tmp_path, name):
    damaged = damaged_files(ideal / f"{name}.raw", tmp_path) + [tmp_path / "absent.raw"]
    for path in damaged:
        with pytest.raises(MeasError) as refusal:
            fit(ideal, **{name: path})
        assert str(path) in str(refusal.value)


BROKEN_DECKS = {
    "missing_include": ".include absent.spice\nr1 a 0 1k\nv1 a 0 1\n",
    "unknown_element": "r1 a 0 1k\nv1 a 0 1\nqbroken a b\n",
    # ngspice exits with 0 here, so only the log tells
    "missing_vector": "r1 a 0 1k\nv1 a 0 1\n",
}


@pytest.mark.parametrize("case", sorted(BROKEN_DECKS))
def test_ngspice_error_names_the_log(tmp_path, monkeypatch, case):
    decks = tmp_path / "decks"
    decks.mkdir()
    vector = "v(b)" if case == "missing_vector" else "v(a)"
    body = f".control\nop\nwrite op.raw {vector}\n.endc\n.end\n"
    (decks / "broken.sp").write_text(f"broken deck\n{BROKEN_DECKS[case]}{body}")
    monkeypatch.setattr(meas.model, "DECKS", decks)

    with pytest.raises(MeasError, match=r"ngspice failed .*see broken\.log"):
        meas.model.simulate("broken", tmp_path / "run")
    assert (tmp_path / "run" / "broken.log").is_file()


def test_unfilled_field_is_refused(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("broken deck\nv1 a 0 ${level}\n.end\n")
    monkeypatch.setattr(meas.model, "DECKS", tmp_path)
    with pytest.raises(MeasError, match="unfilled field 'level'"):
        meas.model.simulate("broken", tmp_path / "run")
