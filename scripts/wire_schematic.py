#!/usr/bin/env python3
"""Schematic netlist with wiring and wells"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

KEYS = {"cell", "net", "cap_ff", "reason"}
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
               "q": 3, "m": 4, "e": 4, "g": 4}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.\[\]<>:#-]*")


class WireError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WireError(f"can't read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WireError(f"{what} {path} is not a text file") from None


# Netlist

def logical_lines(text):
    """(first line number, words) of each card, with + continuations joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not cards:
                raise WireError(f"line {number}: a continuation with no card before it")
            rest = [words[0][1:]] if words[0] != "+" else []
            cards[-1][1].extend(rest + words[1:])
            continue
        cards.append((number, words))
    return cards


def device_nodes(words, where):
    letter = words[0][0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    if letter == "x":
        if len(positional) < 2:
            raise WireError(f"{where}: subcircuit instance {words[0]} has no nodes")
        return positional[:-1]
    if letter not in NODE_COUNTS:
        raise WireError(f"{where}: unknown element {words[0]}")
    count = NODE_COUNTS[letter]
    if len(positional) < count:
        raise WireError(f"{where}: {words[0]} needs {count} nodes")
    return positional[:count]


def read_netlist(path):
    """The netlist's lines and, for each subcircuit, its nets, instance names and the index of its .ends."""
    text = read_text(path, "netlist")
    lines = text.splitlines()
    cells, current = {}, None
    for number, words in logical_lines(text):
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise WireError(f"{where}: .subckt inside subcircuit {current}")
            if len(words) < 2:
                raise WireError(f"{where}: .subckt without a name")
            current = words[1]
            if current in cells:
                raise WireError(f"{where}: subcircuit {current} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = {"nets": set(ports), "names": set(), "ends": None}
        elif keyword == ".ends":
            if current is None:
                raise WireError(f"{where}: .ends outside a subcircuit")
            cells[current]["ends"] = number - 1
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            cells[current]["nets"].update(device_nodes(words, where))
            cells[current]["names"].add(words[0].lower())
    if current is not None:
        raise WireError(f"{path}: subcircuit {current} has no .ends")
    if not cells:
        raise WireError(f"{path} holds no subcircuit")
    return lines, cells


# Table

def read_table(path):
    """The entries of the wiring table as (cell, net, farads, reason), in file order."""
    text = read_text(path, "wiring table")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise WireError(f"{path}: {error}") from None
    entries = table.get("net")
    if set(table) != {"net"} or not isinstance(entries, list) or not entries:
        raise WireError(f"{path}: expected only [[net]] entries")

    found, seen = [], {}
    for index, entry in enumerate(entries, 1):
        where = f"{path} entry {index}"
        if not isinstance(entry, dict):
            raise WireError(f"{where}: not a table")
        missing = sorted(KEYS - entry.keys())
        unknown = sorted(entry.keys() - KEYS)
        if missing:
            raise WireError(f"{where}: no {', '.join(missing)}")
        if unknown:
            raise WireError(f"{where}: unknown key {', '.join(unknown)}")
        cell, net, value, reason = entry["cell"], entry["net"], entry["cap_ff"], entry["reason"]
        for key, word in (("cell", cell), ("net", net)):
            if not isinstance(word, str) or not NAME.fullmatch(word):
                raise WireError(f"{where}: {key} {word!r} is no name")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WireError(f"{where}: cap_ff {value!r} is no number")
        if value < 0:
            raise WireError(f"{where}: cap_ff {value:g} is negative")
        if not isinstance(reason, str) or not reason.strip():
            raise WireError(f"{where}: the reason is empty")

        # Compare nets without case, as SPICE does
        key = (cell.lower(), net.lower())
        if key in seen:
            raise WireError(f"{where}: {cell} {net} is given a second time (entry {seen[key]})")
        seen[key] = index
        found.append((cell, net, value * 1e-15, reason.strip()))
    return found


# Wiring

def capacitor_name(net):
    return "Cwired_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def wire(netlist, table, ground="vss"):
    """The netlist text with one capacitor to ground for each table entry, inside its own subcircuit."""
    lines, cells = read_netlist(netlist)
    entries = read_table(table)
    by_name = {name.lower(): name for name in cells}

    # Check every entry before any line is written
    added = {}
    for cell, net, farads, reason in entries:
        if cell.lower() not in by_name:
            raise WireError(f"{table}: cell {cell} is not a subcircuit of {netlist}")
        name = by_name[cell.lower()]
        nets = {word.lower(): word for word in cells[name]["nets"]}
        if net.lower() not in nets:
            raise WireError(f"{table}: {cell} has no net {net} in {netlist}")
        if ground.lower() not in nets:
            raise WireError(f"{table}: {cell} has no net {ground} to take the capacitance")
        device = capacitor_name(net)
        if device.lower() in cells[name]["names"]:
            raise WireError(f"{netlist}: {cell} already holds a device named {device}")
        cells[name]["names"].add(device.lower())
        added.setdefault(name, []).append(
            f"{device} {nets[net.lower()]} {nets[ground.lower()]} {farads * 1e15:.6g}f")

    # Put each cell's capacitors just above its .ends
    inserts = {cells[name]["ends"]: cards for name, cards in added.items()}
    out = []
    for index, line in enumerate(lines):
        if index in inserts:
            out.append(f"* wiring and wells from {table}")
            out.extend(inserts[index])
        out.append(line)
    return "\n".join(out) + "\n", sum(len(cards) for cards in added.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the wiring table's capacitors to a schematic netlist.")
    parser.add_argument("netlist")
    parser.add_argument("table")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    print(f"wire_schematic: reading {args.netlist} and {args.table}")
    try:
        text, count = wire(args.netlist, args.table)
    except WireError as error:
        print(f"wire_schematic: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file, so that make never finds half a netlist
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    print(f"wire_schematic: wrote {count} capacitors to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
