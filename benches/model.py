#!/usr/bin/env python3
"""moolo model: the LO model fitted to block runs at the corner, in Icarus against the transistors' LO."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model, pn, runs, stress, wake  # noqa: E402
from meas.osc import tank_lock  # noqa: E402
from meas.parasitics import value  # noqa: E402
from meas.raw import read_raw, read_wrdata  # noqa: E402
from meas.waves import MeasureError, amplitude, average, crossings  # noqa: E402

MINUTES = 20

# The reference is never part of a fit.
REFERENCE_CODE = 128
VCTRL = 0.9
FIT_CODES = (0, 64, 192, 255)
VARACTOR_CODE = 64
VARACTOR_CASES = {"v00": 0.0, "v03": 0.3, "v06": 0.6, "v12": 1.2, "v15": 1.5, "v18": 1.8}
START_CODES = (64, 192)

VDDC_TARGET = 1.8
STEP_VDDC = 0.02
VIN_FIT = 3.3
VIN_SWEEP = (3.0, 3.6, 0.3)
RAIL_BAND = 0.01

RIPPLE_V = 0.02
RIPPLE_HZ = 1e6
TIME_STEP = 1e-15

# The tank settles within 5 ns of the kick, so every case is read over the same 6 ns (about 9 LO cycles).
TANK_RUN = 12e-9
TANK_WINDOW = (6e-9, 12e-9)
MIN_TANK = 0.05
START_RUN = 80e-9
# the start's own steady amplitude, with VB_FAST still high
START_STEADY = 5e-9
LDO_ENABLE = 20e-9
LDO_RUN = 620e-9
# The LDO takes up the step in the rail's current after the kick to within about 1 mV in 50 ns.
LO_RUN = 70e-9
LO_WINDOW = (50e-9, 70e-9)

TANK_COLUMNS = ["g1", "g2", "ip", "in", "vddc", "ivddc"]
BANK_NODE = re.compile(r"xcore\.(nb|sw|xa|xb)\d+$")
CORE_NETS = {"g1", "g2", "d1", "d2", "t1", "t2", "ip", "in", "qp", "qn", "vb", "ndet", "amp_ok", "lo_ip", "lo_in",
             "lo_qp", "lo_qn"}
LDO_NETS = {"vddc", "nbias", "ibias", "en_hv", "en_hvb", "fast_hv", "fast_hvb"}


def simulate(folder, name, parameters, seeds=None):
    """benches/model/NAME.sp behind the corner's header, the cells and the run's .param lines, with
    .nodeset lines from seeds; MeasureError on any failure in its log."""
    body = (ROOT / "benches" / "model" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    lines = [f"moolo model {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key}={float(number):.10g}" for key, number in parameters.items()]
    lines += [f".csparam {key}={{{key}}}" for key in parameters]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n" + body)
    deck = f"{name}.sp" if seeds is None else runs.nodeset_deck(folder, seeds, f"{name}.sp", f"{name}_seeded.sp")
    text = runs.run(["ngspice", "-b", deck], folder, f"{name}.log", f"ngspice ({name})", MINUTES, fallback_fails=True)
    problems = pn.log_problems(text)
    if problems:
        raise MeasureError(f"ngspice ({name}): {'; '.join(problems[:3])}; see {name}.log")
    return text


def transformer_inductance(netlist):
    """The primary's inductance, from the transformer's own subcircuit (its coil on port P1)."""
    subckts, _ = stress.parse_netlist(netlist)
    if "moolo_xfmr" not in subckts:
        raise MeasureError("the netlist holds no moolo_xfmr")
    coils = [words for words in subckts["moolo_xfmr"][2] if words[0].startswith("l") and words[1] == "p1"]
    if len(coils) != 1:
        raise MeasureError(f"found {len(coils)} coils on the transformer's P1")
    return value(coils[0][3])


def cell_sources(netlist):
    """'moolo_core (extracted), moolo_ldo (schematic), ...' from the netlist's own notes."""
    text = Path(netlist).read_text(errors="replace")
    cells = re.findall(r"(?mi)^\.subckt\s+(moolo_\w+)", text)
    extracted = set(re.findall(r"(?m)^\*\s*(\S+), extracted", text))
    return ", ".join(f"{cell} ({'extracted' if cell in extracted else 'schematic'})" for cell in cells)


def lock(columns, window, what):
    t = columns["time"]
    try:
        found = tank_lock(t, columns["g1"], columns["g2"], columns["ip"], columns["in"], *window, MIN_TANK)
    except MeasureError as error:
        raise MeasureError(f"{what}: {error}") from None
    found["vddc"] = average(t, columns["vddc"], *window)
    return found


def tank_fit(folder, inductance):
    """Tank, bank, varactor, pushing and amplitude parameters from the kicked-tank runs, and each run's figures."""
    simulate(folder, "tank", {"code": VARACTOR_CODE, "vary_code": VARACTOR_CODE, "vddc_core": VDDC_TARGET,
                              "step_vddc": STEP_VDDC, "tstop": TANK_RUN})
    cases = {}
    names = [f"c{code}" for code in FIT_CODES] + list(VARACTOR_CASES) + ["fast_up", "fast_down", "settled_up",
                                                                        "settled_down"]
    for name in names:
        columns = read_wrdata(folder / f"tank_{name}", TANK_COLUMNS)
        cases[name] = lock(columns, TANK_WINDOW, f"tank run {name}")
        cases[name]["current"] = -average(columns["time"], columns["ivddc"], *TANK_WINDOW)

    codes = [cases[f"c{code}"] for code in FIT_CODES]
    fixed, unit, off = model.fit_bank(FIT_CODES, [model.tank_capacitance(case["f_lo"], inductance) for case in codes])
    sweep = {**VARACTOR_CASES, f"c{VARACTOR_CODE}": VCTRL}
    level, span, middle, width = model.fit_varactor(
        list(sweep.values()), [model.tank_capacitance(cases[name]["f_lo"], inductance) for name in sweep])

    def sensitivity(up, down):
        return (cases[up]["f_lo"] - cases[down]["f_lo"]) / (cases[up]["vddc"] - cases[down]["vddc"])

    amp_per_code, amp_at_zero = np.polyfit(FIT_CODES, [case["tank_amplitude"] for case in codes], 1)
    vb = read_wrdata(folder / "tank_vb", ["vb_re", "vb_im", "vbr_re", "vbr_im"])
    vb_filter = (vb["vb_re"] + 1j * vb["vb_im"]) / (vb["vbr_re"] + 1j * vb["vbr_im"])
    parameters = {
        "L_TANK": inductance,
        "C_FIXED": fixed - float(model.varactor_capacitance(VCTRL, span, middle, width)),
        "C_UNIT": unit,
        "C_OFF": off,
        "C_VAR_SPAN": span,
        "V_VAR_MID": middle,
        "V_VAR_WIDTH": width,
        "VDDC_FIT": float(np.mean([case["vddc"] for case in codes])),
        "DF_DVDDC": sensitivity("fast_up", "fast_down"),
        "DF_DVDDC_SETTLED": sensitivity("settled_up", "settled_down"),
        "TAU_VB": 1e9 / (2 * np.pi * model.corner_frequency(vb["time"], vb_filter)),
        "AMP_AT_ZERO": float(amp_at_zero),
        "AMP_PER_CODE": float(amp_per_code),
    }

    # how far each fitted curve lies from the runs it was fitted to
    def error_pct(capacitance, name):
        return 100 * abs(model.tank_lo(inductance, capacitance) / cases[name]["f_lo"] - 1)

    figures = {
        "bank_fit_error_pct": max(error_pct(fixed + model.bank_capacitance(code, unit, off), f"c{code}")
                                  for code in FIT_CODES),
        "varactor_fit_error_pct": max(error_pct(level + float(model.varactor_capacitance(vctrl, span, middle, width)),
                                                name) for name, vctrl in sweep.items()),
        "vddc_current_ma": 1e3 * float(np.mean([case["current"] for case in codes])),
    }
    return parameters, figures


def ldo_fit(folder, vddc, current, vddl):
    """Settled VDDC, line regulation, the ripple path, the reference filter and the start, from the LDO runs."""
    text = simulate(folder, "ldo", {"vddc_core": vddc, "i_load": current, "t_en": LDO_ENABLE, "tstop": LDO_RUN,
                                    "vin_low": VIN_SWEEP[0], "vin_high": VIN_SWEEP[1], "vin_step": VIN_SWEEP[2]})
    line = read_wrdata(folder / "ldo_line", ["vddc"])
    line_reg, vddc_at_fit = model.line_regulation(line["time"], line["vddc"], VIN_FIT)
    ac = read_wrdata(folder / "ldo_ac", ["vddc_re", "vddc_im"])
    rejection = ac["vddc_re"] + 1j * ac["vddc_im"]
    ripple_gain, corner = model.ripple_path(ac["time"], rejection, line_reg, RIPPLE_HZ)
    reference = read_wrdata(folder / "ldo_vref", ["vref_re", "vref_im", "vbuf_re", "vbuf_im"])
    vref_filter = (reference["vref_re"] + 1j * reference["vref_im"]) / (reference["vbuf_re"] + 1j * reference["vbuf_im"])

    idle = model.printed(text, "vddc_idle")
    start = read_wrdata(folder / "ldo_start", ["en_ldo", "ref_fast", "vddc"])
    t = start["time"]
    enable = model.enable_time(t, start["en_ldo"], 0.5 * vddl)
    parameters = {
        "VIN_FIT": VIN_FIT,
        "VDDC_AT_FIT": vddc_at_fit,
        "LINE_REG": line_reg,
        "RIPPLE_GAIN": ripple_gain,
        "RIPPLE_CORNER_HZ": corner,
        "T_LDO_START": 1e9 * (wake.rail_entry(t, start["vddc"], idle, RAIL_BAND, enable) - enable),
        "TAU_VREF": 1e9 / (2 * np.pi * model.corner_frequency(reference["time"], vref_filter)),
    }
    figures = {"rejection_1m_db": 20 * np.log10(model.magnitude_at(ac["time"], rejection, RIPPLE_HZ))}
    return parameters, figures


def start_fit(folder, vddl):
    """Times from EN_CORE to half the steady amplitude and to AMP_OK, and the growth's time constant, the
    mean of the start runs at the two codes either side of the middle."""
    simulate(folder, "start", {"code": START_CODES[0], "vddc_core": VDDC_TARGET, "start_code_a": START_CODES[0],
                               "start_code_b": START_CODES[1], "tstop": START_RUN})
    found = []
    for code in START_CODES:
        columns = read_wrdata(folder / f"start_{code}", ["g1", "g2", "en_core", "amp_ok"])
        t, level = columns["time"], 0.5 * vddl
        enable = model.enable_time(t, columns["en_core"], level)
        rises = crossings(t, columns["amp_ok"], level, rising=True)
        rises = rises[rises > enable]
        if len(rises) == 0 or columns["amp_ok"][-1] < level:
            raise MeasureError(f"start run at code {code}: AMP_OK does not rise and stay up within the run")
        diff = columns["g1"] - columns["g2"]
        half, rise = model.growth(t, diff, enable, amplitude(t, diff, t[-1] - START_STEADY, t[-1]))
        found.append((1e9 * half, 1e9 * rise, 1e9 * (rises[0] - enable)))
    half, rise, amp_ok = np.mean(found, axis=0)
    return {"T_AMP_HALF": float(half), "T_AMP_RISE": float(rise), "T_AMP_OK": float(amp_ok)}


def op_seeds(path, prefixes, nets):
    """Voltages of the operating point in a raw file, for the nets named or under the instance prefixes."""
    plot = read_raw(path)[0]
    seeds = {}
    for name, wave in plot.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        net = name[2:-1]
        if (net in nets or net.startswith(prefixes)) and not BANK_NODE.match(net):
            seeds[net] = float(np.real(wave[0]))
    if not seeds:
        raise MeasureError(f"{path.name} holds no seed")
    return seeds


def reference_lo(folder):
    """The transistors' LO at code 128 and VCTRL 0.9 V with the core and buffers on the LDO, from a seeded
    operating point."""
    # The bank's nodes follow the code, so they are seeded from the code in the deck itself.
    seeds = op_seeds(folder / "tank_op.raw", ("xcore.", "xbias.", "xdetect.", "xbuf."), CORE_NETS)
    seeds.update(op_seeds(folder / "ldo_op.raw", ("xldo.", "xshift_en.", "xshift_fast."), LDO_NETS))
    simulate(folder, "lo", {"code": REFERENCE_CODE, "tstop": LO_RUN}, seeds)
    return lock(read_wrdata(folder / "lo", ["g1", "g2", "ip", "in", "vddc"]), LO_WINDOW, "reference run")


def run_model(folder, parameters, vin):
    """The model in Icarus with the fitted parameters at the corner's VIN, and its figures."""
    (folder / "lo_params.svh").write_text(
        ",\n".join(f"    .{name}({number:.10g})" for name, number in parameters.items()) + "\n")
    runs.run(["iverilog", "-g2012", f"-Pmodel_tb.VIN={vin:g}", f"-Pmodel_tb.RIPPLE={RIPPLE_V:g}",
              f"-Pmodel_tb.RIPPLE_HZ={RIPPLE_HZ:g}", "-I", ".", "-o", "model_tb.vvp",
              str(ROOT / "rtl" / "moolo_lo_model.sv"), str(ROOT / "benches" / "model" / "model_tb.sv")],
             folder, "iverilog.log", "iverilog", MINUTES)
    text = runs.run(["vvp", "-n", "model_tb.vvp"], folder, "model_tb.log", "the model run", MINUTES)
    if model.printed(text, "power_down_outputs") != 0:
        raise MeasureError("the model leaves an output on in power-down")

    wake_table = np.loadtxt(folder / "wake.txt", ndmin=2)
    if wake_table.shape[1] != 2 or wake_table.shape[0] < 100:
        raise MeasureError(f"wake.txt: expected two columns and a hundred rows or more, found {wake_table.shape}")
    t, vddc = 1e-9 * wake_table[:, 0], wake_table[:, 1]
    enable = 1e-9 * model.printed(text, "en_ldo_ns")
    settled = model.printed(text, "vddc_corner")
    return {
        "f_model_mhz": model.edge_frequency(model.read_edges(folder / "edges_corner.txt")) / 1e6,
        "vddc_v": model.printed(text, "vddc_3v3"),
        "vddc_corner_v": settled,
        "amp_v": model.printed(text, "amp_v"),
        "ldo_start_ns": 1e9 * (wake.rail_entry(t, vddc, settled, RAIL_BAND, enable) - enable),
        "amp_ok_ns": model.printed(text, "amp_ok_ns"),
        "spur_dbc": model.spur_dbc(model.read_edges(folder / "edges_ripple.txt"), RIPPLE_HZ, TIME_STEP),
    }


def measure(folder):
    netlist = os.environ["SIGNOFF_NETLIST"]
    vin, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    if REFERENCE_CODE in (*FIT_CODES, VARACTOR_CODE, *START_CODES):
        raise MeasureError("the fits must not use the reference code")

    parameters, tank_figures = tank_fit(folder, transformer_inductance(netlist))
    ldo_parameters, ldo_figures = ldo_fit(folder, parameters["VDDC_FIT"], 1e-3 * tank_figures["vddc_current_ma"],
                                          vddl)
    parameters.update(ldo_parameters)
    parameters.update(start_fit(folder, vddl))
    reference = reference_lo(folder)
    found = run_model(folder, parameters, vin)

    figures = {
        "f_err_pct": 100 * abs(found["f_model_mhz"] * 1e6 / reference["f_lo"] - 1),
        **found,
        "f_transistor_mhz": reference["f_lo"] / 1e6,
        "vddc_transistor_v": reference["vddc"],
        "df_dvddc_mhz_per_v": parameters["DF_DVDDC"] / 1e6,
        "df_dvddc_settled_mhz_per_v": parameters["DF_DVDDC_SETTLED"] / 1e6,
        "line_reg_mv_per_v": 1e3 * parameters["LINE_REG"],
        **ldo_figures,
        "ripple_corner_khz": parameters["RIPPLE_CORNER_HZ"] / 1e3,
        "ldo_start_fit_ns": parameters["T_LDO_START"],
        "amp_half_fit_ns": parameters["T_AMP_HALF"],
        "amp_rise_fit_ns": parameters["T_AMP_RISE"],
        "amp_ok_fit_ns": parameters["T_AMP_OK"],
        "tau_vref_us": parameters["TAU_VREF"] / 1e3,
        "tau_vb_us": parameters["TAU_VB"] / 1e3,
        "c_fixed_ff": 1e15 * parameters["C_FIXED"],
        "c_unit_ff": 1e15 * parameters["C_UNIT"],
        "c_off_ff": 1e15 * parameters["C_OFF"],
        "c_var_span_ff": 1e15 * parameters["C_VAR_SPAN"],
        **tank_figures,
    }
    note = (f"model: f_model_mhz, vddc_v, vddc_corner_v, amp_v, ldo_start_ns, amp_ok_ns and spur_dbc come from "
            f"the real-number model in Icarus, fitted at this corner; every other figure from ngspice on "
            f"{cell_sources(netlist)}; the ripple is {1e3 * RIPPLE_V:g} mV in amplitude at {RIPPLE_HZ / 1e6:g} MHz")
    return figures, note


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set")
        figures, note = measure(folder)
        if not all(np.isfinite(number) for number in figures.values()):
            raise MeasureError("a figure is NaN or infinite")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    print(note)
    for name, number in figures.items():
        print(f"{name} = {number:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
