import argparse
import math
import re
from pathlib import Path

import numpy as np

from meas.noise import BOLTZMANN, FREQUENCY, SOURCE_RESISTANCE, T0
from meas.raw import MeasError, report, run

TOTAL = "onoise_spectrum"
PREFIX = re.compile(r"^onoise[._](.+)$")

# two sums of squares that ngspice rounds separately may differ by this much
TOLERANCE = 1e-6

# device roles in the hinlna blocks, found by the nets on their terminals, so
# that schematic and extracted netlists group alike
ROLES = {
    "hinlna_core": [
        ("m1", "mos", "rfin"),
        ("m2", "mos", "vcas"),
        ("mp", "mos", "vbp"),
        ("cl", "mos", "nl"),
        ("r1", "resistor", {"vdda", "x"}),
        ("rl", "resistor", {"out", "nl"}),
    ],
    "hinlna_fb": [
        ("mf", "mos", "out"),
        ("rf", "resistor", {"fbk", "rfin"}),
        ("rs", "resistor", {"fs", "vss"}),
    ],
    "hinlna_buf": [
        ("mb", "mos", "out"),
        ("rsb", "resistor", {"rfout", "vss"}),
    ],
    "hinlna_open": [
        ("rgate", "resistor", {"rfin", "gate"}),
    ],
}
BLOCKS = {"hinlna_bias": "bias", "hinlna_pdctl": "enable"}
KINDS = {"m": "mos", "r": "resistor", "d": "diode"}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasError(f"{path}: cannot be read ({error.strerror})") from None
    lines = []
    for line in text.lower().splitlines():
        line = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "x", line.split(";")[0])).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(paths):
    """Instances of each subcircuit (and of the deck, under ''), as name: (nodes, subcircuit or model)."""
    circuits = {"": {}}
    current = ""
    for path in paths:
        control = False
        for line in logical_lines(path):
            words = line.split()
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
            elif control:
                continue
            elif words[0] == ".subckt":
                current = words[1]
                circuits[current] = {}
            elif words[0] == ".ends":
                current = ""
            elif not words[0].startswith("."):
                plain = [word for word in words if "=" not in word]
                circuits[current][words[0]] = (plain[1:-1], plain[-1])
    return circuits


def role(block, kind, nodes):
    if block in BLOCKS:
        return BLOCKS[block]
    if kind == "diode":
        return "junctions"
    for label, wanted, nets in ROLES.get(block, []):
        if kind != wanted:
            continue
        if kind == "mos" and len(nodes) >= 2 and nodes[1] == nets:
            return label
        if kind == "resistor" and set(nodes[:2]) == nets:
            return label
    return "other"


def locate(device, circuits):
    """The block and the role of one noise source named as ngspice names it."""
    parts = device.split(".")
    if len(parts) == 1:
        if device not in circuits[""]:
            raise MeasError(f"noise source {device} is not in the netlist")
        return "", device

    # ngspice names a device inside subcircuits by its type letter, the
    # instance path and the device's own name
    kind = KINDS.get(parts[0], "other")
    path = parts[1:-1]
    if not path:
        raise MeasError(f"noise source {device} has no instance path")

    block = ""
    for name in path:
        if name not in circuits[block]:
            raise MeasError(f"noise source {device}: no instance {name} in {block or 'the deck'}")
        nodes, model = circuits[block][name]
        if model not in circuits:
            return block, role(block, kind, nodes)
        block = model

    # a primitive written straight into one of the netlist's own subcircuits
    if parts[-1] not in circuits[block]:
        raise MeasError(f"noise source {device}: no device {parts[-1]} in {block}")
    nodes, _ = circuits[block][parts[-1]]
    return block, role(block, kind, nodes)


def read_summary(path):
    """Name, type and value of every vector of a one-point real ngspice raw file.

    spicelib needs minutes and gigabytes for the 10,000 vectors of a noise
    summary of the macro, so this plot is read here.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasError(f"{path}: cannot be read ({error.strerror})") from None
    binary = data.find(b"\nBinary:\n")
    ascii = data.find(b"\nValues:\n")
    marker = binary if binary >= 0 else ascii
    if marker < 0:
        raise MeasError(f"{path}: not an ngspice raw file (no Binary: or Values: section)")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    variables = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            variables = header[index + 1:]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasError(f"{path}: holds complex or unflagged data, a real noise plot is expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasError(f"{path}: the header gives no number of variables or points") from None
    if points != 1:
        raise MeasError(f"{path}: holds {points} points, the noise summary needs exactly one")
    entries = [line.split() for line in variables]
    if len(entries) != count or any(len(entry) < 3 or entry[0] != str(number) for number, entry in enumerate(entries)):
        raise MeasError(f"{path}: the variable list does not hold {count} numbered variables")

    body = data[marker + len(b"\nBinary:\n" if binary >= 0 else b"\nValues:\n"):]
    if binary >= 0:
        if len(body) < 8 * count:
            raise MeasError(f"{path}: holds {len(body) // 8} values, the header says {count}")
        values = np.frombuffer(body[: 8 * count], dtype="<f8")
    else:
        words = body.decode(errors="replace").split()
        try:
            values = np.array([float(word) for word in words[1:]])
        except ValueError:
            raise MeasError(f"{path}: holds a value that is not a number") from None
        if words[:1] != ["0"] or values.size != count:
            raise MeasError(f"{path}: holds {values.size} values, the header says {count}")
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{path}: holds values that are not finite")
    return {entry[1]: (entry[2], float(value)) for entry, value in zip(entries, values)}


def densities(path):
    """Squared output noise of each device and in total, in V^2/Hz at the single frequency of the run."""
    vectors = read_summary(path)
    for name in ("frequency", "inoise_spectrum", TOTAL):
        if name not in vectors:
            raise MeasError(f"{path}: holds no vector {name}")
    if not math.isclose(vectors["frequency"][1], FREQUENCY, rel_tol=1e-6):
        raise MeasError(f"{path}: the noise run must be at {FREQUENCY:g} Hz alone")

    def squared(name):
        kind, value = vectors[name]
        if value < 0:
            raise MeasError(f"{path}: {name} is negative")
        if kind == "voltage-density":
            return value**2
        if kind == "voltage^2-density":
            return value
        raise MeasError(f"{path}: {name} has type '{kind}', a voltage density is expected")

    names = set(vectors)
    sources = {}
    for name in vectors:
        match = PREFIX.match(name)
        if name == TOTAL or not match:
            continue
        # ngspice also lists each device's partial sources (.id, _thermal),
        # which are left out here so that nothing counts twice
        if any(name[index] in "._" and name[:index] in names for index in range(len(name))):
            continue
        sources[match.group(1)] = squared(name)
    if not sources:
        raise MeasError(f"{path}: holds no device noise, run .noise with a summary point (noise ... 1)")
    total = squared(TOTAL)
    if total <= 0:
        raise MeasError(f"{path}: the output noise is zero")

    summed = sum(sources.values())
    if abs(summed - total) > TOLERANCE * total:
        raise MeasError(
            f"{path}: the device noise powers add up to {summed:.6g} V^2/Hz, "
            f"not to the output noise {total:.6g} V^2/Hz"
        )
    input_density = squared("inoise_spectrum")
    return sources, total, input_density


def shares(raw_path, netlist_paths):
    """Each role's share of F - 1 for a noiseless source resistor at 290 K."""
    sources, total, input_density = densities(raw_path)
    circuits = read_netlist(netlist_paths)
    factor = input_density / (4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)

    grouped = {}
    for device, power in sources.items():
        block, label = locate(device, circuits)
        grouped[label] = grouped.get(label, 0.0) + power / total * factor

    figures = [("f_minus_one", factor), ("nf_db", 10 * math.log10(1 + factor))]
    for label, value in sorted(grouped.items(), key=lambda item: -item[1]):
        figures.append((f"share_{re.sub(r'[^a-z0-9]+', '_', label)}", value))
    return figures


def main(argv):
    parser = Parser(prog="python -m meas.noise_shares")
    parser.add_argument("raw", metavar="NOISE_RAW", help="the spectral plot of .noise with a summary point")
    parser.add_argument("--netlist", action="append", required=True, metavar="SPICE",
                        help="the deck and the files of its subcircuits")
    arguments = parser.parse_args(argv)
    report(shares(arguments.raw, arguments.netlist))


if __name__ == "__main__":
    run("meas.noise_shares", main)
