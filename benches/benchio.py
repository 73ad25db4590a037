"""Bench result readers"""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


class BenchError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text file") from None


def data_lines(text):
    """Yield (line number, words) of every line that is not blank or a comment."""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and not words[0].startswith(("#", "*")):
            yield number, words


def parse_number(word, where):
    # Tell a non-finite value from a garbled one, since both reach float()
    if not NUMBER.fullmatch(word):
        if word.lstrip("+-").lower() in ("nan", "inf", "infinity"):
            raise BenchError(f"{where}: {word} is not a finite number")
        raise BenchError(f"{where}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise BenchError(f"{where}: {word} is not a finite number")
    return value


def read_values(path, names):
    """Return {name: value} for each of names, from lines 'name = number'."""
    values = {}
    for number, words in data_lines(read_text(path)):
        where = f"{path} line {number}"
        if len(words) != 3 or words[1] != "=" or not NAME.fullmatch(words[0]):
            raise BenchError(f"{where}: expected 'name = number', found {' '.join(words)!r}")
        name = words[0]
        if name in values:
            raise BenchError(f"{where}: {name} is given a second time")
        values[name] = parse_number(words[2], where)

    # Keep the asked names and refuse a missing one
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} has no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_columns(path, count):
    """Return the rows of a wrdata file as tuples of count floats."""
    rows = []
    for number, words in data_lines(read_text(path)):
        where = f"{path} line {number}"
        if len(words) != count:
            raise BenchError(f"{where}: expected {count} numbers, found {len(words)}")
        rows.append(tuple(parse_number(word, where) for word in words))
    if not rows:
        raise BenchError(f"{path} holds no rows")
    return rows


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def print_figures(figures):
    # Refuse the whole set if any figure came out non-finite
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.10g}")


def run(script, main):
    """Call main and exit 1 with a message on stderr if it raises BenchError."""
    try:
        main()
    except BenchError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
