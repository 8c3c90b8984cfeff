#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "radix_converter.sv"
MODEL = ROOT / "model"
sys.path.insert(0, str(MODEL))
import run as model_run  # noqa: E402

PARAMS = ROOT / "benches" / "radix_params.txt"
REPLAY = ROOT / "benches" / "radix_replay.sv"

BENCHES = {
    "bench": (ROOT / "benches" / "radix_bench.sv", ["failures", "codes_checked"]),
    "reset": (ROOT / "benches" / "radix_reset.sv", ["unknown_outputs", "depth_change", "depth_before_cycles",
                                                     "depth_after_cycles"]),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PACKAGE = re.compile(r"^\s*package\s", re.MULTILINE)


class BenchError(Exception):
    pass


def model_sources(path):
    """the model's files: one file, or every .sv of a folder with its packages first"""
    path = Path(path)
    if path.is_file():
        return [path]
    files = sorted(path.glob("*.sv")) if path.is_dir() else []
    if not any(file.name == "canter_slice_model.sv" for file in files):
        raise BenchError(f"no canter_slice_model.sv in {path}")
    return sorted(files, key=lambda file: not PACKAGE.search(file.read_text()))


def read_timing(path):
    """period_s and decision_s from a model parameter file, which must be whole and valid"""
    try:
        values = model_run.read_params(path)
    except model_run.ModelError as error:
        raise BenchError(str(error)) from None
    return values["period_s"], values["decision_s"]


def read_figures(text, names):
    """integer figures 'name = N' from a simulator's output, each exactly once"""
    for line in text.splitlines():
        if "ERROR" in line:
            raise BenchError(f"simulator reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"{name} is not an integer ('{value}')")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the simulator's output")
    return figures


def icarus(source, sources, out, arguments):
    """Compile a testbench with its sources in Icarus, run it, and return what it printed."""
    for path in [source, *sources]:
        if not Path(path).is_file():
            raise BenchError(f"no {path}")
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{source.stem}.vvp"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", source.stem, "-o", str(image), str(source)] + [str(path) for path in sources],
        capture_output=True, text=True)
    (out / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=600)
    (out / "sim.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}, log in {out / 'sim.log'}")
    return ran.stdout + ran.stderr


def simulate(kind, model, params, out, rtl=RTL):
    source, names = BENCHES[kind]
    period, decision = read_timing(params)
    printed = icarus(source, [rtl, *model_sources(model)], out,
                     [f"+params={Path(params).resolve()}", f"+period_ns={period * 1e9:.6g}",
                      f"+decision_ns={decision * 1e9:.6g}"])
    figures = read_figures(printed, names)
    if kind == "bench" and figures["codes_checked"] <= 0:
        raise BenchError("no code was checked")
    return figures


def replay(words, bits, out, period, decision, rtl=RTL):
    """Codes that the converter's RTL forms from a words file and a file of the model's bits,
    one for each line of bits; -1 where the code was unknown or not valid."""
    samples = sum(1 for line in Path(bits).read_text().splitlines() if line.strip()) if Path(bits).is_file() else 0
    if samples == 0:
        raise BenchError(f"no bits in {bits}")
    codes = Path(out) / "replay_codes.txt"
    codes.unlink(missing_ok=True)
    printed = icarus(REPLAY, [rtl], Path(out),
                     [f"+words={Path(words).resolve()}", f"+bits={Path(bits).resolve()}",
                      f"+codes={codes.resolve()}", f"+period_ns={period * 1e9:.6g}",
                      f"+decision_ns={decision * 1e9:.6g}"])
    if read_figures(printed, ["codes_written"])["codes_written"] != samples:
        raise BenchError(f"the replay wrote a code count other than the {samples} samples")
    values = codes.read_text().split() if codes.is_file() else []
    if len(values) != samples or not all(re.fullmatch(r"-?\d+", value) for value in values):
        raise BenchError(f"{codes} does not hold {samples} whole codes")
    return [int(value) for value in values]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", nargs="?", default="bench", choices=sorted(BENCHES))
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    out = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "radix" / args.kind))
    try:
        figures = simulate(args.kind, args.model, args.params, out, args.rtl)
    except (BenchError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"radix_{args.kind}: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
