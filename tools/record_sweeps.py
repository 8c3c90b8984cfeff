#!/usr/bin/env python3
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_adc import SWEEP_KINDS, read_sweep  # noqa: E402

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
        try:
            rows = read_sweep(folder / f"sweep_{mode}.csv")
        except ValueError as error:
            lines.append(f"  {corner} {mode}: {error}")
            continue
        for kind in SWEEP_KINDS:
            cells = [f"{megahertz:.2f} MHz {dbfs:g} dBFS {enob:.2f}"
                     for row_kind, megahertz, dbfs, enob in rows if row_kind == kind]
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
