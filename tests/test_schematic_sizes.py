"""Schematic sizes"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/trim_dac.spice"
SIZES = ROOT / "design/sizes.tcl"
DOC = ROOT / "doc/trim_dac.md"
CASES = ROOT / "tests/cases/sizecheck"

_spec = importlib.util.spec_from_file_location("sizecheck", ROOT / "scripts/sizecheck.py")
sizecheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sizecheck)


# ------------------------------------------------------------ the build's netlist

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Netlist the schematic now with the Makefile's own rule, in an empty HOME."""
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    env = dict(os.environ, HOME=str(home))
    run = subprocess.run(["make", "--no-print-directory", "-B", "build/netlist/trim_dac.spice"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"make failed:\n{run.stdout}\n{run.stderr}"
    assert NETLIST.is_file(), "make left no build/netlist/trim_dac.spice"
    return sizecheck.parse_netlist(NETLIST)


def test_build_sizes_match(built):
    problems = sizecheck.compare(built, sizecheck.read_sizes(SIZES))
    assert not problems, "schematic differs from design/sizes.tcl:\n" + "\n".join(problems)


def test_build_every_device_checked(built):
    want = sizecheck.expected_devices(sizecheck.read_sizes(SIZES))
    assert sorted(built.devices) == sorted(want)


def test_build_ports_in_order(built):
    assert built.ports == sizecheck.PORTS


def test_build_plain_subckt(built):
    """Nothing but .subckt trim_dac, its device lines and .ends (no .include, .lib, .end)."""
    lines = [l for l in NETLIST.read_text().splitlines() if l.strip() and not l.startswith("*")]
    assert lines[0].startswith(".subckt trim_dac "), lines[0]
    assert lines[-1].strip().lower() == ".ends", lines[-1]
    assert all(l[0] in "xX+" for l in lines[1:-1]), [l for l in lines[1:-1] if l[0] not in "xX+"]


def test_table_follows_doc():
    assert sizecheck.doc_table(DOC) == sizecheck.TABLE


def test_cli_on_build(built):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/sizecheck.py")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


# ------------------------------------------------------------ made-up inputs

def problems(netlist, sizes="sizes.tcl"):
    return sizecheck.check(CASES / netlist, CASES / sizes)


@pytest.mark.parametrize("netlist", ["good.spice", "good_sim.spice", "width_within.spice"])
def test_case_passes(netlist):
    assert problems(netlist) == []


@pytest.mark.parametrize("netlist, device, words", [
    ("width_off.spice", "MU3", ["W=1.26000139", "dac_w_bit3"]),
    ("missing_device.spice", "MP3", ["missing"]),
    ("extra_device.spice", "MU6", ["extra"]),
    ("m_off.spice", "MU4", ["m=8", "16"]),
    ("mult_only.spice", "MR", ["no m="]),
    ("not_literal.spice", "MU0", ["L=dac_l", "not a literal number"]),
    ("parallel_load.spice", "RP", ["series"]),
    ("res_width_off.spice", "RP1", ["res_high_po_0p35", "dac_r_w"]),
    ("res_generic.spice", "RN2", ["expected sky130_fd_pr__res_high_po_<width>"]),
])
def test_case_fails(netlist, device, words):
    found = problems(netlist)
    assert len(found) == 1, found
    assert found[0].startswith(device + ":"), found
    for word in words:
        assert word in found[0], found


def test_case_tolerance_is_1e6_relative():
    assert sizecheck.RTOL == 1e-6
    assert sizecheck.close(1.26 * (1 + 0.9e-6), 1.26)
    assert not sizecheck.close(1.26 * (1 + 1.1e-6), 1.26)
    assert not sizecheck.close(1.26 * (1 - 1.1e-6), 1.26)


@pytest.mark.parametrize("netlist, sizes, words", [
    ("good.spice", "sizes_garbled.tcl", ["sizes_garbled.tcl:", "dac_sw_l"]),
    ("good.spice", "sizes_truncated.tcl", ["sizes_truncated.tcl:", "set dac_inv_l"]),
    ("good.spice", "sizes_missing_name.tcl", ["lacks dac_inv_l"]),
    ("good.spice", "no_such_sizes.tcl", ["can't read sizes file"]),
    ("no_such_netlist.spice", "sizes.tcl", ["can't read netlist"]),
    ("garbled.spice", "sizes.tcl", ["no '.ends'"]),
    ("sizes.tcl", "sizes.tcl", ["no '.subckt trim_dac' line"]),
])
def test_case_bad_input(netlist, sizes, words):
    with pytest.raises(sizecheck.InputError) as err:
        problems(netlist, sizes)
    for word in words:
        assert word in str(err.value)


@pytest.mark.parametrize("netlist, sizes, code", [
    ("good.spice", "sizes.tcl", 0),
    ("width_off.spice", "sizes.tcl", 1),
    ("good.spice", "sizes_garbled.tcl", 2),
    ("no_such_netlist.spice", "sizes.tcl", 2),
])
def test_case_cli_exit(netlist, sizes, code):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/sizecheck.py"),
                          "--netlist", str(CASES / netlist), "--sizes", str(CASES / sizes)],
                         capture_output=True, text=True)
    assert run.returncode == code, run.stdout + run.stderr
