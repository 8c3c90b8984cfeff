import re
from pathlib import Path
from typing import NamedTuple

from .wrdata import finite_number

STAGES = 14
CLOCK = "clk"
GROUPS = {"odd": True, "even": False}      # group -> timed from the rising edge
BITS = {f"bits[{STAGES - stage}]": "odd" if stage % 2 else "even" for stage in range(1, STAGES + 1)}


class Window(NamedTuple):
    earliest: float                        # s after the edge
    latest: float
    rising: bool


# TCL WORDS
def commands(text):
    """Commands of a Tcl script as lists of words, braces and brackets kept on their words."""
    text = text.replace("\\\n", " ")
    found, words, word, depth, opener, comment = [], [], "", 0, None, False
    for char in text + "\n":
        if comment:
            comment = char != "\n"
            continue
        if depth:
            word += char
            if char == opener:
                depth += 1
            elif char == {"{": "}", "[": "]"}[opener]:
                depth -= 1
            continue
        if char in "{[" and not word:
            opener, depth, word = char, 1, char
        elif char in " \t\r":
            if word:
                words.append(word)
            word = ""
        elif char in "\n;":
            if word:
                words.append(word)
            if words:
                found.append(words)
            words, word = [], ""
        elif char == "#" and not words and not word:
            comment = True
        else:
            word += char
    if depth:
        raise ValueError("unbalanced braces or brackets")
    return found


def inner(word, opener):
    closer = {"{": "}", "[": "]"}[opener]
    if not (word.startswith(opener) and word.endswith(closer)):
        raise ValueError(f"expected {opener}...{closer}, found {word!r}")
    return word[1:-1]


def matching(pattern):
    """Bit ports matched by a get_ports pattern, in which only * and ? are wildcards."""
    expression = "".join(".*" if c == "*" else "." if c == "?" else re.escape(c) for c in pattern)
    return {port for port in BITS if re.fullmatch(expression, port)}


def ports(word, variables):
    """Bit ports of a target: [get_ports ...] or a variable set to one."""
    if word.startswith("$"):
        if word[1:] not in variables:
            raise ValueError(f"{word} is not set")
        word = variables[word[1:]]
    if not word.startswith("["):
        return matching(word)
    call = commands(inner(word, "["))
    if len(call) != 1 or call[0][0] != "get_ports" or len(call[0]) != 2:
        raise ValueError(f"cannot tell which ports {word!r} names")
    names = call[0][1]
    names = inner(names, "{").split() if names.startswith("{") else [names]
    return set().union(*(matching(name) for name in names))


def number(word, variables):
    if word.startswith("$") and word[1:] in variables:
        word = variables[word[1:]]
    return finite_number(word, "set_input_delay on the bits")


# BIT INPUT DELAYS
def bit_input_delays(path):
    """Window of the decision bits' input delays, odd and even stages, from the converter's SDC."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    variables, delays = {}, {}
    for words in commands(text):
        if words[0] == "set" and len(words) == 3:
            variables[words[1]] = words[2]
        elif words[0] == "set_units" and "-time" in words:
            raise ValueError("set_units -time is not read, delays are taken in ns")
        elif words[0] == "set_input_delay":
            read_input_delay(words[1:], variables, delays)

    windows = {}
    for group, rising in GROUPS.items():
        members = [port for port in BITS if BITS[port] == group]
        found = set()
        for port in members:
            for limit in ("min", "max"):
                if (port, limit) not in delays:
                    raise ValueError(f"{port} has no -{limit} input delay")
            found.add((delays[port, "min"], delays[port, "max"]))
        if len(found) != 1:
            raise ValueError(f"the {group} stages' bits have unequal input delays")
        (early, early_rising), (late, late_rising) = found.pop()
        if early_rising != rising or late_rising != rising:
            edge = "rising" if rising else "falling"
            raise ValueError(f"the {group} stages' bits must be timed from the {edge} edge of {CLOCK}")
        if early > late:
            raise ValueError(f"the {group} stages' bits have -min {early} above -max {late}")
        windows[group] = Window(early / 1e9, late / 1e9, rising)
    return windows


def read_input_delay(words, variables, delays):
    target = ports(words[-1], variables)
    if not target:
        return
    clock, rising, limits, values = None, True, [], []
    rest = iter(words[:-1])
    for word in rest:
        if word == "-clock":
            clock = next(rest, None)
        elif word == "-clock_fall":
            rising = False
        elif word in ("-min", "-max"):
            limits.append(word[1:])
        elif word.startswith("-") and not word[1:2].isdigit():
            raise ValueError(f"set_input_delay {word} on the bits is not read")
        else:
            values.append(number(word, variables))
    if clock != CLOCK:
        raise ValueError(f"the bits must be timed from {CLOCK}, not {clock}")
    if len(values) != 1:
        raise ValueError("set_input_delay on the bits needs exactly one delay")
    for port in target:
        for limit in limits or ("min", "max"):
            delays[port, limit] = (values[0], rising)
