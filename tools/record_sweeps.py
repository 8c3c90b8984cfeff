#!/usr/bin/env python3
import csv
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODES = ("fast", "lowpower")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return head + (" with uncommitted changes" if dirty else "")


def corner_lines(run, corner):
    folder = Path(run) / "spec" / "model_sweep" / corner
    lines = []
    for mode in MODES:
        table = folder / f"sweep_{mode}.csv"
        if not table.is_file():
            lines.append(f"  {corner} {mode}: no table")
            continue
        with open(table) as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            lines.append(f"  {corner} {mode}: empty table")
            continue
        for kind in ("frequency", "amplitude"):
            cells = [f"{float(r['frequency_mhz']):.2f} MHz {float(r['amplitude_dbfs']):g} dBFS {float(r['enob']):.2f}"
                     for r in rows if r["kind"] == kind]
            lines.append(f"  {corner} {mode} ENOB against {kind}: " + "; ".join(cells))
    log = folder / "command.log"
    if not any("ENOB" in line for line in lines):
        last = log.read_text().strip().splitlines()[-1:] if log.is_file() else ["no command.log"]
        lines.append(f"  {corner}: {last[0] if last else 'empty command.log'}")
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: record_sweeps.py RUN_FOLDER CORNERS STATUS")
    run, corners, status = argv
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    print(f"make sweeps, {stamp}, {commit()}, corners {corners}: exit status {status}")
    for corner in corners.split(","):
        print("\n".join(corner_lines(run, corner)))
    print()


if __name__ == "__main__":
    main(sys.argv[1:])
