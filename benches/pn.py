#!/usr/bin/env python3
"""moolo pn: LO phase noise at 1 MHz offset from .noise, the LTI expression and the FM terms."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import pn, stress  # noqa: E402
from meas.codes import LO_TARGET, pick_code  # noqa: E402
from meas.osc import tank_lock  # noqa: E402
from meas.raw import read_raw, read_wrdata  # noqa: E402
from meas.waves import MeasureError, average  # noqa: E402

OFFSET = 1e6
VDDC_TARGET = 1.8
VCTRL = 0.9

# rail steps for the sensitivities, small against the swing and large against the frequency read-out
STEP_VDDC = 0.02
STEP_VB = 0.01
STEP_VCTRL = 0.05
# common current into each latch tail, a few mV at the tails against the stack's 4 mA
STEP_TAIL = 20e-6

# The tank settles within 5 ns of the kick, so every case is read over the same 16 ns (about 50 cycles).
RUN = 24e-9
WINDOW = (8e-9, 24e-9)
MIN_TANK = 0.05

# two codes either side of the band's middle, each run short, for the code nearest the target LO
FIND_CODES = (64, 192)
FIND_RUN = 16e-9
FIND_WINDOW = (6e-9, 16e-9)

# frequency spacing of the three points around the tank frequency
SPREAD = 0.005

CASES = ["nominal", "vddc_up", "vddc_down", "vb_up", "vb_down", "vctrl_up", "vctrl_down", "tail_up", "tail_down"]
COLUMNS = ["g1", "g2", "ip", "in", "ivddc", "t1", "t2"]

ESTIMATE_NOTE = ("pn: the figures are an estimate from .noise at the operating point, the LTI expression and "
                 "the FM terms; ngspice has no periodic noise analysis and its devices are silent in transient")


def simulate(folder, name, parameters):
    """Run benches/pn/NAME.sp behind the corner's header, the cells and the given .csparam values."""
    body = (ROOT / "benches" / "pn" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    lines = [f"moolo pn {name}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={float(value):.10g}" for key, value in parameters.items()]
    lines += [f".csparam {key}={{{key}}}" for key in parameters]
    deck = folder / f"pn_{name}.sp"
    log = folder / f"pn_{name}.log"
    deck.write_text("\n".join(lines) + "\n" + body)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = pn.log_problems(text)
    if done.returncode != 0 or problems:
        raise MeasureError(f"ngspice {name} at {os.environ.get('SIGNOFF_CORNER', '?')}: "
                           f"{'; '.join(problems[:3]) or f'exit code {done.returncode}'}; see {log}")


def core_devices():
    """The pair's devices (gates on the tank) and the latches' (sources on the tails) in the core netlist,
    which may be the schematic or the extracted layout."""
    found = stress.cell_devices(os.environ["SIGNOFF_NETLIST"], "moolo_core", "xcore")
    mos = [device for device in found if device.kind == "mos"]
    # an extracted netlist may give a device's drain and source either way round
    pair = [device.name for device in mos
            if device.nets[1] in ("g1", "g2") and {device.nets[0], device.nets[2]} & {"d1", "d2"}]
    latches = [device.name for device in mos if device.nets[2] in ("t1", "t2") or device.nets[0] in ("t1", "t2")]
    if not pair or not latches:
        raise MeasureError(f"found {len(pair)} pair and {len(latches)} latch devices in the core")
    return pair, latches


def find_lo(folder, code):
    """LO of a short kicked-tank run at one code."""
    simulate(folder, "find", {"code": code, "dit": 0, "vctrl_mid": VCTRL, "vddc_core": VDDC_TARGET,
                              "tstop": FIND_RUN})
    columns = read_wrdata(folder / "find", ["g1", "g2", "ip", "in"])
    lock = tank_lock(columns["time"], columns["g1"], columns["g2"], columns["ip"], columns["in"],
                     *FIND_WINDOW, MIN_TANK)
    return lock["f_lo"]


def find_code(folder):
    """The bank code that puts the LO nearest the target at this corner: the line through 1/f^2 at two
    codes, then once more through the code it gave and the nearer of the two."""
    code_a, code_b = FIND_CODES
    lo_a, lo_b = find_lo(folder, code_a), find_lo(folder, code_b)
    first = pick_code(code_a, lo_a, code_b, lo_b)
    if first in FIND_CODES:
        return first
    near, lo_near = (code_a, lo_a) if abs(first - code_a) <= abs(first - code_b) else (code_b, lo_b)
    return pick_code(first, find_lo(folder, first), near, lo_near)


def swing(folder, code):
    """Tank frequency, amplitude, rail current and tail voltage of every case, from the kicked-tank runs."""
    simulate(folder, "swing", {
        "code": code, "vddc_core": VDDC_TARGET, "vctrl_mid": VCTRL, "step_vddc": STEP_VDDC, "step_vb": STEP_VB,
        "step_vctrl": STEP_VCTRL, "step_tail": STEP_TAIL, "tstop": RUN})
    found = {}
    for case in CASES:
        columns = read_wrdata(folder / f"swing_{case}", COLUMNS)
        t = columns["time"]
        lock = tank_lock(t, columns["g1"], columns["g2"], columns["ip"], columns["in"], *WINDOW, MIN_TANK)
        lock["current"] = -average(t, columns["ivddc"], *WINDOW)
        lock["tail"] = 0.5 * (average(t, columns["t1"], *WINDOW) + average(t, columns["t2"], *WINDOW))
        found[case] = lock
    return found


def rails(folder, current):
    """VDDC and VB noise densities at the offset (V^2/Hz) and the LDO's VDDC, with the filters in."""
    simulate(folder, "rails", {"vddc_core": VDDC_TARGET, "rload_current": current,
                               "offset": OFFSET, "offset_above": 1.01 * OFFSET})
    vddc = pn.noise_plot(folder / "rails_vddc.raw", points=2)["onoise_spectrum"][0]
    vb = pn.noise_plot(folder / "rails_vb.raw", points=2)["onoise_spectrum"][0]
    operating = read_raw(folder / "rails_op.raw")[0]
    return vddc, vb, float(np.real(operating["v(vddc)"][0]))


def tank(folder, f_tank, code, pair, latches):
    """Tank noise current (A^2/Hz), admittance slope, the largest ladder tap noise, the pair's
    common-mode gate noise and the latches' noise at their tails (V^2/Hz)."""
    f_below, f_above = f_tank * (1 - SPREAD), f_tank * (1 + SPREAD)
    simulate(folder, "tank", {"code": code, "dit": 0, "vddc_core": VDDC_TARGET, "vctrl_mid": VCTRL,
                              "f_below": f_below, "f_above": f_above,
                              "offset": OFFSET, "offset_above": 1.01 * OFFSET})
    ac = read_raw(folder / "tank_ac.raw")[0]
    slope = pn.admittance_slope(np.real(ac["frequency"]), ac["v(g1)"] - ac["v(g2)"])
    noise = pn.noise_plot(folder / "tank_noise.raw", points=3)
    # ngspice rounds the sweep's frequencies to about 7 digits, a few kHz at 3 GHz; a hundredth of the
    # offset is still far inside the tank's bandwidth
    if abs(noise["frequency"][1] - f_tank) > 0.01 * OFFSET:
        raise MeasureError("tank noise is not taken at the tank frequency")
    taps = [pn.noise_plot(folder / f"ladder_vv{tap}.raw", points=2)["onoise_spectrum"][0] for tap in (1, 2, 3)]
    pair_noise = pn.referred_density(pn.noise_plot(folder / "pair_vb.raw", points=2), pair)
    latch_noise = pn.device_density(pn.noise_plot(folder / "latch_tail.raw", points=2), latches)
    return noise["inoise_spectrum"][1], slope, max(taps), pair_noise, latch_noise


def measure(folder):
    pair, latches = core_devices()
    code = find_code(folder)
    runs = swing(folder, code)
    nominal = runs["nominal"]
    lo = {case: 0.5 * run["f_tank"] for case, run in runs.items()}
    k_vddc = pn.sensitivity(lo["vddc_up"], lo["vddc_down"], STEP_VDDC)
    k_vb = pn.sensitivity(lo["vb_up"], lo["vb_down"], STEP_VB)
    k_vctrl = pn.sensitivity(lo["vctrl_up"], lo["vctrl_down"], STEP_VCTRL)
    tail_step = runs["tail_up"]["tail"] - runs["tail_down"]["tail"]
    if tail_step <= 0:
        raise MeasureError(f"the tails moved {1e3 * tail_step:.3g} mV with more current into them")
    k_tail = pn.sensitivity(lo["tail_up"], lo["tail_down"], 0.5 * tail_step)

    vddc_noise, vb_noise, vddc_ldo = rails(folder, nominal["current"])
    current_noise, slope, tap_noise, pair_noise, latch_noise = tank(folder, nominal["f_tank"], code, pair, latches)

    # The LTI term is the tank's at its own carrier; the divider takes 6 dB off at the LO.
    # The FM terms use sensitivities at the LO, so they are at the LO already. df/dVDDC is taken
    # with VB held, because VB's filter keeps VB still at the offset while VDDC moves. The ladder's
    # taps each bias one varactor pair, whose shares of Kvco add up to the whole, so Kvco
    # with the noisiest tap bounds their sum. The pair's own noise at the offset moves its
    # current as VB would, so it goes through df/dVB too. The latches' noise moves the stack
    # through their tails, so it goes through the LO's slope against the tails' common mode.
    terms = {
        "l1m_lti_dbc": pn.divided(pn.lti_dbc(current_noise, slope, nominal["tank_amplitude"], OFFSET)),
        "l1m_vddc_dbc": pn.fm_dbc(k_vddc, vddc_noise, OFFSET),
        "l1m_vb_dbc": pn.fm_dbc(k_vb, vb_noise, OFFSET),
        "l1m_pair_dbc": pn.fm_dbc(k_vb, pair_noise, OFFSET),
        "l1m_ladder_dbc": pn.fm_dbc(k_vctrl, tap_noise, OFFSET),
        "l1m_latch_dbc": pn.fm_dbc(k_tail, latch_noise, OFFSET),
    }
    figures = {"l1m_dbc": pn.total_dbc(terms.values()), **terms}
    figures.update({
        "df_dvddc_mhz_per_v": k_vddc / 1e6,
        "df_dvb_mhz_per_v": k_vb / 1e6,
        "df_dvctrl_mhz_per_v": k_vctrl / 1e6,
        "df_dvtail_mhz_per_v": k_tail / 1e6,
        "vddc_noise_nv": 1e9 * np.sqrt(vddc_noise),
        "vb_noise_nv": 1e9 * np.sqrt(vb_noise),
        "pair_noise_nv": 1e9 * np.sqrt(pair_noise),
        "latch_noise_nv": 1e9 * np.sqrt(latch_noise),
        "tank_amp_v": nominal["tank_amplitude"],
        "f_lo_mhz": lo["nominal"] / 1e6,
        "f_lo_error_mhz": (lo["nominal"] - LO_TARGET) / 1e6,
        "code": code,
    })
    context = (f"pn: the LTI term is the tank's at {nominal['f_tank'] / 1e6:.1f} MHz less 6.02 dB for the divider; "
               f"the FM terms use sensitivities at the LO; the core runs on a {VDDC_TARGET:g} V bench rail drawing "
               f"{1e3 * nominal['current']:.3g} mA, under which the LDO holds {vddc_ldo:.4g} V")
    return figures, context


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not os.environ.get("SIGNOFF_DIR") or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        figures, context = measure(folder)
        if not all(np.isfinite(value) for value in figures.values()):
            raise MeasureError("a figure is NaN")
    except (MeasureError, OSError, KeyError) as error:
        print(f"pn: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    print(ESTIMATE_NOTE)
    print(context)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
