import argparse
import math

import numpy as np

from meas.raw import MeasError, read, report, run
from meas.twotone import available_dbm, check_bins, check_source, check_step, spectrum, window

SOURCE_RESISTANCE = 50.0
SAMPLES_PER_FRAME = 2**15
RESOLUTION = np.finfo(float).eps
MINIMUM_LEVEL_STEP_DB = 3.0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def level_label(power):
    return f"m{-power:.0f}" if power < 0 else f"p{power:.0f}"


class Run:
    """Phasors at the tone of one single-tone record."""

    def __init__(self, path, frequency, frame, settle, stand_in):
        raw = read(path)
        self.path = path
        self.time = raw.axis("time")
        frames, start = window(self.time, frame, settle)
        self.first = max(int(np.searchsorted(self.time, start)) - 3, 0)
        (index,) = check_bins([frequency], frames * frame)
        check_step(path, self.time, start, frequency)
        count = frames * SAMPLES_PER_FRAME
        if index >= count // 2:
            raise MeasError(f"{frequency:g} Hz lies above the resampled record's Nyquist frequency")

        def phasor(name):
            return spectrum(self.time, raw.real(name), start, count)[index]

        source = spectrum(self.time, raw.real("v(src)"), start, count)
        check_source(path, source, [index], [frequency], frames * frame)
        self.emf = source[index]
        self.power = available_dbm(abs(self.emf))
        self.current = abs(self.emf - phasor("v(port)")) / SOURCE_RESISTANCE
        self.gain = phasor("v(rfout)") / self.emf
        self.stand_in = phasor(stand_in) / self.emf if stand_in else None

    def same_grid(self, other):
        return np.array_equal(self.time[self.first:], other.time[other.first:])


def change(gain, reference_gain, power, reference_power):
    """Complex gain change and the input intercept that a cubic gives it."""
    # an exact zero change is shown at double precision's resolution
    ratio = gain / reference_gain
    relative = max(abs(ratio - 1), RESOLUTION)
    spread = 10 ** (power / 10) - 10 ** (reference_power / 10)
    return ratio, relative, 10 * math.log10(spread / relative)


def measure(reference, levels):
    figures = [
        ("reference_dbm", reference.power),
        ("reference_gain_db", 20 * math.log10(abs(reference.gain))),
    ]
    labels = set()
    for level in levels:
        if not level.same_grid(reference):
            raise MeasError(f"{level.path}: not on the time grid of {reference.path}")
        if level.power < reference.power + MINIMUM_LEVEL_STEP_DB:
            raise MeasError(
                f"{level.path}: {level.power:.2f} dBm is less than {MINIMUM_LEVEL_STEP_DB:g} dB above "
                f"the reference's {reference.power:.2f} dBm"
            )
        label = level_label(level.power)
        if label in labels:
            raise MeasError(f"two levels round to {label}")
        labels.add(label)

        ratio, relative, intercept = change(level.gain, reference.gain, level.power, reference.power)
        figures += [
            (f"tone_{label}_dbm", level.power),
            (f"input_current_{label}_ua", level.current * 1e6),
            (f"gain_change_{label}_db", 20 * math.log10(abs(ratio))),
            (f"phase_change_{label}_deg", math.degrees(np.angle(ratio))),
            (f"change_{label}_db", 20 * math.log10(relative)),
            (f"change_angle_{label}_deg", math.degrees(np.angle(ratio - 1))),
            (f"iip3_{label}_dbm", intercept),
        ]
        if reference.stand_in is not None:
            _, floor, _ = change(level.stand_in, reference.stand_in, level.power, reference.power)
            figures.append((f"floor_{label}_db", 20 * math.log10(floor)))
    return figures


def main(argv):
    parser = Parser(prog="python -m meas.linearity")
    parser.add_argument("levels", nargs="+", metavar="LEVEL_RAW")
    parser.add_argument("--reference", required=True, metavar="REFERENCE_RAW")
    parser.add_argument("--frequency", type=float, required=True, metavar="HZ")
    parser.add_argument("--frame", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--settle", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--stand-in", metavar="TRACE", help="output of a linear circuit on the same source")
    arguments = parser.parse_args(argv)
    if not arguments.frame > 0 or not arguments.frequency > 0:
        raise MeasError("the frequency and the frame must be positive")

    def load(path):
        return Run(path, arguments.frequency, arguments.frame, arguments.settle, arguments.stand_in)

    report(measure(load(arguments.reference), [load(path) for path in arguments.levels]))


if __name__ == "__main__":
    run("meas.linearity", main)
