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
from meas.raw import MeasError, read, report, run, window_mean
from meas.settle import BAND as SETTLING_BAND
from meas.settle import FLATNESS, RFOUT_RANGE, reentry
from meas.twotone import window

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

# the follower MF carries the input current and the charge of rfin's
# capacitance through RF, so the fit level is held by MF's own current, whose
# swing must stay within this share of its bias
FOLLOWER_SHARE = 0.5

# a capacitive input is held by a series capacitor whose dc level leaks away
# through this resistance, far above the capacitor's reactance at the carrier
LEAK_RESISTANCE = 1e3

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


def input_branch(impedance, omega):
    """Series resistance, inductance and capacitance with the input impedance at the carrier.

    The feedback loop's falling gain makes the input inductive in the band, but
    a starved macro can turn it slightly capacitive, which a series capacitor
    in place of the inductance then holds.
    """
    if impedance.real <= 0:
        raise MeasError(f"input impedance {impedance:.4g} Ohm has no positive resistance")
    if impedance.imag >= 0:
        return impedance.real, impedance.imag / omega, 0.0

    reactance = -impedance.imag
    if 2 * reactance >= LEAK_RESISTANCE:
        raise MeasError(
            f"input impedance {impedance:.4g} Ohm is too capacitive for a series capacitor "
            f"with a {LEAK_RESISTANCE:g} Ohm leak"
        )

    # the capacitor with its leak across it gives R b / (1 + b^2) of reactance,
    # b = w R C, and the larger root leaves the leak to carry little current
    turns = (LEAK_RESISTANCE + math.sqrt(LEAK_RESISTANCE**2 - 4 * reactance**2)) / (2 * reactance)
    resistance = impedance.real - LEAK_RESISTANCE / (1 + turns**2)
    if resistance <= 0:
        raise MeasError(f"input impedance {impedance:.4g} Ohm leaves no resistance beside the series capacitor")
    return resistance, 0.0, turns / (omega * LEAK_RESISTANCE)


def small_signal(op_path, ac_path, output_path, noise_path):
    """Model parameters from the transistors' operating point, ac and noise at the carrier."""
    omega = 2 * math.pi * CARRIER
    op = operating_point(op_path)
    sweep = read(ac_path)
    rfin = at_carrier(sweep, "v(rfin)")
    rfout = at_carrier(sweep, "v(rfout)")
    source = at_carrier(sweep, "v(src)")

    impedance = rfin / at_carrier(sweep, "i(vinmeter)")
    try:
        input_resistance, input_inductance, input_capacitance = input_branch(impedance, omega)
    except MeasError as error:
        raise MeasError(f"{ac_path}: {error}") from None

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

    # unloaded gain, inverting with one pole, or with two equal poles where it
    # lags by more than 90 degrees, as the starved macro does at the cold corners
    load = at_carrier(sweep, "i(voutmeter)") / rfout
    loaded = rfout / rfin
    unloaded = -loaded * (model_output + load) / output.real
    angle = np.angle(unloaded)
    if not -math.pi < angle < 0:
        raise MeasError(
            f"{ac_path}: the gain's phase {math.degrees(angle):.1f} deg does not fit one pole or two equal poles"
        )
    poles = 1 if angle > -math.pi / 2 else 2
    pole_angle = angle / poles

    # noise voltage at rfin that gives the transistors' output noise
    noise_raw = read(noise_path)
    if noise_raw.kind("onoise_spectrum") != "voltage-density":
        raise MeasError(f"{noise_path}: onoise_spectrum is not a voltage density")
    output_noise = float(noise_raw.real("onoise_spectrum")[0])

    parameters = {
        "input_resistance": input_resistance,
        "input_inductance": input_inductance,
        "input_capacitance": input_capacitance,
        "input_leak_resistance": LEAK_RESISTANCE,
        "input_bias": op["v(rfin)"],
        "ibias_resistance": op["v(ibias)"] / op["ibias"],
        "gain": abs(unloaded) / math.cos(pole_angle) ** poles,
        "pole_frequency": CARRIER / math.tan(-pole_angle),
        "second_pole_frequency": CARRIER / math.tan(-pole_angle) if poles == 2 else 0.0,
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


def follower_swing(path):
    """Peak swing of MF's channel current about its mean in the frames of a tone record, and the mean."""
    raw = read(path)
    time = raw.axis("time")
    current = raw.real("follower")
    _, start = window(time, FRAME, SETTLE)
    bias = window_mean(time, current, start)
    if bias <= 0:
        raise MeasError(f"{path}: the follower current {bias * 1e3:.4g} mA is not positive")
    return float(np.max(np.abs(current[time >= start] - bias))), bias


def follower_probe(netlist):
    """The saved channel currents of MF's fingers in hinlna_fb and their sum, for the tone decks.

    ngspice gives each finger's channel current as a positive id whichever of
    its terminals the extraction calls the drain, so the fingers simply add.
    """
    try:
        lines = Path(netlist).read_text().lower().splitlines()
    except OSError as error:
        raise MeasError(f"{netlist}: cannot be read ({error.strerror})") from None
    inside = False
    vectors = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "hinlna_fb"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[2] == "out" and "fet" in words[5]:
            vectors.append(f"@m.xdut.xopen.xfb.{words[0]}.m{words[5]}[id]")
    if not vectors:
        raise MeasError(f"{netlist}: hinlna_fb holds no transistor with its gate on out")
    return " ".join(vectors), " + ".join(vectors)


def wake(path, operating_current, edge=WAKE_EDGE):
    """Wake-up time in us and settled supply power in mW of a wake record.

    The wake row's bench calls a macro below 3.5 mA dead, but a starved macro
    that works (the replica fault settles near 3.3 mA at ss_hot) must still be
    fitted, so the settled current is held to the fit's operating point instead.
    """
    raw = read(path)
    time, supply, current, rfout = (
        values[:-1] for values in (raw.axis("time"), raw.real("v(vdd)"), -raw.real("i(vsup)"), raw.real("v(rfout)"))
    )
    tail = time[-1] - (time[-1] - time[0]) / 10
    if time.size < 2 or not time[0] <= edge < tail:
        raise MeasError(f"{path}: the edge at {edge:g} s is not inside the record ahead of its last tenth")
    final_supply, final_current, final_rfout = (window_mean(time, values, tail) for values in (supply, current, rfout))

    if abs(final_current - operating_current) > SETTLING_BAND * operating_current:
        raise MeasError(
            f"{path}: supply current settles at {final_current * 1e3:.4g} mA, not within "
            f"{SETTLING_BAND:.0%} of the operating point's {operating_current * 1e3:.4g} mA"
        )
    if not RFOUT_RANGE[0] <= final_rfout <= RFOUT_RANGE[1]:
        raise MeasError(f"{path}: rfout settles at {final_rfout:.4g} V, outside {RFOUT_RANGE[0]:g} to {RFOUT_RANGE[1]:g} V")
    last = time >= tail
    for name, values, final in (("supply current", current, final_current), ("rfout", rfout, final_rfout)):
        if np.max(np.abs(values[last] - final)) > FLATNESS * abs(final):
            raise MeasError(f"{path}: {name} is not flat over the last tenth of the record")

    after = time >= edge
    outside = np.flatnonzero(
        after
        & ((np.abs(current - final_current) > SETTLING_BAND * final_current)
           | (np.abs(rfout - final_rfout) > SETTLING_BAND * abs(final_rfout)))
    )
    if outside.size == 0:
        raise MeasError(f"{path}: the edge did not start the macro")
    index = int(outside[-1])
    settled = max(reentry(time, current, final_current, index), reentry(time, rfout, final_rfout, index))
    return (settled - edge) * 1e6, final_supply * final_current * 1e3


def model_card(parameters):
    lines = [".model hinlna_fitted hinlna"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_bench(directory, header, netlist, vdd):
    directory = directory.resolve()
    transistors = directory / "transistors"
    fields = dict(header=header, netlist=netlist)
    simulate("transistor_small", transistors, **fields)
    saved, follower = follower_probe(netlist)
    simulate("transistor_tones", transistors, saved=saved, follower=follower, **fields)
    simulate("transistor_wake", transistors, **fields)

    parameters, rfin_per_emf = small_signal(
        transistors / "op.raw", transistors / "ac.raw", transistors / "output.raw", transistors / "noise.raw"
    )
    cubic, angle, fit_intercept, input_current = cubic_term(
        transistors / "tone_m40.raw", transistors / "tone_m36.raw", rfin_per_emf
    )
    swing, bias = follower_swing(transistors / "tone_m36.raw")
    if swing > FOLLOWER_SHARE * bias:
        raise MeasError(
            f"the fit level swings MF's current by {swing * 1e3:.3g} mA peak on its {bias * 1e3:.3g} mA, "
            f"more than {FOLLOWER_SHARE:.0%} of its bias"
        )
    _, _, level_intercept, _ = cubic_term(transistors / "tone_m40.raw", transistors / "tone_m30.raw", rfin_per_emf)
    level_swing, _ = follower_swing(transistors / "tone_m30.raw")
    parameters.update(cubic=cubic, cubic_angle=angle, carrier_frequency=CARRIER)
    operating_current = -operating_point(transistors / "op.raw")["i(vsup)"]
    transistor_wake, transistor_power = wake(transistors / "wake.raw", operating_current)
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
    _, _, model_fit_intercept, _ = cubic_term(model / "tone_m40.raw", model / "tone_m36.raw", rfin_per_emf)
    _, _, model_level_intercept, _ = cubic_term(model / "tone_m40.raw", model / "tone_m30.raw", rfin_per_emf)
    two_tone = dict(twotone.intercept(model / "twotone.raw", TWO_TONES, TWO_TONE_FRAME, TWO_TONE_SETTLE))
    model_wake, model_power = wake(model / "wake.raw", operating_current)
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
        ("follower_bias_ua", bias * 1e6),
        ("fit_follower_swing_pct", 100 * swing / bias),
        ("follower_swing_m30_pct", 100 * level_swing / bias),
        ("transistor_iip3_m30_dbm", level_intercept),
        ("single_tone_iip3_m30_dbm", model_level_intercept),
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
