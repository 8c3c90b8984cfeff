import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas.noise import (device_noise, group_power, held_gates, read_print, root_sum_square, stages_noise,
                        stages_power_factor)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
LSB = 0.5 / 256
PLOT_DEVICES = {"xvi.xpp": 3.0e-5, "xvi.xpn": 4.0e-5, "xstage1.xm1p": 1.2e-4, "xbias.xmref": 2.0e-5,
                "xvi.xrfp.x0.rbody": 5.0e-5, "xvi.xrfp.x0.rhead": 1.0e-5, "riref": 1.0e-6}


# STAGES 2 TO 14

def test_power_factor_known_answers():
    # 13 stages: (1 - g^-26) / (1 - g^-2)
    assert stages_power_factor(1.6) == pytest.approx(1.641016, rel=1e-5)
    assert stages_power_factor(1.5) == pytest.approx(1.799954, rel=1e-5)


def test_stages_noise_is_rms_of_the_power_sum():
    # 1.28 is the rms factor at 1.6; taking 1.64 on the rms is the slip this guards against
    assert stages_noise(0.25, 1.6) == pytest.approx(0.25 * 1.281022, rel=1e-5)
    assert stages_noise(0.25, 1.5) == pytest.approx(0.25 * 1.341623, rel=1e-5)
    assert stages_noise(0.25, 1.6) < 0.25 * 1.64 / 1.2


def test_lower_gain_gives_more_noise():
    assert stages_noise(0.3, 1.5) > stages_noise(0.3, 1.6)
    assert stages_noise(0.3, 1.6) < stages_noise(0.3, 1.5)


def test_one_stage_is_its_own_noise():
    assert stages_noise(0.3, 1.6, stages=1) == pytest.approx(0.3)


@pytest.mark.parametrize("gain", [1.0, 0.8, -1.6, float("nan"), float("inf")])
def test_gain_without_a_converging_sum_fails(gain):
    with pytest.raises(ValueError):
        stages_power_factor(gain)


def test_negative_or_missing_noise_fails():
    with pytest.raises(ValueError):
        stages_noise(-0.1, 1.6)
    with pytest.raises(ValueError):
        stages_noise(float("nan"), 1.6)
    with pytest.raises(ValueError):
        root_sum_square(0.1, float("nan"))


def test_root_sum_square():
    assert root_sum_square(0.3, 0.4) == pytest.approx(0.5)
    assert root_sum_square(0.14, 0.25, 0.24) == pytest.approx(0.3737, abs=1e-4)


# NOISE PLOT

def test_device_noise_keeps_device_totals_only():
    devices = device_noise(read_print(CASES / "noise_plot.txt"))
    assert devices == pytest.approx(PLOT_DEVICES)


def test_group_power():
    devices = device_noise(read_print(CASES / "noise_plot.txt"))
    power = group_power(devices, {"vi": ["xvi"], "stage1": ["xstage1"], "bias": ["xbias", "riref"]})
    assert power["vi"] == pytest.approx((3e-5) ** 2 + (4e-5) ** 2 + (5e-5) ** 2 + (1e-5) ** 2)
    assert power["stage1"] == pytest.approx((1.2e-4) ** 2)
    assert power["bias"] == pytest.approx((2e-5) ** 2 + (1e-6) ** 2)
    assert power["other"] == 0


def test_missing_device_fails():
    with pytest.raises(ValueError, match="adds up"):
        device_noise(read_print(CASES / "noise_plot_short.txt"))


@pytest.mark.parametrize("name", ["noise_plot_garbled.txt", "noise_plot_nan.txt", "empty.txt"])
def test_garbled_plot_fails(name):
    with pytest.raises(ValueError):
        read_print(CASES / name)


def test_missing_plot_fails():
    with pytest.raises(FileNotFoundError):
        read_print(CASES / "no_such_plot.txt")


def test_plot_without_total_fails():
    with pytest.raises(ValueError, match="onoise_total"):
        device_noise(read_print(CASES / "gains_plot.txt"))


# POST SCRIPT

def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def lay_out_run(folder, gains="gains_plot.txt", terms=("th", "vi", "stages"), held="held_gates.txt"):
    """A frontend_noise run folder for both speeds, from the cases."""
    for mode in ("fast", "lowpower"):
        shutil.copy(CASES / gains, folder / f"gains_{mode}")
        if held:
            shutil.copy(CASES / held, folder / f"held_{mode}")
        for term in terms:
            shutil.copy(CASES / "noise_plot.txt", folder / f"{term}_{mode}")


def test_post_refers_each_term_to_the_input(tmp_path):
    lay_out_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    total = math.sqrt(sum(v * v for v in PLOT_DEVICES.values())) / LSB
    assert values["noise_th_lsb"] == pytest.approx(total, rel=1e-4)
    assert values["noise_vi_stage1_lsb"] == pytest.approx(total / 0.5, rel=1e-4)
    assert values["noise_stage1_lsb"] == pytest.approx(1.2e-4 / 0.5 / LSB, rel=1e-4)
    assert values["noise_stage2_lsb"] == pytest.approx(total / 0.25, rel=1e-4)
    assert values["noise_stages_lsb"] == pytest.approx(total / 0.25 * 1.281022, rel=1e-4)
    assert values["noise_stage_gain"] == pytest.approx(1.6)
    assert values["noise_lsb"] == pytest.approx(total * math.sqrt(1 + 4 + 16 * 1.641016), rel=1e-4)
    assert values["noise_lowpower_lsb"] == pytest.approx(values["noise_lsb"])
    assert values["noise_gate_p_held_v"] == pytest.approx(0.6741)
    assert values["noise_gate_n_tracked_v"] == pytest.approx(0.6720)


def test_post_fails_on_a_floating_hold_gate(tmp_path):
    lay_out_run(tmp_path, held="held_gates_floating.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "hold gate p" in result.stderr
    assert "noise_lsb" not in result.stdout


def test_post_fails_without_the_held_gates(tmp_path):
    lay_out_run(tmp_path, held=None)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "held_fast" in result.stderr


def test_post_fails_on_a_missing_analysis(tmp_path):
    lay_out_run(tmp_path, terms=("th", "vi"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "noise_lsb" not in result.stdout


def test_post_fails_on_a_missing_gain(tmp_path):
    lay_out_run(tmp_path, gains="gains_plot_short.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gain_stage" in result.stderr


# HELD GATES

def test_held_gates_within_the_limit():
    gates = held_gates(read_print(CASES / "held_gates.txt"))
    assert gates["p"] == pytest.approx((0.6739, 0.6741))
    assert gates["n"] == pytest.approx((0.6720, 0.6718))


@pytest.mark.parametrize("tracked, held", [(0.674, 0.662), (0.662, 0.674), (0.674, 0.064)])
def test_held_gate_that_moved_fails_either_way(tracked, held):
    values = {"tracked_p": tracked, "held_p": held, "tracked_n": 0.67, "held_n": 0.67}
    with pytest.raises(ValueError, match="hold gate p"):
        held_gates(values)


def test_held_gate_just_inside_passes():
    values = {"tracked_p": 0.674, "held_p": 0.6655, "tracked_n": 0.67, "held_n": 0.6791}
    assert held_gates(values)["n"] == pytest.approx((0.67, 0.6791))


@pytest.mark.parametrize("values", [{"tracked_p": 0.67, "held_p": 0.67, "tracked_n": 0.67},
                                    {"tracked_p": 0.0, "held_p": 0.0, "tracked_n": 0.67, "held_n": 0.67}])
def test_held_gates_missing_or_without_an_operating_point_fail(values):
    with pytest.raises(ValueError):
        held_gates(values)
