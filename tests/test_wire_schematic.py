"""Wiring and wells in the schematic netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_schematic"
SCRIPT = ROOT / "scripts" / "wire_schematic.py"
TABLE = ROOT / "design" / "wiring.toml"
sys.path.insert(0, str(ROOT / "scripts"))

import draw_detector  # noqa: E402
import wire_schematic  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def cell_lines(text):
    """{cell: its card lines} of a flat list of .subckt blocks."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current].append(line)
    return cells


# Placement

def test_each_capacitor_goes_into_its_own_cell(tmp_path):
    output = tmp_path / "wired" / "slice.spice"
    done = run(CASES / "slice.spice", CASES / "good.toml", output)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == f"wire_schematic: wrote 3 capacitors to {output}"

    cells = cell_lines(output.read_text())
    assert "Cwired_na na vss 15f" in cells["core"]
    assert "Cwired_aop aop vss 29.5f" in cells["drive"]
    assert "Cwired_out out vss 0f" in cells["top"]
    assert sum(line.startswith("Cwired_") for lines in cells.values() for line in lines) == 3


def test_netlist_is_kept_line_for_line(tmp_path):
    output = tmp_path / "slice.spice"
    assert run(CASES / "slice.spice", CASES / "good.toml", output).returncode == 0
    kept = [line for line in output.read_text().splitlines()
            if not line.startswith(("Cwired_", "* wiring and wells"))]
    assert kept == (CASES / "slice.spice").read_text().splitlines()


def test_cells_hold_their_ports_and_device_nets():
    # XM1 of core carries its counts on a continuation line, which adds no net
    lines, cells = wire_schematic.read_netlist(CASES / "slice.spice")
    print({name: sorted(cell["nets"]) for name, cell in cells.items()})
    assert cells["core"]["nets"] == {"vdd", "vss", "in", "mid", "na"}
    assert cells["drive"]["nets"] == {"vdd", "vss", "mid", "out", "aop"}
    assert lines[cells["core"]["ends"]] == ".ends"


# Refused inputs

@pytest.mark.parametrize("netlist, table, words", [
    ("slice.spice", "no_cell.toml", "cell bias is not a subcircuit"),
    ("slice.spice", "no_net.toml", "core has no net aop"),
    ("slice.spice", "duplicate.toml", "core NA is given a second time (entry 1)"),
    ("slice.spice", "negative.toml", "cap_ff -0.5 is negative"),
    ("slice.spice", "text_value.toml", "cap_ff '15f' is no number"),
    ("slice.spice", "nan_value.toml", "cap_ff nan is no number"),
    ("slice.spice", "garbled.toml", "garbled.toml: "),
    ("slice.spice", "no_reason.toml", "entry 1: no reason"),
    ("slice.spice", "empty_reason.toml", "the reason is empty"),
    ("slice.spice", "unknown_key.toml", "unknown key cap_pf"),
    ("slice.spice", "missing.toml", "can't read wiring table"),
    ("missing.spice", "good.toml", "can't read netlist"),
    ("no_ends.spice", "no_net.toml", "subcircuit core has no .ends"),
])
def test_bad_input_fails(tmp_path, netlist, table, words):
    output = tmp_path / "out.spice"
    done = run(CASES / netlist, CASES / table, output)
    print(done.stderr)
    assert done.returncode == 1
    assert done.stderr.startswith("wire_schematic: ")
    assert words in done.stderr
    assert not output.exists()


@pytest.mark.parametrize("netlist, words", [
    ("no_ground.spice", "core has no net vss to take the capacitance"),
    ("name_taken.spice", "core already holds a device named Cwired_na"),
])
def test_bad_cell_fails(tmp_path, netlist, words):
    table = tmp_path / "na.toml"
    table.write_text('[[net]]\ncell = "core"\nnet = "na"\ncap_ff = 1\nreason = "test"\n')
    done = run(CASES / netlist, table, tmp_path / "out.spice")
    print(done.stderr)
    assert done.returncode == 1
    assert words in done.stderr


def test_zero_passes_and_just_below_fails(tmp_path):
    table = tmp_path / "edge.toml"
    for value, code in (("0.0", 0), ("-1e-9", 1)):
        table.write_text(f'[[net]]\ncell = "core"\nnet = "na"\ncap_ff = {value}\nreason = "edge"\n')
        done = run(CASES / "slice.spice", table, tmp_path / "out.spice")
        print(value, done.stdout, done.stderr)
        assert done.returncode == code


# The committed table

def design_nets():
    """Nets of ed_core, ed_drive and wurx_detector from the schematic generator's device lists."""
    def nets(ports, groups):
        found = {net for net, _ in ports}
        for _, devices in groups:
            for device in devices:
                found.update(device.nets)
        return found

    ports = {"ed_core": draw_detector.CORE_PORTS, "ed_bias": draw_detector.BIAS_PORTS,
             "ed_drive": draw_detector.DRIVE_PORTS}
    top = {net for net, _ in draw_detector.SLICE_PORTS}
    for _, symbol, _, renamed, _ in draw_detector.SLICE:
        cell = symbol.removesuffix(".sym")
        if cell in ports:
            top.update(renamed.get(net, net) for net, _ in ports[cell])
    return {"ed_core": nets(draw_detector.CORE_PORTS, draw_detector.CORE),
            "ed_drive": nets(draw_detector.DRIVE_PORTS, draw_detector.DRIVE),
            "wurx_detector": top}


def test_committed_table_names_design_nets():
    entries = wire_schematic.read_table(TABLE)
    nets = design_nets()
    print(f"{len(entries)} entries in {TABLE.name}")
    for cell, net, farads, reason in entries:
        print(f"{cell} {net} {farads * 1e15:g} fF")
        assert cell in nets, cell
        assert net in nets[cell], f"{cell} {net}"
        assert 0 < farads < 100e-15
        assert len(reason) > 20
