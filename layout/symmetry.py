"""Compare the extracted core's wiring capacitance with its image under the I/Q symmetry."""

import argparse
import re
import sys
from collections import defaultdict

# the core maps onto itself under this 4-cycle of the outputs with the two tank sides exchanged
MAP = {
    "IP": "QP", "QP": "IN", "IN": "QN", "QN": "IP",
    "G1": "G2", "G2": "G1", "D1": "D2", "D2": "D1", "T1": "T2", "T2": "T1",
}
WATCHED = ["IP", "IN", "QP", "QN", "G1", "G2", "D1", "D2", "T1", "T2"]


def image(net):
    if net in MAP:
        return MAP[net]
    # bank and varactor nets of side A (xa3, nva1) map onto side B's
    match = re.fullmatch(r"(x|nv)([ab])(\d)", net)
    if match:
        return match.group(1) + {"a": "b", "b": "a"}[match.group(2)] + match.group(3)
    return net


def read(path):
    pairs = defaultdict(float)
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) == 4 and fields[0].startswith("Cw"):
                a, b = sorted(fields[1:3])
                if a != b:
                    pairs[(a, b)] += float(fields[3]) * 1e15
    return pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/moolo_core.spice")
    parser.add_argument("--tolerance", type=float, default=0.2, help="fF, or 2 %% where larger")
    parser.add_argument("--all", action="store_true", help="print pairs within tolerance too")
    args = parser.parse_args()

    pairs = read(args.netlist)

    # every orbit of a watched pair under the map, listed once
    seen = set()
    rows = []
    for (a, b) in sorted(pairs):
        if a not in WATCHED and b not in WATCHED:
            continue
        orbit = []
        key = (a, b)
        while tuple(sorted(key)) not in orbit:
            orbit.append(tuple(sorted(key)))
            key = (image(key[0]), image(key[1]))
        if orbit[0] in seen or any(o in seen for o in orbit):
            continue
        seen.update(orbit)
        values = [pairs.get(o, 0.0) for o in orbit]
        spread = max(values) - min(values)
        limit = max(args.tolerance, 0.02 * max(values))
        rows.append((spread > limit, spread, orbit, values))

    totals = defaultdict(float)
    for (a, b), value in pairs.items():
        totals[a] += value
        totals[b] += value

    failures = 0
    print(f"{'orbit':58s} {'values (fF)':36s} {'spread':>7s}")
    for bad, spread, orbit, values in sorted(rows, key=lambda row: -row[1]):
        failures += bad
        if not bad and not args.all:
            continue
        names = "  ".join(f"{a}-{b}" for a, b in orbit)
        numbers = " ".join(f"{v:7.3f}" for v in values)
        print(f"{names:58s} {numbers:36s} {spread:7.3f}{'  X' if bad else ''}")

    print()
    print("total wiring capacitance (fF): " + "  ".join(f"{net} {totals[net]:.2f}" for net in WATCHED))
    print(f"{failures} of {len(rows)} orbits outside {args.tolerance} fF or 2 %")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
