#!/usr/bin/env python3
import math
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import read_wrdata                                                              # noqa: E402
from meas.model_params import (Held, decision_delay, decision_threshold, fit_front_end,  # noqa: E402
                               fit_sampled_sine, fit_stage_cubic, input_noise_lsb, memory_from_pairs,
                               refer_noise)
from meas.noise import device_noise, held_gates, read_print                                           # noqa: E402
from meas.stage import GUARD, at, edges, held_points                                      # noqa: E402
from model.run import ModelError, write_params                                          # noqa: E402
from slice_sine import (BIAS, FRONT_END, FULL_SCALE_V, PERIOD, SINE_PHASE_DEG, SOURCE, VI_LEVELS,  # noqa: E402
                        board, deck, front_end_deck, sine_sources)
import stage_post                                                                         # noqa: E402

NOMINAL_GAIN = 1.6               # only places the driver levels
NOMINAL_STEP = 0.8               # of I_B
DRIVER_SPLIT = -0.6              # of I_B at the stage under test: the driver decides -1 below it

# Stage under test inputs, in I_B: a coarse sweep, a fine ladder across the threshold, and
# +p, x, -p, x groups that hold each x after previous inputs of opposite sign.
WARMUP_LEVELS = [0.3, 0.3]
SWEEP = list(np.linspace(-0.9, 0.9, 11))
LADDER = list(np.linspace(-0.06, 0.06, 9))
MEMORY_SWING = 0.8
MEMORY_LEVELS = [-0.5, -0.2, 0.2, 0.5]

SINE_SAMPLES = 24
SINE_WARMUP = 2
SINE_BIN = 1921 / 4096           # of the sample rate
SINE_DBFS = -0.5

NOISE_BENCH = ROOT / "benches/frontend_noise.sp"
NOISE_SPEEDS = "foreach fast 1 0"

FRONT_END_VECTORS = ["v(clk)", "i(Vinp)", "i(Vinn)", "v(holdp)", "v(holdn)"]



# STAGE DECK
def stage_levels():
    """Levels at the stage under test in I_B, with the indices of the memory pairs."""
    levels = WARMUP_LEVELS + SWEEP + LADDER
    pairs = []
    for level in MEMORY_LEVELS:
        start = len(levels)
        levels += [MEMORY_SWING, level, -MEMORY_SWING, level]
        pairs.append((start + 1, start + 3))
    return levels, pairs


def driver_pwl(levels, ib, period, sign):
    """Side current into the driver stage for each level; level j is held by the stage under
    test at the falling edge of clk in period j + 2."""
    def side(level):
        drive = (level + NOMINAL_STEP) if level > DRIVER_SPLIT else (level - NOMINAL_STEP)
        return ib * (1 + sign * drive / NOMINAL_GAIN / 2)

    points = [(0.0, side(levels[0]))]
    for j in range(1, len(levels)):
        change = (j + 1.25) * period
        points += [(change, side(levels[j - 1])), (change + 0.5e-9, side(levels[j]))]
    lines = [" ".join(f"{t:.6g} {i:.6g}" for t, i in points[k:k + 4]) for k in range(0, len(points), 4)]
    return "PWL(\n+ " + "\n+ ".join(lines) + " )"


def stage_deck(mode):
    period, ib = PERIOD[mode], BIAS[mode]
    levels, _ = stage_levels()
    body = (f".param fast={1 if mode == 'fast' else 0} tclk={period:.6g} ib={ib:.6g}\n"
            + (ROOT / "benches/stage_fixture.inc").read_text()
            + "* DRIVER INPUT\n"
            + f"Idrvp vdd drive_inp {driver_pwl(levels, ib, period, 1)}\n"
            + f"Idrvn vdd drive_inn {driver_pwl(levels, ib, period, -1)}\n")
    vectors = ["v(clk)", "i(Vinp)", "i(Vinn)", "i(Voutp)", "i(Voutn)", "v(dut_d)"]
    return deck("stage characterisation for the model", body, vectors, (len(levels) + 2.2) * period,
                "stage.dat", mode)


def stage_figures(folder, mode, vdd):
    levels, pairs = stage_levels()
    wave = stage_post.load(folder / "stage.dat")
    points = held_points(wave, vdd, skip=2)
    if len(points) != len(levels):
        raise ValueError(f"{len(points)} held points for {len(levels)} levels")
    held = [None] + [Held(p.r_in, p.d, p.r_out, q.r_in) for q, p in zip(points, points[1:])]
    used = held[len(WARMUP_LEVELS):]

    # the memory from the pairs needs a gain; two passes settle both
    memory = 0.0
    for _ in range(2):
        fit = fit_stage_cubic([h.r_in for h in used], [h.d for h in used],
                              [h.r_out - memory * h.r_prev for h in used])
        memory = memory_from_pairs([held[a] for a, _ in pairs], [held[b] for _, b in pairs], fit.gain, fit.a3)
    fit = fit_stage_cubic([h.r_in for h in used], [h.d for h in used], [h.r_out - memory * h.r_prev for h in used])
    middle = decision_threshold([h.r_in for h in used], [h.d for h in used])

    # the stage under test is even, so it holds from the falling edge
    time = wave["time"]
    falls = edges(time, wave["clk"], vdd / 2, rising=False)
    first = falls[len(WARMUP_LEVELS)]
    changes = np.concatenate([edges(time, wave["d"], vdd / 2, True), edges(time, wave["d"], vdd / 2, False)])
    delay = decision_delay(falls, changes[changes > first], PERIOD[mode])
    return fit, memory, middle, delay


# FRONT END DECKS
def front_end_dc_deck(mode):
    return front_end_deck(mode, FRONT_END_VECTORS, "front end at DC levels for the model")


def sine_wave(mode):
    frequency = SINE_BIN / PERIOD[mode]
    amplitude = FULL_SCALE_V * 10 ** (SINE_DBFS / 20)
    return frequency, amplitude


def front_end_sine_deck(mode):
    period = PERIOD[mode]
    body = board(mode) + SOURCE.format(**sine_sources(*sine_wave(mode))) + FRONT_END
    return deck("front end on a sampled sine for the model", body, FRONT_END_VECTORS,
                (SINE_WARMUP + SINE_SAMPLES + 1.2) * period, "front_end.dat", mode)


def held_reads(raw, vdd, samples):
    """Held V/I current and held voltage of each sample, read where stage 1 ends its tracking."""
    time = raw["time"]
    rises = edges(time, raw["v(clk)"], vdd / 2, rising=True)
    currents, voltages = [], []
    for sample in samples:
        later = rises[rises > sample]
        if later.size == 0:
            raise ValueError(f"no rising edge after the sample at {sample:.4g} s")
        instant = later[0] - GUARD
        currents.append(at(time, raw["i(Vinp)"], instant) - at(time, raw["i(Vinn)"], instant))
        voltages.append(at(time, raw["v(holdp)"], instant) - at(time, raw["v(holdn)"], instant))
    return np.array(currents), np.array(voltages)


def front_end_figures(dc_folder, sine_folder, mode, vdd):
    period = PERIOD[mode]
    raw = read_wrdata(dc_folder / "front_end.dat", FRONT_END_VECTORS)
    falls = edges(raw["time"], raw["v(clk)"], vdd / 2, rising=False)
    # level j is set a quarter period before the track/hold tracks it in period j
    samples = [falls[np.argmin(np.abs(falls - (j + 0.5) * period))] for j in range(len(VI_LEVELS))]
    currents, voltages = held_reads(raw, vdd, samples)
    front_end = fit_front_end(VI_LEVELS, voltages, currents)

    raw = read_wrdata(sine_folder / "front_end.dat", FRONT_END_VECTORS)
    falls = edges(raw["time"], raw["v(clk)"], vdd / 2, rising=False)[SINE_WARMUP:SINE_WARMUP + SINE_SAMPLES]
    if falls.size != SINE_SAMPLES:
        raise ValueError(f"{falls.size} samples of the sine in the record, {SINE_SAMPLES} expected")
    currents, _ = held_reads(raw, vdd, falls)
    frequency, amplitude = sine_wave(mode)
    phase = 2 * math.pi * frequency * falls + math.radians(SINE_PHASE_DEG)
    tau, k3 = fit_sampled_sine(amplitude * np.sin(phase), 2 * math.pi * frequency * amplitude * np.cos(phase),
                               currents, front_end)
    return front_end, tau, k3


# NOISE DECK
def noise_deck(mode):
    """frontend_noise itself, with its analyses run for one speed."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = NOISE_BENCH.read_text()
    if text.count(NOISE_SPEEDS) != 1:
        raise ValueError(f"{NOISE_BENCH} has no single '{NOISE_SPEEDS}' loop")
    body = text.split("\n", 1)[1].replace(NOISE_SPEEDS, f"foreach fast {1 if mode == 'fast' else 0}")
    return f"front-end and stage noise for the model\n.include {header}\n.include {netlist}\n{body}"


def noise_figures(folder, mode):
    held_gates(read_print(folder / f"held_{mode}"))
    gains = read_print(folder / f"gains_{mode}")
    totals = {}
    for name in ("th", "vi", "stages"):
        devices = device_noise(read_print(folder / f"{name}_{mode}"))
        totals[name] = math.sqrt(sum(value**2 for value in devices.values()))
    return refer_noise(totals["th"], totals["vi"], totals["stages"], gains)


# RUNS
def run_decks(decks, folder, jobs):
    """Runs every deck in its own folder, at most jobs at once; CPU seconds of each."""
    waiting = list(decks.items())
    running, cpu = {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name, text = waiting.pop(0)
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            (place / "run.sp").write_text(text)
            with open(place / "run.log", "w") as log:
                job = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
            running[job.pid] = (name, place, job)
        for pid in list(running):
            done, status, usage = os.wait4(pid, os.WNOHANG)
            if done == 0:
                continue
            name, place, job = running.pop(pid)
            job.returncode = os.waitstatus_to_exitcode(status)
            if job.returncode != 0:
                for other in running.values():
                    other[2].kill()
                raise RuntimeError(f"ngspice failed in {place} (exit {job.returncode})")
            cpu[name] = usage.ru_utime + usage.ru_stime
        clock.sleep(0.2)
    return cpu


def characterise(mode, folder, jobs=2, cpu=None, noise=True):
    """Every entry of the model's parameter file for one speed at the corner in the environment.
    cpu, a dict, receives the CPU seconds of each deck. Without noise, the noise deck is not run
    and the noise entries are zero, as for a comparison with a transient run that has none."""
    if mode not in PERIOD:
        raise ValueError(f"unknown mode {mode!r}")
    if jobs < 1:
        raise ValueError(f"jobs {jobs} must be at least 1")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(folder)
    names = {deck_name: f"char_{mode}_{deck_name}" for deck_name in ("stage", "dc", "sine", "noise")}
    decks = {names["stage"]: stage_deck(mode), names["sine"]: front_end_sine_deck(mode),
             names["dc"]: front_end_dc_deck(mode)}
    if noise:
        decks[names["noise"]] = noise_deck(mode)
    seconds = run_decks(decks, folder, jobs)
    if cpu is not None:
        cpu.update(seconds)

    stage, memory, middle, delay = stage_figures(folder / names["stage"], mode, vdd)
    front_end, tau, k3 = front_end_figures(folder / names["dc"], folder / names["sine"], mode, vdd)
    if noise:
        noise = noise_figures(folder / names["noise"], mode)
    else:
        noise = {"th_noise_v": 0.0, "stage1_noise_a": 0.0, "stage_noise_a": 0.0}
    return {
        "period_s": PERIOD[mode],
        "decision_s": delay.largest,
        "th_gain": front_end.th_gain,
        "th_tau_s": tau,
        "th_k3_per_v2": k3,
        "th_noise_v": noise["th_noise_v"],
        "vi_gm_s": front_end.gm,
        "vi_a3_a_per_v3": front_end.a3,
        "vi_offset_a": front_end.offset,
        "stage1_noise_a": noise["stage1_noise_a"],
        "stage_gain": stage.gain,
        "stage_a3_per_a2": stage.a3,
        "stage_offset_a": stage.offset,
        "stage_step_a": stage.step,
        "stage_threshold_a": middle,
        "stage_memory": memory,
        "stage_noise_a": noise["stage_noise_a"],
        # A side's current can't go below zero, and the two sides carry 2 I_B together.
        "stage_limit_a": 2 * BIAS[mode],
    }


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "fast"
    if mode not in PERIOD:
        sys.exit(f"model_char: unknown mode {mode!r}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    cpu = {}
    try:
        params = characterise(mode, folder, jobs=2, cpu=cpu)
        write_params(folder / f"params_{mode}.txt", params)
        noise = input_noise_lsb(params)
    except (OSError, ValueError, RuntimeError, ModelError) as error:
        sys.exit(f"model_char: {error}")
    for name, value in params.items():
        print(f"char_{name} = {value:.6g}")
    for name, value in noise.items():
        print(f"char_noise_{name}_lsb = {value:.4f}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    main()
