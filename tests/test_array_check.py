import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
UNITS = ["--model", "sky130_fd_pr__nfet_01v8_lvt", "--w", "2", "--l", "1"]


def check(path, *options):
    result = subprocess.run([sys.executable, ROOT / "tools/array_check.py", path, *(options or UNITS)],
                            capture_output=True, text=True)
    offset = re.search(r"^array_offset_nm = (\S+)$", result.stdout, re.M)
    return result.returncode, result.stdout, float(offset[1]) if offset else None


def test_centred_array_passes():
    status, output, offset = check(CASES / "array_centred_ext.txt")
    assert (status, offset) == (0, 0.0)
    assert output.splitlines()[:3] == ["a_378_5454#/a_4588_5480# 2 0.0", "dummy 2 0.0", "inp/a_1202_5480# 2 0.0"]


def test_one_unit_moved_gives_half_its_shift():
    status, output, offset = check(CASES / "array_one_off_ext.txt")
    assert (status, offset) == (1, 50.0)
    assert "inp/a_1202_5480# 2 50.0" in output


@pytest.mark.parametrize("name", ["array_two_off_ext.txt", "array_two_off_reversed_ext.txt"])
def test_larger_of_two_offsets_reported(name):
    assert check(CASES / name)[::2] == (1, 70.0)


def test_other_size_finds_no_array():
    status, output, offset = check(CASES / "array_centred_ext.txt", *UNITS[:3], "3", *UNITS[4:])
    assert (status, offset) == (1, None)
    assert "no array" in output


@pytest.mark.parametrize("name", ["no_such.ext", "empty.txt", "array_garbled_ext.txt"])
def test_unreadable_input_fails(name):
    status, output, offset = check(CASES / name)
    assert (status, offset) == (1, None)


# DRAWN STAGE
def test_drawn_array_centred_and_swap_caught(tmp_path):
    require("magic")
    require("patch")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    shutil.copytree(ROOT / "tools", tmp_path / "tools")
    shutil.copy(ROOT / "Makefile", tmp_path)
    make = ["make", "-B", "array_check", f"PYTHON={sys.executable}"]

    result = subprocess.run(make, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "array_offset_nm = 0.0" in result.stdout

    with open(ROOT / "tests/faults/array_swap.patch") as patch:
        subprocess.run(["patch", "-p1"], cwd=tmp_path, stdin=patch, check=True, capture_output=True)
    result = subprocess.run(make, cwd=tmp_path, capture_output=True, text=True)
    offset = re.search(r"^array_offset_nm = (\S+)$", result.stdout, re.M)
    assert result.returncode != 0 and offset and float(offset[1]) > 100, result.stdout + result.stderr
