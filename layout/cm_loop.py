# ---------------------------------------------------------------------------
# cm_loop.py    Common-mode sense pair, control diode and VDD/2 reference
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

from drawing import RING, WELL, Drawing, Resistor, Unit, db, snap, write

# ---------------------------------------------------------------------------
# Sense pair column
# ---------------------------------------------------------------------------
# Bottom to top. The sense device is two units and the reference ten, all
# of one size, so both centroids sit at the middle of the column.
COLUMN = ["dummy"] + ["reference"] * 5 + ["sense"] * 2 + ["reference"] * 5 + ["dummy"]
COLUMN_PITCH = 3.5

PAIR_UNIT = dict(device="nmosHV", w="1.4u", l="11.2u", ng=1)

# The tail is six units of the IBIAS diode's width, so that it mirrors the
# diode at 6x without the narrow-width error of wider fingers.
TAIL_UNIT  = dict(device="nmosHV", w="5.33u", l="16u", ng=1)
TAIL_UNITS = 6
TAIL_PITCH = 7.0
TAIL_X     = 16.7

# Column tracks: tail and gate lines in Metal2 over the units, drain lines
# in Metal3 beside them
TAIL_X_LINE = 0.15
CM_X        = 2.8
REF_X       = 5.8
CMC_X       = 13.4
VDD_X       = 14.8
STRIP_Y     = 0.7     # via height on a unit's source and drain strips
TAIL_Y      = 1.0     # tail drains to the tail line
NBIAS_X     = 8.0     # nbias line over the tail units, from their left end

# ---------------------------------------------------------------------------
# PMOS row
# ---------------------------------------------------------------------------
REFERENCE_SWITCH = dict(device="pmosHV", w="8u", l="0.45u", ng=1)
DIODE            = dict(device="pmosHV", w="4u", l="4u", ng=1)
CLAMP            = dict(device="pmosHV", w="1u", l="0.45u", ng=1)
SWITCH_X, DIODE_X, CLAMP_X = 3.02, 8.0, 15.0

PMOS_TRACKS = {"vdd": 0.5, "cmc": 2.5, "rtop": 4.0, "onb": 9.5, "on": 10.5}

# ---------------------------------------------------------------------------
# Reference resistors
# ---------------------------------------------------------------------------
# XRREF1 (upper) and XRREF2 (lower) are each eight series units in an
# ABBA row, with a dummy at each end.
RESISTOR_UNIT  = dict(w="3u", l="90u")
RESISTOR_PITCH = 4.0
UPPER = (0, 3, 4, 7, 8, 11, 12, 15)
LOWER = (1, 2, 5, 6, 9, 10, 13, 14)
SLOTS = 16

LINK_EXTENSION = 0.40   # Metal1 of a link beyond its heads, outward
FEED_EXTENSION = 0.80   # Metal1 under a via array beyond its head, outward
DUMMY_STRAP    = 1.00   # Metal1 shorting a dummy's heads
REF_LINE_DROP  = 3.0    # ref line below the bottom heads

PIN_LEFT  = -5.0
PIN_BELOW = -4.5


# ---------------------------------------------------------------------------
# Resistor row
# ---------------------------------------------------------------------------
class ResistorRow:
    """Unit origins and heads of the resistor row, dummies at places 0 and 17."""

    def __init__(self, unit, y):
        self.unit = unit
        self.y = snap(y)

    def origin(self, place):
        return db.DPoint(snap(place * RESISTOR_PITCH), self.y)

    def head(self, slot, end):
        box = self.unit.top if end == "top" else self.unit.bottom
        return box.moved(self.origin(slot + 1) - db.DPoint(0, 0))

    def dummy_head(self, place, end):
        box = self.unit.top if end == "top" else self.unit.bottom
        return box.moved(self.origin(place) - db.DPoint(0, 0))


def feed_box(head, end):
    if end == "top":
        return db.DBox(head.left, head.bottom, head.right, head.top + FEED_EXTENSION)
    return db.DBox(head.left, head.bottom - FEED_EXTENSION, head.right, head.top)


def neighbour_link(drawing, cell, row, first, second, end):
    """Metal1 between the same heads of two neighbouring units."""
    left, right = row.head(min(first, second), end), row.head(max(first, second), end)
    if end == "top":
        drawing.box(cell, "m1", left.left, left.bottom, right.right, left.top + LINK_EXTENSION)
    else:
        drawing.box(cell, "m1", left.left, left.bottom - LINK_EXTENSION, right.right, left.top)


def jump_link(drawing, cell, row, first, second, end):
    """Metal2 between the same heads of two units with others between them."""
    boxes = [feed_box(row.head(slot, end), end) for slot in (first, second)]
    for box in boxes:
        drawing.vias(cell, "via1", box.left, box.bottom, box.right, box.top)
    left, right = sorted(boxes, key=lambda box: box.left)
    drawing.box(cell, "m2", left.left, left.bottom, right.right, left.top)


def string(drawing, cell, row, slots):
    """Series links through the slots, entered at the bottom head of the first."""
    end = "top"
    for first, second in zip(slots, slots[1:]):
        if second - first == 1:
            neighbour_link(drawing, cell, row, first, second, end)
        else:
            jump_link(drawing, cell, row, first, second, end)
        end = "bottom" if end == "top" else "top"


def end_stack(drawing, cell, row, slot):
    """Via arrays from a bottom head up to Metal3; the centre of the stack."""
    box = feed_box(row.head(slot, "bottom"), "bottom")
    drawing.via_stack(cell, "m1", "m3", box.left, box.bottom, box.right, box.top)
    return box.center()


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def build():
    drawing = Drawing()
    layout = drawing.layout
    top = layout.create_cell("cm_loop")

    # -----------------------------------------------------------------------
    # Sense pair column and tail
    # -----------------------------------------------------------------------
    units = {name: Unit(drawing, f"cm_loop_{name}", **PAIR_UNIT) for name in ("sense", "reference")}
    units["dummy"] = Unit(drawing, "cm_loop_dummy", **PAIR_UNIT, dummy=True)
    tail = Unit(drawing, "cm_loop_tail", **TAIL_UNIT)

    heights = [snap(n * COLUMN_PITCH) for n in range(len(COLUMN))]
    for name, y in zip(COLUMN, heights):
        top.insert(db.DCellInstArray(units[name].cell.cell_index(), db.DTrans(db.DVector(0, y))))

    unit = units["reference"]
    source_x, drain_x = unit.strips
    active = [(name, y) for name, y in zip(COLUMN, heights) if name != "dummy"]
    for name, y in active:
        drawing.via1(top, source_x, y + STRIP_Y)
        drawing.via1(top, drain_x, y + STRIP_Y)
        line = CMC_X if name == "sense" else VDD_X
        drawing.hwire(top, y + STRIP_Y, drain_x, line)
        drawing.via2(top, line, y + STRIP_Y)
        drawing.via1(top, REF_X if name == "reference" else CM_X, y + unit.pad_y)

    first, last = active[0][1], active[-1][1]
    sense_ys = [y for name, y in active if name == "sense"]
    drawing.vwire(top, TAIL_X_LINE, TAIL_Y, last + STRIP_Y, layer="m2")
    drawing.vwire(top, REF_X, first + unit.pad_y, last + unit.pad_y, layer="m2")
    drawing.vwire(top, CM_X, sense_ys[0] + unit.pad_y, sense_ys[-1] + unit.pad_y, layer="m2")

    # tail units, flipped so that their sources face the ring
    tail_ys = [snap(n * TAIL_PITCH) for n in range(TAIL_UNITS)]
    tail_drain = snap(TAIL_X + tail.width - tail.strips[1])
    tail_source = snap(TAIL_X + tail.width - tail.strips[0])
    nbias_x = snap(TAIL_X + NBIAS_X)
    for y in tail_ys:
        trans = db.DTrans(db.DTrans.M90, db.DVector(snap(TAIL_X + tail.width), y))
        top.insert(db.DCellInstArray(tail.cell.cell_index(), trans))
        drawing.via1(top, tail_drain, y + tail.height / 2)
        drawing.via1(top, nbias_x, y + tail.pad_y)
    drawing.hwire(top, TAIL_Y, TAIL_X_LINE, tail_drain)
    drawing.vwire(top, tail_drain, TAIL_Y, tail_ys[-1] + tail.height / 2, layer="m2")
    drawing.vwire(top, nbias_x, tail_ys[0] + tail.pad_y, tail_ys[-1] + tail.pad_y, layer="m2")

    # ring on vss round both columns
    column_top = max(heights[-1] + unit.pad_y, tail_ys[-1] + tail.pad_y) + 0.25
    n_inner = (-1.2, -1.2, snap(TAIL_X + tail.width + 1.2), snap(column_top + 1.2))
    n_ring = drawing.ring(top, *n_inner, p_type=True)
    for y in tail_ys:
        drawing.box(top, "m1", tail_source - 0.08, y + 0.5, n_ring["right"], y + tail.height - 0.5)
    for y in (heights[0], heights[-1]):
        drawing.box(top, "m1", n_ring["left"], y + 0.2, source_x + 0.08, y + 0.8)

    # -----------------------------------------------------------------------
    # PMOS row: reference switch, control diode, clamp
    # -----------------------------------------------------------------------
    n_ring_outer_top = n_inner[3] + RING
    well_bottom = n_ring_outer_top + 1.0
    p_bottom = snap(well_bottom + WELL + RING + 1.2)
    track = {net: snap(p_bottom + y) for net, y in PMOS_TRACKS.items()}

    switch = Unit(drawing, "cm_loop_reference_switch", **REFERENCE_SWITCH)
    diode = Unit(drawing, "cm_loop_diode", **DIODE)
    clamp = Unit(drawing, "cm_loop_clamp", **CLAMP)
    placed = {}
    for name, device, x in (("switch", switch, SWITCH_X), ("diode", diode, DIODE_X), ("clamp", clamp, CLAMP_X)):
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, p_bottom))))
        placed[name] = {"source": snap(x + device.strips[0]), "drain": snap(x + device.strips[1]),
                        "gate": snap(x + device.gate_x), "pad": p_bottom + device.pad_y}

    # sources on the vdd track
    for place in placed.values():
        drawing.via1(top, place["source"], track["vdd"])

    # diode: drain and gate onto the cmc track, with the clamp's drain
    diode_place, clamp_place, switch_place = placed["diode"], placed["clamp"], placed["switch"]
    drawing.via1(top, diode_place["drain"], track["cmc"])
    drawing.via1(top, diode_place["gate"], diode_place["pad"])
    drawing.vwire(top, diode_place["gate"], track["cmc"], diode_place["pad"], layer="m2")
    drawing.via1(top, clamp_place["drain"], track["vdd"])
    drawing.vwire(top, clamp_place["drain"], track["vdd"], track["cmc"], layer="m2")

    # gates of the switch and the clamp up to their tracks
    for place, net in ((switch_place, "onb"), (clamp_place, "on")):
        x = place["gate"]
        drawing.box(top, "m1", x - 0.15, place["pad"], x + 0.15, track[net])
        drawing.via1(top, x, track[net])

    # switch drain, rtop, up in Metal3
    drawing.via1(top, switch_place["drain"], track["rtop"])
    drawing.via2(top, switch_place["drain"], track["rtop"])

    # N-well ring on vdd
    p_inner = (1.5, p_bottom - 1.2, 21.0, track["on"] + 0.8)
    p_ring = drawing.ring(top, *p_inner, p_type=False)
    well = (p_inner[0] - RING - WELL, well_bottom, p_inner[2] + RING + WELL, p_inner[3] + RING + WELL)
    drawing.box(top, "nwell", *well)
    drawing.via1(top, p_ring["left"], track["vdd"])
    drawing.hwire(top, track["vdd"], p_ring["left"], placed["clamp"]["source"])

    # drain lines of the column up into the row
    drawing.vwire(top, CMC_X, active[0][1] + STRIP_Y, track["cmc"])
    drawing.via2(top, CMC_X, track["cmc"])
    drawing.vwire(top, VDD_X, active[0][1] + STRIP_Y, p_ring["bottom"])
    drawing.via_stack(top, "m1", "m3", VDD_X - 0.4, p_ring["bottom"] - 0.4, VDD_X + 0.4, p_ring["bottom"] + 0.4)

    # -----------------------------------------------------------------------
    # Reference resistors
    # -----------------------------------------------------------------------
    resistor = Resistor(drawing, "cm_loop_resistor", "rhigh", **RESISTOR_UNIT)
    dummy_resistor = Resistor(drawing, "cm_loop_dummy_resistor", "rhigh", **RESISTOR_UNIT)
    r_inner_bottom = well[3] + 1.0 + RING
    row = ResistorRow(resistor, r_inner_bottom + REF_LINE_DROP + 2.0)
    for slot in range(SLOTS):
        origin = row.origin(slot + 1) - db.DPoint(0, 0)
        top.insert(db.DCellInstArray(resistor.cell.cell_index(), db.DTrans(origin)))
    for place in (0, SLOTS + 1):
        origin = row.origin(place) - db.DPoint(0, 0)
        top.insert(db.DCellInstArray(dummy_resistor.cell.cell_index(), db.DTrans(origin)))

    string(drawing, top, row, UPPER)
    string(drawing, top, row, LOWER)

    r_inner = (-1.5, r_inner_bottom, snap(row.origin(SLOTS + 1).x + resistor.body.width() + 1.5),
               snap(row.head(0, "top").top + FEED_EXTENSION + 1.0))
    r_ring = drawing.ring(top, *r_inner, p_type=True)

    # dummies: heads shorted and tied to the ring below
    for place in (0, SLOTS + 1):
        bottom, upper = row.dummy_head(place, "bottom"), row.dummy_head(place, "top")
        x = bottom.center().x
        drawing.box(top, "m1", x - DUMMY_STRAP / 2, r_inner[1] - 0.2, x + DUMMY_STRAP / 2, upper.top)

    # lower string's far end to the ring
    vss_end = row.head(LOWER[-1], "bottom")
    x = vss_end.center().x
    drawing.box(top, "m1", x - DUMMY_STRAP / 2, r_inner[1] - 0.2, x + DUMMY_STRAP / 2, vss_end.top)

    # rtop: switch drain up to the upper string's first head
    rtop = end_stack(drawing, top, row, UPPER[0])
    drawing.box(top, "m3", switch_place["drain"] - 0.2, track["rtop"], switch_place["drain"] + 0.2, rtop.y)
    drawing.box(top, "m3", min(switch_place["drain"], rtop.x) - 0.2, rtop.y - 0.2,
                max(switch_place["drain"], rtop.x) + 0.2, rtop.y + 0.2)

    # ref: upper string's last head, lower string's first head, reference gates
    ref_y = snap(row.y - REF_LINE_DROP)
    ref_ends = [end_stack(drawing, top, row, UPPER[-1]), end_stack(drawing, top, row, LOWER[0])]
    for point in ref_ends:
        drawing.vwire(top, point.x, ref_y, point.y)
    drawing.hwire(top, ref_y, REF_X, max(point.x for point in ref_ends), layer="m3")
    drawing.via2(top, REF_X, last + unit.pad_y)
    drawing.vwire(top, REF_X, last + unit.pad_y, ref_y)

    # vss: resistor ring to the column's ring
    vss_x = snap(n_inner[2] - 6.0)
    for y in (n_ring["top"], r_ring["bottom"]):
        drawing.via_stack(top, "m1", "m3", vss_x - 0.4, y - 0.4, vss_x + 0.4, y + 0.4)
    drawing.vwire(top, vss_x, n_ring["top"], r_ring["bottom"])

    # -----------------------------------------------------------------------
    # Pins
    # -----------------------------------------------------------------------
    for net in ("vdd", "onb", "on"):
        x = placed["switch"]["gate"] if net == "onb" else placed["clamp"]["gate"]
        x = p_ring["left"] if net == "vdd" else x
        drawing.hwire(top, track[net], PIN_LEFT, x)
        drawing.pin(top, "m2", net, PIN_LEFT, track[net])
    right = r_ring["right"] + RING
    drawing.hwire(top, track["cmc"], diode_place["gate"], right)
    drawing.pin(top, "m2", "cmc", right, track["cmc"])

    drawing.via2(top, CM_X, sense_ys[0] + unit.pad_y)
    drawing.vwire(top, CM_X, PIN_BELOW, sense_ys[0] + unit.pad_y)
    drawing.pin(top, "m3", "cm", CM_X, PIN_BELOW)
    drawing.via2(top, nbias_x, tail.pad_y)
    drawing.vwire(top, nbias_x, PIN_BELOW, tail.pad_y)
    drawing.pin(top, "m3", "nbias", nbias_x, PIN_BELOW)
    vss_pin_x = snap(TAIL_X + 12.0)
    drawing.via1(top, vss_pin_x, n_ring["bottom"])
    drawing.hwire(top, n_ring["bottom"], vss_pin_x - 0.5, vss_pin_x + 0.5)
    drawing.pin(top, "m2", "vss", vss_pin_x, n_ring["bottom"])

    # thick gate oxide over the MOS devices, clear of the resistors
    drawing.box(top, "tgo", n_inner[0] - RING - 1.0, n_inner[1] - RING - 1.0,
                n_inner[2] + RING + 1.0, well[3] + 0.5)
    return layout


def main():
    parser = argparse.ArgumentParser(prog="cm_loop")
    parser.add_argument("--output", type=Path, default=Path("build/layout/cm_loop.gds"))
    args = parser.parse_args()
    write(build(), args.output)


if __name__ == "__main__":
    main()
