import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from merge_extracted import Garbled, merge  # noqa: E402


def instances(text):
    return [line for line in text.splitlines() if line and not line.startswith((".", "*"))]


def test_parallel_units_merge_and_shorted_dummies_drop():
    merged = merge((CASES / "extracted_units.spice").read_text())
    assert merged == (CASES / "extracted_units_merged.spice").read_text()


def test_units_drawn_either_way_round_give_mirrored_junctions():
    merged = merge((CASES / "extracted_units_reversed.spice").read_text())
    assert instances(merged) == ["X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 "
                                 "ad=0.486667 pd=3.72 as=0.686667 ps=5.38667"]


def test_merged_devices_take_the_schematic_names_and_drains():
    schematic = (CASES / "extracted_units_schematic.spice").read_text()
    merged = merge((CASES / "extracted_units_reversed.spice").read_text(), schematic)
    assert instances(merged) == ["XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 "
                                 "ad=0.686667 pd=5.38667 as=0.486667 ps=3.72"]
    merged = merge((CASES / "extracted_units.spice").read_text(), schematic)
    assert instances(merged)[:2] == [
        "XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 mult=3 ad=0.686667 pd=5.38667 as=0.486667 ps=3.72",
        "XMp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58"]


def test_units_of_other_width_stay_apart():
    merged = merge((CASES / "extracted_unequal_w.spice").read_text())
    devices = [line for line in instances(merged) if line.startswith("X")]
    assert len(devices) == 2
    assert {re.search(r" w=(\S+)", line)[1] for line in devices} == {"2", "1"}
    assert not any(" m=" in line for line in devices)


def test_every_m_has_equal_mult():
    for case in ("extracted_units.spice", "extracted_unequal_w.spice"):
        for line in instances(merge((CASES / case).read_text())):
            m, mult = re.search(r" m=(\d+)", line), re.search(r" mult=(\d+)", line)
            assert bool(m) == bool(mult)
            if m:
                assert m[1] == mult[1]


def test_every_capacitor_is_kept():
    source = (CASES / "extracted_units.spice").read_text()
    merged = merge(source)
    assert [line for line in instances(merged) if line.startswith("C")] == ["Cw0 in vss 1.5e-15", "Cw1 in out 2e-16"]


@pytest.mark.parametrize("case", ["extracted_garbled.spice", "extracted_no_length.spice", "empty.txt"])
def test_garbled_netlist_is_refused(case):
    with pytest.raises(Garbled):
        merge((CASES / case).read_text())


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "merge_extracted.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()


def test_missing_schematic_fails(tmp_path):
    result = run(CASES / "extracted_units.spice", tmp_path / "merged.spice", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()


def test_garbled_netlist_fails_and_writes_nothing(tmp_path):
    result = run(CASES / "extracted_garbled.spice", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    result = run(CASES / "extracted_units.spice", tmp_path / "out" / "merged.spice")
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "out" / "merged.spice").read_text()
    assert written.endswith((CASES / "extracted_units_merged.spice").read_text())
