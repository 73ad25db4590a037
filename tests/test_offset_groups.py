"""Offset by device group"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/offset_groups"

_spec = importlib.util.spec_from_file_location("offset_groups", ROOT / "scripts/offset_groups.py")
groups = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(groups)


def case(name):
    return (CASES / name).read_text()


# Quiet copies of the transistor models

def test_quiet_models_zero_the_live_draw_only():
    text = groups.quiet_models(case("models.spice"))
    heads = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == ["sky130_fd_pr__nfet_01v8_nomm", "sky130_fd_pr__pfet_01v8_nomm"]
    live = [line for line in text.splitlines() if "AGAUSS" in line and not line.lstrip().startswith("*")]
    assert len(live) == 2 and all("0*AGAUSS(0,1.0,1)" in line for line in live)
    assert all("MC_MM_SWITCH" not in line for line in live)
    comments = [line for line in text.splitlines() if line.lstrip().startswith("*") and "AGAUSS" in line]
    assert comments and all("MC_MM_SWITCH*AGAUSS" in line for line in comments)


def test_quiet_models_refuse_two_live_draws():
    with pytest.raises(groups.GroupError, match="expected one mismatch draw, found 2"):
        groups.quiet_models(case("models_two_draws.spice"))


def test_quiet_models_refuse_a_missing_model():
    with pytest.raises(groups.GroupError, match="no subcircuit sky130_fd_pr__pfet_01v8"):
        groups.quiet_models(case("models_no_pfet.spice"))


# Netlist edits

def test_only_keeps_the_group_and_quiets_the_rest():
    text = groups.only(case("slice.spice"), {"ed_core": ["XM3"]})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert " sky130_fd_pr__nfet_01v8 " in lines["XM3"]
    assert " sky130_fd_pr__nfet_01v8_nomm " in lines["XM4"]
    assert " sky130_fd_pr__pfet_01v8_nomm " in lines["XMBA"]
    assert " sky130_fd_pr__nfet_01v8_nomm " in lines["XMU0"]
    assert " sky130_fd_pr__res_high_po_0p35 " in lines["XRCMP"]


def test_only_with_a_star_keeps_the_whole_cell():
    text = groups.only(case("slice.spice"), {"trim_dac": ["*"]})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert " sky130_fd_pr__nfet_01v8 " in lines["XMU0"]
    assert " sky130_fd_pr__nfet_01v8_nomm " in lines["XM3"]


def test_only_without_a_group_changes_nothing():
    assert groups.only(case("slice.spice"), None) == case("slice.spice")


def test_groups_must_name_real_cells_and_devices():
    cells = groups.subcircuits(case("slice.spice"))
    assert cells["ed_core"] == ["XM3", "XM4", "XMBA"]
    groups.check_groups({"quad": {"ed_core": ["XM3", "XM4"]}, "dac": {"trim_dac": ["*"]}}, cells)
    with pytest.raises(groups.GroupError, match="no cell ed_drive"):
        groups.check_groups({"drive": {"ed_drive": ["XMAP"]}}, cells)
    with pytest.raises(groups.GroupError, match="no transistor XM5"):
        groups.check_groups({"quad": {"ed_core": ["XM5"]}}, cells)
    with pytest.raises(groups.GroupError, match="no transistor XRCMP"):
        groups.check_groups({"sense": {"ed_core": ["XRCMP"]}}, cells)


# Kit library section

def test_library_section_writes_absolute_includes():
    text = groups.library_section(case("library.spice"), "/kit", "tt")
    assert ".include /kit/continuous/models_fet.spice" in text
    assert ".param MC_MM_SWITCH=1" in text


def test_library_section_refuses_a_missing_corner():
    with pytest.raises(groups.GroupError, match="no section ss_mm"):
        groups.library_section(case("library.spice"), "/kit", "ss")


def test_library_section_refuses_a_section_without_mismatch():
    with pytest.raises(groups.GroupError, match="does not switch the mismatch on"):
        groups.library_section(case("library.spice"), "/kit", "ff")


# ngspice output

def test_offset_is_read_in_volts():
    assert groups.parse_offset("Doing analysis\nv(out_p)-v(out_n) = -5.401240e-02\n") == pytest.approx(-0.0540124)


@pytest.mark.parametrize("log, message", [
    ("no result here\n", "found 0"),
    ("v(out_p)-v(out_n) = 1e-3\nv(out_p)-v(out_n) = 2e-3\n", "found 2"),
    ("v(out_p)-v(out_n) = 1.2.3\n", "garbled"),
    ("v(out_p)-v(out_n) = nan\n", "offset is nan"),
])
def test_offset_refuses_missing_twice_garbled_or_nan(log, message):
    with pytest.raises(groups.GroupError, match=message):
        groups.parse_offset(log)


# Figures

def test_sigma_by_hand():
    # Mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, over 3 gives sqrt(5 / 3)
    assert groups.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))


def test_sigma_needs_two_samples():
    with pytest.raises(groups.GroupError, match="at least two"):
        groups.sigma([1.0])


@pytest.mark.parametrize("first, second", [("quad", "loads"), ("loads", "quad")])
def test_report_names_the_largest_group_in_either_order(first, second):
    values = {"quad": [0.1, -0.1, 0.05, -0.05], "loads": [0.02, -0.02, 0.01, -0.01]}
    results = {"all": [0.11, -0.11, 0.06, -0.06], first: values[first], second: values[second]}
    assert groups.report(results) == "quad"


def test_report_picks_a_group_just_above_another():
    results = {"all": [0.2, -0.2], "a": [0.1, -0.1], "b": [0.1001, -0.1001]}
    assert groups.report(results) == "b"


def test_cli_refuses_a_missing_netlist(tmp_path, capsys):
    assert groups.main([str(tmp_path / "none.spice"), "--seeds", "2"]) == 1
    assert "can't read netlist" in capsys.readouterr().err


def test_cli_refuses_one_seed(capsys):
    assert groups.main([str(CASES / "slice.spice"), "--seeds", "1"]) == 2
    assert "at least 2" in capsys.readouterr().err
