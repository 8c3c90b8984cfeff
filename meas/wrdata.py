import math
from pathlib import Path

import numpy as np


def finite_number(field, where):
    """A finite float from a text field; where names the file and line for the error."""
    try:
        value = float(field)
    except ValueError:
        raise ValueError(f"{where}: field {field!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: field {field!r} is not finite")
    return value


def table_rows(path, header, what):
    """(line number, fields, line) of each row of a comma-separated table under its header line;
    a missing file, a wrong header or a table without rows is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {what} {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != header:
        raise ValueError(f"{path}: the first line is not '{header}'")
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    return [(number, line.split(","), line) for number, line in enumerate(lines[1:], start=2)]


def _is_header(fields):
    try:
        [float(f) for f in fields]
    except ValueError:
        return True
    return False


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {"time": ..., name: ...}.

    With a header (wr_vecnames) columns are found by name, and every column
    named like the first one is a scale column. Without a header the layout
    must be time value time value ..., one pair per requested name in order.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    lines = [(i, line.split()) for i, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(i, fields) for i, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = list(names)

    # COLUMN LAYOUT
    if _is_header(lines[0][1]):
        header = [h.lower() for h in lines[0][1]]
        lines = lines[1:]
        missing = [n for n in names if n.lower() not in header]
        if missing:
            raise ValueError(f"{path}: header lacks {missing}")
        scales = [c for c, h in enumerate(header) if h == header[0]]
        columns = {n: header.index(n.lower()) for n in names}
        width = len(header)
    else:
        width = len(lines[0][1])
        if width != 2 * len(names):
            raise ValueError(f"{path}: {width} columns for {len(names)} names without a header")
        scales = list(range(0, width, 2))
        columns = {n: 2 * k + 1 for k, n in enumerate(names)}
    if not lines:
        raise ValueError(f"{path}: no data lines")

    # DATA
    rows = []
    for line_number, fields in lines:
        if len(fields) != width:
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, expected {width}")
        rows.append([finite_number(f, f"{path}:{line_number}") for f in fields])
    table = np.array(rows)

    time = table[:, scales[0]]
    if any(not np.array_equal(time, table[:, c]) for c in scales[1:]):
        raise ValueError(f"{path}: scale columns disagree")
    return {"time": time, **{n: table[:, c] for n, c in columns.items()}}
