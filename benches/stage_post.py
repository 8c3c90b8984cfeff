#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import fit_line, fit_stage, read_wrdata                         # noqa: E402
from meas.stage import at, common_mode_gain, edges, held_points, overshoot, settling, threshold   # noqa: E402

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


# SETTLING
def settle(folder):
    sense = ["i(vtermp)", "i(vtermn)"]
    for mode in ("fast", "lowpower"):
        wave = load(folder / f"settle_{mode}.dat", sense)
        time = wave["time"]

        # the load's own output follows what it tracks, with its gain and its sign reversed
        residue = -(wave["i(vtermp)"] - wave["i(vtermn)"]) / 1.6
        band = 1e-3 * 2 * STAGE_RANGE[mode]
        falls = edges(time, wave["clk"], supply() / 2, rising=False)
        rises = edges(time, wave["clk"], supply() / 2, rising=True)
        results, before = [], None
        for fall in falls[2:]:
            later = rises[rises > fall]
            if later.size == 0:
                break
            settle_time, final = settling(time, residue, fall, later[0], band)
            if before is not None and abs(final - before) > 0.5 * STAGE_RANGE[mode]:
                results.append((settle_time, overshoot(time, residue, fall, later[0], before, final, KICK)))
            before = final
        if len(results) < 3:
            raise ValueError(f"only {len(results)} large steps in the {mode} record")
        name = "fast_ns" if mode == "fast" else "lowpower_ns"
        print(f"{name} = {max(r[0] for r in results) * 1e9:.3f}")
        print(f"overshoot_pct = {100 * max(r[1] for r in results):.3f}")
        print(f"{mode}_steps = {len(results)}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    actions = {"gain": gain, "residue": residue, "settle": settle}
    if bench not in actions:
        sys.exit(f"stage_post: unknown bench {bench!r}")
    actions[bench](folder)


if __name__ == "__main__":
    main()
