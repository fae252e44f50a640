import argparse
import math
import re
from pathlib import Path

from meas.raw import MeasError, run
from meas.table import configuration, list_table, significant

CARD_TITLE = [".model", "hinlna_fitted", "hinlna"]
CARD_LINE = re.compile(r"^\+ ([a-z_][a-z0-9_]*)=(\S+)$")
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")

# name: unit shown, its size in SI units, meaning
PARAMETERS = {
    "input_resistance": ("Ohm", 1, "series input resistance"),
    "input_inductance": ("nH", 1e-9, "series input inductance"),
    "input_capacitance": ("pF", 1e-12, "series input capacitance, 0 for none"),
    "input_leak_resistance": ("Ohm", 1, "leak across the series input capacitance"),
    "input_bias": ("V", 1, "rfin bias when enabled"),
    "ibias_resistance": ("kOhm", 1e3, "resistance from ibias to vss"),
    "gain": ("V/V", 1, "unloaded voltage gain, inverting"),
    "pole_frequency": ("GHz", 1e9, "pole of the gain"),
    "second_pole_frequency": ("GHz", 1e9, "second pole of the gain, 0 for none"),
    "output_conductance": ("mS", 1e-3, "output conductance"),
    "output_capacitance": ("fF", 1e-15, "output capacitance"),
    "output_bias": ("V", 1, "unloaded rfout bias when enabled"),
    "input_noise": ("nV/sqrt(Hz)", 1e-9, "noise voltage density in series with rfin"),
    "quiescent_current": ("mA", 1e-3, "supply current less the load current"),
    "cubic": ("1/V^2", 1, "third-order gain change per V^2 of rfin amplitude"),
    "cubic_angle": ("deg", 1, "angle of the third-order gain change"),
    "carrier_frequency": ("GHz", 1e9, "carrier of the quadrature copy"),
    "wake_time_constant": ("ns", 1e-9, "settling time constant after enable"),
}

# printed name: label, unit
FIGURES = {
    "tone_gain_db": ("tone gain at 2.44 GHz, model", "dB"),
    "transistor_tone_gain_db": ("tone gain at 2.44 GHz, transistors", "dB"),
    "gain_error_db": ("tone gain difference, absolute", "dB"),
    "s11_db": ("S11 highest over 2.40 to 2.48 GHz, model", "dB"),
    "transistor_s11_db": ("S11 highest over 2.40 to 2.48 GHz, transistors", "dB"),
    "nf_db": ("NF at 2.44 GHz, model", "dB"),
    "transistor_nf_db": ("NF at 2.44 GHz, transistors", "dB"),
    "iip3_dbm": ("IIP3, model two tones", "dBm"),
    "single_tone_iip3_dbm": ("IIP3, model single tones", "dBm"),
    "transistor_iip3_dbm": ("IIP3, transistor single tones", "dBm"),
    "fit_input_current_ua": ("peak input current at the fit level", "uA"),
    "wake_us": ("wake-up time, model", "us"),
    "transistor_wake_us": ("wake-up time, transistors", "us"),
    "power_mw": ("supply power settled, model", "mW"),
    "transistor_power_mw": ("supply power settled, transistors", "mW"),
    "follower_bias_ua": ("bias current of the follower MF", "uA"),
    "fit_follower_swing_pct": ("peak swing of MF's current at the fit level, share of its bias", "%"),
    "follower_swing_m30_pct": ("peak swing of MF's current at -30 dBm, share of its bias", "%"),
    "transistor_iip3_m30_dbm": ("IIP3, transistor single tones at -40 and -30 dBm", "dBm"),
    "single_tone_iip3_m30_dbm": ("IIP3, model single tones at -40 and -30 dBm", "dBm"),
}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def lines_of(path):
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file") from None
    if not text.strip():
        raise MeasError(f"{path}: empty file")
    return text.splitlines()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"{where} is not a number ({text})") from None
    if not math.isfinite(value):
        raise MeasError(f"{where} is not a finite number ({text})")
    if not NUMBER.match(text):
        raise MeasError(f"{where} is not a number ({text})")
    return value


def read_figures(path):
    """The expected figures of a command.log; lines with other names are left alone."""
    figures = {}
    for count, line in enumerate(lines_of(path), start=1):
        match = FIGURE_LINE.match(line.rstrip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in figures:
            raise MeasError(f"{path}: line {count}, {name} is given twice")
        figures[name] = number(text, f"{path}: line {count}, {name}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasError(f"{path}: no figure {', '.join(missing)}")
    return figures


def read_card(path):
    """The parameters of a fitted model card, in the card's order."""
    lines = lines_of(path)
    if lines[0].split() != CARD_TITLE:
        raise MeasError(f"{path}: line 1 is {lines[0]!r}, expected {' '.join(CARD_TITLE)!r}")
    parameters = {}
    for count, line in enumerate(lines[1:], start=2):
        match = CARD_LINE.match(line.rstrip())
        if not match:
            raise MeasError(f"{path}: unparsed line {count} {line!r}")
        name, text = match.groups()
        if name not in PARAMETERS:
            raise MeasError(f"{path}: line {count}, unknown parameter {name} (no unit in meas/agreement.py)")
        if name in parameters:
            raise MeasError(f"{path}: line {count}, {name} is given twice")
        parameters[name] = number(text, f"{path}: line {count}, {name}")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasError(f"{path}: no parameter {', '.join(missing)}")
    return parameters


def read_run(folder, corner):
    if not folder.is_dir():
        raise MeasError(f"{folder}: no such folder, the model bench has no run at {corner}")
    return read_figures(folder / "command.log"), read_card(folder / "model" / "fitted.spice")


def read_runs(directory, corners):
    """Figures and parameters of each corner, in the order of corners."""
    if not directory.is_dir():
        raise MeasError(f"{directory}: no such folder")
    runs = [read_run(directory / corner, corner) for corner in corners]

    # rows follow the card, so every corner's card must list the same order
    order = list(runs[0][1])
    for corner, (_, parameters) in zip(corners[1:], runs[1:]):
        if list(parameters) != order:
            raise MeasError(
                f"{directory / corner / 'model' / 'fitted.spice'}: the parameters are not in the order "
                f"of the card at {corners[0]}"
            )
    return runs


def parameter_table(corners, runs):
    header = ["parameter", "unit", "meaning", *corners]
    rows = []
    for name in runs[0][1]:
        unit, size, meaning = PARAMETERS[name]
        rows.append([f"``{name}``", unit, meaning, *[significant(parameters[name] / size) for _, parameters in runs]])
    return header, rows


def agreement_table(corners, runs):
    header = ["figure", "unit", *corners]
    rows = []
    for name, (label, unit) in FIGURES.items():
        rows.append([label, unit, *[significant(figures[name]) for figures, _ in runs]])
    return header, rows


def spread(runs, name, scale=1.0):
    values = [figures[name] * scale for figures, _ in runs]
    return min(values), max(values)


def level_text(runs):
    """How far the cubic fit holds, in the figures of the runs."""
    fit = spread(runs, "fit_follower_swing_pct")
    high = spread(runs, "follower_swing_m30_pct")
    bias = spread(runs, "follower_bias_ua", 1e-3)
    carried = [
        figures["fit_follower_swing_pct"] / 100 * figures["follower_bias_ua"] / figures["fit_input_current_ua"]
        for figures, _ in runs
    ]
    model_shift = [figures["single_tone_iip3_m30_dbm"] - figures["single_tone_iip3_dbm"] for figures, _ in runs]
    transistor_shift = [figures["transistor_iip3_m30_dbm"] - figures["transistor_iip3_dbm"] for figures, _ in runs]
    return (
        "The cubic term is fitted between single tones of -40 and -36 dBm. At -36 dBm the peak swing of the "
        f"follower MF's channel current is {fit[0]:.0f} to {fit[1]:.0f}% of its bias of {bias[0]:.3f} to "
        f"{bias[1]:.3f} mA over the corners, and the bench fails above 50%. MF swings {min(carried):.2f} to "
        f"{max(carried):.2f} times the peak input current, because RF also charges the capacitance at rfin. "
        f"At -30 dBm MF swings {high[0]:.0f} to {high[1]:.0f}% of its bias, and the transistors depart from "
        "a pure cubic: their single-tone intercept taken at -30 dBm differs from the one taken at -36 dBm "
        f"by {min(transistor_shift):+.2f} to {max(transistor_shift):+.2f} dB, while the model's differs by at most "
        f"{max(abs(shift) for shift in model_shift):.3f} dB. The model's distortion at higher levels, its "
        "two-tone intercept from tones of -30 dBm included, is the cubic of the fit level extrapolated."
    )


def restructured(corners, runs, directory, config, rst):
    text = [
        f".. generated by meas/agreement.py (make results) from the model bench's runs of {config} in {directory}, "
        "do not edit",
        "",
        *list_table("Fitted model parameters", *parameter_table(corners, runs)),
        "",
        *list_table("Model against the transistors", *agreement_table(corners, runs)),
        "",
        level_text(runs),
        "",
        f"Both tables were made by ``python -m meas.agreement {directory} --config {config} --rst {rst}`` "
        f"from the model bench's runs in {directory}.",
    ]
    return "\n".join(text) + "\n"


def main(argv):
    parser = Parser(prog="python -m meas.agreement")
    parser.add_argument("directory", type=Path, help="the model bench's folder of a sign-off run, one folder a corner")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--rst", type=Path, required=True)
    arguments = parser.parse_args(argv)

    config = configuration(arguments.config)
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise MeasError(f"{arguments.config}: the configuration names no corners")
    runs = read_runs(arguments.directory, corners)
    text = restructured(corners, runs, arguments.directory, arguments.config, arguments.rst)
    try:
        arguments.rst.write_text(text)
    except OSError as error:
        raise MeasError(f"{arguments.rst}: cannot be written ({error.strerror})") from None


if __name__ == "__main__":
    run("meas.agreement", main)
