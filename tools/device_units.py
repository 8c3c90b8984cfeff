#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^\s*X\S+\s.*\bsky130_fd_pr__[np]fet\w*", re.IGNORECASE)
PARAMETER = re.compile(r"\b(m|mult)\s*=\s*(\S+)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;].*")


def joined_lines(text):
    """SPICE lines with their '+' continuations joined, each with its first line number.

    Inline comments are cut from each physical line before the join, so a continuation
    after a commented line keeps its parameters. Blank lines are dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", line).strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def count(value, line_number):
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"line {line_number}: unit count {value!r} is not a number") from None
    if number != int(number) or number < 1:
        raise ValueError(f"line {line_number}: unit count {value!r} is not a whole number of units")
    return int(number)


def unmultiplied(text):
    """MOSFET instances of more than one unit whose mult differs from m, as (line, name, m, mult).

    The kit scales a device's mismatch by its mult, and ngspice's m leaves mult at 1."""
    faults = []
    for number, line in joined_lines(text):
        if not MOSFET.match(line):
            continue
        values = {key.lower(): count(value, number) for key, value in PARAMETER.findall(line)}
        units, mult = values.get("m", 1), values.get("mult", 1)
        if units != mult:
            faults.append((number, line.split()[0], units, mult))
    return faults


def main(paths):
    if not paths:
        sys.exit("device_units: no files given")
    failed = False
    for path in paths:
        for number, name, units, mult in unmultiplied(Path(path).read_text()):
            print(f"{path}:{number}: {name} has m={units} but mult={mult}")
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
