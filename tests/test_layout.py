# ---------------------------------------------------------------------------
# test_layout.py    Common centroid and dummies of the drawn gm_core
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parent.parent
GDS  = ROOT / "build" / "layout" / "gm_core.gds"
SCRIPTS = sorted(path.name for path in (ROOT / "layout").glob("*.py") if path.name != "drawing.py")

GRID = 0.005          # placement grid of the layout script, um
ROW_GAP = 4.0         # wider gaps than this split a row, um
ACTIV = (1, 0)

MATCHED = [("A1", "A2", "B1", "B2"), ("tail_A", "tail_B"), ("casc_A", "casc_B")]


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------
def load(path=GDS):
    assert path.is_file(), f"{path} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def devices(layout):
    """Every unit of the script, by its cell name, as the box of its diffusion in um."""
    top = layout.top_cell()
    activ = layout.layer(*ACTIV)
    found = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        if cell.name.startswith("gm_core_") and not cell.name.startswith("gm_core_island"):
            box = cell.dbbox_per_layer(activ)
            placed = (iterator.dtrans() * iterator.inst_dtrans()) * box
            name = cell.name.removeprefix("gm_core_")
            found.setdefault(name, []).append(placed)
        iterator.next()
    return found


def centroid(boxes):
    centres = [box.center() for box in boxes]
    return db.DPoint(sum(p.x for p in centres) / len(centres), sum(p.y for p in centres) / len(centres))


def rows(found):
    """Units grouped into rows by height, then split at wide gaps."""
    by_height = {}
    for name, boxes in found.items():
        for box in boxes:
            by_height.setdefault(round(box.center().y, 2), []).append((box.left, box.right, name))
    result = []
    for members in by_height.values():
        members.sort()
        row = [members[0]]
        for previous, member in zip(members, members[1:]):
            if member[0] - previous[1] > ROW_GAP:
                result.append(row)
                row = []
            row.append(member)
        result.append(row)
    return result


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def centroid_faults(found):
    faults = []
    for group in MATCHED:
        missing = [name for name in group if name not in found]
        if missing:
            faults.append(f"no units named {', '.join(missing)}")
            continue
        centres = {name: centroid(found[name]) for name in group}
        first = centres[group[0]]
        for name in group[1:]:
            offset = centres[name] - first
            if abs(offset.x) > GRID or abs(offset.y) > GRID:
                faults.append(f"centroid of {name} is ({offset.x:.3f}, {offset.y:.3f}) um from {group[0]}")
    return faults


def dummy_faults(found):
    faults = []
    for row in rows(found):
        for end, (x, _, name) in (("left", row[0]), ("right", row[-1])):
            if not name.startswith("dummy"):
                faults.append(f"row with {name} at x = {x:.2f} um has no dummy at its {end} end")
    return faults


# ---------------------------------------------------------------------------
# The built layout
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built():
    return load()


def test_units_are_found(built):
    found = devices(built)
    assert {len(found.get(name, [])) for name in ("A1", "A2", "B1", "B2")} == {4}
    assert {len(found.get(name, [])) for name in ("tail_A", "tail_B", "casc_A", "casc_B")} == {2}
    assert len(found.get("switch_p", [])) == len(found.get("switch_n", [])) == 16


def test_centroids_coincide(built):
    assert centroid_faults(devices(built)) == []


def test_every_row_ends_in_dummies(built):
    found = devices(built)
    assert len(rows(found)) == 8
    assert dummy_faults(found) == []


# ---------------------------------------------------------------------------
# Damaged copies of the built layout
# ---------------------------------------------------------------------------
def island_instances(layout, name):
    top = layout.top_cell()
    return [instance for instance in top.each_inst() if instance.cell.name == name]


def test_translated_island_is_caught():
    layout = load()
    rotated = next(instance for instance in island_instances(layout, "gm_core_island_A")
                   if instance.dcplx_trans.angle == 180)
    box = rotated.cell.dbbox()
    placed = rotated.dbbox()
    rotated.dcplx_trans = db.DCplxTrans(placed.p1 - box.p1)
    faults = centroid_faults(devices(layout))
    assert any("A2" in fault for fault in faults)


def test_translated_tail_is_caught():
    layout = load()
    top = layout.top_cell()
    tail = next(instance for instance in top.each_inst() if instance.cell.name == "gm_core_tail_B")
    tail.dcplx_trans = db.DCplxTrans(db.DVector(1.0, 0.0)) * tail.dcplx_trans
    assert any("tail_B" in fault for fault in centroid_faults(devices(layout)))


def test_dropped_dummy_is_caught():
    layout = load()
    island = layout.cell("gm_core_island_B")
    dummies = [instance for instance in island.each_inst() if instance.cell.name == "gm_core_dummy_pair"]
    dummies[0].delete()
    assert dummy_faults(devices(layout))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError):
        load(tmp_path / "gm_core.gds")


# ---------------------------------------------------------------------------
# Layout scripts without the kit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("script", SCRIPTS)
def test_script_without_kit_root_names_it(script, tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = subprocess.run([sys.executable, f"layout/{script}", "--output", str(tmp_path / "out.gds")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert len(lines) == 1 and "PDK_ROOT" in lines[0]
    assert not (tmp_path / "out.gds").exists()
