from typing import NamedTuple

import numpy as np


class StageFit(NamedTuple):
    gain: float
    step: float
    offset: float
    residual_rms: float
    max_deviation: float

    def linearity_pct(self, full_scale):
        return 100 * self.max_deviation / full_scale


class LineFit(NamedTuple):
    gm: float
    offset: float
    residual_rms: float
    cubic: float | None


def _finite(name, values):
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds non-finite values")
    return a


def _per_stage(name, values, stages):
    a = _finite(name, np.atleast_1d(values))
    if a.size not in (1, stages):
        raise ValueError(f"{name} has {a.size} entries for {stages} stages")
    return np.broadcast_to(a, (stages,))


def _solve(basis, y):
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("points do not determine the fit")
    residual = y - basis @ coefficients
    return coefficients, residual


def reconstruct(bits, gain, step, offset):
    """Input of stage 1 from the decisions of K stages, stage 1 first.

    Each stage obeys r_out = gain*r_in - d*step + offset with d = +1 for bit 1
    and d = -1 for bit 0. The residue after the last stage is taken as zero.
    """
    b = np.asarray(bits)
    if b.ndim != 2 or b.size == 0:
        raise ValueError("bits must be a non-empty N x K matrix")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0 or 1")
    stages = b.shape[1]
    gain = _per_stage("gain", gain, stages)
    step = _per_stage("step", step, stages)
    offset = _per_stage("offset", offset, stages)
    if np.any(gain == 0):
        raise ValueError("gain must be nonzero")

    d = 2.0 * b - 1.0
    r = np.zeros(b.shape[0])
    for k in range(stages - 1, -1, -1):
        r = (r + d[:, k] * step[k] - offset[k]) / gain[k]
    return r


def fit_stage(r_in, d, r_out):
    """Gain, step and offset of r_out = gain*r_in - d*step + offset, d = +1 or -1."""
    r_in, d, r_out = _finite("r_in", r_in), _finite("d", d), _finite("r_out", r_out)
    if not r_in.size == d.size == r_out.size:
        raise ValueError("r_in, d and r_out differ in length")
    if r_in.size < 4:
        raise ValueError(f"need at least 4 points, got {r_in.size}")
    if not np.all(np.abs(d) == 1):
        raise ValueError("d must be +1 or -1")
    if np.all(d == d[0]):
        raise ValueError("all points share one decision, step and offset are not separable")

    basis = np.column_stack([r_in, -d, np.ones(r_in.size)])
    (gain, step, offset), residual = _solve(basis, r_out)
    return StageFit(float(gain), float(step), float(offset), float(np.sqrt(np.mean(residual**2))),
                    float(np.max(np.abs(residual))))


def fit_line(x, y, cubic=False):
    """gm and offset of y = gm*x + offset; with cubic, also a3 of y = a0 + a1*x + a3*x^3."""
    x, y = _finite("x", x), _finite("y", y)
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    least = 4 if cubic else 3
    if x.size < least:
        raise ValueError(f"need at least {least} points, got {x.size}")

    (gm, offset), residual = _solve(np.column_stack([x, np.ones(x.size)]), y)
    a3 = None
    if cubic:
        (_, _, a3), _ = _solve(np.column_stack([np.ones(x.size), x, x**3]), y)
        a3 = float(a3)
    return LineFit(float(gm), float(offset), float(np.sqrt(np.mean(residual**2))), a3)
