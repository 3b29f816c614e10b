# ---------------------------------------------------------------------------
# folded_cascode.py    Common-centroid sinks, sources, cascodes and choppers
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

from drawing import CONT, RING, WELL, Drawing, Row, Unit, connect, gate_stub, snap, spaced, tie_dummy, write

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
SLOT       = 3.00     # transmission gate pitch
TRACK_STEP = 1.00     # bus pitch beside the switch rows
ROW_SPACE  = 3.00     # diffusion of one row to the next, over its gate track
BAR_SPACE  = 4.30     # the same with a tap bar between the rows
BAR_HEIGHT = 2.30     # tap bar above the diffusion of the row below
INSET      = 1.20     # diffusion to the inner edge of a tap ring
EDGE_SPACE = 1.50     # tap ring to the pins

NARROW_COLUMN = 18.0  # ns and ps columns, each side of the centre line
WIDE_COLUMN   = 20.0  # fold and s columns

MIRROR = {"fold_p": "fold_n", "ns_p": "ns_n", "s_p": "s_n", "ps_p": "ps_n",
          "xn_p": "xn_n", "xp_p": "xp_n"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# Track heights over each kind of row, and the gate track above it
SINK_TRACKS       = {"vss": 2.0, "fold_p": 9.0, "fold_n": 16.0, "nbias": 26.8}
NCASCODE_TRACKS   = {"ns_p": 2.0, "ns_n": 6.0, "xn_p": 10.0, "xn_n": 14.0, "vss": 18.0, "vbn_casc": 21.3}
PCASCODE_TRACKS   = {"ps_p": 2.0, "ps_n": 6.0, "xp_p": 10.0, "xp_n": 14.0, "vdd": 18.0, "vbp_casc": 21.3}
FIXED_TRACKS      = {"vdd": 1.0, "s_p": 3.5, "s_n": 6.0, "vbp_src": 9.3}
CONTROLLED_TRACKS = {"vdd": 0.5, "s_p": 1.5, "s_n": 2.5, "cmc": 4.3}

# (a, b, on, onb) of the left half, from the centre line outward
LEFT_SWITCHES = [
    ("sink",   "fold_p", "ns_p", "p2b", "p2"),   # SN1
    ("sink",   "fold_p", "ns_n", "p1b", "p1"),   # SN3
    ("source", "s_p",    "ps_p", "p2b", "p2"),   # SP1
    ("source", "s_p",    "ps_n", "p1b", "p1"),   # SP3
]


# ---------------------------------------------------------------------------
# Tap bars and paired rows
# ---------------------------------------------------------------------------
def tap_bar(drawing, cell, x1, x2, y, p_type):
    """Tap diffusion across a ring, from its inner left edge to its inner right edge."""
    drawing.box(cell, "activ", x1, y, x2, y + RING)
    drawing.box(cell, "m1", x1 - 0.1, y + 0.1, x2 + 0.1, y + RING - 0.1)
    for x in spaced(x1 + 0.3, x2 - 0.3, 0.6):
        drawing.square(cell, "cont", x, y + RING / 2, CONT)
    if p_type:
        drawing.box(cell, "psd", x1 - 0.1, y - 0.1, x2 + 0.1, y + RING + 0.1)


def pair_row(drawing, cell, y, dummy, first, second, tracks, nets, order):
    """A dummy-ended row of two interdigitated devices, wired to its tracks.

    nets maps "supply", "first", "second" and "gate" to track names; order
    gives the device of each inner place, 1 or 2.
    """
    units = [dummy] + [first if device == 1 else second for device in order] + [dummy]
    mirrored = tuple(n + 1 for n in range(len(order) // 2, len(order)))
    row = Row.centred(y, units, mirrored)
    row.insert(cell)
    for n, device in enumerate(order, start=1):
        connect(drawing, cell, row, n, "source", tracks[nets["supply"]])
        connect(drawing, cell, row, n, "drain", tracks[nets["first" if device == 1 else "second"]])
        gate_stub(drawing, cell, row, n, tracks[nets["gate"]])
    for n in (0, len(units) - 1):
        tie_dummy(drawing, cell, row, n, tracks[nets["supply"]])
    return row


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def build():
    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("folded_cascode")
    heights = {}   # net: heights of its Metal2 tracks

    def track(net, row, tracks, left, right):
        y = row.y + tracks[net]
        drawing.hwire(top, y, left, right)
        heights.setdefault(net, []).append(y)
        return y

    # -----------------------------------------------------------------------
    # Units
    # -----------------------------------------------------------------------
    def unit(name, device, w, l, dummy=False, gate_below=False):
        return Unit(drawing, f"folded_cascode_{name}", device, w, l, 1, dummy=dummy, gate_below=gate_below)

    sinks       = [unit(f"sink_{n}", "nmosHV", "25.2u", "21u") for n in (1, 2)]
    ncascodes   = [unit(f"ncascode_{n}", "nmosHV", "20u", "2u") for n in (1, 2)]
    pcascodes   = [unit(f"pcascode_{n}", "pmosHV", "20u", "2u") for n in (1, 2)]
    fixed       = [unit(f"fixed_{n}", "pmosHV", "7.5u", "8u") for n in (1, 2)]
    controlled  = [unit(f"controlled_{n}", "pmosHV", "3u", "4u") for n in (1, 2)]
    sink_dummy       = unit("dummy_sink", "nmosHV", "25.2u", "21u", dummy=True)
    ncascode_dummy   = unit("dummy_ncascode", "nmosHV", "20u", "2u", dummy=True)
    pcascode_dummy   = unit("dummy_pcascode", "pmosHV", "20u", "2u", dummy=True)
    fixed_dummy      = unit("dummy_fixed", "pmosHV", "7.5u", "8u", dummy=True)
    controlled_dummy = unit("dummy_controlled", "pmosHV", "3u", "4u", dummy=True)

    switch_units = {}
    for side in ("sink", "source"):
        switch_units[(side, "n")] = unit(f"{side}_switch_n", "nmosHV", "4u", "0.45u", gate_below=True)
        switch_units[(side, "p")] = unit(f"{side}_switch_p", "pmosHV", "8u", "0.45u")
    switch_dummy_n = unit("dummy_switch_n", "nmosHV", "4u", "0.45u", dummy=True, gate_below=True)
    switch_dummy_p = unit("dummy_switch_p", "pmosHV", "8u", "0.45u", dummy=True)

    # -----------------------------------------------------------------------
    # NMOS rows, bottom up
    # -----------------------------------------------------------------------
    # The sinks take two rows, A B B A over B A A B, so that their centroids
    # coincide in both directions.
    sink_nets = {"supply": "vss", "first": "fold_p", "second": "fold_n", "gate": "nbias"}
    sink_rows = []
    bars = []
    y = INSET
    for order in ((1, 2, 2, 1), (2, 1, 1, 2)):
        sink_rows.append(pair_row(drawing, top, y, sink_dummy, *sinks, SINK_TRACKS, sink_nets, order))
        bars.append(y + sink_dummy.height + BAR_HEIGHT)
        y += sink_dummy.height + BAR_SPACE

    ncascode_row = Row.centred(y, [ncascode_dummy, ncascodes[0], ncascodes[1], ncascodes[1], ncascodes[0],
                           ncascode_dummy], mirrored=(3, 4))
    ncascode_row.insert(top)
    for n, device in ((1, 0), (2, 1), (3, 1), (4, 0)):
        connect(drawing, top, ncascode_row, n, "source", NCASCODE_TRACKS[("ns_p", "ns_n")[device]])
        connect(drawing, top, ncascode_row, n, "drain", NCASCODE_TRACKS[("xn_p", "xn_n")[device]])
        gate_stub(drawing, top, ncascode_row, n, NCASCODE_TRACKS["vbn_casc"])
    for n in (0, 5):
        tie_dummy(drawing, top, ncascode_row, n, NCASCODE_TRACKS["vss"])

    # sink-side buses, then the gate buses of the NMOS switches
    bus = {}
    y = ncascode_row.y + NCASCODE_TRACKS["vbn_casc"] + TRACK_STEP
    for net in ("ns_p", "ns_n", "fold_p", "fold_n", "p1b", "p2b"):
        bus[net] = y
        y += TRACK_STEP
    n_bottom = snap(y + 0.5)
    n_height = switch_units[("sink", "n")].height
    n_ring_top = n_bottom + n_height + INSET

    # -----------------------------------------------------------------------
    # PMOS rows, bottom up
    # -----------------------------------------------------------------------
    p_well_bottom = n_ring_top + RING + 1.0
    p_ring_bottom = p_well_bottom + WELL + RING
    p_bottom = p_ring_bottom + INSET
    p_height = switch_units[("sink", "p")].height
    y = p_bottom + p_height + 1.3
    for net in ("p1", "p2", "ps_p", "ps_n", "s_p", "s_n"):
        bus[net] = y
        y += TRACK_STEP

    pcascode_row = Row.centred(y + 0.5, [pcascode_dummy, pcascodes[0], pcascodes[1], pcascodes[1], pcascodes[0],
                                 pcascode_dummy], mirrored=(3, 4))
    pcascode_row.insert(top)
    for n, device in ((1, 0), (2, 1), (3, 1), (4, 0)):
        connect(drawing, top, pcascode_row, n, "source", PCASCODE_TRACKS[("ps_p", "ps_n")[device]])
        connect(drawing, top, pcascode_row, n, "drain", PCASCODE_TRACKS[("xp_p", "xp_n")[device]])
        gate_stub(drawing, top, pcascode_row, n, PCASCODE_TRACKS["vbp_casc"])
    for n in (0, 5):
        tie_dummy(drawing, top, pcascode_row, n, PCASCODE_TRACKS["vdd"])

    source_nets = {"supply": "vdd", "first": "s_p", "second": "s_n"}
    pcascode_bar = pcascode_row.y + pcascode_dummy.height + BAR_HEIGHT
    y = pcascode_row.y + pcascode_dummy.height + BAR_SPACE
    fixed_row = pair_row(drawing, top, y, fixed_dummy, *fixed, FIXED_TRACKS,
                         dict(source_nets, gate="vbp_src"), (1, 2, 2, 1))
    y = fixed_row.y + fixed_dummy.height + ROW_SPACE
    controlled_row = pair_row(drawing, top, y, controlled_dummy, *controlled, CONTROLLED_TRACKS,
                              dict(source_nets, gate="cmc"), (1, 2, 2, 1))
    p_ring_top = controlled_row.y + CONTROLLED_TRACKS["cmc"] + 0.9

    # -----------------------------------------------------------------------
    # Tap rings
    # -----------------------------------------------------------------------
    n_half = sink_rows[0].right + INSET
    n_ring = drawing.ring(top, -n_half, 0.0, n_half, n_ring_top, p_type=True)
    p_half = fixed_row.right + INSET
    p_ring = drawing.ring(top, -p_half, p_ring_bottom, p_half, p_ring_top, p_type=False)

    # Latch-up rules allow 20 um from any diffusion to its tap, so tap bars
    # run across the rings between the tall rows.
    for y in bars:
        tap_bar(drawing, top, -n_half, n_half, y, p_type=True)
    tap_bar(drawing, top, -p_half, p_half, pcascode_bar, p_type=False)
    drawing.box(top, "nwell", -p_half - RING - WELL, p_well_bottom, p_half + RING + WELL,
                p_ring_top + RING + WELL)
    left_edge = -n_half - RING - EDGE_SPACE
    right_edge = -left_edge

    # -----------------------------------------------------------------------
    # Transmission gates, mirrored about the centre line
    # -----------------------------------------------------------------------
    taps = {}   # net: x of every switch terminal or gate on its bus
    n_middle, p_middle = n_bottom + n_height / 2, p_bottom + p_height / 2
    slots = len(LEFT_SWITCHES) + 1
    for side in ("left", "right"):
        for n in range(slots):
            near = 1.5 + n * SLOT
            dummy = n == slots - 1
            x = -near - switch_dummy_p.width if side == "left" else near
            mirrored = (0,) if side == "right" else ()
            if dummy:
                p_row = Row(x, p_bottom, [switch_dummy_p], mirrored)
                n_row = Row(x, n_bottom, [switch_dummy_n], mirrored)
                p_row.insert(top)
                n_row.insert(top)
                tie_dummy(drawing, top, p_row, 0, 1.0)
                tie_dummy(drawing, top, n_row, 0, 0.5)
                continue

            chopper, a, b, on, onb = LEFT_SWITCHES[n]
            if side == "right":
                a, b = MIRROR[a], MIRROR[b]
            p_row = Row(x, p_bottom, [switch_units[(chopper, "p")]], mirrored)
            n_row = Row(x, n_bottom, [switch_units[(chopper, "n")]], mirrored)
            p_row.insert(top)
            n_row.insert(top)
            for x_terminal, net in zip(p_row.places[0]["strips"], (a, b)):
                drawing.stack(top, x_terminal, p_middle)
                drawing.stack(top, x_terminal, n_middle)
                drawing.via2(top, x_terminal, bus[net])
                drawing.vwire(top, x_terminal, min(n_middle, bus[net]), max(p_middle, bus[net]))
                taps.setdefault(net, []).append(x_terminal)
            gate_stub(drawing, top, p_row, 0, bus[onb] - p_bottom)
            gate_stub(drawing, top, n_row, 0, bus[on] - n_bottom)
            taps.setdefault(onb, []).append(p_row.places[0]["gate"])
            taps.setdefault(on, []).append(n_row.places[0]["gate"])

    # dummy ties to the rings
    drawing.hwire(top, p_bottom + 1.0, p_ring["left"], p_ring["right"])
    drawing.hwire(top, n_bottom + 0.5, n_ring["left"], n_ring["right"])
    for x in (p_ring["left"], p_ring["right"]):
        drawing.via1(top, x, p_bottom + 1.0)
    for x in (n_ring["left"], n_ring["right"]):
        drawing.via1(top, x, n_bottom + 0.5)

    # -----------------------------------------------------------------------
    # Row tracks
    # -----------------------------------------------------------------------
    for row in sink_rows:
        track("vss", row, SINK_TRACKS, n_ring["left"], n_ring["right"])
        track("fold_p", row, SINK_TRACKS, min(row.left, -WIDE_COLUMN), row.right)
        track("fold_n", row, SINK_TRACKS, row.left, max(row.right, WIDE_COLUMN))
        track("nbias", row, SINK_TRACKS, left_edge, max(place["gate"] for place in row.places))

    track("vss", ncascode_row, NCASCODE_TRACKS, n_ring["left"], n_ring["right"])
    track("ns_p", ncascode_row, NCASCODE_TRACKS, -NARROW_COLUMN, ncascode_row.right)
    track("ns_n", ncascode_row, NCASCODE_TRACKS, ncascode_row.left, NARROW_COLUMN)
    track("xn_p", ncascode_row, NCASCODE_TRACKS, left_edge, ncascode_row.right)
    track("xn_n", ncascode_row, NCASCODE_TRACKS, ncascode_row.left, right_edge)
    track("vbn_casc", ncascode_row, NCASCODE_TRACKS, left_edge, ncascode_row.places[4]["gate"])

    track("vdd", pcascode_row, PCASCODE_TRACKS, p_ring["left"], p_ring["right"])
    track("ps_p", pcascode_row, PCASCODE_TRACKS, -NARROW_COLUMN, pcascode_row.right)
    track("ps_n", pcascode_row, PCASCODE_TRACKS, pcascode_row.left, NARROW_COLUMN)
    track("xp_p", pcascode_row, PCASCODE_TRACKS, left_edge, pcascode_row.right)
    track("xp_n", pcascode_row, PCASCODE_TRACKS, pcascode_row.left, right_edge)
    track("vbp_casc", pcascode_row, PCASCODE_TRACKS, left_edge, pcascode_row.places[4]["gate"])

    for row, tracks, gate in ((fixed_row, FIXED_TRACKS, "vbp_src"), (controlled_row, CONTROLLED_TRACKS, "cmc")):
        track("vdd", row, tracks, p_ring["left"], p_ring["right"])
        track("s_p", row, tracks, min(row.left, -WIDE_COLUMN), row.right)
        track("s_n", row, tracks, row.left, max(row.right, WIDE_COLUMN))
        track(gate, row, tracks, left_edge, row.places[4]["gate"])

    for net in ("vss", "vdd"):
        ring = n_ring if net == "vss" else p_ring
        for y in heights[net]:
            drawing.via1(top, ring["left"], y)
            drawing.via1(top, ring["right"], y)
    drawing.hwire(top, heights["vss"][0], left_edge, n_ring["left"])
    drawing.hwire(top, heights["vdd"][-1], left_edge, p_ring["left"])

    # -----------------------------------------------------------------------
    # Buses and columns
    # -----------------------------------------------------------------------
    columns = {"fold_p": -WIDE_COLUMN, "s_p": -WIDE_COLUMN, "ns_p": -NARROW_COLUMN, "ps_p": -NARROW_COLUMN}
    columns.update({MIRROR[net]: -x for net, x in list(columns.items())})
    for net, x in columns.items():
        drawing.hwire(top, bus[net], x, max(taps[net]) if x < 0 else min(taps[net]))
        points = heights[net] + [bus[net]]
        for y in points:
            drawing.via2(top, x, y)
        drawing.vwire(top, x, min(points), max(points))
        if net not in ("fold_p", "fold_n"):
            drawing.label(top, "m2", net, x, bus[net])

    for net in ("p1", "p2", "p1b", "p2b"):
        drawing.hwire(top, bus[net], left_edge, max(taps[net]))

    # nbias of both sink rows
    x = left_edge + 0.5
    for y in heights["nbias"]:
        drawing.via2(top, x, y)
    drawing.vwire(top, x, min(heights["nbias"]), max(heights["nbias"]))

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------
    left_pins = {"vss": heights["vss"][0], "vdd": heights["vdd"][-1], "nbias": heights["nbias"][-1],
                 "fold_p": bus["fold_p"], "xn_p": heights["xn_p"][0], "xp_p": heights["xp_p"][0],
                 "vbn_casc": heights["vbn_casc"][0], "vbp_casc": heights["vbp_casc"][0],
                 "vbp_src": heights["vbp_src"][0], "cmc": heights["cmc"][0],
                 "p1": bus["p1"], "p2": bus["p2"], "p1b": bus["p1b"], "p2b": bus["p2b"]}
    drawing.hwire(top, bus["fold_p"], left_edge, -WIDE_COLUMN)
    drawing.hwire(top, bus["fold_n"], WIDE_COLUMN, right_edge)
    for net, y in left_pins.items():
        drawing.pin(top, "m2", net, left_edge, y)
    for net in ("fold_n", "xn_n", "xp_n"):
        y = bus[net] if net == "fold_n" else heights[net][0]
        drawing.pin(top, "m2", net, right_edge, y)

    # thick gate oxide over every device
    bbox = top.dbbox()
    drawing.box(top, "tgo", bbox.left - 1.0, bbox.bottom - 1.0, bbox.right + 1.0, bbox.top + 1.0)
    return layout


def main():
    parser = argparse.ArgumentParser(prog="folded_cascode")
    parser.add_argument("--output", type=Path, default=Path("build/layout/folded_cascode.gds"))
    args = parser.parse_args()
    write(build(), args.output)


if __name__ == "__main__":
    main()
