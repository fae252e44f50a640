import pytest

from conftest import measure, refused
from meas.table import BEGIN, END

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

LIMITS = """
kind = "models"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "ss_cold"
process = "ss"
[[corner]]
name = "ss_hot"
process = "ss"
[[corner]]
name = "ff_cold"
process = "ff"
[[corner]]
name = "ff_hot"
process = "ff"
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"
[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 10
unit = "dB"
samples = 3
[[spec]]
name = "s11"
figure = "ac.s11_db"
max = -8
unit = "dB"
[[spec]]
name = "s11_stretch"
figure = "ac.s11_db"
max = -10
unit = "dB"
stretch = true
[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5
unit = "dB"
[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
[[spec]]
name = "power"
figure = "wake.power_mw"
max = 17
unit = "mW"
corners = ["tt"]
"""

DRAWN = """
[library]
cells = ["hinlna_core", "hinlna_bias"]
[[cell]]
name = "hinlna_core"
layout = "build/layout/hinlna_core.gds"
"""

UNDRAWN = """
[library]
cells = ["hinlna_core", "hinlna_bias"]
"""

ALL_DRAWN = """
[library]
cells = ["hinlna_core", "hinlna_bias"]
layout = "build/layout/{cell}.gds"
"""

LABELS = {
    "gain": "gain at 2.44 GHz (dB)",
    "s11": "S11, 2.40 to 2.48 GHz (dB)",
    "s11_stretch": "S11, 2.40 to 2.48 GHz, stretch goal (dB)",
}

README = f"# hinlna\n\n## Results\n\nAbove.\n\n{BEGIN}\nold table\n{END}\n\nBelow.\n"


def values(*rows, netlist="schematic"):
    lines = ["row,where,value,unit,netlist"]
    for name, unit, figures in rows:
        places = CORNERS if isinstance(figures, list) else figures
        items = zip(places, figures) if isinstance(figures, list) else figures.items()
        lines += [f"{name},{where},{value},{unit},{netlist}" for where, value in items]
    return "\n".join(lines) + "\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "hinlna.limits.toml").write_text(LIMITS)
    (tmp_path / "hinlna.toml").write_text(f'include = "{tmp_path / "hinlna.limits.toml"}"\n' + DRAWN)
    (tmp_path / "README.md").write_text(README)
    return tmp_path


def tabulate(project, text):
    if text is not None:
        (project / "values.csv").write_text(text)
    return measure(
        "table", project / "values.csv", "--config", project / "hinlna.toml",
        "--rst", project / "results.rst", "--readme", project / "README.md",
    )


def table(project, text):
    completed = tabulate(project, text)
    assert completed.returncode == 0, completed.stderr
    readme = (project / "README.md").read_text()
    lines = readme[readme.index(BEGIN) : readme.index(END)].splitlines()
    assert lines[2] == "| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst | where | mark | met |"
    found = {}
    for line in lines[4:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0]] = dict(zip(["limit", *CORNERS, "worst", "where", "mark", "met"], cells[1:]))
    return found


@pytest.mark.parametrize(
    "name, figures, worst, where",
    [
        ("gain", [11, 12, 13, 14, 15], "11.00", "tt"),
        ("gain", [11, 15, 14, 13, 12], "11.00", "tt"),
        ("gain", [15, 14, 13, 12, 11], "11.00", "ff_hot"),
        ("gain", [12, 13, 14, 15, 11], "11.00", "ff_hot"),
        ("gain", [12, 13, 11, 14, 15], "11.00", "ss_hot"),
        ("gain", [15, 14, 11, 13, 12], "11.00", "ss_hot"),
        ("s11", [-9, -10, -11, -12, -13], "-9.000", "tt"),
        ("s11", [-9, -13, -12, -11, -10], "-9.000", "tt"),
        ("s11", [-13, -12, -11, -10, -9], "-9.000", "ff_hot"),
        ("s11", [-10, -11, -12, -13, -9], "-9.000", "ff_hot"),
        ("s11", [-10, -11, -9, -12, -13], "-9.000", "ss_hot"),
        ("s11", [-13, -12, -9, -11, -10], "-9.000", "ss_hot"),
    ],
    ids=[
        f"{kind}_{place}_{order}"
        for kind in ("min", "max") for place in ("first", "last", "inside") for order in ("rising", "falling")
    ],
)
def test_worst_corner(project, name, figures, worst, where):
    row = table(project, values((name, "dB", figures)))[LABELS[name]]
    assert [row[corner] for corner in CORNERS] == [f"{value:#.4g}" for value in figures]
    assert (row["worst"], row["where"], row["met"]) == (worst, where, "yes")


@pytest.mark.parametrize(
    "name, figures, limit, met",
    [
        ("gain", [11, 12, 9.5, 14, 15], "at least 10", "no"),
        ("s11", [-9, -10, -7.5, -12, -13], "at most -8", "no"),
        ("s11_stretch", [-11, -12, -10.5, -11, -13], "at most -10", "yes (stretch)"),
        ("s11_stretch", [-11, -12, -9.5, -11, -13], "at most -10", "no (stretch)"),
    ],
    ids=["min_missed", "max_missed", "stretch_met", "stretch_missed"],
)
def test_met(project, name, figures, limit, met):
    row = table(project, values((name, "dB", figures)))[LABELS[name]]
    assert (row["limit"], row["where"], row["met"]) == (limit, "ss_hot", met)


def test_worst_sample(project):
    figures = {"tt sample 1": 12, "tt sample 2": 10.5, "tt sample 3": 11}
    row = table(project, values(("gain_mismatch", "dB", figures)))["gain at 2.44 GHz over 3 mismatch samples (dB)"]
    assert row["tt"] == "10.50 to 12.00"
    assert [row[corner] for corner in CORNERS[1:]] == ["", "", "", ""]
    assert (row["worst"], row["where"], row["met"]) == ("10.50", "tt sample 2", "yes")


def test_row_at_one_corner(project):
    row = table(project, values(("power", "mW", {"tt": 8.1})))["supply power, settled (mW)"]
    assert (row["limit"], row["tt"], row["ss_cold"]) == ("at most 17 at tt", "8.100", "")
    assert (row["worst"], row["where"]) == ("8.100", "tt")


def test_not_measured(project):
    found = table(project, values(("gain", "dB", [11, 12, 13, 14, 15])))
    assert found["NF at 2.44 GHz (dB)"] == {
        "limit": "at most 5", **dict.fromkeys(CORNERS, ""),
        "worst": "", "where": "", "mark": "", "met": "not measured",
    }
    assert found[LABELS["s11_stretch"]]["met"] == "not measured (stretch)"


@pytest.mark.parametrize(
    "cells, netlist, mark",
    [(DRAWN, "schematic", "extracted"), (DRAWN, "layout", "extracted"), (UNDRAWN, "schematic", "schematic"),
     (UNDRAWN, "layout", "extracted")],
    ids=["drawn_schematic", "drawn_layout", "undrawn_schematic", "undrawn_layout"],
)
def test_marks(project, cells, netlist, mark):
    (project / "hinlna.toml").write_text(f'include = "{project / "hinlna.limits.toml"}"\n' + cells)
    text = values(("gain", "dB", [11, 12, 13, 14, 15]), ("iip3", "dBm", [-9, -8, -9.5, -8, -8.5]), netlist=netlist)
    found = table(project, text)
    assert found[LABELS["gain"]]["mark"] == mark
    assert found["IIP3 at 2.44 GHz (dBm)"]["mark"] == "model"
    readme = (project / "README.md").read_text()
    assert ("A figure marked extracted was simulated with hinlna_core from its layout" in readme) == (cells == DRAWN)


def test_every_cell_drawn(project):
    (project / "hinlna.toml").write_text(f'include = "{project / "hinlna.limits.toml"}"\n' + ALL_DRAWN)
    found = table(project, values(("gain", "dB", [11, 12, 13, 14, 15]), netlist="configured"))
    assert found[LABELS["gain"]]["mark"] == "extracted"
    readme = (project / "README.md").read_text()
    assert "simulated with hinlna_core and hinlna_bias from their layouts. " in readme
    assert "on their schematics" not in readme


def test_outputs(project):
    table(project, values(("gain", "dB", [11, 12, 13, 14, 15])))
    readme = (project / "README.md").read_text()
    assert readme.startswith("# hinlna\n\n## Results\n\nAbove.\n\n" + BEGIN + "\n")
    assert readme.endswith(END + "\n\nBelow.\n")
    assert "old table" not in readme
    origin = f"from {project / 'values.csv'} of `signoff run {project / 'hinlna.toml'}`."
    assert readme.split(END)[0].strip().endswith(f"Generated by `make results` {origin}")

    rst = (project / "results.rst").read_text()
    assert rst.startswith(".. generated by make results (meas/table.py)")
    assert "   * - gain at 2.44 GHz (dB)\n     - at least 10\n     - 11.00\n" in rst
    assert rst.strip().endswith(origin.replace("`", "``"))

    # a second run replaces its own table and nothing else
    table(project, values(("gain", "dB", [11, 12, 13, 14, 15])))
    assert (project / "README.md").read_text() == readme


GOOD = "gain,tt,14,dB,schematic\n"
GAIN = [11, 12, 13, 14, 15]


@pytest.mark.parametrize(
    "text, reason",
    [
        (None, "no such file"),
        ("", "empty file"),
        ("row,where,value,unit\n" + GOOD, "header"),
        ("row,where,value,unit,netlist\n", "holds no figures"),
        (values(("gain", "dB", GAIN)) + "gain,tt,14\n", "unparsed line 7"),
        (values(("gain", "dB", GAIN)).replace("\ngain,ss_hot", "\n\ngain,ss_hot"), "unparsed line 4"),
        (values(("gain", "dB", GAIN)).replace("13,", "fast,"), "not a number"),
        (values(("gain", "dB", GAIN)).replace("13,", "nan,"), "not a finite number"),
        (values(("gain", "dB", GAIN)).replace("13,", "inf,"), "not a finite number"),
        (values(("gain", "dB", GAIN)).replace("ss_hot", "nowhere"), "no corner nowhere"),
        (values(("gain", "dB", GAIN)).replace("gain,ss_hot", "gain_db,ss_hot"), "no row gain_db"),
        (values(("gain", "dB", GAIN)).replace("13,dB", "13,dBm"), "in 'dBm'"),
        (values(("gain", "dB", [11, 12, 13, 14, 15]), netlist="rc"), "unknown netlist"),
        (values(("gain", "dB", {"tt": 11, "ss_cold": 12, "ff_cold": 14, "ff_hot": 15})), "no figure at ss_hot"),
        (values(("gain", "dB", GAIN)) + GOOD, "given twice"),
        (values(("gain", "dB", {**dict(zip(CORNERS, GAIN)), "tt sample 1": 12})), "no figure at tt sample 1"),
        (values(("gain_mismatch", "dB", {"tt sample 1": 12, "tt sample 3": 11})), "no figure at tt sample 2"),
        (values(("gain_mismatch", "dB", {f"tt sample {n}": 12 for n in range(1, 5)})), "no figure at tt sample 4"),
        (values(("gain_mismatch", "dB", {"ss_hot sample 1": 12})), "not held at ss_hot"),
        (values(("power", "mW", {"tt": 8, "ss_hot": 9})), "not held at ss_hot"),
    ],
    ids=[
        "missing", "empty", "header", "header_only", "short_line", "blank_line", "not_a_number", "nan", "inf",
        "unknown_corner", "unknown_row", "wrong_unit", "unknown_netlist", "missing_corner", "twice",
        "sample_of_a_corner_row", "missing_sample", "extra_sample", "sample_elsewhere", "outside_its_corners",
    ],
)
def test_refused(project, text, reason):
    assert reason in refused(tabulate(project, text))
    assert (project / "README.md").read_text() == README
    assert not (project / "results.rst").exists()


@pytest.mark.parametrize(
    "readme",
    [README.replace(BEGIN + "\n", ""), README.replace(END + "\n", ""), f"{END}\n{BEGIN}\n", README + BEGIN + "\n"],
    ids=["no_start", "no_end", "out_of_order", "two_starts"],
)
def test_markers_are_needed(project, readme):
    (project / "README.md").write_text(readme)
    assert "README.md" in refused(tabulate(project, values(("gain", "dB", GAIN))))
    assert (project / "README.md").read_text() == readme


def test_row_without_a_label_is_refused(project):
    with open(project / "hinlna.limits.toml", "a") as limits:
        limits.write('[[spec]]\nname = "gain_at_3ghz"\nfigure = "ac.gain_3g_db"\nmin = 5\nunit = "dB"\n')
    assert "gain_at_3ghz has no label" in refused(tabulate(project, values(("gain", "dB", GAIN))))


def test_missing_include_is_refused(project):
    (project / "hinlna.limits.toml").unlink()
    assert "hinlna.limits.toml: no such file" in refused(tabulate(project, GOOD))
