import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from tile_check import abutment_box    # noqa: E402

PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# Port labels (net, x, y) in um. The comparator's box starts at (100, 5), so its sensep at
# y = 17 is level with the stage's at y = 12.
STAGE_BOX = (0, 0, 20, 30)
STAGE_LABELS = [("inp", 5, 0), ("inn", 8, 0), ("outp", 5, 30), ("outn", 8, 30),
                ("vss", 2, 0), ("vss", 2, 30), ("sensep", 20, 12)]
COMPARATOR_BOX = (100, 5, 110, 35)
COMPARATOR_LABELS = [("sensep", 100, 17), ("vdd", 104, 5), ("vdd", 104, 35)]


def write_cell(path, name, box, labels, boundary=True):
    """A cell with met1 inside its prBoundary, or filling the box where it has none."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(235, 4)).insert(db.DBox(*box))
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(*box).enlarged(-1 if boundary else 0))
    for net, x, y in labels:
        cell.shapes(layout.layer(70, 5)).insert(db.DText(net, x, y))
    layout.write(str(path))
    return path


def check(tmp_path, stage_labels=STAGE_LABELS, comparator_box=COMPARATOR_BOX, boundary=True):
    stage = write_cell(tmp_path / "stage.gds", "stage", STAGE_BOX, stage_labels, boundary)
    comparator = write_cell(tmp_path / "comparator.gds", "comparator", comparator_box, COMPARATOR_LABELS, boundary)
    result = subprocess.run([PYTHON, ROOT / "tools/tile_check.py", stage, comparator], capture_output=True, text=True)
    count = re.search(r"^tile_violations = (\d+)$", result.stdout, re.M)
    return result.returncode, int(count[1]) if count else None, result.stdout


def moved(net, dx, dy):
    return [(name, x + dx, y + dy) if name == net else (name, x, y) for name, x, y in STAGE_LABELS]


@pytest.mark.parametrize("boundary", [True, False])
def test_good_tile_passes(tmp_path, boundary):
    assert check(tmp_path, boundary=boundary)[:2] == (0, 0)


def test_boundary_sets_the_edges_over_overhanging_metal():
    layout = db.Layout()
    cell = layout.create_cell("stage")
    cell.shapes(layout.layer(235, 4)).insert(db.DBox(*STAGE_BOX))
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(-1, -1, 21, 31))
    assert abutment_box(cell) == db.DBox(*STAGE_BOX)


@pytest.mark.parametrize("labels, message", [
    (moved("outp", 1, 0), "inp at x = 5.000 on the bottom edge has no outp above it"),
    (moved("sensep", 0, 1), "sensep at y = 13.000 on the stage's right edge, 12.000"),
    (STAGE_LABELS + [("track", 10, 15)], "track at (10.000, 15.000) is off the abutment box edge"),
])
def test_misplaced_label_caught(tmp_path, labels, message):
    status, count, output = check(tmp_path, labels)
    assert (status, count) == (1, 1)
    assert message in output


def test_unequal_heights_caught(tmp_path):
    status, count, output = check(tmp_path, comparator_box=(100, 5, 110, 36))
    assert status == 1
    assert "stage is 30.000 um high, comparator 31.000 um" in output


def test_missing_file_fails(tmp_path):
    write_cell(tmp_path / "stage.gds", "stage", STAGE_BOX, STAGE_LABELS)
    result = subprocess.run([PYTHON, ROOT / "tools/tile_check.py", tmp_path / "stage.gds", tmp_path / "none.gds"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no layout" in result.stdout
