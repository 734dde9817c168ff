"""Wiring capacitance of a cell's nets, from the capacitors of its netlist."""

import re

from .stress import parse_netlist
from .waves import MeasureError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$")


def value(text):
    """A SPICE number such as 3.5e-16 or 0.35f, in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"cannot read capacitance {text!r}")
    scale = SUFFIX.get(match.group(2)[:1], 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


def net_capacitance(path, cell, nets):
    """Sum of the capacitors of subcircuit `cell` on each of the given nets, to any other net, in farads.

    A schematic without wiring capacitors gives zeros; an extracted one gives each net's load.
    """
    subckts, _ = parse_netlist(path)
    cell = cell.lower()
    if cell not in subckts:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    wanted = {net.lower(): 0.0 for net in nets}
    for words in subckts[cell][2]:
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"cannot read capacitor line: {' '.join(words)}")
        first, second = words[1], words[2]
        if first == second:
            continue
        farads = value(words[3])
        for net in (first, second):
            if net in wanted:
                wanted[net] += farads
    return wanted
