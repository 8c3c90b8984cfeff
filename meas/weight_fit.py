from pathlib import Path
from typing import NamedTuple

import numpy as np

from .wrdata import finite_number

STAGES = 14
LEAST_LEVELS = 1024
CUBIC_PASSES = 4


class CalibrationError(ValueError):
    """A whole ramp whose bits leave a weight undetermined: the converter it came from can't be
    calibrated, as against a file or a call that is wrong."""


class WeightFit(NamedTuple):
    weights: np.ndarray            # codes, b13 first
    offset: float                  # codes
    cubic: float                   # code = s + cubic*(s - mid)^3, s = bits.weights + offset
    mid: float
    residual_rms: float            # codes, over the ramp
    residual_max: float
    stuck: tuple = ()              # bits, b13 first, that never changed and kept their nominal weight

    def raw(self, bits):
        return bits_matrix(bits) @ self.weights + self.offset

    def codes(self, bits):
        """Calibrated codes before rounding."""
        s = self.raw(bits)
        return s + self.cubic * (s - self.mid) ** 3


class Ramp(NamedTuple):
    levels: np.ndarray             # V, differential at the input
    bits: np.ndarray               # N x 14, b13 first


def bits_matrix(bits):
    b = np.asarray(bits)
    if b.ndim != 2 or b.shape[1] != STAGES or b.shape[0] == 0:
        raise ValueError(f"bits must be an N x {STAGES} matrix")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be 0 or 1")
    return b.astype(float)


# RAMP FILE
def write_ramp(path, levels, bits):
    levels = np.asarray(levels, dtype=float)
    b = bits_matrix(bits).astype(int)
    if levels.ndim != 1 or levels.size != b.shape[0]:
        raise ValueError("levels and bits differ in length")
    with open(path, "w") as out:
        out.write(f"# ramp levels {levels.size}\n")
        out.write("# level_v " + " ".join(f"b{STAGES - 1 - k}" for k in range(STAGES)) + "\n")
        for level, row in zip(levels, b):
            out.write(f"{level:.9e} " + " ".join(str(v) for v in row) + "\n")


def read_ramp(path):
    """Levels and bits of a DC ramp file; a missing, truncated or garbled file is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"ramp file {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# ramp levels "):
        raise ValueError(f"{path}: no '# ramp levels N' header")
    declared = int(finite_number(lines[0].split()[3], f"{path}:1"))
    columns = lines[1].split()
    expected = ["#", "level_v"] + [f"b{STAGES - 1 - k}" for k in range(STAGES)]
    if columns != expected:
        raise ValueError(f"{path}:2: columns {' '.join(columns[1:])} are not level_v b13 ... b0")

    levels, bits = [], []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != STAGES + 1:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {STAGES + 1}")
        levels.append(finite_number(fields[0], f"{path}:{number}"))
        if any(f not in ("0", "1") for f in fields[1:]):
            raise ValueError(f"{path}:{number}: a bit is not 0 or 1")
        bits.append([int(f) for f in fields[1:]])
    if len(levels) != declared:
        raise ValueError(f"{path}: {len(levels)} levels of the {declared} declared, the file is truncated")
    return Ramp(np.array(levels), np.array(bits, dtype=int))


# FIT
def _check_order(weights):
    """Weights must fall from b13 towards b0; a reversed bit order makes them rise."""
    top = weights[:8]
    falling = np.count_nonzero(top[:-1] > top[1:])
    if falling < 5:
        raise ValueError(f"weights do not fall from b13 to b0 ({np.array2string(weights, precision=2)}): "
                         "the bit order looks reversed")


def nominal_weights(mid=128.0):
    """Radix-1.6 weights in codes, b13 first, as the converter loads them at reset."""
    return 2 * mid / 1.6 ** np.arange(1, STAGES + 1)


def fit_weights(levels, bits, full_scale, mid=128.0, cubic=True, stuck="refuse"):
    """Bit weights, offset and third-order term that map a DC ramp's bits to its levels.

    The target of each level is mid + mid*level/full_scale codes. The weights and
    offset minimise the squared error of s + cubic*(s - mid)^3 against it, solved by
    linear least squares with the cubic's regressor taken from the previous pass.
    A bit that never changes along the ramp is refused, or with stuck="nominal" keeps its
    nominal weight, since the offset then takes up its constant part.
    """
    if stuck not in ("refuse", "nominal"):
        raise ValueError(f"stuck must be 'refuse' or 'nominal', not {stuck!r}")
    levels = np.asarray(levels, dtype=float)
    b = bits_matrix(bits)
    if levels.ndim != 1 or levels.size != b.shape[0]:
        raise ValueError("levels and bits differ in length")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold non-finite values")
    if levels.size < LEAST_LEVELS:
        raise ValueError(f"a ramp of {levels.size} levels is too short (at least {LEAST_LEVELS})")
    if not (np.all(np.diff(levels) > 0) or np.all(np.diff(levels) < 0)):
        raise ValueError("levels are not a monotonic ramp")
    if not full_scale > 0:
        raise ValueError("full_scale must be positive")

    target = mid + mid * levels / full_scale
    constant = np.all(b == b[0], axis=0) if stuck == "nominal" else np.zeros(STAGES, dtype=bool)
    free = ~constant
    fixed = b[:, constant] @ nominal_weights(mid)[constant]
    basis = np.column_stack([b[:, free], np.ones(levels.size)])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise CalibrationError("a bit never changes along the ramp, its weight is not determined")

    count = int(np.count_nonzero(free))
    weights = nominal_weights(mid)
    cubic_term = 0.0
    raw = target.copy()
    for _ in range(CUBIC_PASSES if cubic else 1):
        columns = [basis, ((raw - mid) ** 3)[:, None]] if cubic else [basis]
        solution, *_ = np.linalg.lstsq(np.hstack(columns), target - fixed, rcond=None)
        weights[free], offset = solution[:count], solution[count]
        cubic_term = solution[count + 1] if cubic else 0.0
        raw = b @ weights + offset

    _check_order(weights)
    fit = WeightFit(weights, float(offset), float(cubic_term), mid, 0.0, 0.0,
                    tuple(13 - k for k in np.flatnonzero(constant)))
    error = fit.codes(b) - target
    return fit._replace(residual_rms=float(np.sqrt(np.mean(error**2))), residual_max=float(np.max(np.abs(error))))


def fit_ramp_file(path, full_scale, mid=128.0, cubic=True, stuck="refuse"):
    ramp = read_ramp(path)
    return fit_weights(ramp.levels, ramp.bits, full_scale, mid, cubic, stuck)


# CODES
def missing_codes(codes, levels, full_scale, bits=8):
    """Codes that a ramp never reaches, the end codes among them. The ramp's input must pass
    full scale by at least one LSB at both ends, so that every code is asked for."""
    c = np.asarray(codes)
    top = 2**bits - 1
    if c.ndim != 1 or c.size == 0:
        raise ValueError("codes must be a non-empty 1-D record")
    if np.any((c < 0) | (c > top)) or np.any(c != np.round(c)):
        raise ValueError(f"codes must be whole numbers from 0 to {top}")
    v = np.asarray(levels, dtype=float)
    if v.shape != c.shape:
        raise ValueError(f"{v.size} levels for {c.size} codes")
    lsb = 2 * full_scale / 2**bits
    if not (full_scale > 0 and v.min() <= -full_scale - lsb and v.max() >= full_scale + lsb):
        raise ValueError("the ramp does not pass full scale at both ends, so missing codes can't be judged")
    counts = np.bincount(c.astype(int), minlength=top + 1)
    return int(np.count_nonzero(counts == 0))
