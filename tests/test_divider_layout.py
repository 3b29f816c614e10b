# ---------------------------------------------------------------------------
# test_divider_layout.py    Centroids, mirror and dummies of the drawn divider
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
GDS  = ROOT / "build" / "layout" / "feedback_divider.gds"
TOP  = "feedback_divider"
UNIT_PREFIX = "feedback_divider_unit_"

GRID = 0.005          # placement grid of the layout script, um
BODY = (128, 0)       # PolyRes, the resistor body

COUNTS = {"upper_outer": 95, "upper_range_l": 100, "upper_range_h": 25,
          "lower_range_h": 25, "lower_range_l": 100, "lower_outer": 95}
MIRROR = {"upper_outer": "lower_outer", "upper_range_l": "lower_range_l", "upper_range_h": "lower_range_h"}
CENTRED = {
    "range H sense units": ("upper_range_h", "lower_range_h"),
    "range L section":     ("upper_range_l", "upper_range_h", "lower_range_h", "lower_range_l"),
    "upper outer section": ("upper_outer",),
    "lower outer section": ("lower_outer",),
}


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------
def load(path=GDS):
    assert path.is_file(), f"{path} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def units(layout):
    """Every unit instance of the top cell: section, placed body and orientation."""
    top = layout.cell(TOP)
    body = layout.layer(*BODY)
    found = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith(UNIT_PREFIX):
            trans = instance.dcplx_trans
            found.append({"section": name.removeprefix(UNIT_PREFIX),
                          "box": trans * instance.cell.dbbox_per_layer(body),
                          "orientation": (round(trans.angle) % 360, trans.is_mirror())})
    return found


def by_section(found):
    sections = {}
    for unit in found:
        sections.setdefault(unit["section"], []).append(unit["box"].center())
    return sections


def centroid(points):
    return db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


def pitches(found):
    """Column and row pitch of the array, from the spread of unit centres."""
    def smallest_step(values):
        values = sorted(set(round(v / GRID) * GRID for v in values))
        return min(b - a for a, b in zip(values, values[1:]))
    centres = [unit["box"].center() for unit in found]
    return smallest_step(p.x for p in centres), smallest_step(p.y for p in centres)


def array_centre(found):
    box = db.DBox()
    for unit in found:
        box += unit["box"]
    return box.center()


def rows(found):
    """Units by height, left to right, split at any gap wider than a pitch."""
    pitch_x, _ = pitches(found)
    by_height = {}
    for unit in found:
        by_height.setdefault(round(unit["box"].center().y, 2), []).append(unit)
    result = []
    for height in sorted(by_height):
        members = sorted(by_height[height], key=lambda unit: unit["box"].center().x)
        row = [members[0]]
        for previous, member in zip(members, members[1:]):
            if member["box"].center().x - previous["box"].center().x > 1.5 * pitch_x:
                result.append(row)
                row = []
            row.append(member)
        result.append(row)
    return result


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def count_faults(found):
    sections = by_section(found)
    return [f"{name} has {len(sections.get(name, []))} units, not {count}"
            for name, count in COUNTS.items() if len(sections.get(name, [])) != count]


def centroid_faults(found):
    sections = by_section(found)
    centre = array_centre(found)
    pitch_x, pitch_y = pitches(found)
    faults = []
    for label, names in CENTRED.items():
        points = [point for name in names for point in sections.get(name, [])]
        if not points:
            faults.append(f"no units in the {label}")
            continue
        offset = centroid(points) - centre
        if abs(offset.x) > pitch_x or abs(offset.y) > pitch_y:
            faults.append(f"centroid of the {label} is ({offset.x:.3f}, {offset.y:.3f}) um from the centre")
    return faults


def mirror_faults(found):
    sections = by_section(found)
    axis = array_centre(found).x
    faults = []
    for p_name, n_name in MIRROR.items():
        n_points = sections.get(n_name, [])
        for point in sections.get(p_name, []):
            image = db.DPoint(2 * axis - point.x, point.y)
            if not any(abs(q.x - image.x) <= GRID and abs(q.y - image.y) <= GRID for q in n_points):
                faults.append(f"{p_name} unit at ({point.x:.3f}, {point.y:.3f}) has no {n_name} unit at its image")
        if len(sections.get(p_name, [])) != len(n_points):
            faults.append(f"{p_name} and {n_name} differ in count")
    return faults


def dummy_faults(found):
    faults = []
    grouped = rows(found)
    for row in grouped:
        for end, unit in (("left", row[0]), ("right", row[-1])):
            if unit["section"] != "dummy":
                point = unit["box"].center()
                faults.append(f"row at y = {point.y:.2f} um ends at its {end} in {unit['section']}")
    width = max(len(row) for row in grouped)
    heights = sorted({round(row[0]["box"].center().y, 2) for row in grouped})
    for label, height in (("below", heights[0]), ("above", heights[-1])):
        outer = [row for row in grouped if round(row[0]["box"].center().y, 2) == height]
        if len(outer) != 1 or len(outer[0]) != width or any(u["section"] != "dummy" for u in outer[0]):
            faults.append(f"no whole dummy row {label} the array")
    return faults


def orientation_faults(found):
    orientations = {unit["orientation"] for unit in found}
    sizes = {(round(unit["box"].width(), 3), round(unit["box"].height(), 3)) for unit in found}
    faults = []
    if len(orientations) != 1:
        faults.append(f"units in {len(orientations)} orientations: {sorted(orientations)}")
    if len(sizes) != 1:
        faults.append(f"unit bodies of {len(sizes)} sizes: {sorted(sizes)}")
    return faults


# ---------------------------------------------------------------------------
# The built layout
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built():
    return units(load())


def test_section_counts(built):
    assert count_faults(built) == []
    assert len(by_section(built).get("dummy", [])) > 0


def test_centroids_at_array_centre(built):
    assert centroid_faults(built) == []


def test_halves_mirror_each_other(built):
    assert mirror_faults(built) == []


def test_rows_end_in_dummies_with_dummy_rows(built):
    assert dummy_faults(built) == []


def test_one_orientation(built):
    assert orientation_faults(built) == []


# ---------------------------------------------------------------------------
# Damaged copies of the built layout
# ---------------------------------------------------------------------------
def unit_instances(layout, section):
    top = layout.cell(TOP)
    return [instance for instance in top.each_inst() if instance.cell.name == UNIT_PREFIX + section]


def test_exchanged_units_are_caught():
    layout = load()
    sense = unit_instances(layout, "upper_range_h")[0]
    outer = unit_instances(layout, "upper_outer")[0]
    sense.dcplx_trans, outer.dcplx_trans = outer.dcplx_trans, sense.dcplx_trans
    found = units(layout)
    assert count_faults(found) == []
    assert centroid_faults(found) + mirror_faults(found)


def test_dropped_dummy_is_caught():
    layout = load()
    found = units(layout)
    row = next(row for row in rows(found) if row[1]["section"] != "dummy")
    end = row[0]["box"]
    for instance in unit_instances(layout, "dummy"):
        if instance.dbbox().contains(end.center()):
            instance.delete()
            break
    else:
        pytest.fail("no dummy found at the end of a row")
    assert dummy_faults(units(layout))


def test_rotated_unit_is_caught():
    layout = load()
    instance = unit_instances(layout, "lower_range_l")[0]
    centre = instance.dbbox().center()
    instance.dcplx_trans = (db.DCplxTrans(1.0, 90, False, centre - db.DPoint(0, 0))
                            * db.DCplxTrans(db.DPoint(0, 0) - instance.cell.dbbox().center()))
    assert orientation_faults(units(layout))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError):
        load(tmp_path / "feedback_divider.gds")
