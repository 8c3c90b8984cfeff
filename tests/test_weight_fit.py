from pathlib import Path

import numpy as np
import pytest

from meas.converter import codes, words_of_fit
from meas.weight_fit import (CalibrationError, fit_ramp_file, fit_weights, missing_codes, nominal_weights, read_ramp,
                             write_ramp)

CASES = Path(__file__).parent / "cases"
STAGES = 14
FULL_SCALE = 0.25
MID = 128.0
LEVELS = 4096


def pipeline_bits(levels, gain, step, offset):
    """Decisions of a 14-stage radix pipeline, b13 first; input in units of the stage range."""
    r = 3.2 * np.asarray(levels)            # full scale 0.25 V gives 0.8 of the range
    bits = np.zeros((r.size, STAGES), dtype=int)
    for k in range(STAGES):
        d = np.where(r > 0, 1.0, -1.0)
        bits[:, k] = r > 0
        r = gain[k] * r - d * step[k] + offset[k]
    return bits


def stage_errors(seed):
    rng = np.random.default_rng(seed)
    gain = 1.6 + 0.03 * rng.standard_normal(STAGES)
    step = 0.8 * (1 + 0.02 * rng.standard_normal(STAGES))
    offset = 0.01 * rng.standard_normal(STAGES)
    return gain, step, offset


def ramp(seed=1, weights=None, offset=None, cubic=0.0, noise=0.05):
    """Bits of a pipeline ramp, with levels set to what known weights make of those bits."""
    rng = np.random.default_rng(seed)
    bits = pipeline_bits(np.linspace(-1.02, 1.02, LEVELS) * FULL_SCALE, *stage_errors(seed))
    if weights is None:
        weights = 160.0 / 1.6 ** np.arange(STAGES) * (1 + 0.01 * rng.standard_normal(STAGES))
        offset = MID - weights.sum() / 2 + 0.7
    s = bits @ weights + offset
    target = s + cubic * (s - MID) ** 3 + noise * rng.standard_normal(LEVELS)
    order = np.argsort(target)
    levels = (target[order] - MID) / MID * FULL_SCALE
    return levels, bits[order], weights, offset


# FIT

def test_recovers_known_weights():
    levels, bits, weights, offset = ramp()
    fit = fit_weights(levels, bits, FULL_SCALE, MID)
    assert np.max(np.abs(fit.weights - weights)) < 0.01
    assert fit.offset == pytest.approx(offset, abs=0.01)
    assert fit.cubic == pytest.approx(0.0, abs=1e-7)
    assert fit.residual_rms == pytest.approx(0.05, rel=0.1)


def test_recovers_third_order_term():
    levels, bits, weights, offset = ramp(seed=2, cubic=-2e-6)
    fit = fit_weights(levels, bits, FULL_SCALE, MID)
    assert fit.cubic == pytest.approx(-2e-6, rel=0.02)
    assert np.max(np.abs(fit.weights - weights)) < 0.01
    # without the term the top weights take the curvature
    plain = fit_weights(levels, bits, FULL_SCALE, MID, cubic=False)
    assert plain.residual_rms > 3 * fit.residual_rms


def test_weight_scale_and_sign():
    levels, bits, weights, offset = ramp(seed=3)
    fit = fit_weights(levels, bits, FULL_SCALE, MID)
    assert fit.weights[0] == pytest.approx(160.0, rel=0.05)
    # half the full scale doubles every weight; an inverted input makes them negative
    assert fit_weights(levels, bits, FULL_SCALE / 2, MID).weights[0] == pytest.approx(2 * fit.weights[0], rel=1e-3)
    with pytest.raises(ValueError, match="reversed"):
        fit_weights(-levels, bits, FULL_SCALE, MID)


def test_pipeline_ramp_calibrates_within_a_tenth_of_an_lsb():
    gain, step, offset = stage_errors(4)
    levels = np.linspace(-1.02, 1.02, LEVELS) * FULL_SCALE
    bits = pipeline_bits(levels, gain, step, offset)
    fit = fit_weights(levels, bits, FULL_SCALE, MID)
    assert fit.residual_rms < 0.1
    assert missing_codes(codes(bits, words_of_fit(fit)), levels, FULL_SCALE) == 0


def test_detects_reversed_bit_order():
    levels, bits, _, _ = ramp(seed=5)
    with pytest.raises(ValueError, match="reversed"):
        fit_weights(levels, bits[:, ::-1], FULL_SCALE, MID)


def test_refuses_short_or_unordered_ramps():
    levels, bits, _, _ = ramp(seed=6)
    with pytest.raises(ValueError, match="too short"):
        fit_weights(levels[:500], bits[:500], FULL_SCALE, MID)
    shuffled = np.random.default_rng(0).permutation(LEVELS)
    with pytest.raises(ValueError, match="monotonic"):
        fit_weights(levels[shuffled], bits[shuffled], FULL_SCALE, MID)
    with pytest.raises(ValueError, match="differ in length"):
        fit_weights(levels[:-1], bits, FULL_SCALE, MID)


def test_a_bit_that_never_changes_cannot_be_calibrated():
    levels, bits, _, _ = ramp(seed=6)
    stuck = bits.copy()
    stuck[:, 10] = 0
    with pytest.raises(CalibrationError):
        fit_weights(levels, stuck, FULL_SCALE, MID)
    # a garbled call is not a die that can't be calibrated
    with pytest.raises(ValueError) as refused:
        fit_weights(levels[:500], bits[:500], FULL_SCALE, MID)
    assert not isinstance(refused.value, CalibrationError)


def test_a_stuck_bit_keeps_its_nominal_weight_when_asked():
    levels, bits, weights, offset = ramp(seed=7, noise=0.0)
    stuck = bits.copy()
    stuck[:, 10] = 1                       # b3 high along the whole ramp
    s = stuck @ weights + offset
    order = np.argsort(s, kind="stable")
    levels = (s[order] + 1e-9 * np.arange(LEVELS) - MID) / MID * FULL_SCALE
    stuck = stuck[order]
    fit = fit_weights(levels, stuck, FULL_SCALE, MID, stuck="nominal")
    assert fit.stuck == (3,)
    assert fit.weights[10] == pytest.approx(256 / 1.6 ** 11)
    free = np.arange(STAGES) != 10
    assert np.max(np.abs(fit.weights[free] - weights[free])) < 1e-4
    # the offset takes up the difference between the true and the nominal weight
    assert fit.offset == pytest.approx(offset + weights[10] - 256 / 1.6 ** 11, abs=1e-4)
    assert fit.residual_max < 1e-4


def test_nominal_weights_are_the_converters_reset_set():
    nominal = nominal_weights(MID)
    assert nominal[0] == pytest.approx(40960 / 256)
    assert nominal[13] == pytest.approx(91 / 256, abs=0.5 / 256)
    assert np.all(nominal[:-1] / nominal[1:] == pytest.approx(1.6))


def test_unknown_stuck_rule_fails():
    levels, bits, _, _ = ramp(seed=6)
    with pytest.raises(ValueError, match="stuck"):
        fit_weights(levels, bits, FULL_SCALE, MID, stuck="ignore")
    fit = fit_weights(levels, bits, FULL_SCALE, MID, stuck="nominal")
    assert fit.stuck == ()


# RAMP FILE

def test_ramp_file_round_trip(tmp_path):
    levels, bits, weights, _ = ramp(seed=7)
    path = tmp_path / "ramp.txt"
    write_ramp(path, levels, bits)
    read = read_ramp(path)
    assert np.allclose(read.levels, levels, rtol=1e-8)
    assert np.array_equal(read.bits, bits)
    assert np.max(np.abs(fit_ramp_file(path, FULL_SCALE).weights - weights)) < 0.01


def test_refuses_truncated_ramp_file(tmp_path):
    levels, bits, _, _ = ramp(seed=8)
    path = tmp_path / "ramp.txt"
    write_ramp(path, levels, bits)
    text = path.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        read_ramp(cut)
    whole_lines = tmp_path / "lines.txt"
    whole_lines.write_text("".join(text.splitlines(keepends=True)[:1000]))
    with pytest.raises(ValueError, match="truncated"):
        read_ramp(whole_lines)


def test_refuses_missing_or_garbled_ramp_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_ramp(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="header"):
        read_ramp(CASES / "garbled.txt")
    with pytest.raises(ValueError, match="not 0 or 1"):
        read_ramp(CASES / "ramp_bad_bit.txt")
    with pytest.raises(ValueError, match="columns"):
        read_ramp(CASES / "ramp_reversed_header.txt")


# MISSING CODES

def test_missing_codes_counts_every_code_never_reached():
    codes = np.concatenate([np.arange(256), np.arange(256)])
    levels = np.linspace(-1.01, 1.01, codes.size) * FULL_SCALE
    assert missing_codes(codes, levels, FULL_SCALE) == 0
    kept = (codes != 100) & (codes != 7)
    assert missing_codes(codes[kept], levels[kept], FULL_SCALE) == 2
    # end codes that a ramp past full scale never gives are missing too
    assert missing_codes(np.clip(codes, 1, 255), levels, FULL_SCALE) == 1
    assert missing_codes(np.clip(codes, 2, 253), levels, FULL_SCALE) == 4


def test_missing_codes_refuses_a_short_ramp_or_garbled_codes():
    codes = np.concatenate([np.arange(256), np.arange(256)])
    for span in ((-1.0, 1.01), (-1.01, 1.0), (-0.5, 0.5)):
        levels = np.linspace(*span, codes.size) * FULL_SCALE
        with pytest.raises(ValueError, match="full scale"):
            missing_codes(codes, levels, FULL_SCALE)
    levels = np.linspace(-1.01, 1.01, 3) * FULL_SCALE
    with pytest.raises(ValueError):
        missing_codes(np.array([0, 3.5, 255]), levels, FULL_SCALE)
    with pytest.raises(ValueError):
        missing_codes(np.array([0, 255]), levels, FULL_SCALE)
    with pytest.raises(ValueError):
        missing_codes(np.array([]), np.array([]), FULL_SCALE)

