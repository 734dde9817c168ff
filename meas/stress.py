"""Device stress: each device's highest terminal-to-terminal voltage as a share of its rating."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import MeasureError

KIT = "sky130_fd_pr__"

MOS_1V8 = re.compile(rf"{KIT}[np]fet_01v8(_lvt|_hvt)?$")
MOS_5V = re.compile(rf"{KIT}[np]fet_g5v0d10v5$")
VARACTOR = re.compile(rf"{KIT}cap_var_(lvt|hvt)$")
MIM = re.compile(rf"{KIT}cap_mim_m3_[12]$")
UNRATED = re.compile(rf"{KIT}res_")

TERMINALS = {"mos": ("d", "g", "s", "b"), "varactor": ("c0", "c1", "b"), "mim": ("c0", "c1")}

# ratings in volts
MOS_1V8_MAX = 1.95
MOS_5V_GATE_MAX = 5.5
MOS_5V_DRAIN_MAX = 11.0
VARACTOR_MAX = 2.0
MIM_MAX = 5.0

IDEAL = "rclbviefghka"


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nets: tuple

    def ratings(self):
        """(terminal, terminal, rating in volts) for every pair of terminals."""
        names = TERMINALS[self.kind]
        pairs = []
        for first in range(len(names)):
            for second in range(first + 1, len(names)):
                a, b = names[first], names[second]
                if self.kind == "mos" and MOS_1V8.match(self.model):
                    rating = MOS_1V8_MAX
                elif self.kind == "mos":
                    rating = MOS_5V_GATE_MAX if "g" in (a, b) else MOS_5V_DRAIN_MAX
                elif self.kind == "varactor":
                    rating = VARACTOR_MAX
                else:
                    rating = MIM_MAX
                pairs.append((first, second, rating))
        return pairs


@dataclass
class Stress:
    share_pct: float
    device: str
    model: str
    terminals: str
    volts: float
    rating: float
    time: float


def _kind(model):
    # Kit resistors carry no rating. Any other kit device we cannot rate stops the check rather
    # than pass unseen.
    if MOS_1V8.match(model) or MOS_5V.match(model):
        return "mos"
    if VARACTOR.match(model):
        return "varactor"
    if MIM.match(model):
        return "mim"
    if UNRATED.match(model):
        return None
    raise MeasureError(f"no rating for kit device {model}")


def _tokens(line):
    """Split on blanks outside quotes and braces, so ad='a * b' stays one token."""
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _logical_lines(path, seen, title=False):
    """Lines of a deck with its relative includes read in place, continuations joined, lower case."""
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read netlist {path}: {error}") from None
    lines = []
    for raw in text.splitlines()[1 if title else 0:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if not title and line.lower() == ".end":
            # as in ngspice, an included file's .end ends that file, not the deck
            break
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    out = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                out.extend(_logical_lines(path.parent / target, seen))
            continue
        out.append(line.lower())
    return out


def parse_netlist(path):
    """Subcircuit definitions and the top-level element lines of a deck (title line skipped)."""
    subckts, top, current, in_control = {}, [], None, False
    for line in _logical_lines(path, set(), title=True):
        words = _tokens(line)
        head = words[0]
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if head == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif head == ".end":
            break
        elif head.startswith("."):
            continue
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    return subckts, top


def _instance(words):
    """Nets and subcircuit name of an X line."""
    end = len(words)
    for place, word in enumerate(words[1:], start=1):
        if "=" in word or word == "params:":
            end = place
            break
    if end < 3:
        raise MeasureError(f"cannot read instance line: {' '.join(words)}")
    return words[1:end - 1], words[end - 1]


def cell_devices(path, cell, instance):
    """Every rated device of subcircuit `cell` from the netlist file at path, flattened as if the
    cell were placed once as `instance` on nets named after its own ports."""
    subckts, _ = parse_netlist(path)
    cell = cell.lower()
    if cell not in subckts:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    return devices(path, instance, top=[[instance.lower(), *subckts[cell][1], cell]])


def devices(path, prefix, top=None):
    """Every rated device under the instance path prefix (for example "xdut"), flattened."""
    subckts, deck_top = parse_netlist(path)
    top = deck_top if top is None else top
    prefix = prefix.lower().rstrip(".")
    found = []

    def walk(elements, scope, netmap):
        def net(name):
            if name in ("0", "gnd"):
                return "0"
            if name in netmap:
                return netmap[name]
            return f"{scope}.{name}" if scope else name

        for words in elements:
            name = words[0]
            path_name = f"{scope}.{name}" if scope else name
            inside = path_name == prefix or path_name.startswith(prefix + ".")
            letter = name[0]
            if letter == "x":
                nets, cell = _instance(words)
                if cell in subckts:
                    _, ports, body = subckts[cell]
                    if len(ports) != len(nets):
                        raise MeasureError(f"{path_name}: {len(nets)} nets for {len(ports)} ports of {cell}")
                    if inside or prefix.startswith(path_name + "."):
                        walk(body, path_name, dict(zip(ports, (net(item) for item in nets))))
                    continue
                if not inside:
                    continue
                kind = _kind(cell)
                if kind is None:
                    continue
                terminals = TERMINALS[kind]
                if len(nets) < len(terminals):
                    raise MeasureError(f"{path_name}: {cell} needs {len(terminals)} terminals")
                found.append(Device(path_name, cell, kind, tuple(net(item) for item in nets[:len(terminals)])))
            elif inside and letter in "mdqjz":
                raise MeasureError(f"{path_name}: no rating for a primitive {letter.upper()} element")
            elif letter in IDEAL:
                continue
            elif inside:
                raise MeasureError(f"{path_name}: unknown element")

    walk(top, "", {})
    if not found:
        raise MeasureError(f"no rated device under {prefix} in {path}")
    return found


def needed_nets(device_list):
    return sorted({net for device in device_list for net in device.nets if net != "0"})


def ranking(device_list, voltages, time):
    """Each device's own worst share, highest first; voltages maps net names to arrays on the time grid."""
    time = np.asarray(time, dtype=float)
    nets = needed_nets(device_list)
    missing = [net for net in nets if net not in voltages]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise MeasureError(f"{len(missing)} device nets were not saved: {shown}")
    waves = {"0": np.zeros_like(time)}
    for net in nets:
        wave = np.asarray(voltages[net], dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasureError(f"voltage of {net} is garbled or does not match the time grid")
        waves[net] = wave

    peaks = {}

    def pair_peak(a, b):
        key = (a, b) if a < b else (b, a)
        if key not in peaks:
            difference = np.abs(waves[key[0]] - waves[key[1]])
            index = int(np.argmax(difference))
            peaks[key] = (float(difference[index]), index)
        return peaks[key]

    found = []
    for device in device_list:
        names = TERMINALS[device.kind]
        best = None
        for first, second, rating in device.ratings():
            a, b = device.nets[first], device.nets[second]
            if a == b:
                continue
            volts, index = pair_peak(a, b)
            share = 100.0 * volts / rating
            if best is None or share > best.share_pct:
                best = Stress(share, device.name, device.model, f"{names[first]}-{names[second]}",
                              volts, rating, float(time[index]))
        if best is not None:
            found.append(best)
    if not found:
        raise MeasureError("no device has two distinct terminal nets")
    return sorted(found, key=lambda item: item.share_pct, reverse=True)


def worst(device_list, voltages, time):
    """The device with the largest share (see ranking)."""
    return ranking(device_list, voltages, time)[0]


def save_lines(device_list, width=100):
    """.save lines for the nets the devices need."""
    lines, current = [], ".save"
    for net in needed_nets(device_list):
        item = f" v({net})"
        if len(current) + len(item) > width:
            lines.append(current)
            current = ".save"
        current += item
    lines.append(current)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.stress NETLIST PREFIX   (prints the .save lines that a deck needs)")
        return 2
    print(save_lines(devices(argv[1], argv[2])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
