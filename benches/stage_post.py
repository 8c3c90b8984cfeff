#!/usr/bin/env python3
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import fit_line, fit_stage, read_wrdata                         # noqa: E402
from meas.stage import (GUARD, at, common_mode_gain, edges, group_margin, held_points, overshoot,  # noqa: E402
                        saturation_margin, settling, threshold)

STAGE_RANGE = {"fast": 45e-6, "lowpower": 11.25e-6}             # I_R, differential peak
# The load's switch closes about 0.5 ns after the sampling edge and its charge sharing kicks the
# output current for about 0.5 ns more; overshoot is read after that, where the diode loop rings.
KICK = 1.5e-9
COLUMNS = {"clk": "v(clk)", "in_p": "i(vinp)", "in_n": "i(vinn)", "out_p": "i(voutp)",
           "out_n": "i(voutn)", "d": "v(dut_d)"}


def load(path, extra=()):
    names = list(COLUMNS.values()) + list(extra)
    raw = read_wrdata(path, names)
    wave = {key: raw[name] for key, name in COLUMNS.items()}
    wave["time"] = raw["time"]
    wave.update({name: raw[name] for name in extra})
    return wave


def in_range(points, mode):
    """The residue gain is defined over the stage's range; a driver offset can push levels past it."""
    return [p for p in points if abs(p.r_in) <= STAGE_RANGE[mode]]


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


# GAIN, THRESHOLD AND COMMON MODE
def gain(folder):
    switch = ["v(track_even)", "v(xdut.g2p)", "@m.xdut.xsp.msky130_fd_pr__nfet_01v8_lvt[vth]"]
    for mode in ("fast", "lowpower"):
        wave = load(folder / f"gain_{mode}.dat", switch)
        points = held_points(wave, supply(), skip=2)
        cm_in = np.array([p.cm_in for p in points])
        plain = in_range([p for p in points if abs(p.cm_in - np.median(cm_in)) < 0.05 * STAGE_RANGE[mode]], mode)
        if len(plain) < 4:
            sys.exit(f"stage_post: only {len(plain)} levels of the {mode} run fall inside the stage's range, "
                     "too few for a gain")
        r_in, d, r_out = [p.r_in for p in plain], [p.d for p in plain], [p.r_out for p in plain]
        suffix = "" if mode == "fast" else "_lowpower"
        if len(set(d)) == 2:
            fit = fit_stage(r_in, d, r_out)
            gain = fit.gain
            print(f"step{suffix}_ua = {fit.step * 1e6:.4f}")
            print(f"offset{suffix}_ua = {fit.offset * 1e6:.4f}")
            middle = threshold(r_in, d)
        else:
            # one decision over the whole range: the slope still gives the gain, and the
            # threshold lies beyond the widest level, above them all when every decision is -1
            gain = fit_line(r_in, r_out).gm
            middle = max(abs(r) for r in r_in) * (1 if d[0] < 0 else -1)
        print(f"gain = {gain:.5f}")
        print(f"gain{suffix}_mode = {gain:.5f}")
        print(f"threshold_pct = {100 * abs(middle) / STAGE_RANGE[mode]:.3f}")
        print(f"threshold{suffix}_ua = {middle * 1e6:.4f}")
        print(f"cm_gain{suffix} = {common_mode_gain(points, 0.05 * STAGE_RANGE[mode]):.4f}")

        # switch overdrive at the largest input side, read at the end of tracking
        widest = max(points, key=lambda p: p.r_in)
        instant = widest.edge - 0.3e-9
        time = wave["time"]
        overdrive = (at(time, wave["v(track_even)"], instant) - at(time, wave["v(xdut.g2p)"], instant)
                     - at(time, wave[switch[2]], instant))
        side = (widest.cm_in + widest.r_in / 2) / STAGE_RANGE[mode]
        print(f"switch{suffix}_side_ib = {side:.3f}")
        print(f"switch_overdrive{suffix}_mv = {overdrive * 1e3:.1f}")


# RESIDUE LINEARITY
def residue(folder):
    wave = load(folder / "residue_fast.dat")
    points = in_range(held_points(wave, supply(), skip=2), "fast")
    fit = fit_stage([p.r_in for p in points], [p.d for p in points], [p.r_out for p in points])
    print(f"inl_pct = {fit.linearity_pct(2 * STAGE_RANGE['fast']):.4f}")
    print(f"residue_gain = {fit.gain:.5f}")
    print(f"residue_points = {len(points)}")


# SETTLING AND SATURATION MARGINS
STARTUP_PERIODS = 2             # clock periods left out of the margins
# Each printed margin is the least over the devices of its roles. The deck's probe table names
# the instances of each role and writes them to probes.txt.
MARGIN_GROUPS = {
    "output_cascode": ("output_cascode",),
    "reference_cascode": ("reference_cascode",),
    "copy_cascode": ("copy_cascode",),
    "output_nmos": ("held_mirror", "output_cascode"),
    "output_pmos": ("output_source", "source_cascode"),
}


class Settle(NamedTuple):
    time: float
    edge: float
    overshoot: float
    steps: int
    large_steps: int


def settle_steps(time, clk, residue, supply, full_scale):
    """Slowest settling over every step after start-up, and largest overshoot of the large steps.

    The window before the first step only gives that step's starting value."""
    band = 1e-3 * 2 * full_scale
    falls = edges(time, clk, supply / 2, rising=False)
    rises = edges(time, clk, supply / 2, rising=True)
    settled, overshoots, before = [], [], None
    for number, fall in enumerate(falls[1:], start=1):
        later = rises[rises > fall]
        if later.size == 0:
            break
        settle_time, final = settling(time, residue, fall, later[0], band)
        if number >= 2:
            settled.append((settle_time, fall))
            # Overshoot is read on large steps only, because a small step's share blows up
            # on the switch's charge and says nothing about the loop's stability.
            if abs(final - before) > 0.5 * full_scale:
                overshoots.append(overshoot(time, residue, fall, later[0], before, final, KICK))
        before = final
    if len(overshoots) < 3:
        raise ValueError(f"only {len(overshoots)} large steps in the record")
    slowest = max(settled)
    return Settle(slowest[0], slowest[1], max(overshoots), len(settled), len(overshoots))


def read_probes(path):
    """Role of each device vector that the deck saved, from its probe table."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no probe table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["role", "vector"]:
        raise ValueError(f"{path}: the first line is not 'role vector'")
    known = {role for roles in MARGIN_GROUPS.values() for role in roles}
    probes = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in known or fields[1] in probes:
            raise ValueError(f"{path}:{number}: '{line}' is not a known role and a new vector")
        probes[fields[1]] = fields[0]
    missing = sorted(known - set(probes.values()))
    if missing:
        raise ValueError(f"{path}: no device for {missing}")
    return probes


def instance(vector):
    """xmc2p from @m.xdut.xmc2p.msky130_fd_pr__nfet_01v8_lvt"""
    parts = vector.split(".")
    return parts[-2] if len(parts) >= 3 else vector


def margins(wave, probes, supply):
    """Each group's margins, settled at the end of the stage's own tracking windows and at the end
    of its load's. The least of the two is the group's settled margin."""
    time = wave["time"]
    rises = edges(time, wave["clk"], supply / 2, rising=True)
    falls = edges(time, wave["clk"], supply / 2, rising=False)
    if rises.size <= STARTUP_PERIODS:
        raise ValueError(f"only {rises.size} clock periods in the record")
    start = rises[STARTUP_PERIODS]
    device = {vector: saturation_margin(wave[vector + "[vds]"], wave[vector + "[vdsat]"]) for vector in probes}
    result = {}
    for group, roles in MARGIN_GROUPS.items():
        members = {instance(v): device[v] for v in probes if probes[v] in roles}
        own = group_margin(time, members, start, falls[falls - GUARD > start] - GUARD)
        following = group_margin(time, members, start, rises[rises - GUARD > start] - GUARD)
        result[group] = (own, following)
    return result


def settle(folder):
    sense = ["i(vtermp)", "i(vtermn)"]
    probes = read_probes(folder / "probes.txt")
    vectors = [vector + value for vector in probes for value in ("[vds]", "[vdsat]")]
    for mode in ("fast", "lowpower"):
        wave = load(folder / f"settle_{mode}.dat", sense + vectors)
        suffix = "" if mode == "fast" else "_lowpower"

        # the load's own output follows what it tracks, with its gain and its sign reversed
        residue = -(wave["i(vtermp)"] - wave["i(vtermn)"]) / 1.6
        steps = settle_steps(wave["time"], wave["clk"], residue, supply(), STAGE_RANGE[mode])
        name = "fast_ns" if mode == "fast" else "lowpower_ns"
        print(f"{name} = {steps.time * 1e9:.3f}")
        print(f"overshoot_pct = {100 * steps.overshoot:.3f}")
        print(f"{mode}_steps = {steps.steps}")
        print(f"{mode}_large_steps = {steps.large_steps}")
        print(f"{mode}: slowest step from the edge at {steps.edge * 1e9:.2f} ns")

        for group, (own, following) in margins(wave, probes, supply()).items():
            print(f"{group}_margin{suffix}_mv = {own.least * 1e3:.1f}")
            print(f"{group}_margin_settled{suffix}_mv = {min(own.settled, following.settled) * 1e3:.1f}")
            print(f"{mode} {group}: least at {own.least_device} {own.least_time * 1e9:.2f} ns; settled "
                  f"{own.settled * 1e3:.1f} mV ending its own tracking ({own.settled_device} "
                  f"{own.settled_time * 1e9:.2f} ns), {following.settled * 1e3:.1f} mV ending the load's "
                  f"({following.settled_device} {following.settled_time * 1e9:.2f} ns)")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    actions = {"gain": gain, "residue": residue, "settle": settle}
    if bench not in actions:
        sys.exit(f"stage_post: unknown bench {bench!r}")
    actions[bench](folder)


if __name__ == "__main__":
    main()
