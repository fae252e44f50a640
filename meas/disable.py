import argparse

import numpy as np

from meas.raw import MeasError, read, report, run
from meas.settle import MINIMUM_CURRENT

VBP = "v(xdut.xopen.vbp)"

# the macro counts as off once its supply current is below this share of the
# current before the edge
OFF_SHARE = 0.01


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def disable(path, edge):
    """Supply current before the falling edge and vbp's lowest value after it."""
    raw = read(path)
    time = raw.axis("time")
    current = -raw.real("i(vsup)")
    vbp = raw.real(VBP)

    before = time < edge
    after = time >= edge
    if not before.any() or np.count_nonzero(after) < 2:
        raise MeasError(f"{path}: the edge at {edge:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")

    # a macro that was never on, or never turned off, would leave vbp at a
    # harmless level and pass the row
    active = float(np.min(current[before]))
    if active < MINIMUM_CURRENT:
        raise MeasError(
            f"{path}: the supply current falls to {active * 1e3:.4g} mA before the edge, "
            f"so the macro was not settled on (at least {MINIMUM_CURRENT * 1e3:g} mA)"
        )

    # the last sample sits on ngspice's short closing step, as in meas.settle
    tail = (time >= time[-1] - (time[-1] - edge) / 10) & (time < time[-1])
    if not tail.any():
        raise MeasError(f"{path}: the record after the edge is too short")
    off = float(np.max(current[tail]))
    if off > OFF_SHARE * active:
        raise MeasError(
            f"{path}: the supply current is still {off * 1e6:.4g} uA at the end of the record, "
            f"more than {OFF_SHARE:.0%} of the {active * 1e3:.4g} mA before the edge, so the macro did not turn off"
        )
    return float(np.min(vbp[after])), active


def main(argv):
    parser = Parser(prog="python -m meas.disable")
    parser.add_argument("raw", metavar="TRAN_RAW")
    parser.add_argument("--edge", type=float, required=True, metavar="SECONDS", help="time of the falling enable edge")
    arguments = parser.parse_args(argv)
    lowest, active = disable(arguments.raw, arguments.edge)
    report([("vbp_min_mv", lowest * 1e3), ("active_ma", active * 1e3)])


if __name__ == "__main__":
    run("meas.disable", main)
