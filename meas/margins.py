from typing import NamedTuple

import numpy as np


class Margins(NamedTuple):
    setup: float
    hold: float


class Worst(NamedTuple):
    setup_bit: str
    setup: float
    hold_bit: str
    hold: float


def least_margins(bit_times, edge_times):
    """Least setup and hold of one bit over its capture edges.

    A change at the very instant of an edge counts as before it (zero setup).
    Edges without a change on both sides in the record are skipped.
    """
    changes = np.sort(np.asarray(bit_times, dtype=float).ravel())
    edges = np.asarray(edge_times, dtype=float).ravel()
    if changes.size == 0 or edges.size == 0:
        raise ValueError("bit_times and edge_times must not be empty")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise ValueError("times hold non-finite values")

    after = np.searchsorted(changes, edges, side="right")
    usable = (after > 0) & (after < changes.size)
    if not np.any(usable):
        raise ValueError("no capture edge has a change both before and after it")
    setup = edges[usable] - changes[after[usable] - 1]
    hold = changes[after[usable]] - edges[usable]
    return Margins(float(setup.min()), float(hold.min()))


def worst_over_bits(margins):
    """Bit and value of the least setup and the least hold, from name -> (setup, hold)."""
    if not margins:
        raise ValueError("no bits given")
    setup_bit = min(margins, key=lambda name: margins[name][0])
    hold_bit = min(margins, key=lambda name: margins[name][1])
    return Worst(setup_bit, float(margins[setup_bit][0]), hold_bit, float(margins[hold_bit][1]))


class Launch(NamedTuple):
    least: float
    largest: float
    outside: int


def launch_delays(bit_times, edge_times, earliest, latest):
    """Least and largest delay of a bit's changes after their launching edges, and how many lie
    outside earliest to latest.

    Each change is timed from the latest edge at or before it. Changes ahead of the first edge
    are left out, so the edges given set where the span starts."""
    changes = np.sort(np.asarray(bit_times, dtype=float).ravel())
    edges = np.sort(np.asarray(edge_times, dtype=float).ravel())
    if edges.size == 0:
        raise ValueError("edge_times must not be empty")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise ValueError("times hold non-finite values")
    if not earliest <= latest:
        raise ValueError(f"earliest {earliest} lies after latest {latest}")

    changes = changes[changes >= edges[0]]
    if changes.size == 0:
        raise ValueError("no change after the first launching edge")
    delays = changes - edges[np.searchsorted(edges, changes, side="right") - 1]
    outside = np.count_nonzero((delays < earliest) | (delays > latest))
    return Launch(float(delays.min()), float(delays.max()), int(outside))
