import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import stage_spread

CASES = Path(__file__).parent / "cases"
RUN = CASES / "stage_spread"


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run, run / "spec" / "stage_gain"


# KNOWN ANSWER

def test_spread_of_ten_samples():
    table = stage_spread.spread(stage_spread.sample_figures(RUN, "tt"))
    expected = {
        ("fast", "gain"): (1.601, 0.0085765),
        ("fast", "offset_a"): (0.18892e-6, 2.954897e-6),
        ("fast", "threshold_a"): (0.00506e-6, 2.321437e-6),
        ("lowpower", "gain"): (1.599, 0.0210766),
        ("lowpower", "offset_a"): (-0.03038e-6, 1.262647e-6),
        ("lowpower", "threshold_a"): (0.28359e-6, 0.5735396e-6),
    }
    assert set(table) == set(expected)
    for key, (mean, sigma) in expected.items():
        assert table[key][0] == pytest.approx(mean, rel=1e-4, abs=1e-12), key
        assert table[key][1] == pytest.approx(sigma, rel=1e-4), key
        assert table[key][2] == 10


def test_samples_keep_their_order_and_sign():
    values = stage_spread.sample_figures(RUN, "tt")
    assert values["lowpower", "threshold_a"][0] == pytest.approx(-0.4920e-6)
    assert values["fast", "offset_a"][2] == pytest.approx(-5.1937e-6)
    assert values["fast", "gain"][9] == pytest.approx(1.608)


def test_corner_names_do_not_mix():
    # tt_hot_sample_1 sits beside the ten tt samples and must not be read as one of them
    values = stage_spread.sample_figures(RUN, "tt")
    assert values["fast", "gain"].max() < 2
    with pytest.raises(ValueError, match="expected 1 to 10"):
        stage_spread.sample_figures(RUN, "tt_hot")


def test_table_round_trip(tmp_path):
    table = stage_spread.spread(stage_spread.sample_figures(RUN, "tt"))
    stage_spread.write_spread(tmp_path / "spread.csv", table)
    assert stage_spread.read_spread(tmp_path / "spread.csv") == table
    written = stage_spread.read_spread(CASES / "stage_spread_table.csv")
    assert all(written[key] == pytest.approx(table[key]) for key in table)


# REFUSED INPUTS

@pytest.mark.parametrize("case, message", [
    ("stage_spread_garbled.log", "threshold_ua is not a finite number"),
    ("stage_spread_inf.log", "threshold_lowpower_ua is not a finite number"),
    ("stage_spread_no_offset.log", "no offset_lowpower_ua"),
    ("stage_spread_traceback.log", "is not 'name = number'"),
    ("empty.txt", "no gain_mode"),
])
def test_bad_sample_log_fails(tmp_path, case, message):
    run, folder = copied_run(tmp_path)
    shutil.copy(CASES / case, folder / "tt_sample_4" / "post.log")
    with pytest.raises(ValueError, match=message):
        stage_spread.sample_figures(run, "tt")


def test_missing_log_fails(tmp_path):
    run, folder = copied_run(tmp_path)
    (folder / "tt_sample_7" / "post.log").unlink()
    with pytest.raises(ValueError, match="no such figure log"):
        stage_spread.sample_figures(run, "tt")


@pytest.mark.parametrize("removed", ["tt_sample_1", "tt_sample_10"])
def test_missing_sample_fails(tmp_path, removed):
    run, folder = copied_run(tmp_path)
    shutil.rmtree(folder / removed)
    with pytest.raises(ValueError, match="expected 1 to 10"):
        stage_spread.sample_figures(run, "tt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no stage_gain runs"):
        stage_spread.sample_figures(tmp_path, "tt")


def test_one_sample_has_no_spread():
    with pytest.raises(ValueError, match="at least 2"):
        stage_spread.spread({("fast", "gain"): np.array([1.6])})


@pytest.mark.parametrize("case", ["stage_spread_table_short.csv", "stage_spread_table_garbled.csv",
                                  "stage_spread_table_repeated.csv", "stage_spread_table_negative.csv",
                                  "empty.txt", "stage_spread_table_absent.csv"])
def test_bad_table_fails(case):
    with pytest.raises(ValueError):
        stage_spread.read_spread(CASES / case)
