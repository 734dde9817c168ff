"""Figures of the wake bench: cold start and restart of the whole macro, and the wake-up total."""

import re

import numpy as np

from . import osc, raw, stress, top
from .waves import MeasureError, amplitude, crossings

REFCLK_HZ = 16.368e6
PERIOD = 1 / REFCLK_HZ
LDO_START_CYCLES = top.RTL_CYCLES["ldo_start"]
RAIL_BAND = 0.01
STEADY_WINDOW = 40e-9
READY_WINDOW = 16e-9
STEADY_MARGIN = 100e-9
TANK_MIN_V = 0.1
STARTS = ("cold", "restart")


def icarus_latencies(text):
    """Worst PD and AMP_OK latencies (ns) from the phase sweep's output; MeasureError unless both are there."""
    found = {}
    for name in ("pd_latency_ns", "amp_latency_ns", "phase_failures"):
        match = re.search(rf"^{name} = ([-+\d.eE]+)\s*$", text, re.M)
        if not match:
            raise MeasureError(f"the sequencer's phase sweep printed no {name}")
        found[name] = float(match.group(1))
    if found.pop("phase_failures") != 0:
        raise MeasureError("the sequencer missed an edge in its phase sweep")
    for name, value in found.items():
        if not 0 < value < 10 * PERIOD * 1e9:
            raise MeasureError(f"{name} of {value:g} ns is not a latency of a few cycles")
    return found


def edges(t, y, level, rising, count, what):
    found = crossings(t, y, level, rising=rising)
    if len(found) != count:
        raise MeasureError(f"expected {count} {'rising' if rising else 'falling'} edges of {what}, found {len(found)}")
    return [float(x) for x in found]


def rail_entry(t, y, target, band, start):
    """First time after start at which y lies within band (a share) of target."""
    inside = (t >= start) & (np.abs(y - target) <= band * abs(target))
    where = np.nonzero(inside)[0]
    if len(where) == 0:
        raise MeasureError(f"the rail never comes within {100 * band:g} % of {target:.4g} V")
    return float(t[where[0]])


def tank_amplitude_at(t, diff, at, f_tank):
    """Differential tank amplitude over the tank cycle that ends at a given time."""
    return amplitude(t, diff, at - 1.0 / f_tank, at)


def start_peak(t, vddc, start, stop):
    """Highest VDDC from start to stop (the LDO_START slot, core off)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no VDDC samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(vddc[inside].max())


def start_figures(t, s, level, marks, settled, steady):
    """Figures of one start: marks holds release, en_ldo, en_core, amp_ok, ready and the stretch's end."""
    found = {}
    found["ready_ns"] = 1e9 * (marks["ready"] - marks["release"])
    found["pd_to_en_ldo_ns"] = 1e9 * (marks["en_ldo"] - marks["release"])
    found["ldo_start_ns"] = 1e9 * (rail_entry(t, s["vddc"], settled["vddc"], RAIL_BAND, marks["en_ldo"])
                                   - marks["en_ldo"])
    found["core_to_amp_ok_ns"] = 1e9 * (marks["amp_ok"] - marks["en_core"])
    for name in ("vddc", "vb"):
        found[f"{name}_en_core_v"] = float(np.interp(marks["en_core"], t, s[name]))
        found[f"{name}_amp_ok_v"] = float(np.interp(marks["amp_ok"], t, s[name]))
    found["vddc_start_peak_v"] = start_peak(t, s["vddc"], marks["en_ldo"], marks["en_core"])
    after = (t >= marks["en_core"]) & (t <= marks["end"])
    found["vddc_min_v"] = float(s["vddc"][after].min())
    found["vddc_max_v"] = float(s["vddc"][after].max())
    diff = s["g1"] - s["g2"]
    found["amp_ok_share_pct"] = 100 * tank_amplitude_at(t, diff, marks["amp_ok"], steady["f_tank"]) / steady["tank_amplitude"]
    stop = min(marks["ready"] + READY_WINDOW, marks["end"])
    lock = osc.tank_lock(t, s["g1"], s["g2"], s["lo_ip"], s["lo_in"], marks["ready"], stop, TANK_MIN_V)
    found["f_ready_mhz"] = lock["f_lo"] / 1e6
    found["f_ready_dev_mhz"] = abs(lock["f_lo"] - steady["f_lo"]) / 1e6
    return found


def read_run(folder):
    names = {"time": "time", "pd": "v(pd)", "en_ldo": "v(en_ldo)", "ref_fast": "v(ref_fast)", "en_core": "v(en_core)",
             "vb_fast": "v(vb_fast)", "amp_ok": "v(amp_ok)", "lo_ready": "v(lo_ready)", "vddc": "v(xdut.vddc)",
             "vb": "v(xdut.vb)", "g1": "v(xdut.g1)", "g2": "v(xdut.g2)", "lo_ip": "v(lo_ip)", "lo_in": "v(lo_in)"}
    signals, voltages = raw.read_signals(folder / "wake.raw", names)
    return signals["time"], signals, voltages


def marks_of(t, s, level):
    """Event times of both starts, from PD, the enables, AMP_OK and LO_READY as they reach the macro."""
    releases = edges(t, s["pd"], level, False, 2, "PD")
    pulse = edges(t, s["pd"], level, True, 1, "PD")[0]
    marks = []
    for start, (release, end) in zip(STARTS, ((releases[0], pulse), (releases[1], t[-1]))):
        en_ldo = top.first_edge(t, s["en_ldo"], level, True, after=release, what=f"EN_LDO ({start})")
        en_core = top.first_edge(t, s["en_core"], level, True, after=en_ldo, what=f"EN_CORE ({start})")
        amp_ok = top.first_edge(t, s["amp_ok"], level, True, after=en_core, what=f"AMP_OK ({start})")
        ready = top.first_edge(t, s["lo_ready"], level, True, after=release, what=f"LO_READY ({start})")
        if ready > end:
            raise MeasureError(f"LO_READY of the {start} start comes after its stretch ends")
        marks.append({"release": release, "en_ldo": en_ldo, "en_core": en_core, "amp_ok": amp_ok, "ready": ready,
                      "end": end})
    if marks[0]["ready"] + top.VB_HOLD_CYCLES * PERIOD + STEADY_WINDOW + STEADY_MARGIN > pulse:
        raise MeasureError("the PD pulse comes too soon after the cold start's LO_READY and VB_FAST's hold, so the "
                           "restart is not from a steady state")
    marks[0]["pulse"] = pulse
    return marks


def steady_state(t, s, pulse):
    """Tank and LO over the window that ends at the PD pulse: the settled LO."""
    return osc.tank_lock(t, s["g1"], s["g2"], s["lo_ip"], s["lo_in"], pulse - STEADY_WINDOW, pulse, TANK_MIN_V)


def total_ns(latencies, starts):
    """PD latency, then LDO_START or the LDO's own start if longer, EN_CORE to AMP_OK, and AMP_OK latency."""
    worst = 0.0
    for start in starts:
        ldo = max(LDO_START_CYCLES * PERIOD * 1e9, start["ldo_start_ns"])
        worst = max(worst, latencies["pd_latency_ns"] + ldo + start["core_to_amp_ok_ns"] + latencies["amp_latency_ns"])
    return worst


def figures(folder, vddl, latencies):
    """(figures, failures) of the wake run in folder."""
    found, failures = {}, []
    t, s, voltages = read_run(folder)
    level = vddl / 2
    marks = marks_of(t, s, level)
    pulse = marks[0]["pulse"]
    steady = steady_state(t, s, pulse)
    found["f_settled_mhz"] = steady["f_lo"] / 1e6
    found["tank_settled_v"] = steady["tank_amplitude"]

    settled = top.settled_point(folder, voltages, t, end=pulse, flag="wake_settled", result_name="wake_op.raw")
    for name in ("vddc", "vb"):
        found[f"{name}_settled_v"] = settled[name]
        found[f"{name}_steady_err_pct"] = 100 * (float(np.mean(s[name][(t >= pulse - STEADY_WINDOW) & (t <= pulse)]))
                                                 - settled[name]) / settled[name]

    starts = []
    for start, mark in zip(STARTS, marks):
        try:
            part = start_figures(t, s, level, mark, settled, steady)
        except MeasureError as error:
            failures.append(f"{start}: {error}")
            continue
        starts.append(part)
        found.update({f"{name}_{start}": value for name, value in part.items()})
    found["amp_ok_at_restart_v"] = float(np.interp(marks[1]["en_core"], t, s["amp_ok"]))

    for start, mark in zip(STARTS, marks):
        try:
            part = t >= mark["release"]
            cycles = top.sequencer_cycles(t[part], s["en_ldo"][part], s["ref_fast"][part], s["en_core"][part],
                                          s["vb_fast"][part], level, PERIOD)
            found.update({f"{name}_cycles_{start}": cycles[name] for name in top.RTL_CYCLES})
            top.check_cycles(cycles)
            hold = top.vb_hold(t, s["vb_fast"], s["lo_ready"], level, PERIOD, after=mark["release"])
            if start == "cold":
                if hold is None or abs(hold - top.VB_HOLD_CYCLES) > top.CYCLE_TOLERANCE:
                    raise MeasureError(f"VB_FAST held {hold} cycles after LO_READY, the RTL gives {top.VB_HOLD_CYCLES}")
                found["vb_hold_cycles"] = hold
        except MeasureError as error:
            failures.append(f"sequencer, {start}: {error}")

    try:
        ranked = stress.ranking(stress.devices(folder / "run.sp", "xdut"), voltages, t)
        found["stress_pct"] = ranked[0].share_pct
        item = ranked[0]
        found["stress_device"] = f"{item.device} {item.terminals} {item.share_pct:.1f} % " \
            f"({item.volts:.3f} V of {item.rating:g} V, at {item.time * 1e9:.1f} ns)"
    except MeasureError as error:
        failures.append(f"stress: {error}")

    found.update(latencies)
    if len(starts) == len(STARTS):
        found.update(worst_of(starts))
        found["total_ns"] = total_ns(latencies, starts)
    return found, failures


def worst_of(starts):
    """The worse of the cold start and the restart for each figure that has a limit."""
    return {
        "ldo_start_ns": max(start["ldo_start_ns"] for start in starts),
        "vddc_min_v": min(start["vddc_min_v"] for start in starts),
        "vddc_max_v": max(start["vddc_max_v"] for start in starts),
        "vddc_start_peak_v": max(start["vddc_start_peak_v"] for start in starts),
        "f_ready_dev_mhz": max(start["f_ready_dev_mhz"] for start in starts),
        "amp_ok_share_min_pct": min(start["amp_ok_share_pct"] for start in starts),
        "amp_ok_share_max_pct": max(start["amp_ok_share_pct"] for start in starts),
    }


SHIFTER_COLUMNS = ["en_ldo", "ref_fast", "en_hv", "en_hvb", "fast_hv", "fast_hvb", "vddc"]
RAIL_SHARE = 0.1


def shifter_figures(columns, vin, vddl):
    """Delays of both shifters, input at VDDL/2 to output at VIN/2, each edge and each output."""
    t = columns["time"]
    found = {}
    for name, source in (("en", "en_ldo"), ("fast", "ref_fast")):
        rises = edges(t, columns[source], vddl / 2, True, 1, source)[0]
        falls = edges(t, columns[source], vddl / 2, False, 1, source)[0]
        delays = []
        for output, follows in ((f"{name}_hv", True), (f"{name}_hvb", False)):
            for start, rising in ((rises, follows), (falls, not follows)):
                delays.append(top.first_edge(t, columns[output], vin / 2, rising, after=start, what=output) - start)
            high = columns[output][(t > rises) & (t < falls)]
            settled = high[-1] if follows else columns[output][-1]
            if settled < (1 - RAIL_SHARE) * vin:
                raise MeasureError(f"{output} settles at {settled:.3f} V, short of VIN {vin:g} V")
        found[f"shift_{name}_delay_ns"] = 1e9 * max(delays)
    found["shift_delay_ns"] = max(found.values())
    return found


ENABLED_WINDOW = 20e-9
VDDC_NOMINAL = 1.8
VDDC_BAND = 0.1


def ldo_start_figures(columns, vddl):
    """The LDO's start in the shifter deck: time into 1 % of VDDC's enabled value, and VDDC's peak.

    The enabled value is VDDC's mean over the last 20 ns before EN_LDO falls; the core stays off throughout.
    MeasureError when that value is more than 10 % from 1.8 V, which means the LDO did not start.
    """
    t, vddc = columns["time"], columns["vddc"]
    rise = edges(t, columns["en_ldo"], vddl / 2, True, 1, "en_ldo")[0]
    fall = edges(t, columns["en_ldo"], vddl / 2, False, 1, "en_ldo")[0]
    window = (t >= fall - ENABLED_WINDOW) & (t <= fall)
    if np.count_nonzero(window) < 2:
        raise MeasureError("EN_LDO falls too soon for an enabled VDDC")
    enabled = float(vddc[window].mean())
    if abs(enabled - VDDC_NOMINAL) > VDDC_BAND * VDDC_NOMINAL:
        raise MeasureError(f"VDDC is {enabled:.3f} V before EN_LDO falls: the LDO did not start")
    return {"vddc_enabled_v": enabled,
            "ldo_start_ns": 1e9 * (rail_entry(t, vddc, enabled, RAIL_BAND, rise) - rise),
            "vddc_start_peak_v": start_peak(t, vddc, rise, fall)}


def read_shifter_raw(path):
    """Time and every node voltage of the shifter deck's raw file."""
    signals, voltages = raw.read_signals(path, {"time": "time", "vddc": "v(xdut.vddc)"})
    return signals["time"], voltages
