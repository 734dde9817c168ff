"""Runs each block's shortest bench once at every crossing of crossings/moolo_crossings.toml, two at a time."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/moolo_crossings.toml"
LOCKED = "signoff/moolo.limits.toml"
BENCHES = ["ldo", "ldo_start", "start", "lobuf", "detect"]
OUT = Path("build/crossings")


def crossing_corners():
    """Corners of the crossings configuration that the locked limits do not hold."""
    own = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    locked = {corner["name"] for corner in tomllib.loads((ROOT / LOCKED).read_text())["corner"]}
    return [corner["name"] for corner in own if corner["name"] not in locked]


def run_one(bench, corner):
    """One signoff sim run in its own folder; its exit status and what it printed."""
    out = OUT / bench / corner
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    text = done.stdout + done.stderr
    (ROOT / out / "sim.log").write_text(text)
    return done.returncode, text


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="these benches only")
    parser.add_argument("--corner", action="append", help="these corners only")
    args = parser.parse_args(argv)
    jobs = [(bench, corner) for corner in args.corner or crossing_corners() for bench in args.bench or BENCHES]

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    failed = []
    for (bench, corner), (status, text) in zip(jobs, results):
        print(text.rstrip())
        if status != 0:
            failed.append(f"{bench} at {corner}")
    if failed:
        print(f"runs that stopped or missed a row: {', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
