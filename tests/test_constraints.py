from pathlib import Path

import pytest

from meas import bit_input_delays

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_converter_constraints():
    windows = bit_input_delays(ROOT / "flow/radix/constraint.sdc")
    assert windows["odd"].earliest == pytest.approx(0.8e-9, abs=1e-15)
    assert windows["odd"].latest == pytest.approx(6.0e-9, abs=1e-15)
    assert windows["odd"].rising
    assert windows["even"].earliest == pytest.approx(0.8e-9, abs=1e-15)
    assert windows["even"].latest == pytest.approx(6.0e-9, abs=1e-15)
    assert not windows["even"].rising


def test_inline_ports_and_one_delay_for_both_limits():
    windows = bit_input_delays(CASES / "constraint_inline.sdc")
    assert windows["odd"] == pytest.approx((1.0e-9, 3.5e-9, True), abs=1e-15)
    assert windows["even"] == pytest.approx((2.0e-9, 2.0e-9, False), abs=1e-15)


@pytest.mark.parametrize("name, message", [
    ("constraint_missing.sdc", "cannot read"),
    ("empty.txt", "no -min"),
    ("constraint_garbled_delay.sdc", "is not a number"),
    ("constraint_no_min.sdc", "bits\\[12\\] has no -min"),
    ("constraint_min_above_max.sdc", "-min 4.8 above -max 4.5"),
    ("constraint_wrong_edge.sdc", "falling edge"),
])
def test_refusals(name, message):
    with pytest.raises(ValueError, match=message):
        bit_input_delays(CASES / name)
