import pytest

from conftest import figures, measure, refused

TIED = """* follower, extracted by Magic
.subckt hinlna_fb out fs fbk rfin vdda vss
X0 vdda out fs fs sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 fbk rfin vss sky130_fd_pr__res_high_po_5p73 l=1.4
Cw0 fs vdda 2.38075e-14
.ends hinlna_fb
"""

UNTIED = """* follower, extracted by Magic
.subckt hinlna_fb out fs fbk rfin vdda vss
X0 vdda out fs fs sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 fs well_n7_625_n4_58_dw 1.30836e-14
Cw1 vss well_n7_625_n4_58_dw 2.08073e-14
Rfloat0 well_n7_625_n4_58_dw 0 1e15
.ends hinlna_fb
"""

LOG = """Loading "../../layout/hinlna_fb.tcl" from command line.
hinlna_fb pwell area 93.65 um2 perimeter 40.58 um
hinlna_fb dnwell area 139.69 um2 perimeter 48.82 um
   Generating output for cell hinlna_fb
"""

MACRO = """* macro
.subckt hinlna_open rfin rfout en ibias vdd vss fs fbk
xfb out fs fbk rfin vdda vss hinlna_fb
xdpwfb fs vdda hinlna_pw2dn area=93.65 perim=40.58
xdnwfb vss vdda hinlna_ps2dn area=139.69
+ perim=48.82
.ends hinlna_open
"""


def wells(tmp_path, netlist=TIED, log=LOG, macro=MACRO, pwell="xdpwfb"):
    files = {"netlist": netlist, "log": log, "macro": macro}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return measure(
        "wells", "--cell", "hinlna_fb", "--log", tmp_path / "log", "--pwell", pwell, "--dnwell", "xdnwfb",
        "--macro", tmp_path / "macro", "--netlist", tmp_path / "netlist",
    )


def test_tied_wells_of_the_drawn_size(tmp_path):
    assert figures(wells(tmp_path)) == {"floating_wells": 0, "junction_error_pct": 0}


def test_untied_well_is_counted_and_named(tmp_path):
    completed = wells(tmp_path, netlist=UNTIED)
    assert figures(completed)["floating_wells"] == 1
    assert "well_n7_625_n4_58_dw" in completed.stderr


def test_two_floating_wells(tmp_path):
    netlist = UNTIED.replace(".ends", "Rfloat1 well_n2_dw 0 1e+15\n.ends")
    assert figures(wells(tmp_path, netlist=netlist))["floating_wells"] == 2


def test_floating_well_in_another_cell_is_not_counted(tmp_path):
    netlist = TIED + UNTIED.replace("hinlna_fb", "hinlna_buf")
    assert figures(wells(tmp_path, netlist=netlist))["floating_wells"] == 0


@pytest.mark.parametrize(
    "old, new, error",
    [
        ("area=93.65", "area=600", 100 * (600 - 93.65) / 93.65),
        ("perim=48.82", "perim=48.33", 100 * 0.49 / 48.82),
        ("area=139.69", "area=139.69u", 100.0),
    ],
)
def test_junction_away_from_the_drawn_well(tmp_path, old, new, error):
    result = figures(wells(tmp_path, macro=MACRO.replace(old, new)))
    assert result["junction_error_pct"] == pytest.approx(error, rel=1e-4)


@pytest.mark.parametrize(
    "changes, message",
    [
        (dict(netlist=TIED.replace("hinlna_fb", "hinlna_core")), "no subcircuit hinlna_fb"),
        (dict(log=LOG.replace("dnwell", "nwell")), "no dnwell area"),
        (dict(log=LOG + LOG), "twice"),
        (dict(macro=MACRO.replace("xdnwfb", "xdnwbuf")), "no junction xdnwfb"),
        (dict(macro=MACRO.replace("hinlna_pw2dn", "hinlna_ps2dn")), "expected hinlna_pw2dn"),
        (dict(macro=MACRO.replace(" perim=40.58", "")), "no area and perim"),
        (dict(pwell="xdpwbuf"), "no junction xdpwbuf"),
    ],
)
def test_incomplete_inputs_are_refused(tmp_path, changes, message):
    assert message in refused(wells(tmp_path, **changes))


def test_missing_netlist_is_refused(tmp_path):
    wells(tmp_path)
    completed = measure(
        "wells", "--cell", "hinlna_fb", "--log", tmp_path / "log", "--pwell", "xdpwfb", "--dnwell", "xdnwfb",
        "--macro", tmp_path / "macro", "--netlist", tmp_path / "absent",
    )
    assert "cannot be read" in refused(completed)
