#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lump_coupling.py    Extracted netlist with coupling counted to ground
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    word = text.lower()
    try:
        if word[-1] in SUFFIXES:
            return float(word[:-1]) * SUFFIXES[word[-1]]
        return float(word)
    except (ValueError, IndexError):
        raise NetlistError(f"cannot read the capacitance {text!r}") from None


def device_nodes(words):
    """Nodes of an X line: every word before the model, which is the last word without '='."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"cannot read the device line {' '.join(words)!r}")
    return plain[:-1]


# ---------------------------------------------------------------------------
# Lumping
# ---------------------------------------------------------------------------
def lump(text, ground):
    """The same subcircuit with every capacitor moved to ground on each of its nets.

    A capacitor between two signal nets is counted in full on both, so the
    total never falls. Devices whose every terminal is the ground net are
    dropped, because they carry no current.
    """
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one .subckt")
    grounds = {ground, "0"}
    if ground not in lines[starts[0]].split()[2:]:
        raise NetlistError(f"the subcircuit has no port {ground}")

    kept, totals, dropped, coupling = [], {}, 0, 0
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if not words or line.startswith("*"):
            kept.append(line)
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise NetlistError(f"cannot read the capacitor line {line!r}")
            value = farads(words[3])
            nets = [net for net in words[1:3] if net not in grounds]
            coupling += len(nets) == 2
            for net in nets:
                totals[net] = totals.get(net, 0.0) + value
            continue
        if words[0][0] in "Xx" and set(device_nodes(words)) <= grounds:
            dropped += 1
            continue
        kept.append(line)

    capacitors = [f"Cg{n} {net} {ground} {value:.6g}" for n, (net, value) in enumerate(sorted(totals.items()))]
    note = (f"* Written by spice/lump_coupling.py: {coupling} coupling capacitors counted to {ground} "
            f"on both of their nets, {dropped} devices on {ground} alone dropped.")
    body = [note, *lines[:starts[0] + 1], *kept, *capacitors, *lines[ends[0]:]]
    return "\n".join(body) + "\n", coupling, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the coupling capacitance of an extracted netlist to ground")
    parser.add_argument("source", type=Path, help="netlist that signoff extract wrote")
    parser.add_argument("output", type=Path)
    parser.add_argument("--ground", default="vss", help="ground port of the subcircuit")
    args = parser.parse_args(argv)

    try:
        text, coupling, dropped = lump(args.source.read_text(), args.ground)
    except (OSError, NetlistError) as error:
        print(f"lump_coupling: {args.source}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {coupling} coupling capacitors lumped, {dropped} devices dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
