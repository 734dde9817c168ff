"""Quadrature bench: lock check, then phase error and duty of the four LO outputs."""

import re
import sys
from pathlib import Path

import numpy as np

from . import osc, post, raw, runs, waves
from .waves import MeasureError

# wrdata columns of benches/quad.sp, after the time scale
COLUMNS = {
    "vddc": "v(vddc)",
    "vb": "v(vb)",
    "g1": "v(g1)",
    "g2": "v(g2)",
    "lo_ip": "v(lo_ip)",
    "lo_qp": "v(lo_qp)",
    "lo_in": "v(lo_in)",
    "lo_qn": "v(lo_qn)",
    "ibuf": "i(vbuf)",
    "isup": "i(vsup)",
}

# firing order with I leading Q
OUTPUTS = ("lo_ip", "lo_qp", "lo_in", "lo_qn")

# about 16 LO cycles at the end of the run
WINDOW = 10e-9
MIN_TANK_V = 0.1
SETTLED = 0.02


def read_table(path, columns=COLUMNS):
    """A wrdata table of the bench as {name: array}, or MeasureError if it is missing or garbled.

    columns maps each name to its vector. The header must name exactly those vectors, in order,
    so that a reordered wrdata line cannot swap I and Q unnoticed.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    expected = ["time", *columns.values()]
    if header != expected:
        raise MeasureError(f"{path}: columns {header} are not {expected}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(expected):
        raise MeasureError(f"{path}: expected {len(expected)} columns and two rows or more, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite samples")
    found = {"time": table[:, 0]}
    found.update({name: table[:, number + 1] for number, name in enumerate(columns)})
    return found


def measure(table, window=WINDOW):
    """Figures over the last `window` seconds of the run; MeasureError if the LO is not locked."""
    t = table["time"]
    stop = t[-1]
    start = stop - window
    if start <= t[0]:
        raise MeasureError(f"the run lasts {1e9 * (stop - t[0]):.3g} ns, shorter than the {1e9 * window:.3g} ns window")

    # the tank must ring and the LO must be half its frequency
    lock = osc.tank_lock(t, table["g1"], table["g2"], table["lo_ip"], table["lo_in"], start, stop, MIN_TANK_V)

    # a tank still growing or dying has not settled into its own amplitude
    tank = table["g1"] - table["g2"]
    third = window / 3
    early = waves.amplitude(t, tank, start, start + third)
    late = waves.amplitude(t, tank, stop - third, stop)
    if abs(late / early - 1) > SETTLED:
        raise MeasureError(f"tank amplitude moved from {early:.4g} V to {late:.4g} V over the window: not settled")

    level = 0.5 * waves.average(t, table["vddc"], start, stop)
    duties, edges = {}, []
    for name in OUTPUTS:
        tw, y = waves.window(t, table[name], start, stop)
        duties[name] = waves.duty(tw, y, level)
        edges.append(waves.crossings(tw, y, level, rising=True))
    steps = waves.phase_steps(edges, 1 / lock["f_lo"])
    errors = [step - 90.0 * (number + 1) for number, step in enumerate(steps)]

    # fundamentals: I against Q as pairs, and P against N within each pair
    lo_i = table["lo_ip"] - table["lo_in"]
    lo_q = table["lo_qp"] - table["lo_qn"]
    iq_lag = waves.lag(t, lo_i, lo_q, lock["f_lo"], start, stop)
    skew_i = waves.lag(t, table["lo_ip"], table["lo_in"], lock["f_lo"], start, stop) - 180.0
    skew_q = waves.lag(t, table["lo_qp"], table["lo_qn"], lock["f_lo"], start, stop) - 180.0

    figures = {
        "phase_err_deg": max(abs(error) for error in errors),
        "duty_min_pct": min(duties.values()),
        "duty_max_pct": max(duties.values()),
    }
    for name in OUTPUTS:
        figures[f"duty_{name[3:]}_pct"] = duties[name]
    for name, step in zip(OUTPUTS[1:], steps):
        figures[f"step_{name[3:]}_deg"] = step
    figures.update({
        "iq_err_deg": iq_lag - 90.0,
        "skew_i_deg": skew_i,
        "skew_q_deg": skew_q,
        "f_lo_mhz": 1e-6 * lock["f_lo"],
        "tank_amp_v": lock["tank_amplitude"],
        "vb_v": waves.average(t, table["vb"], start, stop),
        "vddc_v": 2 * level,
        "ibuf_ma": 1e3 * waves.average(t, table["ibuf"], start, stop),
        "ivddc_ma": -1e3 * waves.average(t, table["isup"], start, stop),
    })
    return figures


# latch outputs, written with split=1
SPLIT_COLUMNS = {name: f"v({name})" for name in ("ip", "in", "qp", "qn")}


def latch_split(latches, figures, window=WINDOW):
    """Steps of the latches' differential crossings, in the outputs' firing order, and the buffers' share.

    LO_IP follows the rising crossing of IP - IN and LO_IN the falling one; the same for Q.
    """
    t = latches["time"]
    stop = t[-1]
    start = stop - window
    dif_i = latches["ip"] - latches["in"]
    dif_q = latches["qp"] - latches["qn"]
    edges = []
    for dif, rising in ((dif_i, True), (dif_q, True), (dif_i, False), (dif_q, False)):
        tw, y = waves.window(t, dif, start, stop)
        edges.append(waves.crossings(tw, y, 0.0, rising=rising))
    steps = waves.phase_steps(edges, 1e-6 / figures["f_lo_mhz"])
    split = {}
    for number, (name, step) in enumerate(zip(OUTPUTS[1:], steps)):
        split[f"latch_err_{name[3:]}_deg"] = step - 90.0 * (number + 1)
        split[f"buffer_err_{name[3:]}_deg"] = figures[f"step_{name[3:]}_deg"] - step
    return split


def produce(folder):
    figures = measure(read_table(folder / "quad.txt"))
    if (folder / "quad_split.txt").exists():
        figures.update(latch_split(read_table(folder / "quad_split.txt", SPLIT_COLUMNS), figures))
    return figures


SEED = re.compile(r"^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)\s*$", re.I)
SEEDED_MINUTES = 10

# the seeded bench keeps its own code, so its LO must still be near L1
GPS_L1_MHZ = 1575.42
FIXED_CODE_TOLERANCE = 0.01


def read_seeds(path):
    """{net: volts} from the wrnodev file of the first run; MeasureError if it is missing, empty or garbled."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    seeds = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        found = SEED.match(line)
        if not found:
            raise MeasureError(f"{path}: unread line {line!r}")
        try:
            seeds[found.group(1)] = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{path}: bad value in {line!r}") from None
    if not seeds:
        raise MeasureError(f"{path}: no seeds")
    return seeds


NODESET = re.compile(r"v\(([^)]+)\)\s*=", re.I)


def deck_nodesets(path):
    """Nets that the deck seeds itself (its own .nodeset lines, lower case); those keep the deck's values."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    nets = set()
    for line in text.splitlines():
        if line.lower().startswith(".nodeset"):
            nets.update(net.strip().lower() for net in NODESET.findall(line))
    return nets


def check_fixed_code(f_lo_mhz):
    """MeasureError if a fixed code leaves the LO over FIXED_CODE_TOLERANCE from L1."""
    off = abs(f_lo_mhz / GPS_L1_MHZ - 1)
    if off > FIXED_CODE_TOLERANCE:
        raise MeasureError(f"the deck's code puts the LO at {f_lo_mhz:.6g} MHz, {100 * off:.2g} % from "
                           f"{GPS_L1_MHZ} MHz: the code is for another corner")


def produce_seeded(folder):
    """The second run, its operating point seeded with every net of the first, then its figures; MeasureError if
    the deck's fixed code leaves the LO over 1 % from L1."""
    seeds = read_seeds(folder / "quad_seeds.txt")
    own = deck_nodesets(folder / "run.sp")
    seeds = {net: volts for net, volts in seeds.items() if net.lower() not in own}
    deck = runs.nodeset_deck(folder, seeds, "run.sp", "seeded.sp")
    runs.run(["ngspice", "-b", "-D", "quad_seeded", deck], folder, "seeded.log", "the seeded quadrature run",
             SEEDED_MINUTES, fallback_fails=True)
    figures = produce(folder)
    check_fixed_code(figures["f_lo_mhz"])
    figures["elapsed_s"] = raw.elapsed_seconds(folder / "run.log") + raw.elapsed_seconds(folder / "seeded.log")
    return figures


def main(argv=()):
    if list(argv) == ["--seeded"]:
        return post.run("quad", produce_seeded)
    if argv:
        print(f"quad: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 1
    return post.run("quad", produce)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
