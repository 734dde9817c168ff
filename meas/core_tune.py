"""Top of the drawn core's band: the LO at code 0 with VCTRL at both ends, at its divider outputs."""

import sys

from . import post
from .parasitics import net_capacitance
from .osc import tank_lock
from .raw import read_wrdata

COLUMNS = ["g1", "g2", "ip", "in", "qp", "qn"]
CASES = {"v0": 0.0, "v18": 1.8}
WINDOW = 20e-9
MIN_TANK = 0.05

# divider outputs, whose I and Q loads must match, and the tank's own nets
OUTPUTS = ["ip", "in", "qp", "qn"]
TANK = ["g1", "g2", "d1", "d2"]


def lo_frequency(columns):
    """LO at the I outputs over the last WINDOW, with the Q outputs locked to the same tank."""
    t = columns["time"]
    start, stop = t[-1] - WINDOW, t[-1]
    lock = tank_lock(t, columns["g1"], columns["g2"], columns["ip"], columns["in"], start, stop, MIN_TANK)
    tank_lock(t, columns["g1"], columns["g2"], columns["qp"], columns["qn"], start, stop, MIN_TANK)
    return lock


def measure(folder):
    figures = {}
    for case in CASES:
        lock = lo_frequency(read_wrdata(folder / f"wave_{case}", COLUMNS))
        figures[f"f_{case}_mhz"] = lock["f_lo"] / 1e6
        figures[f"tank_amp_{case}_v"] = lock["tank_amplitude"]
    figures["f_high_mhz"] = max(figures[f"f_{case}_mhz"] for case in CASES)

    # wiring capacitance of the netlist that signoff supplied: zero on the schematic
    wiring = net_capacitance(folder / "cells.spice", "moolo_core", OUTPUTS + TANK)
    for net, farads in wiring.items():
        figures[f"c_{net}_ff"] = farads * 1e15
    figures["c_iq_spread_ff"] = 1e15 * (max(wiring[net] for net in OUTPUTS) - min(wiring[net] for net in OUTPUTS))
    return figures


def main():
    return post.run("core_tune", measure)


if __name__ == "__main__":
    sys.exit(main())
