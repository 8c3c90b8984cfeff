import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import slice_sine as bench  # noqa: E402
from meas.constraints import Window  # noqa: E402

VDD = 1.8
FAST = bench.PERIOD["fast"]
STAGES = bench.STAGES
RAMP = 0.1e-9
DELAY = 1e-9
GM = 120e-6
WINDOWS = {"odd": Window(0.5e-9, 3e-9, True), "even": Window(0.5e-9, 3e-9, False)}

Stage = namedtuple("Stage", "gain step offset")


def wave(changes, values):
    """values[0] until changes[0], values[i + 1] from changes[i]"""
    points = [(0.0, values[0])]
    for t, before, after in zip(changes, values[:-1], values[1:]):
        points += [(t - RAMP / 2, before), (t + RAMP / 2, after)]
    return points


def sampled(lines, end):
    time = np.unique(np.concatenate([[0.0, end]] + [[t for t, _ in p] for p in lines.values()]))
    raw = {"time": time}
    for name, points in lines.items():
        raw[name] = np.interp(time, [t for t, _ in points], [v for _, v in points])
    return raw


def clock(periods):
    ticks = np.arange(1, 2 * periods) * FAST / 2
    return wave(ticks, VDD * ((np.arange(ticks.size + 1) + 1) % 2))


def record(pattern, delays=None, window=None):
    """Clock high in the first half of each period; stage k settles DELAY after its decision instant"""
    delays = delays or {}
    conversions = len(pattern)
    periods = conversions + bench.WARMUP + bench.LATENCY + 2
    samples = (np.arange(conversions + 1) + bench.WARMUP + 0.5) * FAST
    lines = {"v(clk)": clock(periods)}
    for k in range(1, STAGES + 1):
        bit = pattern[:, k - 1]
        decisions = samples + k * FAST / 2 + delays.get(k, DELAY)
        if window is None:
            changes, values = decisions, [1 - bit[0], *bit, 1 - bit[-1]]
        else:
            ends = samples[:-1] + (k + 1) * FAST / 2 + window
            changes = np.ravel(np.column_stack([decisions[:-1], ends]))
            values = [1 - bit[0], *np.ravel(np.column_stack([bit, 1 - bit]))]
        lines[f"v(b{STAGES - k})"] = wave(changes, VDD * np.array(values))
    return sampled(lines, periods * FAST), samples[:-1]


def pattern(conversions=16, seed=7):
    return np.random.default_rng(seed).integers(0, 2, size=(conversions, STAGES))


def with_pulse(raw, name, start, stop):
    """raw with one bit inverted from start to stop"""
    corners = [start - RAMP / 2, start + RAMP / 2, stop - RAMP / 2, stop + RAMP / 2]
    time = np.union1d(raw["time"], corners)
    changed = {key: np.interp(time, raw["time"], values) for key, values in raw.items()}
    inside = (time >= corners[1]) & (time <= corners[2])
    changed[name][inside] = VDD - changed[name][inside]
    return changed


def printed(out, pattern=r"\w+"):
    return {key: float(value) for key, value in re.findall(rf"^({pattern}) = ([-0-9.]+)$", out, re.M)}


def forward(r, stage):
    bits = []
    for _ in range(STAGES):
        d = np.where(r > 0, 1.0, -1.0)
        bits.append((d + 1) / 2)
        r = stage.gain * r - d * stage.step + stage.offset
    return np.column_stack(bits).astype(int)


# INPUT STEPS

def pwl(text):
    numbers = [float(x) for x in re.fullmatch(r"PWL\((.*)\)", text).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_steps_set_each_level_a_quarter_period_early():
    period = 100e-9
    time, value = pwl(bench.steps([0.1, -0.2, 0.05], period, 1))
    assert time == pytest.approx([0.0, 75e-9, 75.5e-9, 175e-9, 175.5e-9], abs=1e-15)
    assert value == pytest.approx([0.55, 0.55, 0.4, 0.4, 0.525])


def test_steps_of_minus_side_mirror_around_half_volt():
    levels = bench.DC_LEVELS
    plus_time, plus = pwl(bench.steps(levels, FAST, 1))
    minus_time, minus = pwl(bench.steps(levels, FAST, -1))
    assert minus_time == pytest.approx(plus_time)
    assert plus + minus == pytest.approx(np.ones(plus.size))
    assert plus - minus == pytest.approx(np.repeat(levels, 2)[:-1], abs=1e-6)


# CAPTURE

def test_capture_returns_bits_and_margins(capsys):
    bits_in = pattern()
    raw, samples = record(bits_in)
    bits, found, worst = bench.capture(raw, VDD, "fast", len(bits_in), WINDOWS)
    np.testing.assert_array_equal(bits, bits_in)
    assert found == pytest.approx(samples, abs=1e-15)
    assert worst.setup == pytest.approx(FAST / 2 - DELAY, abs=1e-12)
    assert worst.hold == pytest.approx(FAST / 2 + DELAY, abs=1e-12)
    out = capsys.readouterr().out
    margins = printed(out, r"b\d+_(?:setup|hold)_ns")
    assert len(margins) == 2 * STAGES
    for b in range(STAGES):
        assert margins[f"b{b}_setup_ns"] == pytest.approx(14.625)
        assert margins[f"b{b}_hold_ns"] == pytest.approx(16.625)
    launches = printed(out, r"b\d+_launch_(?:min|max)_ns")
    assert len(launches) == 2 * STAGES
    assert set(launches.values()) == {1.0}
    overall = printed(out)
    assert (overall["launch_min_ns"], overall["launch_max_ns"], overall["launch_outside_window"]) == (1.0, 1.0, 0)


def test_capture_reads_each_stage_on_its_own_edge():
    bits_in = pattern(seed=11)
    raw, _ = record(bits_in, window=2e-9)
    bits, _, worst = bench.capture(raw, VDD, "fast", len(bits_in), WINDOWS)
    np.testing.assert_array_equal(bits, bits_in)
    assert worst.hold == pytest.approx(2e-9, abs=1e-12)


def test_change_at_capture_edge_leaves_no_margin():
    raw, _ = record(pattern(), delays={8: FAST / 2})
    _, _, worst = bench.capture(raw, VDD, "fast", 16, WINDOWS)
    least, bit = min((worst.setup, worst.setup_bit), (worst.hold, worst.hold_bit))
    assert least < 1e-12
    assert bit == "b6"


def test_capture_refuses_record_without_enough_samples():
    raw, _ = record(pattern(8))
    with pytest.raises(ValueError, match="too short"):
        bench.capture(raw, VDD, "fast", 8 + bench.LATENCY + 3, WINDOWS)


def test_capture_refuses_record_cut_before_last_captures():
    raw, samples = record(pattern())
    keep = raw["time"] <= samples[-1] + 2 * FAST
    with pytest.raises(ValueError):
        bench.capture({name: values[keep] for name, values in raw.items()}, VDD, "fast", 16, WINDOWS)


def test_capture_without_windows_reads_only_bits(capsys):
    bits_in = pattern()
    raw, _ = record(bits_in)
    bits, _, worst = bench.capture(raw, VDD, "fast", len(bits_in))
    np.testing.assert_array_equal(bits, bits_in)
    assert worst is None
    assert capsys.readouterr().out == ""


# LAUNCH DELAYS

@pytest.mark.parametrize("first, second", [(2.0, 4.0), (4.0, 2.0)])
def test_launch_delays_of_each_stage_from_its_own_edge(capsys, first, second):
    bits_in = pattern()
    raw, _ = record(bits_in, delays={1: first * 1e-9, 2: second * 1e-9})
    bench.capture(raw, VDD, "fast", len(bits_in), WINDOWS)
    out = printed(capsys.readouterr().out)
    assert (out["b13_launch_min_ns"], out["b13_launch_max_ns"]) == (first, first)
    assert (out["b12_launch_min_ns"], out["b12_launch_max_ns"]) == (second, second)
    assert (out["b11_launch_min_ns"], out["b0_launch_max_ns"]) == (1.0, 1.0)
    assert (out["launch_min_ns"], out["launch_max_ns"]) == (1.0, 4.0)

    # every change of the late stage in the record's conversions, the first one included
    late = 0 if first > second else 1
    assert out["launch_outside_window"] == 1 + np.count_nonzero(np.diff(bits_in[:, late]))


def test_launch_changes_before_the_record_left_out(capsys):
    raw, samples = record(pattern())
    early = samples[0] - FAST / 2 + 0.2e-9
    bench.capture(with_pulse(raw, "v(b13)", early, early + 0.2e-9), VDD, "fast", 16, WINDOWS)
    out = printed(capsys.readouterr().out)
    assert (out["b13_launch_min_ns"], out["launch_outside_window"]) == (1.0, 0)


def test_launch_late_change_counted(capsys):
    raw, samples = record(pattern())
    late = samples[5] + FAST / 2 + 5e-9
    bench.capture(with_pulse(raw, "v(b13)", late, late + 1e-9), VDD, "fast", 16, WINDOWS)
    out = printed(capsys.readouterr().out)
    assert (out["b13_launch_min_ns"], out["b13_launch_max_ns"]) == (1.0, 6.0)
    assert out["launch_outside_window"] == 2


def test_launch_refuses_bit_without_change():
    raw, _ = record(pattern())
    raw["v(b4)"] = np.full(raw["time"].size, VDD)
    with pytest.raises(ValueError):
        bench.capture(raw, VDD, "fast", 16, WINDOWS)


# CODES

def test_codes_of_ideal_pipeline():
    stage = Stage(1.98, 30e-6, 0.1e-6)
    inverse = np.array([0.005 / (GM * 0.25) ** 3, 0.0, 1 / GM, 0.0])
    levels = np.linspace(-0.24, 0.24, 97)
    current = GM * levels
    for _ in range(20):
        current -= (np.polyval(inverse, current) - levels) / np.polyval(np.polyder(inverse), current)
    bits = forward(current, stage)
    expected = 128 + 128 * levels / 0.25
    assert np.max(np.abs(bench.codes_of(bits, stage, inverse) - expected)) < 0.01
    assert np.max(np.abs(bench.codes_of(bits, stage._replace(step=-stage.step), inverse) - expected)) > 10
    assert np.max(np.abs(bench.codes_of(bits, stage, -inverse) - expected)) > 10


# POWER

def test_power_of_constant_current():
    time = np.linspace(0.0, 1e-6, 1001)
    raw = {"time": time, "i(vdd)": np.full(time.size, -1e-3)}
    assert bench.power_mw(raw, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(1.8)


def test_power_of_square_current():
    period = 100e-9
    ticks = np.arange(1, 20) * period / 2
    raw = sampled({"i(vdd)": wave(ticks, -2e-3 * ((np.arange(ticks.size + 1) + 1) % 2)),
                   "marks": [(25e-9, 0.0), (425e-9, 0.0)]}, 1e-6)
    assert bench.power_mw(raw, 1.8, 25e-9, 425e-9) == pytest.approx(1.8, rel=1e-9)


def test_block_power_reads_its_monitor_with_its_own_sign():
    time = np.linspace(0.0, 1e-6, 1001)
    raw = {"time": time, "i(vdd)": np.full(time.size, -3e-3),
           "i(v.xslice.vsup_stages)": np.full(time.size, 2e-3)}
    assert bench.power_mw(raw, 1.8, 0.2e-6, 0.8e-6, "i(v.xslice.vsup_stages)", 1) == pytest.approx(3.6)
    with pytest.raises(KeyError):
        bench.power_mw(raw, 1.8, 0.2e-6, 0.8e-6, "i(v.xslice.vsup_clock)", 1)


def test_power_window_without_samples_raises():
    raw = {"time": np.arange(10) * 1e-9, "i(vdd)": np.full(10, -1e-3)}
    with pytest.raises((ValueError, IndexError)):
        bench.power_mw(raw, 1.8, 3.2e-9, 3.8e-9)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_power_window_of_one_sample_raises():
    raw = {"time": np.arange(10) * 1e-9, "i(vdd)": np.full(10, -1e-3)}
    with pytest.raises(ValueError):
        bench.power_mw(raw, 1.8, 2.5e-9, 3.5e-9)


# FRONT END

def test_front_end_fit_from_currents_before_each_rise(tmp_path):
    levels = bench.VI_LEVELS
    a3 = 0.002 * GM / 0.25**2
    currents = GM * levels + a3 * levels**3
    periods = levels.size + 2
    rises = (np.arange(levels.size) + 1) * FAST
    changes = np.ravel(np.column_stack([rises - 2e-9, rises]))
    held = [1e-3, *np.ravel(np.column_stack([currents, np.full(levels.size, 1e-3)]))]
    raw = sampled({"v(clk)": clock(periods), "i(vinp)": wave(changes, 40e-6 + np.array(held) / 2),
                   "i(vinn)": wave(changes, 40e-6 - np.array(held) / 2)}, periods * FAST)
    names = ["time", "v(clk)", "i(vinp)", "i(vinn)"]
    np.savetxt(tmp_path / "front_end.dat", np.column_stack([raw[n] for n in names]), fmt="%.15e",
               header=" ".join(names), comments="")
    fit, inverse = bench.front_end_fit(tmp_path, VDD, "fast")
    assert fit.gm == pytest.approx(np.sum(levels * currents) / np.sum(levels**2), rel=1e-9)
    assert fit.gm == pytest.approx(GM, rel=3e-3)
    assert np.max(np.abs(np.polyval(inverse, currents) - levels)) < 1e-6
    assert np.max(np.abs(currents / fit.gm - levels)) > 1e-5


# JOB COUNT

def test_job_count_from_cores_handed_over():
    assert bench.job_count({"OMP_NUM_THREADS": "3"}) == 3
    assert bench.job_count({"OMP_NUM_THREADS": "1"}) == 1


@pytest.mark.parametrize("value", ["", "0", "two", "2.5", "-1", "1,2"])
def test_job_count_refuses_garbled_value(value):
    with pytest.raises(ValueError, match="OMP_NUM_THREADS"):
        bench.job_count({"OMP_NUM_THREADS": value})


def test_job_count_refuses_missing_value():
    with pytest.raises(ValueError, match="not set"):
        bench.job_count({})


class FakeProcess:
    """Stands in for ngspice: finishes after a number of polls and records how many run at once."""
    running = set()
    most = 0
    started = []

    def __init__(self, argv, cwd, stdout, stderr):
        self.name = Path(cwd).name
        self.polls = {"slice": 6, "stage_char": 3}.get(self.name, 2)
        self.code = 1 if "fails" in self.name else 0
        FakeProcess.started.append(self.name)
        FakeProcess.running.add(self.name)
        FakeProcess.most = max(FakeProcess.most, len(FakeProcess.running))

    def poll(self):
        if self.polls > 0:
            self.polls -= 1
            return None
        FakeProcess.running.discard(self.name)
        return self.code

    def kill(self):
        FakeProcess.running.discard(self.name)


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.subprocess, "Popen", FakeProcess)
    monkeypatch.setattr(bench.clock, "sleep", lambda seconds: None)
    FakeProcess.running, FakeProcess.most, FakeProcess.started = set(), 0, []
    return tmp_path


def work_counted_as_a_run(seen):
    def work():
        FakeProcess.running.add("model")
        FakeProcess.most = max(FakeProcess.most, len(FakeProcess.running))
        seen.append(len(FakeProcess.running))
        FakeProcess.running.discard("model")
    return work


@pytest.mark.parametrize("jobs", [1, 2, 3])
def test_run_all_keeps_to_the_job_count(fake_ngspice, capsys, jobs):
    seen = []
    runs = {"slice": "* slice", "model": work_counted_as_a_run(seen), "stage_char": "* stage",
            "front_end_char": "* front end"}
    folders = bench.run_all(runs, jobs)
    assert FakeProcess.most == jobs
    assert FakeProcess.started == ["slice", "stage_char", "front_end_char"]
    assert set(folders) == {"slice", "stage_char", "front_end_char"}
    assert (fake_ngspice / "slice" / "run.sp").read_text() == "* slice"
    walls = printed(capsys.readouterr().out, r"wall_\w+_s")
    assert set(walls) == {"wall_slice_s", "wall_model_s", "wall_stage_char_s", "wall_front_end_char_s"}


def test_run_all_one_at_a_time_in_the_order_given(fake_ngspice):
    bench.run_all({"front_end_char": "*", "slice": "*", "stage_char": "*"}, 1)
    assert FakeProcess.most == 1
    assert FakeProcess.started == ["front_end_char", "slice", "stage_char"]


def test_run_all_stops_on_a_failed_run(fake_ngspice):
    with pytest.raises(SystemExit, match="ngspice failed"):
        bench.run_all({"slice": "*", "fails": "*", "stage_char": "*"}, 2)
    assert "stage_char" not in FakeProcess.started


# BIAS LINES AT THE SAMPLING INSTANTS

def test_largest_departure_from_each_group_mean():
    time = np.arange(10.0)
    wave = np.array([1.0, 0.5, 1.2, 0.5, 0.8, 0.6, 1.0, 0.5, 1.0, 0.5])
    odd, even = [0.0, 2.0, 4.0, 6.0], [1.0, 3.0, 5.0, 7.0]
    # odd group: mean 1.0, largest departure 0.2; even group: mean 0.525, largest departure 0.075
    assert bench.largest_departure(time, wave, [odd, even]) == pytest.approx(0.2)
    assert bench.largest_departure(time, wave, [even, odd]) == pytest.approx(0.2)
    assert bench.largest_departure(time, wave, [even]) == pytest.approx(0.075)
    assert bench.largest_departure(time, 2 * wave, [even]) == pytest.approx(0.15)


def test_largest_departure_refuses_bad_input():
    time, wave = np.arange(10.0), np.linspace(0.5, 0.6, 10)
    with pytest.raises(ValueError, match="at least 2"):
        bench.largest_departure(time, wave, [[1.0, 2.0], [3.0]])
    with pytest.raises(ValueError, match="outside the record"):
        bench.largest_departure(time, wave, [[1.0, 12.0]])
    wave[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        bench.largest_departure(time, wave, [[1.0, 3.0]])


def tracks(periods, lead=0.2e-9):
    """track_odd high while clk is low, track_even while it is high, each ending lead before its clk edge"""
    ticks = np.arange(1, 2 * periods) * FAST / 2
    odd = np.where(np.arange(ticks.size) % 2 == 0, ticks, ticks - lead)
    even = np.where(np.arange(ticks.size) % 2 == 0, ticks - lead, ticks)
    levels = (np.arange(ticks.size + 1) + 1) % 2
    return wave(odd, VDD * (1 - levels)), wave(even, VDD * levels)


def bump(line, level, instants, heights, width=1e-9):
    """line at level, with a flat bump of each height centred on each instant"""
    points = [(0.0, level)]
    for instant, height in sorted(zip(instants, heights)):
        points += [(instant - width, level), (instant - width / 2, level + height),
                   (instant + width / 2, level + height), (instant + width, level)]
    return points


def bias_record(odd_height, even_height, early_height=10e-3):
    conversions = 32
    periods = conversions + bench.WARMUP + bench.LATENCY + 2
    samples = (np.arange(conversions) + bench.WARMUP + 0.5) * FAST
    odd, even = tracks(periods)
    lines = {"v(clk)": clock(periods), "v(xslice.track_odd)": odd, "v(xslice.track_even)": even}
    # instants at which stage 13 samples the record's tenth sample and stage 14 its twentieth,
    # and one odd instant before the last stages reach the record
    odd_instant = samples[9] + 6.5 * FAST - 0.2e-9
    even_instant = samples[19] + 7 * FAST - 0.2e-9
    early = samples[0] + 5.5 * FAST - 0.2e-9
    lines["v(xslice.vpb)"] = bump("vpb", 1.1, [odd_instant, even_instant, early],
                                  [odd_height, even_height, early_height])
    for line, level in (("vpc", 0.9), ("vnb", 0.6), ("vnc", 0.8)):
        lines[f"v(xslice.{line})"] = [(0.0, level), (periods * FAST, level)]
    return sampled(lines, periods * FAST), samples


def test_sampling_instants_of_each_phase():
    raw, samples = bias_record(3e-3, -1e-3)
    odd, even = bench.sampling_instants(raw, VDD, samples[0] + 6 * FAST, samples[-1] + 7.25 * FAST)
    assert odd[0] == pytest.approx(samples[0] + 6.5 * FAST - 0.2e-9, abs=1e-13)
    assert even[0] == pytest.approx(samples[0] + 7 * FAST - 0.2e-9, abs=1e-13)
    assert (odd.size, even.size) == (32, 32)


@pytest.mark.parametrize("odd_height, even_height, expected", [(3e-3, -1e-3, 3.0), (1e-3, -3e-3, 3.0),
                                                               (0.0, 2e-3, 2.0)])
def test_bias_deviation_over_the_record(capsys, odd_height, even_height, expected):
    raw, samples = bias_record(odd_height, even_height)
    bench.print_bias_deviations(raw, VDD, samples, FAST)
    out = printed(capsys.readouterr().out, r"bias_\w+_deviation_mv")
    assert set(out) == {f"bias_{line}_deviation_mv" for line in bench.BIAS_LINES}
    # one of 32 instants departs, so the mean moves 1/32 of the bump towards it
    assert out["bias_vpb_deviation_mv"] == pytest.approx(expected * 31 / 32, abs=1e-3)
    assert out["bias_vnb_deviation_mv"] == 0.0


def test_bias_deviation_refuses_record_without_its_track_phase():
    raw, samples = bias_record(3e-3, -1e-3)
    del raw["v(xslice.track_even)"]
    with pytest.raises(KeyError):
        bench.print_bias_deviations(raw, VDD, samples, FAST)


def test_bias_deviation_refuses_record_cut_before_the_last_instants():
    raw, samples = bias_record(3e-3, -1e-3)
    keep = raw["time"] <= samples[-1] + 4 * FAST
    with pytest.raises(ValueError, match="cut short"):
        bench.print_bias_deviations({name: values[keep] for name, values in raw.items()}, VDD, samples, FAST)


# V/I MARGINS IN THE TRANSIENT

def margin_record(least, window=(100e-9, 900e-9)):
    """PMOS vds and vdsat (both negative) of the V/I devices; least[device] is its least margin inside
    the window, reached at mid-window, and a deeper dip lies outside it."""
    time = np.linspace(0.0, 1e-6, 1001)
    raw = {"time": time}
    middle, outside = np.mean(window), window[0] / 2
    for devices in bench.VI_DEVICES.values():
        for device in devices:
            vdsat = np.full(time.size, -0.15)
            margin = 0.3 - (0.3 - least[device]) * np.exp(-((time - middle) / 20e-9) ** 2)
            margin -= 0.5 * np.exp(-((time - outside) / 5e-9) ** 2)
            raw[bench.vi_vector(device, "vdsat")] = vdsat
            raw[bench.vi_vector(device, "vds")] = vdsat - margin
    return raw


@pytest.mark.parametrize("first, second", [(0.04, 0.09), (0.09, 0.04)])
def test_least_margin_picks_the_device_that_sets_it(first, second):
    raw = margin_record({"xpp": first, "xpn": second, "xtp": 0.2, "xtn": 0.2})
    margin, device = bench.least_saturation_margin(raw, ("xpp", "xpn"), 100e-9, 900e-9)
    assert margin == pytest.approx(0.04, abs=1e-6)
    assert device == ("xpp" if first < second else "xpn")


def test_least_margin_negative_out_of_saturation(capsys):
    raw = margin_record({"xpp": 0.1, "xpn": 0.12, "xtp": -0.03, "xtn": 0.06})
    bench.print_vi_margins(raw, 100e-9, 900e-9)
    out = printed(capsys.readouterr().out)
    assert out == {"vi_pair_margin_transient_mv": pytest.approx(100.0, abs=1e-3),
                   "vi_tail_margin_transient_mv": pytest.approx(-30.0, abs=1e-3)}


def test_least_margin_refuses_bad_input():
    raw = margin_record({"xpp": 0.1, "xpn": 0.12, "xtp": 0.05, "xtn": 0.06})
    with pytest.raises(ValueError, match="fewer than two"):
        bench.least_saturation_margin(raw, ("xpp", "xpn"), 500.2e-9, 500.4e-9)
    raw[bench.vi_vector("xtn", "vds")][400] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        bench.least_saturation_margin(raw, ("xtp", "xtn"), 100e-9, 900e-9)
    del raw[bench.vi_vector("xpn", "vdsat")]
    with pytest.raises(KeyError):
        bench.least_saturation_margin(raw, ("xpp", "xpn"), 100e-9, 900e-9)


def test_slice_saves_what_the_sine_measures():
    vectors = bench.slice_vectors("fast")
    for line in bench.BIAS_LINES:
        assert f"v(xslice.{line})" in vectors
    assert "v(xslice.track_odd)" in vectors and "v(xslice.track_even)" in vectors
    assert "@m.xslice.xvi.xtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]" in vectors
    assert not set(bench.slice_vectors("lowpower")) - set(vectors)
    assert "v(xslice.vpb)" not in bench.slice_vectors("lowpower")
