import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_mismatch import draw_stages, read_table, summary, write_table  # noqa: E402
from tools import record_mismatch  # noqa: E402
from tools.stage_spread import read_spread  # noqa: E402

CASES = Path(__file__).parent / "cases"
RUN = CASES / "mismatch_run"
SPREAD = read_spread(CASES / "stage_spread_table.csv")
PARAMS = {"stage_gain": 1.58, "stage_offset_a": -1.5e-6, "stage_threshold_a": 0.4e-6}


# DRAWS

def test_draws_centre_and_spread():
    draws = np.array([draw_stages(PARAMS, SPREAD, "lowpower", seed) for seed in range(1, 21)])
    assert draws.shape == (20, 14, 3)
    columns = draws.reshape(-1, 3)
    centre = [1.58, -1.5e-6, 0.4e-6]
    sigma = [0.0210766, 1.262647e-6, 0.5735396e-6]
    for column in range(3):
        assert np.mean(columns[:, column]) == pytest.approx(centre[column], abs=0.3 * sigma[column])
        assert np.std(columns[:, column]) == pytest.approx(sigma[column], rel=0.15)


def test_draws_repeat_by_seed_and_share_it_between_speeds():
    first = draw_stages(PARAMS, SPREAD, "fast", 3)
    assert np.array_equal(first, draw_stages(PARAMS, SPREAD, "fast", 3))
    assert not np.any(first == draw_stages(PARAMS, SPREAD, "fast", 4))
    fast = (first - [1.58, -1.5e-6, 0.4e-6]) / [0.0085765, 2.954897e-6, 2.321437e-6]
    slow = (draw_stages(PARAMS, SPREAD, "lowpower", 3) - [1.58, -1.5e-6, 0.4e-6]) / [0.0210766, 1.262647e-6,
                                                                                     0.5735396e-6]
    assert fast == pytest.approx(slow, rel=1e-4)


# SUMMARY

@pytest.mark.parametrize("rows", [[(6.9, 0), (6.1, 3), (6.5, 0)], [(6.5, 0), (6.1, 3), (6.9, 0)],
                                  [(6.1, 3), (6.9, 0), (6.5, 0)]])
def test_summary_picks_the_least(rows):
    figures = summary(rows)
    assert figures["least_enob"] == pytest.approx(6.1)
    assert figures["mean_enob"] == pytest.approx(6.5)
    assert figures["draws_with_missing_codes"] == 1
    assert figures["draws"] == 3


def test_summary_counts_draws_not_codes():
    assert summary([(6.0, 5), (6.2, 1), (6.4, 0), (6.6, 2)])["draws_with_missing_codes"] == 3


@pytest.mark.parametrize("rows", [[], [(6.9, 0), (float("nan"), 0)], [(6.9, -1)]])
def test_summary_refuses(rows):
    with pytest.raises(ValueError):
        summary(rows)


# DRAW TABLE

def test_table_round_trip(tmp_path):
    rows = [("fast", 1, 6.9123, 0), ("lowpower", 1, 6.2011, 4), ("lowpower", 2, None, None)]
    write_table(tmp_path / "draws.csv", rows)
    assert read_table(tmp_path / "draws.csv") == rows


@pytest.mark.parametrize("line", ["lowpower,2,0,6.2,0", "lowpower,2,0,,", "lowpower,2,1,,", "lowpower,2,2,6.2,0",
                                  "lowpower,2,6.2,0"])
def test_uncalibrated_rows_hold_no_figures(tmp_path, line):
    (tmp_path / "draws.csv").write_text(f"speed,draw,calibrated,enob,missing_codes\n{line}\n")
    if line == "lowpower,2,0,,":
        assert read_table(tmp_path / "draws.csv") == [("lowpower", 2, None, None)]
    else:
        with pytest.raises(ValueError):
            read_table(tmp_path / "draws.csv")


@pytest.mark.parametrize("case", ["mismatch_draws_garbled.csv", "mismatch_draws_negative.csv",
                                  "mismatch_draws_speed.csv", "empty.txt", "mismatch_draws_absent.csv"])
def test_bad_table_fails(case):
    with pytest.raises(ValueError):
        read_table(CASES / case)


# RECORD

def test_record_of_a_whole_corner():
    lines = record_mismatch.corner_lines(RUN, "tt", CASES / "stage_spread_table.csv", CASES / "empty.txt")
    text = "\n".join(lines)
    assert "tt fast stage spread over 10 stage_gain samples: sigma of gain 0.0086, offset 2.955 uA, " \
           "threshold 2.321 uA" in text
    assert "tt fast: 20 of 20 draws converted, least ENOB 6.87, mean ENOB 6.93, 0 with missing codes; " \
           "ENOB 6.9617 with" in text
    assert "tt lowpower: 20 of 20 draws converted, least ENOB 5.41, mean ENOB 6.17, 2 with missing codes; " \
           "ENOB 6.2557 with" in text
    assert "3 5.41 (4 missing)" in text
    assert len(lines) == 6


def test_record_of_a_corner_that_stopped():
    lines = record_mismatch.corner_lines(RUN, "ss_hot", CASES / "stage_spread_table.csv", CASES / "empty.txt")
    assert any(line.startswith("  ss_hot fast: 20 of 20 draws converted, least ENOB 6.87") for line in lines)
    assert not any("ss_hot lowpower:" in line for line in lines)
    assert lines[-1].startswith("  ss_hot: model_mismatch: 20 of 40 draws failed: lowpower draw 1")


def test_record_of_a_corner_that_never_ran(tmp_path):
    log = tmp_path / "mismatch.log"
    log.write_text("stage_gain exit status 1\nstage_spread: no such figure log\n")
    lines = record_mismatch.corner_lines(RUN, "ff_hot", tmp_path / "spread_ff_hot.csv", log)
    assert lines[0].startswith("  ff_hot: no spread table")
    assert "no draw table" in lines[1]
    assert lines[-1] == "  ff_hot: stage_spread: no such figure log"


def test_record_names_the_draws_not_calibrated(tmp_path):
    folder = tmp_path / "spec" / "model_mismatch" / "tt"
    folder.mkdir(parents=True)
    rows = [(speed, draw, None if (speed, draw) == ("lowpower", 17) else 6.2, 0)
            for speed in ("fast", "lowpower") for draw in range(1, 21)]
    write_table(folder / "draws.csv", [row if row[2] is not None else row[:2] + (None, None) for row in rows])
    (folder / "command.log").write_text("shared_enob = 6.9564\nshared_enob_lowpower = 6.2558\n")
    lines = record_mismatch.corner_lines(tmp_path, "tt", CASES / "stage_spread_table.csv", CASES / "empty.txt")
    assert "  tt lowpower: 19 of 20 draws converted, 1 not calibrated (17), least ENOB 6.20" in "\n".join(lines)
    assert "17 not calibrated" in lines[-1]
    assert "not calibrated" not in lines[2]
