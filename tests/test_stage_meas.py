import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.stage import (GUARD, HeldPoint, at, common_mode_gain, edges, group_margin, held_points,
                        overshoot, saturation_margin, settling, threshold)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import stage_post  # noqa: E402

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


# SATURATION MARGINS

def test_saturation_margin_known_answer():
    vds = np.array([0.30, 0.25, 0.40])
    vdsat = np.array([0.20, 0.27, 0.10])
    assert saturation_margin(vds, vdsat) == pytest.approx([0.10, -0.02, 0.30], abs=1e-12)


@pytest.mark.parametrize("vds, vdsat", [
    ([-0.30, -0.25], [-0.20, -0.27]),       # PMOS values as node differences, not as BSIM4 gives them
    ([0.30, 0.25], [0.20, 0.0]),
    ([0.30, 0.30], [0.20, 0.21]),           # never moves: read once, not saved through the run
    ([0.30, 0.25], [0.20]),
    ([], []),
    ([0.30, math.nan], [0.20, 0.20]),
])
def test_saturation_margin_refuses_bad_values(vds, vdsat):
    with pytest.raises(ValueError):
        saturation_margin(vds, vdsat)


MARGIN_TIME = np.arange(0.0, 100e-9 + 1e-12, 0.1e-9)


def dipped(level, depth_at, depth):
    """A margin at level with a 1 ns wide dip to depth at depth_at."""
    shape = np.maximum(0.0, 1 - np.abs(MARGIN_TIME - depth_at) / 0.5e-9)
    return level + (depth - level) * shape


def test_group_margin_known_answer():
    margins = {"startup": dipped(0.15, 5e-9, -0.5) + np.where(MARGIN_TIME > 60e-9, -0.05, 0.0)}
    found = group_margin(MARGIN_TIME, margins, 20e-9, [40e-9, 80e-9])
    assert found.least == pytest.approx(0.10, abs=1e-12)
    assert found.least_time > 60e-9
    assert found.settled == pytest.approx(0.10, abs=1e-12)
    assert found.settled_time == pytest.approx(80e-9)
    everything = group_margin(MARGIN_TIME, margins, 0.0, [40e-9])
    assert everything.least == pytest.approx(-0.5, abs=1e-12)
    assert everything.least_time == pytest.approx(5e-9)
    assert everything.settled == pytest.approx(0.15, abs=1e-12)


def test_group_margin_reads_settled_values_between_samples():
    margins = {"ramp": 0.2 - MARGIN_TIME / 100e-9 * 0.1}
    found = group_margin(MARGIN_TIME, margins, 0.0, [33.33e-9, 50.05e-9])
    assert found.settled == pytest.approx(0.2 - 0.05005, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_group_margin_picks_worst_device_in_either_order(order):
    curves = {"a": dipped(0.12, 30e-9, -0.026) + np.where(MARGIN_TIME > 70e-9, -0.03, 0.0),
              "b": dipped(0.10, 55e-9, -0.116)}
    found = group_margin(MARGIN_TIME, {name: curves[name] for name in order}, 20e-9, [50e-9, 90e-9])
    assert (found.least_device, found.least) == ("b", pytest.approx(-0.116, abs=1e-12))
    assert found.least_time == pytest.approx(55e-9)
    assert (found.settled_device, found.settled) == ("a", pytest.approx(0.09, abs=1e-12))
    assert found.settled_time == pytest.approx(90e-9)


@pytest.mark.parametrize("margins, start, instants", [
    ({}, 20e-9, [50e-9]),
    ({"a": np.full(MARGIN_TIME.size, 0.1)}, 20e-9, []),
    ({"a": np.full(MARGIN_TIME.size, 0.1)}, 20e-9, [120e-9]),
    ({"a": np.full(MARGIN_TIME.size, 0.1)}, 150e-9, [50e-9]),
    ({"a": np.full(MARGIN_TIME.size - 1, 0.1)}, 20e-9, [50e-9]),
    ({"a": np.where(MARGIN_TIME > 40e-9, math.nan, 0.1)}, 20e-9, [30e-9]),
])
def test_group_margin_refuses_missing_or_bad_input(margins, start, instants):
    with pytest.raises(ValueError):
        group_margin(MARGIN_TIME, margins, start, instants)


# SETTLING OVER EVERY STEP

CLOCK = 62.5e-9
PERIODS = 10
EDGE = 0.1e-9
FULL_SCALE = 45e-6                     # I_R, fast mode
BAND = 1e-3 * 2 * FULL_SCALE


def clock(time):
    rises = [k * CLOCK + EDGE for k in range(PERIODS + 1)]
    falls = [k * CLOCK + CLOCK / 2 + EDGE for k in range(PERIODS)]
    corners = sorted([(0.0, 0.0)] + [(t - RAMP / 2, 0.0) for t in rises] + [(t + RAMP / 2, SUPPLY) for t in rises]
                     + [(t - RAMP / 2, SUPPLY) for t in falls] + [(t + RAMP / 2, 0.0) for t in falls]
                     + [(time[-1], SUPPLY)])
    return np.interp(time, [c[0] for c in corners], [c[1] for c in corners]), np.array(falls)


def stepped(time, falls, levels, delays, shapes=None):
    """levels[k] from falls[k] + delays[k] on, reached along shapes[k] of the time since then."""
    residue = np.full(time.size, levels[0])
    for k in range(1, len(levels)):
        shape = (shapes or {}).get(k, lambda t: 1 - np.exp(-t / TAU))
        since = time - falls[k] - delays[k]
        residue = np.where(since >= 0, levels[k - 1] + (levels[k] - levels[k - 1]) * shape(np.maximum(since, 0)),
                           residue)
    return residue


LEVELS = np.array([0, 0, 40, -40, 36, 32, -40, 40, 42, -40]) * 1e-6
LATE = 4e-9


def exit_time(step, delay=0.0):
    return delay + TAU * math.log(abs(step) / BAND)


def record_time(sample=10e-12):
    return np.arange(0.0, PERIODS * CLOCK + 5e-9, sample)


@pytest.mark.parametrize("levels, small", [(LEVELS, 5),
                                           (np.array([0, 0, 40, -40, 36, -40, 40, -40, -36, 40]) * 1e-6, 8)])
def test_settling_takes_small_late_step(levels, small):
    time = record_time()
    clk, falls = clock(time)
    delays = [LATE if k == small else 0.0 for k in range(PERIODS)]
    found = stage_post.settle_steps(time, clk, stepped(time, falls, levels, delays), SUPPLY, FULL_SCALE)
    assert found.time == pytest.approx(exit_time(4e-6, LATE), abs=0.02e-9)
    assert found.edge == pytest.approx(falls[small], abs=1e-12)
    assert found.steps == PERIODS - 2
    steps = np.abs(np.diff(levels))[1:]
    assert found.large_steps == np.count_nonzero(steps > 0.5 * FULL_SCALE)
    largest = max(exit_time(levels[k] - levels[k - 1]) for k in range(2, PERIODS) if k != small)
    assert found.time > largest + 0.5e-9


def test_settling_takes_large_step_when_it_is_slowest():
    time = record_time()
    clk, falls = clock(time)
    found = stage_post.settle_steps(time, clk, stepped(time, falls, LEVELS, [0.0] * PERIODS), SUPPLY, FULL_SCALE)
    assert found.time == pytest.approx(exit_time(82e-6), abs=0.02e-9)
    assert found.edge == pytest.approx(falls[9], abs=1e-12)


def test_overshoot_is_read_over_large_steps_only():
    time = record_time()
    clk, falls = clock(time)
    ringing = {5: lambda t: second_order_unit(t, 0.3)}
    found = stage_post.settle_steps(time, clk, stepped(time, falls, LEVELS, [0.0] * PERIODS, ringing),
                                    SUPPLY, FULL_SCALE)
    assert found.overshoot == 0.0
    ringing = {k: (lambda t: second_order_unit(t, 0.5)) for k in (3, 7)}
    found = stage_post.settle_steps(time, clk, stepped(time, falls, LEVELS, [0.0] * PERIODS, ringing),
                                    SUPPLY, FULL_SCALE)
    assert found.overshoot == pytest.approx(peak(0.5), rel=0.03)


def second_order_unit(t, damping):
    omega = 2 * np.pi / 4e-9
    root = math.sqrt(1 - damping**2)
    return 1 - np.exp(-damping * omega * t) / root * np.sin(omega * root * t + math.acos(damping))


def test_settling_with_too_few_large_steps_raises():
    time = record_time()
    clk, falls = clock(time)
    levels = np.array([0, 0, 40, 38, 36, 32, 30, 28, 26, 24]) * 1e-6
    with pytest.raises(ValueError):
        stage_post.settle_steps(time, clk, stepped(time, falls, levels, [0.0] * PERIODS), SUPPLY, FULL_SCALE)


# STAGE_SETTLE POST SCRIPT

COLUMNS = ["v(clk)", "i(vinp)", "i(vinn)", "i(voutp)", "i(voutn)", "v(dut_d)", "i(vtermp)", "i(vtermn)"]
# vector: level, change at the end of the stage's own tracking, dip time and depth, all in V
DEVICES = {
    "@m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt": (0.06, 0.0, 3 * CLOCK + 45e-9, -0.030),
    "@m.xdut.xmc2p.msky130_fd_pr__nfet_01v8_lvt": (0.15, -0.17, 4 * CLOCK + 45e-9, -0.026),
    "@m.xdut.xmrca.msky130_fd_pr__nfet_01v8_lvt": (0.10, -0.158, 5 * CLOCK + 45e-9, -0.116),
    "@m.xdut.xmscp.msky130_fd_pr__nfet_01v8_lvt": (0.16, 0.0, 6 * CLOCK + 45e-9, -0.040),
    "@m.xdut.xpfp.msky130_fd_pr__pfet_01v8_lvt": (0.14, 0.0, 7 * CLOCK + 45e-9, 0.135),
    "@m.xdut.xpcp.msky130_fd_pr__pfet_01v8_lvt": (0.30, -0.05, 8 * CLOCK + 45e-9, 0.20),
}
# figure: least and settled margin in mV, fast mode
MARGINS = {"output_cascode": (-26.0, -20.0), "reference_cascode": (-116.0, -58.0),
           "copy_cascode": (-40.0, 160.0), "output_nmos": (-30.0, -20.0), "output_pmos": (135.0, 140.0)}
LOWPOWER_SHIFT = 0.1                   # V added to every margin of the low-power record


def write_record(path, full_scale, late, shift):
    time = record_time(50e-12)
    clk, falls = clock(time)
    delays = [late if k == 5 else 0.0 for k in range(PERIODS)]
    residue = stepped(time, falls, LEVELS * full_scale / FULL_SCALE, delays)
    columns = {"v(clk)": clk, "i(vinp)": np.full(time.size, 1e-5), "i(vinn)": np.full(time.size, 1e-5),
               "i(voutp)": np.full(time.size, 1e-5), "i(voutn)": np.full(time.size, 1e-5),
               "v(dut_d)": np.zeros(time.size),
               "i(vtermp)": 1e-5 - 0.8 * residue, "i(vtermn)": 1e-5 + 0.8 * residue}
    startup = np.maximum(0.0, 1 - np.abs(time - 10e-9) / 0.5e-9)
    for vector, (level, tracking, dip_at, depth) in DEVICES.items():
        base = level + tracking * clk / SUPPLY
        shape = np.maximum(0.0, 1 - np.abs(time - dip_at) / 0.5e-9)
        margin = base + (depth - level) * shape - startup + shift
        vdsat = 0.2 + 0.02 * np.sin(2 * np.pi * time / CLOCK)
        columns[vector + "[vds]"] = vdsat + margin
        columns[vector + "[vdsat]"] = vdsat
    table = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(["time"] + list(columns)), comments=" ")


def lay_out_settle(folder, probes="settle_probes.txt"):
    write_record(folder / "settle_fast.dat", FULL_SCALE, LATE, 0.0)
    write_record(folder / "settle_lowpower.dat", FULL_SCALE / 4, 2 * LATE, LOWPOWER_SHIFT)
    if probes:
        shutil.copy(CASES / probes, folder / "probes.txt")


def run_settle(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/stage_post.py"), "settle"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(SUPPLY), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_post_prints_settling_and_margins(tmp_path):
    lay_out_settle(tmp_path)
    result = run_settle(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fast_ns"] == [pytest.approx(exit_time(4e-6, LATE) * 1e9, abs=0.06)]
    lowpower_band = BAND / 4
    assert values["lowpower_ns"] == [pytest.approx((2 * LATE + TAU * math.log(1e-6 / lowpower_band)) * 1e9,
                                                   abs=0.06)]
    assert values["fast_steps"] == [8] and values["fast_large_steps"] == [6]
    for group, (least, settled) in MARGINS.items():
        assert values[f"{group}_margin_mv"] == [pytest.approx(least, abs=0.15)], group
        assert values[f"{group}_margin_settled_mv"] == [pytest.approx(settled, abs=0.15)], group
        assert values[f"{group}_margin_lowpower_mv"] == [pytest.approx(least + 1e3 * LOWPOWER_SHIFT, abs=0.15)]
        assert values[f"{group}_margin_settled_lowpower_mv"] == [
            pytest.approx(settled + 1e3 * LOWPOWER_SHIFT, abs=0.15)]


@pytest.mark.parametrize("probes", [None, "settle_probes_unknown_role.txt", "settle_probes_missing_role.txt",
                                    "settle_probes_repeated.txt", "settle_probes_no_header.txt",
                                    "settle_probes_extra_field.txt", "empty.txt"])
def test_post_fails_on_missing_or_garbled_probe_table(tmp_path, probes):
    lay_out_settle(tmp_path, probes)
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "fast_ns" not in result.stdout


def test_post_fails_on_a_device_missing_from_the_record(tmp_path):
    lay_out_settle(tmp_path)
    with open(tmp_path / "probes.txt", "a") as table:
        table.write("held_mirror @m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt\n")
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "xm2n" in result.stderr


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_post_fails_on_a_garbled_or_missing_record(tmp_path, damage):
    lay_out_settle(tmp_path)
    if damage == "garbled":
        shutil.copy(CASES / "settle_garbled.txt", tmp_path / "settle_lowpower.dat")
    else:
        (tmp_path / "settle_lowpower.dat").unlink()
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "lowpower_ns" not in result.stdout
