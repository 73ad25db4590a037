#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist joined into one instance"""

import argparse
import math
import re
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")


class MergeError(Exception):
    pass


def number(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise MergeError(f"{where}: '{word}' is no number")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MergeError(f"{where}: '{word}' is no number")
    return value


def text(value):
    return f"{value:.10g}"


class Device:
    """One kit transistor or resistor line, with its junctions kept by net"""

    def __init__(self, words, where):
        self.name = words[0]
        models = [index for index, word in enumerate(words) if "=" not in word][1:]
        if not models:
            raise MergeError(f"{where}: no model on the line")
        self.model = words[models[-1]]
        self.nodes = words[1:models[-1]]
        if any("=" in word for word in words[1:models[-1]]):
            raise MergeError(f"{where}: a parameter stands before the model")
        if TRANSISTOR.fullmatch(self.model):
            wanted = 4
        elif RESISTOR.fullmatch(self.model):
            wanted = 3
        else:
            raise MergeError(f"{where}: {self.model} is no kit transistor or resistor")
        if len(self.nodes) != wanted:
            raise MergeError(f"{where}: {self.model} needs {wanted} nodes, the line has {len(self.nodes)}")

        # Split the parameters into sizes, junctions and the unit count
        self.sizes = []
        junctions = {}
        counts = {}
        for word in words[models[-1] + 1:]:
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or not value:
                raise MergeError(f"{where}: '{word}' is no parameter")
            if key in JUNCTIONS:
                junctions[key] = number(value, where)
            elif key in COUNTS:
                counts[key] = number(value, where)
            else:
                self.sizes.append((key, number(value, where)))
        if wanted == 4 and not {"w", "l"} <= {key for key, _ in self.sizes}:
            raise MergeError(f"{where}: a transistor needs w and l")
        if len(set(counts.values())) > 1:
            raise MergeError(f"{where}: m and mult differ")
        self.units = counts.get("m", counts.get("mult", 1.0))
        if self.units != int(self.units) or self.units < 1:
            raise MergeError(f"{where}: the unit count {self.units:g} is no whole number")
        self.units = int(self.units)

        # Keep each junction on the net that carries it, for all units together
        self.area = {}
        self.perimeter = {}
        if wanted == 4:
            for (net, area, perimeter) in ((self.nodes[0], "ad", "pd"), (self.nodes[2], "as", "ps")):
                self.area[net] = self.area.get(net, 0.0) + junctions.get(area, 0.0) * self.units
                self.perimeter[net] = self.perimeter.get(net, 0.0) + junctions.get(perimeter, 0.0) * self.units
            self.has_junctions = bool(junctions)
        elif junctions:
            raise MergeError(f"{where}: a resistor has no junctions")
        else:
            self.has_junctions = False

    def key(self):
        """Fingers merge when model, sizes, control nodes and the channel's two ends agree"""
        if len(self.nodes) == 4:
            drain, gate, source, bulk = self.nodes
            nodes = (gate, bulk, *sorted((drain, source)))
        else:
            one, other, body = self.nodes
            nodes = (body, *sorted((one, other)))
        return self.model.lower(), tuple(sorted(self.sizes)), nodes, self.has_junctions

    def join(self, other):
        self.units += other.units
        for net in other.area:
            self.area[net] = self.area.get(net, 0.0) + other.area[net]
            self.perimeter[net] = self.perimeter.get(net, 0.0) + other.perimeter[net]

    def line(self):
        words = [self.name, *self.nodes, self.model]
        if self.has_junctions:
            drain, source = self.nodes[0], self.nodes[2]
            if drain == source:
                # Both ends share one net, so each end takes half of its total
                shares = {"ad": self.area[drain] / 2, "as": self.area[drain] / 2,
                          "pd": self.perimeter[drain] / 2, "ps": self.perimeter[drain] / 2}
            else:
                shares = {"ad": self.area[drain], "as": self.area[source],
                          "pd": self.perimeter[drain], "ps": self.perimeter[source]}
            words += [f"{key}={text(shares[key] / self.units)}" for key in JUNCTIONS]
        words += [f"{key}={text(value)}" for key, value in self.sizes]
        if self.units > 1:
            words += [f"mult={self.units}", f"m={self.units}"]
        return " ".join(words)


def logical_lines(path):
    try:
        raw = Path(path).read_text()
    except OSError as error:
        raise MergeError(f"can't read {path}: {error.strerror}") from None
    lines = []
    for lineno, line in enumerate(raw.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{lineno}: a continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((lineno, line.strip()))
    return lines


def merge(path):
    """Return the merged netlist text and the device counts before and after"""
    out = []
    groups = {}
    devices = 0
    inside = False
    subcircuits = 0
    for lineno, line in logical_lines(path):
        where = f"{path}:{lineno}"
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise MergeError(f"{where}: a .subckt inside another")
            inside = True
            subcircuits += 1
            groups = {}
            out.append(line)
        elif head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends without .subckt")
            inside = False
            out.append(line)
        elif head in (".global", ".end"):
            out.append(line)
        elif head[0] == "x" and inside:
            device = Device(words, where)
            devices += 1
            key = device.key()
            if key in groups:
                groups[key].join(device)
            else:
                groups[key] = device
                out.append(device)
        elif head[0] in "rc" and inside:
            if len(words) < 4:
                raise MergeError(f"{where}: {words[0]} needs two nets and a value")
            number(words[3], where)
            out.append(line)
        else:
            raise MergeError(f"{where}: can't read '{line}'")
    if inside:
        raise MergeError(f"{path}: the last .subckt has no .ends")
    if not subcircuits or not devices:
        raise MergeError(f"{path} holds no subcircuit with devices")
    kept = sum(isinstance(entry, Device) for entry in out)
    lines = [entry.line() if isinstance(entry, Device) else entry for entry in out]
    return "\n".join(lines) + "\n", devices, kept


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("merged")
    args = parser.parse_args()
    try:
        body, before, after = merge(args.netlist)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(args.merged).write_text(f"* fingers joined from {args.netlist} by scripts/merge_fingers.py\n{body}")
    print(f"merge_fingers: {args.netlist}: {before} devices, {after} after merging")


if __name__ == "__main__":
    main()
