# ---------------------------------------------------------------------------
# test_folded_cascode_layout.py    Centroids and mirrored choppers of the folded cascode
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).parent.parent
GDS    = ROOT / "build" / "layout" / "folded_cascode.gds"
PREFIX = "folded_cascode_"

GRID  = 0.005         # placement grid of the layout script, um
ACTIV = (1, 0)

MATCHED = {
    "sinks":              ("sink_1", "sink_2"),
    "fixed sources":      ("fixed_1", "fixed_2"),
    "controlled sources": ("controlled_1", "controlled_2"),
    "NMOS cascodes":      ("ncascode_1", "ncascode_2"),
    "PMOS cascodes":      ("pcascode_1", "pcascode_2"),
}
UNITS = {"sink_1": 4, "sink_2": 4, "fixed_1": 2, "fixed_2": 2, "controlled_1": 2, "controlled_2": 2,
         "ncascode_1": 2, "ncascode_2": 2, "pcascode_1": 2, "pcascode_2": 2}
SWITCHES = ("sink_switch_n", "sink_switch_p", "source_switch_n", "source_switch_p")


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------
def load(path=GDS):
    assert path.is_file(), f"{path} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def devices(layout):
    """Every unit instance of the top cell, by its cell name, as its diffusion box and mirror flag."""
    top = layout.top_cell()
    activ = layout.layer(*ACTIV)
    found = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith(PREFIX):
            trans = instance.dcplx_trans
            placed = trans * instance.cell.dbbox_per_layer(activ)
            found.setdefault(name.removeprefix(PREFIX), []).append((placed, trans.is_mirror()))
    return found


def centroid(placed):
    centres = [box.center() for box, _ in placed]
    return db.DPoint(sum(p.x for p in centres) / len(centres), sum(p.y for p in centres) / len(centres))


def centre_line(found):
    """x of the block's centre line, halfway across every switch unit and its dummies."""
    boxes = [box for name, placed in found.items() if "switch" in name for box, _ in placed]
    return (min(box.left for box in boxes) + max(box.right for box in boxes)) / 2


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def centroid_faults(found):
    faults = []
    for label, (first, second) in MATCHED.items():
        if first not in found or second not in found:
            faults.append(f"{label}: no units named {first} or {second}")
            continue
        offset = centroid(found[second]) - centroid(found[first])
        if abs(offset.x) > GRID or abs(offset.y) > GRID:
            faults.append(f"{label}: centroid of {second} is ({offset.x:.3f}, {offset.y:.3f}) um from {first}")
    return faults


def mirror_faults(found):
    """Every switch unit left of the centre line needs its mirror image on the right."""
    faults = []
    middle = centre_line(found)
    for name in SWITCHES:
        placed = found.get(name, [])
        left = [(box, mirror) for box, mirror in placed if box.center().x < middle]
        right = [(box, mirror) for box, mirror in placed if box.center().x > middle]
        if not left or len(left) != len(right):
            faults.append(f"{name}: {len(left)} units left of the centre line, {len(right)} right of it")
            continue
        for box, mirror in left:
            image = db.DBox(2 * middle - box.right, box.bottom, 2 * middle - box.left, box.top)
            partner = [other for other, other_mirror in right
                       if other_mirror != mirror and abs(other.left - image.left) <= GRID
                       and abs(other.bottom - image.bottom) <= GRID and abs(other.right - image.right) <= GRID]
            if not partner:
                faults.append(f"{name} at ({box.left:.3f}, {box.bottom:.3f}) um has no mirror image")
    return faults


# ---------------------------------------------------------------------------
# The built layout
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built():
    return load()


def test_units_are_found(built):
    found = devices(built)
    assert {name: len(found.get(name, [])) for name in UNITS} == UNITS
    assert {len(found.get(name, [])) for name in SWITCHES} == {4}


def test_centroids_coincide(built):
    assert centroid_faults(devices(built)) == []


def test_choppers_mirror_each_other(built):
    assert mirror_faults(devices(built)) == []


# ---------------------------------------------------------------------------
# Damaged copies of the built layout
# ---------------------------------------------------------------------------
def moved(layout, name, shift):
    top = layout.top_cell()
    instance = next(instance for instance in top.each_inst() if instance.cell.name == PREFIX + name)
    instance.dcplx_trans = db.DCplxTrans(shift) * instance.dcplx_trans


@pytest.mark.parametrize("name", [first for first, _ in MATCHED.values()])
def test_moved_unit_is_caught(name):
    layout = load()
    moved(layout, name, db.DVector(1.0, 0.0))
    assert any(name in fault for fault in centroid_faults(devices(layout)))


def test_moved_switch_is_caught():
    layout = load()
    moved(layout, "source_switch_p", db.DVector(0.0, 0.5))
    assert any("source_switch_p" in fault for fault in mirror_faults(devices(layout)))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        load(tmp_path / "folded_cascode.gds")
