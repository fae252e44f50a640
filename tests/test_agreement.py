import pytest

from conftest import measure, refused

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# name, unit shown, its size in SI units, value at tt in that unit; every other
# corner adds its index, so that each corner and each row holds its own values
PARAMETERS = [
    ("input_resistance", "Ohm", 1, 51.8),
    ("input_inductance", "nH", 1e-9, 2.16),
    ("input_capacitance", "pF", 1e-12, 0),
    ("input_leak_resistance", "Ohm", 1, 1000),
    ("input_bias", "V", 1, 0.717),
    ("ibias_resistance", "kOhm", 1e3, 69.7),
    ("gain", "V/V", 1, 17.4),
    ("pole_frequency", "GHz", 1e9, 0.856),
    ("second_pole_frequency", "GHz", 1e9, 0),
    ("output_conductance", "mS", 1e-3, 14.8),
    ("output_capacitance", "fF", 1e-15, 0),
    ("output_bias", "V", 1, 0.658),
    ("input_noise", "nV/sqrt(Hz)", 1e-9, 0.709),
    ("quiescent_current", "mA", 1e-3, 3.58),
    ("cubic", "1/V^2", 1, 346),
    ("cubic_angle", "deg", 1, -108),
    ("carrier_frequency", "GHz", 1e9, 2.44),
    ("wake_time_constant", "ns", 1e-9, 34.6),
]

# printed name, label, unit, in the order of the table
FIGURES = [
    ("tone_gain_db", "tone gain at 2.44 GHz, model", "dB"),
    ("transistor_tone_gain_db", "tone gain at 2.44 GHz, transistors", "dB"),
    ("gain_error_db", "tone gain difference, absolute", "dB"),
    ("s11_db", "S11 highest over 2.40 to 2.48 GHz, model", "dB"),
    ("transistor_s11_db", "S11 highest over 2.40 to 2.48 GHz, transistors", "dB"),
    ("nf_db", "NF at 2.44 GHz, model", "dB"),
    ("transistor_nf_db", "NF at 2.44 GHz, transistors", "dB"),
    ("iip3_dbm", "IIP3, model two tones", "dBm"),
    ("single_tone_iip3_dbm", "IIP3, model single tones", "dBm"),
    ("transistor_iip3_dbm", "IIP3, transistor single tones", "dBm"),
    ("fit_input_current_ua", "peak input current at the fit level", "uA"),
    ("wake_us", "wake-up time, model", "us"),
    ("transistor_wake_us", "wake-up time, transistors", "us"),
    ("power_mw", "supply power settled, model", "mW"),
    ("transistor_power_mw", "supply power settled, transistors", "mW"),
    ("follower_bias_ua", "bias current of the follower MF", "uA"),
    ("fit_follower_swing_pct", "peak swing of MF's current at the fit level, share of its bias", "%"),
    ("follower_swing_m30_pct", "peak swing of MF's current at -30 dBm, share of its bias", "%"),
    ("transistor_iip3_m30_dbm", "IIP3, transistor single tones at -40 and -30 dBm", "dBm"),
    ("single_tone_iip3_m30_dbm", "IIP3, model single tones at -40 and -30 dBm", "dBm"),
]


def shown_parameter(name, corner):
    return dict((row[0], row[3]) for row in PARAMETERS)[name] + CORNERS.index(corner)


def figure(name, corner):
    index = [row[0] for row in FIGURES].index(name)
    value = 10 * (index + 1) + CORNERS.index(corner) + 0.5
    return -value if "s11" in name else value


def card(corner, order=None):
    sizes = {name: size for name, _, size, _ in PARAMETERS}
    names = order or [row[0] for row in PARAMETERS]
    lines = [".model hinlna_fitted hinlna"]
    lines += [f"+ {name}={shown_parameter(name, corner) * sizes[name]:.9g}" for name in names]
    return "\n".join(lines) + "\n"


def log(corner):
    return "\n".join(f"{name} = {figure(name, corner):.6g}" for name, _, _ in FIGURES) + "\n"


def configuration(directory, corners):
    limits = "".join(f'[[corner]]\nname = "{corner}"\nprocess = "{corner[:2]}"\n' for corner in corners)
    (directory / "hinlna.limits.toml").write_text('kind = "models"\nkit = "sky130"\n' + limits)
    (directory / "hinlna.toml").write_text(f'include = "{directory / "hinlna.limits.toml"}"\n')


@pytest.fixture
def project(tmp_path):
    configuration(tmp_path, CORNERS)
    for corner in CORNERS:
        folder = tmp_path / "model" / corner
        (folder / "model").mkdir(parents=True)
        (folder / "command.log").write_text(log(corner))
        (folder / "model" / "fitted.spice").write_text(card(corner))
    return tmp_path


def generate(project):
    return measure(
        "agreement", project / "model", "--config", project / "hinlna.toml", "--rst", project / "model.rst"
    )


def tables(project):
    completed = generate(project)
    assert completed.returncode == 0, completed.stderr
    found = {}
    for line in (project / "model.rst").read_text().splitlines():
        if line.startswith(".. list-table:: "):
            rows = found.setdefault(line.split("::")[1].strip(), [])
        elif line.startswith("   * - "):
            rows.append([line[len("   * - ") :]])
        elif line.startswith("     -"):
            rows[-1].append(line[len("     - ") :])
    assert list(found) == ["Fitted model parameters", "Model against the transistors"]
    return found


def test_parameters_land_under_their_corner_in_their_unit(project):
    header, *rows = tables(project)["Fitted model parameters"]
    assert header == ["parameter", "unit", "meaning", *CORNERS]
    assert [row[0] for row in rows] == [f"``{name}``" for name, _, _, _ in PARAMETERS]
    for row, (name, unit, _, _) in zip(rows, PARAMETERS):
        assert row[1] == unit
        assert row[2]
        assert row[3:] == [f"{shown_parameter(name, corner):#.4g}" for corner in CORNERS], name


def test_pole_frequency_in_gigahertz_to_four_figures(project):
    card_line("tt", "pole_frequency", "+ pole_frequency=1.1225e9\n")(project)
    rows = {row[0]: row for row in tables(project)["Fitted model parameters"]}
    assert rows["``pole_frequency``"][1] == "GHz"
    assert rows["``pole_frequency``"][3:5] == ["1.123", "1.856"]


def test_rows_follow_the_card(project):
    order = [row[0] for row in PARAMETERS][::-1]
    for corner in CORNERS:
        (project / "model" / corner / "model" / "fitted.spice").write_text(card(corner, order))
    header, *rows = tables(project)["Fitted model parameters"]
    assert [row[0] for row in rows] == [f"``{name}``" for name in order]
    assert rows[0][3:] == [f"{shown_parameter(order[0], corner):#.4g}" for corner in CORNERS]


def test_figures_land_under_their_corner(project):
    header, *rows = tables(project)["Model against the transistors"]
    assert header == ["figure", "unit", *CORNERS]
    assert [row[:2] for row in rows] == [[label, unit] for _, label, unit in FIGURES]
    for row, (name, _, _) in zip(rows, FIGURES):
        assert row[2:] == [f"{figure(name, corner):#.4g}" for corner in CORNERS], name


def test_corners_follow_the_configuration(project):
    order = ["ff_hot", "ss_cold", "tt", "ff_cold", "ss_hot"]
    configuration(project, order)
    found = tables(project)
    header, *rows = found["Fitted model parameters"]
    assert header[3:] == order
    assert rows[0][3:] == [f"{shown_parameter('input_resistance', corner):#.4g}" for corner in order]
    header, *rows = found["Model against the transistors"]
    assert header[2:] == order
    assert rows[0][2:] == [f"{figure('tone_gain_db', corner):#.4g}" for corner in order]


def test_other_log_lines_are_left_alone(project):
    path = project / "model" / "ss_hot" / "command.log"
    path.write_text(
        "signoff: model at ss_hot\nsettle_us = 1.5\n" + path.read_text() + "model ss_hot: nf_db=1\nnote = text\n"
    )
    rows = tables(project)["Model against the transistors"]
    assert rows[6][2:] == [f"{figure('nf_db', corner):#.4g}" for corner in CORNERS]


def test_comment_first_and_command_last(project):
    assert generate(project).returncode == 0
    lines = (project / "model.rst").read_text().splitlines()
    assert lines[0] == (
        f".. generated by meas/agreement.py (make results) from the model bench's runs of {project / 'hinlna.toml'} "
        f"in {project / 'model'}, do not edit"
    )
    assert "``python -m meas.agreement" in lines[-1] and str(project / "model") in lines[-1]
    assert not any(set(line) <= set("=-~^") and line for line in lines)


def test_level_dependence_is_stated_from_the_runs(project):
    edit(project, "ss_hot", "command.log", f"transistor_iip3_m30_dbm = {figure('transistor_iip3_m30_dbm', 'ss_hot'):.6g}\n",
         f"transistor_iip3_m30_dbm = {figure('transistor_iip3_dbm', 'ss_hot') - 0.8:.6g}\n")
    assert generate(project).returncode == 0
    lines = (project / "model.rst").read_text().splitlines()
    paragraph = lines[-3]
    assert paragraph.startswith("The cubic term is fitted between single tones of -40 and -36 dBm.")
    assert "by -0.80 to +90.00 dB, while the model's differs by at most 110.000 dB" in paragraph
    assert "bias of 0.161 to 0.165 mA" in paragraph


def edit(project, corner, name, old, new):
    path = project / "model" / corner / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def log_line(corner, name, text):
    return lambda project: edit(project, corner, "command.log", f"{name} = {figure(name, corner):.6g}\n", text)


def card_line(corner, name, text):
    value = shown_parameter(name, corner) * dict((row[0], row[2]) for row in PARAMETERS)[name]
    return lambda project: edit(project, corner, "model/fitted.spice", f"+ {name}={value:.9g}\n", text)


def remove(corner, name):
    return lambda project: (project / "model" / corner / name).unlink()


def write(corner, name, text):
    return lambda project: (project / "model" / corner / name).write_text(text)


def missing_corner(project):
    for name in ("command.log", "model/fitted.spice", "model", ""):
        path = project / "model" / "ss_hot" / name
        path.rmdir() if path.is_dir() else path.unlink()


DAMAGES = {
    "missing_corner": (missing_corner, "ss_hot: no such folder, the model bench has no run at ss_hot"),
    "missing_log": (remove("ff_cold", "command.log"), "ff_cold/command.log: no such file"),
    "missing_card": (remove("tt", "model/fitted.spice"), "tt/model/fitted.spice: no such file"),
    "empty_log": (write("ss_cold", "command.log", ""), "ss_cold/command.log: empty file"),
    "empty_card": (write("ff_hot", "model/fitted.spice", ""), "ff_hot/model/fitted.spice: empty file"),
    "missing_figure": (log_line("ff_hot", "wake_us", "wake_ms = 0.15\n"), "no figure wake_us"),
    "duplicated_figure": (log_line("tt", "nf_db", "nf_db = 3\nnf_db = 4\n"), "line 7, nf_db is given twice"),
    "non_number": (log_line("ss_cold", "iip3_dbm", "iip3_dbm = low\n"), "iip3_dbm is not a number (low)"),
    "infinite_figure": (
        log_line("ss_cold", "iip3_dbm", "iip3_dbm = inf\n"), "iip3_dbm is not a finite number (inf)",
    ),
    "unparsed_card_line": (card_line("ff_cold", "gain", "+ gain = 11\n"), "unparsed line 8 '+ gain = 11'"),
    "unknown_parameter": (card_line("ss_hot", "cubic", "+ quartic=3\n"), "unknown parameter quartic"),
    "missing_parameter": (card_line("ss_hot", "cubic_angle", ""), "no parameter cubic_angle"),
    "infinite_parameter": (card_line("tt", "gain", "+ gain=nan\n"), "gain is not a finite number (nan)"),
    "card_of_another_model": (
        lambda project: edit(project, "tt", "model/fitted.spice", "hinlna_fitted", "other"),
        "expected '.model hinlna_fitted hinlna'",
    ),
    "cards_in_different_orders": (
        write("ff_hot", "model/fitted.spice", card("ff_hot", [row[0] for row in PARAMETERS][::-1])),
        "not in the order of the card at tt",
    ),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_run_is_refused(project, damage):
    change, expected = DAMAGES[damage]
    change(project)
    message = refused(generate(project)).strip()
    assert len(message.splitlines()) == 1, message
    assert expected in message
    assert not (project / "model.rst").exists()
