import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from meas import ac, noise, tone, twotone
from meas.linearity import Run, change
from meas.raw import MeasError, read, report, run
from meas.settle import BAND as SETTLING_BAND
from meas.settle import settle

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CARRIER = 2.44e9
TWO_TONES = (2.43e9, 2.45e9)

# single tones share one grid, 10 ns to settle and a 25 ns frame of 61 periods
FRAME = 25e-9
SETTLE = 10e-9
TWO_TONE_FRAME = 100e-9
TWO_TONE_SETTLE = 20e-9
WAKE_EDGE = 100e-9

# a relative gain change below this is the grid's floor, not a cubic term
FLOOR = 1e-9

# the fit level keeps the input current, which flows into the follower MF, at
# most half of MF's least bias over the corners (0.43 mA at ss_hot)
MAXIMUM_INPUT_CURRENT = 0.2e-3

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
SPICE_ERROR = re.compile(r"^\s*(error|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def simulate(name, directory, **values):
    """Fill in a deck of benches/model and run it in its own folder."""
    directory.mkdir(parents=True, exist_ok=True)
    try:
        text = Template((DECKS / f"{name}.sp").read_text()).substitute(root=ROOT, **values)
    except (KeyError, ValueError) as error:
        raise MeasError(f"benches/model/{name}.sp: unfilled field {error}") from None
    (directory / f"{name}.sp").write_text(text)
    (directory / ".spiceinit").write_text(SPICE_INIT)
    completed = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True
    )
    log = completed.stdout + completed.stderr
    (directory / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if SPICE_ERROR.match(line)]
    if completed.returncode != 0 or failures:
        shown = failures[0].strip() if failures else f"exit code {completed.returncode}"
        raise MeasError(f"{directory / name}.sp: ngspice failed ({shown}), see {name}.log")


def at_carrier(raw, name):
    frequency = raw.axis("frequency")
    index = np.flatnonzero(np.isclose(frequency, CARRIER, rtol=1e-9, atol=0))
    if index.size != 1:
        raise MeasError(f"{raw.path}: the sweep holds no point at {CARRIER:g} Hz")
    return complex(raw.complex(name)[index[0]])


def operating_point(path):
    raw = read(path)
    values = {name: float(raw.real(name)[0]) for name in ("v(rfin)", "v(rfout)", "v(ibias)", "i(vsup)")}
    values["load"] = float(raw.real("i(voutmeter)")[0])
    values["ibias"] = float(raw.real("i(vbiasmeter)")[0])
    return values


def small_signal(op_path, ac_path, output_path, noise_path):
    """Model parameters from the transistors' operating point, ac and noise at the carrier."""
    omega = 2 * math.pi * CARRIER
    op = operating_point(op_path)
    sweep = read(ac_path)
    rfin = at_carrier(sweep, "v(rfin)")
    rfout = at_carrier(sweep, "v(rfout)")
    source = at_carrier(sweep, "v(src)")

    # input as a series resistance and inductance, as the feedback loop's
    # falling gain makes it inductive in the band
    impedance = rfin / at_carrier(sweep, "i(vinmeter)")
    if impedance.real <= 0 or impedance.imag < 0:
        raise MeasError(f"{ac_path}: input impedance {impedance:.4g} Ohm is not a resistance with an inductance")

    # output admittance from 1 A into rfout, the macro's own share through its meter
    injected = read(output_path)
    output = -at_carrier(injected, "i(voutmeter)") / at_carrier(injected, "v(rfout)")
    if output.real <= 0:
        raise MeasError(f"{output_path}: output conductance {output.real:.4g} S is not positive")
    # a small negative susceptance is left out, and the unloaded gain below
    # takes it up, so the loaded gain at the carrier stays exact
    output_capacitance = max(output.imag, 0.0) / omega
    if output.imag < 0:
        print(
            f"meas.model: note: output susceptance {output.imag * 1e6:.3g} uS at {CARRIER:g} Hz is negative, "
            "output_capacitance is set to 0",
            file=sys.stderr,
        )
    model_output = output.real + 1j * omega * output_capacitance

    # unloaded gain, inverting with one pole
    load = at_carrier(sweep, "i(voutmeter)") / rfout
    loaded = rfout / rfin
    unloaded = -loaded * (model_output + load) / output.real
    angle = np.angle(unloaded)
    if not -math.pi / 2 < angle < 0:
        raise MeasError(f"{ac_path}: the gain's phase {math.degrees(angle):.1f} deg does not fit one pole")

    # noise voltage at rfin that gives the transistors' output noise
    noise_raw = read(noise_path)
    if noise_raw.kind("onoise_spectrum") != "voltage-density":
        raise MeasError(f"{noise_path}: onoise_spectrum is not a voltage density")
    output_noise = float(noise_raw.real("onoise_spectrum")[0])

    parameters = {
        "input_resistance": impedance.real,
        "input_inductance": impedance.imag / omega,
        "input_bias": op["v(rfin)"],
        "ibias_resistance": op["v(ibias)"] / op["ibias"],
        "gain": abs(unloaded) / math.cos(angle),
        "pole_frequency": CARRIER / math.tan(-angle),
        "output_conductance": output.real,
        "output_capacitance": output_capacitance,
        "output_bias": op["v(rfout)"] + op["load"] / output.real,
        "input_noise": output_noise / abs(loaded),
        "quiescent_current": -op["i(vsup)"] - op["load"],
    }
    return parameters, abs(rfin / source)


def cubic_term(reference_path, level_path, rfin_per_emf):
    """Cubic coefficient per V^2 of rfin amplitude, its angle, the intercept and the input current.

    The change is taken on rfout against the source EMF, so that distortion
    inside the feedback loop, which also moves rfin, is kept.
    """
    reference = Run(reference_path, CARRIER, FRAME, SETTLE, None)
    level = Run(level_path, CARRIER, FRAME, SETTLE, None)
    if not level.same_grid(reference):
        raise MeasError(f"{level_path}: not on the time grid of {reference_path}")
    if level.power <= reference.power:
        raise MeasError(f"{level_path}: {level.power:.2f} dBm is not above the reference's {reference.power:.2f} dBm")

    ratio, relative, intercept = change(level.gain, reference.gain, level.power, reference.power)
    if relative < FLOOR:
        return 0.0, 180.0, math.inf, level.current
    spread = rfin_per_emf**2 * (abs(level.emf) ** 2 - abs(reference.emf) ** 2)
    return relative / spread, math.degrees(np.angle(ratio - 1)), intercept, level.current


def wake(path):
    duration, supply, current = settle(path, WAKE_EDGE)
    return duration * 1e6, supply * current * 1e3


def model_card(parameters):
    lines = [".model hinlna_fitted hinlna"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_bench(directory, header, netlist, vdd):
    directory = directory.resolve()
    transistors = directory / "transistors"
    fields = dict(header=header, netlist=netlist)
    simulate("transistor_small", transistors, **fields)
    simulate("transistor_tones", transistors, **fields)
    simulate("transistor_wake", transistors, **fields)

    parameters, rfin_per_emf = small_signal(
        transistors / "op.raw", transistors / "ac.raw", transistors / "output.raw", transistors / "noise.raw"
    )
    cubic, angle, fit_intercept, input_current = cubic_term(
        transistors / "tone_m40.raw", transistors / "tone_m33.raw", rfin_per_emf
    )
    if input_current > MAXIMUM_INPUT_CURRENT:
        raise MeasError(
            f"the fit level drives {input_current * 1e3:.3g} mA peak into the input, more than "
            f"{MAXIMUM_INPUT_CURRENT * 1e3:g} mA"
        )
    parameters.update(cubic=cubic, cubic_angle=angle, carrier_frequency=CARRIER)
    transistor_wake, transistor_power = wake(transistors / "wake.raw")
    parameters["wake_time_constant"] = transistor_wake * 1e-6 / math.log(1 / SETTLING_BAND)

    model = directory / "model"
    model.mkdir(parents=True, exist_ok=True)
    card = model / "fitted.spice"
    card.write_text(model_card(parameters))
    fields = dict(osdi=ROOT / "build" / "model" / "hinlna.osdi", fitted=card, vdd=vdd)
    simulate("model_small", model, **fields)
    simulate("model_tones", model, **fields)
    simulate("model_wake", model, **fields)

    transistor_gain = tone.tone_gain(transistors / "tone_m40.raw", CARRIER)
    model_gain = tone.tone_gain(model / "tone_m40.raw", CARRIER)
    _, _, model_fit_intercept, _ = cubic_term(model / "tone_m40.raw", model / "tone_m33.raw", rfin_per_emf)
    two_tone = dict(twotone.intercept(model / "twotone.raw", TWO_TONES, TWO_TONE_FRAME, TWO_TONE_SETTLE))
    model_wake, model_power = wake(model / "wake.raw")
    transistor_ac = dict(ac.figures(*ac.response(transistors / "ac.raw")))
    model_ac = dict(ac.figures(*ac.response(model / "ac.raw")))

    figures = [
        ("gain_error_db", abs(model_gain - transistor_gain)),
        ("iip3_dbm", two_tone["iip3_dbm"]),
        ("tone_gain_db", model_gain),
        ("transistor_tone_gain_db", transistor_gain),
        ("s11_db", model_ac["s11_db"]),
        ("transistor_s11_db", transistor_ac["s11_db"]),
        ("nf_db", noise.noise_figure_db(*noise.input_noise(model / "noise.raw"), True)),
        ("transistor_nf_db", noise.noise_figure_db(*noise.input_noise(transistors / "noise.raw"), True)),
        ("transistor_iip3_dbm", fit_intercept),
        ("single_tone_iip3_dbm", model_fit_intercept),
        ("fit_input_current_ua", input_current * 1e6),
        ("wake_us", model_wake),
        ("transistor_wake_us", transistor_wake),
        ("power_mw", model_power),
        ("transistor_power_mw", transistor_power),
    ]
    return parameters, figures


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasError(f"{name} is not set; the model bench runs under signoff")
    return value


def main(argv):
    parser = Parser(prog="python -m meas.model")
    parser.parse_args(argv)
    directory = Path(environment("SIGNOFF_DIR"))
    parameters, figures = model_bench(
        directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_VDD")
    )
    report(figures)


if __name__ == "__main__":
    run("meas.model", main)
