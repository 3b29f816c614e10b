#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# nodeset.py    Operating-point guesses from a settled transient
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CFIA_OUTPUT = ROOT / "benches" / "nodeset_cfia.spice"
STABILITY_OUTPUT = ROOT / "benches" / "nodeset_stability.spice"
RULE = "* " + "-" * 75

# ---------------------------------------------------------------------------
# Simulated netlists
# ---------------------------------------------------------------------------
SIGNOFF_CONFIGURATION = ROOT / "signoff" / "common" / "amplifier.toml"
EXTRACTED = ROOT / "build" / "extracted"
TOP = ROOT / "spice" / "cfia.spice"


def simulated_netlists(configuration=SIGNOFF_CONFIGURATION, extracted=EXTRACTED):
    """The netlist of each block that sign-off simulates, by block name."""
    with open(configuration, "rb") as handle:
        table = tomllib.load(handle)
    library = table["library"]
    drawn = {cell["name"]: cell for cell in table.get("cell", [])
             if cell.get("layout", library.get("layout", ""))}

    netlists = {}
    for block in library["cells"]:
        if block not in drawn:
            netlists[block] = ROOT / library["schematic"].format(cell=block)
            continue
        given = drawn[block].get("extracted")
        path = ROOT / given if given else extracted / f"{block}.spice"
        if not path.is_file():
            raise SystemExit(f"nodeset: {block} has a layout key in {configuration.name}, so sign-off "
                             f"simulates its extracted netlist, and {path} is missing. "
                             "`make extracted` writes it.")
        netlists[block] = path
    return netlists


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SystemExit(f"nodeset: {path} begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


TWO_TERMINALS = set("rclvibd")
FOUR_TERMINALS = set("egm")


def element(words, path):
    """Instance name, nodes and subcircuit (None for a device) of one element line."""
    name = words[0]
    kind = name[0]
    if kind == "x":
        terms = [word for word in words[1:] if "=" not in word]
        return name, terms[:-1], terms[-1]
    if kind in TWO_TERMINALS:
        return name, words[1:3], None
    if kind in FOUR_TERMINALS:
        return name, words[1:5], None
    raise SystemExit(f"nodeset: {path} has an element that the guess generator cannot read: {' '.join(words)}")


def read_subcircuits(paths):
    """Ports, nodes and instances of every subcircuit that the netlists define."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = {"ports": [word for word in words[2:] if "=" not in word],
                           "nodes": set(), "instances": []}
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                name, nodes, subcircuit = element(words, path)
                current["nodes"].update(nodes)
                if subcircuit is not None:
                    current["instances"].append((name, subcircuit))
    return subcircuits


# A port of a subcircuit is the node of the level above, and the ground node
# is global, so neither is a node of the instance.
def hierarchy_nodes(subcircuits, name, prefix):
    subcircuit = subcircuits[name]
    inner = subcircuit["nodes"] - set(subcircuit["ports"]) - {"0"}
    nodes = {prefix + node for node in inner}
    for instance, child in subcircuit["instances"]:
        if child in subcircuits:
            nodes |= hierarchy_nodes(subcircuits, child, f"{prefix}{instance}.")
    return nodes

# ---------------------------------------------------------------------------
# Settling runs
# ---------------------------------------------------------------------------
CONFIGURATIONS = (ROOT / "signoff" / "bolmira.limits.toml", ROOT / "signoff" / "crossings.toml")
STOP = 60e-6
STEP = 20e-9
JOBS = 3

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RESISTOR_SECTIONS = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAPACITOR_SECTIONS = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}

# Divider cells form a linear network that Newton solves in one step, so
# their 500 inner nodes are left out. The inner nets of gm_core stay in.
# Without them the operating point of the stability bench at tt needed gmin
# stepping and then a transient operating point. Nodes inside devices (names
# with '#', and nodes of the kit's subcircuits) are no nets of the simulated
# netlist, and an extracted block has none, so they are left out too.
SKIPPED = re.compile(r"^xdut\.xdiv\.|#")
BENCH_OUTPUTS = {"outp", "outn"}

# Each logic input is settled high alone, with the others low. A node that
# moves by more than SPLIT gets a guess that follows the deck's parameter for
# that input, which is 0 or 1.
SETTINGS = {
    "base":  {"range": 0, "chop": 0, "dem": 0},
    "range": {"range": 1, "chop": 0, "dem": 0},
    "chop":  {"range": 0, "chop": 1, "dem": 0},
    "dem":   {"range": 0, "chop": 0, "dem": 1},
}
PARAMETERS = {"range": "range_select", "chop": "chop_state", "dem": "dem_state"}
SPLIT = 0.2


def corners():
    table = []
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            table += tomllib.load(handle)["corner"]
    return table


def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


# The settling runs are transients alone, so they use KLU. With the default
# solver the operating point of the lumped divider at fs, 3.0 V, -20 C went
# through gmin stepping on singular matrices and did not end.
#
# A run starts from the operating point at zero analog supply. Where that
# fails, as at fs, 3.0 V, -20 C, it is repeated from zero without one. The
# first way is kept where it works, because the guesses of the clock_driver's
# stacked gates that the second leaves did not converge at the slow corner.
def deck(corner, setting, raw, netlists, from_zero=False):
    models_folder = models()
    process = f"mos_{corner['process']}"
    params = dict(corner.get("params", {}))
    params.update({PARAMETERS[name]: level for name, level in SETTINGS[setting].items()})
    params["from_zero"] = int(from_zero)
    lines = [f"* settling run at {corner['name']}, {setting} high",
             f".lib {models_folder / 'cornerMOSlv.lib'} {process}",
             f".lib {models_folder / 'cornerMOShv.lib'} {process}",
             f".lib {models_folder / 'cornerRES.lib'} {RESISTOR_SECTIONS[corner.get('res')]}",
             f".lib {models_folder / 'cornerCAP.lib'} {CAPACITOR_SECTIONS[corner.get('cap')]}",
             f".temp {corner['temp']}",
             f".param vdd = {corner['vdd']}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    lines += [f".include {path}" for path in netlists.values()]
    lines += [f".include {TOP}"]
    lines += [
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        f".include {ROOT / 'benches' / 'wire_loads.spice'}",
        f".include {ROOT / 'benches' / 'settle_cfia.spice'}",
        ".options klu",
        ".control",
        f"tran {STEP} {STOP}{' uic' if from_zero else ''}",
        "set filetype=binary",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def read_last_point(raw):
    data = Path(raw).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SystemExit(f"nodeset: {raw} is not a binary raw file")
    header = data[:marker].decode()
    count = int(re.search(r"No. Variables: (\d+)", header).group(1))
    points = int(re.search(r"No. Points: (\d+)", header).group(1))
    table = header.split("Variables:\n", 1)[1].strip().splitlines()
    names = [row.split()[1] for row in table]
    values = np.frombuffer(data[marker + 8:], dtype=np.float64, count=count * points)
    last = values.reshape(points, count)[-1]
    stop = last[names.index("time")]
    if abs(stop - STOP) > STEP:
        raise SystemExit(f"nodeset: the settling run stopped at {stop:g} s")
    return {name[2:-1]: value for name, value in zip(names, last) if name.startswith("v(")}


def settle(folder, table, netlists, jobs):
    waiting = [(corner, setting, False) for corner in table for setting in SETTINGS]
    running = {}
    points = {}
    failures = []
    while waiting or running:
        while waiting and len(running) < jobs:
            corner, setting, from_zero = waiting.pop(0)
            stem = f"{corner['name']}_{setting}{'_zero' if from_zero else ''}"
            raw = folder / f"{stem}.raw"
            source = folder / f"{stem}.sp"
            source.write_text(deck(corner, setting, raw, netlists, from_zero))
            log = open(folder / f"{stem}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", str(source)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            running[corner["name"], setting] = (corner, from_zero, raw, log, process)

        for key, (corner, from_zero, raw, log, process) in list(running.items()):
            status = process.poll()
            if status is None:
                continue
            del running[key]
            log.close()
            if (status != 0 or not raw.exists()) and not from_zero:
                print(f"nodeset: the settling run at {key[0]} with {key[1]} high failed, "
                      "repeated from zero", file=sys.stderr)
                waiting.append((corner, key[1], True))
                continue
            if status != 0 or not raw.exists():
                sys.stderr.write(Path(log.name).read_text()[-2000:])
                failures.append(f"{key[0]} with {key[1]} high")
                continue
            points[key] = read_last_point(raw)
            raw.unlink()
        time.sleep(1)

    if failures:
        raise SystemExit("nodeset: the settling runs at " + ", ".join(failures) + " failed")
    return points


# ---------------------------------------------------------------------------
# Corner identity
# ---------------------------------------------------------------------------
# A deck cannot see its corner's name or temperature, but it sees the kit's
# process and passive parameters, and the corner's supply and bias scale.
# Together they tell every corner apart, which main() checks.
KEY_PARAMETERS = (
    ("cornerMOShv.lib", "mos_{process}", "sg13g2_hv_nmos_dphibo", 1e-3),
    ("cornerMOShv.lib", "mos_{process}", "sg13g2_hv_pmos_dphibo", 1e-3),
    ("cornerRES.lib",   "{res}",         "rsh_rppd",              0.5),
)
CORNER_PARAMETERS = (("vdd", 0.01), ("bias_scale", 0.01))


def kit_parameter(library, section, name):
    text = (models() / library).read_text()
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if body is None:
        raise SystemExit(f"nodeset: {library} has no section {section}")
    value = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+.\deE]+)", body.group(1), re.M)
    if value is None:
        raise SystemExit(f"nodeset: section {section} of {library} sets no {name}")
    return float(value.group(1))


def identity(corner):
    fields = {"process": corner["process"], "res": RESISTOR_SECTIONS[corner.get("res")]}
    terms = [(name, kit_parameter(library, section.format(**fields), name), tolerance)
             for library, section, name, tolerance in KEY_PARAMETERS]
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    terms += [(name, float(params[name]), tolerance) for name, tolerance in CORNER_PARAMETERS]
    return terms


def condition(terms):
    return " && ".join(f"abs({name} - {value:g}) < {tolerance:g}" for name, value, tolerance in terms)


# ---------------------------------------------------------------------------
# Guesses
# ---------------------------------------------------------------------------
def guess(corner_points, name):
    base = corner_points["base"][name]
    terms = [f"{max(base, 0.0):.4f}"]
    for setting, parameter in PARAMETERS.items():
        change = corner_points[setting][name] - base
        if abs(change) > SPLIT:
            terms.append(f"{'-' if change < 0 else '+'} {abs(change):.4f}*{parameter}")
    return terms[0] if len(terms) == 1 else "{" + " ".join(terms) + "}"


def render(title, blocks):
    """One block of guesses for each corner, chosen by the kit's and the corner's parameters."""
    names = sorted({name for _, guesses in blocks for name in guesses})
    width = max(len(name) for name in names) + 4
    lines = [
        RULE,
        f"* {title}",
        RULE,
        "* Generated by benches/nodeset.py from a settled transient at each corner,",
        "* on the netlists that sign-off simulates (extracted for a drawn block).",
        "* Edit the generator, not this file. A deck that includes it defines",
        "* range_select, chop_state and dem_state, each 0 or 1. The kit's process",
        "* and resistor parameters, the supply and the bias scale pick the block.",
        "* A run at any other corner stops at the unknown model of the last branch,",
        "* because guesses of another corner can settle in a wrong state. ngspice",
        "* checks subcircuit names and parameters in every branch, and device models",
        "* only in the branch taken.",
    ]
    for index, (corner, guesses) in enumerate(blocks):
        lines.append(f"{'.if' if index == 0 else '.elseif'} ({condition(identity(corner))})")
        lines.append(f"* {corner['name']}")
        for name, value in guesses.items():
            lines.append(f".nodeset {'v(' + name + ')':<{width}}= {value}")
    lines.append(".else")
    lines.append("Dno_guesses no_guesses 0 no_operating_point_guesses_match_this_corner")
    lines.append(".endif")
    return "\n".join(lines) + "\n"


def cfia_guesses(corner_points, nets):
    nodes = sorted(name for name in corner_points["base"]
                   if name in nets and not SKIPPED.search(name))
    return {name: guess(corner_points, name) for name in nodes}


# The stability bench builds the analog top from its blocks at the top level
# and opens the loops between the divider taps and the gates they drive.
BREAKS = {"gate_p": "fbp", "gate_n": "fbn", "cm_gate": "cm"}


def stability_guesses(cfia):
    flat = {}
    for name, value in cfia.items():
        flat[name.removeprefix("xdut.")] = value
    for gate, tap in BREAKS.items():
        flat[gate] = flat[tap]
    return dict(sorted(flat.items()))


def main():
    parser = argparse.ArgumentParser(description="Operating-point guesses from a settled transient")
    parser.add_argument("--cfia-output", type=Path, default=CFIA_OUTPUT)
    parser.add_argument("--stability-output", type=Path, default=STABILITY_OUTPUT)
    parser.add_argument("--jobs", type=int, default=JOBS, help="settling runs at a time")
    arguments = parser.parse_args()

    netlists = simulated_netlists()
    subcircuits = read_subcircuits([*netlists.values(), TOP])
    nets = hierarchy_nodes(subcircuits, "cfia", "xdut.") | BENCH_OUTPUTS

    table = corners()
    seen = {}
    for corner in table:
        key = condition(identity(corner))
        if key in seen:
            raise SystemExit(f"nodeset: corners {seen[key]} and {corner['name']} have the same process, "
                             "passives, supply and bias scale, so a deck cannot tell them apart")
        seen[key] = corner["name"]

    with tempfile.TemporaryDirectory(prefix="nodeset.") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(spiceinit())
        points = settle(folder, table, netlists, arguments.jobs)

    cfia = [(corner, cfia_guesses({setting: points[corner["name"], setting] for setting in SETTINGS}, nets))
            for corner in table]
    stability = [(corner, stability_guesses(guesses)) for corner, guesses in cfia]
    arguments.cfia_output.write_text(
        render("nodeset_cfia.spice    Operating-point guesses for a cfia named xdut", cfia))
    arguments.stability_output.write_text(
        render("nodeset_stability.spice    Operating-point guesses of the stability bench", stability))


if __name__ == "__main__":
    main()
