#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import fit_sine, fit_stage, read_wrdata  # noqa: E402
from meas.stage import held_points                 # noqa: E402
import stage_post                                  # noqa: E402

OUT = ROOT / "doc/img"
BASE = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/slice")


def run_folder(bench):
    folder = BASE / "spec" / bench / "tt"
    if not folder.is_dir():
        sys.exit(f"plots: no tt run of {bench} under {BASE}")
    return folder


def residue():
    wave = stage_post.load(run_folder("stage_residue") / "residue_fast.dat")
    points = stage_post.in_range(held_points(wave, 1.8, skip=2), "fast")
    r_in = np.array([p.r_in for p in points]) * 1e6
    r_out = np.array([p.r_out for p in points]) * 1e6
    d = np.array([p.d for p in points])
    fit = fit_stage(r_in, d, r_out)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True, height_ratios=[3, 1])
    top.plot(r_in, r_out, "o", markersize=3)
    top.set_ylabel("residue out (uA)")
    top.grid(True)
    bottom.plot(r_in, r_out - (fit.gain * r_in - d * fit.step + fit.offset), "o", markersize=3)
    bottom.set_ylabel("error (uA)")
    bottom.set_xlabel("residue in (uA)")
    bottom.grid(True)
    top.set_title(f"stage residue at tt, gain {fit.gain:.3f}")
    figure.tight_layout()
    figure.savefig(OUT / "stage_residue_tt.png", dpi=80)


def sine():
    table = np.loadtxt(run_folder("slice_sine") / "codes.txt")
    codes = table[:, 0]
    fit = fit_sine(codes, 15)
    n = np.arange(codes.size)
    model = fit.offset + fit.amplitude * np.sin(2 * np.pi * 15 * n / codes.size + fit.phase)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True, height_ratios=[3, 1])
    top.plot(n, codes, "o", markersize=3, label="calibrated code")
    top.plot(n, model, "-", linewidth=0.8, label="sine fit")
    top.set_ylabel("code")
    top.legend(fontsize=7)
    top.grid(True)
    bottom.plot(n, codes - model, "o", markersize=3)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("sample")
    bottom.grid(True)
    top.set_title("whole slice at tt, 15 MHz at 32 MS/s")
    figure.tight_layout()
    figure.savefig(OUT / "slice_sine_tt.png", dpi=80)


def settle():
    raw = read_wrdata(run_folder("stage_settle") / "settle_fast.dat", ["v(clk)", "i(vtermp)", "i(vtermn)"])
    time = raw["time"] * 1e9
    residue = -(raw["i(vtermp)"] - raw["i(vtermn)"]) / 1.6 * 1e6
    window = (time > 395) & (time < 440)
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(time[window], residue[window])
    axis.plot(time[window], raw["v(clk)"][window] * 10, linewidth=0.5, label="clk x 10")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tracked residue (uA)")
    axis.legend(fontsize=7)
    axis.grid(True)
    axis.set_title("largest residue step into the next stage at tt")
    figure.tight_layout()
    figure.savefig(OUT / "stage_settle_tt.png", dpi=80)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    residue()
    sine()
    settle()
