import subprocess
from pathlib import Path

import klayout.db as db

from test_tile_check import PYTHON, write_cell

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, comparator):
    stage = write_cell(tmp_path / "stage.gds", "stage", (0, 0, 20, 30), [])
    return subprocess.run([PYTHON, ROOT / "tools/column.py", stage, comparator, tmp_path / "column.gds",
                           tmp_path / "column.png"], capture_output=True, text=True)


def test_fourteen_tiles_abut(tmp_path):
    # the comparator's box is away from its origin, so only its box may set its place
    comparator = write_cell(tmp_path / "comparator.gds", "comparator", (100, 5, 110, 35), [])
    result = run(tmp_path, comparator)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["column_width_um = 30.00", "column_height_um = 420.00",
                                          "column_area_um2 = 12600"]

    layout = db.Layout()
    layout.read(str(tmp_path / "column.gds"))
    column = layout.top_cell()
    assert column.name == "column" and column.child_instances() == 28
    assert column.dbbox() == db.DBox(0, 0, 30, 420)
    assert (tmp_path / "column.png").stat().st_size > 0


def test_missing_comparator_fails(tmp_path):
    result = run(tmp_path, tmp_path / "none.gds")
    assert result.returncode == 1
    assert "no layout" in result.stdout
