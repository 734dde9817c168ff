"""Command bench wake: the sequencer's worst-phase latencies in Icarus, the whole macro's cold start and
restart in ngspice with the sequencer in d_cosim, and the enable shifters at VIN 3.6 V with VDDL 1.60 V.

With --ldo-start it runs the shifter deck alone at the corner's own VIN and VDDL (the crossings' LDO start).
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw, runs, stress, wake  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

RTL = [ROOT / "rtl/moolo_seq.sv"]
MINUTES = 85
SHIFTER_VIN = 3.6
SHIFTER_VDDL = 1.6


def deck(folder, body, name, header, netlist, params=None):
    """The corner's models and cells and any params, then the bench body with its paths filled in.

    Includes are written relative to the run folder, so the stress check reads the cells they hold.
    """
    text = (ROOT / "benches/wake" / body).read_text()
    text = text.replace("$ROOT", os.path.relpath(ROOT, folder)).replace("$SIGNOFF_DIR", str(folder))
    title, rest = text.split("\n", 1)
    includes = [os.path.relpath(path, folder) for path in (header, netlist)]
    lines = [title, f".include {includes[0]}", f".include {includes[1]}"]
    lines += [f".param {key}={value:g}" for key, value in (params or {}).items()]
    (folder / name).write_text("\n".join(lines) + "\n" + rest)
    return name


def run_shifter(folder, header, netlist, vin, vddl):
    """The shifter deck at the given supplies: its columns and ngspice's elapsed seconds."""
    name = deck(folder, "shifter.sp", "shifter.sp", header, netlist, {"vin_case": vin, "vddl_case": vddl})
    runs.run(["ngspice", "-b", name], folder, "shifter.log", "ngspice (shifters)", MINUTES)
    columns = raw.read_wrdata(folder / "shifter.txt", wake.SHIFTER_COLUMNS)
    return columns, raw.elapsed_seconds(folder / "shifter.log")


def ldo_start(folder, header, netlist):
    """The crossings' LDO start: shifter deck at the corner's supplies, with device stress over the run."""
    found, failures = {}, []
    try:
        vin, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        print(f"wake: missing or bad environment: {error}", file=sys.stderr)
        return 1
    cpu = 0.0
    try:
        columns, cpu = run_shifter(folder, header, netlist, vin, vddl)
        found.update(wake.shifter_figures(columns, vin, vddl))
        found.update(wake.ldo_start_figures(columns, vddl))
        t, voltages = wake.read_shifter_raw(folder / "shifter.raw")
        ranked = stress.ranking(stress.devices(folder / "shifter.sp", "xdut"), voltages, t)
        item = ranked[0]
        found["stress_pct"] = item.share_pct
        found["stress_device"] = f"{item.device} {item.terminals} {item.share_pct:.1f} % " \
            f"({item.volts:.3f} V of {item.rating:g} V, at {item.time * 1e9:.1f} ns)"
    except (MeasureError, OSError) as error:
        failures.append(str(error))
    found["cpu_s"] = cpu
    return runs.report("ldo_start", found, failures)


def main(argv):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        print(f"wake: missing or bad environment: {error}", file=sys.stderr)
        return 1
    if argv == ["--ldo-start"]:
        return ldo_start(folder, header, netlist)
    if argv:
        print(f"wake: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2

    found, failures = {}, []
    cpu = 0.0
    try:
        runs.run(["iverilog", "-g2012", "-o", "seq_phase.vvp", *map(str, RTL), str(ROOT / "benches/wake/seq_phase.sv")],
                 folder, "iverilog_phase.log", "iverilog (phase sweep)", MINUTES)
        runs.run(["iverilog", "-g2012", "-o", "moolo_seq_cosim.vvp", *map(str, RTL),
                  str(ROOT / "benches/common/moolo_seq_cosim.sv")], folder, "iverilog_cosim.log", "iverilog (d_cosim)",
                 MINUTES)
        sweep = runs.run(["vvp", "-n", "seq_phase.vvp"], folder, "seq_phase.log", "the phase sweep", MINUTES)
        latencies = wake.icarus_latencies(sweep)

        columns, seconds = run_shifter(folder, header, netlist, SHIFTER_VIN, SHIFTER_VDDL)
        cpu += seconds
        found.update(wake.shifter_figures(columns, SHIFTER_VIN, SHIFTER_VDDL))

        runs.run(["ngspice", "-b", deck(folder, "wake.sp", "run.sp", header, netlist)], folder, "run.log",
                 "ngspice (wake)", MINUTES)
        cpu += raw.elapsed_seconds(folder / "run.log")
        figures, failures = wake.figures(folder, vddl, latencies)
        found.update(figures)
    except (MeasureError, OSError) as error:
        failures.append(str(error))
    found["cpu_s"] = cpu

    return runs.report("wake", found, failures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
