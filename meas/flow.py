"""Violations and slacks from the sequencer's ORFS run."""

import re
import xml.etree.ElementTree as ElementTree

from .waves import MeasureError

# as named in flow/config.mk
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^==== (\w+) (\w+)[ \t]*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
ROUTER = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
FINISH_SETUP = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", re.M)

# a 5 % derate, early and late, on cells and nets
EARLY = 0.95
LATE = 1.05


def corner_slacks(text):
    """{(check, corner): worst slack in ns} from the report that flow/corners.tcl writes.

    Every section is a '==== CHECK CORNER' line and OpenSTA's worst path of each path group below it.
    """
    parts = SECTION.split(text)
    if len(parts) < 4:
        raise MeasureError("the corner report has no '==== CHECK CORNER' sections")
    found = {}
    for check, corner, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        if (check, corner) in found:
            raise MeasureError(f"the corner report has two sections '{check} {corner}'")
        slacks = []
        for value, verdict in SLACK.findall(body):
            slack = float(value)
            if (verdict == "MET") != (slack >= 0):
                raise MeasureError(f"{check} at {corner}: slack {value} marked {verdict}")
            slacks.append(slack)
        if not slacks:
            raise MeasureError(f"{check} at {corner}: no timed path in the corner report")
        found[(check, corner)] = min(slacks)
    return found


def corner_figures(slacks):
    """{'setup_slack_slow_ns': ..., ...} from corner_slacks, which must hold every check at every corner."""
    unknown = sorted({corner for _, corner in slacks} - set(CORNERS))
    if unknown:
        raise MeasureError(f"the corner report has sections for unknown corners: {', '.join(unknown)}")
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (check, corner) not in slacks:
                raise MeasureError(f"the corner report has no {check} section for {corner}")
            figures[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
    return figures


def finish_setup_slack(text):
    """The worst setup slack over every corner, from the flow's own 6_finish.rpt."""
    found = FINISH_SETUP.findall(text)
    if not found:
        raise MeasureError("6_finish.rpt has no 'worst slack max' line")
    return float(found[-1])


def router_violations(log):
    """Violations left by the detailed router: its last count in 5_2_route.log."""
    found = ROUTER.findall(log)
    if not found:
        raise MeasureError("the detailed-route log has no violation count (DRT-0199)")
    return int(found[-1])


def antenna_violations(log):
    """Nets over the antenna rule after detailed routing: the last check_antennas count in 5_2_route.log."""
    found = ANTENNA.findall(log)
    if not found:
        raise MeasureError("the detailed-route log has no antenna count (ANT-0002)")
    return int(found[-1])


def drc_violations(lyrdb):
    """Markers in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise MeasureError(f"the DRC report is no KLayout report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError("the DRC report has no <items> section")
    return len(items.findall("item"))


def derate_cover(sdc):
    """{(delay, path): (early, late)} from the set_timing_derate lines of a written SDC.

    A line without -cell_delay or -net_delay covers both, and one without -clock or -data covers both.
    """
    cover = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = set(words[1:-1])
        try:
            factor = float(words[-1])
        except ValueError:
            raise MeasureError(f"unread derate line: {line.strip()}") from None
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1 or flags & {"-rise", "-fall", "-cell_check"}:
            raise MeasureError(f"unread derate line: {line.strip()}")
        delays = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        for delay in delays:
            for path in paths:
                early, late = cover.get((delay, path), (None, None))
                if sides[0] == "early":
                    early = factor
                else:
                    late = factor
                cover[(delay, path)] = (early, late)
    return cover


def check_derate(sdc):
    """MeasureError unless cells and nets, clock and data, carry at least the 5 % derate, early and late."""
    cover = derate_cover(sdc)
    for delay in ("cell", "net"):
        for path in ("clock", "data"):
            early, late = cover.get((delay, path), (None, None))
            if early is None or late is None or early > EARLY + 1e-9 or late < LATE - 1e-9:
                raise MeasureError(f"the final SDC derates {delay} delays on {path} paths by early {early}, "
                                   f"late {late}, against {EARLY} and {LATE}")
