#!/usr/bin/env python3
"""moolo flow: the sequencer through the stock ORFS flow on sky130hd, then its violations and slacks."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import flow  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

STEPS = ["finish", "drc"]
WORK = ("logs", "objects", "reports", "results")
TOLERANCE_NS = 0.01


def drc_deck(folder):
    """A copy of the platform's KLayout deck on one thread, in the run folder."""
    stock = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    text = stock.read_text()
    if text.count("\nthreads(4)\n") != 1:
        raise MeasureError(f"{stock} no longer sets threads(4) once")
    deck = folder / "drc_one_thread.lydrc"
    deck.write_text(text.replace("\nthreads(4)\n", "\nthreads(1)\n"))
    return deck


def run_flow(folder):
    # Stale results would let make skip a step, so every run starts empty.
    for name in WORK:
        shutil.rmtree(folder / name, ignore_errors=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={folder}", "NUM_CORES=1", f"KLAYOUT_DRC_FILE={drc_deck(folder)}", *STEPS]
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the flow stopped with exit code {done.returncode}; see {folder / 'flow.log'}")


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def measure(folder):
    base = Path("sky130hd") / "moolo_seq" / "base"
    reports, results, logs = folder / "reports" / base, folder / "results" / base, folder / "logs" / base

    route_log = read(logs / "5_2_route.log")
    parts = {
        "router_violations": flow.router_violations(route_log),
        "antenna_violations": flow.antenna_violations(route_log),
        "drc_violations": flow.drc_violations(read(reports / "6_drc.lyrdb")),
    }

    flow.check_derate(read(results / "6_final.sdc"))
    slacks = flow.corner_slacks(read(reports / "6_corners.rpt"))
    figures = flow.corner_figures(slacks)

    # The flow's own worst setup slack covers both corners, so it must match the worse of the two.
    overall = flow.finish_setup_slack(read(reports / "6_finish.rpt"))
    worst = min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"])
    if abs(overall - worst) > TOLERANCE_NS:
        raise MeasureError(f"6_finish.rpt gives a worst setup slack of {overall} ns, the corners {worst:.4f} ns")

    return {"route_violations": sum(parts.values()), **parts, **figures}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
            raise MeasureError("FLOW_HOME and PDK_ROOT must be set")
        run_flow(folder)
        figures = measure(folder)
    except (MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
