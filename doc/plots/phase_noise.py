"""Phase-noise terms of the LO at 1 MHz offset, from a pn run of `signoff sim` (doc/phase_noise.png)."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas.waves import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff" / "moolo.limits.toml"

TERMS = {
    "l1m_lti_dbc": "tank, LTI",
    "l1m_pair_dbc": "pair gates, FM",
    "l1m_ladder_dbc": "ladder tap, FM",
    "l1m_vb_dbc": "VB, FM",
    "l1m_vddc_dbc": "VDDC, FM",
    "l1m_latch_dbc": "latch tails, FM",
}
TOTAL = "l1m_dbc"
CONTEXT = ("f_lo_mhz", "code", "tank_amp_v")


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


def read_figures(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    missing = [name for name in [TOTAL, *TERMS, *CONTEXT] if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    bad = [name for name in [TOTAL, *TERMS] if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{path}: {', '.join(bad)} not finite")
    return found


def read_limits():
    """The bar and the stretch goal on the total, from the specification's limits file."""
    try:
        rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{LIMITS}: {error}") from None
    found = {row.get("stretch", False): row["max"] for row in rows
             if row.get("figure") == f"pn.{TOTAL}" and "max" in row}
    if False not in found:
        raise MeasureError(f"{LIMITS} has no limit on pn.{TOTAL}")
    return found[False], found.get(True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="--out folder of `signoff sim ... pn`")
    parser.add_argument("--png", default=str(ROOT / "doc" / "phase_noise.png"))
    args = parser.parse_args()
    try:
        folder, corner = corner_folder(args.run, "pn")
        source = netlist_source(folder)
        figures = read_figures(folder / "command.log")
        limit, stretch = read_limits()
    except MeasureError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    for name in [TOTAL, *TERMS, *CONTEXT]:
        print(f"{name} = {figures[name]:.6g}")

    # bars grow from a floor below the quietest term, total on top
    names = [*reversed(TERMS), TOTAL]
    values = [figures[name] for name in names]
    floor = 10 * math.floor(min(values) / 10) - 10
    labels = [TERMS.get(name, "total") for name in names]
    colours = ["C3" if name == TOTAL else "C0" for name in names]

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.barh(labels, [value - floor for value in values], left=floor, color=colours, height=0.6)
    for row, value in enumerate(values):
        axes.text(value + 0.5, row, f"{value:.1f}", va="center", fontsize=9)
    axes.axvline(limit, color="black", linewidth=1, linestyle="--", label=f"limit {limit:g} dBc/Hz")
    if stretch is not None:
        axes.axvline(stretch, color="grey", linewidth=1, linestyle=":", label=f"stretch goal {stretch:g} dBc/Hz")
    axes.set_xlim(floor, max(limit, max(values)) + 8)
    axes.set_xlabel("phase noise at 1 MHz offset (dBc/Hz)")
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"LO phase-noise terms at {corner}, code {figures['code']:.0f}, LO {figures['f_lo_mhz']:.1f} MHz",
                   fontsize=11)
    figure.text(0.5, 0.01, f"signoff sim pn: {source}; estimate from .noise, the LTI expression and the FM terms",
                ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.png)
    print(f"phase_noise: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
