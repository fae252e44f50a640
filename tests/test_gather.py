import pytest

from conftest import measure, refused

CONFIG = """
kind = "models"
[[corner]]
name = "hot"
[[corner]]
name = "cold"
[[bench]]
name = "ac"
post = "python3 -m meas.ac"
[[bench]]
name = "wake"
post = "python3 -m meas.settle"
[[bench]]
name = "headroom"
"""

NGSPICE = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 2079\n"

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"
[[spec]]
name = "gain_stretch"
figure = "ac.gain_db"
min = 30
stretch = true
[[spec]]
name = "s11"
figure = "ac.s11_db"
max = -8
unit = "dB"
[[spec]]
name = "power"
figure = "wake.power_mw"
max = 1
corners = ["tt"]
"""


def write_run(results, point, bench, text, deck=""):
    folder = results / point / bench / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(NGSPICE + deck)
    if text is not None:
        (folder / "post.log").write_text(text)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    results = tmp_path / "results"
    write_run(results, "hot", "ac", "gain_db = 12.5\ns11_db = -7.5\n")
    write_run(results, "cold", "ac", "gain_db = 9.5\ns11_db = -12\n")
    write_run(results, "hot", "wake", "meas.settle: a note\nwake_us = 0.2\npower_mw = 9\n")
    write_run(results, "cold", "wake", "wake_us = 0.3\npower_mw = 8\n")
    write_run(results, "hot", "headroom", None, "mp_margin_v = 0.2\n")
    write_run(results, "cold", "headroom", None, "mp_margin_v = 4e-2\n")
    return tmp_path


def gather(project, benches="ac,wake"):
    return measure(
        "gather", project / "results", "--config", project / "crossings.toml",
        "--limits", project / "limits.toml", "--benches", benches, "--table", project / "table.md",
    )


def test_table_marks_figures_outside_their_rows(project):
    completed = gather(project)
    assert completed.returncode == 0, completed.stderr
    lines = (project / "table.md").read_text().splitlines()
    assert lines[0] == "| Figure | Unit | Row | hot | cold |"
    assert "| ac.gain_db | dB | at least 10 | 12.5 | 9.5 (fails) |" in lines
    assert "| ac.s11_db | dB | at most -8 | -7.5 (fails) | -12 |" in lines

    # a row held at one corner only gives no bound at the crossings
    assert "| wake.power_mw |  |  | 9 | 8 |" in lines
    assert "- hot, wake: meas.settle: a note" in lines
    assert "ac.gain_db = 9.5 at cold" in completed.stderr


def test_missing_run_fails(project):
    (project / "results" / "cold" / "wake" / "spec" / "wake" / "cold" / "post.log").unlink()
    stderr = refused(gather(project))
    assert "cold/wake" in stderr and "no such file" in stderr
    assert "| wake.wake_us |  |  | 0.2 | none |" in (project / "table.md").read_text()


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "no figures"),
        ("gain_db = 12\nWarning: garbage\n", "unparsed line"),
        ("gain_db = fast\n", "not a number"),
        ("meas.ac: error: v(src) is zero\n", "error"),
    ],
)
def test_garbled_run_fails(project, text, reason):
    (project / "results" / "hot" / "ac" / "spec" / "ac" / "hot" / "post.log").write_text(text)
    assert reason in refused(gather(project))


def test_chosen_points(project):
    completed = measure(
        "gather", project / "results", "--config", project / "crossings.toml", "--limits", project / "limits.toml",
        "--benches", "ac", "--points", "cold", "--table", project / "table.md",
    )
    assert completed.returncode == 0, completed.stderr
    assert (project / "table.md").read_text().splitlines()[0] == "| Figure | Unit | Row | cold |"
    completed = measure(
        "gather", project / "results", "--config", project / "crossings.toml", "--limits", project / "limits.toml",
        "--benches", "ac", "--points", "nowhere", "--table", project / "table.md",
    )
    assert "no corner nowhere" in refused(completed)


def test_deck_figures_are_read_from_the_run_log(project):
    completed = gather(project, "headroom")
    assert completed.returncode == 0, completed.stderr
    assert "| headroom.mp_margin_v |  |  | 0.2 | 0.04 |" in (project / "table.md").read_text()


def test_deck_without_figures_fails(project):
    (project / "results" / "cold" / "headroom" / "spec" / "headroom" / "cold" / "run.log").write_text(NGSPICE)
    assert "holds no figures" in refused(gather(project, "headroom"))


def test_post_log_is_needed_beside_deck_figures(project):
    folder = project / "results" / "hot" / "ac" / "spec" / "ac" / "hot"
    (folder / "run.log").write_text(NGSPICE + "gain_db = 12\n")
    (folder / "post.log").unlink()
    assert "post.log: no such file" in refused(gather(project))


def test_unknown_bench_fails(project):
    assert "no bench tone" in refused(gather(project, "ac,tone"))


def test_missing_configuration_fails(project):
    (project / "crossings.toml").unlink()
    assert "no such file" in refused(gather(project))
