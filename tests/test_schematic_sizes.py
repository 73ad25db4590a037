"""Schematic sizes"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sizes.tcl"
CASES = ROOT / "tests/cases/sizecheck"
CELLS = ["trim_dac", "ed_core", "ed_bias", "ed_drive"]
SLICE = "wurx_detector"

_spec = importlib.util.spec_from_file_location("sizecheck", ROOT / "scripts/sizecheck.py")
sizecheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sizecheck)


def netlist_path(name):
    return ROOT / f"build/netlist/{name}.spice"


def spice_lines(path):
    return [l for l in path.read_text().splitlines() if l.strip() and not l.startswith("*")]


# ------------------------------------------------------------ the build's netlists

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Netlist every schematic now with the Makefile's own rules, in an empty HOME."""
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    env = dict(os.environ, HOME=str(home))
    targets = [str(netlist_path(name).relative_to(ROOT)) for name in CELLS + [SLICE]]
    print("netlisting", " ".join(targets))
    run = subprocess.run(["make", "--no-print-directory", "-B", *targets],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, f"make failed:\n{run.stdout}\n{run.stderr}"
    for name in CELLS + [SLICE]:
        assert netlist_path(name).is_file(), f"make left no {netlist_path(name)}"
    return {name: sizecheck.parse_netlist(netlist_path(name), name) for name in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_build_sizes_match(built, cell):
    problems = sizecheck.compare(built[cell], sizecheck.read_sizes(SIZES))
    assert not problems, f"{cell} differs from design/sizes.tcl:\n" + "\n".join(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_build_every_device_checked(built, cell):
    want = sizecheck.expected_devices(sizecheck.read_sizes(SIZES), cell)
    assert sorted(built[cell].devices) == sorted(want)


@pytest.mark.parametrize("cell", CELLS)
def test_build_ports_in_order(built, cell):
    assert built[cell].ports == list(sizecheck.CELLS[cell].ports)


@pytest.mark.parametrize("cell", CELLS)
def test_build_plain_subckt(built, cell):
    """Nothing but .subckt, its device lines and .ends (no .include, .lib, .end)."""
    lines = spice_lines(netlist_path(cell))
    assert lines[0].startswith(f".subckt {cell} "), lines[0]
    assert lines[-1].strip().lower() == ".ends", lines[-1]
    assert all(l[0] in "xX+" for l in lines[1:-1]), [l for l in lines[1:-1] if l[0] not in "xX+"]


def test_build_slice_holds_the_hierarchy(built):
    lines = spice_lines(netlist_path(SLICE))
    heads = [l.split()[1] for l in lines if l.lower().startswith(".subckt ")]
    assert heads[0] == SLICE, heads
    assert sorted(heads) == sorted(CELLS + [SLICE]), heads
    assert sum(l.strip().lower() == ".ends" for l in lines) == len(heads)
    others = [l for l in lines if l[0] not in "xX+" and l.split()[0].lower() not in (".subckt", ".ends")]
    assert not others, others


def test_build_slice_wiring(built):
    """The slice's ports and the nets on every pin of its four instances."""
    lines = spice_lines(netlist_path(SLICE))
    start = lines.index(next(l for l in lines if l.startswith(f".subckt {SLICE} ")))
    end = lines.index(".ends", start)
    assert lines[start].split()[2:] == ("vdd vss rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 "
                                        "ibias out_p out_n").split()
    assert sorted(lines[start + 1:end]) == sorted([
        "xbias vdd vss ibias en enb pbias plg vb1 vb2 vref iref_dac vcn vcp ed_bias",
        "xcore vdd vss rf_p rf_n en enb ibias pbias plg vb1 vb2 vref vcn vcp gqp gqn out_p out_n bulk_p bulk_n cm "
        "ed_core",
        "xdac vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 iref_dac bulk_p bulk_n trim_dac",
        "xdrive vdd vss rf_p rf_n enb pbias gqp gqn ed_drive",
    ])


@pytest.mark.parametrize("cell", CELLS)
def test_build_slice_sizes_match(built, cell):
    problems = sizecheck.check(cell, netlist_path(SLICE), SIZES)
    assert not problems, f"{cell} in {SLICE} differs from design/sizes.tcl:\n" + "\n".join(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_table_follows_doc(cell):
    table = sizecheck.CELLS[cell]
    assert sizecheck.doc_table(ROOT / table.doc) == list(table.table)


def test_cli_on_build(built):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/sizecheck.py")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    for cell in CELLS:
        assert f"sizecheck: {cell}: 0 problem(s)" in run.stderr, run.stderr


# ------------------------------------------------------------ made-up inputs

DAC_SIZES = "sizes.tcl"
SLICE_SIZES = "sizes_detector.tcl"


def problems(cell, netlist, sizes):
    return sizecheck.check(cell, CASES / netlist, CASES / sizes)


@pytest.mark.parametrize("cell, netlist, sizes", [
    ("trim_dac", "good.spice", DAC_SIZES),
    ("trim_dac", "good_sim.spice", DAC_SIZES),
    ("trim_dac", "width_within.spice", DAC_SIZES),
    ("ed_core", "core_good.spice", SLICE_SIZES),
    ("ed_core", "core_width_within.spice", SLICE_SIZES),
    ("ed_bias", "bias_good.spice", SLICE_SIZES),
])
def test_case_passes(cell, netlist, sizes):
    assert problems(cell, netlist, sizes) == []


@pytest.mark.parametrize("cell, netlist, sizes, device, words", [
    ("trim_dac", "width_off.spice", DAC_SIZES, "MU3", ["W=1.26000139", "dac_w_bit3"]),
    ("trim_dac", "missing_device.spice", DAC_SIZES, "MP3", ["missing"]),
    ("trim_dac", "extra_device.spice", DAC_SIZES, "MU6", ["extra", "doc/trim_dac.md"]),
    ("trim_dac", "m_off.spice", DAC_SIZES, "MU4", ["m=8", "16"]),
    ("trim_dac", "mult_only.spice", DAC_SIZES, "MR", ["no m="]),
    ("trim_dac", "not_literal.spice", DAC_SIZES, "MU0", ["L=dac_l", "not a literal number"]),
    ("trim_dac", "parallel_load.spice", DAC_SIZES, "RP", ["series"]),
    ("trim_dac", "res_width_off.spice", DAC_SIZES, "RP1", ["res_high_po_0p35", "dac_r_w"]),
    ("trim_dac", "res_generic.spice", DAC_SIZES, "RN2", ["expected sky130_fd_pr__res_high_po_<width>"]),
    ("ed_core", "core_width_off.spice", SLICE_SIZES, "M1", ["W=64.0000704", "core_m1_w", "+1.10e-06"]),
    ("ed_bias", "bias_length_off.spice", SLICE_SIZES, "MR1", ["L=0.29999967", "core_m1_l", "-1.10e-06"]),
    ("ed_core", "core_missing_device.spice", SLICE_SIZES, "MCB", ["missing"]),
    ("ed_core", "core_extra_device.spice", SLICE_SIZES, "MCC", ["extra", "doc/ed_core.md"]),
    ("ed_bias", "bias_missing_device.spice", SLICE_SIZES, "MPD", ["missing"]),
    ("ed_bias", "bias_extra_device.spice", SLICE_SIZES, "MP3", ["extra", "doc/ed_bias.md"]),
    ("ed_core", "core_nf_off.spice", SLICE_SIZES, "M4", ["nf=1", "expected 2", "core_quad_nf"]),
    ("ed_core", "core_res_width_off.spice", SLICE_SIZES, "RCMN",
     ["res_high_po_0p69", "expected sky130_fd_pr__res_high_po_0p35"]),
    # pick one cell out of a file that holds two, in both orders
    ("ed_core", "slice_core_first.spice", SLICE_SIZES, "MT", ["m=39", "expected 40"]),
    ("ed_core", "slice_bias_first.spice", SLICE_SIZES, "MT", ["m=39", "expected 40"]),
    ("ed_bias", "slice_core_first.spice", SLICE_SIZES, "MIP", ["missing"]),
    ("ed_bias", "slice_bias_first.spice", SLICE_SIZES, "MIP", ["missing"]),
])
def test_case_fails(cell, netlist, sizes, device, words):
    found = problems(cell, netlist, sizes)
    assert len(found) == 1, found
    assert found[0].startswith(device + ":"), found
    for word in words:
        assert word in found[0], found


def test_case_tolerance_is_1e6_relative():
    assert sizecheck.RTOL == 1e-6
    assert sizecheck.close(1.26 * (1 + 0.9e-6), 1.26)
    assert not sizecheck.close(1.26 * (1 + 1.1e-6), 1.26)
    assert not sizecheck.close(1.26 * (1 - 1.1e-6), 1.26)


@pytest.mark.parametrize("cell, netlist, sizes, words", [
    ("trim_dac", "good.spice", "sizes_garbled.tcl", ["sizes_garbled.tcl:", "dac_sw_l"]),
    ("trim_dac", "good.spice", "sizes_truncated.tcl", ["sizes_truncated.tcl:", "set dac_inv_l"]),
    ("trim_dac", "good.spice", "sizes_missing_name.tcl", ["lacks dac_inv_l"]),
    ("trim_dac", "good.spice", "no_such_sizes.tcl", ["can't read sizes file"]),
    ("trim_dac", "no_such_netlist.spice", DAC_SIZES, ["can't read netlist"]),
    ("trim_dac", "garbled.spice", DAC_SIZES, ["no '.ends'"]),
    ("trim_dac", "sizes.tcl", DAC_SIZES, ["no '.subckt trim_dac' line"]),
    ("trim_dac", "slice_core_first.spice", SLICE_SIZES, ["no '.subckt trim_dac' line"]),
    ("ed_core", "core_good.spice", DAC_SIZES, ["lacks core_"]),
    ("ed_core", "core_good.spice", "sizes_detector_half_nf.tcl", ["core_quad_nf = 2.5", "positive whole number"]),
    ("ed_bias", "core_good.spice", SLICE_SIZES, ["no '.subckt ed_bias' line"]),
    ("wurx_detector", "core_good.spice", SLICE_SIZES, ["no size table for cell 'wurx_detector'"]),
])
def test_case_bad_input(cell, netlist, sizes, words):
    with pytest.raises(sizecheck.InputError) as err:
        problems(cell, netlist, sizes)
    for word in words:
        assert word in str(err.value)


@pytest.mark.parametrize("doc, words", [
    ("doc_no_circuit.md", ["no '## Circuit' section"]),
    ("doc_bad_row.md", ["not a 7-column device row", "MN1"]),
    ("no_such_doc.md", ["can't read"]),
])
def test_case_bad_doc(doc, words):
    with pytest.raises(sizecheck.InputError) as err:
        sizecheck.doc_table(CASES / doc)
    for word in words:
        assert word in str(err.value)


@pytest.mark.parametrize("cells, netlist, sizes, code", [
    (["trim_dac"], "good.spice", DAC_SIZES, 0),
    (["trim_dac"], "width_off.spice", DAC_SIZES, 1),
    (["trim_dac"], "good.spice", "sizes_garbled.tcl", 2),
    (["trim_dac"], "no_such_netlist.spice", DAC_SIZES, 2),
    (["ed_core"], "core_good.spice", SLICE_SIZES, 0),
    (["ed_bias"], "bias_length_off.spice", SLICE_SIZES, 1),
    ([], "core_good.spice", SLICE_SIZES, 2),
    (["ed_core", "ed_bias"], "core_good.spice", SLICE_SIZES, 2),
])
def test_case_cli_exit(cells, netlist, sizes, code):
    args = [a for cell in cells for a in ("--cell", cell)]
    run = subprocess.run([sys.executable, str(ROOT / "scripts/sizecheck.py"), *args,
                          "--netlist", str(CASES / netlist), "--sizes", str(CASES / sizes)],
                         capture_output=True, text=True)
    assert run.returncode == code, run.stdout + run.stderr
