"""Post-processing of the start bench: growth time, steady amplitude and the in-phase share."""

import sys

import numpy as np

from . import post
from .osc import in_phase_share, tank_lock
from .raw import read_wrdata
from .waves import MeasureError, amplitude, average, crossings

COLUMNS = ["g1", "g2", "ip", "in", "vb", "en", "ivddc"]
STEADY = 10e-9


def growth_time(t, diff, start, final_amplitude, share=0.9):
    """Time from start until the tank's differential swing first reaches share of its final amplitude."""
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    if final_amplitude <= 0:
        raise MeasureError("final amplitude must be positive")
    late = t >= start
    last = diff[t >= t[-1] - STEADY]
    centre = 0.5 * (last.max() + last.min())
    above = np.nonzero(late & (np.abs(diff - centre) >= share * final_amplitude))[0]
    if len(above) == 0:
        raise MeasureError("the tank never reaches its share of the final amplitude")
    return float(t[above[0]] - start)


def measure(columns):
    t = columns["time"]
    enable = crossings(t, columns["en"], 0.5 * np.max(columns["en"]), rising=True)
    if len(enable) != 1:
        raise MeasureError(f"expected one EN_CORE edge, found {len(enable)}")
    stop = t[-1]
    lock = tank_lock(t, columns["g1"], columns["g2"], columns["ip"], columns["in"], stop - STEADY, stop, 0.05)
    diff = columns["g1"] - columns["g2"]
    final = amplitude(t, diff, stop - 5e-9, stop)
    return {
        "t90_ns": 1e9 * growth_time(t, diff, enable[0], final),
        "in_phase_pct": 100 * in_phase_share(t, columns["g1"], columns["g2"], stop - STEADY, stop),
        "tank_amp_v": final,
        "f_lo_mhz": lock["f_lo"] / 1e6,
        "vb_v": float(np.mean(columns["vb"][t >= stop - STEADY])),
        "ivddc_ma": -1e3 * average(t, columns["ivddc"], stop - STEADY, stop),
    }


def main():
    return post.run("start", lambda folder: measure(read_wrdata(folder / "start.txt", COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
