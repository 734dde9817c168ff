#!/usr/bin/env python3
"""Merge the parallel devices of an extracted netlist, for simulation.

Magic gives every finger and every bank unit its own line. Fingers on the same nets with the same
length become one device of the summed width with one finger each counted in nf, and their junction
areas summed; equal MIM units on the same plates become one line with m. Devices with every terminal on
one net are dropped, and capacitors are kept as they are. A device that lands on the same nets as
exactly one device of the schematic's top level takes that device's name, so that the benches' probes
and operating-point seeds (v(xcore.xcva1.p2)) reach it.
"""

import re
import shlex
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(words):
    return OrderedDict(word.lower().split("=", 1) for word in words if "=" in word)


def kind(model):
    for name in ("fet", "cap_var", "cap_mim", "res_"):
        if name in model:
            return name
    return model


def signature(model, nets):
    """Nets of a device as the schematic and the layout both see them, drain and source either way."""
    nets = [net.lower() for net in nets]
    if "fet" in model:
        return (model.lower(), nets[1], nets[3], frozenset((nets[0], nets[2])))
    if kind(model) == "res_":
        return ("res_", frozenset(nets[:2]))
    return (kind(model), tuple(nets))


def schematic_names(path):
    """{signature: name} of the top-level kit devices of the schematic's moolo_core, unique ones only."""
    found, inside = {}, False
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        # xschem's junction areas are quoted expressions with blanks in them
        words = shlex.split(line)
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "moolo_core"
            continue
        if head == ".ends":
            inside = False
        if not inside or not head.startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        if not model.startswith("sky130_fd_pr__"):
            continue
        key = signature(model, nets)
        found[key] = None if key in found else words[0]
    return {key: name for key, name in found.items() if name}


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        values = parameters(words[1:])
        if MOS.match(model):
            drain, gate, source, body = nets
            if len({drain, gate, source, body}) == 1:
                continue
            key = ("mos", model, tuple(sorted((drain, source))), gate, body, values["l"])
            group = groups.setdefault(key, {"name": words[0], "nets": nets, "model": model, "sum": {}, "count": 0})
            for name in SUMMED:
                group["sum"][name] = group["sum"].get(name, 0.0) + float(values.get(name, 0.0))
            group["count"] += int(values.get("nf", 1))
            out.append(key)
        elif MIM.match(model):
            if nets[0] == nets[1]:
                continue
            key = ("mim", model, tuple(nets), values["w"], values["l"])
            group = groups.setdefault(key, {"name": words[0], "nets": nets, "model": model, "count": 0})
            group["count"] += 1
            out.append(key)
        else:
            out.append(line)

    written, result = set(), []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        if item in written:
            continue
        written.add(item)
        group = groups[item]
        nets = " ".join(group["nets"])
        if item[0] == "mos":
            sums = group["sum"]
            sizes = " ".join(f"{name}={sums[name]:.6g}" for name in ("ad", "pd", "as", "ps"))
            result.append(f"{group['name']} {nets} {group['model']} {sizes} w={sums['w']:.6g} l={item[5]} "
                          f"nf={group['count']}")
        else:
            count = group["count"]
            result.append(f"{group['name']} {nets} {group['model']} l={item[4]} w={item[3]} MF={count} m={count}")
    return result


def rename(lines, names):
    """Schematic names for the devices that match one; every name stays unique."""
    taken = {line.split()[0].lower() for line in lines if line.split()}
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            nets = [word for word in words[1:] if "=" not in word]
            name = names.get(signature(nets[-1], nets[:-1]))
            if name and name.lower() not in taken:
                taken.add(name.lower())
                words[0] = name
                line = " ".join(words)
        result.append(line)
    return result


def main():
    if len(sys.argv) != 4:
        print("usage: merge_parallel.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice", file=sys.stderr)
        return 2
    source, schematic, target = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{source}: no subcircuit", file=sys.stderr)
        return 1
    merged = rename(merge(lines), schematic_names(schematic))
    target.write_text(f"* generated by layout/merge_parallel.py from {source.name}\n" + "\n".join(merged) + "\n")
    print(f"{source.name}: {len(lines)} lines, {len(merged)} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())
