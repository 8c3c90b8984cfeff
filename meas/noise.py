import math
import re
from pathlib import Path

from .wrdata import finite_number

STAGES_AFTER_FIRST = 13          # stages 2 to 14
TOTAL = "onoise_total"

# ngspice prints each device's integrated noise once as its total and again for each
# mechanism (".id", ".1overf", "_thermal" and so on). Only the totals are kept.
MOSFET = re.compile(r"^\.m\.(?P<path>.+)\.msky130_fd_pr__\w+$")
MECHANISM = re.compile(r"_(thermal|1overf)$")


def read_print(path):
    """Scalars of an ngspice 'print all > file' as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no print file {path}")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition(" = ")
        where = f"{path}:{line_number}"
        if not equals or not name.strip() or " " in name.strip():
            raise ValueError(f"{where}: not a 'name = value' line: {line!r}")
        values[name.strip().lower()] = finite_number(text.strip(), where)
    if not values:
        raise ValueError(f"{path}: empty file")
    return values


def device_noise(values):
    """Integrated output noise of each device (V rms) from a noise2 plot, keyed by instance path.

    The squares must add up to the total within 2%, so a device the parser missed
    shows as an error rather than as a smaller share.
    """
    if TOTAL not in values:
        raise ValueError(f"no {TOTAL} among {len(values)} values: not an integrated noise plot")
    total = values[TOTAL]
    if total <= 0:
        raise ValueError(f"{TOTAL} is {total}, not positive")
    devices = {}
    for name, value in values.items():
        if not name.startswith(TOTAL) or name == TOTAL:
            continue
        rest = name[len(TOTAL):]
        if rest.startswith(".m."):
            match = MOSFET.match(rest)
            if not match:
                continue
            path = match["path"]
        elif rest.startswith("_") and not MECHANISM.search(rest):
            path = rest[1:]
            if path.startswith("r."):
                path = path[2:]
        else:
            continue
        if value < 0:
            raise ValueError(f"{name} is {value}, negative")
        devices[path] = value
    if not devices:
        raise ValueError("no device contributions in the noise plot")
    power = sum(v * v for v in devices.values())
    if abs(power - total * total) > 0.02 * total * total:
        raise ValueError(f"device noise adds up to {math.sqrt(power):.4g} V rms, "
                         f"the total is {total:.4g} V rms")
    return devices


def group_power(devices, groups):
    """Noise power of each named group; groups maps a name to the top-level instances it holds.

    Instances in no group are summed under 'other'.
    """
    owner = {instance: name for name, instances in groups.items() for instance in instances}
    power = {name: 0.0 for name in groups}
    power["other"] = 0.0
    for path, value in devices.items():
        power[owner.get(path.split(".", 1)[0], "other")] += value * value
    return power


def stages_power_factor(gain, stages=STAGES_AFTER_FIRST):
    """Noise power of `stages` equal stages referred to the first of them: sum of 1/gain^(2k)."""
    if not math.isfinite(gain) or gain <= 1:
        raise ValueError(f"stage gain {gain} must be finite and above 1")
    if stages < 1:
        raise ValueError(f"{stages} stages")
    ratio = gain ** -2
    return (1 - ratio ** stages) / (1 - ratio)


def stages_noise(single, gain, stages=STAGES_AFTER_FIRST):
    """Rms noise of stages 2 to 14 at the input, from stage 2's own noise at the input."""
    if not math.isfinite(single) or single < 0:
        raise ValueError(f"stage noise {single} must be finite and not negative")
    return single * math.sqrt(stages_power_factor(gain, stages))


def root_sum_square(*parts):
    for part in parts:
        if not math.isfinite(part) or part < 0:
            raise ValueError(f"noise part {part} must be finite and not negative")
    return math.sqrt(sum(part * part for part in parts))


HELD_LIMIT_V = 0.010


def held_gates(values, limit=HELD_LIMIT_V):
    """Each hold gate's voltage in the held analysis beside its tracked one, {side: (tracked, held)}.

    A gate that moved by more than limit between the two was not analysed where it holds."""
    gates = {}
    for side in ("p", "n"):
        names = (f"tracked_{side}", f"held_{side}")
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"no {' or '.join(missing)} among the held-gate values")
        tracked, held = (values[name] for name in names)
        if tracked <= 0:
            raise ValueError(f"tracked gate {side} is {tracked} V, not an operating point")
        if abs(held - tracked) > limit:
            raise ValueError(f"hold gate {side} sits at {held:.4f} V in the held analysis against "
                             f"{tracked:.4f} V tracked, more than {limit * 1e3:.0f} mV apart")
        gates[side] = (tracked, held)
    return gates
