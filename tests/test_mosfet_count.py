from pathlib import Path

import pytest

from tools.mosfet_count import mosfets

CASES = Path(__file__).resolve().parent / "cases"


def test_counts_through_every_level():
    # three buffers of five, one inverter of two, one load; m=4 is one instance
    assert mosfets(CASES / "count_deck.sp") == 3 * 5 + 2 + 1


def test_undefined_subcircuit_fails():
    with pytest.raises(ValueError, match="schmitt"):
        mosfets(CASES / "count_undefined.sp")


def test_missing_include_fails():
    with pytest.raises(FileNotFoundError):
        mosfets(CASES / "count_missing_include.sp")
