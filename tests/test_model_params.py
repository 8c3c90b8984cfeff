import math

import numpy as np
import pytest

from meas.model_params import (FrontEnd, Held, decision_delay, decision_threshold, fit_front_end,
                               fit_sampled_sine, fit_stage_cubic, held_voltage, input_noise_lsb,
                               memory_from_pairs, refer_noise)
from meas.noise import read_print

LSB = 0.5 / 256
IB = 45e-6


# STAGE FIT
def stage_points(gain=1.59, a3=-4e4, offset=2e-8, step=0.79 * IB):
    r_in = np.linspace(-0.9, 0.9, 15) * IB
    d = np.where(r_in > 0, 1, -1)
    return r_in, d, gain * r_in + a3 * r_in**3 + offset - d * step


def test_stage_fit_known_answer():
    fit = fit_stage_cubic(*stage_points())
    assert fit.gain == pytest.approx(1.59, rel=1e-9)
    assert fit.a3 == pytest.approx(-4e4, rel=1e-6)
    assert fit.offset == pytest.approx(2e-8, rel=1e-6)
    assert fit.step == pytest.approx(0.79 * IB, rel=1e-9)
    assert fit.residual_rms < 1e-15


def test_stage_fit_step_sign_follows_the_decision():
    r_in, d, r_out = stage_points()
    assert fit_stage_cubic(r_in, -d, r_out).step == pytest.approx(-0.79 * IB, rel=1e-9)


def test_stage_fit_refuses_bad_data():
    r_in, d, r_out = stage_points()
    with pytest.raises(ValueError):
        fit_stage_cubic(r_in, np.ones_like(d), r_out)
    with pytest.raises(ValueError):
        fit_stage_cubic(r_in[:5], d[:5], r_out[:5])
    with pytest.raises(ValueError):
        fit_stage_cubic(r_in, d, r_out[:-1])
    with pytest.raises(ValueError):
        fit_stage_cubic(np.where(r_in > 0, np.nan, r_in), d, r_out)
    with pytest.raises(ValueError):
        fit_stage_cubic(r_in, d * 0.5, r_out)
    with pytest.raises(ValueError):
        fit_stage_cubic(["a"] * 15, d, r_out)


# THRESHOLD
def test_threshold_is_the_middle_of_the_gap():
    r_in = np.array([-3e-6, -1e-6, 2e-6, 4e-6])
    d = np.array([-1, -1, 1, 1])
    assert decision_threshold(r_in, d) == pytest.approx(0.5e-6)
    assert decision_threshold(r_in[::-1], d[::-1]) == pytest.approx(0.5e-6)
    assert decision_threshold(-r_in, -d) == pytest.approx(-0.5e-6)


def test_threshold_refuses_overlap_and_one_side():
    with pytest.raises(ValueError, match="overlap"):
        decision_threshold([-3e-6, 1e-6, -1e-6, 4e-6], [-1, -1, 1, 1])
    with pytest.raises(ValueError, match="one side"):
        decision_threshold([-3e-6, -1e-6], [1, 1])
    with pytest.raises(ValueError):
        decision_threshold([-3e-6, 1e-6], [-1, 0])
    with pytest.raises(ValueError):
        decision_threshold([], [])


# MEMORY
def memory_pairs(memory, gain=1.6, a3=-4e4, p=0.8 * IB):
    plus, minus = [], []
    for level, shift in ((-0.5 * IB, 1e-8), (-0.2 * IB, -2e-8), (0.2 * IB, 3e-8), (0.5 * IB, 0.0)):
        for previous, spot, side in ((p, level + shift, plus), (-p, level - shift, minus)):
            d = 1 if spot > 0 else -1
            r_out = gain * spot + a3 * spot**3 - d * 0.8 * IB + memory * previous
            side.append(Held(spot, d, r_out, previous))
    return plus, minus


def test_memory_known_answer():
    plus, minus = memory_pairs(0.02)
    assert memory_from_pairs(plus, minus, 1.6, -4e4) == pytest.approx(0.02, rel=1e-6)
    plus, minus = memory_pairs(-0.005)
    assert memory_from_pairs(plus, minus, 1.6, -4e4) == pytest.approx(-0.005, rel=1e-6)


def test_memory_refuses_swapped_or_garbled_pairs():
    plus, minus = memory_pairs(0.02)
    with pytest.raises(ValueError, match="not \\+p and -p"):
        memory_from_pairs(minus, plus, 1.6)
    with pytest.raises(ValueError, match="unequal"):
        memory_from_pairs(plus, minus[:-1], 1.6)
    with pytest.raises(ValueError, match="at least 2"):
        memory_from_pairs(plus[:1], minus[:1], 1.6)
    with pytest.raises(ValueError, match="one level"):
        memory_from_pairs(plus, [Held(h.r_in + 0.3 * IB, h.d, h.r_out, h.r_prev) for h in minus], 1.6)
    with pytest.raises(ValueError, match="different decisions"):
        memory_from_pairs(plus, [Held(h.r_in, -h.d, h.r_out, h.r_prev) for h in minus], 1.6)
    with pytest.raises(ValueError):
        memory_from_pairs(plus, [Held(h.r_in, h.d, math.nan, h.r_prev) for h in minus], 1.6)


# DECISION DELAY
def test_decision_delay_known_answer_in_both_orders():
    edges = np.array([15.625, 46.875, 78.125, 109.375]) * 1e-9
    changes = np.array([18.0, 80.625, 111.0]) * 1e-9
    for order in (slice(None), slice(None, None, -1)):
        delay = decision_delay(edges[order], changes[order], 31.25e-9)
        assert delay.largest == pytest.approx(2.5e-9)
        assert delay.median == pytest.approx(2.375e-9)
        assert delay.count == 3


def test_decision_delay_refuses_unmatched_changes():
    edges = np.array([15.625, 46.875]) * 1e-9
    with pytest.raises(ValueError, match="before the first"):
        decision_delay(edges, [10e-9], 31.25e-9)
    with pytest.raises(ValueError, match="half a period"):
        decision_delay(edges, [33e-9], 31.25e-9)
    with pytest.raises(ValueError):
        decision_delay(edges, [], 31.25e-9)
    with pytest.raises(ValueError):
        decision_delay(edges, [math.inf], 31.25e-9)


# FRONT END
def test_front_end_known_answer():
    v_in = np.linspace(-0.25, 0.25, 11)
    held = 1.005 * v_in
    current = 150e-6 * held - 3e-5 * held**3 + 5e-9
    fit = fit_front_end(v_in, held + 2e-4, current)
    assert fit.th_gain == pytest.approx(1.005, rel=1e-9)
    assert fit.gm == pytest.approx(150e-6, rel=1e-9)
    assert fit.a3 == pytest.approx(-3e-5, rel=1e-6)
    assert fit.offset == pytest.approx(5e-9, rel=1e-6)


def test_front_end_refuses_bad_data():
    v_in = np.linspace(-0.25, 0.25, 11)
    with pytest.raises(ValueError, match="not positive"):
        fit_front_end(v_in, v_in, -150e-6 * v_in)
    with pytest.raises(ValueError, match="not positive"):
        fit_front_end(v_in, -v_in, 150e-6 * v_in)
    with pytest.raises(ValueError):
        fit_front_end(v_in[:4], v_in[:4], v_in[:4])
    with pytest.raises(ValueError):
        fit_front_end(v_in, v_in, np.full(11, np.nan))


def sine_samples(tau, k3, front_end):
    rate, amplitude = 32e6, 0.236
    frequency = 1921 / 4096 * rate
    phase = 2 * np.pi * frequency * (np.arange(28) + 0.5) / rate + 0.35
    v = amplitude * np.sin(phase)
    slope = 2 * np.pi * frequency * amplitude * np.cos(phase)
    held = front_end.th_gain * (v - tau * slope - k3 * v**2 * slope)
    current = front_end.gm * held + front_end.a3 * held**3 + front_end.offset
    return v, slope, current


def test_sampled_sine_known_answers():
    front_end = FrontEnd(1.005, 154e-6, -3.5e-5, 5e-10, 0.0)
    for tau, k3 in ((50e-12, 1e-10), (-45e-12, -2e-10)):
        fitted = fit_sampled_sine(*sine_samples(tau, k3, front_end), front_end)
        assert fitted[0] == pytest.approx(tau, rel=1e-4)
        assert fitted[1] == pytest.approx(k3, rel=1e-3)


def test_held_voltage_inverts_the_cubic_and_refuses_a_fold():
    front_end = FrontEnd(1.0, 154e-6, -3.5e-5, 5e-10, 0.0)
    v = np.array([-0.25, 0.0, 0.1, 0.25])
    assert held_voltage(front_end, front_end.gm * v + front_end.a3 * v**3 + front_end.offset) == pytest.approx(v)
    folded = FrontEnd(1.0, 154e-6, -3e-3, 0.0, 0.0)
    with pytest.raises(ValueError):
        held_voltage(folded, [30e-6])


def test_sampled_sine_refuses_bad_data():
    front_end = FrontEnd(1.005, 154e-6, -3.5e-5, 5e-10, 0.0)
    v, slope, current = sine_samples(50e-12, 1e-10, front_end)
    with pytest.raises(ValueError):
        fit_sampled_sine(v[:5], slope[:5], current[:5], front_end)
    with pytest.raises(ValueError):
        fit_sampled_sine(v, np.zeros_like(slope), current, front_end)
    with pytest.raises(ValueError):
        fit_sampled_sine(v, slope, current[:-1], front_end)


# NOISE
GAINS = {"gain_th": 1.0, "gain_vi": 10.0, "gain_stages": 20.0, "gm_vi": 1.5e-4, "gain_stage": 1.6}


def test_refer_noise_known_answer():
    noise = refer_noise(2e-4, 1e-3, 2e-3, GAINS)
    assert noise["th_noise_v"] == pytest.approx(2e-4)
    assert noise["stage1_noise_a"] == pytest.approx(1.5e-8)
    assert noise["stage_noise_a"] == pytest.approx(2.4e-8)


def test_refer_noise_refuses_bad_data():
    with pytest.raises(ValueError, match="lack"):
        refer_noise(2e-4, 1e-3, 2e-3, {k: v for k, v in GAINS.items() if k != "gm_vi"})
    with pytest.raises(ValueError):
        refer_noise(-2e-4, 1e-3, 2e-3, GAINS)
    with pytest.raises(ValueError):
        refer_noise(2e-4, math.nan, 2e-3, GAINS)
    with pytest.raises(ValueError):
        refer_noise(2e-4, 1e-3, 2e-3, {**GAINS, "gain_vi": 0.0})


def test_refer_noise_from_a_gains_print(tmp_path):
    (tmp_path / "gains").write_text("gain_th = 1.0\ngain_vi = 10.0\ngain_stages = 20.0\n"
                                    "gain_stage = 1.6\ngm_vi = 1.5e-04\n")
    assert refer_noise(2e-4, 1e-3, 2e-3, read_print(tmp_path / "gains"))["stage_noise_a"] == pytest.approx(2.4e-8)
    (tmp_path / "gains").write_text("gain_th = 1.0\ngain_vi = ten\n")
    with pytest.raises(ValueError):
        read_print(tmp_path / "gains")


def test_input_noise_known_answer():
    gm = 1e-4
    params = {"th_gain": 1.0, "vi_gm_s": gm, "stage_gain": 1.6, "th_noise_v": 0.1 * LSB,
              "stage1_noise_a": 0.3 * LSB * gm, "stage_noise_a": 0.2 * LSB * gm * 1.6}
    parts = input_noise_lsb(params)
    assert parts["th"] == pytest.approx(0.1)
    assert parts["stage1"] == pytest.approx(0.3)
    assert parts["stages"] == pytest.approx(0.2 * 1.281022, rel=1e-5)
    assert parts["total"] == pytest.approx(math.sqrt(0.01 + 0.09 + (0.2 * 1.281022) ** 2), rel=1e-5)
    with pytest.raises(ValueError):
        input_noise_lsb({k: v for k, v in params.items() if k != "stage_noise_a"})
