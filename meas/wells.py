import argparse
import os
import re
import sys
from pathlib import Path

from meas.raw import MeasError, report, run

ROOT = Path(__file__).resolve().parents[1]

# magic ties a well that reaches no net to ground through this resistor
FLOATING_RESISTANCE = 1e15
WELL_LINE = re.compile(r"^(\S+) (pwell|dnwell) area ([0-9.]+) um2 perimeter ([0-9.]+) um$")
JUNCTION_MODELS = {"pwell": "hinlna_pw2dn", "dnwell": "hinlna_ps2dn"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasError(f"{path}: cannot be read ({error.strerror})") from None


def logical_lines(path):
    lines = []
    for line in text_of(path).lower().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def value(text):
    match = re.match(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise MeasError(f"{text} is not a spice number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def floating_wells(netlist, cell):
    """Nets of the cell that reach ground only through magic's floating-well resistor."""
    inside = False
    found = False
    nets = set()
    for line in logical_lines(netlist):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("r") and len(words) >= 4:
            try:
                high = value(words[3]) >= FLOATING_RESISTANCE
            except MeasError:
                high = False
            if words[0].startswith("rfloat") or high:
                nets.update(net for net in words[1:3] if net not in ("0", "gnd"))
    if not found:
        raise MeasError(f"{netlist}: holds no subcircuit {cell}")
    return nets


def drawn_wells(log, cell):
    """Area and perimeter of each well that make layout printed for the cell."""
    wells = {}
    for line in text_of(log).splitlines():
        match = WELL_LINE.match(line.strip())
        if not match or match.group(1) != cell:
            continue
        kind = match.group(2)
        if kind in wells:
            raise MeasError(f"{log}: {cell} reports its {kind} twice")
        wells[kind] = (float(match.group(3)), float(match.group(4)))
    missing = [kind for kind in JUNCTION_MODELS if kind not in wells]
    if missing:
        raise MeasError(f"{log}: no {' or '.join(missing)} area of {cell}")
    return wells


def junctions(netlist, names):
    """Area and perimeter of the named junction instances in spice/hinlna.spice."""
    sizes = {}
    for line in logical_lines(netlist):
        words = line.split()
        if words[0] not in names.values():
            continue
        kind = next(kind for kind, name in names.items() if name == words[0])
        if kind in sizes:
            raise MeasError(f"{netlist}: {words[0]} is given twice")
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        if model != JUNCTION_MODELS[kind]:
            raise MeasError(f"{netlist}: {words[0]} is a {model}, expected {JUNCTION_MODELS[kind]}")
        if "area" not in parameters or "perim" not in parameters:
            raise MeasError(f"{netlist}: {words[0]} gives no area and perim")
        sizes[kind] = (value(parameters["area"]), value(parameters["perim"]))
    missing = [name for kind, name in names.items() if kind not in sizes]
    if missing:
        raise MeasError(f"{netlist}: no junction {', '.join(missing)}")
    return sizes


def junction_error(drawn, simulated):
    """Largest difference of area or perimeter against the drawn well, in percent."""
    worst = 0.0
    for kind, sizes in drawn.items():
        for wanted, given in zip(sizes, simulated[kind]):
            if wanted <= 0:
                raise MeasError(f"the drawn {kind} has no size")
            worst = max(worst, 100 * abs(given - wanted) / wanted)
    return worst


def main(argv):
    parser = Parser(prog="python -m meas.wells")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--log", required=True, metavar="LAYOUT_LOG", help="the output of make for the cell's layout")
    parser.add_argument("--pwell", required=True, metavar="INSTANCE", help="its pw2dn junction in spice/hinlna.spice")
    parser.add_argument("--dnwell", required=True, metavar="INSTANCE", help="its ps2dn junction in spice/hinlna.spice")
    parser.add_argument("--macro", default=str(ROOT / "spice" / "hinlna.spice"), metavar="SPICE")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""), metavar="SPICE",
                        help="the extracted cell, $SIGNOFF_NETLIST by default")
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        raise MeasError("SIGNOFF_NETLIST is not set and no --netlist is given")

    floating = floating_wells(arguments.netlist, arguments.cell.lower())
    for net in sorted(floating):
        print(f"meas.wells: note: {net} in {arguments.cell} is a floating well", file=sys.stderr)
    names = {"pwell": arguments.pwell.lower(), "dnwell": arguments.dnwell.lower()}
    error = junction_error(drawn_wells(arguments.log, arguments.cell), junctions(arguments.macro, names))
    report([("floating_wells", len(floating)), ("junction_error_pct", error)])


if __name__ == "__main__":
    run("meas.wells", main)
