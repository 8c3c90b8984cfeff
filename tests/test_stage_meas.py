import math

import numpy as np
import pytest

from meas.stage import (GUARD, HeldPoint, at, common_mode_gain, edges, held_points, overshoot,
                        settling, threshold)

SUPPLY = 1.8
PERIOD = 10e-9
RAMP = 0.1e-9
STEP = 1e-12
TAU = 1e-9


def square(rises, falls, end):
    corners = sorted([(0.0, SUPPLY), (end, SUPPLY if len(falls) <= len(rises) else 0.0)]
                     + [(t - RAMP / 2, 0.0) for t in rises] + [(t + RAMP / 2, SUPPLY) for t in rises]
                     + [(t - RAMP / 2, SUPPLY) for t in falls] + [(t + RAMP / 2, 0.0) for t in falls])
    time = np.arange(0.0, end, 10 * STEP)
    return time, np.interp(time, [c[0] for c in corners], [c[1] for c in corners])


# EDGES AND SAMPLING

def test_edges_of_square_wave():
    rises, falls = [10e-9, 20e-9], [3e-9, 13e-9, 23e-9]
    time, wave = square(rises, falls, 30e-9)
    assert edges(time, wave, SUPPLY / 2, rising=True) == pytest.approx(rises, abs=1e-15)
    assert edges(time, wave, SUPPLY / 2, rising=False) == pytest.approx(falls, abs=1e-15)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 4.0, 0.0])
    assert edges(time, wave, 1.0, rising=True) == pytest.approx([1.25])
    assert edges(time, wave, 1.0, rising=False) == pytest.approx([2.75])


def test_at_interpolates_and_refuses_outside_record():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 2.0, -2.0])
    assert at(time, wave, 0.25) == pytest.approx(0.5)
    assert at(time, wave, 1.5) == pytest.approx(0.0)
    for instant in (-0.1, 2.1):
        with pytest.raises(ValueError):
            at(time, wave, instant)


CONVERSIONS = 6
R_IN = np.array([3.0, -1.5, 0.5, -4.0, 2.5, -0.25]) * 1e-6
CM_IN = np.array([10.0, 10.0, 12.0, 12.0, 8.0, 10.0]) * 1e-6
R_OUT = np.array([-2.0, 1.0, 4.5, -3.5, 0.75, -1.25]) * 1e-6
CM_OUT = np.array([9.0, 9.5, 10.0, 10.5, 11.0, 11.5]) * 1e-6
DECISIONS = np.array([1, -1, 1, -1, -1, 1])


def bench(conversions=CONVERSIONS):
    end = conversions * PERIOD
    rises = [k * PERIOD for k in range(1, conversions)]
    falls = [k * PERIOD + PERIOD / 2 for k in range(conversions)]
    time, clk = square(rises, falls, end)
    tracking = np.clip(((time - PERIOD / 2 - 1e-9) // PERIOD).astype(int) + 1, 0, conversions - 1)
    holding = np.clip(((time - PERIOD / 2) // PERIOD).astype(int), 0, conversions - 1)
    feedthrough = 1e-6 * (np.abs(clk - SUPPLY / 2) < SUPPLY / 2)
    n = conversions
    return {"time": time, "clk": clk,
            "in_p": (CM_IN[:n] + R_IN[:n] / 2)[tracking] + feedthrough,
            "in_n": (CM_IN[:n] - R_IN[:n] / 2)[tracking],
            "out_p": (CM_OUT[:n] + R_OUT[:n] / 2)[holding] + feedthrough,
            "out_n": (CM_OUT[:n] - R_OUT[:n] / 2)[holding],
            "d": np.where(DECISIONS[:n] > 0, SUPPLY, 0.0)[holding]}


def test_held_points_recover_known_values():
    points = held_points(bench(), SUPPLY, skip=0)
    held = CONVERSIONS - 1
    assert len(points) == held
    assert [p.r_in for p in points] == pytest.approx(R_IN[:held], abs=1e-15)
    assert [p.cm_in for p in points] == pytest.approx(CM_IN[:held], abs=1e-15)
    assert [p.r_out for p in points] == pytest.approx(R_OUT[:held], abs=1e-15)
    assert [p.cm_out for p in points] == pytest.approx(CM_OUT[:held], abs=1e-15)
    assert [p.d for p in points] == list(DECISIONS[:held])
    assert [p.edge for p in points] == pytest.approx(
        [k * PERIOD + PERIOD / 2 for k in range(held)], abs=1e-15)


def test_held_points_skip_leading_conversions():
    points = held_points(bench(), SUPPLY, skip=1)
    assert [p.r_in for p in points] == pytest.approx(R_IN[1:CONVERSIONS - 1], abs=1e-15)
    assert [p.d for p in points] == list(DECISIONS[1:CONVERSIONS - 1])


def test_held_points_with_too_few_conversions_raise():
    with pytest.raises(ValueError):
        held_points(bench(4), SUPPLY, skip=0)
    with pytest.raises(ValueError):
        held_points(bench(), SUPPLY, skip=2)


# THRESHOLD AND COMMON MODE

@pytest.mark.parametrize("middle", [-0.35e-6, 0.65e-6])
def test_threshold_is_far_edge_of_bracket(middle):
    r_in = np.linspace(-2e-6, 2e-6, 9) + 0.05e-6
    d = np.where(r_in > middle, 1, -1)
    order = np.random.default_rng(3).permutation(r_in.size)
    found = threshold(r_in[order], d[order])
    expected = {-0.35e-6: -0.45e-6, 0.65e-6: 1.05e-6}[middle]
    assert found == pytest.approx(expected, abs=1e-15)
    assert math.copysign(1, found) == math.copysign(1, middle)


@pytest.mark.parametrize("d", [[-1] * 6, [1] * 6, [1, 1, 1, -1, -1, -1], [-1, -1, 1, 1, -1, -1],
                               [-1, 1, -1, 1, 1, 1]])
def test_threshold_without_single_upward_change_is_infinite(d):
    assert threshold(np.arange(6.0) - 2.5, np.array(d)) == math.inf


def point(cm_in, cm_out):
    return HeldPoint(0.0, cm_in, 0.0, cm_out, 1, 0.0)


@pytest.mark.parametrize("steps", [(1, 3), (3, 1)])
def test_common_mode_gain_known_answer(steps):
    high, low = steps
    cm_in = [10e-6] * 6 + [12e-6] * high + [8e-6] * low
    points = [point(c, 5e-6 + 0.1 * (c - 10e-6)) for c in cm_in]
    assert common_mode_gain(points, 0.5e-6) == pytest.approx(0.1, rel=1e-9)
    falling = [point(c, 5e-6 - 0.1 * (c - 10e-6)) for c in cm_in]
    assert common_mode_gain(falling, 0.5e-6) == pytest.approx(-0.1, rel=1e-9)


def test_common_mode_gain_without_step_raises():
    with pytest.raises(ValueError):
        common_mode_gain([point(10e-6, 5e-6)] * 8, 0.5e-6)
    with pytest.raises(ValueError):
        common_mode_gain([point(10e-6, 5e-6)] * 8 + [point(12e-6, 5.2e-6)] * 2, 0.5e-6)


# SETTLING AND OVERSHOOT

START, END = 2e-9, 32e-9
TIME = np.arange(0.0, END + 1e-9, STEP)
AFTER = TIME >= START


def exponential(before, final):
    return np.where(AFTER, final + (before - final) * np.exp(-(TIME - START) / TAU), before)


@pytest.mark.parametrize("before, final", [(0.0, 4e-6), (3e-6, -1e-6)])
def test_settling_of_exponential_step(before, final):
    band = 4e-6 / 1000
    settle, found = settling(TIME, exponential(before, final), START, END, band)
    assert settle == pytest.approx(TAU * math.log(4e-6 / band), rel=0.01)
    assert found == pytest.approx(final, abs=1e-12)


def test_settling_follows_last_excursion():
    band = 4e-9
    clean = exponential(0.0, 4e-6)
    expected = TAU * math.log(1000)
    for instant, settled in ((START + 1e-9, expected), (START + 20e-9, 20e-9)):
        residue = clean + np.where(np.abs(TIME - instant) < 0.05e-9, 1e-6, 0.0)
        assert settling(TIME, residue, START, END, band)[0] == pytest.approx(settled, rel=0.01)


def test_settling_reads_final_value_before_guard():
    residue = exponential(0.0, 4e-6) + np.where(TIME > END - 0.1e-9, 1e-6, 0.0)
    settle, final = settling(TIME, residue, START, END, 4e-9)
    assert final == pytest.approx(4e-6, abs=1e-12)
    assert settle == pytest.approx(TAU * math.log(1000), rel=0.01)


def test_settling_with_empty_window_raises():
    with pytest.raises(ValueError):
        settling(TIME, exponential(0.0, 4e-6), END, START, 4e-9)
    with pytest.raises(ValueError):
        settling(TIME, exponential(0.0, 4e-6), END - GUARD, END, 4e-9)


def second_order(before, final, damping):
    omega = 2 * np.pi / 4e-9
    t = np.maximum(TIME - START, 0.0)
    root = math.sqrt(1 - damping**2)
    unit = 1 - np.exp(-damping * omega * t) / root * np.sin(omega * root * t + math.acos(damping))
    return before + (final - before) * unit


def peak(damping):
    return math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


@pytest.mark.parametrize("before, final, damping", [(0.0, 4e-6, 0.5), (3e-6, -1e-6, 0.3),
                                                    (0.0, 4e-6, 0.3), (3e-6, -1e-6, 0.5)])
def test_overshoot_of_second_order_step(before, final, damping):
    residue = second_order(before, final, damping)
    found = overshoot(TIME, residue, START, END, before, final)
    assert found == pytest.approx(peak(damping), rel=0.03)


@pytest.mark.parametrize("before, final", [(0.0, 4e-6), (3e-6, -1e-6)])
def test_overshoot_of_monotonic_step_is_zero(before, final):
    residue = exponential(before, final)
    assert overshoot(TIME, residue, START, END, before, residue[TIME <= END - GUARD][-1]) == 0.0
    kicked = residue - np.sign(final - before) * np.where(np.abs(TIME - START) < 0.1e-9, 1e-6, 0.0)
    assert overshoot(TIME, kicked, START, END, before, final) == 0.0


def test_overshoot_with_zero_step_raises():
    with pytest.raises(ValueError):
        overshoot(TIME, np.full(TIME.size, 1e-6), START, END, 1e-6, 1e-6)


@pytest.mark.parametrize("before, final", [(0.0, 4e-6), (3e-6, -1e-6)])
def test_overshoot_skips_the_switch_kick(before, final):
    residue = exponential(before, final)
    spike = np.sign(final - before) * np.where(np.abs(TIME - START - 0.5e-9) < 0.2e-9, 8e-6, 0.0)
    kicked = residue + spike
    assert overshoot(TIME, kicked, START, END, before, final) > 1.0
    assert overshoot(TIME, kicked, START, END, before, final, kick=1.5e-9) == 0.0
    late = residue + np.sign(final - before) * np.where(np.abs(TIME - START - 3e-9) < 0.2e-9, 2e-6, 0.0)
    assert overshoot(TIME, late, START, END, before, final, kick=1.5e-9) > 0.1
