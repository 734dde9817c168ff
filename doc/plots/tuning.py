"""Tuning curves of the LO over the bank code and VCTRL, from tune runs of `signoff sim` (doc/tuning.png)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas.codes import LO_TARGET  # noqa: E402
from meas.raw import read_wrdata  # noqa: E402
from meas.tune import CASES, COLUMNS, lo_frequency  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

CODES = (0, 127, 128, 255)
CTRL_STEPS = {"v0": 0.0, "v02": 0.2, "v04": 0.4, "v08": 0.8, "v10": 1.0, "v14": 1.4, "v16": 1.6, "v18": 1.8}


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


def read_corner(run):
    folder, corner = corner_folder(run, "tune")
    freq = {case: lo_frequency(read_wrdata(folder / f"wave_{case}", COLUMNS)) / 1e6 for case in CASES}
    return corner, netlist_source(folder), freq


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="--out folders of `signoff sim ... tune`")
    parser.add_argument("--png", default=str(ROOT / "doc" / "tuning.png"))
    args = parser.parse_args()
    try:
        corners = [read_corner(run) for run in args.runs]
    except (MeasureError, OSError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    figure, (by_code, by_ctrl) = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    sources = set()
    for index, (corner, source, freq) in enumerate(corners):
        sources.add(source)
        colour = f"C{index}"

        # bank code at both VCTRL ends, the MSB step drawn as a gap
        for suffix, style in (("v0", "--"), ("v18", "-")):
            for half in (CODES[:2], CODES[2:]):
                label = f"{corner}, VCTRL {CTRL_STEPS[suffix]:g} V" if half[0] == 0 else None
                by_code.plot(half, [freq[f"c{code}_{suffix}"] for code in half], style, marker="o",
                             color=colour, label=label)

        # VCTRL sweep at code 128
        steps = sorted(CTRL_STEPS.items(), key=lambda item: item[1])
        by_ctrl.plot([volts for _, volts in steps], [freq[f"c128_{suffix}"] for suffix, _ in steps],
                     marker="o", color=colour, label=f"{corner}, code 128")

        low, high = min(freq.values()), max(freq.values())
        overlap = max(freq["c128_v0"], freq["c128_v18"]) - min(freq["c127_v0"], freq["c127_v18"])
        kvco = (freq["c128_v10"] - freq["c128_v08"]) / 0.2
        print(f"{corner}_f_low_mhz = {low:.1f}")
        print(f"{corner}_f_high_mhz = {high:.1f}")
        print(f"{corner}_msb_overlap_mhz = {overlap:.1f}")
        print(f"{corner}_kvco_0p9_mhz_per_v = {kvco:.1f}")
        for case in CASES:
            print(f"{corner}_f_{case}_mhz = {freq[case]:.1f}")

    for axes in (by_code, by_ctrl):
        axes.axhline(LO_TARGET / 1e6, color="grey", linewidth=0.8, linestyle=":")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    by_ctrl.text(0.0, LO_TARGET / 1e6, "GPS L1 LO", fontsize=8, color="grey", va="bottom")
    by_code.set_xlabel(f"bank code ({', '.join(str(code) for code in CODES)} simulated)")
    by_code.set_xticks((0, 64, 128, 192, 255))
    by_code.set_ylabel("LO frequency (MHz)")
    by_ctrl.set_xlabel("VCTRL (V)")
    figure.suptitle(f"LO tuning at {' and '.join(corner for corner, _, _ in corners)}", fontsize=11)
    figure.text(0.5, 0.01, f"signoff sim tune: {' / '.join(sorted(sources))}", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.png)
    print(f"tuning: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
