# ---------------------------------------------------------------------------
# feedback_divider.py    Common-centroid rppd divider with range switches
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

from drawing import RING, WELL, Drawing, Resistor, Unit, db, snap, write

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
UNIT_WIDTH  = "6u"
UNIT_LENGTH = "22.855u"

STRINGS       = 5     # sense rows, one mesh string each
RANGE_L_STEPS = 20    # columns of a range L part
RANGE_H_STEPS = 5     # columns of a range H half
OUTER_COLUMNS = 24    # units in a row of an outer part

PITCH_X = 7.0
PITCH_Y = 26.0

# The output drop and the crossing of the outer parts take columns 1 and 2,
# so the lp strap column, left of the sense band, is column 3 or beyond.
HALF_COLUMNS = 1 + max(OUTER_COLUMNS, 3 + RANGE_L_STEPS + RANGE_H_STEPS)
COLUMNS      = 2 * HALF_COLUMNS
ROWS         = STRINGS + 6

SENSE_ROWS = tuple(range(3, 3 + STRINGS))    # bottom to top
TOP_ROWS   = (ROWS - 2, ROWS - 3)            # upper outer part, the bottom part its point image

# Columns of the sense band, p half left of the centre line
UPPER_RANGE_H = range(HALF_COLUMNS - RANGE_H_STEPS, HALF_COLUMNS)
UPPER_RANGE_L = range(UPPER_RANGE_H.start - RANGE_L_STEPS, UPPER_RANGE_H.start)

LINK_EXTENSION = 0.40   # Metal1 of a link beyond its heads, outward
FEED_EXTENSION = 0.80   # Metal1 under a via array beyond its head, outward
STRAP_WIDTH    = 5.00   # lp and ln feed straps
MESH_WIDTH     = 0.60   # Metal2 joining the nodes of a mesh step
CROSS_WIDTH    = 12.00  # outer section crossings
DUMMY_STRAP    = 1.00   # Metal1 shorting a dummy's heads
DROP_WIDTH     = 5.00   # outp and outn from the pins to the string

SECTIONS = ("upper_outer", "upper_range_l", "upper_range_h",
            "lower_range_h", "lower_range_l", "lower_outer")
MIRROR = {"upper_outer": "lower_outer", "upper_range_l": "lower_range_l", "upper_range_h": "lower_range_h"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})


def mirrored(column):
    return COLUMNS - 1 - column


# ---------------------------------------------------------------------------
# Array geometry
# ---------------------------------------------------------------------------
class Array:
    """Unit origins, heads and the section of every place."""

    def __init__(self, unit):
        self.unit = unit
        self.half_width = unit.body.width() / 2
        self.half_height = snap(unit.body.height() / 2)
        self.section = {}
        for row in range(ROWS):
            for column in range(COLUMNS):
                self.section[(column, row)] = "dummy"

    def origin(self, column, row):
        return db.DPoint(snap((column - (COLUMNS - 1) / 2) * PITCH_X - self.half_width),
                         snap((row - (ROWS - 1) / 2) * PITCH_Y - self.half_height))

    def head(self, column, row, end):
        box = self.unit.top if end == "top" else self.unit.bottom
        return box.moved(self.origin(column, row) - db.DPoint(0, 0))

    def centre_x(self, column):
        return self.origin(column, 0).x + self.half_width

    def gap_x(self, column):
        """Centre of the gap right of a column."""
        return snap(self.origin(column, 0).x + self.half_width + PITCH_X / 2)

    def head_y(self, row, end):
        return self.head(0, row, end).center().y


def other(end):
    return "top" if end == "bottom" else "bottom"


def series(places, entry):
    """A series string through places, with the head by which each is entered."""
    path = [(places[0], entry)]
    for place in places[1:]:
        previous, previous_entry = path[-1]
        leave = other(previous_entry)
        if place[1] != previous[1]:
            below = place[1] < previous[1]
            assert leave == ("bottom" if below else "top"), f"no turn from {previous} to {place}"
            leave = other(leave)
        path.append((place, leave))
    return path


def exits(path):
    """Head by which each place of a path is left."""
    return [other(entry) for _, entry in path]


# ---------------------------------------------------------------------------
# Links
# ---------------------------------------------------------------------------
def link(drawing, cell, array, first, second, end):
    """Metal1 between the same heads of two neighbours in a row."""
    (column, row), (neighbour, _) = first, second
    left = array.head(min(column, neighbour), row, end)
    right = array.head(max(column, neighbour), row, end)
    if end == "top":
        drawing.box(cell, "m1", left.left, left.bottom, right.right, left.top + LINK_EXTENSION)
    else:
        drawing.box(cell, "m1", left.left, left.bottom - LINK_EXTENSION, right.right, left.top)


def turn(drawing, cell, array, upper, lower):
    """Metal1 from the bottom head of a unit to the top head of the one below."""
    top = array.head(*upper, "bottom")
    bottom = array.head(*lower, "top")
    drawing.box(cell, "m1", top.left, bottom.bottom, top.right, top.top)


def chain(drawing, cell, array, path):
    for (place, _), (following, entry) in zip(path, path[1:]):
        if place[1] == following[1]:
            link(drawing, cell, array, place, following, entry)
        else:
            upper, lower = sorted((place, following), key=lambda p: -p[1])
            turn(drawing, cell, array, upper, lower)


def head_vias(drawing, array, cell, place, end, top_metal):
    """Via arrays from one head, grown outward, up to top_metal."""
    box = array.head(*place, end)
    if end == "top":
        box = db.DBox(box.left, box.bottom, box.right, box.top + FEED_EXTENSION)
    else:
        box = db.DBox(box.left, box.bottom - FEED_EXTENSION, box.right, box.top)
    drawing.via_stack(cell, "m1", top_metal, box.left, box.bottom, box.right, box.top)
    return box


# ---------------------------------------------------------------------------
# Range switches
# ---------------------------------------------------------------------------
SWITCH_TRACK = 1.0      # gate track pitch inside a ring


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def build():
    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("feedback_divider")

    # -----------------------------------------------------------------------
    # Units, one wrapper cell per section
    # -----------------------------------------------------------------------
    units = {name: Resistor(drawing, f"feedback_divider_unit_{name}", "rppd", w=UNIT_WIDTH, l=UNIT_LENGTH)
             for name in SECTIONS + ("dummy",)}
    array = Array(units["dummy"])
    section = array.section

    for row in SENSE_ROWS:
        for column in UPPER_RANGE_L:
            section[(column, row)] = "upper_range_l"
        for column in UPPER_RANGE_H:
            section[(column, row)] = "upper_range_h"

    # Upper outer section: top-left part from the crossing to lp, and the
    # bottom-right part, its point image less one unit, from outp to the crossing.
    top_places = [(column, TOP_ROWS[0]) for column in range(1, OUTER_COLUMNS + 1)]
    top_places += [(column, TOP_ROWS[1]) for column in range(OUTER_COLUMNS, 0, -1)]
    top_left = series(top_places, "bottom")
    bottom_places = [(mirrored(c), ROWS - 1 - r) for c, r in reversed(top_places)][:-1]
    bottom_right = series(bottom_places, other(exits(top_left)[-1]))
    for place, _ in top_left + bottom_right:
        section[place] = "upper_outer"

    for (column, row), name in list(section.items()):
        if name.startswith("upper"):
            section[(mirrored(column), row)] = MIRROR[name]

    for place, name in section.items():
        origin = array.origin(*place)
        top.insert(db.DCellInstArray(units[name].cell.cell_index(), db.DTrans(origin - db.DPoint(0, 0))))

    def mirror_path(path):
        return [((mirrored(c), r), e) for (c, r), e in path]

    # -----------------------------------------------------------------------
    # Series links
    # -----------------------------------------------------------------------
    band = {row: series([(column, row) for column in range(UPPER_RANGE_L[0], mirrored(UPPER_RANGE_L[0]) + 1)],
                        "bottom")
            for row in SENSE_ROWS}
    for path in band.values():
        chain(drawing, top, array, path)
    for path in (top_left, bottom_right):
        chain(drawing, top, array, path)
        chain(drawing, top, array, mirror_path(path))

    # Dummies: both heads of each shorted and tied to its dummy neighbours
    # in the row and the column, so that all of them join the vss frame.
    for place, name in section.items():
        if name == "dummy":
            bottom, upper = array.head(*place, "bottom"), array.head(*place, "top")
            x = bottom.center().x
            drawing.box(top, "m1", x - DUMMY_STRAP / 2, bottom.bottom, x + DUMMY_STRAP / 2, upper.top)
    for row in range(ROWS):
        for column in range(COLUMNS - 1):
            if section[(column, row)] == "dummy" and section[(column + 1, row)] == "dummy":
                for end in ("top", "bottom"):
                    link(drawing, top, array, (column, row), (column + 1, row), end)
    for (column, row), name in section.items():
        if name == "dummy" and section.get((column, row + 1)) == "dummy":
            turn(drawing, top, array, (column, row + 1), (column, row))

    # -----------------------------------------------------------------------
    # Mesh steps and sense taps
    # -----------------------------------------------------------------------
    lowest, highest = SENSE_ROWS[0], SENSE_ROWS[-1]
    first, last = UPPER_RANGE_L[0], mirrored(UPPER_RANGE_L[0])
    taps = {"hp": UPPER_RANGE_H[0] - 1, "cm": UPPER_RANGE_H[-1], "hn": mirrored(UPPER_RANGE_H[0])}
    below_array = array.origin(0, 0).y - 1.0
    tap_x = {}
    for column in range(first, last):
        end = band[lowest][column - first + 1][1]
        x = array.gap_x(column)
        ys = []
        for row in SENSE_ROWS:
            head = array.head(column, row, end)
            y = head.bottom - LINK_EXTENSION / 2 if end == "bottom" else head.top + LINK_EXTENSION / 2
            y = snap(y)
            drawing.via1(top, x, y)
            ys.append(y)
        net = next((name for name, tap in taps.items() if tap == column), None)
        if net:
            tap_x[net] = x
            ys.append(below_array)
        drawing.box(top, "m2", x - MESH_WIDTH / 2, min(ys) - 0.2, x + MESH_WIDTH / 2, max(ys) + 0.2)

    # -----------------------------------------------------------------------
    # lp and ln: straps over the band's dummy column, fed by the outer section
    # -----------------------------------------------------------------------
    feed_end = top_left[-1]
    feed_place, feed_head = feed_end[0], exits(top_left)[-1]
    strap_column = first - 1
    gap_row_y = snap((array.head_y(highest, "top") + array.head_y(highest + 1, "bottom")) / 2)
    for side in ("p", "n"):
        flip = (lambda c: c) if side == "p" else mirrored
        x_strap = array.centre_x(flip(strap_column))
        tap_x["lp" if side == "p" else "ln"] = x_strap
        drawing.box(top, "m2", x_strap - STRAP_WIDTH / 2, below_array, x_strap + STRAP_WIDTH / 2, gap_row_y + 2.0)

        # fingers to the first head of each string, through via arrays
        for row in SENSE_ROWS:
            head = array.head(flip(first), row, "bottom")
            box = db.DBox(head.left, head.bottom - FEED_EXTENSION, head.right, head.top)
            if side == "p":
                box = db.DBox(box.left, box.bottom, box.right - 1.0, box.top)
            else:
                box = db.DBox(box.left + 1.0, box.bottom, box.right, box.top)
            drawing.vias(top, "via1", box.left, box.bottom, box.right, box.top)
            drawing.box(top, "m2", min(x_strap, box.left), box.bottom, max(x_strap, box.right), box.top)

        # from the last unit of the top part down to the strap
        place = (flip(feed_place[0]), feed_place[1])
        box = head_vias(drawing, array, top, place, feed_head, "m2")
        x = box.center().x
        drawing.box(top, "m2", box.left, gap_row_y - 2.0, box.right, box.top)
        drawing.box(top, "m2", min(x, x_strap), gap_row_y - 2.0, max(x, x_strap), gap_row_y + 2.0)

    # -----------------------------------------------------------------------
    # outp and outn, and the crossings of the outer sections
    # -----------------------------------------------------------------------
    array_left = array.origin(0, 0).x - 1.0
    array_right = array.origin(COLUMNS - 1, 0).x + 2 * array.half_width + 1.0
    cross_y = {"p": snap(below_array - 8.0), "n": snap(below_array - 22.0)}
    cross_layer = {"p": "m3", "n": "m4"}
    drop_x = {}
    start, start_head = bottom_right[0][0], bottom_right[0][1]
    finish, finish_head = bottom_right[-1][0], exits(bottom_right)[-1]
    entry, entry_head = top_left[0][0], top_left[0][1]
    for side in ("p", "n"):
        flip = (lambda c: c) if side == "p" else mirrored
        metal = cross_layer[side]

        # output
        box = head_vias(drawing, array, top, (flip(start[0]), start[1]), start_head, "m2")
        x = box.center().x
        drop_x[side] = x
        drawing.box(top, "m2", x - DROP_WIDTH / 2, below_array - 38.0, x + DROP_WIDTH / 2, box.top)

        # crossing: from the top part round the array's side to the bottom part
        upper = head_vias(drawing, array, top, (flip(entry[0]), entry[1]), entry_head, metal)
        lower = head_vias(drawing, array, top, (flip(finish[0]), finish[1]), finish_head, metal)
        edge = array_left - 4.0 if side == "p" else array_right + 4.0
        half = CROSS_WIDTH / 2
        y_upper, y_low, x_lower = upper.center().y, cross_y[side], lower.center().x
        drawing.box(top, metal, min(edge, upper.center().x) - half, y_upper - half,
                    max(edge, upper.center().x) + half, y_upper + half)
        drawing.box(top, metal, edge - half, y_low - half, edge + half, y_upper + half)
        drawing.box(top, metal, min(edge, x_lower) - half, y_low - half, max(edge, x_lower) + half, y_low + half)
        drawing.box(top, metal, lower.left, y_low - half, lower.right, lower.top)

    # -----------------------------------------------------------------------
    # Range switches below the array, mirrored about the centre line
    # -----------------------------------------------------------------------
    switch_n = Unit(drawing, "feedback_divider_switch_n", "nmosHV", "10u", "0.45u", 2, gate_below=True)
    switch_p = Unit(drawing, "feedback_divider_switch_p", "pmosHV", "20u", "0.45u", 2)

    tap_top = snap(cross_y["n"] - 10.0)
    p_ring_top = tap_top - 3.0
    gate_p_y = {"hb": p_ring_top - 1.0, "lb": p_ring_top - 1.0 - SWITCH_TRACK}
    p_top = snap(gate_p_y["lb"] - 1.0)
    p_bottom = p_top - switch_p.height
    p_ring_bottom = p_bottom - 1.2
    p_well_bottom = p_ring_bottom - RING - WELL
    n_ring_top = p_well_bottom - 1.0 - RING
    n_top = snap(n_ring_top - 1.2)
    n_bottom = n_top - switch_n.height
    gate_n_y = {"h": n_bottom - 1.5, "l": n_bottom - 1.5 - SWITCH_TRACK}
    n_ring_bottom = gate_n_y["l"] - 0.8
    fb_y = n_ring_bottom - RING - 1.5
    p_middle, n_middle = p_bottom + switch_p.height / 2, n_bottom + switch_n.height / 2

    slots = {}
    for side, feedback in (("p", "fb_p"), ("n", "fb_n")):
        for select, select_bar in (("h", "hb"), ("l", "lb")):
            tap = f"{select}{side}"
            x = snap(tap_x[tap] - switch_p.width / 2)
            slots[tap] = (x, feedback, select, select_bar)

    feedback_x = {}
    for tap, (x, feedback, select, select_bar) in slots.items():
        trans_p = db.DTrans(db.DVector(x, p_bottom))
        trans_n = db.DTrans(db.DVector(x, n_bottom))
        top.insert(db.DCellInstArray(switch_p.cell.cell_index(), trans_p))
        top.insert(db.DCellInstArray(switch_n.cell.cell_index(), trans_n))
        strips = [snap(x + s) for s in switch_p.strips]
        for n, strip in enumerate(strips):
            drawing.stack(top, strip, p_middle)
            drawing.stack(top, strip, n_middle)
            if n == 1:
                drawing.via2(top, strip, fb_y)
                drawing.vwire(top, strip, fb_y, p_middle)
                feedback_x.setdefault(feedback, []).append(strip)
            else:
                drawing.vwire(top, strip, n_middle, tap_top)
        # tap line down to a Metal3 bar over the tap strips
        drawing.box(top, "m3", strips[0] - 0.2, tap_top - 0.2, strips[-1] + 0.2, tap_top + 0.6)
        drawing.vias(top, "via2", min(strips[0], tap_x[tap]) - 0.2, tap_top - 0.2,
                     max(strips[-1], tap_x[tap]) + 0.2, tap_top + 0.6)
        drawing.box(top, "m2", tap_x[tap] - 0.3, tap_top - 0.2, tap_x[tap] + 0.3, below_array)

        # gates
        gate_x = snap(x + switch_p.gate_x)
        drawing.box(top, "m1", gate_x - 0.15, p_bottom + switch_p.pad_y, gate_x + 0.15, gate_p_y[select_bar])
        drawing.via1(top, gate_x, gate_p_y[select_bar])
        drawing.box(top, "m1", gate_x - 0.15, gate_n_y[select], gate_x + 0.15, n_bottom + switch_n.pad_y)
        drawing.via1(top, gate_x, gate_n_y[select])

    left = min(x for x, *_ in slots.values()) - 2.0
    right = max(x for x, *_ in slots.values()) + switch_p.width + 2.0

    # rings: N-well at vdd round the PMOS, substrate at vss round the NMOS
    p_ring = drawing.ring(top, left, p_ring_bottom, right, p_ring_top, p_type=False)
    drawing.box(top, "nwell", left - RING - WELL, p_well_bottom, right + RING + WELL, p_ring_top + RING + WELL)
    n_ring = drawing.ring(top, left, n_ring_bottom, right, n_top + 1.2, p_type=True)

    pin_x = left - RING - WELL - 2.0
    for net, y in list(gate_p_y.items()) + list(gate_n_y.items()):
        xs = [snap(x + switch_p.gate_x) for x, _, select, select_bar in slots.values()
              if net in (select, select_bar)]
        drawing.hwire(top, y, pin_x, max(xs))
        drawing.pin(top, "m2", net, pin_x, y)
    for feedback, xs in feedback_x.items():
        end = pin_x if feedback == "fb_p" else right + RING + WELL + 2.0
        drawing.hwire(top, fb_y, min(xs + [end]), max(xs + [end]))
        drawing.pin(top, "m2", feedback, end, fb_y)

    # vdd on the N-well ring's right side, vss on the substrate ring's left side
    vdd_y = p_middle
    drawing.via1(top, p_ring["right"], vdd_y)
    drawing.hwire(top, vdd_y, p_ring["right"], right + RING + WELL + 2.0)
    drawing.pin(top, "m2", "vdd", right + RING + WELL + 2.0, vdd_y)
    vss_y = n_middle
    vss_x = array.centre_x(0)
    drawing.stack(top, n_ring["left"], vss_y)
    drawing.hwire(top, vss_y, vss_x, n_ring["left"], layer="m3")
    drawing.via2(top, vss_x, vss_y)
    frame = array.head(0, 0, "bottom")
    drawing.via1(top, vss_x, frame.center().y)
    drawing.vwire(top, vss_x, vss_y, frame.center().y, layer="m2")
    drawing.pin(top, "m2", "vss", vss_x, vss_y)

    drawing.box(top, "tgo", left - 3.0, fb_y + 1.0, right + 3.0, p_ring_top + RING + WELL + 1.0)

    # -----------------------------------------------------------------------
    # Lead capacitors from each output to cm, below the switches
    # -----------------------------------------------------------------------
    cap = drawing.pcell("cmim", w="51.64u", l="51.64u")
    size = 51.64
    cap_top = snap(fb_y - 12.0)
    cm_y = snap(cap_top + 4.0)
    cm_line_x = tap_x["cm"]
    drawing.via2(top, cm_line_x, tap_top + 2.0)
    drawing.vwire(top, cm_line_x, cm_y, tap_top + 2.0, layer="m3")
    drawing.box(top, "m2", cm_line_x - 0.3, tap_top + 1.5, cm_line_x + 0.3, below_array)
    drawing.pin(top, "m2", "cm", cm_line_x, tap_top + 2.0)
    drawing.vias(top, "via3", cm_line_x - 0.5, cm_y - 0.5, cm_line_x + 0.5, cm_y + 0.5)
    for side in ("p", "n"):
        x_drop = drop_x[side]
        cap_left = x_drop - size / 2
        origin = db.DVector(snap(cap_left), snap(cap_top - size))
        top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(origin)))
        plate_x1, plate_x2 = origin.x, origin.x + size

        # top plate up to the output drop
        drawing.box(top, "tm1", plate_x1, origin.y + size - 1.0, plate_x2, cap_top + 6.0)
        drawing.box(top, "m5", x_drop - 3.0, cap_top + 2.0, x_drop + 3.0, cap_top + 6.0)
        drawing.vias(top, "topvia1", x_drop - 3.0, cap_top + 2.0, x_drop + 3.0, cap_top + 6.0)
        drawing.via_stack(top, "m2", "m5", x_drop - 1.0, cap_top + 2.0, x_drop + 1.0, cap_top + 6.0)
        drawing.box(top, "m2", x_drop - 1.0, cap_top + 2.0, x_drop + 1.0, below_array - 37.0)

        # bottom plate towards the centre, to the cm line in Metal4
        inner = plate_x1 if side == "p" else plate_x2
        plate_y = origin.y + size / 2
        tab = (inner - 6.0, inner) if side == "p" else (inner, inner + 6.0)
        drawing.box(top, "m5", tab[0] - 0.6, plate_y - 3.0, tab[1] + 0.6, plate_y + 3.0)
        drawing.via_stack(top, "m4", "m5", tab[0] - 0.6 if side == "p" else tab[0] + 1.0, plate_y - 3.0,
                          tab[0] + 4.0 if side == "p" else tab[1] + 0.6, plate_y + 3.0)
        x_tab = tab[0] + 1.0 if side == "p" else tab[1] - 1.0
        drawing.box(top, "m4", min(x_tab, cm_line_x) - 1.0, plate_y - 1.0, max(x_tab, cm_line_x) + 1.0, plate_y + 1.0)
        drawing.box(top, "m4", cm_line_x - 1.0, plate_y - 1.0, cm_line_x + 1.0, cm_y + 0.6)
    for side, net in (("p", "outp"), ("n", "outn")):
        drawing.pin(top, "m2", net, drop_x[side], below_array - 34.0)
    return layout


def main():
    parser = argparse.ArgumentParser(prog="feedback_divider")
    parser.add_argument("--output", type=Path, default=Path("build/layout/feedback_divider.gds"))
    args = parser.parse_args()
    write(build(), args.output)


if __name__ == "__main__":
    main()
