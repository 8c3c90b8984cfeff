from pathlib import Path

import pytest

from tools.device_units import unmultiplied

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
PROJECT = sorted(list((ROOT / "cells").glob("*.spice")) + list((ROOT / "benches").glob("*.sp"))
                 + list((ROOT / "benches").glob("*.inc")) + list((ROOT / "benches").glob("*.py")))


def test_finds_missing_and_unequal_mult():
    faults = unmultiplied((CASES / "units_missing_mult.spice").read_text())
    assert [(name, units, mult) for _, name, units, mult in faults] == [("XM2", 8, 1), ("XP1", 4, 2)]
    assert [number for number, *_ in faults] == [3, 4]


def test_continuation_after_an_inline_comment_counts():
    faults = unmultiplied((CASES / "units_commented_continuation.spice").read_text())
    assert [(number, name, units, mult) for number, name, units, mult in faults] == [(3, "XM2", 3, 1)]


def test_garbled_count_fails():
    with pytest.raises(ValueError, match="not a number"):
        unmultiplied((CASES / "units_garbled.spice").read_text())


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        unmultiplied((CASES / "no_such_netlist.spice").read_text())


def test_project_files_found():
    names = {path.name for path in PROJECT}
    assert {"stage.spice", "comparator.spice", "bias.spice", "stage_fixture.inc"} <= names


@pytest.mark.parametrize("path", PROJECT, ids=lambda path: path.name)
def test_every_multi_unit_mosfet_has_mult(path):
    assert unmultiplied(path.read_text()) == []
