"""Readers for ngspice's raw files and wrdata tables."""

import re
from pathlib import Path

import numpy as np

from .waves import MeasureError


def read_raw(path):
    """The plots of an ngspice raw file, binary or ASCII, as a list of {name: array}.

    Names are lower case, as ngspice writes them (v(xdut.vddc), i(vvin), time).
    """
    data = Path(path).read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        header_end = _find_data_start(data, offset)
        header = data[offset:header_end[0]].decode("latin-1")
        fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: raw header has no variable or point count") from None
        complex_values = "complex" in fields.get("Flags", "")
        names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
        if len(names) != count:
            raise MeasureError(f"{path}: {count} variables announced, {len(names)} listed")
        start, binary = header_end[1], header_end[2]
        width = 2 if complex_values else 1
        if binary:
            size = points * count * width * 8
            if start + size > len(data):
                raise MeasureError(f"{path}: binary data cut short")
            table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=start)
            table = table.reshape(points, count * width)
            offset = start + size
        else:
            table, offset = _ascii_values(data, start, points, count, complex_values, path)
        if complex_values:
            table = table[:, 0::2] + 1j * table[:, 1::2]
        plots.append({name.lower(): table[:, column].copy() for column, name in enumerate(names)})
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r"):
            offset += 1
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def _find_data_start(data, offset):
    for word, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        place = data.find(word, offset)
        if place >= 0:
            return place, place + len(word), binary
    raise MeasureError("raw file has no Binary: or Values: section")


def _ascii_values(data, start, points, count, complex_values, path):
    text = data[start:].decode("latin-1")
    numbers = re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text.split("Title:", 1)[0].replace(",", " "))
    width = 2 if complex_values else 1
    per_point = 1 + count * width
    if len(numbers) < points * per_point:
        raise MeasureError(f"{path}: ASCII data cut short")
    table = np.array(numbers[:points * per_point], dtype=float).reshape(points, per_point)[:, 1:]
    used = text.find("Title:")
    return table, (len(data) if used < 0 else start + len(text[:used].encode("latin-1")))


def read_signals(path, names):
    """Named waves of a transient raw file, and every node voltage in it by net name.

    names maps our names to the raw file's vectors and must include time. MeasureError when a vector
    is missing or the run is garbled: too short, time not rising, or values not finite.
    """
    path = Path(path)
    plot = read_raw(path)[0]
    missing = [vector for vector in names.values() if vector not in plot]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    signals = {name: np.asarray(plot[vector], dtype=float) for name, vector in names.items()}
    t = signals["time"]
    if len(t) < 100 or np.any(np.diff(t) <= 0) or not all(np.all(np.isfinite(wave)) for wave in signals.values()):
        raise MeasureError(f"{path.name} is garbled: too short, time not rising, or values not finite")
    voltages = {name[2:-1]: wave for name, wave in plot.items() if name.startswith("v(")}
    return signals, voltages


def read_wrdata(path, names):
    """A table written by `wrdata` with wr_singlescale set: the scale, then one column per name."""
    try:
        header = Path(path).read_text().split("\n", 1)[0]
        skip = 0 if re.match(r"\s*[-+\d.]", header) else 1
        table = np.loadtxt(path, ndmin=2, skiprows=skip)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2:
        raise MeasureError(f"{path}: expected {len(names) + 1} columns and two rows or more, found {table.shape}")
    columns = {"time": table[:, 0]}
    columns.update({name: table[:, number + 1] for number, name in enumerate(names)})
    return columns


def elapsed_seconds(log_path):
    """ngspice's 'Total elapsed time' from a run log (the last one, written by `rusage`)."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{log_path}: {error}") from None
    found = re.findall(r"Total elapsed time \(seconds\) = ([-+\d.eE]+)", text)
    if not found:
        raise MeasureError(f"{log_path}: no elapsed time; the deck must end with 'rusage'")
    return float(found[-1])
