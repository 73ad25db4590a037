#!/usr/bin/env python3
"""Offset by device group"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
QUIET = "_nomm"
DRAW = "MC_MM_SWITCH*AGAUSS(0,1.0,1)"

# Groups of the slice by cell and instance name; the rest of the transistors form "other"
GROUPS = {
    "input pair": {"ed_core": ["XM1", "XM2"]},
    "nMOS cascodes": {"ed_core": ["XMKNA", "XMKNB"]},
    "quad": {"ed_core": ["XM3", "XM4", "XM5", "XM6"]},
    "fixed bleed": {"ed_core": ["XMBA", "XMBB"]},
    "controlled bleed": {"ed_core": ["XMCA", "XMCB", "XMD", "XMKD"]},
    "pMOS cascodes": {"ed_core": ["XMKPA", "XMKPB"]},
    "loads": {"ed_core": ["XM7", "XM8"]},
    "CMFB pair": {"ed_core": ["XMA", "XMB"]},
    "DAC": {"trim_dac": ["*"]},
}

DECK = """* offset at code 32, seed {seed}
{section}
.option seed={seed}
.include {models}
.include {netlist}
.temp {temp}
vsupply vdd 0 {vdd}
vref_supply vdd_ref 0 {vdd}
iref vdd_ref ibias {ibias}u
ven en 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
vrf_p rf_p 0 {vdd}
vrf_n rf_n 0 {vdd}
xdut vdd 0 rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n wurx_detector
.control
set num_threads=1
op
print v(out_p)-v(out_n)
.endc
.end
"""


class GroupError(Exception):
    """A netlist, group or run that the study cannot use."""


def say(text=""):
    print(text, flush=True)


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise GroupError(f"{path}: can't read {what} ({err.strerror or err})") from err


def quiet_models(models_text):
    """Copies of the two transistor subcircuits whose mismatch draw is multiplied by zero.

    The draw stays in place, so that every instance still takes its number from the
    sequence and the draws of the devices left on do not move.
    """
    copies = []
    for model in MODELS:
        match = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(model), models_text, re.S | re.M | re.I)
        if not match:
            raise GroupError(f"the kit's models hold no subcircuit {model}")
        lines = match.group(0).splitlines()
        live = [k for k, line in enumerate(lines) if DRAW in line and not line.lstrip().startswith("*")]
        if len(live) != 1:
            raise GroupError(f"{model}: expected one mismatch draw, found {len(live)}")
        lines[live[0]] = lines[live[0]].replace(DRAW, "0*AGAUSS(0,1.0,1)")
        text = "\n".join(lines)
        text = re.sub(r"^(\.subckt\s+)%s" % re.escape(model), r"\g<1>" + model + QUIET, text, flags=re.M | re.I)
        copies.append(text)
    return "\n\n".join(copies) + "\n"


def subcircuits(netlist):
    """{cell: [instance names of transistors]} of a hierarchical netlist."""
    cells, cell = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            cells[cell] = []
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0][0] in "xX" and any(word in MODELS for word in words):
            cells[cell].append(words[0])
    return cells


def check_groups(groups, cells):
    for group, members in groups.items():
        for cell, names in members.items():
            if cell not in cells:
                raise GroupError(f"group {group}: the netlist has no cell {cell}")
            for name in names:
                if name != "*" and name not in cells[cell]:
                    raise GroupError(f"group {group}: cell {cell} has no transistor {name}")


def only(netlist, keep):
    """The netlist with every transistor but those in keep ({cell: names}) on the quiet models.

    keep None leaves every transistor on.
    """
    if keep is None:
        return netlist
    lines, cell = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        if cell and words and words[0][0] in "xX":
            names = keep.get(cell, [])
            if "*" not in names and words[0] not in names:
                for model in MODELS:
                    line = re.sub(r"(?<=\s)%s(?=\s|$)" % re.escape(model), model + QUIET, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse_offset(log):
    """v(out_p) - v(out_n) in volts from an ngspice log."""
    values = re.findall(r"^v\(out_p\)-v\(out_n\)\s*=\s*(\S+)$", log, re.M)
    if len(values) != 1:
        raise GroupError(f"expected one offset line in the ngspice log, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError as err:
        raise GroupError(f"garbled offset {values[0]!r}") from err
    if not math.isfinite(value):
        raise GroupError(f"offset is {values[0]}")
    return value


def sigma(values):
    """Sample standard deviation about the mean."""
    if len(values) < 2:
        raise GroupError(f"a sigma needs at least two samples, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def library_section(library_text, library_dir, corner):
    """The lines of the kit library's mismatch section of a corner, with absolute include paths.

    """
    match = re.search(r"^\.lib\s+%s_mm\s*$(.*?)^\.endl" % re.escape(corner), library_text, re.S | re.M)
    if not match:
        raise GroupError(f"the kit library has no section {corner}_mm")
    lines = []
    for line in match.group(1).splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            line = f".include {Path(library_dir) / include.group(1)}"
        lines.append(line)
    if not any(re.match(r"\.param\s+MC_MM_SWITCH\s*=\s*1", line, re.I) for line in lines):
        raise GroupError(f"section {corner}_mm does not switch the mismatch on")
    return "\n".join(lines)


def run_one(folder, seed, settings):
    deck = Path(folder) / f"seed_{seed}.sp"
    deck.write_text(DECK.format(seed=seed, **settings))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise GroupError(f"ngspice failed on {deck}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return parse_offset(done.stdout)


def study(netlist_path, library, corner, temp, vdd, seeds, jobs, workdir, ibias=5.0, all_only=False):
    netlist = read(netlist_path, "netlist")
    library_dir = Path(library).parent
    models = quiet_models(read(library_dir / "continuous" / "models_fet.spice", "kit models"))
    check_groups(GROUPS, subcircuits(netlist))
    section = library_section(read(library, "kit library"), library_dir, corner)
    models_path = Path(workdir) / "quiet_models.spice"
    models_path.write_text(models)
    (Path(workdir) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    results = {}
    cases = [("all", None)] + ([] if all_only else [(group, members) for group, members in GROUPS.items()])
    for name, keep in cases:
        # The kit's corner files include a file named all.spice from the working folder
        path = Path(workdir) / ("group_" + re.sub(r"\W+", "_", name) + ".spice")
        path.write_text(only(netlist, keep))
        settings = {"section": section, "models": models_path, "netlist": path, "temp": temp, "vdd": vdd,
                    "ibias": ibias}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            offsets = list(pool.map(lambda seed: run_one(workdir, seed, settings), range(1, seeds + 1)))
        results[name] = offsets
        say(f"offset_groups: {name:18s} sigma {1e3 * sigma(offsets):7.2f} mV over {seeds} seeds")
    return results


def report(results):
    total = sigma(results["all"])
    rows = sorted(((sigma(offsets), name) for name, offsets in results.items() if name != "all"), reverse=True)
    say()
    say("| group | sigma (mV) | share of the variance |")
    say("|---|---|---|")
    for value, name in rows:
        say(f"| {name} | {1e3 * value:.2f} | {100 * value ** 2 / total ** 2:.1f} % |")
    rest = total ** 2 - sum(value ** 2 for value, _ in rows)
    say(f"| all on | {1e3 * total:.2f} | 100 % |")
    say(f"| remainder (resistors, bias, interaction) | {1e3 * math.copysign(math.sqrt(abs(rest)), rest):.2f} "
        f"| {100 * rest / total ** 2:.1f} % |")
    say(f"main_source = {rows[0][1]}")
    return rows[0][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Untrimmed offset sigma with the mismatch of one device group at a time.")
    parser.add_argument("netlist", type=Path, help="slice netlist holding wurx_detector and its cells")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--dump", type=Path, help="write the offset of every seed with all groups on here")
    parser.add_argument("--ibias", type=float, default=5.0, help="reference current into ibias, uA")
    parser.add_argument("--all-only", action="store_true", help="run every device's mismatch together only")
    parser.add_argument("--library", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/combined/sky130.lib.spice"))
    args = parser.parse_args(argv)
    if args.seeds < 2:
        print("offset_groups: --seeds must be at least 2", file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory(prefix="offset_groups_") as workdir:
            results = study(args.netlist.resolve(), args.library, args.corner, args.temp, args.vdd,
                            args.seeds, args.jobs, workdir, args.ibias, args.all_only)
        if not args.all_only:
            report(results)
        if args.dump:
            args.dump.write_text("".join(f"{seed} {1e3 * value:.6f}\n" for seed, value in enumerate(results["all"], 1)))
    except GroupError as err:
        print(f"offset_groups: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
