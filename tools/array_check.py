import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TOLERANCE_NM = 5
TOKEN = re.compile(r'"[^"]*"|\S+')


class Garbled(ValueError):
    pass


def integer(word, number):
    try:
        return int(word)
    except ValueError:
        raise Garbled(f"line {number}: {word!r} is not a whole number") from None


def device(line, number):
    """A device line as (model, x, y, parameters, substrate net, terminal nets)."""
    if line.count('"') % 2:
        raise Garbled(f"line {number}: unbalanced quotes")
    words = TOKEN.findall(line)
    if len(words) < 9:
        raise Garbled(f"line {number}: too few fields")
    model = words[2]
    x, y = (integer(word, number) for word in words[3:5])
    for word in words[5:7]:
        integer(word, number)
    rest = words[7:]
    first_net = next((i for i, word in enumerate(rest) if word.startswith('"')), None)
    if first_net is None:
        raise Garbled(f"line {number}: no substrate net")
    parameters = {}
    for word in rest[:first_net]:
        key, _, value = word.partition("=")
        parameters[key] = value
    substrate = rest[first_net].strip('"')
    terminals = rest[first_net + 1:]
    if len(terminals) % 3:
        raise Garbled(f"line {number}: terminals are not in threes")
    nets = []
    for name, length, _ in zip(terminals[0::3], terminals[1::3], terminals[2::3]):
        if not name.startswith('"'):
            raise Garbled(f"line {number}: terminal {name!r} is not a quoted net")
        integer(length, number)
        nets.append(name.strip('"'))
    return model, x, y, parameters, substrate, nets


def read_ext(text):
    """The scale in nm a unit and the device lines of a .ext file."""
    scale = None
    devices = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("scale "):
            words = line.split()
            if len(words) != 4:
                raise Garbled(f"line {number}: scale line without three values")
            try:
                lscale = float(words[3])
            except ValueError:
                raise Garbled(f"line {number}: scale {words[3]!r} is not a number") from None
            # The kit's ngspice extract style sets lambda to 1e6 to write microns, so one
            # unit is lscale millionths of a centimicron. A misread scale finds no units.
            scale = lscale * 1e-5
        elif line.startswith("device "):
            devices.append(device(line, number))
    if not scale or scale <= 0:
        raise Garbled("no scale line")
    return scale, devices


def selected_units(scale, devices, model, width, length):
    """Units of the given model and size as (x, y, substrate, gate, drain, source), in nm."""
    units = []
    for device_model, x, y, parameters, substrate, nets in devices:
        if device_model != model:
            continue
        try:
            unit_w, unit_l = (round(float(parameters[key]) * scale) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise Garbled(f"{model} at {x} {y} has no numeric w and l") from None
        if (unit_w, unit_l) != (round(width * 1000), round(length * 1000)):
            continue
        if len(nets) != 3:
            raise Garbled(f"{model} at {x} {y} has {len(nets)} terminals, not 3")
        units.append((x * scale, y * scale, substrate, *nets))
    return units


def runs(row):
    """A row's units split wherever a gap is wider than half again its closest pitch.

    Other devices of the row, such as the stage's common-mode copies beyond its hold switches,
    are of the same size and stand past such a gap, outside the array."""
    row = sorted(row)
    gaps = [b[0] - a[0] for a, b in zip(row, row[1:])]
    if not gaps:
        return [row]
    if min(gaps) <= 0:
        raise Garbled(f"two units at x = {row[0][0]:g} nm")
    pitch = min(gaps)
    groups = [[row[0]]]
    for gap, unit in zip(gaps, row[1:]):
        if gap > 1.5 * pitch:
            groups.append([])
        groups[-1].append(unit)
    return groups


def find_array(units):
    rows = defaultdict(list)
    for unit in units:
        rows[unit[1]].append(unit)
    candidates = sorted((group for row in rows.values() for group in runs(row)), key=len, reverse=True)
    if not candidates or len(candidates[0]) < 2:
        raise Garbled("no array of two or more units")
    if len(candidates) > 1 and len(candidates[1]) == len(candidates[0]):
        raise Garbled(f"two arrays of {len(candidates[0])} units")
    return candidates[0]


def offsets(array):
    """Each device's name, units and centroid offset from the array's centre, in nm."""
    centre = (array[0][0] + array[-1][0]) / 2
    positions = defaultdict(list)
    names = {}
    for x, _, substrate, gate, drain, source in array:
        if gate == drain == source:
            key, name = "dummy", "dummy"
        else:
            key = (gate, *sorted((drain, source)))
            name = f"{gate}/{source if drain == substrate else drain}"
        positions[key].append(x)
        names.setdefault(key, name)
    return [(names[key], len(xs), sum(xs) / len(xs) - centre) for key, xs in positions.items()]


def main():
    parser = argparse.ArgumentParser(description="centring of a common-centroid row in a Magic extraction")
    parser.add_argument("ext")
    parser.add_argument("--model", required=True)
    parser.add_argument("--w", type=float, required=True, help="um")
    parser.add_argument("--l", type=float, required=True, help="um")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_NM, help="nm")
    arguments = parser.parse_args()

    try:
        scale, devices = read_ext(Path(arguments.ext).read_text())
        units = selected_units(scale, devices, arguments.model, arguments.w, arguments.l)
        array = find_array(units)
        devices = offsets(array)
    except (OSError, Garbled) as problem:
        print(f"array_check: {problem}")
        sys.exit(1)
    if len(devices) < 2:
        print("array_check: the array holds a single device")
        sys.exit(1)

    for name, count, offset in sorted(devices):
        print(f"{name} {count} {offset:.1f}")
    worst = max(abs(offset) for _, _, offset in devices)
    print(f"array_offset_nm = {worst:.1f}")
    sys.exit(1 if worst > arguments.tolerance else 0)


if __name__ == "__main__":
    main()
