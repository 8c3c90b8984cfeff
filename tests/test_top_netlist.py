import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_top_level_is_current(tmp_path):
    target = tmp_path / "canter_slice.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/top_netlist.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "cells/canter_slice.spice").read_text()


def test_every_stage_has_its_comparator_and_bit():
    text = (ROOT / "cells/canter_slice.spice").read_text()
    for k in range(1, 15):
        assert f"Xstage{k} " in text and f"Xcomp{k} " in text
        assert f" b{14 - k} b{14 - k}_b comparator" in text
