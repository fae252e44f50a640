import argparse
import math

import numpy as np
from scipy.interpolate import CubicSpline

from meas.raw import MeasError, read, report, run

SOURCE_RESISTANCE = 50.0
BIN_TOLERANCE = 1e-6
SAMPLES_PER_FRAME = 2**17
SOURCE_PURITY = 1e-4
MINIMUM_POINTS_PER_PERIOD = 10


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def available_dbm(amplitude):
    """Available power of a source EMF amplitude behind the 50 Ohm port."""
    return 10 * math.log10(amplitude**2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def label(frequency):
    return f"{frequency / 1e6:.6g}".replace(".", "p")


def window(time, frame, settle):
    """Start of the last whole number of frames after the settling time."""
    frames = math.floor((time[-1] - settle) / frame * (1 + 1e-9))
    if settle < time[0] or frames < 1:
        raise MeasError(
            f"the record {time[0]:g} to {time[-1]:g} s holds no whole frame of {frame:g} s after {settle:g} s"
        )
    return frames, time[-1] - frames * frame


def spectrum(time, values, start, count):
    """One-sided complex amplitudes of a coherent FFT over [start, time[-1])."""
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    grid = start + (time[-1] - start) * np.arange(count) / count
    resampled = CubicSpline(time[first:], values[first:])(grid)
    return 2 * np.fft.rfft(resampled) / count


def check_step(path, time, start, frequency):
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    largest = np.diff(time[first:]).max()
    if largest > 1 / frequency / MINIMUM_POINTS_PER_PERIOD:
        raise MeasError(
            f"{path}: time step up to {largest:g} s is too coarse for {frequency:g} Hz, "
            f"limit it to {1 / frequency / MINIMUM_POINTS_PER_PERIOD:g} s"
        )


def check_bins(frequencies, length):
    bins = []
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > BIN_TOLERANCE:
            raise MeasError(
                f"{frequency:.10g} Hz is {abs(cycles - round(cycles)):.3g} of a cycle off its bin over "
                f"{length:g} s, more than {BIN_TOLERANCE:g}"
            )
        bins.append(int(round(cycles)))
    return bins


def check_source(path, emf, bins, tones, length):
    # the stated tones must carry the source, so a deck whose tones differ is caught
    total = np.sum(np.abs(emf[1:]) ** 2)
    stray = total - sum(np.abs(emf[index]) ** 2 for index in bins)
    if total == 0 or stray > SOURCE_PURITY * total:
        named = " and ".join(f"{tone:g}" for tone in tones)
        raise MeasError(f"{path}: v(src) holds {stray / total if total else 1:.3g} of its power away from {named} Hz")

    # an ideal source leaves the bins beside a tone empty to about 1e-14 of it,
    # and a tone off its bin by d cycles puts about d of its amplitude there
    for tone, index in zip(tones, bins):
        leak = max(abs(emf[index - 1]), abs(emf[index + 1])) / abs(emf[index])
        if leak > BIN_TOLERANCE:
            raise MeasError(
                f"{path}: v(src) holds {leak:.3g} of its tone beside the bin of {tone:g} Hz, so a tone "
                f"is off its bin by more than {BIN_TOLERANCE:g} of a cycle over {length:g} s"
            )


def intercept(path, tones, frame, settle):
    low, high = sorted(tones)
    if low <= 0 or low == high:
        raise MeasError("the two tones must be distinct positive frequencies")
    products = (2 * low - high, 2 * high - low)
    if products[0] <= 0:
        raise MeasError("the lower third-order product falls at or below zero frequency")

    raw = read(path)
    time = raw.axis("time")
    source = raw.real("v(src)")
    output = raw.real("v(rfout)")

    frames, start = window(time, frame, settle)
    length = frames * frame
    bins = check_bins((low, high, *products), length)

    check_step(path, time, start, products[1])

    count = frames * SAMPLES_PER_FRAME
    emf = spectrum(time, source, start, count)
    out = spectrum(time, output, start, count)

    check_source(path, emf, bins[:2], (low, high), length)

    low_emf, high_emf = abs(emf[bins[0]]), abs(emf[bins[1]])
    low_out, high_out = abs(out[bins[0]]), abs(out[bins[1]])
    figures = [
        ("tone_dbm", (available_dbm(low_emf) + available_dbm(high_emf)) / 2),
        ("gain_db", 20 * math.log10(math.sqrt(low_out / low_emf * high_out / high_emf))),
    ]

    # each product against its neighbouring tone: 2 f1 - f2 grows as a1^2 a2,
    # so the input intercept is sqrt(|y1| a1 a2 / |y21|) in EMF amplitude
    intercepts = []
    for product, index, fundamental in zip(products, bins[2:], (low_out, high_out)):
        distortion = abs(out[index])
        if distortion == 0:
            raise MeasError(f"{path}: v(rfout) holds nothing at {product:g} Hz")
        figures.append((f"im3_{label(product)}_dbc", 20 * math.log10(distortion / fundamental)))
        intercepts.append((product, available_dbm(math.sqrt(fundamental * low_emf * high_emf / distortion))))
    figures += [(f"iip3_{label(product)}_dbm", value) for product, value in intercepts]
    figures.append(("iip3_dbm", min(value for _, value in intercepts)))
    return figures


def frequencies(text):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not two comma-separated frequencies") from None
    if len(values) != 2 or not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' is not two comma-separated frequencies")
    return values


def main(argv):
    parser = Parser(prog="python -m meas.twotone")
    parser.add_argument("path")
    parser.add_argument("--tones", type=frequencies, required=True, metavar="LOW,HIGH")
    parser.add_argument("--frame", type=float, required=True, metavar="SECONDS")
    parser.add_argument("--settle", type=float, required=True, metavar="SECONDS")
    arguments = parser.parse_args(argv)
    if not arguments.frame > 0:
        raise MeasError("the frame must be positive")
    report(intercept(arguments.path, arguments.tones, arguments.frame, arguments.settle))


if __name__ == "__main__":
    run("meas.twotone", main)
