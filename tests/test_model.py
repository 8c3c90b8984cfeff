from pathlib import Path

import numpy as np
import pytest

from meas import enob_of_codes, reconstruct
from model import run as model

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.txt"
NOISY = CASES / "model_noisy.txt"
FULL_SCALE_V = 0.25
WARMUP = 8  # conversions of the first sample before a record
LEVELS = np.linspace(-1.0, 1.0, 21) * FULL_SCALE_V
BAD_FILES = ["model_missing_name.txt", "model_repeated_name.txt", "model_unknown_name.txt",
             "model_garbled_value.txt", "model_truncated.txt", "model_late_decision.txt"]


def input_volts(bits, params, offset=0.0):
    r1 = reconstruct(bits, params["stage_gain"], params["stage_step_a"], offset)
    return r1 / params["vi_gm_s"]


def dc(binary, params_file, levels, folder, seed=1):
    return model.run(binary, params_file, levels, np.zeros(len(levels)), seed, folder)


def with_changes(folder, **changes):
    values = model.read_params(IDEAL)
    values.update(changes)
    path = folder / "params.txt"
    model.write_params(path, values)
    return path, values


# IDEAL TRANSFER

def test_ideal_dc_levels_reconstruct(verilator_binary, tmp_path):
    bits = dc(verilator_binary, IDEAL, LEVELS, tmp_path)
    error = input_volts(bits, model.read_params(IDEAL)) - LEVELS
    assert np.max(np.abs(error)) < 0.01 * FULL_SCALE_V
    assert bits[0, 0] == 0 and bits[-1, 0] == 1


def test_ideal_sine_enob(verilator_binary, tmp_path):
    params = model.read_params(IDEAL)
    samples, cycles = 4096, 1921
    amplitude = FULL_SCALE_V * 10 ** (-0.5 / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    slopes = amplitude * 2 * np.pi * cycles / samples / params["period_s"] * np.cos(phase)
    bits = model.run(verilator_binary, IDEAL, amplitude * np.sin(phase), slopes, 1, tmp_path)
    codes = np.clip(np.round(128 + input_volts(bits, params) / FULL_SCALE_V * 128), 0, 255)
    assert enob_of_codes(codes, cycles).enob > 7.8


def test_step_sign_swapped_gives_large_error(verilator_binary, tmp_path):
    path, values = with_changes(tmp_path, stage_step_a=-36e-6)
    bits = dc(verilator_binary, path, LEVELS, tmp_path)
    error = input_volts(bits, model.read_params(IDEAL)) - LEVELS
    assert np.max(np.abs(error)) > 0.2 * FULL_SCALE_V


def test_offset_sign(verilator_binary, tmp_path):
    path, values = with_changes(tmp_path, stage_offset_a=2e-6)
    bits = dc(verilator_binary, path, LEVELS, tmp_path)
    right = input_volts(bits, values, 2e-6) - LEVELS
    wrong = input_volts(bits, values, -2e-6) - LEVELS
    assert np.max(np.abs(right)) < 0.01 * FULL_SCALE_V
    assert np.max(np.abs(wrong)) > 0.1 * FULL_SCALE_V


@pytest.mark.parametrize("fraction", [0.3, -0.3])
def test_threshold_offset(verilator_binary, tmp_path, fraction):
    # Redundancy absorbs 0.3 of a step, but stage 1's bit must follow the
    # threshold: a level between zero and the threshold decides toward it.
    threshold = fraction * 36e-6
    path, values = with_changes(tmp_path, stage_threshold_a=threshold)
    between = np.array([0.5 * threshold / values["vi_gm_s"]])
    bits = dc(verilator_binary, path, np.concatenate([LEVELS, between]), tmp_path)
    error = input_volts(bits[:-1], values) - LEVELS
    assert np.max(np.abs(error)) < 0.01 * FULL_SCALE_V
    assert bits[-1, 0] == (0 if fraction > 0 else 1)


def reference_bits(values, levels, slopes):
    """Noiseless stage equations in numpy, the first sample repeated before the record."""
    v = np.concatenate([[levels[0]] * WARMUP, levels])
    dv = np.concatenate([[slopes[0]] * WARMUP, slopes])
    held = values["th_gain"] * (v - values["th_tau_s"] * dv - values["th_k3_per_v2"] * v**2 * dv)
    r = values["vi_gm_s"] * held + values["vi_a3_a_per_v3"] * held**3 + values["vi_offset_a"]
    bits = np.zeros((v.size, 14), dtype=int)
    for k in range(14):
        d = np.where(r > values["stage_threshold_a"], 1.0, -1.0)
        bits[:, k] = d > 0
        previous = np.concatenate([[0.0], r[:-1]])
        r = (values["stage_gain"] * r + values["stage_a3_per_a2"] * r**3 + values["stage_offset_a"]
             - d * values["stage_step_a"] + values["stage_memory"] * previous)
        r = np.clip(r, -values["stage_limit_a"], values["stage_limit_a"])
    return bits[WARMUP:]


def test_bends_and_memory_follow_the_equations(verilator_binary, tmp_path):
    values = model.read_params(NOISY)
    values.update(th_noise_v=0.0, stage1_noise_a=0.0, stage_noise_a=0.0, stage_memory=0.05,
                  stage_limit_a=60e-6, th_tau_s=1e-9, stage_offset_a=1e-6,
                  stage_threshold_a=-3e-6)
    path = tmp_path / "params.txt"
    model.write_params(path, values)
    levels, slopes = short_record()
    levels = levels * 1.1
    slopes = slopes * 5
    bits = model.run(verilator_binary, path, levels, slopes, 1, tmp_path)
    assert np.array_equal(bits, reference_bits(values, levels, slopes))
    assert not np.array_equal(bits, reference_bits(dict(values, stage_memory=0.0), levels, slopes))


@pytest.mark.parametrize("name, rms, referred_v", [
    ("th_noise_v", 4e-3, 4e-3),
    ("stage1_noise_a", 0.576e-6, 4e-3),
    ("stage_noise_a", 0.576e-6, 4e-3 * np.sqrt(np.sum(1.6 ** (-2.0 * np.arange(1, 14))))),
])
def test_noise_rms(verilator_binary, tmp_path, name, rms, referred_v):
    path, values = with_changes(tmp_path, **{name: rms})
    levels = np.full(2000, 0.037)
    volts = input_volts(dc(verilator_binary, path, levels, tmp_path), values)
    assert np.mean(volts) == pytest.approx(0.037, abs=0.5e-3)
    assert np.std(volts) == pytest.approx(referred_v, rel=0.1)


# TIMING

def test_alternating_levels_pair_with_their_samples(verilator_binary, tmp_path):
    # An error of one sample in any stage's pairing mixes the two levels.
    levels = np.resize([0.2, -0.13], 40)
    bits = dc(verilator_binary, IDEAL, levels, tmp_path)
    error = input_volts(bits, model.read_params(IDEAL)) - levels
    assert np.max(np.abs(error)) < 0.01 * FULL_SCALE_V
    assert list(bits[:4, 0]) == [1, 0, 1, 0]


def test_slope_enters_through_the_lag(verilator_binary, tmp_path):
    path, values = with_changes(tmp_path, th_tau_s=1e-9)
    bits = model.run(verilator_binary, path, [0.1, 0.1], [0.0, 5e7], 1, tmp_path)
    volts = input_volts(bits, values)
    assert volts[0] == pytest.approx(0.1, abs=0.002)
    assert volts[1] == pytest.approx(0.1 - 1e-9 * 5e7, abs=0.002)


# NOISE AND SIMULATORS

def short_record():
    rng = np.random.default_rng(3)
    return rng.uniform(-0.25, 0.25, 100), rng.uniform(-1e7, 1e7, 100)


def test_verilator_and_icarus_agree_with_noise(verilator_binary, icarus_image, tmp_path):
    levels, slopes = short_record()
    first = model.run(verilator_binary, NOISY, levels, slopes, 5, tmp_path / "verilator")
    second = model.run(icarus_image, NOISY, levels, slopes, 5, tmp_path / "icarus")
    assert np.array_equal(first, second)


def test_seed_repeats_and_changes(verilator_binary, tmp_path):
    levels, slopes = short_record()
    first = model.run(verilator_binary, NOISY, levels, slopes, 5, tmp_path)
    again = model.run(verilator_binary, NOISY, levels, slopes, 5, tmp_path)
    other = model.run(verilator_binary, NOISY, levels, slopes, 6, tmp_path)
    assert np.array_equal(first, again)
    assert np.count_nonzero(first != other) > 50


def test_noise_is_on_only_when_asked(verilator_binary, tmp_path):
    levels, slopes = short_record()
    first = model.run(verilator_binary, IDEAL, levels, slopes, 5, tmp_path)
    other = model.run(verilator_binary, IDEAL, levels, slopes, 6, tmp_path)
    assert np.array_equal(first, other)


# BAD INPUTS

@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_parameter_file_fails_in_python(name):
    with pytest.raises(model.ModelError):
        model.read_params(CASES / name)


@pytest.mark.parametrize("name", BAD_FILES + ["model_absent.txt"])
def test_bad_parameter_file_fails_in_the_model(verilator_binary, tmp_path, name):
    model.write_input(tmp_path / "input.txt", [0.1], [0.0])
    with pytest.raises(model.ModelError, match="model run failed"):
        model.run_files(verilator_binary, CASES / name, tmp_path / "input.txt",
                        tmp_path / "bits.txt")
    assert not (tmp_path / "bits.txt").exists()


def test_bad_parameter_file_fails_in_icarus(icarus_image, tmp_path):
    model.write_input(tmp_path / "input.txt", [0.1], [0.0])
    with pytest.raises(model.ModelError, match="stage_step_a"):
        model.run_files(icarus_image, CASES / "model_garbled_value.txt", tmp_path / "input.txt",
                        tmp_path / "bits.txt")


@pytest.mark.parametrize("name", ["model_input_garbled.txt", "model_absent.txt", "empty.txt"])
def test_bad_input_file_fails(verilator_binary, tmp_path, name):
    with pytest.raises(model.ModelError, match="model run failed"):
        model.run_files(verilator_binary, IDEAL, CASES / name, tmp_path / "bits.txt")


def test_write_params_round_trip(tmp_path):
    values = model.read_params(NOISY)
    model.write_params(tmp_path / "copy.txt", values)
    assert model.read_params(tmp_path / "copy.txt") == values
    del values["stage_gain"]
    with pytest.raises(model.ModelError, match="stage_gain"):
        model.write_params(tmp_path / "short.txt", values)
