import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from meas import wiring

LEAVES = ["hinlna_core", "hinlna_fb", "hinlna_buf", "hinlna_bias", "hinlna_pdctl"]
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def extracted():
    # signoff extract runs magic and netgen on the drawn cells; a missing tool or
    # layout fails here rather than skipping the comparison
    for cell in ["hinlna_top"] + LEAVES:
        completed = subprocess.run(
            ["signoff", "extract", f"signoff/{cell}.toml"], cwd=ROOT, capture_output=True, text=True, timeout=600
        )
        assert completed.returncode == 0, f"signoff extract {cell} failed:\n{completed.stdout}\n{completed.stderr}"
        assert (EXTRACTED / f"{cell}.spice").is_file()
    return EXTRACTED


def check(spice, extracted):
    command = [sys.executable, "-m", "meas.wiring", "--top", str(extracted / "hinlna_top.spice"),
               "--netlist", str(ROOT / "spice" / "hinlna_top.spice"), "--spice", str(spice)]
    for cell in LEAVES:
        command += ["--leaf", f"{cell}={extracted / (cell + '.spice')}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_wire_loads_cover_the_drawn_macro(extracted):
    completed = check(ROOT / "spice" / "hinlna.spice", extracted)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "wiring_short = 0" in completed.stdout


def test_a_lowered_load_on_out_is_caught(extracted, tmp_path):
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    patch = ROOT / "tests" / "faults" / "out_load_low.patch"
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    completed = check(tmp_path / "spice" / "hinlna.spice", extracted)
    assert completed.returncode == 1, completed.stdout + completed.stderr
    assert "short: load out" in completed.stdout


def write(path, text):
    path.write_text(text)
    return path


def test_wire_load_is_the_top_less_its_leaves(tmp_path):
    leaf = write(tmp_path / "leaf.spice", ".subckt leaf a b vss\nCw0 a vss 3e-15\nCw1 a n 1e-15\n.ends\n")
    top = write(tmp_path / "top.spice", ".subckt hinlna_top p vss\nCw0 p vss 5e-15\nCw1 p x1_n 1.5e-15\n"
                "Cw2 q p 2e-15\n.ends\n")
    netlist = write(tmp_path / "net.spice", ".subckt hinlna_top p vss\nx1 p q vss leaf\n.ends\n")
    drawn = wiring.drawn_wiring(top, {"leaf": leaf}, netlist)
    loads, couplings = wiring.summarise(drawn, wiring.macro_nets(netlist))
    assert loads["p"] == pytest.approx(2.5e-15)
    assert couplings[("p", "q")] == pytest.approx(2e-15)


def test_short_only_beyond_the_slack():
    drawn = ({"out": 7e-15}, {("out", "rfin"): 3e-15})
    assert wiring.shortfalls(drawn, ({"out": 5.1e-15}, {("out", "rfin"): 1.1e-15})) == []
    short = wiring.shortfalls(drawn, ({"out": 4.9e-15}, {}))
    assert [(kind, name) for kind, name, _, _ in short] == [("load", "out"), ("coupling", "out-rfin")]


def test_unreadable_capacitance_fails():
    with pytest.raises(wiring.MeasError):
        wiring.value("3 fF")
