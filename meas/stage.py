from typing import NamedTuple

import numpy as np

GUARD = 0.3e-9           # read held values this long before the edge that ends them


class HeldPoint(NamedTuple):
    r_in: float
    cm_in: float
    r_out: float
    cm_out: float
    d: int
    edge: float


def edges(time, wave, level, rising):
    """Times at which wave crosses level, rising or falling, by linear interpolation."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, wave, instant):
    if instant < time[0] or instant > time[-1]:
        raise ValueError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, wave))


def held_points(wave, supply, skip):
    """One point per conversion of an even stage: its input just before clk falls (end of
    tracking), its output and decision just before the next clk rise (end of the load's tracking)."""
    time = wave["time"]
    falls = edges(time, wave["clk"], supply / 2, rising=False)
    rises = edges(time, wave["clk"], supply / 2, rising=True)
    points = []
    for fall in falls[skip:]:
        later = rises[rises > fall]
        if later.size == 0:
            break
        rise = later[0]
        in_p, in_n = at(time, wave["in_p"], fall - GUARD), at(time, wave["in_n"], fall - GUARD)
        out_p, out_n = at(time, wave["out_p"], rise - GUARD), at(time, wave["out_n"], rise - GUARD)
        d = 1 if at(time, wave["d"], rise - GUARD) > supply / 2 else -1
        points.append(HeldPoint(in_p - in_n, (in_p + in_n) / 2, out_p - out_n, (out_p + out_n) / 2, d, fall))
    if len(points) < 4:
        raise ValueError(f"only {len(points)} conversions in the record")
    return points


def threshold(r_in, d):
    """Input at which the decision changes: the edge farther from zero of the bracket around the
    one sign change of d over r_in, so that a threshold between levels is never read as nearer
    the centre than it may be. No change, a change the wrong way or more than one change gives
    infinity."""
    order = np.argsort(r_in)
    r, d = np.asarray(r_in, float)[order], np.asarray(d)[order]
    flips = np.nonzero(d[1:] != d[:-1])[0]
    if flips.size != 1 or d[0] != -1:
        return float("inf")
    below, above = r[flips[0]], r[flips[0] + 1]
    return float(below if abs(below) > abs(above) else above)


def common_mode_gain(points, spread):
    """dCM_out/dCM_in from the points whose input common mode sits apart from the rest."""
    cm_in = np.array([p.cm_in for p in points])
    centre = np.median(cm_in)
    high = [p for p in points if p.cm_in > centre + spread]
    low = [p for p in points if p.cm_in < centre - spread]
    if not high or not low:
        raise ValueError("no common-mode step in the record")
    step_in = np.mean([p.cm_in for p in high]) - np.mean([p.cm_in for p in low])
    step_out = np.mean([p.cm_out for p in high]) - np.mean([p.cm_out for p in low])
    return float(step_out / step_in)


def settling(time, residue, start, end, band):
    """Settling time from start, overshoot and final value of a residue between start and end.

    The final value is the one just before end; the residue is settled from the last instant
    at which it lies outside final +- band."""
    window = (time >= start) & (time <= end - GUARD)
    if np.count_nonzero(window) < 3:
        raise ValueError("no samples in the settling window")
    t, r = time[window], residue[window]
    final = r[-1]
    outside = np.nonzero(np.abs(r - final) > band)[0]
    settle = 0.0 if outside.size == 0 else float(t[outside[-1]] - start)
    return settle, final


def overshoot(time, residue, start, end, before, final, kick=0.0):
    """Largest excursion past the final value in the direction of the step, as a share of the step,
    from kick after start on."""
    window = (time >= start + kick) & (time <= end - GUARD)
    if np.count_nonzero(window) < 3:
        raise ValueError("no samples in the overshoot window")
    step = final - before
    if step == 0:
        raise ValueError("zero step")
    beyond = float(np.max((residue[window] - final) * np.sign(step)))
    return beyond / abs(step) if beyond > 0 else 0.0


# SATURATION MARGINS

class GroupMargin(NamedTuple):
    least: float
    least_device: str
    least_time: float
    settled: float
    settled_device: str
    settled_time: float


def saturation_margin(vds, vdsat):
    """vds - vdsat of a BSIM4 instance as ngspice reports them. Both come in the device's own
    polarity, positive in saturation for a PMOS too, so a non-positive vdsat means the values
    were taken some other way and is refused. So is a vds that never moves: ngspice writes a
    device value that was not saved through the run as its last value at every instant."""
    vds, vdsat = np.asarray(vds, float), np.asarray(vdsat, float)
    if vds.shape != vdsat.shape or vds.size == 0:
        raise ValueError(f"vds has {vds.size} values and vdsat {vdsat.size}")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise ValueError("vds or vdsat holds non-finite values")
    if np.any(vdsat <= 0):
        raise ValueError("vdsat is not positive: not a BSIM4 instance's own polarity")
    if vds.size > 1 and np.ptp(vds) == 0:
        raise ValueError("vds never moves: not saved through the run")
    return vds - vdsat


def group_margin(time, margins, start, instants):
    """Least margin over a group of devices from start to the end of the record, and least of
    their settled margins read at the given instants, each with the device and instant that set it.

    margins maps a device name to its margin over time."""
    time = np.asarray(time, float)
    if not margins:
        raise ValueError("no devices in the group")
    instants = np.asarray(instants, float).ravel()
    if instants.size == 0:
        raise ValueError("no instants for the settled margin")
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no record after {start:.4g} s")

    least = settled = None
    for device, margin in margins.items():
        margin = np.asarray(margin, float)
        if margin.shape != time.shape:
            raise ValueError(f"{device}: {margin.size} values for {time.size} instants")
        if not np.all(np.isfinite(margin)):
            raise ValueError(f"{device}: non-finite margin")
        index = int(np.argmin(np.where(window, margin, np.inf)))
        if least is None or margin[index] < least[0]:
            least = (float(margin[index]), device, float(time[index]))
        values = [at(time, margin, instant) for instant in instants]
        index = int(np.argmin(values))
        if settled is None or values[index] < settled[0]:
            settled = (values[index], device, float(instants[index]))
    return GroupMargin(*least, *settled)
