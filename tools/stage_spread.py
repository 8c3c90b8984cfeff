#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.wrdata import table_rows  # noqa: E402
from model.run import NUMBER  # noqa: E402

SPEEDS = ("fast", "lowpower")
SAMPLES = 10
SPREAD_FOLDER = ROOT / "build" / "mismatch_work"
HEADER = "speed,quantity,mean,sigma,samples"

# stage_gain's figure for each speed and quantity, and its scale to the model's unit
FIGURES = {
    ("fast", "gain"): ("gain_mode", 1.0),
    ("fast", "offset_a"): ("offset_ua", 1e-6),
    ("fast", "threshold_a"): ("threshold_ua", 1e-6),
    ("lowpower", "gain"): ("gain_lowpower_mode", 1.0),
    ("lowpower", "offset_a"): ("offset_lowpower_ua", 1e-6),
    ("lowpower", "threshold_a"): ("threshold_lowpower_ua", 1e-6),
}
LINE = re.compile(r"(\w+) = (\S+)$")


def spread_path(corner):
    return SPREAD_FOLDER / f"spread_{corner}.csv"


# ONE SAMPLE
def read_figures(path):
    """The figures that stage_gain's post printed, each a finite number; anything else is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such figure log")
    printed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path} line {number} is not 'name = number': {line.strip()}")
        printed.setdefault(match.group(1), []).append((number, match.group(2)))

    figures = {}
    for key, (name, scale) in FIGURES.items():
        if name not in printed:
            raise ValueError(f"{path}: no {name}")
        if len(printed[name]) != 1:
            raise ValueError(f"{path}: {name} printed {len(printed[name])} times")
        number, text = printed[name][0]
        if not NUMBER.match(text) or not math.isfinite(float(text)):
            raise ValueError(f"{path} line {number}: {name} is not a finite number: {text}")
        figures[key] = float(text) * scale
    return figures


# EVERY SAMPLE OF A CORNER
def sample_figures(run, corner, samples=SAMPLES):
    """Each figure of samples 1 to samples of a stage_gain mismatch run at one corner, in sample order."""
    folder = Path(run) / "spec" / "stage_gain"
    if not folder.is_dir():
        raise ValueError(f"{folder}: no stage_gain runs")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    found = sorted(int(match.group(1)) for match in map(pattern.match, (p.name for p in folder.iterdir()))
                   if match)
    if found != list(range(1, samples + 1)):
        raise ValueError(f"{folder}: samples {found} at {corner}, expected 1 to {samples}")
    logs = [read_figures(folder / f"{corner}_sample_{sample}" / "post.log") for sample in found]
    return {key: np.array([log[key] for log in logs]) for key in FIGURES}


def spread(values):
    """Mean and sample standard deviation of each figure."""
    table = {}
    for key, column in values.items():
        if column.size < 2:
            raise ValueError(f"{key}: {column.size} samples, at least 2 needed")
        table[key] = (float(np.mean(column)), float(np.std(column, ddof=1)), column.size)
    return table


# SPREAD TABLE
def write_spread(path, table):
    lines = [HEADER]
    for speed, quantity in FIGURES:
        mean, sigma, count = table[speed, quantity]
        lines.append(f"{speed},{quantity},{mean!r},{sigma!r},{count}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_spread(path):
    """(speed, quantity) to (mean, sigma, samples); a missing, short or garbled table is refused."""
    table = {}
    for number, fields, line in table_rows(path, HEADER, "spread table"):
        if (len(fields) != 5 or (fields[0], fields[1]) not in FIGURES or not NUMBER.match(fields[2])
                or not NUMBER.match(fields[3]) or not fields[4].isdigit()):
            raise ValueError(f"{path}:{number}: not a spread row: {line}")
        key = (fields[0], fields[1])
        if key in table:
            raise ValueError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        mean, sigma = float(fields[2]), float(fields[3])
        if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma < 0:
            raise ValueError(f"{path}:{number}: a value is not finite, or sigma is negative")
        table[key] = (mean, sigma, int(fields[4]))
    missing = [f"{speed} {quantity}" for speed, quantity in FIGURES if (speed, quantity) not in table]
    if missing:
        raise ValueError(f"{path}: no row for {', '.join(missing)}")
    return table


def printed_name(speed, quantity, statistic):
    """Name of a spread figure in stage_gain's units: gain_sigma, offset_lowpower_mean_ua."""
    base, unit, scale = (quantity[:-2], "_ua", 1e6) if quantity.endswith("_a") else (quantity, "", 1.0)
    suffix = "" if speed == "fast" else "_lowpower"
    return f"{base}{suffix}_{statistic}{unit}", scale


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: stage_spread.py STAGE_GAIN_RUN CORNER")
    run, corner = argv
    try:
        table = spread(sample_figures(run, corner))
        SPREAD_FOLDER.mkdir(parents=True, exist_ok=True)
        write_spread(spread_path(corner), table)
    except (OSError, ValueError) as error:
        sys.exit(f"stage_spread: {error}")
    for (speed, quantity), (mean, sigma, _) in table.items():
        for statistic, value in (("mean", mean), ("sigma", sigma)):
            name, scale = printed_name(speed, quantity, statistic)
            print(f"{corner}_{name} = {value * scale:.5g}")


if __name__ == "__main__":
    main(sys.argv[1:])
