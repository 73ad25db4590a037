#!/usr/bin/env python3
"""Wiring capacitance of nets in an extracted netlist"""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


class CapsError(Exception):
    pass


def parse_value(word, where):
    text = word.lower()
    scale = 1.0
    if text and text[-1] in SCALES:
        scale, text = SCALES[text[-1]], text[:-1]
    try:
        value = float(text) * scale
    except ValueError:
        raise CapsError(f"{where}: '{word}' is no capacitance") from None
    if not math.isfinite(value) or value < 0:
        raise CapsError(f"{where}: '{word}' is no capacitance")
    return value


def coupling(path, nets):
    """Sum every capacitor touching each net, by the net at its other end, in farads."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CapsError(f"can't read {path}: {error.strerror}") from None
    sums = {net: defaultdict(float) for net in nets}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CapsError(f"{path}:{number}: a capacitor needs two nets and a value")
        one, other = words[1], words[2]
        value = parse_value(words[3], f"{path}:{number}")
        for net, far in ((one, other), (other, one)):
            if net in sums:
                sums[net][far] += value
    for net, found in sums.items():
        if not found:
            raise CapsError(f"no capacitor in {path} touches {net}")
    return sums


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--least", type=float, default=0.8, help="smallest neighbour listed, fF")
    args = parser.parse_args()
    try:
        sums = coupling(args.netlist, args.nets)
    except CapsError as error:
        print(f"net_caps: {error}", file=sys.stderr)
        sys.exit(1)
    for net in args.nets:
        total = sum(sums[net].values()) * 1e15
        largest = sorted(sums[net].items(), key=lambda item: (-item[1], item[0]))
        listed = " ".join(f"{far} {value * 1e15:.2f}" for far, value in largest if value * 1e15 >= args.least)
        print(f"{net} {total:.1f} fF: {listed}")


if __name__ == "__main__":
    main()
