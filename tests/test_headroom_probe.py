import re

from conftest import ROOT


def device_sizes(schematic, name):
    text = (ROOT / "xschem" / schematic).read_text()
    block = re.search(r"\{name=" + name + r"\n(.*?)\}", text, re.S)
    assert block, f"{name} is not in {schematic}"
    return {key.lower(): float(value) for key, value in re.findall(r"^(W|L|nf)=([0-9.]+)$", block.group(1), re.M)}


def probe_sizes():
    line = next(line for line in (ROOT / "benches" / "headroom.sp").read_text().splitlines() if line.startswith("xprobe "))
    return {key.lower(): float(value) for key, value in re.findall(r"\b(w|l|nf)=([0-9.]+)", line)}


def test_probe_is_the_load_of_the_core():
    assert probe_sizes() == device_sizes("hinlna_core.sch", "MP")


def test_a_resized_load_is_seen():
    sizes = device_sizes("hinlna_core.sch", "MP")
    assert probe_sizes() != dict(sizes, w=sizes["w"] * 1.5)
