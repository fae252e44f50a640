"""Current split of the datasheet: run as build/venv/bin/python doc/current_split.py from the project root."""
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SETTINGS = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def cascode_devices(cells):
    # the extracted core names its devices by number; M2's fingers are those on out, vcas and x
    body = re.search(r"^\.subckt hinlna_core .*?^\.ends", cells, re.S | re.M).group(0)
    names = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[1:4] in (["out", "vcas", "x"], ["x", "vcas", "out"]):
            names.append(words[0].lower())
    if not names:
        raise SystemExit("no cascode device found in the extracted core")
    return names


def split(corner):
    out = Path("build/split") / corner
    subprocess.run(["signoff", "sim", "signoff/hinlna.toml", "headroom", "--corner", corner, "--out", str(out)],
                   check=True, capture_output=True)
    folder = out / "spec" / "headroom" / corner
    deck = (folder / "run.sp").read_text()
    m2 = cascode_devices((folder / "cells.spice").read_text())
    meters = {"bias": "xbias ibias vbp vcas pd fc fcb vdda vss hinlna_bias",
              "fb": "xfb out fs fbk rfin vdda vss hinlna_fb",
              "buf": "xbuf out rfout vdda vss hinlna_buf",
              "core": "xcore gate out vbp vcas vddc vssc hinlna_core"}
    for name, line in meters.items():
        if line not in deck:
            raise SystemExit(f"{corner}: the deck has no line {line!r}")
        supply = "vssc" if name == "core" else "vdda"
        node = f"meter_{name}"
        if name == "core":
            deck = deck.replace(line, f"vmeter_{name} {node} vssc 0\n" + line.replace(" vssc ", f" {node} "))
        else:
            deck = deck.replace(line, f"vmeter_{name} {supply} {node} 0\n" + line.replace(" vdda ", f" {node} "))
    probes = " ".join(f"@vmeter_{n}[i]".replace("@vmeter", "@v.xdut.xopen.vmeter") for n in meters)
    cascode = " ".join(f"@m.xdut.xopen.xcore.{d}.msky130_fd_pr__nfet_01v8_lvt[id]" for d in m2)
    control = f".control\nop\nprint @vsup[i] {probes}\nprint {cascode}\n.endc\n"
    deck = re.sub(r"^\.control.*?^\.endc\n", control, deck, flags=re.S | re.M)
    (folder / "split.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SETTINGS)
    run = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    values = [float(v) for v in re.findall(r"^@\S+ = (\S+)$", run.stdout, re.M)]
    if len(values) != 5 + len(m2):
        raise SystemExit(f"{corner}: ngspice printed {len(values)} values\n{run.stdout[-2000:]}")
    supply, bias, fb, buf, core = (abs(v) for v in values[:5])
    cascode_current = sum(values[5:])
    return dict(core=core, r1=core - cascode_current, mp=cascode_current, fb=fb, buf=buf, bias=bias, supply=supply)


def main():
    rows = {corner: split(corner) for corner in CORNERS}
    labels = [("core", "core, M1 (3.0 mA)"), ("r1", "of which R1"), ("mp", "of which MP and M2"),
              ("fb", "follower, MF (0.5 mA)"), ("buf", "buffer, MB (1.0 mA)"), ("bias", "bias (0.1 mA)"),
              ("supply", "supply")]
    for key, label in labels:
        digits = 3 if key == "bias" else 2
        print(label + ": " + " ".join(f"{rows[c][key] * 1e3:.{digits}f}" for c in CORNERS))


if __name__ == "__main__":
    sys.exit(main())
