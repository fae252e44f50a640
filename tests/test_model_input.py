import math
import subprocess

import pytest

from conftest import ROOT, simulate
from meas.model import CARRIER, LEAK_RESISTANCE, input_branch
from meas.raw import read


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("osdi") / "hinlna.osdi"
    completed = subprocess.run(
        ["openvaf", str(ROOT / "model" / "hinlna.va"), "-o", str(path)], capture_output=True, text=True, timeout=120
    )
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return path


@pytest.mark.parametrize("impedance", [170 - 7j, 68 - 40j, 50.4 + 12.3j])
def test_model_input_is_the_fitted_impedance(osdi, tmp_path, impedance):
    resistance, inductance, capacitance = input_branch(impedance, 2 * math.pi * CARRIER)
    simulate(
        "model_input.sp", tmp_path, name="input", osdi=osdi, resistance=resistance, inductance=inductance,
        capacitance=capacitance,
    )
    sweep = read(tmp_path / "input_ac.raw")
    measured = complex(sweep.complex("v(rfin)")[0] / sweep.complex("i(vinmeter)")[0])
    assert measured == pytest.approx(impedance, rel=1e-6)

    # the leak keeps rfin at its bias behind the coupling capacitor
    assert read(tmp_path / "input_op.raw").real("v(rfin)")[0] == pytest.approx(0.65, abs=1e-6)


def test_leak_is_far_above_the_reactance(osdi):
    _, _, capacitance = input_branch(170 - 7j, 2 * math.pi * CARRIER)
    assert 1 / (2 * math.pi * CARRIER * capacitance) < LEAK_RESISTANCE / 100
