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
from model_adc import read_sweep                   # noqa: E402

OUT = ROOT / "doc/img"
BASE = Path(sys.argv[1] if len(sys.argv) > 1 and sys.argv[1] != "sweeps" else ROOT / "build/signoff/slice")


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
    model_codes = np.loadtxt(run_folder("slice_sine") / "model_codes.txt")[:, 1]
    fit = fit_sine(codes, 15)
    n = np.arange(codes.size)
    model = fit.offset + fit.amplitude * np.sin(2 * np.pi * 15 * n / codes.size + fit.phase)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True, height_ratios=[3, 1])
    top.plot(n, codes, "o", markersize=3, label="calibrated code")
    top.plot(n, model_codes, "x", markersize=4, label="model, same instants and weights")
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


def sweeps(base, corners):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in corners:
        for mode, style in (("fast", "-o"), ("lowpower", "--s")):
            try:
                rows = read_sweep(base / "spec" / "model_sweep" / corner / f"sweep_{mode}.csv")
            except ValueError as error:
                sys.exit(f"plots: {error}")
            label = f"{corner}, {'32' if mode == 'fast' else '8'} MS/s"
            frequency = np.array([(mhz, enob) for kind, mhz, _, enob in rows if kind == "frequency"])
            left.plot(frequency[:, 0], frequency[:, 1], style, markersize=3, label=label)
            amplitude = np.array([(dbfs, enob) for kind, _, dbfs, enob in rows if kind == "amplitude"])
            right.plot(amplitude[:, 0], amplitude[:, 1], style, markersize=3, label=label)
    left.set_xlabel("input frequency (MHz), -0.5 dBFS")
    left.set_ylabel("ENOB (bit)")
    left.set_ylim(5.5, 8.0)
    right.set_xlabel("amplitude (dBFS), 1921 cycles in 4096 samples")
    for axis in (left, right):
        axis.axhline(7.0, color="grey", linewidth=0.8)
        axis.grid(True)
    right.legend(fontsize=7)
    figure.suptitle("calibrated model, 4096-point sines")
    figure.tight_layout()
    figure.savefig(OUT / "model_enob.png", dpi=80)


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) > 1 and sys.argv[1] == "sweeps":
        sweeps(Path(sys.argv[2]), sys.argv[3].split(","))
    else:
        residue()
        sine()
        settle()
