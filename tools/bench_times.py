#!/usr/bin/env python3
import sys
from pathlib import Path


def runs(spec):
    # a run's deck or command line is written when it starts, its log last when it ends
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            start = [run / name for name in ("run.sp", "command.log.cmd") if (run / name).exists()]
            end = [run / name for name in ("run.log", "command.log") if (run / name).exists()]
            if start and end:
                yield bench.name, run.name, max(e.stat().st_mtime for e in end) - min(s.stat().st_mtime for s in start)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/slice")
    spec = folder / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: no runs under {spec}")
    table = {}
    for bench, run, seconds in runs(spec):
        table.setdefault(bench, []).append((run, seconds))
    print(f"{'bench':16} {'runs':>5} {'longest s':>10} {'total s':>9}  longest run")
    for bench, items in table.items():
        longest = max(items, key=lambda item: item[1])
        print(f"{bench:16} {len(items):5d} {longest[1]:10.0f} {sum(s for _, s in items):9.0f}  {longest[0]}")


if __name__ == "__main__":
    main()
