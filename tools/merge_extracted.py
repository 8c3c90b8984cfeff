import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.device_units import joined_lines    # noqa: E402

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTIONS = ("ad", "pd", "as", "ps")


class Garbled(ValueError):
    pass


def logical_lines(text):
    lines = [line for _, line in joined_lines(text)]
    if lines and lines[0].startswith("+"):
        raise Garbled("continuation with no line before it")
    return lines


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise Garbled(f"not a number in '{line}'") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise Garbled(f"not a finite number in '{line}'")
    return value


def device(line):
    words = line.split()
    first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
    name, *nets, model = words[:first_parameter]
    parameters = {}
    for word in words[first_parameter:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise Garbled(f"bad parameter '{word}' in '{line}'")
        parameters[key.lower()] = value
    return name, nets, model, parameters


def mosfet(line):
    name, nets, model, parameters = device(line)
    if len(nets) != 4:
        raise Garbled(f"a MOSFET needs four nets: '{line}'")
    for key in ("w", "l", *JUNCTIONS):
        if key not in parameters:
            raise Garbled(f"no {key} in '{line}'")
    if "m" in parameters and number(parameters["m"], line) != 1:
        raise Garbled(f"already multiplied: '{line}'")
    values = {key: number(parameters[key], line) for key in ("w", "l", *JUNCTIONS)}
    return {"name": name, "nets": nets, "model": model, **values}


def group_key(unit):
    drain, gate, source, body = unit["nets"]
    return (unit["model"].lower(), gate, body, frozenset((drain, source)),
            round(unit["w"], 6), round(unit["l"], 6))


def shorted(unit):
    drain, gate, source, _ = unit["nets"]
    return drain == gate == source


def schematic_names(text, cell):
    """The schematic's MOSFETs by group key, with the drain each is written with."""
    names, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            _, nets, model, parameters = device(line)
            if MOSFET.fullmatch(model) and len(nets) == 4 and "w" in parameters and "l" in parameters:
                unit = {"nets": nets, "model": model, "w": number(parameters["w"], line),
                        "l": number(parameters["l"], line)}
                names.setdefault(group_key(unit), (words[0], nets[0]))
    return names


def merged_line(units, name=None, drain=None):
    first = units[0]
    gate, body = first["nets"][1], first["nets"][3]
    if drain is None:
        drain = first["nets"][0]
    source = next(iter({*first["nets"][0:3:2]} - {drain}), drain)
    name = name or first["name"]
    count = len(units)
    if count == 1:
        size = f"w={first['w']:g} l={first['l']:g}"
    else:
        size = f"w={first['w']:g} l={first['l']:g} m={count} mult={count}"
    # Units drawn the other way round bring their drain junction to the source side.
    junctions = dict.fromkeys(JUNCTIONS, 0.0)
    for unit in units:
        swapped = unit["nets"][0] != drain
        for key in JUNCTIONS:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            junctions[key] += unit[side] / count
    areas = " ".join(f"{key}={junctions[key]:.6g}" for key in JUNCTIONS)
    return f"{name} {drain} {gate} {source} {body} {first['model']} {size} {areas}"


def merge(text, schematic=None):
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise Garbled("expected exactly one .subckt ... .ends")
    head, body = lines[starts[0]], lines[starts[0] + 1:ends[0]]

    groups, others = {}, []
    for line in body:
        if line.startswith("*"):
            continue
        kind = line[0].lower()
        if kind == "x":
            _, nets, model, _ = device(line)
            if MOSFET.fullmatch(model):
                unit = mosfet(line)
                if not shorted(unit):
                    groups.setdefault(group_key(unit), []).append(unit)
                continue
            if not nets:
                raise Garbled(f"a device with no nets: '{line}'")
            others.append(line)
        elif kind in "cr":
            words = line.split()
            if len(words) < 4:
                raise Garbled(f"too short: '{line}'")
            number(re.sub(r"(?i)[a-z]+$", "", words[3]) or "x", line)
            others.append(line)
        else:
            raise Garbled(f"unexpected line '{line}'")
    if not groups:
        raise Garbled("no MOSFET in the netlist")

    # Merged devices take the schematic's names and drains, so that a bench can probe them.
    try:
        known = schematic_names(schematic, head.split()[1]) if schematic is not None else {}
    except Garbled as error:
        raise Garbled(f"in the schematic, {error}") from None
    taken = {name.lower() for name, _ in known.values()}
    out = [head]
    for key, units in groups.items():
        if key in known:
            out.append(merged_line(units, *known[key]))
        else:
            name = units[0]["name"]
            out.append(merged_line(units, name + "_extracted" if name.lower() in taken else name))
    out += others
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) not in (2, 3):
        sys.exit("usage: merge_extracted.py EXTRACTED.spice MERGED.spice [SCHEMATIC.spice]")
    source, target, *schematic = map(Path, arguments)
    for path in (source, *schematic):
        if not path.is_file():
            sys.exit(f"no netlist: {path}")
    try:
        merged = merge(source.read_text(), schematic[0].read_text() if schematic else None)
    except Garbled as error:
        sys.exit(f"{source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel units merged and shorted dummies dropped\n" + merged)


if __name__ == "__main__":
    main(sys.argv[1:])
