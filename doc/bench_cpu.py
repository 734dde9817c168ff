"""CPU-minutes of each bench of a signoff run, from the times that its runs print.

Usage: python3 doc/bench_cpu.py build/signoff/moolo [build/signoff/moolo_lobuf ...]

A run's time is the cpu_s or elapsed_s figure that the bench prints; a plain deck that prints
neither counts ngspice's own analysis time, or its elapsed time where the deck asks for that.
A run folder with no time at all is an error.
"""

import re
import sys
from pathlib import Path

PRINTED = re.compile(r"^(cpu_s|elapsed_s)\s*=\s*(\S+)", re.MULTILINE)
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = (\S+)")


def run_seconds(folder):
    """Seconds that one run folder's logs print; ValueError if they print none."""
    for name in ("post.log", "command.log", "run.log"):
        path = folder / name
        if path.exists():
            found = PRINTED.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1][1])
    path = folder / "run.log"
    if path.exists():
        text = path.read_text(errors="replace")
        for pattern in (ANALYSIS, ELAPSED):
            found = pattern.findall(text)
            if found:
                return sum(float(value) for value in found)
    raise ValueError(f"{folder}: no printed time")


CORNER = re.compile(r"^(tt|[sf][sf]_(cold|hot))(_|$)")


def corner_of(run):
    """tt_sample_12 -> tt; ss_hot_split_1.0 and ss_hot_iload_7m -> ss_hot; a run folder's corner."""
    match = CORNER.match(run)
    return match.group(1) if match else re.split(r"_sample_|_split_", run)[0]


def bench_minutes(config_folder):
    """{bench: {corner: CPU-minutes}} for every run folder under config_folder/spec."""
    table = {}
    spec = Path(config_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec}: not a signoff run folder")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = corner_of(run.name)
            table.setdefault(bench.name, {}).setdefault(corner, 0.0)
            table[bench.name][corner] += run_seconds(run) / 60
    return table


def main(folders):
    if not folders:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    total = 0.0
    worst = (0.0, "")
    print("| Configuration | Bench | CPU-minutes | Largest at one corner |")
    print("|---|---|---|---|")
    for folder in folders:
        try:
            table = bench_minutes(folder)
        except ValueError as error:
            print(f"bench_cpu: {error}", file=sys.stderr)
            return 1
        for bench, corners in table.items():
            largest = max(corners, key=corners.get)
            total += sum(corners.values())
            worst = max(worst, (corners[largest], f"{bench} at {largest}"))
            print(f"| {Path(folder).name} | {bench} | {sum(corners.values()):.1f} | {corners[largest]:.1f} ({largest}) |")
    print(f"\nTotal {total:.1f} CPU-minutes; the largest at one corner is {worst[1]}, {worst[0]:.1f}.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
