from pathlib import Path

import numpy as np
import pytest

from meas import reconstruct
from model import run as model

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.txt"
NOISY = CASES / "model_noisy.txt"
FULL_SCALE_V = 0.25
WARMUP = 8  # conversions of the first sample before a record
BAD_FILES = ["model_stages_garbled.txt", "model_stages_short.txt", "model_stages_repeated.txt",
             "model_stages_outside.txt", "model_stages_huge.txt", "model_stages_columns.txt"]


def short_record():
    rng = np.random.default_rng(3)
    return rng.uniform(-0.25, 0.25, 100), rng.uniform(-1e7, 1e7, 100)


def stages_file(folder, stages):
    path = folder / "stages.txt"
    model.write_stages(path, stages)
    return path


def reference_bits(values, stages, levels):
    """Noiseless stage equations without memory in numpy at DC, each stage with its own row."""
    held = values["th_gain"] * np.concatenate([[levels[0]] * WARMUP, levels])
    r = values["vi_gm_s"] * held + values["vi_a3_a_per_v3"] * held**3 + values["vi_offset_a"]
    bits = np.zeros((held.size, 14), dtype=int)
    for k, (gain, offset, threshold) in enumerate(stages):
        d = np.where(r > threshold, 1.0, -1.0)
        bits[:, k] = d > 0
        r = gain * r + values["stage_a3_per_a2"] * r**3 + offset - d * values["stage_step_a"]
        r = np.clip(r, -values["stage_limit_a"], values["stage_limit_a"])
    return bits[WARMUP:]


# SHARED AND OWN VALUES

def test_shared_rows_give_the_same_bits(verilator_binary, tmp_path):
    levels, slopes = short_record()
    path = stages_file(tmp_path, model.shared_stages(model.read_params(NOISY)))
    plain = model.run(verilator_binary, NOISY, levels, slopes, 5, tmp_path / "plain")
    shared = model.run(verilator_binary, NOISY, levels, slopes, 5, tmp_path / "shared", path)
    assert np.array_equal(plain, shared)


def test_larger_first_gain_stretches_the_reconstruction(verilator_binary, tmp_path):
    # Stage 1 at 1.7 scales its residue, so the shared weights read every level 1.7/1.6 too large.
    values = model.read_params(IDEAL)
    stages = model.shared_stages(values)
    stages[0, 0] = 1.7
    levels = np.linspace(-0.9, 0.9, 41) * FULL_SCALE_V
    bits = model.run(verilator_binary, IDEAL, levels, np.zeros(levels.size), 1, tmp_path,
                     stages_file(tmp_path, stages))
    volts = reconstruct(bits, values["stage_gain"], values["stage_step_a"], 0.0) / values["vi_gm_s"]
    slope = np.polyfit(levels, volts, 1)[0]
    assert slope == pytest.approx(1.7 / 1.6, abs=0.005)


def test_each_stage_takes_its_own_row(verilator_binary, tmp_path):
    values = model.read_params(IDEAL)
    rng = np.random.default_rng(7)
    stages = model.shared_stages(values) + rng.normal(0, 1, (14, 3)) * [0.03, 2e-6, 3e-6]
    levels = np.linspace(-1.0, 1.0, 201) * FULL_SCALE_V
    bits = model.run(verilator_binary, IDEAL, levels, np.zeros(levels.size), 1, tmp_path,
                     stages_file(tmp_path, stages))
    assert np.array_equal(bits, reference_bits(values, stages, levels))
    assert not np.array_equal(bits, reference_bits(values, stages[::-1], levels))


def test_verilator_and_icarus_agree_with_own_rows(verilator_binary, icarus_image, tmp_path):
    stages = model.shared_stages(model.read_params(NOISY))
    stages[:, 0] += np.linspace(-0.02, 0.02, 14)
    path = stages_file(tmp_path, stages)
    levels, slopes = short_record()
    first = model.run(verilator_binary, NOISY, levels, slopes, 5, tmp_path / "verilator", path)
    second = model.run(icarus_image, NOISY, levels, slopes, 5, tmp_path / "icarus", path)
    assert np.array_equal(first, second)


# FILE

def test_rows_in_any_order_round_trip(tmp_path):
    stages = model.read_stages(CASES / "model_stages_reversed.txt")
    assert stages[0].tolist() == [1.61, -2e-6, 3e-6]
    assert stages[13].tolist() == [1.59, 1e-6, -4e-6]
    model.write_stages(tmp_path / "copy.txt", stages)
    assert np.array_equal(model.read_stages(tmp_path / "copy.txt"), stages)


@pytest.mark.parametrize("stages", [np.ones((13, 3)), np.ones((14, 2)),
                                    np.where(np.eye(14, 3) > 0, np.nan, 1.0)])
def test_write_stages_refuses_bad_rows(tmp_path, stages):
    with pytest.raises(model.ModelError):
        model.write_stages(tmp_path / "stages.txt", stages)
    assert not (tmp_path / "stages.txt").exists()


@pytest.mark.parametrize("name", BAD_FILES + ["model_stages_absent.txt"])
def test_bad_stages_file_fails_in_python(name):
    with pytest.raises(model.ModelError):
        model.read_stages(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("model_stages_garbled.txt", "line 4 is not 'stage gain offset_a threshold_a'"),
    ("model_stages_short.txt", "holds 13 stage rows, 14 expected"),
    ("model_stages_repeated.txt", "stage 6 given twice"),
    ("model_stages_outside.txt", "stage 15 is not one of 1 to 14"),
    ("model_stages_huge.txt", "not finite"),
    ("model_stages_columns.txt", "line 2 is not 'stage gain offset_a threshold_a'"),
    ("model_stages_absent.txt", "cannot open stages file"),
])
def test_bad_stages_file_fails_in_icarus(icarus_image, tmp_path, name, message):
    model.write_input(tmp_path / "input.txt", [0.1], [0.0])
    with pytest.raises(model.ModelError, match=message):
        model.run_files(icarus_image, IDEAL, tmp_path / "input.txt", tmp_path / "bits.txt",
                        stages_file=CASES / name)
    assert not (tmp_path / "bits.txt").exists()
