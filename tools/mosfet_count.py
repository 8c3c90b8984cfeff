#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

from tools.device_units import joined_lines

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)


def read_netlist(path, subckts, top, kit):
    """Subcircuit bodies and top-level instances of a deck and the files it includes.

    Files of the kit are not read: their MOSFETs are the leaves counted here."""
    path = Path(path)
    current = None
    for _, line in joined_lines(path.read_text()):
        words = line.split()
        if words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            if len(words) < 2:
                raise ValueError(f"{path}: .include without a file")
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            if not (kit and str(target).startswith(kit)):
                read_netlist(target, subckts, top, kit)
        elif keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{path}: .subckt without a name")
            current = words[1].lower()
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x":
            (subckts[current] if current else top).append(words)


def instance_model(words):
    """The subcircuit an X line calls: the last word before its first parameter."""
    names = [w for w in words[1:] if "=" not in w]
    if not names:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def count_in(instances, subckts, stack=()):
    total = 0
    for words in instances:
        model = instance_model(words)
        if MOSFET_MODEL.match(model):
            total += 1
        elif model in subckts:
            if model in stack:
                raise ValueError(f"subcircuit {model} calls itself")
            total += count_in(subckts[model], subckts, stack + (model,))
        elif not model.startswith("sky130_fd_pr__"):
            raise ValueError(f"instance {words[0]} calls {model}, which no file defines")
    return total


def mosfets(deck, kit=None):
    """MOSFET instances that ngspice simulates for a deck, through every level of subcircuits.

    A device of m units is one instance, since its cost is one instance's."""
    kit = kit if kit is not None else os.environ.get("PDK_ROOT", "/opt/pdk")
    subckts, top = {}, []
    read_netlist(deck, subckts, top, kit)
    return count_in(top, subckts)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("mosfet_count: no deck given")
    for name in sys.argv[1:]:
        print(f"{name}: {mosfets(name)}")
