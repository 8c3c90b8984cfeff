import subprocess
import sys
from pathlib import Path

import pytest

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


def wire_loads(text):
    """Farads of each capacitor to vss, by net."""
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and fields[2] in ("vss", "0"):
            assert fields[3].endswith("f"), line
            loads[fields[1]] = float(fields[3][:-1]) * 1e-15
    return loads


def test_top_level_carries_the_estimated_wire_loads():
    loads = wire_loads((ROOT / "cells/canter_slice.spice").read_text())
    for net in ("holdp", "holdn", "r1p_w", "r1n_w"):
        assert 1e-15 < loads[net] < 20e-15
    for net in ("track_odd", "track_even", "latch_odd", "latch_even", "vpb", "vpc", "vnb", "vnc"):
        assert loads[net] == pytest.approx(100e-15)


def test_abutting_nets_carry_no_estimated_load():
    # The stages and comparators abut, so their extracted netlists hold all of that wiring.
    top = wire_loads((ROOT / "cells/canter_slice.spice").read_text())
    fixture = wire_loads((ROOT / "benches/stage_fixture.inc").read_text())
    assert not [net for net in top if net.startswith("sense") or (net.startswith("r") and net[1:-3] not in ("", "1"))]
    assert not [net for net in fixture if "sense" in net or net.endswith(("_outp", "_outn"))]
    assert set(fixture) == {"track_odd", "track_even", "latch_odd", "latch_even", "vpb", "vpc", "vnb", "vnc"}


def test_front_end_decks_carry_the_top_level_loads():
    top = wire_loads((ROOT / "cells/canter_slice.spice").read_text())
    ac = wire_loads((ROOT / "benches/frontend_ac.sp").read_text())
    assert (ac["holdp"], ac["holdn"]) == (top["holdp"], top["holdn"])
    assert (ac["vi_outp"], ac["vi_outn"]) == (top["r1p_w"], top["r1n_w"])

    noise = wire_loads((ROOT / "benches/frontend_noise.sp").read_text())
    assert (noise["holdp"], noise["holdn"]) == (top["holdp"], top["holdn"])
    assert (noise["vi_outp"], noise["vi_outn"]) == (top["r1p_w"], top["r1n_w"])
    assert (noise["load_outp"], noise["load_outn"]) == (top["r1p_w"], top["r1n_w"])
    assert not [net for net in noise if net.startswith(("sense", "s1_out"))]

    sys.path.insert(0, str(ROOT / "benches"))
    import slice_sine
    front_end = wire_loads(slice_sine.FRONT_END)
    assert (front_end["holdp"], front_end["vip"], front_end["vin"]) == (top["holdp"], top["r1p_w"], top["r1n_w"])
    assert not [net for net in front_end if net.startswith(("sense", "s2", "s3"))]
