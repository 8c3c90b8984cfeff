#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.mosfet_count import mosfets    # noqa: E402


def runs(spec):
    # a run's deck or command line is written when it starts, its log last when it ends
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            start = [run / name for name in ("run.sp", "command.log.cmd") if (run / name).exists()]
            end = [run / name for name in ("run.log", "command.log") if (run / name).exists()]
            if start and end:
                yield bench.name, run.name, max(e.stat().st_mtime for e in end) - min(s.stat().st_mtime for s in start)


def largest_deck(run):
    """MOSFET instances of the largest deck that a run simulated (a command bench runs several),
    or a dash for a command that runs no ngspice deck (the logic benches)."""
    decks = sorted(run.rglob("run.sp"))
    if not decks and (run / "command.log.cmd").is_file():
        return "-"
    if not decks:
        raise ValueError(f"no deck under {run}")
    return max(mosfets(deck) for deck in decks)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/slice")
    spec = folder / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: no runs under {spec}")
    table = {}
    for bench, run, seconds in runs(spec):
        table.setdefault(bench, []).append((run, seconds))
    print(f"{'bench':16} {'runs':>5} {'longest s':>10} {'total s':>9} {'MOSFETs':>8}  longest run")
    failed = False
    for bench, items in table.items():
        longest = max(items, key=lambda item: item[1])
        try:
            count = str(largest_deck(spec / bench / longest[0]))
        except (OSError, ValueError) as error:
            count, failed = f"error: {error}", True
        print(f"{bench:16} {len(items):5d} {longest[1]:10.0f} {sum(s for _, s in items):9.0f} {count:>8}  {longest[0]}")
    if failed:
        sys.exit("bench_times: a MOSFET count failed")


if __name__ == "__main__":
    main()
