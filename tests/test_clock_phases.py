import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/clock_phases_check.sp"

# LIMITS OF THE PHASES AT TT
LEAST = {"gap_odd_even": 0.3, "gap_even_odd": 0.3, "odd_to_th": 0.2, "latch_odd_delay": 0.2,
         "latch_even_delay": 0.2, "latch_odd_lead": 0.0, "latch_even_lead": 0.0}
MOST = {"latch_odd_delay": 0.6, "latch_even_delay": 0.6, "th_fall_ps": 100.0}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("clock")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = DECK.read_text().replace("/opt/pdk", pdk).replace("cells/clock_phases.spice",
                                                             str(ROOT / "cells/clock_phases.spice"))
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_every_figure_measured(figures):
    for name in list(LEAST) + list(MOST):
        assert name in figures, f"{name} was not measured"


@pytest.mark.parametrize("name", sorted(LEAST))
def test_least(figures, name):
    assert figures[name] >= LEAST[name]


@pytest.mark.parametrize("name", sorted(MOST))
def test_most(figures, name):
    assert figures[name] <= MOST[name]
