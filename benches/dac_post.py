#!/usr/bin/env python3
"""Trim DAC linearity"""

import math
import os
import sys
from pathlib import Path

CODES = 64
LEVELS_FILE = "dac_levels.txt"

# An end-point step under 1 uV per code means the DAC steers nothing, and DNL would only scale the solver's noise.
MIN_LSB_V = 1e-6


class LevelsError(Exception):
    pass


def parse_levels(text):
    """Return the well difference V(bulk_p) - V(bulk_n) of each code, in code order."""
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue

        # Read one code and its two wells
        if len(words) != 3:
            raise LevelsError(f"line {number}: expected 'code v(bulk_p) v(bulk_n)', found {line.strip()!r}")
        try:
            code, well_p, well_n = map(float, words)
        except ValueError:
            raise LevelsError(f"line {number}: expected three numbers, found {line.strip()!r}") from None
        if not all(map(math.isfinite, (code, well_p, well_n))):
            raise LevelsError(f"line {number}: a value is not finite: {line.strip()!r}")
        if code != int(code) or not 0 <= code < CODES:
            raise LevelsError(f"line {number}: code {words[0]} is not a whole number from 0 to {CODES - 1}")
        if int(code) in levels:
            raise LevelsError(f"line {number}: code {int(code)} appears a second time")
        levels[int(code)] = well_p - well_n

    # Check that no code is missing
    missing = [code for code in range(CODES) if code not in levels]
    if missing:
        shown = ", ".join(map(str, missing[:8])) + (" ..." if len(missing) > 8 else "")
        raise LevelsError(f"{len(missing)} of {CODES} codes are missing: {shown}")
    return [levels[code] for code in range(CODES)]


def read_levels(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LevelsError(f"can't read the levels file {path}: {error.strerror}") from None
    return parse_levels(text)


def worst(errors, first_code):
    """Return the largest |error| and its code. A tie goes to the lower code."""
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return abs(errors[index]), first_code + index


def linearity(levels):
    """Return the end-point LSB in volts, DNL of codes 1 to 63 and INL of codes 0 to 63, both in LSB."""
    last = len(levels) - 1
    lsb = (levels[last] - levels[0]) / last
    if not abs(lsb) >= MIN_LSB_V:
        raise LevelsError(f"the end-point step is {lsb * 1e6:.3g} uV per code, under {MIN_LSB_V * 1e6:g} uV, so the DAC is not steering")
    dnl = [(levels[code] - levels[code - 1]) / lsb - 1 for code in range(1, last + 1)]
    inl = [(levels[code] - levels[0]) / lsb - code for code in range(last + 1)]
    return lsb, dnl, inl


def figures(levels):
    lsb, dnl, inl = linearity(levels)
    dnl_lsb, dnl_code = worst(dnl, 1)
    inl_lsb, inl_code = worst(inl, 0)
    return {"dnl_lsb": dnl_lsb, "inl_lsb": inl_lsb, "dnl_code": dnl_code, "inl_code": inl_code, "lsb_mv": lsb * 1e3}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dac_post: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    path = Path(folder) / LEVELS_FILE

    # Read and measure
    print(f"dac_post: reading {path}")
    try:
        result = figures(read_levels(path))
    except LevelsError as error:
        print(f"dac_post: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name in ("dnl_lsb", "dnl_code", "inl_lsb", "inl_code", "lsb_mv"):
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
