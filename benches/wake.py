"""Command bench wake: the sequencer's worst-phase latencies in Icarus, the whole macro's cold start and
restart in ngspice with the sequencer in d_cosim, and the enable shifters at VIN 3.6 V with VDDL 1.60 V."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw, runs, wake  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

RTL = [ROOT / "rtl/moolo_seq.sv"]
MINUTES = 45


def deck(folder, body, name, header, netlist):
    """The corner's models and cells, then the bench body with its paths filled in.

    Includes are written relative to the run folder, so the stress check reads the cells they hold.
    """
    text = (ROOT / "benches/wake" / body).read_text()
    text = text.replace("$ROOT", os.path.relpath(ROOT, folder)).replace("$SIGNOFF_DIR", str(folder))
    title, rest = text.split("\n", 1)
    includes = [os.path.relpath(path, folder) for path in (header, netlist)]
    (folder / name).write_text(f"{title}\n.include {includes[0]}\n.include {includes[1]}\n{rest}")
    return name


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        print(f"wake: missing or bad environment: {error}", file=sys.stderr)
        return 1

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

        runs.run(["ngspice", "-b", deck(folder, "shifter.sp", "shifter.sp", header, netlist)], folder, "shifter.log",
                 "ngspice (shifters)", MINUTES)
        cpu += raw.elapsed_seconds(folder / "shifter.log")
        found.update(wake.shifter_figures(raw.read_wrdata(folder / "shifter.txt", wake.SHIFTER_COLUMNS), 3.6, 1.6))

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
    sys.exit(main())
