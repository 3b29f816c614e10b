# ---------------------------------------------------------------------------
# drawing.py    Shapes, vias, tap rings and pins of the layouts
# ---------------------------------------------------------------------------
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")

sys.modules.setdefault("pya", db)
KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names, so two drawings at once, such as the layouts of
# two planted faults, would read each other's half-written files. Each
# drawing gets a folder of its own.
PCELL_FOLDER = tempfile.mkdtemp(prefix="pcells.")
atexit.register(shutil.rmtree, PCELL_FOLDER, ignore_errors=True)
tempfile.tempdir = PCELL_FOLDER
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------
LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),   "psd":    (14, 0),
    "nwell":  (31, 0),  "tgo":    (44, 0),
    "m1":     (8, 0),   "via1":   (19, 0),  "m2":     (10, 0),  "via2":   (29, 0),
    "m3":     (30, 0),  "via3":   (49, 0),  "m4":     (50, 0),  "via4":   (66, 0),
    "m5":     (67, 0),  "topvia1": (125, 0), "tm1":   (126, 0),
}
PIN   = {"m1": (8, 2),  "m2": (10, 2),  "m3": (30, 2)}
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}

GRID = 0.005
WIRE = 0.40     # Metal2 and Metal3 wires
PAD  = 0.39     # via landing on Metal2 and Metal3
VIA  = 0.19
CONT = 0.16
RING = 0.80     # tap ring diffusion width
WELL = 0.70     # NWell beyond a tap ring, NW.e1 in thick oxide

# via: metal below, metal above, size, space, enclosure below, enclosure above
VIAS = {
    "via1":    ("m1", "m2",  0.19, 0.29, 0.05, 0.05),
    "via2":    ("m2", "m3",  0.19, 0.29, 0.05, 0.05),
    "via3":    ("m3", "m4",  0.19, 0.29, 0.05, 0.05),
    "via4":    ("m4", "m5",  0.19, 0.29, 0.05, 0.05),
    "topvia1": ("m5", "tm1", 0.42, 0.42, 0.10, 0.42),
}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    # -----------------------------------------------------------------------
    # Vias and wires
    # -----------------------------------------------------------------------
    def via1(self, cell, x, y):
        self.box(cell, "m1", x - 0.155, y - 0.195, x + 0.155, y + 0.195)
        self.square(cell, "via1", x, y, VIA)
        self.square(cell, "m2", x, y, PAD)

    def via2(self, cell, x, y):
        self.square(cell, "m2", x, y, PAD)
        self.square(cell, "via2", x, y, VIA)
        self.square(cell, "m3", x, y, PAD)

    def stack(self, cell, x, y):
        self.via1(cell, x, y)
        self.via2(cell, x, y)

    def vias(self, cell, via, x1, y1, x2, y2):
        """An array of one via filling a box, with both metals over the box."""
        lower, upper, size, space, inset_lower, inset_upper = VIAS[via]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        inset = max(inset_lower, inset_upper)
        self.box(cell, lower, x1 + inset - inset_lower, y1 + inset - inset_lower,
                 x2 - inset + inset_lower, y2 - inset + inset_lower)
        self.box(cell, upper, x1 + inset - inset_upper, y1 + inset - inset_upper,
                 x2 - inset + inset_upper, y2 - inset + inset_upper)
        half = size / 2
        pitch = size + space
        for x in spaced(x1 + inset + half, x2 - inset - half, pitch):
            for y in spaced(y1 + inset + half, y2 - inset - half, pitch):
                self.square(cell, via, x, y, size)

    def via_stack(self, cell, bottom, top, x1, y1, x2, y2):
        """Via arrays over one box from metal bottom up to metal top."""
        order = ["m1", "m2", "m3", "m4", "m5", "tm1"]
        for lower in order[order.index(bottom):order.index(top)]:
            via = next(name for name, spec in VIAS.items() if spec[0] == lower)
            self.vias(cell, via, x1, y1, x2, y2)

    def hwire(self, cell, y, x1, x2, layer="m2"):
        x1, x2 = sorted((x1, x2))
        self.box(cell, layer, x1 - WIRE / 2, y - WIRE / 2, x2 + WIRE / 2, y + WIRE / 2)

    def vwire(self, cell, x, y1, y2, layer="m3"):
        y1, y2 = sorted((y1, y2))
        self.box(cell, layer, x - WIRE / 2, y1 - WIRE / 2, x + WIRE / 2, y2 + WIRE / 2)

    def pin(self, cell, layer, name, x, y):
        half = WIRE / 2
        box = db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        cell.shapes(self.layout.layer(*PIN[layer])).insert(box)
        self.label(cell, layer, name, x, y)

    def label(self, cell, layer, name, x, y):
        cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    # -----------------------------------------------------------------------
    # Tap ring
    # -----------------------------------------------------------------------
    def ring(self, cell, x1, y1, x2, y2, p_type):
        """Tap ring whose inner edge is the box (x1, y1, x2, y2)."""
        outer = (x1 - RING, y1 - RING, x2 + RING, y2 + RING)
        sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
                 (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
        for side in sides:
            self.box(cell, "activ", *side)
        inset = 0.1
        self.box(cell, "m1", outer[0] + inset, outer[1] + inset, outer[2] - inset, y1 - inset)
        self.box(cell, "m1", outer[0] + inset, y2 + inset, outer[2] - inset, outer[3] - inset)
        self.box(cell, "m1", outer[0] + inset, y1 - inset, x1 - inset, y2 + inset)
        self.box(cell, "m1", x2 + inset, y1 - inset, outer[2] - inset, y2 + inset)
        middle = RING / 2
        for y in (y1 - middle, y2 + middle):
            for x in spaced(outer[0] + 0.3, outer[2] - 0.3, 0.6):
                self.square(cell, "cont", x, y, CONT)
        for x in (x1 - middle, x2 + middle):
            for y in spaced(y1 + 0.3, y2 - 0.3, 0.6):
                self.square(cell, "cont", x, y, CONT)
        if p_type:
            self.box(cell, "psd", outer[0] - 0.1, outer[1] - 0.1, outer[2] + 0.1, y1 + 0.1)
            self.box(cell, "psd", outer[0] - 0.1, y2 - 0.1, outer[2] + 0.1, outer[3] + 0.1)
            self.box(cell, "psd", outer[0] - 0.1, y1 - 0.1, x1 + 0.1, y2 + 0.1)
            self.box(cell, "psd", x2 - 0.1, y1 - 0.1, outer[2] + 0.1, y2 + 0.1)
        return {"left": x1 - middle, "right": x2 + middle, "bottom": y1 - middle, "top": y2 + middle}


def spaced(start, stop, step):
    count = int((stop - start) / step) + 1
    if count < 2:
        return [(start + stop) / 2]
    step = (stop - start) / (count - 1)
    return [snap(start + i * step) for i in range(count)]


# ---------------------------------------------------------------------------
# Device units
# ---------------------------------------------------------------------------
class Unit:
    """One kit device in a named cell, with its gate strap and contacts."""

    def __init__(self, drawing, name, device, w, l, ng, dummy=False, gate_below=False):
        self.cell = drawing.layout.create_cell(name)
        pcell = drawing.pcell(device, w=w, l=l, ng=str(ng))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))

        activ = db.Region(pcell.begin_shapes_rec(drawing.index["activ"])).bbox().to_dtype(0.001)
        self.width, self.height = activ.width(), activ.height()
        strips = db.Region(pcell.begin_shapes_rec(drawing.index["m1"]))
        self.strips = sorted(box.center().x * 0.001 for box in (s.bbox() for s in strips.each()))
        gates = db.Region(pcell.begin_shapes_rec(drawing.index["poly"]))
        gates = sorted((box.left * 0.001, box.right * 0.001) for box in (g.bbox() for g in gates.each()))
        self.gate_x = (gates[0][0] + gates[-1][1]) / 2

        # gate strap beyond the diffusion end
        sign = -1 if gate_below else 1
        edge = 0.0 if gate_below else self.height
        self.pad_y = edge + sign * 0.35
        drawing.box(self.cell, "poly", gates[0][0], edge + sign * 0.10, gates[-1][1], edge + sign * 0.60)
        contacts = [x for first, last in gates for x in spaced(first + 0.15, last - 0.15, 0.40)]
        contacts = sorted(set(contacts))
        for x in contacts:
            drawing.square(self.cell, "cont", x, self.pad_y, CONT)
        drawing.box(self.cell, "m1", contacts[0] - 0.13, self.pad_y - 0.13, contacts[-1] + 0.13, self.pad_y + 0.13)

        # dummy: gate, source and drain in one piece of Metal1
        if dummy:
            for x in self.strips:
                drawing.box(self.cell, "m1", x - 0.08, edge, x + 0.08, self.pad_y + sign * 0.13)
            drawing.box(self.cell, "m1", self.strips[0] - 0.08, self.pad_y - 0.13,
                        self.strips[-1] + 0.08, self.pad_y + 0.13)


class Resistor:
    """One kit resistor in a named cell, with the boxes of its two heads."""

    def __init__(self, drawing, name, device, **params):
        self.cell = drawing.layout.create_cell(name)
        pcell = drawing.pcell(device, **params)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
        heads = db.Region(pcell.begin_shapes_rec(drawing.index["m1"])).merged()
        boxes = sorted((box.to_dtype(drawing.layout.dbu) for box in (h.bbox() for h in heads.each())),
                       key=lambda box: box.bottom)
        self.bottom, self.top = boxes[0], boxes[-1]
        body = db.Region(pcell.begin_shapes_rec(drawing.layout.layer(128, 0))).bbox()
        self.body = body.to_dtype(drawing.layout.dbu)


# ---------------------------------------------------------------------------
# Rows of units
# ---------------------------------------------------------------------------
ROW_GAP = 1.00   # diffusion gap between units of a row


class Row:
    """Units side by side from x; a mirrored unit is flipped about its own axis."""

    def __init__(self, x, y, units, mirrored=()):
        y = snap(y)
        self.places = []
        for n, unit in enumerate(units):
            if n in mirrored:
                trans = db.DTrans(db.DTrans.M90, db.DVector(snap(x + unit.width), y))
                strips = [snap(x + unit.width - s) for s in unit.strips]
                gate = snap(x + unit.width - unit.gate_x)
            else:
                trans = db.DTrans(db.DVector(snap(x), y))
                strips = [snap(x + s) for s in unit.strips]
                gate = snap(x + unit.gate_x)
            self.places.append({"unit": unit, "trans": trans, "strips": strips, "gate": gate})
            x += unit.width + ROW_GAP
        self.y = y
        self.height = units[0].height
        self.left = self.places[0]["strips"][0] - 0.15
        self.right = x - ROW_GAP

    @classmethod
    def centred(cls, y, units, mirrored=()):
        """A row centred on x = 0."""
        width = sum(unit.width for unit in units) + ROW_GAP * (len(units) - 1)
        return cls(-width / 2, y, units, mirrored)

    def insert(self, cell):
        for place in self.places:
            cell.insert(db.DCellInstArray(place["unit"].cell.cell_index(), place["trans"]))


def connect(drawing, cell, row, index, terminal, y):
    """Via from a source or drain strip of a unit to the track at y."""
    strips = row.places[index]["strips"]
    for x in (strips[::2] if terminal == "source" else strips[1::2]):
        drawing.via1(cell, x, row.y + y)


def gate_stub(drawing, cell, row, index, y):
    """Metal1 from a unit's gate strap to the track at y, with its via."""
    place = row.places[index]
    x = place["gate"]
    drawing.box(cell, "m1", x - 0.15, row.y + place["unit"].pad_y, x + 0.15, row.y + y)
    drawing.via1(cell, x, row.y + y)


def tie_dummy(drawing, cell, row, index, y):
    for x in row.places[index]["strips"]:
        drawing.via1(cell, x, row.y + y)


def write(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
