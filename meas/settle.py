import argparse
import sys

import numpy as np

from meas.raw import MeasError, read, report, run, window_mean

MINIMUM_CURRENT = 3.5e-3
RFOUT_RANGE = (0.3, 0.8)
FLATNESS = 0.01
BAND = 0.02


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def reentry(time, values, final, index):
    """Time at which values comes back inside the band between index and index + 1."""
    tolerance = BAND * abs(final)
    if abs(values[index] - final) <= tolerance:
        return time[index]
    edge = final + tolerance if values[index] > final else final - tolerance
    fraction = (edge - values[index]) / (values[index + 1] - values[index])
    return time[index] + min(max(fraction, 0.0), 1.0) * (time[index + 1] - time[index])


class Inactive(MeasError):
    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def settle(path, edge):
    raw = read(path)
    time = raw.axis("time")
    supply = raw.real("v(vdd)")
    current = -raw.real("i(vsup)")
    rfout = raw.real("v(rfout)")
    end = time[-1]

    # ngspice ends the run on a short step whose supply current is off by up
    # to a few percent on this macro, so the last sample is left out
    time, supply, current, rfout = (values[:-1] for values in (time, supply, current, rfout))
    if time.size < 2:
        raise MeasError(f"{path}: the record holds fewer than three points")

    tail = time[-1] - (time[-1] - time[0]) / 10
    if not time[0] <= edge < tail:
        raise MeasError(f"{path}: the edge at {edge:g} s is not inside the record ahead of its last tenth")

    final_supply = window_mean(time, supply, tail)
    final_current = window_mean(time, current, tail)
    final_rfout = window_mean(time, rfout, tail)

    # guard against a macro that never turned on, which is flat from the first
    # sample and would otherwise read as settling at the edge
    if final_current < MINIMUM_CURRENT:
        raise Inactive(
            f"{path}: supply current settles at {final_current * 1e3:.4g} mA, below "
            f"{MINIMUM_CURRENT * 1e3:g} mA, so the macro is not active",
            end - edge,
        )
    if not RFOUT_RANGE[0] <= final_rfout <= RFOUT_RANGE[1]:
        raise Inactive(
            f"{path}: rfout settles at {final_rfout:.4g} V, outside {RFOUT_RANGE[0]:g} to {RFOUT_RANGE[1]:g} V",
            end - edge,
        )
    last = time >= tail
    for name, values, final in (("supply current", current, final_current), ("rfout", rfout, final_rfout)):
        spread = np.max(np.abs(values[last] - final))
        if spread > FLATNESS * abs(final):
            raise Inactive(
                f"{path}: {name} moves by {spread / abs(final) * 100:.3g}% of its final value over the "
                f"last tenth of the record, more than {FLATNESS * 100:g}%",
                end - edge,
            )

    after = time >= edge
    outside_current = after & (np.abs(current - final_current) > BAND * final_current)
    outside_rfout = after & (np.abs(rfout - final_rfout) > BAND * abs(final_rfout))
    outside = np.flatnonzero(outside_current | outside_rfout)
    if outside.size == 0:
        raise MeasError(
            f"{path}: supply current and rfout stay within {BAND * 100:g}% of their final values "
            "from the edge on, so the edge did not start the macro"
        )
    index = int(outside[-1])
    settled = max(
        reentry(time, current, final_current, index),
        reentry(time, rfout, final_rfout, index),
    )
    return settled - edge, final_supply, final_current


def main(argv):
    parser = Parser(prog="python -m meas.settle")
    parser.add_argument("mode", choices=("wake", "startup"))
    parser.add_argument("path")
    parser.add_argument("--edge", type=float, required=True, metavar="SECONDS")
    arguments = parser.parse_args(argv)

    try:
        duration, supply, current = settle(arguments.path, arguments.edge)
    except Inactive as error:
        if arguments.mode == "startup":
            raise

        # a wake that never settles still prints wake_us, as a lower bound, so
        # that its row fails on the value and the power rows fail as missing.
        # The bound fails the row only if the record runs past the limit.
        print(
            f"meas.settle: {error}; wake_us is a lower bound, the time from the edge "
            "to the end of the record, and power_mw and current_ma are not printed",
            file=sys.stderr,
        )
        report([("wake_us", error.bound * 1e6)])
        return

    if arguments.mode == "startup":
        report([("settle_us", duration * 1e6)])
    else:
        report([
            ("wake_us", duration * 1e6),
            ("power_mw", supply * current * 1e3),
            ("current_ma", current * 1e3),
        ])


if __name__ == "__main__":
    run("meas.settle", main)
