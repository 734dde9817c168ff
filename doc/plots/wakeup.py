"""Wake-up of the whole macro from PD release to LO_READY, from a top run of `signoff sim` (doc/wakeup.png)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas.raw import read_signals  # noqa: E402
from meas.top import first_edge  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

SIGNALS = {"time": "time", "vddl": "v(vddl)", "pd": "v(pd)", "en_ldo": "v(en_ldo)", "en_core": "v(en_core)",
           "amp_ok": "v(amp_ok)", "lo_ready": "v(lo_ready)", "vddc": "v(xdut.vddc)", "vb": "v(xdut.vb)",
           "g1": "v(xdut.g1)", "g2": "v(xdut.g2)"}
LOGIC = ("en_ldo", "en_core", "amp_ok", "lo_ready")

# a few tank cycles per bin, so each bin holds a whole peak
ENVELOPE_BIN = 2e-9


def corner_folder(run, bench):
    """The one corner folder of a bench inside a run folder, and the corner's name."""
    found = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if len(found) != 1:
        raise MeasureError(f"{run}: expected one corner under spec/{bench}, found {len(found)}")
    return found[0], found[0].name


def netlist_source(folder):
    """Which cells the run simulated extracted and which from the schematic, from its cells.spice."""
    try:
        text = (folder / "cells.spice").read_text()
    except OSError as error:
        raise MeasureError(f"{folder}: {error}") from None
    extracted = re.findall(r"(?m)^\* (\w+), extracted", text)
    cells = [name for name in re.findall(r"(?m)^\* (moolo_\w+)$", text) if name not in extracted]
    if not extracted and not cells:
        raise MeasureError(f"{folder / 'cells.spice'} names no cell")
    if not extracted:
        return "schematic blocks"
    joined = ", ".join(extracted)
    return f"schematic blocks with the extracted {joined}" if cells else f"extracted {joined}"


def envelope(t, tank, start, stop):
    """Half the peak-to-peak differential tank voltage in consecutive bins, at each bin's middle."""
    edges = np.arange(start, stop, ENVELOPE_BIN)
    index = np.searchsorted(t, edges)
    middles, values = [], []
    for first, last, left in zip(index[:-1], index[1:], edges[:-1]):
        if last - first > 1:
            middles.append(left + 0.5 * ENVELOPE_BIN)
            values.append(0.5 * float(tank[first:last].max() - tank[first:last].min()))
    return np.array(middles), np.array(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of `signoff sim ... top`")
    parser.add_argument("--png", default=str(ROOT / "doc" / "wakeup.png"))
    args = parser.parse_args()
    try:
        folder, corner = corner_folder(args.run, "top")
        source = netlist_source(folder)
        signals, _ = read_signals(folder / "top.raw", SIGNALS)
        t = signals["time"]
        level = 0.5 * float(np.median(signals["vddl"]))
        release = first_edge(t, signals["pd"], level, False, what="PD")
        edges = {name: first_edge(t, signals[name], level, True, after=release, what=name.upper())
                 for name in LOGIC}
        ready = edges["lo_ready"]
        middles, amplitude = envelope(t, signals["g1"] - signals["g2"], t[0], t[-1])
        if len(middles) < 2:
            raise MeasureError("too few samples for the tank envelope")
    except (MeasureError, OSError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    # figures the plot shows, times from PD release
    for name in LOGIC:
        print(f"{name}_ns = {1e9 * (edges[name] - release):.1f}")
    print(f"vddc_at_ready_v = {np.interp(ready, t, signals['vddc']):.4f}")
    print(f"vb_at_ready_v = {np.interp(ready, t, signals['vb']):.4f}")
    print(f"tank_at_amp_ok_v = {np.interp(edges['amp_ok'], middles, amplitude):.3f}")
    print(f"tank_at_end_v = {amplitude[-1]:.3f}")

    shown = 1e9 * (t - release)
    figure, (rails, tank, logic) = plt.subplots(3, 1, figsize=(8, 5), dpi=100, sharex=True,
                                                gridspec_kw={"height_ratios": (3, 2, 3)})

    # rails
    rails.plot(shown, signals["vddc"], label="VDDC")
    rails.plot(shown, signals["vb"], label="VB")
    rails.set_ylabel("V")
    rails.legend(fontsize=8, loc="center left")

    # tank
    tank.plot(1e9 * (middles - release), amplitude, color="C2")
    tank.set_ylabel("tank (V)")

    # enables and flags, one above the other
    for offset, name in enumerate(LOGIC):
        logic.plot(shown, signals[name] / (2 * level) + 1.5 * offset, color=f"C{offset + 3}")
    logic.set_yticks([1.5 * offset + 0.5 for offset in range(len(LOGIC))], [name.upper() for name in LOGIC],
                     fontsize=8)
    logic.set_xlabel("time from PD release (ns)")

    for axes in (rails, tank, logic):
        for name in ("amp_ok", "lo_ready"):
            axes.axvline(1e9 * (edges[name] - release), color="grey", linewidth=0.8, linestyle=":")
        axes.grid(alpha=0.3)
    figure.suptitle(f"Wake-up of the macro at {corner}, LO_READY {1e9 * (ready - release):.0f} ns after PD release",
                    fontsize=11)
    figure.text(0.5, 0.01, f"signoff sim top: {source}; sequencer RTL in Icarus", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.png)
    print(f"wakeup: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
