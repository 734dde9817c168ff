"""Running ngspice or Icarus from a post script or a command bench, and printing the figures."""

import re
import subprocess
import sys

from .waves import MeasureError

# lines of a log that void a run
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|Message: .*(failed to|cannot open|mismatched)", re.M)

# ngspice's fallbacks, which leave an operating point that is no DC solution
FALLBACK = re.compile(r"Transient op|stepping failed")


def run(command, folder, log, what, minutes, fallback_fails=False):
    """Runs command in folder, keeps its output in folder/log and returns it.

    MeasureError on a non-zero exit or any failure line, and on a fallback operating point when asked.
    """
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{what} did not run: {error}") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    faults = [line.strip() for line in text.splitlines()
              if FAILURE.search(line) or (fallback_fails and FALLBACK.search(line))]
    if done.returncode != 0 or faults:
        raise MeasureError(f"{what} failed ({', '.join(faults[:2]) or done.returncode}); see {log}")
    return text


def nodeset_deck(folder, seeds, source, target):
    """Writes folder/target: folder/source with a .nodeset of each net in seeds (name: volts) before its .control."""
    text = (folder / source).read_text(errors="replace")
    marker = text.lower().find("\n.control")
    if marker < 0:
        raise MeasureError(f"{source} has no .control section")
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(seeds.items())]
    (folder / target).write_text(text[:marker] + "\n" + "\n".join(lines) + text[marker:])
    return target


def report(bench, found, failures):
    """Prints figures as 'name = value' (text items as 'name: text') and failures; the exit status."""
    for name, value in found.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"{bench} failed: {failure}", file=sys.stderr)
    return 1 if failures else 0
