#!/usr/bin/env python3
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_adc                                                            # noqa: E402
import model_char                                                           # noqa: E402
import radix_bench                                                          # noqa: E402
import run as model                                                         # noqa: E402
from meas.weight_fit import CalibrationError                                # noqa: E402
from meas.wrdata import table_rows                                          # noqa: E402
from tools.stage_spread import SPEEDS, printed_name, read_spread, spread_path  # noqa: E402

DRAWS = range(1, 21)               # draw seeds
JOBS = 3                           # ngspice runs at once
ERRORS = (OSError, ValueError, RuntimeError, model.ModelError, radix_bench.BenchError)
TABLE = "draws.csv"
HEADER = "speed,draw,calibrated,enob,missing_codes"


# DRAWS
def draw_stages(params, spread, speed, seed):
    """Each stage's gain, offset and threshold drawn around the corner's own values, with the
    standard deviation that stage_gain's mismatch samples give at the same corner and speed."""
    sigma = np.array([spread[speed, column][1] for column in model.STAGE_COLUMNS])
    # One generator a draw, shared by both speeds, so that a draw is the same set of stages in each.
    normal = np.random.default_rng(seed).standard_normal((model.STAGES, len(model.STAGE_COLUMNS)))
    return model.shared_stages(params) + normal * sigma


def summary(rows):
    """Least and mean ENOB and the number of draws with missing codes, from (enob, missing codes) rows."""
    if not rows:
        raise ValueError("no draws")
    enob = np.array([row[0] for row in rows], dtype=float)
    missing = np.array([row[1] for row in rows])
    if not np.all(np.isfinite(enob)):
        raise ValueError("an ENOB is not finite")
    if np.any(missing < 0):
        raise ValueError("a count of missing codes is negative")
    return {"least_enob": float(enob.min()), "mean_enob": float(enob.mean()),
            "draws_with_missing_codes": int(np.count_nonzero(missing)), "draws": len(rows)}


# DRAW TABLE
# A draw whose ramp the weight fit can't calibrate has no ENOB and no missing codes.
def write_table(path, rows):
    with open(path, "w") as table:
        table.write(HEADER + "\n")
        for speed, draw, enob, missing in rows:
            figures = "," if enob is None else f"{enob:.4f},{missing}"
            table.write(f"{speed},{draw},{0 if enob is None else 1},{figures}\n")


def read_table(path):
    """Rows (speed, draw, ENOB, missing codes), both None for a draw that was not calibrated; a
    missing, empty or garbled table is refused."""
    rows = []
    for number, fields, line in table_rows(path, HEADER, "draw table"):
        try:
            if len(fields) != 5 or fields[0] not in SPEEDS or fields[2] not in ("0", "1"):
                raise ValueError
            if fields[2] == "0":
                if fields[3:] != ["", ""]:
                    raise ValueError
                row = (fields[0], int(fields[1]), None, None)
            else:
                row = (fields[0], int(fields[1]), float(fields[3]), int(fields[4]))
                if not np.isfinite(row[2]) or row[3] < 0:
                    raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: not a draw row: {line}") from None
        rows.append(row)
    return rows


# RUN
def suffix(speed):
    return "" if speed == "fast" else "_lowpower"


def characterise(folder):
    # One speed at a time, so that no more than JOBS ngspice runs are up at once.
    params, cpu = {}, {}
    for speed in SPEEDS:
        params[speed] = model_char.characterise(speed, folder, jobs=JOBS, cpu=cpu)
    return params, cpu


def main():
    if sys.argv[1:]:
        sys.exit(f"model_mismatch: unknown arguments {' '.join(sys.argv[1:])}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    start = clock.time()
    try:
        spread = read_spread(spread_path(corner))
        params, cpu = characterise(folder)
        print(f"wall_characterisation_s = {clock.time() - start:.1f}")
        print(f"cpu_characterisation_s = {sum(cpu.values()):.1f}")
        binary = model.build(folder / "model_build")
        shared = {speed: model_adc.speed_figures(binary, params[speed], folder / f"model_{speed}")[0]
                  for speed in SPEEDS}
    except ERRORS as error:
        sys.exit(f"model_mismatch: {error}")
    for speed in SPEEDS:
        for column in model.STAGE_COLUMNS:
            name, scale = printed_name(speed, column, "sigma")
            print(f"{name} = {spread[speed, column][1] * scale:.5g}")
        print(f"shared_enob{suffix(speed)} = {shared[speed]['enob']:.4f}")
        print(f"shared_missing_codes{suffix(speed)} = {shared[speed]['missing_codes']}")

    # DRAWS IN BOTH SPEEDS
    # A draw whose ramp can't be calibrated is a result of the draw, a die that the ramp fit can't
    # serve, and is counted; any other error fails the run.
    rows, failures = [], []
    for speed in SPEEDS:
        for draw in DRAWS:
            place = folder / f"model_{speed}_draw{draw}"
            try:
                place.mkdir(parents=True, exist_ok=True)
                stages_file = place / "stages.txt"
                model.write_stages(stages_file, draw_stages(params[speed], spread, speed, draw))
                figures, _ = model_adc.speed_figures(binary, params[speed], place, stages_file=stages_file)
            except CalibrationError as refusal:
                rows.append((speed, draw, None, None))
                print(f"draw{draw}_calibrated{suffix(speed)} = 0")
                print(f"model_mismatch: {speed} draw {draw} not calibrated: {refusal}", file=sys.stderr)
                continue
            except ERRORS as error:
                failures.append(f"{speed} draw {draw}: {error}")
                print(f"model_mismatch: {failures[-1]}", file=sys.stderr)
                continue
            rows.append((speed, draw, figures["enob"], figures["missing_codes"]))
            print(f"draw{draw}_enob{suffix(speed)} = {figures['enob']:.4f}")
            print(f"draw{draw}_missing_codes{suffix(speed)} = {figures['missing_codes']}")
    write_table(folder / TABLE, rows)

    # SUMMARY
    # A draw that stopped is left out of the ENOB figures but counted, and fails the run at the end.
    for speed in SPEEDS:
        ran = [row for row in rows if row[0] == speed]
        converted = [row[2:] for row in ran if row[2] is not None]
        if converted:
            for name, value in summary(converted).items():
                shown = f"{value:.4f}" if isinstance(value, float) else value
                print(f"{name}{suffix(speed)} = {shown}")
        print(f"draws_not_calibrated{suffix(speed)} = {len(ran) - len(converted)}")
        print(f"draws_failed{suffix(speed)} = {len(DRAWS) - len(ran)}")
    print(f"wall_total_s = {clock.time() - start:.1f}")
    if failures:
        sys.exit(f"model_mismatch: {len(failures)} of {len(SPEEDS) * len(DRAWS)} draws failed: "
                 + "; ".join(failures))


if __name__ == "__main__":
    main()
