import math
from typing import NamedTuple

import numpy as np

from .noise import stages_power_factor

LSB_V = 0.5 / 256                # differential, at the input


class StageModel(NamedTuple):
    gain: float
    a3: float
    offset: float
    step: float
    residual_rms: float


class FrontEnd(NamedTuple):
    th_gain: float
    gm: float
    a3: float
    offset: float
    residual_rms: float


class Held(NamedTuple):
    r_in: float
    d: int
    r_out: float
    r_prev: float


class Delay(NamedTuple):
    largest: float
    median: float
    count: int


def _array(name, values, least=1):
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if a.size < least:
        raise ValueError(f"{name} has {a.size} values, at least {least} needed")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds non-finite values")
    return a


def _same_length(**arrays):
    sizes = {name: a.size for name, a in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"lengths differ: {sizes}")


def _decisions(d):
    d = _array("d", d)
    if not np.all(np.abs(d) == 1):
        raise ValueError("d must be +1 or -1")
    return d


def _solve(basis, y):
    scale = np.max(np.abs(basis), axis=0)
    if np.any(scale == 0):
        raise ValueError("a column of the fit is all zero")
    coefficients, _, rank, _ = np.linalg.lstsq(basis / scale, y, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("points do not determine the fit")
    coefficients = coefficients / scale
    return coefficients, y - basis @ coefficients


# STAGE
def fit_stage_cubic(r_in, d, r_out):
    """gain, a3, offset and step of r_out = gain*r_in + a3*r_in^3 + offset - d*step."""
    r_in, r_out, d = _array("r_in", r_in, 6), _array("r_out", r_out, 6), _decisions(d)
    _same_length(r_in=r_in, d=d, r_out=r_out)
    if np.all(d == d[0]):
        raise ValueError("every point has one decision, so step and offset can't be told apart")
    basis = np.column_stack([r_in, r_in**3, np.ones(r_in.size), -d])
    (gain, a3, offset, step), residual = _solve(basis, r_out)
    return StageModel(float(gain), float(a3), float(offset), float(step), float(np.sqrt(np.mean(residual**2))))


def decision_threshold(r_in, d):
    """Middle between the highest input decided -1 and the lowest decided +1."""
    r_in, d = _array("r_in", r_in, 2), _decisions(d)
    _same_length(r_in=r_in, d=d)
    low, high = r_in[d < 0], r_in[d > 0]
    if low.size == 0 or high.size == 0:
        raise ValueError("the decisions lie on one side of the threshold only")
    if low.max() >= high.min():
        raise ValueError(f"decisions overlap: -1 at {low.max():.4g}, +1 at {high.min():.4g}")
    return float((low.max() + high.min()) / 2)


def memory_from_pairs(after_plus, after_minus, gain, a3=0.0):
    """Coefficient of the previous sample's input in the output, from pairs of Held points that
    hold one input after previous inputs of opposite sign. The small difference between the two
    held inputs is taken out with the stage's own gain and a3 before the outputs are compared."""
    if len(after_plus) != len(after_minus):
        raise ValueError("unequal numbers of points after +p and after -p")
    if len(after_plus) < 2:
        raise ValueError(f"{len(after_plus)} pairs, at least 2 needed")
    if not (math.isfinite(gain) and math.isfinite(a3)):
        raise ValueError("gain and a3 must be finite")
    coefficients = []
    for plus, minus in zip(after_plus, after_minus):
        plus, minus = Held(*plus), Held(*minus)
        _array("pair", [plus.r_in, plus.r_out, plus.r_prev, minus.r_in, minus.r_out, minus.r_prev])
        if plus.d != minus.d or abs(plus.d) != 1:
            raise ValueError(f"a pair at {plus.r_in:.4g} holds different decisions")
        if not (plus.r_prev > 0 > minus.r_prev):
            raise ValueError(f"previous inputs {plus.r_prev:.4g} and {minus.r_prev:.4g} are not +p and -p")
        swing = plus.r_prev - minus.r_prev
        if abs(plus.r_in - minus.r_in) > 0.1 * swing:
            raise ValueError(f"held inputs {plus.r_in:.4g} and {minus.r_in:.4g} are not one level")
        change = (plus.r_out - minus.r_out) - gain * (plus.r_in - minus.r_in) - a3 * (plus.r_in**3 - minus.r_in**3)
        coefficients.append(change / swing)
    return float(np.mean(coefficients))


def decision_delay(hold_edges, changes, period):
    """Delay from each bit change back to the last hold edge before it: the largest and the median.
    A change with no hold edge in the half period before it is refused."""
    edges = np.sort(_array("hold_edges", hold_edges))
    changes = np.sort(_array("changes", changes))
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")
    index = np.searchsorted(edges, changes, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a bit change comes before the first hold edge")
    delays = changes - edges[index]
    if np.any(delays >= period / 2):
        raise ValueError(f"a bit change comes {delays.max():.4g} s after its hold edge, past half a period")
    return Delay(float(delays.max()), float(np.median(delays)), int(delays.size))


# FRONT END
def fit_front_end(v_in, v_held, current):
    """Track/hold gain from the held voltage, then i = gm*v + a3*v^3 + offset on the held voltage
    the model makes (th_gain*v_in), so the track/hold's own offset lands in the V/I offset."""
    v_in, v_held, current = _array("v_in", v_in, 5), _array("v_held", v_held, 5), _array("current", current, 5)
    _same_length(v_in=v_in, v_held=v_held, current=current)
    (th_gain, _), _ = _solve(np.column_stack([v_in, np.ones(v_in.size)]), v_held)
    if th_gain <= 0:
        raise ValueError(f"track/hold gain {th_gain:.4g} is not positive")
    held = th_gain * v_in
    (gm, a3, offset), residual = _solve(np.column_stack([held, held**3, np.ones(held.size)]), current)
    if gm <= 0:
        raise ValueError(f"V/I gm {gm:.4g} is not positive")
    return FrontEnd(float(th_gain), float(gm), float(a3), float(offset), float(np.sqrt(np.mean(residual**2))))


def held_voltage(front_end, current):
    """Held voltage that gives each current through the V/I's cubic, by Newton steps."""
    current = _array("current", current)
    v = (current - front_end.offset) / front_end.gm
    for _ in range(30):
        slope = front_end.gm + 3 * front_end.a3 * v**2
        if np.any(slope <= 0):
            raise ValueError("the V/I cubic folds over within the currents given")
        v = v - (front_end.gm * v + front_end.a3 * v**3 + front_end.offset - current) / slope
    left = front_end.gm * v + front_end.a3 * v**3 + front_end.offset - current
    if np.any(np.abs(left) > 1e-9 * front_end.gm):
        raise ValueError("the V/I cubic does not reach every current given")
    return v


def fit_sampled_sine(v, slope, current, front_end):
    """tau and k3 of v_held = th_gain*(v - tau*dv/dt - k3*v^2*dv/dt), from the held currents of
    a sampled sine (v and dv/dt at the sampling instants) against the DC transfer."""
    v, slope, current = _array("v", v, 6), _array("slope", slope, 6), _array("current", current, 6)
    _same_length(v=v, slope=slope, current=current)
    error = held_voltage(front_end, current) / front_end.th_gain - v
    (tau, k3), _ = _solve(np.column_stack([-slope, -v**2 * slope]), error)
    return float(tau), float(k3)


# NOISE
def refer_noise(hold_v, stage1_gates_v, stage2_gates_v, gains):
    """Noise entries of the parameter file from three integrated noise totals (V rms) and the
    small-signal gains of the same operating point: gain_vi and gain_stages are hold-gate volts
    per held volt, gm_vi amperes at stage 1's input per held volt, gain_stage the residue gain.
    The hold-node noise is kept as it is, since the model adds it after the track/hold gain."""
    for name, value in (("hold_v", hold_v), ("stage1_gates_v", stage1_gates_v), ("stage2_gates_v", stage2_gates_v)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} {value} must be finite and not negative")
    missing = [g for g in ("gain_vi", "gain_stages", "gm_vi", "gain_stage") if g not in gains]
    if missing:
        raise ValueError(f"gains lack {missing}")
    for name in ("gain_vi", "gain_stages", "gm_vi", "gain_stage"):
        if not (math.isfinite(gains[name]) and gains[name] > 0):
            raise ValueError(f"{name} {gains[name]} must be finite and positive")
    return {
        "th_noise_v": float(hold_v),
        "stage1_noise_a": float(stage1_gates_v / gains["gain_vi"] * gains["gm_vi"]),
        "stage_noise_a": float(stage2_gates_v / gains["gain_stages"] * gains["gm_vi"] * gains["gain_stage"]),
    }


def input_noise_lsb(params):
    """Track/hold, V/I with stage 1, and stages 2 to 14 referred to the input in LSB, and their sum."""
    for name in ("th_gain", "vi_gm_s", "stage_gain", "th_noise_v", "stage1_noise_a", "stage_noise_a"):
        if name not in params or not math.isfinite(params[name]):
            raise ValueError(f"{name} is missing or not finite")
    volts_per_amp = 1 / (params["vi_gm_s"] * params["th_gain"])
    parts = {
        "th": params["th_noise_v"] / params["th_gain"] / LSB_V,
        "stage1": params["stage1_noise_a"] * volts_per_amp / LSB_V,
        "stages": params["stage_noise_a"] / params["stage_gain"] * volts_per_amp / LSB_V
        * math.sqrt(stages_power_factor(params["stage_gain"])),
    }
    parts["total"] = math.sqrt(sum(value**2 for value in parts.values()))
    return parts

