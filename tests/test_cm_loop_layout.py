# ---------------------------------------------------------------------------
# test_cm_loop_layout.py    Pair centroids and reference resistors of cm_loop
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
GDS  = ROOT / "build" / "layout" / "cm_loop.gds"
TOP  = "cm_loop"

GRID  = 0.005         # placement grid of the layout script, um
ACTIV = (1, 0)
BODY  = (128, 0)      # PolyRes, the resistor body

PAIR     = {"sense": "cm_loop_sense", "reference": "cm_loop_reference", "dummy": "cm_loop_dummy"}
RESISTOR = "cm_loop_resistor"
RATIO    = 5          # reference units for each sense unit


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------
def load(path=GDS):
    assert path.is_file(), f"{path} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def placed(layout, cell_name, layer):
    """Every instance of a cell in the top cell: placed box on a layer and orientation."""
    top = layout.cell(TOP)
    index = layout.layer(*layer)
    found = []
    for instance in top.each_inst():
        if instance.cell.name == cell_name:
            trans = instance.dcplx_trans
            found.append({"box": trans * instance.cell.dbbox_per_layer(index),
                          "orientation": (round(trans.angle) % 360, trans.is_mirror())})
    return found


def pair_units(layout):
    return {role: placed(layout, name, ACTIV) for role, name in PAIR.items()}


def centroid(units):
    points = [unit["box"].center() for unit in units]
    return db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


# ---------------------------------------------------------------------------
# Resistor strings
# ---------------------------------------------------------------------------
def strings(layout):
    """The resistor units of each string, followed through their Metal1 and Metal2 links."""
    units = placed(layout, RESISTOR, BODY)
    top = layout.cell(TOP)
    area = db.DBox()
    for unit in units:
        area += unit["box"]
    area = db.Region(area.enlarged(1.5, 1.5).to_itype(layout.dbu))
    m1 = (db.Region(top.begin_shapes_rec(layout.layer(8, 0))) & area).merged()
    m2 = (db.Region(top.begin_shapes_rec(layout.layer(10, 0))) & area).merged()
    via1 = db.Region(top.begin_shapes_rec(layout.layer(19, 0))) & area

    # nets of Metal1 joined through Metal2 where vias land on both
    pieces = list(m1.each())
    parent = list(range(len(pieces)))

    def root(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for wire in m2.each():
        landed = [n for n, piece in enumerate(pieces)
                  if not (db.Region(piece) & db.Region(wire) & via1).is_empty()]
        for n in landed[1:]:
            parent[root(n)] = root(landed[0])

    def net_at(box):
        probe = db.Region(db.Box(box.to_itype(layout.dbu)))
        for n, piece in enumerate(pieces):
            if not (db.Region(piece) & probe).is_empty():
                return root(n)
        return None

    # Each unit's two ends are its body's edges, probed just beyond them.
    ends = []
    for unit in units:
        box = unit["box"]
        below = db.DBox(box.left + 0.2, box.bottom - 0.3, box.right - 0.2, box.bottom - 0.2)
        above = db.DBox(box.left + 0.2, box.top + 0.2, box.right - 0.2, box.top + 0.3)
        ends.append((net_at(below), net_at(above)))

    # Units sharing an end net belong to one string.
    group = list(range(len(units)))

    def find(n):
        while group[n] != n:
            n = group[n]
        return n

    for a in range(len(units)):
        for b in range(a + 1, len(units)):
            if set(ends[a]) & set(ends[b]) - {None}:
                group[find(b)] = find(a)
    result = {}
    for n, unit in enumerate(units):
        result.setdefault(find(n), []).append(unit)
    return sorted(result.values(), key=lambda members: min(u["box"].left for u in members))


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def pair_faults(units):
    sense, reference = units["sense"], units["reference"]
    if not sense or not reference:
        return ["no sense or no reference units"]
    faults = []
    if len(reference) != RATIO * len(sense):
        faults.append(f"{len(reference)} reference units for {len(sense)} sense units, not {RATIO}:1")
    offset = centroid(reference) - centroid(sense)
    if abs(offset.x) > GRID or abs(offset.y) > GRID:
        faults.append(f"reference centroid is ({offset.x:.3f}, {offset.y:.3f}) um from the sense centroid")
    sizes = {(round(u["box"].width(), 3), round(u["box"].height(), 3)) for u in sense + reference}
    if len(sizes) != 1:
        faults.append(f"pair units of {len(sizes)} sizes: {sorted(sizes)}")
    return faults


def pair_dummy_faults(units):
    column = sorted(((unit["box"].center().y, role) for role, found in units.items() for unit in found))
    if not column:
        return ["no pair units"]
    return [f"the pair column ends in a {role} unit at its {end}"
            for end, (_, role) in (("bottom", column[0]), ("top", column[-1])) if role != "dummy"]


def resistor_faults(found):
    if len(found) != 2:
        return [f"{len(found)} resistor strings, not two"]
    first, second = found
    faults = []
    if len(first) != len(second):
        faults.append(f"strings of {len(first)} and {len(second)} units")
    units = first + second
    sizes = {(round(u["box"].width(), 3), round(u["box"].height(), 3)) for u in units}
    if len(sizes) != 1:
        faults.append(f"resistor units of {len(sizes)} sizes: {sorted(sizes)}")
    orientations = {u["orientation"] for u in units}
    if len(orientations) != 1:
        faults.append(f"resistor units in {len(orientations)} orientations: {sorted(orientations)}")
    if len({round(u["box"].bottom, 3) for u in units}) != 1:
        faults.append("resistor units are not in one row")
    offset = centroid(first) - centroid(second)
    if abs(offset.x) > GRID or abs(offset.y) > GRID:
        faults.append(f"the strings' centroids are ({offset.x:.3f}, {offset.y:.3f}) um apart")
    return faults


# ---------------------------------------------------------------------------
# The built layout
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built():
    return load()


def test_pair_centroids_coincide(built):
    assert pair_faults(pair_units(built)) == []


def test_pair_column_ends_in_dummies(built):
    assert pair_dummy_faults(pair_units(built)) == []


def test_reference_resistors_match_side_by_side(built):
    assert resistor_faults(strings(built)) == []


# ---------------------------------------------------------------------------
# Damaged copies of the built layout
# ---------------------------------------------------------------------------
def instances(layout, name):
    return [instance for instance in layout.cell(TOP).each_inst() if instance.cell.name == name]


def test_moved_sense_unit_is_caught():
    layout = load()
    sense = instances(layout, PAIR["sense"])[0]
    sense.dcplx_trans = db.DCplxTrans(db.DVector(0.0, 4.0)) * sense.dcplx_trans
    assert pair_faults(pair_units(layout))


def test_dropped_dummy_is_caught():
    layout = load()
    instances(layout, PAIR["dummy"])[0].delete()
    assert pair_dummy_faults(pair_units(layout))


def test_flipped_resistor_unit_is_caught():
    layout = load()
    instance = instances(layout, RESISTOR)[3]
    centre = instance.dbbox().center()
    instance.dcplx_trans = (db.DCplxTrans(1.0, 180, True, centre - db.DPoint(0, 0))
                            * db.DCplxTrans(db.DPoint(0, 0) - instance.cell.dbbox().center()))
    assert resistor_faults(strings(layout))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError):
        load(tmp_path / "cm_loop.gds")
