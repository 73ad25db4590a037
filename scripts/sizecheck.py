#!/usr/bin/env python3
"""Schematic size check"""
import argparse
import re
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

RTOL = 1e-6
FIXED_WIDTH = re.compile(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)")
KIND = re.compile(r"([np]fet_01v8)|res_high_po(?:_(\d+)p(\d+))?")


class InputError(Exception):
    """A sizes file or netlist that is missing or can't be read."""


# Size tables of the cells

# A row of a Circuit table: device, kind, W size, L size, nf size, count.
# W is None for a resistor whose kind names its width, nf is None for nf = 1.
Row = namedtuple("Row", "name kind w l nf count")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    doc: str
    table: tuple
    bits: range = range(0)
    # Series resistor chains: name prefix -> (top node, bottom node, body node)
    chains: dict = field(default_factory=dict)


TRIM_DAC = Cell(
    "trim_dac",
    tuple("vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 iref bulk_p bulk_n".split()),
    "doc/trim_dac.md",
    (
        ("MR", "nfet_01v8", "dac_w_ref", "dac_l", None, "dac_n_ref"),
        ("MU<i>", "nfet_01v8", "dac_w_bit<i>", "dac_l", None, "2^i"),
        ("ME<i>", "nfet_01v8", "dac_sw_w", "dac_sw_l", None, "1"),
        ("MN<i>", "nfet_01v8", "dac_sw_w", "dac_sw_l", None, "1"),
        ("MP<i>", "nfet_01v8", "dac_sw_w", "dac_sw_l", None, "1"),
        ("MIN<i>", "nfet_01v8", "dac_inv_wn", "dac_inv_l", None, "1"),
        ("MIP<i>", "pfet_01v8", "dac_inv_wp", "dac_inv_l", None, "1"),
        ("MUZ", "nfet_01v8", "dac_w_zero", "dac_l", None, "1"),
        ("MEZ", "nfet_01v8", "dac_sw_w", "dac_sw_l", None, "1"),
        ("MIEN", "nfet_01v8", "dac_enb_wn", "dac_inv_l", None, "1"),
        ("MIEP", "pfet_01v8", "dac_enb_wp", "dac_inv_l", None, "1"),
        ("MC", "nfet_01v8", "dac_cancel_w", "dac_l", None, "1"),
        ("RP", "res_high_po", "dac_r_w", "dac_r_l", None, "series:dac_r_nseg"),
        ("RN", "res_high_po", "dac_r_w", "dac_r_l", None, "series:dac_r_nseg"),
    ),
    bits=range(6),
    chains={"RP": ("vdd", "bulk_p", "vss"), "RN": ("vdd", "bulk_n", "vss")},
)

ED_CORE = Cell(
    "ed_core",
    tuple("vdd vss rf_p rf_n en enb nbias pbias plg vb1 vb2 vref vcn vcp gqp gqn out_p out_n bulk_p bulk_n cm".split()),
    "doc/ed_core.md",
    (
        ("CP1", "pfet_01v8", "core_cc_w", "core_cc_l", None, "1"),
        ("CN1", "pfet_01v8", "core_cc_w", "core_cc_l", None, "1"),
        ("RB1P", "res_high_po_0p35", None, "core_rb_l", None, "1"),
        ("RB1N", "res_high_po_0p35", None, "core_rb_l", None, "1"),
        ("RBQP", "res_high_po_0p35", None, "core_rb_l", None, "1"),
        ("RBQN", "res_high_po_0p35", None, "core_rb_l", None, "1"),
        ("CBP", "pfet_01v8", "core_cb_w", "core_cb_l", None, "1"),
        ("CBN", "pfet_01v8", "core_cb_w", "core_cb_l", None, "1"),
        ("RBBP", "res_high_po_0p35", None, "core_rb_l", None, "1"),
        ("RBBN", "res_high_po_0p35", None, "core_rb_l", None, "1"),
        ("M1", "nfet_01v8", "core_m1_w", "core_m1_l", "core_m1_nf", "1"),
        ("M2", "nfet_01v8", "core_m1_w", "core_m1_l", "core_m1_nf", "1"),
        ("MTS", "nfet_01v8", "core_tail_sw_w", "core_tail_sw_l", "core_tail_sw_nf", "1"),
        ("MT", "nfet_01v8", "core_unit_n_w", "core_unit_n_l", None, "core_tail_m"),
        ("MKNA", "nfet_01v8", "core_casn_w", "core_casn_l", "core_casn_nf", "1"),
        ("MKNB", "nfet_01v8", "core_casn_w", "core_casn_l", "core_casn_nf", "1"),
        ("MKPA", "pfet_01v8", "core_casp_w", "core_casp_l", "core_casp_nf", "1"),
        ("MKPB", "pfet_01v8", "core_casp_w", "core_casp_l", "core_casp_nf", "1"),
        ("MKD", "pfet_01v8", "core_casd_w", "core_casp_l", None, "1"),
        ("M3", "nfet_01v8", "core_quad_w", "core_quad_l", "core_quad_nf", "1"),
        ("M4", "nfet_01v8", "core_quad_w", "core_quad_l", "core_quad_nf", "1"),
        ("M5", "nfet_01v8", "core_quad_w", "core_quad_l", "core_quad_nf", "1"),
        ("M6", "nfet_01v8", "core_quad_w", "core_quad_l", "core_quad_nf", "1"),
        ("MBS", "pfet_01v8", "core_bleed_sw_w", "core_bleed_sw_l", "core_bleed_sw_nf", "1"),
        ("MBA", "pfet_01v8", "core_unit_p_w", "core_unit_p_l", None, "core_bleed_m"),
        ("MBB", "pfet_01v8", "core_unit_p_w", "core_unit_p_l", None, "core_bleed_m"),
        ("MCA", "pfet_01v8", "core_ctl_w", "core_ctl_l", None, "core_ctl_m"),
        ("MCB", "pfet_01v8", "core_ctl_w", "core_ctl_l", None, "core_ctl_m"),
        ("MD", "pfet_01v8", "core_ctl_w", "core_ctl_l", None, "core_ctl_ref_m"),
        ("M7", "pfet_01v8", "core_load_w", "core_load_l", "core_load_nf", "1"),
        ("M8", "pfet_01v8", "core_load_w", "core_load_l", "core_load_nf", "1"),
        ("RCMP", "res_high_po_0p35", None, "core_rcm_l", None, "1"),
        ("RCMN", "res_high_po_0p35", None, "core_rcm_l", None, "1"),
        ("CFP", "pfet_01v8", "core_cff_w", "core_cff_l", None, "1"),
        ("CFN", "pfet_01v8", "core_cff_w", "core_cff_l", None, "1"),
        ("MA", "nfet_01v8", "core_cmfb_w", "core_cmfb_l", None, "1"),
        ("MB", "nfet_01v8", "core_cmfb_w", "core_cmfb_l", None, "1"),
        ("RDEG", "res_high_po_0p35", None, "core_rdeg_l", None, "1"),
        ("CDG", "pfet_01v8", "core_cdeg_w", "core_cdeg_l", None, "1"),
        ("MCSA", "nfet_01v8", "core_cmfb_sw_w", "core_cmfb_sw_l", None, "1"),
        ("MCSB", "nfet_01v8", "core_cmfb_sw_w", "core_cmfb_sw_l", None, "1"),
        ("MTA", "nfet_01v8", "core_unit_n_w", "core_unit_n_l", None, "core_cmfb_tail_m"),
        ("MTB", "nfet_01v8", "core_unit_n_w", "core_unit_n_l", None, "core_cmfb_tail_m"),
        ("MSN", "nfet_01v8", "core_short_w", "core_short_l", None, "1"),
        ("MSP", "pfet_01v8", "core_short_w", "core_short_l", None, "1"),
    ),
)

ED_BIAS = Cell(
    "ed_bias",
    tuple("vdd vss ibias en enb pbias plg vb1 vb2 vref iref_dac vcn vcp".split()),
    "doc/ed_bias.md",
    (
        ("MR", "nfet_01v8", "core_unit_n_w", "core_unit_n_l", None, "1"),
        ("MN1", "nfet_01v8", "core_unit_n_w", "core_unit_n_l", None, "bias_pref_m"),
        ("MN2", "nfet_01v8", "core_unit_n_w", "core_unit_n_l", None, "1"),
        ("MPRS", "pfet_01v8", "bias_rep_sw_w", "core_bleed_sw_l", None, "1"),
        ("MPR", "pfet_01v8", "core_unit_p_w", "core_unit_p_l", None, "bias_pref_m"),
        ("MP1", "pfet_01v8", "core_unit_p_w", "core_unit_p_l", None, "1"),
        ("MP2", "pfet_01v8", "core_unit_p_w", "core_unit_p_l", None, "1"),
        ("MPD", "pfet_01v8", "bias_iref_w", "bias_iref_l", None, "1"),
        ("MRQ", "nfet_01v8", "bias_quad_rep_w", "core_quad_l", "core_quad_nf", "1"),
        ("RD", "res_high_po_0p35", None, "bias_rd_l", None, "1"),
        ("MR1", "nfet_01v8", "bias_m1_rep_w", "core_m1_l", None, "1"),
        ("RT", "res_high_po_0p35", None, "bias_rt_l", None, "1"),
        ("MPL", "pfet_01v8", "bias_load_rep_w", "core_load_l", None, "1"),
        ("CK", "pfet_01v8", "bias_kick_w", "bias_kick_l", None, "1"),
        ("RR1", "res_high_po_0p35", None, "bias_vref_top_l", None, "1"),
        ("RR2", "res_high_po_0p35", None, "bias_vref_bot_l", None, "1"),
        ("MRS", "nfet_01v8", "bias_vref_sw_w", "core_cmfb_sw_l", None, "1"),
        ("MIN", "nfet_01v8", "bias_inv_wn", "bias_inv_l", None, "1"),
        ("MIP", "pfet_01v8", "bias_inv_wp", "bias_inv_l", None, "1"),
        ("RKP", "res_high_po_0p35", None, "bias_rkp_l", None, "1"),
        ("RKN", "res_high_po_0p35", None, "bias_rkn_l", None, "1"),
    ),
)

ED_DRIVE = Cell(
    "ed_drive",
    tuple("vdd vss rf_p rf_n enb pbias gqp gqn".split()),
    "doc/ed_drive.md",
    (
        ("CAP", "pfet_01v8", "core_cc_w", "core_cc_l", None, "1"),
        ("CAN", "pfet_01v8", "core_cc_w", "core_cc_l", None, "1"),
        ("RAP", "res_high_po_0p35", None, "drive_rb_l", None, "1"),
        ("RAN", "res_high_po_0p35", None, "drive_rb_l", None, "1"),
        ("MAP", "pfet_01v8", "drive_pair_w", "drive_pair_l", "drive_pair_nf", "1"),
        ("MAN", "pfet_01v8", "drive_pair_w", "drive_pair_l", "drive_pair_nf", "1"),
        ("MAS", "pfet_01v8", "drive_sw_w", "drive_sw_l", "drive_sw_nf", "1"),
        ("MAT", "pfet_01v8", "core_unit_p_w", "core_unit_p_l", None, "drive_tail_m"),
        ("RLP", "res_high_po_0p35", None, "drive_rl_l", None, "1"),
        ("RLN", "res_high_po_0p35", None, "drive_rl_l", None, "1"),
        ("CPQ", "pfet_01v8", "drive_cq_w", "drive_cq_l", None, "1"),
        ("CNQ", "pfet_01v8", "drive_cq_w", "drive_cq_l", None, "1"),
    ),
)

CELLS = {cell.name: cell for cell in (TRIM_DAC, ED_CORE, ED_BIAS, ED_DRIVE)}


def _cell(cell):
    if isinstance(cell, Cell):
        return cell
    if cell not in CELLS:
        raise InputError(f"no size table for cell {cell!r} (known: {' '.join(CELLS)})")
    return CELLS[cell]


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

def _expand(pattern, bits):
    return [(pattern.replace("<i>", str(i)), i) for i in bits] if "<i>" in pattern else [(pattern, None)]


def expected_devices(sizes, cell):
    """{device name: dict(model, W, L, m, nf, chain ...)} from the sizes, per the cell's table."""
    cell = _cell(cell)

    def size(name, whole=False):
        if name not in sizes:
            raise InputError(f"sizes file lacks {name}")
        value = sizes[name]
        if whole and (value != int(value) or value < 1):
            raise InputError(f"sizes file: {name} = {value:g} is not a positive whole number")
        return value

    want = {}
    for row in map(Row._make, cell.table):
        kind = KIND.fullmatch(row.kind)
        if kind is None:
            raise InputError(f"{cell.name}: {row.name} has an unknown kind {row.kind}")
        fet, fixed = kind.group(1) is not None, kind.group(2) is not None
        if (row.w is None) != fixed:
            raise InputError(f"{cell.name}: {row.name} of kind {row.kind} "
                             f"{'takes no' if fixed else 'needs a'} W size")
        if row.nf is not None and not fet:
            raise InputError(f"{cell.name}: {row.name} of kind {row.kind} takes no nf")
        for name, i in _expand(row.name, cell.bits):
            def sub(text):
                return text.replace("<i>", str(i)) if i is not None and text else text
            dev = {"res": not fet, "model": "sky130_fd_pr__" + row.kind,
                   "W": float(f"{kind.group(2)}.{kind.group(3)}") if fixed else size(sub(row.w)),
                   "wname": sub(row.w), "L": size(sub(row.l)), "lname": sub(row.l),
                   "nf": None, "nfname": sub(row.nf), "chain": None}
            if fet:
                dev["nf"] = int(size(sub(row.nf), whole=True)) if row.nf else 1
            count = row.count
            if count.startswith("series:"):
                nseg = int(size(count.split(":", 1)[1], whole=True))
                for k in range(1, nseg + 1):
                    want[f"{name}{k}"] = dict(dev, m=1, chain=name)
                continue
            if count == "1":
                dev["m"] = 1
            elif count == "2^i":
                dev["m"] = 2 ** i
            else:
                dev["m"] = int(size(count, whole=True))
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
    def __init__(self, path, subckt, ports, devices, stray):
        self.path, self.subckt, self.ports, self.devices, self.stray = path, subckt, ports, devices, stray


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


def parse_netlist(path, subckt):
    """The .subckt SUBCKT of a SPICE netlist: its ports, its device lines, and
    the lines found outside every subcircuit (stray). Other subcircuits, such as
    the rest of a hierarchy, are passed over. InputError if it can't be read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise InputError(f"{path}: can't read netlist ({err.strerror or err})") from err
    ports, devices, stray = None, {}, []
    inside = None                              # the subcircuit being read
    for n, line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            parts = line.split()
            if inside is not None:
                raise InputError(f"{path}:{n}: .subckt inside .subckt {inside}")
            inside = parts[1] if len(parts) >= 2 else "(unnamed)"
            if inside.lower() == subckt.lower():
                if ports is not None:
                    raise InputError(f"{path}:{n}: a second '.subckt {subckt}'")
                ports = [p for p in parts[2:] if "=" not in p]
            continue
        if word == ".ends":
            if inside is None:
                stray.append((n, line))
            inside = None
            continue
        if inside is None:
            stray.append((n, line))
            continue
        if inside.lower() != subckt.lower():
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
    if inside is not None:
        raise InputError(f"{path}: '.subckt {inside}' has no '.ends'")
    return Netlist(path, subckt, ports, devices, stray)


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


def compare(netlist, sizes, rtol=RTOL, cell=None):
    """Problems (strings) between a parsed netlist and the sizes; [] when all agree.
    The cell defaults to the netlist's own subcircuit."""
    cell = _cell(netlist.subckt if cell is None else cell)
    want = expected_devices(sizes, cell)
    got = netlist.devices
    problems = []
    for n, line in netlist.stray:
        problems.append(f"line {n} is not a device of .subckt {cell.name}: {line[:60]!r}")
    for key in want.keys() - got.keys():
        problems.append(f"{key}: missing from the netlist")
    for key in got.keys() - want.keys():
        problems.append(f"{got[key].name}: extra device, not in the table of {cell.doc}")
    for key in sorted(want.keys() & got.keys()):
        exp, dev = want[key], got[key]
        if exp["res"]:
            # The kit's Magic generator draws fixed-width resistors only, so the width is in the name
            fixed = FIXED_WIDTH.fullmatch(dev.model.lower())
            generic = exp["wname"] is not None
            if fixed is None:
                problems.append(f"{dev.name}: model {dev.model}, expected {exp['model']}"
                                + ("_<width>" if generic else ""))
            elif not close(float(f"{fixed.group(1)}.{fixed.group(2)}"), exp["W"], rtol):
                problems.append(f"{dev.name}: model {dev.model}, "
                                + (f"{exp['wname']} = {exp['W']:.12g}" if generic else f"expected {exp['model']}"))
        elif dev.model.lower() != exp["model"]:
            problems.append(f"{dev.name}: model {dev.model}, expected {exp['model']}")
        nnodes = 3 if exp["res"] else 4
        if len(dev.nodes) != nnodes:
            problems.append(f"{dev.name}: {len(dev.nodes)} nodes, expected {nnodes}")
        for key_, sname in (("W", exp["wname"]), ("L", exp["lname"])):
            if key_ == "W" and exp["res"]:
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
                problems.append(f"{dev.name}: nf={dev.params['nf']}, expected {exp['nf']}"
                                + (f" ({exp['nfname']})" if exp["nfname"] else ""))
    problems += _chain_problems(want, got, cell)
    return problems


def _chain_problems(want, got, cell):
    """Each load's segments must run in series from its top node to its bottom node."""
    problems = []
    for prefix, (top, bottom, body) in cell.chains.items():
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
            if node == bottom or node in cell.ports:
                break
        if left or node != bottom:
            problems.append(f"{prefix}: the {len(segs)} segments are not one series chain "
                            f"from {top} to {bottom} (walked {' '.join(path) or 'none'})")
    return problems


def check(cell, netlist_path, sizes_path, rtol=RTOL):
    """Problems between the cell's subcircuit in a netlist file and a sizes file.
    InputError if either can't be read."""
    cell = _cell(cell)
    sizes = read_sizes(sizes_path)
    netlist = parse_netlist(netlist_path, cell.name)
    return compare(netlist, sizes, rtol, cell)


# The table of a design note

_KIND_CELL = re.compile(r"(\w+),\s*(?:`(\w+(?:<i>)?)`\s*/\s*)?`(\w+(?:<i>)?)`(?:,\s*nf = `(\w+)`)?")


def doc_table(path):
    """The rows of the table under '## Circuit' of a design note, in the form of Cell.table."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise InputError(f"{path}: can't read ({err.strerror or err})") from err
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if line.strip() == "## Circuit"]
    if len(start) != 1:
        raise InputError(f"{path}: {'no' if not start else 'more than one'} '## Circuit' section")
    section = []
    for line in lines[start[0] + 1:]:
        if line.startswith("#"):
            break
        section.append(line)
    table = [line.strip() for line in section if line.strip().startswith("|")]
    if len(table) < 3:
        raise InputError(f"{path}: no device table under '## Circuit'")
    rows = []
    for line in table[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != 7 or not cells[0].startswith("`"):
            raise InputError(f"{path}: not a 7-column device row: {line!r}")
        name = re.match(r"`([^`]+)`", cells[0]).group(1)
        m = _KIND_CELL.fullmatch(cells[1])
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
        rows.append((name, m.group(1), m.group(2), m.group(3), m.group(4), count))
    return rows


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", action="append", choices=list(CELLS),
                    help="cell to check, again for more (default: every cell)")
    ap.add_argument("--netlist", type=Path,
                    help="netlist that holds the cell (default: build/netlist/CELL.spice)")
    ap.add_argument("--sizes", type=Path, default=root / "design/sizes.tcl")
    ap.add_argument("--rtol", type=float, default=RTOL)
    args = ap.parse_args(argv)
    cells = args.cell or list(CELLS)
    if args.netlist is not None and len(cells) != 1:
        print("sizecheck: --netlist needs exactly one --cell", file=sys.stderr)
        return 2

    unread = found = 0
    for name in cells:
        netlist = args.netlist or root / f"build/netlist/{name}.spice"
        print(f"sizecheck: {name}: {netlist} against {args.sizes}", file=sys.stderr)
        try:
            problems = check(name, netlist, args.sizes, args.rtol)
        except InputError as err:
            print(f"sizecheck: {name}: {err}", file=sys.stderr)
            unread += 1
            continue
        for p in problems:
            print(f"{name}: {p}")
        print(f"sizecheck: {name}: {len(problems)} problem(s)", file=sys.stderr)
        found += len(problems)
    if unread:
        return 2
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
