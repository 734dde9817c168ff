"""Phase and gain margin of the LDO's loop from a double injection (post script of benches/ldo_ac.sp).

The deck wakes the circuit from zero and writes the end of that run. We seed every net from it,
run the deck's loop branch in a second ngspice, and combine its two injection ratios into the
loop gain of each circuit: the LDO with a load current, and the LDO with the core as its load.
"""

import re
import sys

import numpy as np

from . import post, runs
from .raw import elapsed_seconds, read_raw, read_wrdata
from .waves import MeasureError

COLUMNS = ["tv_re", "tv_im", "ti_re", "ti_im"]
LOOPS = {"": "loop_load.txt", "_core": "loop_core.txt"}
OUTPUTS = {"": "v(vddc_load)", "_core": "v(vddc)"}
DC_PHASE_LIMIT_DEG = 30.0
TANK_QUIET_V = 0.01
# The settling run can end with VREF still recovering through its filter (60 mV low at ss_hot),
# while a dead or railed LDO sits a volt or more away.
SHIFT_LIMIT_V = 0.1
MINUTES = 10


def loop_gain(tv, ti):
    """Middlebrook's loop gain from the voltage-injection ratio tv and the current-injection ratio ti."""
    return (tv * ti - 1) / (tv + ti + 2)


def _checked(f, t):
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 10:
        raise MeasureError("frequency and loop gain must be 1-D arrays of one length, ten points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or np.any(t == 0):
        raise MeasureError("the loop gain holds NaN, infinite or zero points")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    return f, t


def _crossings(x, y, level):
    """Fractional positions where y crosses level, as (index, fraction) pairs."""
    above = y >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    return [(i, (y[i] - level) / (y[i] - y[i + 1])) for i in index]


def margins(f, t):
    """Phase margin at every 0 dB crossing and gain margin at every -180 deg crossing, the worst of each.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop sits near 0 deg.
    """
    f, t = _checked(f, t)
    gain_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise MeasureError(f"the loop phase at {f[0]:g} Hz is {phase[0]:.0f} deg, not near 0: "
                           "the feedback sign is wrong or the sweep starts above the first pole")
    x = np.log10(f)

    unity = _crossings(x, gain_db, 0.0)
    if not unity:
        raise MeasureError("the loop gain never crosses 0 dB within the sweep")
    phase_margins = []
    for i, fraction in unity:
        at = phase[i] + fraction * (phase[i + 1] - phase[i])
        phase_margins.append((180.0 + at, 10 ** (x[i] + fraction * (x[i + 1] - x[i]))))
    pm, f_unity = min(phase_margins)

    # odd multiples of 180 deg below zero: -180, -540, ...
    turns = np.floor((phase + 180.0) / 360.0)
    gain_margins = []
    for i in np.nonzero(turns[:-1] != turns[1:])[0]:
        level = 360.0 * max(turns[i], turns[i + 1]) - 180.0
        if level > -180.0:
            continue
        fraction = (phase[i] - level) / (phase[i] - phase[i + 1])
        gain_margins.append((-(gain_db[i] + fraction * (gain_db[i + 1] - gain_db[i])),
                             10 ** (x[i] + fraction * (x[i + 1] - x[i]))))
    if not gain_margins:
        raise MeasureError("the loop phase never reaches -180 deg within the sweep")
    gm, f_180 = min(gain_margins)
    return {"pm_deg": pm, "gm_db": gm, "f_unity_hz": f_unity, "f_180_hz": f_180, "dc_gain_db": gain_db[0]}


def read_loop(path):
    columns = read_wrdata(path, COLUMNS)
    tv = columns["tv_re"] + 1j * columns["tv_im"]
    ti = columns["ti_re"] + 1j * columns["ti_im"]
    return columns["time"], loop_gain(tv, ti)


def settled_voltages(folder):
    """Every net's voltage at the end of the deck's settling run."""
    try:
        plot = read_raw(folder / "settle.raw")[0]
    except OSError as error:
        raise MeasureError(f"settle.raw: {error}") from None
    voltages = {name[2:-1]: wave[-1] for name, wave in plot.items() if name.startswith("v(") and "#" not in name}
    if not voltages or not all(np.isfinite(value) for value in voltages.values()):
        raise MeasureError("settle.raw holds no finite net voltages")
    for name in ("g1", "g2", *(name[2:-1] for name in OUTPUTS.values())):
        if name not in voltages:
            raise MeasureError(f"settle.raw lacks v({name})")
    if abs(voltages["g1"] - voltages["g2"]) > TANK_QUIET_V:
        raise MeasureError(f"the tank was no longer balanced at the end of the settling run "
                           f"(g1 - g2 = {voltages['g1'] - voltages['g2']:.3g} V), so it seeds no operating point")
    return voltages


def run_seeded(folder, deck):
    """The deck's loop branch in a second ngspice; its log text. A fallback or an error fails."""
    for name in LOOPS.values():
        (folder / name).unlink(missing_ok=True)
    return runs.run(["ngspice", "-b", "-D", "loop_seeded", deck], folder, "seeded.log", "the seeded loop run", MINUTES,
                    fallback_fails=True)


def printed(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+\d.eE]+)", log)
    if not found:
        raise MeasureError(f"the seeded loop run printed no {name}")
    return float(found[-1])


def measure(folder):
    voltages = settled_voltages(folder)
    log = run_seeded(folder, runs.nodeset_deck(folder, voltages, "run.sp", "seeded.sp"))
    figures = {}
    for suffix, output in OUTPUTS.items():
        vddc = printed(log, output)
        if abs(vddc - voltages[output[2:-1]]) > SHIFT_LIMIT_V:
            raise MeasureError(f"the operating point has {output} = {vddc:.4g} V against {voltages[output[2:-1]]:.4g} V "
                               "at the end of the settling run, so it is not the state the circuit woke to")
        found = margins(*read_loop(folder / LOOPS[suffix]))
        figures.update({f"pm{suffix}_deg": found["pm_deg"], f"gm{suffix}_db": found["gm_db"],
                        f"f_unity{suffix}_mhz": found["f_unity_hz"] / 1e6, f"f_180{suffix}_mhz": found["f_180_hz"] / 1e6,
                        f"dc_gain{suffix}_db": found["dc_gain_db"], f"vddc{suffix}_v": vddc})
    figures["icore_ma"] = -1e3 * printed(log, "i(vsup_core)")
    figures["loop_elapsed_s"] = elapsed_seconds(folder / "seeded.log")
    return figures


def main():
    return post.run("ldo_ac", measure)


if __name__ == "__main__":
    sys.exit(main())
