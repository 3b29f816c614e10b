# ---------------------------------------------------------------------------
# output_stage.py    Mirrored class-AB output halves with shared references
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

from drawing import RING, WELL, Drawing, Resistor, Unit, db, snap, write

# ---------------------------------------------------------------------------
# Devices of one half, from the centre line outward
# ---------------------------------------------------------------------------
# Each class-AB reference is drawn as two equal halves, one in each half of
# the block, so that its centroid sits on the centre line. LVS merges them.
PMOS_ROW = [
    # name                W         L        ng  source  drain     gate
    ("reference_clamp_p", "0.5u",   "0.45u", 1,  "vdd",  "vbp_ab", "on"),
    ("reference_p2",      "8u",     "2u",    1,  "rp1",  "vbp_ab", "vbp_ab"),
    ("reference_p1",      "8u",     "2u",    1,  "vdd",  "rp1",    "rp1"),
    ("reference_ns",      "5u",     "4u",    1,  "vdd",  "vbn_ab", "vbp_tail"),
    ("clamp_p",           "1u",     "0.45u", 1,  "vdd",  "xp",     "on"),
    ("floating_p",        "16u",    "2u",    2,  "xp",   "xn",     "vbp_ab"),
    ("output_p",          "112u",   "2u",    8,  "vdd",  "out",    "xp"),
]
NMOS_ROW = [
    ("reference_clamp_n", "0.5u",   "0.45u", 1,  "vss",  "vbn_ab", "onb"),
    ("reference_n1",      "4u",     "2u",    1,  "vss",  "rn1",    "rn1"),
    ("reference_n2",      "4u",     "2u",    1,  "rn1",  "vbn_ab", "vbn_ab"),
    ("reference_ps",      "6.665u", "16u",   1,  "vss",  "vbp_ab", "nbias"),
    ("clamp_n",           "1u",     "0.45u", 1,  "vss",  "xn",     "onb"),
    ("floating_n",        "8u",     "2u",    1,  "xn",   "xp",     "vbn_ab"),
    ("output_n",          "56u",    "2u",    4,  "vss",  "out",    "xn"),
]

RESISTOR = dict(w="2u", l="20u")
CAPACITOR_SIZE = 18.3

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
CENTRE_GAP = 1.00     # diffusion gap across the centre line
GAP        = 1.20     # diffusion gap between units of a row
TRACK_STEP = 1.00     # bus pitch in the fields
GATE_DROP  = 0.65     # gate strap to its via stack
GATE_ROOM  = 2.00     # strip pitch under which a gate is tapped beside its unit

PMOS_BOTTOM = 0.0     # PMOS diffusion bottoms, gates below
NMOS_TOP    = -21.0   # NMOS diffusion tops, gates above
VDD_Y       = -2.0    # N-well ring's lower side
VSS_Y       = -19.0   # substrate ring's upper side

# Bus fields between the rows, top to bottom. Shared nets cross the centre
# line to the other half, and linked nets run down columns beside the rows.
PMOS_FIELD = ["out", "xp", "xn", "vbp_ab", "rp1", "vbn_ab", "on", "vbp_tail"]
NMOS_FIELD = ["nbias", "onb", "rn1", "vbn_ab", "vbp_ab", "xn", "xp", "out"]
SHARED     = {"vdd", "vss", "vbp_ab", "vbn_ab", "rp1", "rn1", "on", "onb", "vbp_tail", "nbias"}
LINKED     = ["xp", "xn", "vbp_ab", "vbn_ab", "out"]     # from the rings outward

TRACK_Y = {("p", "vdd"): VDD_Y, ("n", "vss"): VSS_Y}
TRACK_Y.update({("p", net): VDD_Y - (n + 1) * TRACK_STEP for n, net in enumerate(PMOS_FIELD)})
TRACK_Y.update({("n", net): VSS_Y + (n + 1) * TRACK_STEP for n, net in enumerate(reversed(NMOS_FIELD))})

# Port names of the outp half; the outn half is its mirror image
HALF_PORTS = {"p": {"out": "outp", "xp": "xp_p", "xn": "xn_p"},
              "n": {"out": "outn", "xp": "xp_n", "xn": "xn_n"}}


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def place_row(drawing, cell, row, device, gate_below):
    """Units from the centre line outward; each terminal ends in a Metal3 stub."""
    x = -CENTRE_GAP / 2
    taps = []
    tallest = 0.0
    for name, w, l, ng, source, drain, gate in row:
        unit = Unit(drawing, f"output_stage_{name}", device, w, l, ng, gate_below=gate_below)
        x -= unit.width
        tallest = max(tallest, unit.height)
        y = PMOS_BOTTOM if gate_below else NMOS_TOP - unit.height
        cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

        # sources and drains, from the middle of each strip
        strips = [snap(x + s) for s in unit.strips]
        middle = y + unit.height / 2
        for n, strip in enumerate(strips):
            drawing.stack(cell, strip, middle)
            taps.append((drain if n % 2 else source, strip, middle))

        # gate, over a finger; beside the unit where its strips are too close
        pad = y + unit.pad_y
        below = -1 if gate_below else 1
        stack_y = pad + below * GATE_DROP
        finger = (ng - 1) // 2
        gate_x = (strips[finger] + strips[finger + 1]) / 2
        if strips[finger + 1] - strips[finger] < GATE_ROOM:
            gate_x = x - GAP / 2
            drawing.box(cell, "m1", gate_x - 0.15, pad - 0.13, x + unit.gate_x, pad + 0.13)
        drawing.box(cell, "m1", gate_x - 0.15, min(pad, stack_y), gate_x + 0.15, max(pad, stack_y))
        drawing.stack(cell, gate_x, stack_y)
        taps.append((gate, snap(gate_x), stack_y))
        x -= GAP
    return taps, x + GAP, tallest


def field(drawing, cell, taps, side, column_x):
    """Metal3 from every tap to its track, and the tracks to the columns or the centre."""
    reach = {}
    for net, x, y in taps:
        track = TRACK_Y[(side, net)]
        drawing.vwire(cell, x, y, track)
        drawing.via2(cell, x, track)
        reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        if net in LINKED:
            xs.append(column_x[net])
        if net in SHARED:
            xs.append(0.2)
        drawing.hwire(cell, TRACK_Y[(side, net)], min(xs), max(xs))
    for net in LINKED:
        if net in reach:
            drawing.via2(cell, column_x[net], TRACK_Y[(side, net)])


# ---------------------------------------------------------------------------
# Miller capacitors and nulling resistors
# ---------------------------------------------------------------------------
def passives(drawing, cell, column_x, top):
    """Resistor outside the columns, then capacitor, capacitor and resistor inward."""
    resistors = {name: Resistor(drawing, f"output_stage_zero_{name}", "rppd", **RESISTOR) for name in ("p", "n")}
    capacitors = {}
    for name in ("p", "n"):
        capacitors[name] = drawing.layout.create_cell(f"output_stage_miller_{name}")
        mim = drawing.pcell("cmim", w=f"{CAPACITOR_SIZE}u", l=f"{CAPACITOR_SIZE}u")
        capacitors[name].insert(db.DCellInstArray(mim.cell_index(), db.DTrans()))

    track_y = {"xp": snap(top - 1.5), "xn": snap(top - 2.5)}
    head_top = snap(track_y["xn"] - 1.0)
    body = resistors["p"].body
    resistor_y = snap(head_top - resistors["p"].top.top)
    cap_top = snap(head_top - 0.6)
    cap_bottom = cap_top - CAPACITOR_SIZE

    resistor_x = {"p": snap(column_x["out"] - 2.5 - body.width()), "n": snap(-CENTRE_GAP / 2 - 1.5 - body.width())}
    cap_x = {"p": snap(column_x["out"] + 3.2)}
    cap_x["n"] = snap(cap_x["p"] + CAPACITOR_SIZE + 1.5)
    assert cap_x["n"] + CAPACITOR_SIZE + 0.6 + 2.5 < resistor_x["n"], "capacitors overlap the inner resistor"

    for name in ("p", "n"):
        origin = db.DVector(resistor_x[name], resistor_y)
        cell.insert(db.DCellInstArray(resistors[name].cell.cell_index(), db.DTrans(origin)))
        cell.insert(db.DCellInstArray(capacitors[name].cell_index(),
                                      db.DTrans(db.DVector(cap_x[name], cap_bottom))))

        # upper head to its gate node
        head = resistors[name].top.moved(origin)
        x = head.center().x
        drawing.box(cell, "m1", x - 0.2, head.bottom, x + 0.2, track_y[f"x{name}"] + 0.2)
        drawing.via1(cell, x, track_y[f"x{name}"])
        drawing.hwire(cell, track_y[f"x{name}"], column_x[f"x{name}"], x)
        drawing.via2(cell, column_x[f"x{name}"], track_y[f"x{name}"])

        # lower head up to TopMetal1, into the top plate from below
        head = resistors[name].bottom.moved(origin)
        pad = db.DBox(head.left, head.bottom - 1.8, head.right, head.top)
        drawing.via_stack(cell, "m1", "m5", pad.left, pad.bottom, pad.right, pad.top)
        drawing.vias(cell, "topvia1", pad.left, pad.bottom, pad.right, pad.top)
        entry = cap_x[name] + 4.0 if name == "p" else cap_x[name] + CAPACITOR_SIZE - 4.0
        drawing.box(cell, "tm1", min(pad.left, entry - 1.0), pad.bottom - 0.42,
                    max(pad.right, entry + 1.0), pad.top)
        drawing.box(cell, "tm1", entry - 1.0, pad.bottom - 0.42, entry + 1.0, cap_bottom + 2.0)

    # bottom plates joined, and out from the column in Metal4
    drawing.box(cell, "m5", cap_x["p"] + CAPACITOR_SIZE, cap_bottom + 2.0, cap_x["n"], cap_top - 2.0)
    tab_y = cap_bottom + CAPACITOR_SIZE / 2
    tab = (cap_x["p"] - 2.6, tab_y - 2.0, cap_x["p"], tab_y + 2.0)
    drawing.box(cell, "m5", *tab)
    drawing.vias(cell, "via4", tab[0], tab[1], tab[2] - 0.6, tab[3])
    drawing.box(cell, "m4", column_x["out"] - 0.5, tab_y - 1.0, tab[2] - 0.6, tab_y + 1.0)
    drawing.vias(cell, "via3", column_x["out"] - 0.5, tab_y - 1.0, column_x["out"] + 0.5, tab_y + 1.0)
    return {"xp": track_y["xp"], "xn": track_y["xn"], "out": tab_y}


# ---------------------------------------------------------------------------
# Half cell and top cell
# ---------------------------------------------------------------------------
def half(drawing):
    """The outp half, left of the centre line, with its half of every reference."""
    cell = drawing.layout.create_cell("output_stage_half")
    p_taps, p_left, p_height = place_row(drawing, cell, PMOS_ROW, "pmosHV", gate_below=True)
    n_taps, n_left, n_height = place_row(drawing, cell, NMOS_ROW, "nmosHV", gate_below=False)
    row_left = min(p_left, n_left)
    well_left = row_left - 1.2 - RING - WELL
    column_x = {net: snap(well_left - 1.0 - n * TRACK_STEP) for n, net in enumerate(LINKED)}

    field(drawing, cell, p_taps, "p", column_x)
    field(drawing, cell, n_taps, "n", column_x)

    ring_bottom = NMOS_TOP - n_height - 1.2 - RING
    ends = passives(drawing, cell, column_x, ring_bottom)

    # columns, from the PMOS field to the lowest tap of each net
    for net, x in column_x.items():
        heights = [TRACK_Y[(side, net)] for side in ("p", "n") if (side, net) in TRACK_Y]
        heights += [ends[net]] if net in ends else []
        drawing.vwire(cell, x, min(heights), max(heights))
    return cell, {"row_left": row_left, "columns": column_x, "p_height": p_height, "n_height": n_height}


def build():
    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("output_stage")
    half_cell, geometry = half(drawing)
    column_x = geometry["columns"]
    top.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half_cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, 0))))

    # -----------------------------------------------------------------------
    # Tap rings and wells
    # -----------------------------------------------------------------------
    inner = -geometry["row_left"] + 1.2
    p_ring = drawing.ring(top, -inner, PMOS_BOTTOM - 1.6, inner, PMOS_BOTTOM + geometry["p_height"] + 1.2,
                          p_type=False)
    drawing.box(top, "nwell", -inner - RING - WELL, p_ring["bottom"] - RING / 2 - WELL,
                inner + RING + WELL, p_ring["top"] + RING / 2 + WELL)
    n_ring = drawing.ring(top, -inner, NMOS_TOP - geometry["n_height"] - 1.2, inner, VSS_Y - RING / 2, p_type=True)
    assert abs(p_ring["bottom"] - VDD_Y) < 0.01 and abs(n_ring["top"] - VSS_Y) < 0.01

    # ring sides to the vdd and vss tracks
    for x in [snap(-inner + 1.0 + 3.0 * n) for n in range(int(2 * inner / 3.0))]:
        drawing.via1(top, x, VDD_Y)
        drawing.via1(top, x, VSS_Y)
    drawing.hwire(top, VDD_Y, -inner, inner)
    drawing.hwire(top, VSS_Y, -inner, inner)

    # thick gate oxide over both rows
    drawing.box(top, "tgo", -inner - RING - WELL - 1.0, n_ring["bottom"] - RING / 2 - 1.0,
                inner + RING + WELL + 1.0, p_ring["top"] + RING / 2 + WELL + 1.0)

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------
    for net, side in (("vdd", "p"), ("vbp_tail", "p"), ("on", "p"), ("vss", "n"), ("onb", "n"), ("nbias", "n")):
        y = TRACK_Y[(side, net)]
        drawing.hwire(top, y, -0.4, 0.4)
        drawing.pin(top, "m2", net, 0.0, y)
    for side, sign in (("p", 1), ("n", -1)):
        for net, port in HALF_PORTS[side].items():
            x = sign * column_x[net]
            y = TRACK_Y[("p", net)]
            drawing.vwire(top, x, y, y)
            drawing.pin(top, "m3", port, x, y)
    return layout


def main():
    parser = argparse.ArgumentParser(prog="output_stage")
    parser.add_argument("--output", type=Path, default=Path("build/layout/output_stage.gds"))
    args = parser.parse_args()
    write(build(), args.output)


if __name__ == "__main__":
    main()
