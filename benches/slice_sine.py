#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import enob_of_reconstruction, fit_line, fit_stage, least_margins, read_wrdata  # noqa: E402
from meas import bit_input_delays, launch_delays, reconstruct, worst_over_bits           # noqa: E402
from meas.stage import GUARD, at, edges, held_points                                     # noqa: E402
from tools.top_netlist import SUPPLY_GROUPS                                              # noqa: E402
import stage_post                                                                        # noqa: E402

STAGES = 14
WARMUP = 2                         # conversions before the record
LATENCY = 7                        # periods from a sample to the capture of its last bit, rounded down
FULL_SCALE_V = 0.25                # differential peak
CODE_MID = 128                     # 8-bit codes, 128 codes to the peak

SINE_SAMPLES = 32
SINE_CYCLES = 15
SINE_DBFS = -0.5
SINE_PHASE_DEG = 20.0
CONSTRAINTS = ROOT / "flow/radix/constraint.sdc"

DC_LEVELS = np.array([-0.95, -0.7, -0.4, -0.1, 0.15, 0.45, 0.75, 0.95]) * FULL_SCALE_V
DC_ERROR_LSB = 2.0                 # largest calibrated error accepted before power is reported

VI_LEVELS = np.linspace(-1.0, 1.0, 11) * FULL_SCALE_V
RESIDUE_PERIODS = 37               # length of benches/residue_levels.inc

PERIOD = {"fast": 31.25e-9, "lowpower": 125e-9}
BIAS = {"fast": 45e-6, "lowpower": 11.25e-6}

BIAS_LINES = ("vpb", "vpc", "vnb", "vnc")
VI_DEVICES = {"pair": ("xpp", "xpn"), "tail": ("xtp", "xtn")}

BOARD = """* BOARD: SUPPLY, REFERENCE, SPEED AND CLOCK
Vdd vdd 0 {{vdd}}
Vspeed speed 0 {{vdd*{fast}}}
Iref vdd iref 10u
Riref vdd iref 10meg
Vclk clk_source 0 PULSE(0 {{vdd}} 0 100p 100p {high:.6g} {period:.6g})
Rclk clk_source clk 50
"""

SOURCE = """* INPUT, 25 OHM A SIDE, COMMON MODE 0.50 V
Vsrcp srcp 0 {plus}
Vsrcn srcn 0 {minus}
Rsrcp srcp vinp 25
Rsrcn srcn vinn 25
"""

FRONT_END = """
* FRONT END, STAGE 1 AND ITS LOAD
Xclock vdd 0 clk track_th track_odd track_even latch_odd latch_even clock_phases
Xbias vdd 0 iref speed vpb vpc vnb vnc bias
Xth vdd 0 vinp vinn track_th holdp holdn track_hold
Xvi vdd 0 holdp holdn vip vin speed vpb transconductor
Vinp vip s1p 0
Vinn vin s1n 0
Xs1 vdd 0 s1p s1n s2p s2n track_odd sense1p sense1n steer1p steer1pb steer1n steer1nb vpb vpc vnb vnc stage
Xc1 vdd 0 sense1p sense1n latch_odd speed steer1p steer1pb steer1n steer1nb d1 d1b comparator
Xs2 vdd 0 s2p s2n s3p s3n track_even sense2p sense2n steer2p steer2pb steer2n steer2nb vpb vpc vnb vnc stage
Xc2 vdd 0 sense2p sense2n latch_even speed steer2p steer2pb steer2n steer2nb d2 d2b comparator
XTp s3p s3p 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn s3n s3n 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw1 track_th 0 100f
Cw2 track_odd 0 100f
Cw3 track_even 0 100f
Cw4 latch_odd 0 100f
Cw5 latch_even 0 100f
Cw6 vpb 0 100f
Cw7 vpc 0 100f
Cw8 vnb 0 100f
Cw9 vnc 0 100f
* Hold nets, 40 um estimated
Cw10 holdp 0 4.0f
Cw11 holdn 0 4.0f
* V/I to stage 1, 50 um estimated
Cw12 vip 0 5.0f
Cw13 vin 0 5.0f
"""


# DECKS
def deck(title, body, vectors, stop, data, mode):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    listed = " ".join(vectors)

    # the print step is also the largest internal step: 0.1 ns at 32 MS/s, scaled with the period
    step = PERIOD[mode] / 312.5
    return (f"{title}\n.include {header}\n.include {netlist}\n{body}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"save time {listed}\ntran {step:.4g} {stop:.6g}\nwrdata {data} {listed}\n.endc\n.end\n")


def board(mode):
    period = PERIOD[mode]
    return BOARD.format(fast=1 if mode == "fast" else 0, high=period / 2 - 100e-12, period=period)


def steps(levels, period, sign):
    """PWL of differential levels, each set a quarter period before the track/hold tracks it."""
    points = [(0.0, levels[0])]
    for j, level in enumerate(levels[1:], start=1):
        change = j * period - 0.25 * period
        points += [(change, levels[j - 1]), (change + 0.5e-9, level)]
    return "PWL(" + " ".join(f"{t:.6g} {0.5 + sign * v / 2:.6g}" for t, v in points) + ")"


def stage_deck(mode):
    body = (f".param fast={1 if mode == 'fast' else 0} tclk={PERIOD[mode]:.6g} ib={BIAS[mode]:.6g}\n"
            + (ROOT / "benches/stage_fixture.inc").read_text()
            + (ROOT / "benches/residue_levels.inc").read_text())
    vectors = ["v(clk)", "i(Vinp)", "i(Vinn)", "i(Voutp)", "i(Voutn)", "v(dut_d)"]
    return deck("stage characterisation", body, vectors, RESIDUE_PERIODS * PERIOD[mode], "stage.dat", mode)


def front_end_deck(mode, vectors=("v(clk)", "i(Vinp)", "i(Vinn)"), title="front-end characterisation"):
    period = PERIOD[mode]
    body = board(mode) + SOURCE.format(plus=steps(VI_LEVELS, period, 1), minus=steps(VI_LEVELS, period, -1)) + FRONT_END
    return deck(title, body, list(vectors), (len(VI_LEVELS) + 2) * period, "front_end.dat", mode)


def sine_sources(frequency, amplitude):
    """The two sides of a differential sine around the input common mode, for SOURCE."""
    return {"plus": f"SIN(0.5 {amplitude / 2:.6g} {frequency:.6g} 0 0 {SINE_PHASE_DEG})",
            "minus": f"SIN(0.5 {-amplitude / 2:.6g} {frequency:.6g} 0 0 {SINE_PHASE_DEG})"}


def slice_deck(mode, sources, conversions, title):
    bits = " ".join(f"b{STAGES - k}" for k in range(1, STAGES + 1))
    body = board(mode) + SOURCE.format(**sources) + f"""
* SLICE AND THE LOAD ON ITS LAST RESIDUE
.include {ROOT}/cells/canter_slice.spice
Xslice vdd 0 vinp vinn clk iref speed {bits} resp resn canter_slice
Vendp resp endp 0
Vendn resn endn 0
XTp endp endp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTn endn endn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""
    stop = (conversions + WARMUP + LATENCY + 1.2) * PERIOD[mode]
    return deck(title, body, slice_vectors(mode), stop, "slice.dat", mode)


def vi_vector(device, quantity):
    return f"@m.xslice.xvi.{device}.msky130_fd_pr__pfet_01v8_lvt[{quantity}]"


def slice_vectors(mode):
    monitors = [f"i(v.xslice.vmon{k}{side})" for k in range(2, STAGES + 1) for side in "pn"]
    supplies = [f"i(v.xslice.vsup_{group})" for group in SUPPLY_GROUPS]
    vectors = (["v(clk)", "i(vdd)"] + [f"v(b{b})" for b in range(STAGES)] + monitors + ["i(vendp)", "i(vendn)"]
               + supplies)
    if mode == "fast":
        vectors += ["v(xslice.track_odd)", "v(xslice.track_even)"] + [f"v(xslice.{line})" for line in BIAS_LINES]
        vectors += [vi_vector(device, quantity) for pair in VI_DEVICES.values() for device in pair
                    for quantity in ("vds", "vdsat")]
    return vectors


# RUNS
def job_count(environment=None):
    """ngspice runs allowed at once: the cores that signoff hands to the bench, given in OMP_NUM_THREADS."""
    text = (os.environ if environment is None else environment).get("OMP_NUM_THREADS")
    if text is None:
        raise ValueError("OMP_NUM_THREADS is not set, so the cores given to the bench are unknown")
    if not re.fullmatch(r"[1-9][0-9]*", text.strip()):
        raise ValueError(f"OMP_NUM_THREADS {text!r} is not a count of cores")
    return int(text)


class Work:
    """A callable run in a thread beside the decks, counted as one ngspice run."""

    def __init__(self, function):
        self.thread = threading.Thread(target=function, daemon=True)
        self.thread.start()

    def poll(self):
        return None if self.thread.is_alive() else 0


def run_all(runs, jobs):
    """Starts the runs in the order given, at most jobs at once, and prints the wall time of each.
    A run is a deck's text or a Work function that starts one ngspice at a time."""
    base = Path(os.environ["SIGNOFF_DIR"])
    waiting, running, folders = list(runs.items()), {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name, run = waiting.pop(0)
            if callable(run):
                running[name] = (Work(run), clock.time())
                continue
            folder = base / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(run)
            with open(folder / "run.log", "w") as log:
                job = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running[name], folders[name] = (job, clock.time()), folder
        for name, (job, start) in list(running.items()):
            if job.poll() is None:
                continue
            del running[name]
            if job.poll() != 0:
                for other, _ in running.values():
                    if isinstance(other, subprocess.Popen):
                        other.kill()
                sys.exit(f"slice: ngspice failed in {folders[name]}")
            print(f"wall_{name}_s = {clock.time() - start:.1f}")
        clock.sleep(0.2)
    return folders


# CHARACTERISATION
def stage_fit(folder, vdd):
    points = held_points(stage_post.load(folder / "stage.dat"), vdd, skip=2)
    return fit_stage([p.r_in for p in points], [p.d for p in points], [p.r_out for p in points])


def front_end_fit(folder, vdd, mode):
    """Linear fit of the front end, and the cubic that maps its current back to the input voltage."""
    raw = read_wrdata(folder / "front_end.dat", ["v(clk)", "i(vinp)", "i(vinn)"])
    time = raw["time"]
    rises = edges(time, raw["v(clk)"], vdd / 2, rising=True)
    currents = []
    for j in range(len(VI_LEVELS)):
        # the track/hold samples level j at the falling edge in period j, stage 1 at the next rise
        rise = rises[np.argmin(np.abs(rises - (j + 1) * PERIOD[mode]))]
        currents.append(at(time, raw["i(vinp)"], rise - GUARD) - at(time, raw["i(vinn)"], rise - GUARD))
    currents = np.array(currents)
    return fit_line(VI_LEVELS, currents), np.polyfit(currents, VI_LEVELS, 3)


# CONVERSION
def read_slice(folder, mode):
    return read_wrdata(folder / "slice.dat", slice_vectors(mode))


def capture(raw, vdd, mode, conversions, windows=None):
    """Bits of each conversion at their capture edges and, given the converter's input delay
    windows, the least setup and hold of each bit and its delays from its launching edges.

    Stage k holds sample n from half a period k after it and is captured half a period later:
    odd stages on the falling edge of clk, even stages on the rising edge."""
    time = raw["time"]
    period = PERIOD[mode]
    falls = edges(time, raw["v(clk)"], vdd / 2, rising=False)
    rises = edges(time, raw["v(clk)"], vdd / 2, rising=True)
    samples = falls[WARMUP:WARMUP + conversions]
    if samples.size != conversions:
        raise ValueError("record too short for the conversions")
    bits = np.zeros((conversions, STAGES), dtype=int)
    margins, launches = {}, {}
    for k in range(1, STAGES + 1):
        name = f"b{STAGES - k}"
        wave = raw[f"v({name})"]
        edge_set, launch_set = (falls, rises) if k % 2 else (rises, falls)
        targets = samples + (k + 1) * period / 2
        captures = np.array([edge_set[np.argmin(np.abs(edge_set - t))] for t in targets])
        if np.any(np.abs(captures - targets) > period / 4):
            raise ValueError(f"record too short for the capture edges of {name}")
        bits[:, k - 1] = [1 if at(time, wave, edge) > vdd / 2 else 0 for edge in captures]
        if windows is None:
            continue
        changes = np.sort(np.concatenate([edges(time, wave, vdd / 2, True), edges(time, wave, vdd / 2, False)]))
        margins[name] = least_margins(changes, captures)

        # the launching edges of the record's conversions, and the one after them that ends the span
        span = launch_set[(launch_set > captures[0] - period) & (launch_set < captures[-1] + period)]
        if span.size != conversions + 1:
            raise ValueError(f"record too short for the launching edges of {name}")
        window = windows["odd" if k % 2 else "even"]
        launches[name] = launch_delays(changes[changes < span[-1]], span[:-1], window.earliest, window.latest)
    if windows is None:
        return bits, samples, None
    for name, margin in margins.items():
        print(f"{name}_setup_ns = {margin.setup * 1e9:.3f}")
        print(f"{name}_hold_ns = {margin.hold * 1e9:.3f}")
    for name, launch in launches.items():
        print(f"{name}_launch_min_ns = {launch.least * 1e9:.3f}")
        print(f"{name}_launch_max_ns = {launch.largest * 1e9:.3f}")
    print(f"launch_min_ns = {min(launch.least for launch in launches.values()) * 1e9:.3f}")
    print(f"launch_max_ns = {max(launch.largest for launch in launches.values()) * 1e9:.3f}")
    print(f"launch_outside_window = {sum(launch.outside for launch in launches.values())}")
    return bits, samples, worst_over_bits(margins)


def codes_of(bits, stage, inverse):
    r1 = reconstruct(bits, stage.gain, stage.step, stage.offset)
    return CODE_MID + CODE_MID * np.polyval(inverse, r1) / FULL_SCALE_V


def power_mw(raw, vdd, start, stop, vector="i(vdd)", sign=-1):
    """Mean power drawn through one source from start to stop; the board's supply source
    delivers a negative current, a block's monitor a positive one."""
    time = raw["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two time points from {start:.4g} s to {stop:.4g} s")
    current = sign * np.trapezoid(raw[vector][window], time[window]) / (time[window][-1] - time[window][0])
    return current * vdd * 1e3


def print_block_power(raw, vdd, start, stop):
    for group in SUPPLY_GROUPS:
        print(f"power_{group}_mw = {power_mw(raw, vdd, start, stop, f'i(v.xslice.vsup_{group})', 1):.3f}")


def print_common_modes(raw, vdd, samples):
    """Output common mode of every stage, read where the next stage ends its tracking."""
    time = raw["time"]
    falls = edges(time, raw["v(clk)"], vdd / 2, rising=False)
    rises = edges(time, raw["v(clk)"], vdd / 2, rising=True)
    for k in range(1, STAGES + 1):
        pair = ("i(vendp)", "i(vendn)") if k == STAGES else (f"i(v.xslice.vmon{k + 1}p)", f"i(v.xslice.vmon{k + 1}n)")
        reads = [e for e in (falls if k % 2 else rises) if samples[0] <= e <= samples[-1]]
        common = np.mean([(at(time, raw[pair[0]], e - GUARD) + at(time, raw[pair[1]], e - GUARD)) / 2 for e in reads])
        print(f"stage{k}_cm_ua = {common * 1e6:.2f}")


def largest_departure(time, wave, groups):
    """Largest departure of wave from its mean over each group of instants, the larger over the groups."""
    worst = 0.0
    for instants in groups:
        if len(instants) < 2:
            raise ValueError(f"{len(instants)} instants in a group, at least 2 needed")
        values = np.array([at(time, wave, instant) for instant in instants])
        if not np.all(np.isfinite(values)):
            raise ValueError("the wave is not finite at the instants")
        worst = max(worst, float(np.max(np.abs(values - values.mean()))))
    return worst


def sampling_instants(raw, vdd, start, stop):
    """Falling edges of the odd and of the even stages' track phases from start to stop."""
    groups = []
    for phase in ("odd", "even"):
        falls = edges(raw["time"], raw[f"v(xslice.track_{phase})"], vdd / 2, rising=False)
        groups.append(falls[(falls >= start) & (falls <= stop)])
    return groups


def print_bias_deviations(raw, vdd, samples, period):
    """Signal-dependent part of each bias line where the stages sample, from the first instant at which
    the last stages sample the record's first sample to the instant at which they sample its last."""
    groups = sampling_instants(raw, vdd, samples[0] + (STAGES - 1) * period / 2 - period / 4,
                               samples[-1] + STAGES * period / 2 + period / 4)
    if any(instants.size != len(samples) for instants in groups):
        raise ValueError(f"{[instants.size for instants in groups]} odd and even sampling instants "
                         f"for {len(samples)} samples: the record is cut short")
    for line in BIAS_LINES:
        deviation = largest_departure(raw["time"], raw[f"v(xslice.{line})"], groups)
        print(f"bias_{line}_deviation_mv = {deviation * 1e3:.3f}")


def least_saturation_margin(raw, devices, start, stop):
    """Least |vds| - |vdsat| of the V/I devices from start to stop, and the device that sets it."""
    time = raw["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two time points from {start:.4g} s to {stop:.4g} s")
    margins = {}
    for device in devices:
        vds, vdsat = raw[vi_vector(device, "vds")][window], raw[vi_vector(device, "vdsat")][window]
        margin = np.abs(vds) - np.abs(vdsat)
        if not np.all(np.isfinite(margin)):
            raise ValueError(f"the margin of {device} is not finite")
        margins[device] = float(margin.min())
    device = min(margins, key=margins.get)
    return margins[device], device


def print_vi_margins(raw, start, stop):
    for name, devices in VI_DEVICES.items():
        margin, _ = least_saturation_margin(raw, devices, start, stop)
        print(f"vi_{name}_margin_transient_mv = {margin * 1e3:.2f}")


def print_characterisation(stage, front_end):
    print(f"char_stage_gain = {stage.gain:.5f}")
    print(f"char_stage_step_ua = {stage.step * 1e6:.4f}")
    print(f"char_stage_offset_ua = {stage.offset * 1e6:.4f}")
    print(f"char_front_end_gm_us = {front_end.gm * 1e6:.3f}")


# MODEL
def model_work(folder):
    """Characterises the model at this corner without noise, as the transient run has none, and
    builds it in Icarus. Its decks run one at a time, so it counts as one ngspice run."""
    import model_char
    sys.path.insert(0, str(ROOT / "model"))
    import run as model

    outcome = {}

    def work():
        try:
            outcome["params"] = model_char.characterise("fast", folder, jobs=1, noise=False)
            outcome["binary"] = model.build_icarus(folder / "model_build")
        except Exception as error:     # reported when the outcome is read
            outcome["error"] = error

    return work, outcome


def model_codes(outcome, samples, frequency, amplitude, stage, inverse, folder):
    """Codes of the model on the transistor run's own sampling instants, through the same weights."""
    import run as model
    if "error" in outcome:
        raise RuntimeError(f"model characterisation: {outcome['error']}")
    if "binary" not in outcome:
        raise RuntimeError("model characterisation did not finish")
    model.write_params(folder / "params.txt", outcome["params"])
    angle = 2 * np.pi * frequency * samples + np.radians(SINE_PHASE_DEG)
    bits = model.run(outcome["binary"], folder / "params.txt", amplitude * np.sin(angle),
                     2 * np.pi * frequency * amplitude * np.cos(angle), 1, folder / "model_sine")
    return codes_of(bits, stage, inverse)


# MODES
def sine(vdd):
    mode = "fast"
    period = PERIOD[mode]
    frequency = SINE_CYCLES / (SINE_SAMPLES * period)
    amplitude = FULL_SCALE_V * 10 ** (SINE_DBFS / 20)
    windows = bit_input_delays(CONSTRAINTS)
    base = Path(os.environ["SIGNOFF_DIR"])
    model_run, model_outcome = model_work(base / "model")

    # longest first
    folders = run_all({"slice": slice_deck(mode, sine_sources(frequency, amplitude), SINE_SAMPLES,
                                           "whole slice on a coherent sine"),
                       "model": model_run, "stage_char": stage_deck(mode), "front_end_char": front_end_deck(mode)},
                      job_count())
    stage = stage_fit(folders["stage_char"], vdd)
    front_end, inverse = front_end_fit(folders["front_end_char"], vdd, mode)
    print_characterisation(stage, front_end)

    raw = read_slice(folders["slice"], mode)
    print(f"timepoints = {raw['time'].size}")
    bits, samples, worst = capture(raw, vdd, mode, SINE_SAMPLES, windows)
    codes = codes_of(bits, stage, inverse)
    enob = enob_of_reconstruction(codes, SINE_CYCLES, CODE_MID, 1)
    np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "codes.txt", np.column_stack([codes, bits]),
               fmt=["%.6f"] + ["%d"] * STAGES, header="calibrated code before rounding, then bits 13 to 0")
    rounded = np.clip(np.round(codes), 0, 255)
    print(f"enob = {enob.enob:.3f}")
    print(f"amplitude_dbfs = {enob.amplitude_dbfs:.3f}")
    print(f"clipped_codes = {int(np.count_nonzero((rounded == 0) | (rounded == 255)))}")
    print(f"setup_margin_ns = {worst.setup * 1e9:.3f}")
    print(f"hold_margin_ns = {worst.hold * 1e9:.3f}")
    print(f"power_mw = {power_mw(raw, vdd, samples[0], samples[-1] + period):.3f}")
    print_block_power(raw, vdd, samples[0], samples[-1] + period)
    print_common_modes(raw, vdd, samples)
    print_bias_deviations(raw, vdd, samples, period)
    print_vi_margins(raw, samples[0], samples[-1] + period)

    try:
        model = model_codes(model_outcome, samples, frequency, amplitude, stage, inverse, base / "model")
    except Exception as error:
        sys.exit(f"slice: the model gave no codes: {error}")
    np.savetxt(base / "model_codes.txt", np.column_stack([codes, model]), fmt="%.6f",
               header="calibrated codes before rounding: transistors, then the model")
    print(f"model_rms_lsb = {np.sqrt(np.mean((model - codes) ** 2)):.3f}")
    print(f"model_max_lsb = {np.max(np.abs(model - codes)):.3f}")


def lowpower(vdd):
    mode = "lowpower"
    period = PERIOD[mode]
    levels = np.concatenate([np.full(WARMUP, DC_LEVELS[0]), DC_LEVELS, np.full(LATENCY + 2, DC_LEVELS[-1])])
    # longest first
    folders = run_all({"slice": slice_deck(mode, {"plus": steps(levels, period, 1), "minus": steps(levels, period, -1)},
                                           DC_LEVELS.size, "whole slice on eight DC inputs at low power"),
                       "stage_char": stage_deck(mode), "front_end_char": front_end_deck(mode)},
                      job_count())
    stage = stage_fit(folders["stage_char"], vdd)
    front_end, inverse = front_end_fit(folders["front_end_char"], vdd, mode)
    print_characterisation(stage, front_end)

    raw = read_slice(folders["slice"], mode)
    print(f"timepoints = {raw['time'].size}")
    # a DC input leaves most bits standing, so their margins are read on the sine at 32 MS/s
    bits, samples, _ = capture(raw, vdd, mode, DC_LEVELS.size)
    codes = codes_of(bits, stage, inverse)
    expected = CODE_MID + CODE_MID * DC_LEVELS / FULL_SCALE_V
    for level, code in zip(DC_LEVELS, codes):
        print(f"code_at_{level * 1e3:+.0f}mv = {code:.2f}")
    error = float(np.max(np.abs(codes - expected)))
    print(f"conversion_error_lsb = {error:.3f}")
    print_common_modes(raw, vdd, samples)
    if error > DC_ERROR_LSB:
        sys.exit(f"slice_lowpower: calibrated conversions miss their inputs by {error:.2f} LSB "
                 f"(at most {DC_ERROR_LSB}), so no power is reported")
    print(f"power_mw = {power_mw(raw, vdd, samples[0], samples[-1] + period):.3f}")
    print_block_power(raw, vdd, samples[0], samples[-1] + period)


def main():
    modes = {"fast": sine, "lowpower": lowpower}
    mode = sys.argv[1] if len(sys.argv) > 1 else "fast"
    if mode not in modes:
        sys.exit(f"slice: unknown mode {mode!r}")
    modes[mode](float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    main()
