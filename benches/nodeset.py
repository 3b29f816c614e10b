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
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CFIA_OUTPUT = ROOT / "benches" / "nodeset_cfia.spice"
STABILITY_OUTPUT = ROOT / "benches" / "nodeset_stability.spice"
RULE = "* " + "-" * 75

# ---------------------------------------------------------------------------
# Settling runs
# ---------------------------------------------------------------------------
LIMITS = ROOT / "signoff" / "bolmira.limits.toml"
STOP = 60e-6
STEP = 20e-9

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RESISTOR_SECTIONS = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAPACITOR_SECTIONS = {None: "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}

# Divider cells form a linear network that Newton solves in one step, so
# their 500 inner nodes are left out.
SKIPPED = re.compile(r"^xdut\.xdiv\.|#")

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

BLOCKS = ("clock_driver", "bias", "gm_core", "folded_cascode", "output_stage",
          "cm_loop", "feedback_divider", "cfia")


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return table["corner"]


def deck(corner, setting, raw):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = f"mos_{corner['process']}"
    params = dict(corner.get("params", {}))
    params.update({PARAMETERS[name]: level for name, level in SETTINGS[setting].items()})
    lines = [f"* settling run at {corner['name']}, {setting} high",
             f".lib {models / 'cornerMOSlv.lib'} {process}",
             f".lib {models / 'cornerMOShv.lib'} {process}",
             f".lib {models / 'cornerRES.lib'} {RESISTOR_SECTIONS[corner.get('res')]}",
             f".lib {models / 'cornerCAP.lib'} {CAPACITOR_SECTIONS[corner.get('cap')]}",
             f".temp {corner['temp']}",
             f".param vdd = {corner['vdd']}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    lines += [f".include {ROOT / 'spice' / block}.spice" for block in BLOCKS]
    lines += [
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        f".include {ROOT / 'benches' / 'settle_cfia.spice'}",
        ".control",
        f"tran {STEP} {STOP}",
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


def settle(folder):
    runs = {}
    for corner in corners():
        for setting in SETTINGS:
            stem = f"{corner['name']}_{setting}"
            raw = folder / f"{stem}.raw"
            source = folder / f"{stem}.sp"
            source.write_text(deck(corner, setting, raw))
            log = open(folder / f"{stem}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", str(source)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            runs[corner["name"], setting] = (raw, log, process)

    points = {}
    for (name, setting), (raw, log, process) in runs.items():
        status = process.wait()
        log.close()
        if status != 0 or not raw.exists():
            sys.stderr.write(Path(log.name).read_text()[-2000:])
            raise SystemExit(f"nodeset: the settling run at {name} with {setting} high failed")
        points[name, setting] = read_last_point(raw)
    return points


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
    """One block of guesses for each corner, chosen by the supply of the run."""
    names = sorted({name for _, guesses in blocks for name in guesses})
    width = max(len(name) for name in names) + 4
    lines = [
        RULE,
        f"* {title}",
        RULE,
        "* Generated by benches/nodeset.py from a settled transient at each corner.",
        "* Edit the generator, not this file. A deck that includes it defines",
        "* range_select, chop_state and dem_state, each 0 or 1. The corners differ",
        "* in supply, which picks the block.",
    ]
    for index, (corner, guesses) in enumerate(blocks):
        if index == len(blocks) - 1:
            lines.append(".else")
        else:
            boundary = (corner["vdd"] + blocks[index + 1][0]["vdd"]) / 2
            lines.append(f"{'.if' if index == 0 else '.elseif'} (vdd < {boundary:g})")
        lines.append(f"* {corner['name']}")
        for name, value in guesses.items():
            lines.append(f".nodeset {'v(' + name + ')':<{width}}= {value}")
    lines.append(".endif")
    return "\n".join(lines) + "\n"


def cfia_guesses(corner_points):
    nodes = sorted(name for name in corner_points["base"]
                   if (name.startswith("xdut.") or name in ("outp", "outn"))
                   and not SKIPPED.search(name))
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
    arguments = parser.parse_args()

    table = sorted(corners(), key=lambda corner: corner["vdd"])
    supplies = [corner["vdd"] for corner in table]
    if len(set(supplies)) != len(supplies):
        raise SystemExit("nodeset: two corners share a supply, so the guesses cannot be chosen by it")

    with tempfile.TemporaryDirectory(prefix="nodeset.") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(spiceinit())
        points = settle(folder)

    cfia = [(corner, cfia_guesses({setting: points[corner["name"], setting] for setting in SETTINGS}))
            for corner in table]
    stability = [(corner, stability_guesses(guesses)) for corner, guesses in cfia]
    arguments.cfia_output.write_text(
        render("nodeset_cfia.spice    Operating-point guesses for a cfia named xdut", cfia))
    arguments.stability_output.write_text(
        render("nodeset_stability.spice    Operating-point guesses of the stability bench", stability))


if __name__ == "__main__":
    main()
