"""Frequency pushing: the LO at VIN 3.0 and 3.6 V, each run started from its own settled operating point."""

import sys

import numpy as np

from . import post, runs
from .osc import tank_lock
from .raw import read_wrdata
from .waves import MeasureError, crossings

COLUMNS = ["vddc", "vb", "vref", "g1", "g2", "lo_p", "lo_n", "ivin"]
RUNS = {"3v0": "push_3v0.txt", "3v6": "push_3v6.txt"}

# The kick leaves a small load step on VDDC; the window starts once the LDO has taken it up.
WINDOW_START = 90e-9
LO_CYCLES = 32
TANK_MIN_V = 0.1

# At 30 MHz/V, 0.3 mV of VDDC moves the LO by 9 kHz, against a 500 kHz limit.
VDDC_DRIFT_MAX_V = 0.3e-3
VREF_DRIFT_MAX_V = 0.1e-3


def rising_after(t, y, start, count, what):
    edges = crossings(t, y - np.mean(y[t >= start]), 0.0, rising=True)
    edges = edges[edges >= start]
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} rising {what} crossings after {start * 1e9:g} ns, {count + 1} needed")
    return edges[:count + 1]


def lo_frequency(t, tank_diff, lo_diff, start, cycles):
    """LO frequency over `cycles` whole LO periods from the first LO edge after start, and that window.

    The periods are counted on the tank, two to an LO period: its sine crosses zero with a slope
    that a 10 ps grid follows closely, while the LO's sharp edges scatter a 32-cycle count by
    several kHz. tank_lock makes sure the LO really runs at half the tank over the window.
    """
    first = rising_after(t, lo_diff, start, 0, "LO")[0]
    tank_edges = rising_after(t, tank_diff, first, 2 * cycles, "tank")
    return cycles / (tank_edges[-1] - tank_edges[0]), float(first), float(tank_edges[-1])


def drift(t, y, start, stop):
    """Mean over the last quarter of the window minus the mean over its first quarter."""
    quarter = 0.25 * (stop - start)
    first = y[(t >= start) & (t <= start + quarter)]
    last = y[(t >= stop - quarter) & (t <= stop)]
    if len(first) == 0 or len(last) == 0:
        raise MeasureError("the measuring window holds no samples")
    return float(np.mean(last) - np.mean(first))


def measure_run(columns, name):
    t = columns["time"]
    f_lo, first, last = lo_frequency(t, columns["g1"] - columns["g2"], columns["lo_p"] - columns["lo_n"],
                                     WINDOW_START, LO_CYCLES)
    try:
        tank_lock(t, columns["g1"], columns["g2"], columns["lo_p"], columns["lo_n"], first, last, TANK_MIN_V)
    except MeasureError as error:
        raise MeasureError(f"run at {name}: {error}") from None

    inside = (t >= first) & (t <= last)
    vddc_drift = drift(t, columns["vddc"], first, last)
    if abs(vddc_drift) > VDDC_DRIFT_MAX_V:
        raise MeasureError(f"run at {name}: VDDC moves {vddc_drift * 1e3:.3f} mV over the window, "
                           f"more than {VDDC_DRIFT_MAX_V * 1e3:g} mV")
    vref_drift = drift(t, columns["vref"], first, last)
    if abs(vref_drift) > VREF_DRIFT_MAX_V:
        raise MeasureError(f"run at {name}: VREF moves {vref_drift * 1e3:.3f} mV over the window, "
                           f"more than {VREF_DRIFT_MAX_V * 1e3:g} mV")
    return {
        "f_lo": f_lo,
        "vddc": float(np.mean(columns["vddc"][inside])),
        "vref": float(np.mean(columns["vref"][inside])),
        "vb": float(np.mean(columns["vb"][inside])),
        "vddc_drift": vddc_drift,
    }


def measure(low, high):
    """Figures from the run at 3.0 V (low) and at 3.6 V (high)."""
    a = measure_run(low, "3.0 V")
    b = measure_run(high, "3.6 V")
    return {
        "df_khz": abs(b["f_lo"] - a["f_lo"]) / 1e3,
        "f_lo_3v0_mhz": a["f_lo"] / 1e6,
        "f_lo_3v6_mhz": b["f_lo"] / 1e6,
        "vref_3v0_v": a["vref"],
        "vref_3v6_v": b["vref"],
        "dvref_mv": (b["vref"] - a["vref"]) * 1e3,
        "vddc_3v0_v": a["vddc"],
        "vddc_3v6_v": b["vddc"],
        "dvddc_mv": (b["vddc"] - a["vddc"]) * 1e3,
        "vb_3v0_v": a["vb"],
        "vb_3v6_v": b["vb"],
        "vddc_drift_mv": max(abs(a["vddc_drift"]), abs(b["vddc_drift"])) * 1e3,
    }


def check_operating_points(log_text):
    """ngspice falls back to a short transient when Newton fails, which leaves the slow filters unsettled."""
    fallback = runs.FALLBACK.search(log_text)
    if fallback:
        raise MeasureError(f"an operating point did not converge ('{fallback.group(0)}' in run.log)")


def produce(folder):
    try:
        check_operating_points((folder / "run.log").read_text(errors="replace"))
    except OSError as error:
        raise MeasureError(str(error)) from None
    tables = {name: read_wrdata(folder / file, COLUMNS) for name, file in RUNS.items()}
    return measure(tables["3v0"], tables["3v6"])


def main():
    return post.run("push", produce)


if __name__ == "__main__":
    sys.exit(main())
