import math
from pathlib import Path

import numpy as np
import pytest

from meas import (enob_of_codes, enob_of_reconstruction, fit_line, fit_sine, fit_stage,
                  launch_delays, least_margins, read_wrdata, reconstruct, worst_over_bits)

CASES = Path(__file__).parent / "cases"
SAMPLES = 32
CYCLES = 15
PEAK = 128.0
GAIN = 1.6
STEP = 0.8
STAGES = 14


def sine(dbfs, phase=0.0):
    n = np.arange(SAMPLES)
    return PEAK + PEAK * 10 ** (dbfs / 20) * np.sin(2 * np.pi * CYCLES * n / SAMPLES + phase)


def ideal_enob(dbfs, noise_power=1 / 12):
    amplitude = PEAK * 10 ** (dbfs / 20)
    return (10 * math.log10(amplitude**2 / 2 / noise_power) - 1.76) / 6.02


def forward(r_in, gain, step, offset):
    """Decisions and last residue of the stage recursion, d = sign(r)."""
    r = np.array(r_in, dtype=float)
    bits = np.zeros((r.size, STAGES), dtype=int)
    for k in range(STAGES):
        d = np.where(r > 0, 1.0, -1.0)
        bits[:, k] = r > 0
        r = gain[k] * r - d * step[k] + offset[k]
    return bits, r


# SINE FIT AND ENOB

def test_enob_known_answer():
    result = enob_of_reconstruction(sine(-0.5), CYCLES, PEAK, 1.0)
    assert result.enob == pytest.approx(ideal_enob(-0.5), abs=0.01)
    assert result.amplitude_dbfs == pytest.approx(-0.5, abs=0.01)
    low = enob_of_reconstruction(sine(-6.5), CYCLES, PEAK, 1.0)
    assert low.amplitude_dbfs == pytest.approx(-6.5, abs=0.01)


def test_enob_with_known_error():
    # An alternating pattern sits at the Nyquist bin, away from the signal and
    # the offset, so its whole power lands in the residual.
    error = 0.5 * (-1.0) ** np.arange(SAMPLES)
    result = enob_of_reconstruction(sine(-0.5) + error, CYCLES, PEAK, 1.0)
    assert result.enob == pytest.approx(ideal_enob(-0.5, 0.25 + 1 / 12), abs=0.02)


def test_negated_sine_shifts_phase_by_pi():
    plain = fit_sine(sine(-0.5, 0.3) - PEAK, CYCLES)
    negated = fit_sine(PEAK - sine(-0.5, 0.3), CYCLES)
    assert negated.amplitude == pytest.approx(plain.amplitude)
    shift = (negated.phase - plain.phase) % (2 * np.pi)
    assert shift == pytest.approx(np.pi, abs=1e-6)


PHASES = 2 * np.pi * np.arange(100) / 100


def test_reconstruction_enob_is_phase_independent():
    figures = [enob_of_reconstruction(sine(-0.5, p), CYCLES, PEAK, 1.0).enob for p in PHASES]
    assert np.ptp(figures) < 0.05


def test_rounded_code_enob_depends_on_phase():
    # 32 rounded samples hold too few quantisation errors to average out, so the
    # classic figure wanders with the sampling phase. This is why the slice is
    # judged on the unrounded reconstruction.
    figures = [enob_of_codes(np.round(sine(-0.5, p)), CYCLES).enob for p in PHASES]
    assert np.ptp(figures) > 0.2


# RECONSTRUCTION

@pytest.fixture
def pipeline():
    r_in = np.linspace(-0.999, 0.999, 401)
    gain = np.full(STAGES, GAIN)
    step = np.full(STAGES, STEP)
    offset = 0.02 * np.sin(np.arange(STAGES))
    bits, last = forward(r_in, gain, step, offset)
    assert np.all(np.abs(last) <= 1.0)
    return r_in, bits, gain, step, offset


BOUND = 1.0 / GAIN**STAGES


def test_reconstruct_recovers_input(pipeline):
    r_in, bits, gain, step, offset = pipeline
    assert np.max(np.abs(reconstruct(bits, gain, step, offset) - r_in)) <= BOUND


@pytest.mark.parametrize("fault", ["inverted_bit", "step_sign", "gain_off"])
def test_reconstruct_catches_wrong_model(pipeline, fault):
    r_in, bits, gain, step, offset = pipeline
    if fault == "inverted_bit":
        bits = bits.copy()
        bits[:, 4] = 1 - bits[:, 4]
    elif fault == "step_sign":
        step = -step
    else:
        gain = gain * 1.01
    assert np.max(np.abs(reconstruct(bits, gain, step, offset) - r_in)) > 10 * BOUND


def test_fit_stage_exact():
    r_in = np.linspace(-1, 1, 21)
    d = np.where(r_in > 0, 1.0, -1.0)
    r_out = 1.57 * r_in - d * 0.79 + 0.013
    fit = fit_stage(r_in, d, r_out)
    assert fit.gain == pytest.approx(1.57, abs=1e-9)
    assert fit.step == pytest.approx(0.79, abs=1e-9)
    assert fit.offset == pytest.approx(0.013, abs=1e-9)
    assert fit.max_deviation < 1e-9

    inverted = fit_stage(r_in, -d, r_out)
    assert inverted.step == pytest.approx(-0.79, abs=1e-9)


def test_fit_stage_linearity():
    r_in = np.linspace(-1, 1, 41)
    d = np.where(r_in > 0, 1.0, -1.0)
    fit = fit_stage(r_in, d, 1.6 * r_in - 0.8 * d + 1e-3 * r_in**3)
    assert 0 < fit.linearity_pct(2.0) < 0.05


def test_fit_line_cubic():
    x = np.linspace(-0.2, 0.2, 41)
    fit = fit_line(x, 1e-6 + 2e-4 * x + 3e-5 * x**3, cubic=True)
    assert fit.gm == pytest.approx(2e-4, rel=1e-2)
    assert fit.cubic == pytest.approx(3e-5, rel=1e-9)
    assert fit_line(x, 2e-4 * x).cubic is None


# CAPTURE MARGINS

def test_margins():
    assert least_margins([0, 10, 20, 30], [-5, 7, 17, 26, 35]) == (6, 3)
    assert least_margins([0, 10, 20], [2, 13]) == (2, 7)
    assert least_margins([0, 10, 20], [8, 19]) == (8, 1)


def test_worst_over_bits_both_orders():
    assert worst_over_bits({"b0": (2, 7), "b1": (8, 1)}) == ("b0", 2, "b1", 1)
    assert worst_over_bits({"b0": (8, 1), "b1": (2, 7)}) == ("b1", 2, "b0", 1)


def test_margins_without_usable_edge():
    with pytest.raises(ValueError):
        least_margins([10], [5, 15])


# LAUNCH DELAYS

def test_launch_delays():
    assert launch_delays([2, 13, 24], [0, 10, 20, 30], 1, 5) == (2, 4, 0)
    assert launch_delays([10, 12], [0, 10], 0, 5) == (0, 2, 0)


def test_launch_delays_both_orders():
    assert launch_delays([2, 14], [0, 10], 1, 5) == (2, 4, 0)
    assert launch_delays([4, 12], [0, 10], 1, 5) == (2, 4, 0)


def test_launch_delays_outside_window():
    assert launch_delays([1, 13, 25, 32], [0, 10, 20, 30], 1.5, 4) == (1, 5, 2)
    assert launch_delays([1.5, 14], [0, 10], 1.5, 4) == (1.5, 4, 0)


def test_launch_delays_leave_out_changes_before_first_edge():
    assert launch_delays([-3, 2, 15], [0, 10], 1, 5) == (2, 5, 0)


@pytest.mark.parametrize("changes, launches, earliest, latest", [
    ([-1], [0, 10], 1, 5),
    ([], [0, 10], 1, 5),
    ([2], [], 1, 5),
    ([2, np.nan], [0, 10], 1, 5),
    ([2], [0, 10], 5, 1),
])
def test_launch_delays_refusals(changes, launches, earliest, latest):
    with pytest.raises(ValueError):
        launch_delays(changes, launches, earliest, latest)


# WRDATA READER

def test_read_singlescale():
    data = read_wrdata(CASES / "singlescale.txt", ["v(outp)", "v(outn)"])
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert data["v(outn)"] == pytest.approx([0.9, 0.89, 0.88])


def test_read_paired():
    data = read_wrdata(CASES / "paired.txt", ["i(vp)", "i(vn)"])
    assert data["i(vn)"] == pytest.approx([-2e-6, -2.5e-6])


# REFUSALS

@pytest.mark.parametrize("name, names, error", [
    ("missing.txt", ["v(outp)"], FileNotFoundError),
    ("empty.txt", ["v(outp)"], ValueError),
    ("garbled.txt", ["v(outp)"], ValueError),
    ("short_line.txt", ["v(outp)"], ValueError),
    ("nan.txt", ["v(outp)"], ValueError),
    ("singlescale.txt", ["v(outx)"], ValueError),
    ("paired.txt", ["i(vp)"], ValueError),
])
def test_read_refusals(name, names, error):
    with pytest.raises(error):
        read_wrdata(CASES / name, names)


@pytest.mark.parametrize("samples, cycles", [
    ([], CYCLES),
    (np.ones(7), 3),
    (np.where(np.arange(SAMPLES) == 3, np.nan, sine(-0.5)), CYCLES),
    (sine(-0.5), 16),
    (sine(-0.5), 17),
    (sine(-0.5), 0),
    (sine(-0.5), 14.5),
    (np.full(SAMPLES, 3.0), CYCLES),
])
def test_sine_refusals(samples, cycles):
    for call in (lambda: fit_sine(samples, cycles), lambda: enob_of_codes(samples, cycles),
                 lambda: enob_of_reconstruction(samples, cycles, PEAK, 1.0)):
        with pytest.raises(ValueError):
            call()


def test_fit_refusals():
    r = np.array([-0.5, -0.2, 0.3])
    d = np.sign(r)
    with pytest.raises(ValueError):
        fit_stage(r, d, 1.6 * r - 0.8 * d)
    r = np.linspace(0.1, 0.9, 9)
    with pytest.raises(ValueError):
        fit_stage(r, np.ones(9), 1.6 * r - 0.8)
    with pytest.raises(ValueError):
        fit_stage(np.append(r, np.inf), np.where(np.append(r, 1) > 0.5, 1.0, -1.0), np.append(r, 0))
    with pytest.raises(ValueError):
        fit_line([0, 1], [0, 1])
    with pytest.raises(ValueError):
        reconstruct([[0, 2]], [GAIN, GAIN], STEP, 0.0)
