#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model_mismatch import DRAWS, TABLE, read_table, summary                   # noqa: E402
from tools.record_sweeps import commit                                          # noqa: E402
from tools.stage_spread import SPEEDS, read_spread, spread_path                 # noqa: E402


def last_line(path):
    path = Path(path)
    if not path.is_file():
        return f"no {path.name}"
    lines = path.read_text().strip().splitlines()
    return lines[-1] if lines else f"empty {path.name}"


def shared_enob(log, speed):
    name = "shared_enob" + ("" if speed == "fast" else "_lowpower")
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE) if log.is_file() else []
    return found[0] if len(found) == 1 else "not read"


def corner_lines(run, corner, spread_file, make_log):
    lines = []
    try:
        spread = read_spread(spread_file)
        for speed in SPEEDS:
            gain, offset, threshold = (spread[speed, quantity] for quantity in ("gain", "offset_a", "threshold_a"))
            lines.append(f"  {corner} {speed} stage spread over {gain[2]} stage_gain samples: sigma of gain "
                         f"{gain[1]:.4f}, offset {offset[1] * 1e6:.3f} uA, threshold {threshold[1] * 1e6:.3f} uA")
    except ValueError as error:
        lines.append(f"  {corner}: {error}")

    folder = Path(run) / "spec" / "model_mismatch" / corner
    try:
        rows = read_table(folder / TABLE)
    except ValueError as error:
        lines.append(f"  {corner}: {error}")
        rows = []
    complete = True
    for speed in SPEEDS:
        draws = [row for row in rows if row[0] == speed]
        complete &= len(draws) == len(DRAWS)
        converted = [row for row in draws if row[2] is not None]
        if not converted:
            continue
        figures = summary([row[2:] for row in converted])
        uncalibrated = [str(row[1]) for row in draws if row[2] is None]
        refused = f", {len(uncalibrated)} not calibrated ({', '.join(uncalibrated)})" if uncalibrated else ""
        lines.append(f"  {corner} {speed}: {figures['draws']} of {len(DRAWS)} draws converted{refused}, least "
                     f"ENOB {figures['least_enob']:.2f}, mean ENOB {figures['mean_enob']:.2f}, "
                     f"{figures['draws_with_missing_codes']} with missing codes; ENOB "
                     f"{shared_enob(folder / 'command.log', speed)} with every stage at the corner's own values")
        lines.append(f"  {corner} {speed} ENOB of each draw: "
                     + "; ".join(f"{draw} " + ("not calibrated" if enob is None else f"{enob:.2f}")
                                 + (f" ({missing} missing)" if missing else "")
                                 for _, draw, enob, missing in draws))
    if not complete:
        log = folder / "command.log"
        lines.append(f"  {corner}: {last_line(log if log.is_file() else make_log)}")
    return lines


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: record_mismatch.py RUN_FOLDER CORNERS STATUS MAKE_LOG")
    run, corners, status, make_log = argv
    print(f"make mismatch, {commit()}, corners {corners}: exit status {status}")
    for corner in corners.split(","):
        print("\n".join(corner_lines(run, corner, spread_path(corner), make_log)))
    print()


if __name__ == "__main__":
    main(sys.argv[1:])
