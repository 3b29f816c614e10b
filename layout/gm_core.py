# ---------------------------------------------------------------------------
# gm_core.py    Common-centroid layout of pairs, tails and switches
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

from drawing import RING, WELL, Drawing, Row, Unit, connect, db, gate_stub, snap, tie_dummy, write

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
PITCH      = 1.20     # column pitch outside the quad
SLOT       = 3.00     # transmission gate pitch
TRACK_STEP = 1.00     # bus pitch in the channels

MIRROR = {"taila": "tailb", "fold_p": "fold_n", "ga_p": "gb_p", "ga_n": "gb_n",
          "inp": "fbp", "inn": "fbn", "cin_p": "cfb_p", "cin_n": "cfb_n"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})


# ---------------------------------------------------------------------------
# Pair island
# ---------------------------------------------------------------------------
# Track heights over a row of 20 um fingers, and above it. The tap ring has
# a track of its own, so that the bulk reaches its tail by its own route.
ISLAND_TRACKS = {"tail": 2.0, "first_drain": 6.0, "second_drain": 10.0, "well": 14.0,
                 "first_gate": 21.3, "second_gate": 22.3}


def island(drawing, name, first, second, dummy):
    cell = drawing.layout.create_cell(name)
    row = Row(0.0, 0.0, [dummy, first, second, first, second, dummy])
    row.insert(cell)
    tracks = ISLAND_TRACKS

    # sources, drains and gates
    for n in (1, 2, 3, 4):
        connect(drawing, cell, row, n, "source", tracks["tail"])
        drain = "first_drain" if n in (1, 3) else "second_drain"
        gate = "first_gate" if n in (1, 3) else "second_gate"
        connect(drawing, cell, row, n, "drain", tracks[drain])
        gate_stub(drawing, cell, row, n, tracks[gate])
    for n in (0, 5):
        tie_dummy(drawing, cell, row, n, tracks["tail"])

    # tap ring on the tail, and the island's own well
    ring = drawing.ring(cell, row.left - 1.2, -1.2, row.right + 1.2, 23.2, p_type=False)
    well = (ring["left"] - RING / 2 - WELL, ring["bottom"] - RING / 2 - WELL,
            ring["right"] + RING / 2 + WELL, ring["top"] + RING / 2 + WELL)
    drawing.box(cell, "nwell", *well)
    drawing.via1(cell, ring["left"], tracks["well"])
    drawing.via1(cell, ring["right"], tracks["well"])

    # tracks, open to the left edge of the well
    ends = {}
    for key, y in tracks.items():
        right = ring["right"] if key == "well" else max_x(row, key)
        drawing.hwire(cell, y, well[0], right)
        ends[key] = (well[0], y)
    return cell, well, ends


def max_x(row, key):
    if key.endswith("gate"):
        return max(place["gate"] for place in row.places[1:5])
    if key == "tail":
        return row.places[-1]["strips"][-1]
    return max(place["strips"][1] for place in row.places[1:5])


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def build():
    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("gm_core")
    columns = {}   # (side, net): list of tap heights

    def tap(side, net, y):
        columns.setdefault((side, net), []).append(y)

    # -----------------------------------------------------------------------
    # Quad of pair islands
    # -----------------------------------------------------------------------
    pair = dict(device="pmosHV", w="40u", l="2u", ng=2)
    units = {name: Unit(drawing, f"gm_core_{name}", **pair) for name in ("A1", "A2", "B1", "B2")}
    pair_dummy = Unit(drawing, "gm_core_dummy_pair", "pmosHV", "20u", "2u", 1, dummy=True)
    island_a, well, ends_a = island(drawing, "gm_core_island_A", units["A1"], units["A2"], pair_dummy)
    island_b, _, ends_b = island(drawing, "gm_core_island_B", units["B1"], units["B2"], pair_dummy)

    # Islands sit 2 um apart, above the NWell spacing of wells on different nets.
    shift = db.DVector(-1.0 - well[2], 1.0 - well[1])
    placements = {
        "top_left":     (island_a, db.DTrans(shift)),
        "bottom_right": (island_a, db.DTrans(db.DTrans.R180, -shift)),
        "top_right":    (island_b, db.DTrans(db.DTrans.M90, db.DVector(-shift.x, shift.y))),
        "bottom_left":  (island_b, db.DTrans(db.DTrans.M0, db.DVector(shift.x, -shift.y))),
    }
    for cell, trans in placements.values():
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    nets = {
        "A": {"tail": "taila", "well": "taila", "first_drain": "fold_p", "second_drain": "fold_n",
              "first_gate": "ga_p", "second_gate": "ga_n"},
        "B": {"tail": "tailb", "well": "tailb", "first_drain": "fold_n", "second_drain": "fold_p",
              "first_gate": "gb_p", "second_gate": "gb_n"},
    }
    quad_half_width = well[2] - well[0] + 1.0
    quad_half_height = well[3] - well[1] + 1.0

    # Column order, from the quad outward, on the left; the right is its mirror.
    order = ["taila", "tailb", "fold_p", "fold_n", "ga_p", "ga_n", "gb_p", "gb_n", "vdd"]
    column_x = {}
    for n, net in enumerate(order):
        x = snap(-quad_half_width - 1.5 - n * PITCH)
        column_x[("left", net)] = x
        column_x[("right", MIRROR.get(net, net))] = -x
    edge = -quad_half_width - 1.5 - len(order) * PITCH

    for place, (cell, trans) in placements.items():
        kind = "A" if cell is island_a else "B"
        side = "left" if place.endswith("left") else "right"
        for key, (x, y) in (ends_a if kind == "A" else ends_b).items():
            point = trans * db.DPoint(x, y)
            net = nets[kind][key]
            drawing.hwire(top, point.y, point.x, column_x[(side, net)])
            tap(side, net, point.y)

    # -----------------------------------------------------------------------
    # Drain channel above the quad
    # -----------------------------------------------------------------------
    channel = quad_half_height + 1.0
    for n, net in enumerate(("fold_p", "fold_n")):
        y = channel + n * TRACK_STEP
        drawing.hwire(top, y, edge, column_x[("right", net)])
        tap("left", net, y)
        tap("right", net, y)
        drawing.pin(top, "m2", net, edge, y)

    # -----------------------------------------------------------------------
    # Tails and tail cascodes, A B B A
    # -----------------------------------------------------------------------
    tail = dict(device="pmosHV", w="20u", l="4u", ng=1)
    cascode = dict(device="pmosHV", w="20u", l="1u", ng=1)
    tails = {name: Unit(drawing, f"gm_core_tail_{name}", **tail) for name in ("A", "B")}
    cascodes = {name: Unit(drawing, f"gm_core_casc_{name}", **cascode) for name in ("A", "B")}
    tail_dummy = Unit(drawing, "gm_core_dummy_tail", "pmosHV", "20u", "4u", 1, dummy=True)
    cascode_dummy = Unit(drawing, "gm_core_dummy_casc", "pmosHV", "20u", "1u", 1, dummy=True)

    def centred_row(y, units_in_row):
        return Row.centred(y, units_in_row, mirrored=(3, 4))

    cascode_y = snap(channel + 2 * TRACK_STEP + 2.0 + 2.7)
    cascode_row = centred_row(cascode_y, [cascode_dummy, cascodes["A"], cascodes["B"],
                                          cascodes["B"], cascodes["A"], cascode_dummy])
    tail_y = snap(cascode_y + 24.5)
    tail_row = centred_row(tail_y, [tail_dummy, tails["A"], tails["B"], tails["B"], tails["A"], tail_dummy])
    cascode_row.insert(top)
    tail_row.insert(top)

    cascode_tracks = {"tca": 2.0, "tcb": 5.0, "taila": 8.0, "tailb": 11.0, "vdd": 14.0, "vbp_casc": 21.3}
    tail_tracks = {"vdd": 2.0, "tca": 6.0, "tcb": 10.0, "vbp_tail": 21.3}
    for n, name in ((1, "A"), (2, "B"), (3, "B"), (4, "A")):
        source, drain = ("tca", "taila") if name == "A" else ("tcb", "tailb")
        connect(drawing, top, cascode_row, n, "source", cascode_tracks[source])
        connect(drawing, top, cascode_row, n, "drain", cascode_tracks[drain])
        gate_stub(drawing, top, cascode_row, n, cascode_tracks["vbp_casc"])
        connect(drawing, top, tail_row, n, "source", tail_tracks["vdd"])
        connect(drawing, top, tail_row, n, "drain", tail_tracks["tca" if name == "A" else "tcb"])
        gate_stub(drawing, top, tail_row, n, tail_tracks["vbp_tail"])
    for n in (0, 5):
        tie_dummy(drawing, top, cascode_row, n, cascode_tracks["vdd"])
        tie_dummy(drawing, top, tail_row, n, tail_tracks["vdd"])

    ring = drawing.ring(top, tail_row.left - 1.2, cascode_y - 1.2, tail_row.right + 1.2, tail_y + 23.2,
                        p_type=False)
    drawing.box(top, "nwell", ring["left"] - RING / 2 - WELL, ring["bottom"] - RING / 2 - WELL,
                ring["right"] + RING / 2 + WELL, ring["top"] + RING / 2 + WELL)
    for y in (cascode_y + cascode_tracks["vdd"], tail_y + tail_tracks["vdd"]):
        drawing.via1(top, ring["left"], y)
        drawing.via1(top, ring["right"], y)
    drawing.hwire(top, cascode_y + cascode_tracks["vdd"], ring["left"], ring["right"])

    # row tracks
    for net in ("tca", "tcb"):
        drawing.hwire(top, cascode_y + cascode_tracks[net], cascode_row.left, cascode_row.right)
        drawing.hwire(top, tail_y + tail_tracks[net], tail_row.left, tail_row.right)
    for net in ("taila", "tailb"):
        y = cascode_y + cascode_tracks[net]
        drawing.hwire(top, y, column_x[("left", net)], column_x[("right", net)])
        tap("left", net, y)
        tap("right", net, y)
    vdd_y = tail_y + tail_tracks["vdd"]
    drawing.hwire(top, vdd_y, edge, column_x[("right", "vdd")])
    tap("left", "vdd", vdd_y)
    tap("right", "vdd", vdd_y)
    drawing.pin(top, "m2", "vdd", edge, vdd_y)
    for net, y, row in (("vbp_casc", cascode_y + cascode_tracks["vbp_casc"], cascode_row),
                        ("vbp_tail", tail_y + tail_tracks["vbp_tail"], tail_row)):
        drawing.hwire(top, y, edge, max(place["gate"] for place in row.places[1:5]))
        drawing.pin(top, "m2", net, edge, y)

    # Cascode sources to tail drains, across the rows
    for net, x in (("tca", -0.5), ("tcb", 0.5)):
        low, high = cascode_y + cascode_tracks[net], tail_y + tail_tracks[net]
        drawing.via2(top, x, low)
        drawing.via2(top, x, high)
        drawing.vwire(top, x, low, high)
        drawing.label(top, "m2", net, cascode_row.left, low)

    # -----------------------------------------------------------------------
    # Transmission gates, mirrored about the centre line
    # -----------------------------------------------------------------------
    switch_p = Unit(drawing, "gm_core_switch_p", "pmosHV", "6u", "0.45u", 1)
    switch_n = Unit(drawing, "gm_core_switch_n", "nmosHV", "3u", "0.45u", 1, gate_below=True)
    dummy_p = Unit(drawing, "gm_core_dummy_switch_p", "pmosHV", "6u", "0.45u", 1, dummy=True)
    dummy_n = Unit(drawing, "gm_core_dummy_switch_n", "nmosHV", "3u", "0.45u", 1, dummy=True, gate_below=True)

    # (a, b, on, onb) of the left half, from the centre line outward
    left_switches = [
        ("cfb_p", "ga_n",  "m1", "m1b"),   # SM6
        ("cfb_n", "ga_p",  "m1", "m1b"),   # SM5
        ("cin_n", "ga_n",  "m0", "m0b"),   # SM2
        ("cin_p", "ga_p",  "m0", "m0b"),   # SM1
        ("inn",   "cin_p", "p2", "p2b"),   # SI4
        ("inp",   "cin_n", "p2", "p2b"),   # SI3
        ("inn",   "cin_n", "p1", "p1b"),   # SI2
        ("inp",   "cin_p", "p1", "p1b"),   # SI1
    ]

    gate_channel = -quad_half_height - 1.0
    upper = ["ga_p", "ga_n", "gb_n", "gb_p", "cin_p", "cfb_p", "cfb_n", "cin_n"]
    upper_y = {net: gate_channel - n * TRACK_STEP for n, net in enumerate(upper)}
    p_well_top = gate_channel - len(upper) * TRACK_STEP - 0.5
    p_ring_top = p_well_top - WELL - RING
    onb_y = {net: p_ring_top - 0.8 - n * TRACK_STEP for n, net in enumerate(("p1b", "p2b", "m0b", "m1b"))}
    p_top = snap(onb_y["m1b"] - 1.0)
    p_bottom = p_top - switch_p.height
    p_ring_bottom = p_bottom - 1.2
    p_well_bottom = p_ring_bottom - RING - WELL
    n_ring_top = p_well_bottom - 1.0 - RING
    n_top = snap(n_ring_top - 1.2)
    n_bottom = n_top - switch_n.height
    on_y = {net: n_bottom - 1.5 - n * TRACK_STEP for n, net in enumerate(("p1", "p2", "m0", "m1"))}
    n_ring_bottom = on_y["m1"] - 0.8
    lower_y = {net: n_ring_bottom - RING - 1.0 - n * TRACK_STEP for n, net in enumerate(("inp", "inn", "fbp", "fbn"))}
    p_middle, n_middle = p_bottom + switch_p.height / 2, n_bottom + switch_n.height / 2

    bus_taps = {}
    slots = len(left_switches) + 1
    outer = 1.5 + (slots - 1) * SLOT + switch_p.width
    for side in ("left", "right"):
        for n in range(slots):
            dummy = n == slots - 1
            near = 1.5 + n * SLOT
            # left: diffusion from -near - width to -near; right: its mirror
            x = -near - switch_p.width if side == "left" else near
            mirrored = (0,) if side == "right" else ()
            p_row = Row(x, p_bottom, [dummy_p if dummy else switch_p], mirrored)
            n_row = Row(x, n_bottom, [dummy_n if dummy else switch_n], mirrored)
            p_row.insert(top)
            n_row.insert(top)
            if dummy:
                tie_dummy(drawing, top, p_row, 0, 1.0)
                tie_dummy(drawing, top, n_row, 0, 0.5)
                continue
            a, b, on, onb = left_switches[n]
            if side == "right":
                a, b = MIRROR[a], MIRROR[b]
            source, drain = p_row.places[0]["strips"]
            for x_terminal, net in ((source, a), (drain, b)):
                drawing.stack(top, x_terminal, p_middle)
                drawing.stack(top, x_terminal, n_middle)
                bus = upper_y.get(net, lower_y.get(net))
                drawing.via2(top, x_terminal, bus)
                drawing.vwire(top, x_terminal, min(n_middle, bus), max(p_middle, bus))
                bus_taps.setdefault(net, []).append(x_terminal)
            gate_stub(drawing, top, p_row, 0, onb_y[onb] - p_bottom)
            gate_stub(drawing, top, n_row, 0, on_y[on] - n_bottom)
            bus_taps.setdefault(onb, []).append(p_row.places[0]["gate"])
            bus_taps.setdefault(on, []).append(n_row.places[0]["gate"])

    # tap rings: N-well ring at VDD round the PMOS, substrate ring round the NMOS
    p_ring = drawing.ring(top, -outer - 1.2, p_ring_bottom, outer + 1.2, p_ring_top, p_type=False)
    drawing.box(top, "nwell", -outer - 1.2 - RING - WELL, p_well_bottom, outer + 1.2 + RING + WELL, p_well_top)
    n_ring = drawing.ring(top, -outer - 1.2, n_ring_bottom, outer + 1.2, n_top + 1.2, p_type=True)
    for x in (p_ring["left"], p_ring["right"]):
        drawing.via1(top, x, p_bottom + 1.0)
        drawing.via1(top, x, p_ring["top"])
    drawing.hwire(top, p_bottom + 1.0, p_ring["left"], p_ring["right"])
    drawing.hwire(top, p_ring["top"], edge, column_x[("right", "vdd")])
    tap("left", "vdd", p_ring["top"])
    tap("right", "vdd", p_ring["top"])
    for x in (n_ring["left"], n_ring["right"]):
        drawing.via1(top, x, n_bottom + 0.5)
    drawing.hwire(top, n_bottom + 0.5, edge, n_ring["right"])
    drawing.pin(top, "m2", "vss", edge, n_bottom + 0.5)

    # buses
    for net, y in upper_y.items():
        if net in ("ga_p", "ga_n", "gb_p", "gb_n"):
            drawing.hwire(top, y, column_x[("left", net)], column_x[("right", net)])
            tap("left", net, y)
            tap("right", net, y)
        else:
            drawing.hwire(top, y, min(bus_taps[net]), max(bus_taps[net]))
        drawing.label(top, "m2", net, min(bus_taps[net]), y)
    for net, y in list(lower_y.items()) + list(onb_y.items()) + list(on_y.items()):
        drawing.hwire(top, y, edge, max(bus_taps[net]))
        drawing.pin(top, "m2", net, edge, y)

    # -----------------------------------------------------------------------
    # Columns beside the quad
    # -----------------------------------------------------------------------
    for (side, net), heights in columns.items():
        x = column_x[(side, net)]
        for y in heights:
            drawing.via2(top, x, y)
        drawing.vwire(top, x, min(heights), max(heights))

    for net in ("taila", "tailb"):
        drawing.label(top, "m2", net, 0.0, cascode_y + cascode_tracks[net])

    # thick gate oxide over every device
    bbox = top.dbbox()
    drawing.box(top, "tgo", bbox.left - 1.0, bbox.bottom - 1.0, bbox.right + 1.0, bbox.top + 1.0)
    return layout


def main():
    parser = argparse.ArgumentParser(prog="gm_core")
    parser.add_argument("--output", type=Path, default=Path("build/layout/gm_core.gds"))
    args = parser.parse_args()
    write(build(), args.output)


if __name__ == "__main__":
    main()
