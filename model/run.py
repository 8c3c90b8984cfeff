#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
SOURCES = ["noise.sv", "parameters.sv", "track_hold.sv", "transconductor.sv", "stage.sv",
           "canter_slice_model.sv", "record_bench.sv"]
TOP = "record_bench"
STAGES = 14

NAMES = ["period_s", "decision_s", "th_gain", "th_tau_s", "th_k3_per_v2", "th_noise_v", "vi_gm_s",
         "vi_a3_a_per_v3", "vi_offset_a", "stage1_noise_a", "stage_gain", "stage_a3_per_a2",
         "stage_offset_a", "stage_step_a", "stage_threshold_a", "stage_memory", "stage_noise_a",
         "stage_limit_a"]
NOISE_NAMES = ["th_noise_v", "stage1_noise_a", "stage_noise_a"]

# The same number grammar as the SystemVerilog reader: no nan, inf or hex.
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ModelError(RuntimeError):
    pass


# PARAMETER FILE

def check_params(values, source="parameters"):
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{source}: unknown {', '.join(unknown)}")
    if not all(np.isfinite(float(values[name])) for name in NAMES):
        raise ModelError(f"{source}: every value must be a finite number")
    if not values["period_s"] > 0:
        raise ModelError(f"{source}: period_s must be positive")
    if not 0 < values["decision_s"] < values["period_s"] / 2:
        raise ModelError(f"{source}: decision_s must lie between 0 and half of period_s")
    if any(values[name] < 0 for name in NOISE_NAMES):
        raise ModelError(f"{source}: noise entries must not be negative")
    if not values["stage_limit_a"] > 0:
        raise ModelError(f"{source}: stage_limit_a must be positive")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or not NUMBER.match(fields[1]):
            raise ModelError(f"{path} line {number} is not 'name value': {line.strip()}")
        name, value = fields
        if name not in NAMES:
            raise ModelError(f"{path} line {number}: unknown name {name}")
        if name in values:
            raise ModelError(f"{path} line {number}: {name} given twice")
        values[name] = float(value)
    check_params(values, str(path))
    return values


def write_params(path, values):
    values = {name: float(value) for name, value in values.items()}
    check_params(values, str(path))
    Path(path).write_text("".join(f"{name} {values[name]!r}\n" for name in NAMES))


# STAGES FILE

STAGE_COLUMNS = ["gain", "offset_a", "threshold_a"]
INDEX = re.compile(r"[0-9]+$")


def shared_stages(values):
    """Rows of a stages file that repeat a parameter file's shared gain, offset and threshold."""
    row = [values["stage_gain"], values["stage_offset_a"], values["stage_threshold_a"]]
    return np.tile(np.asarray(row, dtype=float), (STAGES, 1))


def check_stages(stages, source="stages"):
    stages = np.asarray(stages, dtype=float)
    if stages.shape != (STAGES, len(STAGE_COLUMNS)):
        raise ModelError(f"{source}: {STAGES} rows of {', '.join(STAGE_COLUMNS)} expected, "
                         f"got shape {stages.shape}")
    if not np.all(np.isfinite(stages)):
        raise ModelError(f"{source}: every value must be a finite number")
    return stages


def read_stages(path):
    """Gain, offset and threshold of each stage, row k - 1 for stage k."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such stages file")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if (len(fields) != 4 or not INDEX.match(fields[0])
                or not all(NUMBER.match(field) for field in fields[1:])):
            raise ModelError(f"{path} line {number} is not 'stage gain offset_a threshold_a': {line.strip()}")
        stage = int(fields[0])
        if not 1 <= stage <= STAGES:
            raise ModelError(f"{path} line {number}: stage {stage} is not one of 1 to {STAGES}")
        if stage in rows:
            raise ModelError(f"{path} line {number}: stage {stage} given twice")
        rows[stage] = [float(field) for field in fields[1:]]
    if len(rows) != STAGES:
        raise ModelError(f"{path} holds {len(rows)} stage rows, {STAGES} expected")
    return check_stages([rows[stage] for stage in range(1, STAGES + 1)], str(path))


def write_stages(path, stages):
    stages = check_stages(stages, str(path))
    lines = ["# stage " + " ".join(STAGE_COLUMNS) + "\n"]
    lines += [f"{k} " + " ".join(repr(value) for value in row) + "\n"
              for k, row in enumerate(stages.tolist(), 1)]
    Path(path).write_text("".join(lines))


# BUILD

def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise ModelError(f"{name} is not installed or not on PATH")
    return found


def _call(command, folder, what):
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise ModelError(f"{what} failed (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


def build(folder):
    """Verilator binary of the record testbench, built in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # Every delay is checked to be nonzero when the parameters are read.
    _call([_tool("verilator"), "--binary", "--timing", "--no-sched-zero-delay", "-O2", "-j", "1",
           "--top-module", TOP, "-Mdir", folder, *[MODEL / name for name in SOURCES]],
          folder, "verilator build")
    binary = folder / f"V{TOP}"
    if not binary.is_file():
        raise ModelError(f"verilator left no binary at {binary}")
    return binary


def build_icarus(folder):
    """Icarus image of the record testbench, built in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    _call([_tool("iverilog"), "-g2012", "-s", TOP, "-o", image, *[MODEL / name for name in SOURCES]],
          folder, "iverilog build")
    return image


# RUN

def write_input(path, levels, slopes):
    levels = np.asarray(levels, dtype=float).ravel()
    slopes = np.asarray(slopes, dtype=float).ravel()
    if levels.size == 0 or levels.shape != slopes.shape:
        raise ModelError("levels and slopes must be non-empty and of one length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(slopes))):
        raise ModelError("levels and slopes must be finite")
    Path(path).write_text("".join(f"{level!r} {slope!r}\n"
                                  for level, slope in zip(levels.tolist(), slopes.tolist())))


def read_bits(path, count=None):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no bits")
    lines = path.read_text().split()
    if any(len(line) != STAGES or set(line) - {"0", "1"} for line in lines):
        raise ModelError(f"{path}: a line is not {STAGES} characters of 0 and 1")
    if count is not None and len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} samples, expected {count}")
    return np.array([[int(character) for character in line] for line in lines], dtype=int)


def run_files(binary, params_file, input_file, output_file, seed=1, stages_file=None):
    """One run of a built testbench from an input file to a bits file; stages_file gives each
    stage its own gain, offset and threshold in place of the shared ones."""
    binary = Path(binary).resolve()
    if not binary.is_file():
        raise ModelError(f"{binary}: no such model binary, build it first")
    if int(seed) < 1:
        raise ModelError("seed must be a positive integer")
    arguments = [f"+params={Path(params_file).resolve()}", f"+input={Path(input_file).resolve()}",
                 f"+output={Path(output_file).resolve()}", f"+seed={int(seed)}"]
    if stages_file is not None:
        arguments.append(f"+stages={Path(stages_file).resolve()}")
    command = [_tool("vvp"), "-n", binary] if binary.suffix == ".vvp" else [binary]
    Path(output_file).unlink(missing_ok=True)
    _call(command + arguments, Path(output_file).resolve().parent, "model run")


def run(binary, params_file, levels, slopes, seed, folder, stages_file=None):
    """Bits of each sample, N x 14 with b13 (stage 1) first."""
    read_params(params_file)
    if stages_file is not None:
        read_stages(stages_file)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_input(folder / "input.txt", levels, slopes)
    run_files(binary, params_file, folder / "input.txt", folder / "bits.txt", seed, stages_file)
    return read_bits(folder / "bits.txt", np.asarray(levels).size)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and run the slice model's record testbench.")
    commands = parser.add_subparsers(dest="command", required=True)

    building = commands.add_parser("build", help="compile the testbench")
    building.add_argument("folder", help="build folder, e.g. build/model/verilator")
    building.add_argument("--icarus", action="store_true", help="build an Icarus image instead")

    running = commands.add_parser("run", help="convert a record: one 'volts volts_per_second' line a sample")
    running.add_argument("binary", help="Verilator binary or Icarus .vvp image")
    running.add_argument("params", help="model parameter file")
    running.add_argument("input", help="input record")
    running.add_argument("output", help="bits, one line a sample, b13 first")
    running.add_argument("--seed", type=int, default=1)
    running.add_argument("--stages", help="file of each stage's own gain, offset and threshold")

    checking = commands.add_parser("check", help="read a parameter file and print its values")
    checking.add_argument("params")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            print(build_icarus(arguments.folder) if arguments.icarus else build(arguments.folder))
        elif arguments.command == "run":
            if arguments.stages is not None:
                read_stages(arguments.stages)
            run_files(arguments.binary, arguments.params, arguments.input, arguments.output,
                      arguments.seed, arguments.stages)
            print(f"{len(read_bits(arguments.output))} samples in {arguments.output}")
        else:
            for name, value in read_params(arguments.params).items():
                print(f"{name} = {value:g}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
