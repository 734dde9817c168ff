"""Post-processing of the tune bench: band edges, the MSB overlap, Kvco and device stress."""

import os
import sys
from pathlib import Path

from . import stress
from .osc import tank_lock
from .raw import elapsed_seconds, read_raw, read_wrdata
from .waves import MeasureError

COLUMNS = ["g1", "g2", "ip", "in"]
CASES = ["c0_v0", "c0_v18", "c127_v0", "c127_v18", "c128_v0", "c128_v18", "c255_v0", "c255_v18",
         "c128_v02", "c128_v04", "c128_v08", "c128_v10", "c128_v14", "c128_v16"]
STRESS_CASES = ["c0_v0", "c0_v18", "c255_v0", "c255_v18"]
BLOCKS = ["xcore", "xbias", "xbuf"]
WINDOW = 20e-9
MIN_TANK = 0.05


def lo_frequency(columns):
    t = columns["time"]
    lock = tank_lock(t, columns["g1"], columns["g2"], columns["ip"], columns["in"], t[-1] - WINDOW, t[-1], MIN_TANK)
    return lock["f_lo"]


def figures(freq):
    """Band edges, overlap and Kvco from the LO frequency of each case, in Hz."""
    missing = [case for case in CASES if case not in freq]
    if missing:
        raise MeasureError(f"no frequency for {', '.join(missing)}")
    ends = {code: sorted((freq[f"c{code}_v0"], freq[f"c{code}_v18"])) for code in (0, 127, 128, 255)}
    kvco = {volts: abs(freq[f"c128_v{high}"] - freq[f"c128_v{low}"]) / 0.2
            for volts, low, high in (("0p3", "02", "04"), ("0p9", "08", "10"), ("1p5", "14", "16"))}
    result = {
        "f_low_ghz": min(min(pair) for pair in ends.values()) / 1e9,
        "f_high_ghz": max(max(pair) for pair in ends.values()) / 1e9,
        "msb_overlap_mhz": (ends[128][1] - ends[127][0]) / 1e6,
        "f_128_mid_mhz": 0.5 * (freq["c128_v08"] + freq["c128_v10"]) / 1e6,
    }
    for volts, value in kvco.items():
        result[f"kvco_{volts}_mhz_per_v"] = value / 1e6
    return result


def worst_stress(folder):
    """(worst of every device, its case, worst of the varactors alone) over the stress cases."""
    worst, varactor_worst = None, None
    netlist = folder / "run.sp"
    device_list = [device for block in BLOCKS for device in stress.devices(netlist, block)]
    varactors = [device for device in device_list if device.kind == "varactor"]
    if not varactors:
        raise MeasureError("the core netlist holds no varactor")
    for case in STRESS_CASES:
        plot = read_raw(folder / f"raw_{case}")[0]
        voltages = {name[2:-1]: wave for name, wave in plot.items() if name.startswith("v(")}
        found = stress.worst(device_list, voltages, plot["time"])
        if worst is None or found.share_pct > worst[0].share_pct:
            worst = (found, case)
        found = stress.worst(varactors, voltages, plot["time"])
        if varactor_worst is None or found.share_pct > varactor_worst.share_pct:
            varactor_worst = found
    return worst[0], worst[1], varactor_worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    freq, failed = {}, []
    for case in CASES:
        try:
            freq[case] = lo_frequency(read_wrdata(folder / f"wave_{case}", COLUMNS))
            print(f"f_{case}_mhz = {freq[case] / 1e6:.6g}")
        except MeasureError as error:
            failed.append(case)
            print(f"tune: {case}: {error}", file=sys.stderr)
    try:
        result = figures(freq)
        found, case, varactor = worst_stress(folder)
        result["elapsed_s"] = elapsed_seconds(folder / "run.log")
    except MeasureError as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"stress_pct = {found.share_pct:.6g}")
    print(f"varactor_stress_pct = {varactor.share_pct:.6g}")
    print(f"varactor_v = {varactor.volts:.6g}")
    print(f"tune: worst stress {found.share_pct:.1f} % in {case}: {found.device} ({found.model}) "
          f"{found.terminals} {found.volts:.3f} V of {found.rating:g} V", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
