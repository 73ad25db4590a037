"""Trim DAC sizing script"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sizing" / "size_dac.py"
SLICE_SCRIPT = ROOT / "sizing" / "size_core.py"
BUDGET = ROOT / "sizing" / "dac_budget.toml"
SIZES = ROOT / "design" / "sizes.tcl"

sys.path.insert(0, str(ROOT / "sizing"))
import size_dac  # noqa: E402

SIGMA_GOAL = 0.75 * 0.5 / (4 * math.sqrt(63))


def run_script(*args, script=SCRIPT):
    return subprocess.run([sys.executable, str(script), *args], cwd=ROOT, capture_output=True, text=True)


def candidate(length, sigma, gm_id=10.0):
    return {"l": length, "sigma": sigma, "gm_id": gm_id, "vgs": 0.7}


# Unit length

def test_sigma_limit_from_dnl():
    assert size_dac.unit_sigma_limit(0.5, 4) == pytest.approx(0.5 / (4 * math.sqrt(63)))
    assert size_dac.dnl_at(size_dac.unit_sigma_limit(0.5, 4), 4) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_shortest_passing_length_in_either_order(order):
    rows = [candidate(12, 0.0151), candidate(16, 0.0115), candidate(20, 0.0093)][::order]
    assert size_dac.pick_unit_length(rows, SIGMA_GOAL, 12.0)["l"] == 16


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_sigma_just_past_goal_is_refused(order):
    rows = [candidate(14, SIGMA_GOAL * 1.0001), candidate(16, SIGMA_GOAL * 0.98)][::order]
    assert size_dac.pick_unit_length(rows, SIGMA_GOAL, 12.0)["l"] == 16


def test_sigma_at_goal_is_accepted():
    rows = [candidate(14, SIGMA_GOAL), candidate(16, SIGMA_GOAL * 0.9)]
    assert size_dac.pick_unit_length(rows, SIGMA_GOAL, 12.0)["l"] == 14


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_gm_id_just_past_limit_is_refused(order):
    rows = [candidate(10, 0.009, gm_id=12.001), candidate(12, 0.009, gm_id=12.0)][::order]
    assert size_dac.pick_unit_length(rows, SIGMA_GOAL, 12.0)["l"] == 12


def test_no_length_meets_the_limits():
    rows = [candidate(18, SIGMA_GOAL * 1.01), candidate(20, 0.005, gm_id=12.5)]
    with pytest.raises(size_dac.SizingError, match="no unit length"):
        size_dac.pick_unit_length(rows, SIGMA_GOAL, 12.0)


# Load resistor

FITS = {"tt": (278.0, 230.0), "ss_hot": (313.0, 269.0), "ff_cold": (242.0, 192.0)}


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_segment_sized_at_the_highest_resistance(order):
    fits = dict(list(FITS.items())[::order])
    length, worst = size_dac.pick_segment_length(fits, 2000.0, 2, 0.5)
    assert worst == "ss_hot"
    assert length == pytest.approx(math.floor((1000.0 - 313.0) / 269.0 * 100) / 100)
    for r0, slope in fits.values():
        assert 2 * (r0 + slope * length) <= 2000.0
    assert 2 * (313.0 + 269.0 * (length + 0.01)) > 2000.0


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_worst_corner_by_resistance_not_by_slope(order):
    # A larger contact head with a smaller slope still sets the length
    fits = dict([("head", (600.0, 200.0)), ("body", (250.0, 260.0))][::order])
    length, worst = size_dac.pick_segment_length(fits, 2000.0, 2, 0.5)
    assert worst == "head"
    assert length == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_segment_sized_at_the_corner_with_the_largest_trim_gain(order):
    # The same resistor at both corners, so the corner with the smaller limit sets the length
    fits = dict([("tt", (278.0, 230.0)), ("fs", (278.0, 230.0))][::order])
    limits = dict([("tt", 2400.0), ("fs", 2200.0)][::order])
    length, worst = size_dac.pick_segment_length(fits, limits, 2, 0.5)
    assert worst == "fs"
    assert length == pytest.approx(math.floor((1100.0 - 278.0) / 230.0 * 100) / 100)


def test_corner_gtrim_falls_back_to_the_design_figure():
    budget = {"trim": {"gtrim": 6.0}, "corners": {"tt": {"gtrim": 5.07}, "ss_hot": {}}}
    assert size_dac.corner_gtrim(budget) == {"tt": 5.07, "ss_hot": 6.0}


@pytest.mark.parametrize("value", ["0", "-1.0", "\"five\""])
def test_corner_gtrim_must_be_positive(tmp_path, value):
    text = (ROOT / "sizing/dac_budget.toml").read_text().replace("gtrim = 5.07", f"gtrim = {value}")
    path = tmp_path / "budget.toml"
    path.write_text(text)
    with pytest.raises(size_dac.BudgetError, match="tt.gtrim"):
        size_dac.load_budget(path)


def test_segment_below_kit_minimum_is_refused():
    with pytest.raises(size_dac.SizingError, match="below the 0.5 um minimum"):
        size_dac.pick_segment_length({"tt": (278.0, 230.0)}, 2 * (278.0 + 230.0 * 0.49), 2, 0.5)


def test_fit_of_a_segment_line():
    r0, slope = size_dac.fit_segment([2.0, 6.0], [278.0 + 2 * 230.0, 278.0 + 6 * 230.0])
    assert (r0, slope) == (pytest.approx(278.0), pytest.approx(230.0))
    with pytest.raises(size_dac.SizingError, match="no positive slope"):
        size_dac.fit_segment([2.0, 6.0], [700.0, 700.0])


# Output step, current and well drop

def test_output_step_from_rdac():
    assert size_dac.output_step_mv(6.0, 0.25, 2166.6667) == pytest.approx(6.5, rel=1e-6)


def test_step_at_limit_passes():
    size_dac.check_steps({"tt": 5.3, "ss_hot": 6.5}, 6.5)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_step_just_past_limit_fails(order):
    steps = dict([("tt", 5.3), ("ss_hot", 6.5001)][::order])
    with pytest.raises(size_dac.SizingError, match="ss_hot 6.500 mV"):
        size_dac.check_steps(steps, 6.5)


def test_dac_current_counts_every_unit():
    assert size_dac.dac_current_ua(0.25, 4) == pytest.approx(17.0)
    size_dac.check_current(20.0, 20.0)


def test_dac_current_just_past_budget_fails():
    with pytest.raises(size_dac.SizingError, match="above its 20.0 uA budget"):
        size_dac.check_current(size_dac.dac_current_ua(0.2942, 4), 20.0)


def test_well_drop_must_stay_below_limit():
    size_dac.check_drops({"largest": 99.99}, 100.0)
    with pytest.raises(size_dac.SizingError, match="largest 100.00 mV"):
        size_dac.check_drops({"common mode": 50.0, "largest": 100.0}, 100.0)


def test_dissertation_figures_do_not_reconcile():
    weights, total_ua, diff_mv = size_dac.dissertation_recomputed(5.0, 2.2)
    assert weights == 15.75
    assert total_ua == pytest.approx(78.75)
    assert diff_mv == pytest.approx(173.25)


# Kit sections

def test_device_section_takes_other_res_cap_files():
    sections = {
        "ss": [".param corner_factor=1", ".include continuous/parameters_fet_ss.spice",
               ".include continuous/parameters_res_nom.spice", ".include continuous/parameters_cap_nom.spice",
               ".include continuous/models_resistors.spice", ".include rescap/res_typical__cap_typical.spice"],
        "hh": [".param corner_factor=1", ".include continuous/parameters_fet_tt.spice",
               ".include continuous/parameters_res_high.spice", ".include continuous/parameters_cap_high.spice",
               ".include continuous/models_resistors.spice", ".include rescap/res_high__cap_high.spice"],
    }
    lines = size_dac.compose_section(sections, "ss", "hh", Path("/kit"))
    assert lines == [".param corner_factor=1", '.include "/kit/continuous/parameters_fet_ss.spice"',
                     '.include "/kit/continuous/parameters_res_high.spice"',
                     '.include "/kit/continuous/parameters_cap_high.spice"',
                     '.include "/kit/continuous/models_resistors.spice"',
                     '.include "/kit/rescap/res_high__cap_high.spice"']
    with pytest.raises(size_dac.SizingError, match="no section 'xx'"):
        size_dac.compose_section(sections, "ss", "xx", Path("/kit"))


# Sizes file

def test_sizes_text_format():
    text = size_dac.sizes_text({"dac_iu_ua": 0.25, "dac_l": 16, "dac_w_bit0": 1.0, "dac_r_l": 2.66})
    assert text == size_dac.SIZES_HEADER + "set dac_iu_ua 0.25\nset dac_l 16\nset dac_w_bit0 1.0\nset dac_r_l 2.66\n"
    assert SIZES.read_text().startswith(size_dac.SIZES_HEADER)


# Budget file

def test_budget_loads():
    budget = size_dac.load_budget(BUDGET)
    assert budget["kit"] == "sky130"
    assert budget["trim"]["gtrim"] == 6.0
    assert set(budget["corners"]) == {"tt", "ss_hot", "ff_cold", "fs", "sf"}


def test_nokit_is_refused():
    result = run_script("--budget", str(CASES / "sizing_nokit.toml"))
    assert result.returncode != 0
    assert "'nokit'" in result.stderr and "sky130" in result.stderr
    assert "Sizes file" not in result.stdout


def test_missing_budget_fails():
    result = run_script("--budget", str(CASES / "sizing_missing.toml"))
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_garbled_budget_fails():
    result = run_script("--budget", str(CASES / "sizing_garbled.toml"))
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("gtrim = 6.0", "", "lacks trim.gtrim"),
    ("w = 1.0\n", "w = 0.8\n", "below unit.w_min"),
    ("lengths = [8, 10, 12, 14, 16, 18, 20]", 'lengths = "16"', "unit.lengths"),
    ('devices = "ss"', "devices = 3", "ss_hot.devices"),
])
def test_incomplete_budget_fails(tmp_path, old, new, message):
    text = BUDGET.read_text()
    assert old in text
    path = tmp_path / "budget.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(size_dac.BudgetError, match=message):
        size_dac.load_budget(path)


# ngspice failures

def test_ngspice_error_is_reported(tmp_path):
    library = tmp_path / "kit.lib"
    library.write_text(".lib tt\n.param corner_factor=1\n.endl tt\n")
    sim = size_dac.Ngspice(tmp_path, library)
    with pytest.raises(size_dac.SizingError, match="ngspice failed on broken"):
        sim.run("broken", "* broken\nx1 a 0 no_such_subckt\n.op\n.end\n")


def test_unreadable_results_are_reported(tmp_path):
    with pytest.raises(size_dac.SizingError, match="wrote no results"):
        size_dac.Ngspice.values(tmp_path / "absent.raw", ["v(a)"])
    garbage = tmp_path / "garbage.raw"
    garbage.write_text("not a raw file\n")
    with pytest.raises(size_dac.SizingError, match="garbage.raw"):
        size_dac.Ngspice.values(garbage, ["v(a)"])


@pytest.mark.parametrize("script", [SCRIPT, SLICE_SCRIPT], ids=["dac", "slice"])
def test_nokit_dac_budget_is_refused_by_either_script(script):
    result = run_script("--budget" if script == SCRIPT else "--dac-budget", str(CASES / "sizing_nokit.toml"),
                        script=script)
    assert result.returncode != 0
    assert "'nokit'" in result.stderr


# Full run of the slice, about 90 s with ngspice and the kit

def test_full_run_reproduces_sizes_file():
    print("running sizing/size_core.py, about 90 s")
    result = run_script(script=SLICE_SCRIPT)
    assert result.returncode == 0, result.stderr
    printed = result.stdout.split("\nSizes file\n", 1)[1]
    printed = printed[:printed.index("\nDone in ")] + "\n"
    assert printed == SIZES.read_text()
    for row in ("unit sigma", "DNL at 4 sigma", "output step at ss_hot", "largest drop 64 Iu Rdac", "78.75 uA",
                "Acv x BW at ss_hot", "output offset sigma at tt", "supply with the DAC at tt",
                "M1 gate node Rb (Cc + gate)", "Trim gain against the DAC budget's figure of each corner",
                "headroom above Vdsat (least, ", "coupler gate above well (least, ",
                "cosine of drive lag less na lag at tt", "cosine of drive lag less na lag at ss_hot",
                "tail and drive at tt, review R27", "total with the DAC at tt, review R27",
                "quad figure of 12/0.35 over the least", "offset sigma at tt over the signal at ss_hot"):
        assert row in result.stdout
    for table in ("Headroom |Vds| - |Vdsat|", "Coupler gate less well", "Quad drive at 405 MHz",
                  "Current by branch at tt", "Quad offset-to-signal figure at tt", "Untrimmed output offset at tt"):
        assert table in result.stdout
