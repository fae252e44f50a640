import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from meas.raw import MeasError, run

SUPPLIES = {"vss", "vdd", "vdda"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
SLACK = 2e-15

# the loop-break wrapper keeps fs and fbk apart, the drawn macro joins them
JOINED = {"fbk": "fs"}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise MeasError(f"unreadable capacitance {text!r}")
    number, suffix = match.groups()
    if suffix and suffix[0] not in UNITS:
        raise MeasError(f"unreadable capacitance {text!r}")
    return float(number) * (UNITS[suffix[0]] if suffix else 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(path, name):
    text = Path(path).read_text()
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            body.append(line)
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise MeasError(f"{path}: no subcircuit {name}")


def pair(a, b):
    return tuple(sorted((a.lower(), b.lower())))


def capacitors(lines):
    caps = defaultdict(float)
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "c" and len(words) >= 4:
            a, b = words[1], words[2]
            if a.lower() != b.lower():
                caps[pair(a, b)] += value(words[3])
    return caps


def instances(netlist, top):
    placed = []
    for line in subcircuit(netlist, top)[1:]:
        words = line.split()
        if words[0][0].lower() == "x":
            placed.append((words[0].lower(), words[-1].lower(), [w.lower() for w in words[1:-1]]))
    return placed


def drawn_wiring(top_extracted, leaf_extracted, netlist, top="hinlna_top"):
    """capacitance that the top cell adds to each pair of nets, less what the leaves hold"""
    wiring = defaultdict(float, capacitors(subcircuit(top_extracted, top)))
    for instance, cell, nets in instances(netlist, top):
        lines = subcircuit(leaf_extracted[cell], cell)
        ports = [w.lower() for w in lines[0].split()[2:]]
        if len(ports) != len(nets):
            raise MeasError(f"{cell}: {len(ports)} ports extracted, {len(nets)} wired in {netlist}")
        names = dict(zip(ports, nets))
        for (a, b), c in capacitors(lines).items():
            wiring[pair(names.get(a, f"{instance}_{a}"), names.get(b, f"{instance}_{b}"))] -= c
    return wiring


def macro_nets(netlist, top="hinlna_top"):
    nets = set()
    for _, _, wired in instances(netlist, top):
        nets.update(wired)
    return nets


def summarise(wiring, nets):
    """loads to a supply or to a leaf's inner net, and couplings between the macro's nets"""
    loads, couplings = defaultdict(float), defaultdict(float)
    for (a, b), c in wiring.items():
        outer = [n for n in (a, b) if n in nets and n not in SUPPLIES]
        if len(outer) == 2:
            couplings[pair(a, b)] += c
        elif len(outer) == 1:
            loads[outer[0]] += c
    return loads, couplings


def estimated(spice, wrapper="hinlna_open"):
    loads, couplings = defaultdict(float), defaultdict(float)
    for (a, b), c in capacitors(subcircuit(spice, wrapper)[1:]).items():
        a, b = JOINED.get(a, a), JOINED.get(b, b)
        if a in SUPPLIES and b in SUPPLIES:
            continue
        if a in SUPPLIES or b in SUPPLIES:
            loads[b if a in SUPPLIES else a] += c
        else:
            couplings[pair(a, b)] += c
    return loads, couplings


def shortfalls(drawn, estimate):
    short = []
    for kind, have, want in (("load", estimate[0], drawn[0]), ("coupling", estimate[1], drawn[1])):
        for key in sorted(want):
            if have.get(key, 0.0) < want[key] - SLACK:
                name = key if isinstance(key, str) else "-".join(key)
                short.append((kind, name, have.get(key, 0.0), want[key]))
    return short


def table(drawn, estimate):
    rows = []
    for kind, have, want in (("load", estimate[0], drawn[0]), ("coupling", estimate[1], drawn[1])):
        for key in sorted(set(want) | set(have)):
            if abs(want.get(key, 0.0)) < 0.05e-15 and key not in have:
                continue
            name = key if isinstance(key, str) else "-".join(key)
            rows.append((kind, name, have.get(key, 0.0) * 1e15, want.get(key, 0.0) * 1e15))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m meas.wiring")
    parser.add_argument("--top", required=True, help="extracted macro")
    parser.add_argument("--leaf", action="append", default=[], metavar="CELL=PATH", help="extracted leaf")
    parser.add_argument("--netlist", required=True, help="the macro's own netlist (spice/hinlna_top.spice)")
    parser.add_argument("--spice", required=True, help="the wrapper whose wire loads are checked")
    args = parser.parse_args(argv)

    leaves = {}
    for item in args.leaf:
        cell, _, path = item.partition("=")
        leaves[cell.lower()] = path
    for _, cell, _ in instances(args.netlist, "hinlna_top"):
        if cell not in leaves:
            raise MeasError(f"no extracted netlist given for {cell}")

    drawn = summarise(drawn_wiring(args.top, leaves, args.netlist), macro_nets(args.netlist))
    estimate = estimated(args.spice)
    for kind, name, have, want in table(drawn, estimate):
        print(f"{kind:8s} {name:14s} spice {have:7.2f} fF  drawn {want:7.2f} fF")
    short = shortfalls(drawn, estimate)
    for kind, name, have, want in short:
        print(f"short: {kind} {name} carries {have * 1e15:.2f} fF against {want * 1e15:.2f} fF drawn")
    print(f"wiring_short = {len(short)}")
    if short:
        sys.exit(1)


if __name__ == "__main__":
    run("meas.wiring", main)
