#!/usr/bin/env python3
"""Schematic size check"""
import argparse
import re
import sys
from pathlib import Path

RTOL = 1e-6
SUBCKT = "trim_dac"
PORTS = "vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 iref bulk_p bulk_n".split()
BITS = range(6)
MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "res_high_po": "sky130_fd_pr__res_high_po",
}
# Load chains: name prefix -> (top node, bottom node, body node)
CHAINS = {"RP": ("vdd", "bulk_p", "vss"), "RN": ("vdd", "bulk_n", "vss")}

# doc/trim_dac.md, "Circuit": device, kind, W size, L size, count
TABLE = [
    ("MR", "nfet_01v8", "dac_w_ref", "dac_l", "dac_n_ref"),
    ("MU<i>", "nfet_01v8", "dac_w_bit<i>", "dac_l", "2^i"),
    ("ME<i>", "nfet_01v8", "dac_sw_w", "dac_sw_l", "1"),
    ("MN<i>", "nfet_01v8", "dac_sw_w", "dac_sw_l", "1"),
    ("MP<i>", "nfet_01v8", "dac_sw_w", "dac_sw_l", "1"),
    ("MIN<i>", "nfet_01v8", "dac_inv_wn", "dac_inv_l", "1"),
    ("MIP<i>", "pfet_01v8", "dac_inv_wp", "dac_inv_l", "1"),
    ("MUZ", "nfet_01v8", "dac_w_zero", "dac_l", "1"),
    ("MEZ", "nfet_01v8", "dac_sw_w", "dac_sw_l", "1"),
    ("RP", "res_high_po", "dac_r_w", "dac_r_l", "series:dac_r_nseg"),
    ("RN", "res_high_po", "dac_r_w", "dac_r_l", "series:dac_r_nseg"),
]
INTEGER_SIZES = {"dac_n_ref", "dac_r_nseg"}
FIXED_WIDTH = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)")


class InputError(Exception):
    """A sizes file or netlist that is missing or can't be read."""


# Numbers

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


def spice_number(text):
    """A SPICE number ('1.0', '16', '1e-6', '0.5u') as float; ValueError otherwise."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    value, tail = float(m.group(1)), m.group(2).lower()
    if not tail:
        return value
    for suffix in ("meg", "mil"):
        if tail.startswith(suffix):
            return value * _SUFFIX[suffix]
    if tail[0] in _SUFFIX:
        return value * _SUFFIX[tail[0]]
    raise ValueError(f"not a number: {text!r}")


def close(got, want, rtol=RTOL):
    return abs(got - want) <= rtol * abs(want) if want else got == want


# Sizes file

_SET = re.compile(r"^set\s+([A-Za-z_]\w*)\s+(\S+)\s*(?:;\s*#.*)?$")


def read_sizes(path):
    """design/sizes.tcl as {name: float}. Only 'set NAME NUMBER' lines, comments
    and blank lines are allowed; anything else is an InputError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise InputError(f"{path}: can't read sizes file ({err.strerror or err})") from err
    sizes = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _SET.match(line)
        if not m:
            raise InputError(f"{path}:{n}: not a 'set NAME NUMBER' line: {raw!r}")
        name, value = m.groups()
        try:
            number = float(value)
        except ValueError:
            raise InputError(f"{path}:{n}: {name} is not a plain number: {value!r}") from None
        if name in sizes:
            raise InputError(f"{path}:{n}: {name} is set twice")
        sizes[name] = number
    if not sizes:
        raise InputError(f"{path}: no sizes in the file")
    return sizes


# Expected devices

def _expand(pattern):
    return [(pattern.replace("<i>", str(i)), i) for i in BITS] if "<i>" in pattern else [(pattern, None)]


def expected_devices(sizes, table=TABLE):
    """{device name: dict(kind, W, L, m, nf, chain)} from the sizes, per TABLE."""
    def size(name):
        if name not in sizes:
            raise InputError(f"sizes file lacks {name}")
        value = sizes[name]
        if name in INTEGER_SIZES and (value != int(value) or value < 1):
            raise InputError(f"sizes file: {name} = {value:g} is not a positive whole number")
        return value

    want = {}
    for pattern, kind, wname, lname, count in table:
        for name, i in _expand(pattern):
            sub = (lambda s: s.replace("<i>", str(i))) if i is not None else (lambda s: s)
            dev = {"kind": kind, "W": size(sub(wname)), "L": size(sub(lname)),
                   "wname": sub(wname), "lname": sub(lname),
                   "nf": 1 if kind.endswith("fet_01v8") else None, "chain": None}
            if count.startswith("series:"):
                nseg = int(size(count.split(":", 1)[1]))
                for k in range(1, nseg + 1):
                    want[f"{name}{k}"] = dict(dev, m=1, chain=name)
                continue
            if count == "1":
                dev["m"] = 1
            elif count == "2^i":
                dev["m"] = 2 ** i
            else:
                dev["m"] = int(size(count))
            want[name] = dev
    return want


# Netlist

class Device:
    def __init__(self, inst, nodes, model, params, lineno):
        self.inst = inst                       # as written, e.g. XMU3
        self.name = inst[1:] if inst[:1] in "xX" else inst
        self.nodes, self.model, self.params, self.lineno = nodes, model, params, lineno

    def __repr__(self):
        return f"Device({self.inst} {' '.join(self.nodes)} {self.model} {self.params})"


class Netlist:
    def __init__(self, path, ports, devices, stray):
        self.path, self.ports, self.devices, self.stray = path, ports, devices, stray


def _logical_lines(text):
    """(line number, text) with '+' continuations joined and comments dropped."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise InputError(f"line {n}: continuation with nothing to continue")
            out[-1][1] += " " + line[1:].strip()
            continue
        out.append([n, line])
    return out


def _split(text):
    """Split a device line into tokens, keeping 'k=v' together, quotes and braces intact."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, cur, depth, quote = [], "", 0, None
    for ch in text:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
        elif ch in "'\"":
            quote = ch
            cur += ch
        elif ch == "{":
            depth += 1
            cur += ch
        elif ch == "}":
            depth -= 1
            cur += ch
        elif ch.isspace() and depth == 0:
            if cur:
                tokens.append(cur)
            cur = ""
        else:
            cur += ch
    if quote or depth:
        raise ValueError("unbalanced quote or brace")
    if cur:
        tokens.append(cur)
    return tokens


def parse_netlist(path, subckt=SUBCKT):
    """The .subckt SUBCKT of a SPICE netlist: its ports, its device lines, and
    the lines found outside it (stray). InputError if it can't be read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise InputError(f"{path}: can't read netlist ({err.strerror or err})") from err
    ports, devices, stray = None, {}, []
    inside, done = False, False
    for n, line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            parts = line.split()
            if inside:
                raise InputError(f"{path}:{n}: .subckt inside .subckt {subckt}")
            if len(parts) >= 2 and parts[1].lower() == subckt.lower() and not done:
                ports = [p for p in parts[2:] if "=" not in p]
                inside = True
            else:
                stray.append((n, line))
            continue
        if word == ".ends":
            if inside:
                inside, done = False, True
            else:
                stray.append((n, line))
            continue
        if not inside:
            stray.append((n, line))
            continue
        if word.startswith("."):
            stray.append((n, line))
            continue
        try:
            tokens = _split(line)
        except ValueError as err:
            raise InputError(f"{path}:{n}: {err}: {line!r}") from None
        positional = [t for t in tokens if "=" not in t]
        if [t for t in tokens[len(positional):] if "=" not in t]:
            raise InputError(f"{path}:{n}: a node or model after the parameters: {line!r}")
        if len(positional) < 3:
            raise InputError(f"{path}:{n}: a device line with too few nodes: {line!r}")
        params = {}
        for t in tokens[len(positional):]:
            key, value = t.split("=", 1)
            params[key.lower()] = value
        dev = Device(positional[0], positional[1:-1], positional[-1], params, n)
        if dev.name.upper() in devices:
            raise InputError(f"{path}:{n}: device {dev.inst} appears twice")
        devices[dev.name.upper()] = dev
    if ports is None:
        raise InputError(f"{path}: no '.subckt {subckt}' line")
    if inside:
        raise InputError(f"{path}: '.subckt {subckt}' has no '.ends'")
    return Netlist(path, ports, devices, stray)


# Compare

def _param(dev, key, problems, integer=False):
    """A numeric parameter of a device, or None after adding a problem."""
    if key.lower() not in dev.params:
        problems.append(f"{dev.name}: no {key}= on the device line")
        return None
    text = dev.params[key.lower()]
    try:
        value = spice_number(text)
    except ValueError:
        problems.append(f"{dev.name}: {key}={text} is not a literal number")
        return None
    if integer and value != int(value):
        problems.append(f"{dev.name}: {key}={text} is not a whole number")
        return None
    return value


def compare(netlist, sizes, rtol=RTOL, table=TABLE):
    """Problems (strings) between a parsed netlist and the sizes; [] when all agree."""
    want = expected_devices(sizes, table)
    got = netlist.devices
    problems = []
    for n, line in netlist.stray:
        problems.append(f"line {n} is not a device of .subckt {SUBCKT}: {line[:60]!r}")
    for key in want.keys() - got.keys():
        problems.append(f"{key}: missing from the netlist")
    for key in got.keys() - want.keys():
        problems.append(f"{got[key].name}: extra device, not in the table of doc/trim_dac.md")
    for key in sorted(want.keys() & got.keys()):
        exp, dev = want[key], got[key]
        model = MODELS[exp["kind"]]
        fixed = None
        if exp["kind"] == "res_high_po":
            # The kit's Magic generator draws fixed-width resistors only, so the width is in the name
            fixed = FIXED_WIDTH.fullmatch(dev.model.lower())
            if fixed is None:
                problems.append(f"{dev.name}: model {dev.model}, expected {model}_<width>")
        elif dev.model.lower() != model:
            problems.append(f"{dev.name}: model {dev.model}, expected {model}")
        nnodes = 3 if exp["kind"] == "res_high_po" else 4
        if len(dev.nodes) != nnodes:
            problems.append(f"{dev.name}: {len(dev.nodes)} nodes, expected {nnodes}")
        for key_, sname in (("W", exp["wname"]), ("L", exp["lname"])):
            if key_ == "W" and fixed is not None:
                value = float(f"{fixed.group(1)}.{fixed.group(2)}")
                if not close(value, exp[key_], rtol):
                    problems.append(f"{dev.name}: model {dev.model}, {sname} = {exp[key_]:.12g}")
                continue
            if key_ == "W" and exp["kind"] == "res_high_po":
                continue
            value = _param(dev, key_, problems)
            if value is not None and not close(value, exp[key_], rtol):
                problems.append(f"{dev.name}: {key_}={dev.params[key_.lower()]}, "
                                f"{sname} = {exp[key_]:.12g} (off by {value / exp[key_] - 1:+.2e})")
        m = _param(dev, "m", problems, integer=True)
        if m is not None and m != exp["m"]:
            problems.append(f"{dev.name}: m={dev.params['m']}, expected {exp['m']}")
        if "mult" in dev.params:
            mult = _param(dev, "mult", problems)
            if mult is not None and m is not None and mult != m:
                problems.append(f"{dev.name}: mult={dev.params['mult']} disagrees with m={dev.params['m']}")
        if exp["nf"] is not None:
            nf = _param(dev, "nf", problems, integer=True)
            if nf is not None and nf != exp["nf"]:
                problems.append(f"{dev.name}: nf={dev.params['nf']}, expected {exp['nf']}")
    problems += _chain_problems(want, got)
    return problems


def _chain_problems(want, got):
    """Each load's segments must run in series from its top node to its bottom node."""
    problems = []
    for prefix, (top, bottom, body) in CHAINS.items():
        names = [k for k, v in want.items() if v["chain"] == prefix]
        segs = [got[k] for k in names if k in got and len(got[k].nodes) == 3]
        if len(segs) != len(names):
            continue                     # already reported as missing or garbled
        for dev in segs:
            if dev.nodes[2].lower() != body:
                problems.append(f"{dev.name}: body on {dev.nodes[2]}, expected {body}")
        node, left, path = top, list(segs), []
        while left:
            step = [d for d in left if node in (d.nodes[0].lower(), d.nodes[1].lower())]
            if len(step) != 1:
                break
            dev = step[0]
            left.remove(dev)
            a, b = dev.nodes[0].lower(), dev.nodes[1].lower()
            node = b if a == node else a
            path.append(dev.name)
            if node == bottom or node in PORTS:
                break
        if left or node != bottom:
            problems.append(f"{prefix}: the {len(segs)} segments are not one series chain "
                            f"from {top} to {bottom} (walked {' '.join(path) or 'none'})")
    return problems


def check(netlist_path, sizes_path, rtol=RTOL):
    """Problems between a netlist file and a sizes file. InputError if either can't be read."""
    sizes = read_sizes(sizes_path)
    netlist = parse_netlist(netlist_path)
    return compare(netlist, sizes, rtol)


# The table of the design note

def doc_table(path):
    """The circuit table of doc/trim_dac.md in TABLE's form."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise InputError(f"{path}: can't read ({err.strerror or err})") from err
    rows = []
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 7 or not cells[0].startswith("`"):
            continue
        name = re.match(r"`([^`]+)`", cells[0]).group(1)
        m = re.match(r"(\w+),\s*`(\w+(?:<i>)?)`\s*/\s*`(\w+(?:<i>)?)`", cells[1])
        if not m:
            raise InputError(f"{path}: can't read the kind and sizes of {name}: {cells[1]!r}")
        count = cells[6]
        if count == "1":
            pass
        elif re.fullmatch(r"m = 2\^i", count):
            count = "2^i"
        elif re.fullmatch(r"m = `\w+`", count):
            count = count.split("`")[1]
        elif re.fullmatch(r"`\w+` in series", count):
            count = "series:" + count.split("`")[1]
        else:
            raise InputError(f"{path}: can't read the count of {name}: {count!r}")
        rows.append((name, m.group(1), m.group(2), m.group(3), count))
    if not rows:
        raise InputError(f"{path}: no circuit table")
    return rows


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", default=root / "build/netlist/trim_dac.spice")
    ap.add_argument("--sizes", default=root / "design/sizes.tcl")
    ap.add_argument("--rtol", type=float, default=RTOL)
    args = ap.parse_args(argv)
    try:
        problems = check(args.netlist, args.sizes, args.rtol)
    except InputError as err:
        print(f"sizecheck: {err}", file=sys.stderr)
        return 2
    for p in problems:
        print(p)
    print(f"sizecheck: {len(problems)} problem(s), {args.netlist} against {args.sizes}",
          file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
