# ---------------------------------------------------------------------------
# test_output_stage_layout.py    Mirror and centre line of the drawn output stage
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).parent.parent
GDS    = ROOT / "build" / "layout" / "output_stage.gds"
TOP    = "output_stage"
PREFIX = "output_stage_"

GRID = 0.005          # placement grid of the layout script, um

HALF_DEVICES = ("output_p", "floating_p", "clamp_p", "output_n", "floating_n", "clamp_n",
                "zero_p", "zero_n", "miller_p", "miller_n")
REFERENCES   = ("reference_p1", "reference_p2", "reference_ps", "reference_ns",
                "reference_n2", "reference_n1", "reference_clamp_p", "reference_clamp_n")
MIRROR_AXIS  = db.DCplxTrans(db.DTrans.M90)


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------
def load(path=GDS):
    assert path.is_file(), f"{path} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def units(layout):
    """Every device unit under the top cell: name, placed box and transformation."""
    names = set(HALF_DEVICES + REFERENCES)
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            placed = trans * instance.dcplx_trans
            name = instance.cell.name.removeprefix(PREFIX)
            if instance.cell.name.startswith(PREFIX) and name in names:
                found.append({"name": name, "box": placed * instance.cell.dbbox(), "trans": placed})
            else:
                walk(instance.cell, placed)

    walk(layout.cell(TOP), db.DCplxTrans())
    return found


def centre_line(layout):
    return layout.cell(TOP).dbbox().center().x


def orientation(trans):
    return round(trans.angle) % 360, trans.is_mirror()


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def presence_faults(found):
    present = {unit["name"] for unit in found}
    return [f"no {name} unit in the layout" for name in HALF_DEVICES + REFERENCES if name not in present]


def mirror_faults(found, axis):
    faults = []
    left = [unit for unit in found if unit["box"].center().x < axis - GRID]
    right = [unit for unit in found if unit["box"].center().x > axis + GRID]
    for unit in left:
        centre = unit["box"].center()
        image = db.DPoint(2 * axis - centre.x, centre.y)
        expected = orientation(MIRROR_AXIS * unit["trans"])
        matches = [other for other in right if other["name"] == unit["name"]
                   and abs(other["box"].center().x - image.x) <= GRID
                   and abs(other["box"].center().y - image.y) <= GRID]
        if not matches:
            faults.append(f"{unit['name']} at ({centre.x:.3f}, {centre.y:.3f}) has no image in the outn half")
            continue
        other = matches[0]
        if (abs(other["box"].width() - unit["box"].width()) > GRID
                or abs(other["box"].height() - unit["box"].height()) > GRID):
            faults.append(f"{unit['name']} at ({centre.x:.3f}, {centre.y:.3f}) differs in size from its image")
        if orientation(other["trans"]) != expected:
            faults.append(f"{unit['name']} at ({centre.x:.3f}, {centre.y:.3f}) is not mirrored in its image")
    if len(left) != len(right):
        faults.append(f"{len(left)} units left of the centre line, {len(right)} right of it")
    return faults


def centroid_faults(found, axis):
    faults = []
    for name in REFERENCES:
        centres = [unit["box"].center() for unit in found if unit["name"] == name]
        if not centres:
            continue
        offset = sum(point.x for point in centres) / len(centres) - axis
        if abs(offset) > GRID:
            faults.append(f"centroid of {name} is {offset:.3f} um from the centre line")
    return faults


# ---------------------------------------------------------------------------
# The built layout
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built():
    layout = load()
    return units(layout), centre_line(layout)


def test_every_device_is_drawn(built):
    found, _ = built
    assert presence_faults(found) == []


def test_halves_mirror_each_other(built):
    found, axis = built
    assert mirror_faults(found, axis) == []


def test_references_on_centre_line(built):
    found, axis = built
    assert centroid_faults(found, axis) == []


# ---------------------------------------------------------------------------
# Damaged copies of the built layout
# ---------------------------------------------------------------------------
def flattened(layout):
    """The top cell with the halves flattened, so that one unit can be moved alone."""
    top = layout.cell(TOP)
    for instance in list(top.each_inst()):
        if instance.cell.name.removeprefix(PREFIX) not in HALF_DEVICES + REFERENCES:
            instance.flatten(1)
    return top


def top_instances(layout, name):
    return [instance for instance in layout.cell(TOP).each_inst() if instance.cell.name == PREFIX + name]


def test_shifted_capacitor_is_caught():
    layout = load()
    flattened(layout)
    instance = top_instances(layout, "miller_n")[0]
    instance.transform(db.DTrans(db.DVector(0.5, 0)))
    assert mirror_faults(units(layout), centre_line(layout))


def test_unmirrored_unit_is_caught():
    layout = load()
    flattened(layout)
    instance = max(top_instances(layout, "output_p"), key=lambda i: i.dbbox().center().x)
    box = instance.dbbox()
    instance.transform(db.DCplxTrans(box.center() - db.DPoint(0, 0)) * MIRROR_AXIS
                       * db.DCplxTrans(db.DPoint(0, 0) - box.center()))
    assert any("not mirrored" in fault for fault in mirror_faults(units(layout), centre_line(layout)))


def test_reference_off_centre_is_caught():
    layout = load()
    flattened(layout)
    instance = top_instances(layout, "reference_p1")[0]
    instance.transform(db.DTrans(db.DVector(0.5, 0)))
    assert centroid_faults(units(layout), centre_line(layout))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError):
        load(tmp_path / "output_stage.gds")
