# ---------------------------------------------------------------------------
# test_wire_loads.py    Estimated loads on the nets between blocks
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

BLOCKS = ["clock_driver", "bias", "gm_core", "folded_cascode", "output_stage", "cm_loop", "feedback_divider"]

# bias is not drawn yet and keeps the loads of its five lines.
DRAWN = ["gm_core", "folded_cascode", "output_stage", "cm_loop", "feedback_divider"]

# Loads in fF that the locked rows were judged with while the output stage,
# the folded cascode and cm_loop still held theirs in their schematics.
BEFORE = {
    "fbp": 50, "fbn": 50, "cm": 70, "cmc": 50,
    "fold_p": 30, "fold_n": 30, "xp_p": 20, "xp_n": 20,
    "outp": 100, "outn": 100,
    "nbias": 50, "vbp_tail": 50, "vbp_src": 50, "vbp_casc": 50, "vbn_casc": 50,
}

# Nets that the block-built benches break, and the cfia net of each
BREAKS = {
    "benches/stability.sp": {"gate_p": "fbp", "gate_n": "fbn", "cm_gate": "cm", "0": "vss"},
    "benches/model.sp":     {"gate_p": "fbp", "gate_n": "fbn", "cm_gate": "cm", "0": "vss"},
}


# ---------------------------------------------------------------------------
# Reading netlists
# ---------------------------------------------------------------------------
def statements(text):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    found, name = {}, None
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["body"].append(words)
    return found


def farads(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([fpnu]?)", value.lower())
    assert match, f"unread capacitor value {value}"
    return float(match[1]) * scale.get(match[2], 1.0)


def capacitors(subcircuit):
    """Ideal capacitors to vss in a subcircuit, in fF by port name."""
    loads = {}
    for words in subcircuit["body"]:
        if words[0][0].upper() == "C":
            net, ground, value = words[1], words[2], words[3]
            assert ground == "vss", f"{words[0]} is not tied to vss"
            loads[net] = loads.get(net, 0.0) + farads(value) * 1e15
    return loads


def instances(lines, rename):
    """Block and wire-load instances as (subcircuit, nets), with broken nets renamed."""
    found = []
    for words in lines:
        if words[0][0].upper() == "X" and words[-1] in BLOCKS + ["wire_loads"]:
            found.append((words[-1], [rename.get(net, net) for net in words[1:-1]]))
    return sorted(found)


def loads_on_nets(found):
    """Estimated load on every net of a block-built amplifier, in fF."""
    wire_loads = subcircuits((ROOT / "benches" / "wire_loads.spice").read_text())["wire_loads"]
    library = {"wire_loads": wire_loads}
    for block in BLOCKS:
        library.update(subcircuits((ROOT / "spice" / f"{block}.spice").read_text()))
    loads = {}
    for name, nets in found:
        subcircuit = library[name]
        for port, load in capacitors(subcircuit).items():
            net = nets[subcircuit["ports"].index(port)]
            loads[net] = loads.get(net, 0.0) + load
    return loads


def cfia_instances():
    cfia = subcircuits((ROOT / "spice" / "cfia.spice").read_text())["cfia"]
    return instances(cfia["body"], {})


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
def test_no_drawn_block_holds_an_ideal_capacitor():
    for block in DRAWN:
        for subcircuit in subcircuits((ROOT / "spice" / f"{block}.spice").read_text()).values():
            assert not capacitors(subcircuit), f"{block} holds an estimated load"


def test_loads_of_the_analog_top_are_those_before_the_move():
    loads = loads_on_nets(cfia_instances())
    assert loads == pytest.approx(BEFORE)


@pytest.mark.parametrize("bench", sorted(BREAKS))
def test_block_built_bench_has_the_instances_of_the_analog_top(bench):
    lines = [line.split() for line in statements((ROOT / bench).read_text())]
    assert instances(lines, BREAKS[bench]) == cfia_instances()


@pytest.mark.parametrize("bench", sorted(BREAKS))
def test_block_built_bench_has_the_loads_before_the_move(bench):
    lines = [line.split() for line in statements((ROOT / bench).read_text())]
    assert loads_on_nets(instances(lines, BREAKS[bench])) == pytest.approx(BEFORE)
