"""Figures of the whole-macro bench top, read from its run folder (post script of benches/top.sp)."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import osc, raw, runs, stress
from .waves import MeasureError, average, crossings, phase_steps, window

REFCLK_HZ = 16.368e6
RTL_CYCLES = {"ldo_start": 4, "ref_fast": 3}
VB_HOLD_CYCLES = 7
CYCLE_TOLERANCE = 0.1
TANK_MIN_V = 0.1
SETTLE_LIMIT_PCT = 1.0
STRESS_SHOWN = 4
LO_OUTPUTS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")
FIRING_ORDER = ("lo_ip", "lo_qp", "lo_in", "lo_qn")


def first_edge(t, y, level, rising, after=None, what="the signal"):
    edges = crossings(t, y, level, rising=rising)
    if after is not None:
        edges = edges[edges > after]
    if len(edges) == 0:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"{what} never {direction} through {level:g} V" + (f" after {after:g} s" if after else ""))
    return float(edges[0])


def sequencer_cycles(t, en_ldo, ref_fast, en_core, vb_fast, level, period):
    """Length of LDO_START and REF_FAST in REFCLK periods, and when EN_CORE and VB_FAST rise, from the enables
    as they reach the macro."""
    ldo_on = first_edge(t, en_ldo, level, True)
    core_on = first_edge(t, en_core, level, True, after=ldo_on)
    fast_on = first_edge(t, ref_fast, level, True)
    fast_off = first_edge(t, ref_fast, level, False, after=fast_on)
    vb_on = first_edge(t, vb_fast, level, True)
    if abs(vb_on - core_on) > CYCLE_TOLERANCE * period:
        raise MeasureError(f"VB_FAST rises {1e9 * (vb_on - core_on):.1f} ns from EN_CORE, not with it")
    return {"ldo_start": (core_on - ldo_on) / period, "ref_fast": (fast_off - fast_on) / period,
            "t_en_core": core_on, "t_vb_fast": vb_on}


def vb_hold(t, vb_fast, lo_ready, level, period, after=0.0):
    """REFCLK periods from LO_READY to the fall of VB_FAST, or None when VB_FAST is still high at the record's end.

    MeasureError when VB_FAST is already low at LO_READY, since VB must still be held when the LO is declared.
    """
    ready = first_edge(t, lo_ready, level, True, after=after)
    if np.interp(ready, t, vb_fast) < level:
        raise MeasureError("VB_FAST is low at LO_READY")
    falls = crossings(t, vb_fast, level, rising=False)
    falls = falls[falls > ready]
    return None if len(falls) == 0 else float(falls[0] - ready) / period


def check_cycles(cycles):
    wrong = [f"{name} lasted {cycles[name]:.3f} cycles, the RTL gives {count}" for name, count in RTL_CYCLES.items()
             if abs(cycles[name] - count) > CYCLE_TOLERANCE]
    if wrong:
        raise MeasureError("; ".join(wrong))


def ready_times(t, pd, lo_ready, level):
    """PD release and the first LO_READY rise after it."""
    release = first_edge(t, pd, level, False)
    return release, first_edge(t, lo_ready, level, True, after=release)


def whole_cycles(t, lo_diff, start, stop):
    """First and last rising zero crossing of the differential LO inside the window."""
    edges = crossings(t, lo_diff, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"fewer than two whole LO cycles between {start:g} and {stop:g} s")
    return float(edges[0]), float(edges[-1])


def lo_figures(t, signals, start, stop):
    """LO frequency, least swing and VIN current after LO_READY; MeasureError unless the divider is locked.

    signals holds g1, g2, the four LO outputs, vddc and ivin (current out of the VIN supply, positive).
    """
    lock = osc.tank_lock(t, signals["g1"], signals["g2"], signals["lo_ip"], signals["lo_in"], start, stop, TANK_MIN_V)
    first, last = whole_cycles(t, signals["lo_ip"] - signals["lo_in"], start, stop)
    vddc = average(t, signals["vddc"], first, last)
    swings = {}
    for name in LO_OUTPUTS:
        _, part = window(t, signals[name], first, last)
        swings[name] = 100.0 * float(part.max() - part.min()) / vddc
    least = min(swings, key=swings.get)

    # rising edges in firing order, I leading Q: steps of 90, 180 and 270 degrees from LO_IP
    edges = []
    for name in FIRING_ORDER:
        tw, part = window(t, signals[name], first, last)
        edges.append(crossings(tw, part, vddc / 2, rising=True))
    steps = phase_steps(edges, 1 / lock["f_lo"])
    order = {f"step_{name[3:]}_deg": step for name, step in zip(FIRING_ORDER[1:], steps)}
    order["step_err_deg"] = max(abs(step - 90.0 * (number + 1)) for number, step in enumerate(steps))
    return {**order, "f_lo_mhz": lock["f_lo"] / 1e6, "f_tank_ghz": lock["f_tank"] / 1e9, "tank_amplitude_v": lock["tank_amplitude"],
            "swing_pct": swings[least], "swing_output": least, "ivin_ma": 1e3 * average(t, signals["ivin"], first, last),
            "lo_cycles": round((last - first) * lock["f_lo"])}


def settle_errors(t, vddc, vb, at, settled):
    """VDDC and VB at a time against their settled values, errors in percent."""
    found = {}
    for name, wave in (("vddc", vddc), ("vb", vb)):
        value = float(np.interp(at, t, wave))
        reference = settled[name]
        if not np.isfinite(reference) or abs(reference) < 1e-3:
            raise MeasureError(f"settled {name} of {reference:g} V is no reference")
        found[f"{name}_settled_v"] = reference
        found[f"{name}_ready_v"] = value
        found[f"{name}_ready_err_pct"] = 100.0 * (value - reference) / reference
    return found


def cpu_seconds(log_text):
    times = re.findall(r"Total analysis time \(seconds\) = (\S+)", log_text)
    if not times:
        raise MeasureError("the run log holds no analysis time")
    return float(times[-1])


def seeded_deck(folder, voltages, t, span=2e-9, end=None, source="run.sp", target="settled.sp"):
    """The run's deck with a .nodeset of every saved net at its mean over the span before end (default: the run's end).

    Newton from scratch throws the varactor nodes far enough to overflow the kit's cosh, so the
    settled point starts from where the run ended; only the start of the iteration changes.
    """
    end = t[-1] if end is None else end
    last = (t >= end - span) & (t <= end)
    if not np.any(last):
        raise MeasureError(f"no samples in the {span:g} s before {end:g} s to seed the settled point")
    seeds = {name: float(np.mean(wave[last])) for name, wave in voltages.items() if "." in name or name in ("vb", "vddc")}
    return runs.nodeset_deck(folder, seeds, source, target)


# Seeds averaged over a few spans: Newton from one mean can still throw a varactor node into the
# cosh overflow (seen at ff_cold with the 2 ns mean), while a longer mean of the same run converges.
SEED_SPANS = (2e-9, 4e-9, 8e-9)


def settled_point(folder, voltages, t, end=None, flag="top_settled", result_name="top_op.raw"):
    """run_settled from the first of SEED_SPANS whose seeded operating point converges cleanly."""
    errors = []
    for span in SEED_SPANS:
        target = f"settled_{1e9 * span:g}ns.sp"
        try:
            return run_settled(folder, seeded_deck(folder, voltages, t, span=span, end=end, target=target),
                               flag=flag, result_name=result_name)
        except MeasureError as error:
            errors.append(f"{1e9 * span:g} ns seeds: {error}")
    raise MeasureError("; ".join(errors))


def run_settled(folder, deck="run.sp", minutes=5, flag="top_settled", result_name="top_op.raw"):
    """Settled VDDC and VB from the deck's own settled branch, in a second ngspice (Icarus runs once a process)."""
    result = folder / result_name
    result.unlink(missing_ok=True)
    runs.run(["ngspice", "-b", "-D", flag, deck], folder, f"{Path(deck).stem}.log", "the settled operating point",
             minutes)
    plot = raw.read_raw(result)[0]
    try:
        return {"vddc": float(plot["v(xdut.vddc)"][0]), "vb": float(plot["v(xdut.vb)"][0])}
    except KeyError as error:
        raise MeasureError(f"{result} lacks {error}") from None


def read_run(folder):
    names = {"time": "time", "refclk": "v(refclk)", "pd": "v(pd)", "en_ldo": "v(en_ldo)", "ref_fast": "v(ref_fast)",
             "en_core": "v(en_core)", "vb_fast": "v(vb_fast)", "lo_ready": "v(lo_ready)", "vddc": "v(xdut.vddc)",
             "vb": "v(xdut.vb)", "g1": "v(xdut.g1)", "g2": "v(xdut.g2)", "ivin": "i(vvin)",
             **{name: f"v({name})" for name in LO_OUTPUTS}}
    signals, voltages = raw.read_signals(folder / "top.raw", names)
    signals["ivin"] = -signals["ivin"]
    return signals["time"], signals, voltages


def figures(folder, vddl):
    """(figures to print, list of failures)."""
    found, failures = {}, []
    t, signals, voltages = read_run(folder)
    level = vddl / 2

    try:
        cycles = sequencer_cycles(t, signals["en_ldo"], signals["ref_fast"], signals["en_core"], signals["vb_fast"],
                                  level, 1 / REFCLK_HZ)
        found.update({f"{name}_cycles": cycles[name] for name in RTL_CYCLES})
        vddc_after = signals["vddc"][t >= cycles["t_en_core"]]
        found["vddc_min_after_en_core_v"] = float(vddc_after.min())
        check_cycles(cycles)
        vb_hold(t, signals["vb_fast"], signals["lo_ready"], level, 1 / REFCLK_HZ)
    except MeasureError as error:
        failures.append(f"sequencer: {error}")

    try:
        ranked = stress.ranking(stress.devices(folder / "run.sp", "xdut"), voltages, t)
        found["stress_pct"] = ranked[0].share_pct
        found["stress_v"] = ranked[0].volts
        for place, item in enumerate(ranked[:STRESS_SHOWN], start=1):
            found[f"stress_device_{place}"] = f"{item.device} {item.terminals} {item.share_pct:.1f} % " \
                f"({item.volts:.3f} V of {item.rating:g} V, {item.model[len(stress.KIT):]}, at {item.time * 1e9:.1f} ns)"
    except MeasureError as error:
        failures.append(f"stress: {error}")

    try:
        release, ready = ready_times(t, signals["pd"], signals["lo_ready"], level)
        found["ready_ns"] = 1e9 * (ready - release)
        settled = settle_errors(t, signals["vddc"], signals["vb"], ready,
                                settled_point(folder, voltages, t))
        found.update(settled)
        lo = lo_figures(t, signals, ready, t[-1])
        unsettled = [name for name in ("vddc", "vb") if abs(settled[f"{name}_ready_err_pct"]) > SETTLE_LIMIT_PCT]
        if unsettled:
            found.update({key: value for key, value in lo.items() if key != "f_lo_mhz"})
            verb = "are" if len(unsettled) > 1 else "is"
            raise MeasureError(f"{' and '.join(unsettled)} at LO_READY {verb} more than {SETTLE_LIMIT_PCT:g} % "
                               "from settled, so the LO is not the one that stays")
        found.update(lo)
    except MeasureError as error:
        failures.append(f"LO: {error}")

    try:
        found["cpu_s"] = cpu_seconds((folder / "run.log").read_text(errors="replace"))
    except (OSError, MeasureError) as error:
        failures.append(f"CPU time: {error}")
    return found, failures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
        found, failures = figures(folder, vddl)
    except (KeyError, ValueError, OSError, MeasureError) as error:
        print(f"top: cannot measure: {error}", file=sys.stderr)
        return 1
    return runs.report("top", found, failures)


if __name__ == "__main__":
    sys.exit(main())
