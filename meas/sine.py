import math
from typing import NamedTuple

import numpy as np


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    residual_rms: float


class Enob(NamedTuple):
    enob: float
    sinad_db: float
    amplitude_dbfs: float


class CodeEnob(NamedTuple):
    enob: float
    sinad_db: float
    amplitude: float


def _record(samples, cycles):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError("samples must be a non-empty 1-D record")
    if x.size < 8:
        raise ValueError(f"need at least 8 samples, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("samples hold non-finite values")
    n = x.size
    if int(cycles) != cycles or not 0 < cycles < n / 2:
        raise ValueError(f"cycles must be a whole number in (0, {n / 2}), got {cycles}")
    if math.gcd(int(cycles), n) != 1:
        raise ValueError(f"cycles {cycles} is not coprime with {n} samples")
    return x, int(cycles)


def fit_sine(samples, cycles):
    """Fit offset + amplitude*sin(2*pi*cycles*n/N + phase), amplitude >= 0."""
    x, cycles = _record(samples, cycles)
    n = x.size
    angle = 2 * np.pi * cycles * np.arange(n) / n
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(n)])
    (a, b, c), *_ = np.linalg.lstsq(basis, x, rcond=None)

    amplitude = math.hypot(a, b)
    if amplitude <= 1e-12 * np.max(np.abs(x)):
        raise ValueError("fitted amplitude is zero")
    residual = x - basis @ np.array([a, b, c])
    return SineFit(amplitude, math.atan2(b, a), float(c), float(np.sqrt(np.mean(residual**2))))


def _enob(signal_power, noise_power):
    if noise_power <= 0:
        raise ValueError("noise power is zero, ENOB is unbounded")
    sinad_db = 10 * math.log10(signal_power / noise_power)
    return sinad_db, (sinad_db - 1.76) / 6.02


def enob_of_reconstruction(values, cycles, full_scale, lsb):
    """ENOB of a calibrated reconstruction before final rounding.

    full_scale is the peak of the full-scale sine (128 codes for 8 bits). The
    ideal rounding noise lsb^2/12 is added to the fit residual, so an exact
    reconstruction reads the ideal figure whatever the sampling phase.
    """
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise ValueError("full_scale must be positive")
    if not (math.isfinite(lsb) and lsb > 0):
        raise ValueError("lsb must be positive")
    fit = fit_sine(values, cycles)

    sinad_db, enob = _enob(fit.amplitude**2 / 2, fit.residual_rms**2 + lsb**2 / 12)
    return Enob(enob, sinad_db, 20 * math.log10(fit.amplitude / full_scale))


def enob_of_codes(codes, cycles):
    """Classic ENOB of rounded codes from the fit residual alone."""
    fit = fit_sine(codes, cycles)
    sinad_db, enob = _enob(fit.amplitude**2 / 2, fit.residual_rms**2)
    return CodeEnob(enob, sinad_db, fit.amplitude)
