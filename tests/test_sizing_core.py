"""Core and bias sizing script"""

import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sizing" / "size_core.py"
BUDGET = ROOT / "sizing" / "core_budget.toml"
DAC_BUDGET = ROOT / "sizing" / "dac_budget.toml"

sys.path.insert(0, str(ROOT / "sizing"))
import size_core  # noqa: E402
import size_dac  # noqa: E402

CORNERS = size_dac.load_budget(DAC_BUDGET)["corners"]


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True)


def budget():
    return size_core.load_budget(BUDGET, CORNERS)


# Budget file

def test_budget_reads_back_as_written():
    raw = tomllib.loads(BUDGET.read_text())
    loaded = budget()
    for table in ("design", "fixed"):
        print(f"comparing [{table}] with the file")
        assert loaded[table] == {key: entry["value"] for key, entry in raw[table].items()}
        assert loaded[f"{table}_reasons"] == {key: entry["reason"].strip() for key, entry in raw[table].items()}
    assert loaded["roles"] == {role: raw["corners"][role] for role in size_core.ROLE_SCHEMA}
    assert set(loaded["fixed"]) | size_core.DERIVED == set(size_core.SIZE_ORDER)


@pytest.mark.parametrize("table, key", [("design", "tail_ua"), ("fixed", "core_load_w"), ("fixed", "core_load_nf")])
def test_budget_edit_reaches_the_loader(tmp_path, table, key):
    before = budget()
    old = before[table][key]
    new = old * 2
    entry = re.compile(rf"^({key} = {{ value = )([^,]+),", re.MULTILINE)
    text = BUDGET.read_text()
    assert len(entry.findall(text)) == 1
    path = tmp_path / "budget.toml"
    path.write_text(entry.sub(lambda match: f"{match.group(1)}{new!r},", text))

    print(f"loading a copy with {table}.{key} changed from {old!r} to {new!r}")
    after = size_core.load_budget(path, CORNERS)
    assert after[table][key] == new
    assert type(after[table][key]) is type(old)
    after[table][key] = old
    assert after[table] == before[table]


def test_budget_role_edit_reaches_the_loader(tmp_path):
    before = budget()
    other = next(corner for corner in CORNERS if corner not in before["roles"].values())
    text = BUDGET.read_text()
    line = f'gain = "{before["roles"]["gain"]}"'
    assert text.count(line) == 1
    path = tmp_path / "budget.toml"
    path.write_text(text.replace(line, f'gain = "{other}"'))

    print(f"loading a copy with the gain corner moved to {other}")
    assert size_core.load_budget(path, CORNERS)["roles"] == dict(before["roles"], gain=other)


def test_netlist_uses_exactly_the_core_sizes():
    used = {item for cell in (size_core.draw_detector.CORE, size_core.draw_detector.BIAS)
            for device in size_core.devices(cell) for item in (device.w, device.l, device.nf, device.m)
            if isinstance(item, str)}
    assert used == set(size_core.SIZE_ORDER)


def test_nominal_corner_must_run_at_the_current_limit_supply(tmp_path):
    path = tmp_path / "budget.toml"
    path.write_text(BUDGET.read_text().replace("current_vdd = 1.8", "current_vdd = 1.62"))
    dac = size_dac.load_budget(DAC_BUDGET)
    with pytest.raises(size_core.BudgetError, match="not at the 1.62 V"):
        size_core.check_corners(size_core.load_budget(path, CORNERS), dac)
    size_core.check_corners(budget(), dac)


def test_nokit_is_refused():
    result = run_script("--budget", str(CASES / "sizing_core_nokit.toml"))
    assert result.returncode != 0
    assert "'nokit'" in result.stderr and "sky130" in result.stderr
    assert "Sizes file" not in result.stdout


def test_missing_budget_fails():
    result = run_script("--budget", str(CASES / "sizing_core_missing.toml"))
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_garbled_budget_fails():
    result = run_script("--budget", str(CASES / "sizing_core_garbled.toml"))
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("tail_ua = { value = 270.0,", "tail_ua = { value = -270.0,", "design.tail_ua"),
    ('core_m1_w = { value = 80, reason = "input pair in moderate inversion near 1.6 uA/um, for gm1 per tail current" }\n',
     "", "lacks fixed.core_m1_w"),
    ('reason = "input pair fingers, 5 um each"', 'reason = " "', "core_m1_nf has no reason"),
    ("core_m1_nf = { value = 16,", "core_m1_nf = { value = 16.5,", "fixed.core_m1_nf"),
    ("bias_pref_m = { value = 2,", "bias_pref_m = { value = 2.5,", "fixed.bias_pref_m"),
    ("bias_pref_m = { value = 2,", "bias_pref_m = { value = 0,", "fixed.bias_pref_m"),
    ("bias_pref_m = { value = 2,", "bias_pref_n = { value = 2,", "lacks fixed.bias_pref_m"),
    ("[fixed]\n", "[fixed]\ncore_tail_m = { value = 52, reason = \"by hand\" }\n", "unknown entries: core_tail_m"),
    ('gain = "ss_hot"', 'gain = "ss_cold"', "'ss_cold'"),
    ("gate_tau_ns = 25.0", "gate_tau_ns = 35.01", "above the 35 ns"),
    ("seeds = 40", "seeds = 0", "mismatch.seeds"),
    ("offset_mv = 52.0\n", "", "lacks limits.offset_mv"),
])
def test_incomplete_budget_fails(tmp_path, old, new, message):
    text = BUDGET.read_text()
    assert old in text
    path = tmp_path / "budget.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(size_core.BudgetError, match=message):
        size_core.load_budget(path, CORNERS)


def test_tau_at_the_settling_limit_is_accepted(tmp_path):
    path = tmp_path / "budget.toml"
    path.write_text(BUDGET.read_text().replace("gate_tau_ns = 25.0", "gate_tau_ns = 35"))
    assert size_core.load_budget(path, CORNERS)["targets"]["gate_tau_ns"] == 35


# Units and replicas

def test_replica_width_by_hand():
    # 80 um carrying 135 uA, copied at 5 uA: 80 * 5 / 135 = 2.963 um
    assert size_core.replica_width(80, 135.0, 5.0, "M1 replica") == 2.96
    # 32 um at L 4 carrying 14.7 uA: 32 * 5 / 14.7 = 10.884 um
    assert size_core.replica_width(32, 14.7, 5.0, "load replica") == 10.88


def test_replica_width_just_below_minimum_fails():
    assert size_core.replica_width(4.2, 50.0, 5.0, "copy") == 0.42
    with pytest.raises(size_core.SizingError, match="copy of 0.41 um is below the 0.42 um minimum"):
        size_core.replica_width(4.2, 51.5, 5.0, "copy")


def test_unit_count_rounds_to_nearest():
    assert size_core.unit_count(270.0, 5.0, "tail") == 54
    assert size_core.unit_count(272.49, 5.0, "tail") == 54
    assert size_core.unit_count(272.5, 5.0, "tail") == 55
    assert size_core.unit_count(267.5, 5.0, "tail") == 54
    assert size_core.unit_count(267.49, 5.0, "tail") == 53
    assert size_core.unit_count(2.5, 5.0, "tail") == 1
    with pytest.raises(size_core.SizingError, match="less than half a unit"):
        size_core.unit_count(2.4, 5.0, "tail")


def test_control_units_round_up():
    # 0.25 * 128.47 / 5 = 6.42 units of 5 uA, so 7
    assert size_core.control_units(0.25, 128.47, 5.0) == 7
    # Exactly 6 units need no seventh, and exactly 7 no eighth
    assert size_core.control_units(0.25, 120.0, 5.0) == 6
    assert size_core.control_units(0.25, 120.001, 5.0) == 7
    assert size_core.control_units(0.25, 140.0, 5.0) == 7
    assert size_core.control_units(0.25, 140.001, 5.0) == 8
    with pytest.raises(size_core.SizingError, match="no control unit"):
        size_core.control_units(0.0, 121.71, 2.5)


def test_bleed_units_by_hand():
    # 128.47 - 15.14 - 7 * 5 = 78.33 uA, 16 units of 5 uA
    assert size_core.bleed_units(128.47, 15.14, 35.0, 5.0) == 16
    # Just past either half unit: 82.51 uA gives 17 units and 77.49 uA gives 15
    assert size_core.bleed_units(132.63, 15.14, 35.0, 5.0) == 16
    assert size_core.bleed_units(132.65, 15.14, 35.0, 5.0) == 17
    assert size_core.bleed_units(127.65, 15.14, 35.0, 5.0) == 16
    assert size_core.bleed_units(127.63, 15.14, 35.0, 5.0) == 15


def test_bleed_just_below_half_a_unit_fails():
    assert size_core.bleed_units(50.0, 15.0, 32.5, 5.0) == 1
    with pytest.raises(size_core.SizingError, match="less than half a bleed unit"):
        size_core.bleed_units(49.99, 15.0, 32.5, 5.0)


def test_bleed_split_and_switch_copy():
    loaded = budget()
    sizes = dict(loaded["fixed"])
    ctl, bleed, control_unit = size_core.bleed_split(loaded, sizes, 128.47, 15.14)
    # MD carries 2 units, 10 uA, shared by its 2 control units
    assert (ctl, bleed, control_unit) == (7, 16, 5.0)
    sizes.update({"core_ctl_m": ctl, "core_bleed_m": bleed})
    width, switch_ua, copy_ua = size_core.rep_switch(loaded, sizes, 0.808, control_unit)
    # 2 * (16 * 5 + 7 * 5) + 10 = 240 uA through MBS, 2 * 5 + 5 + 5 + 0.808 uA through its copy
    assert switch_ua == 240.0
    assert copy_ua == pytest.approx(20.808)
    # 100 * 20.808 / 240 = 8.67 um
    assert width == 8.67


def test_control_unit_follows_the_md_current():
    loaded = budget()
    sizes = {**loaded["fixed"], "core_cmfb_tail_m": 1}
    # One unit in MD gives 2.5 uA control units: 0.25 * 128.47 / 2.5 = 12.85, so 13
    ctl, bleed, control_unit = size_core.bleed_split(loaded, sizes, 128.47, 15.14)
    assert (ctl, bleed, control_unit) == (13, 16, 2.5)
    sizes = {**loaded["fixed"], "core_cmfb_tail_m": 3}
    # 15 uA in MD gives 7.5 uA units: 0.25 * 128.47 / 7.5 = 4.28, so 5 (37.5 uA)
    assert size_core.bleed_split(loaded, sizes, 128.47, 15.14) == (5, 15, 7.5)


def test_switch_copy_follows_the_pbias_reference():
    loaded = budget()
    sizes = {**loaded["fixed"], "core_ctl_m": 7, "core_bleed_m": 16}
    # One unit in MPR takes 5 uA from the copy: 15.808 uA, 100 * 15.808 / 240 = 6.59 um
    width, _, copy_ua = size_core.rep_switch(loaded, {**sizes, "bias_pref_m": 1}, 0.808, 5.0)
    assert copy_ua == pytest.approx(15.808)
    assert width == 6.59
    width, _, copy_ua = size_core.rep_switch(loaded, {**sizes, "bias_pref_m": 3}, 0.808, 5.0)
    assert copy_ua == pytest.approx(25.808)
    assert width == 10.75


def test_switch_copy_just_below_minimum_fails():
    loaded = budget()
    sizes = {**loaded["fixed"], "core_ctl_m": 7, "core_bleed_m": 16, "core_bleed_sw_w": 5}
    # 5 * 20.16 / 240 = 0.42 um
    assert size_core.rep_switch(loaded, sizes, 0.16, 5.0)[0] == 0.42
    with pytest.raises(size_core.SizingError, match="bleed switch copy of 0.41 um"):
        size_core.rep_switch(loaded, {**sizes, "core_bleed_sw_w": 4.9}, 0.16, 5.0)


# Resistor lengths

FIT_TT = (963.3, 994.94)


def test_resistor_length_by_hand():
    # RT: 0.25 V at 10 uA is 25 kOhm, (25000 - 963.3) / 994.94 = 24.16 um
    assert size_core.length_for(0.25 / 10e-6, FIT_TT, 1.0, "RT") == 24
    # RD: 0.25 V at 5 uA is 50 kOhm, (50000 - 963.3) / 994.94 = 49.29 um
    assert size_core.length_for(0.25 / 5e-6, FIT_TT, 1.0, "RD") == 49


def test_resistor_below_minimum_fails():
    assert size_core.length_for(963.3 + 0.5 * 994.94, FIT_TT, 1.0, "R") == 1
    with pytest.raises(size_core.SizingError, match="below the 1 um minimum"):
        size_core.length_for(963.3 + 0.49 * 994.94, FIT_TT, 1.0, "R")


def test_static_sizes_by_hand():
    loaded = budget()
    sizes = dict(loaded["fixed"])
    fit = FIT_TT
    passives = {corner: {"fit": fit, "cacc": 7.3e-15} for corner in CORNERS}
    flat = {"density": [0.01, 10.0], "cgg": [1.2e-15, 1.2e-15]}
    tables = {(corner, "nfet", length): flat for corner in loaded["table_corners"]
              for length in (sizes["core_m1_l"], sizes["core_quad_l"])}
    derived, caps, _ = size_core.derive_static(loaded, sizes, passives, tables, 1.8)
    assert derived["core_tail_m"] == 54
    assert derived["bias_m1_rep_w"] == 2.96
    assert derived["bias_quad_rep_w"] == 19.73
    assert derived["bias_load_rep_w"] == 10.88
    assert derived["bias_rt_l"] == 24
    assert derived["bias_rd_l"] == 49
    # 1.8 V / 5 uA = 360 kOhm, split 0.3333 and 0.6667: 120 kOhm and 240 kOhm
    assert derived["bias_vref_top_l"] == round((0.3333 * 360e3 - 963.3) / 994.94)
    assert derived["bias_vref_bot_l"] == round((0.6667 * 360e3 - 963.3) / 994.94)
    # Coupler of 200 um2 at 7.3 fF/um2, with M1 (80 um) or two quad gates (29 um) at 1.2 fF/um
    assert caps["tt"]["m1"] == pytest.approx(1.46e-12 + 96e-15)
    assert caps["tt"]["quad"] == pytest.approx(1.46e-12 + 69.6e-15)
    # The M1 node is the larger: 25 ns / 1.556 pF = 16.07 kOhm, (16067 - 963.3) / 994.94 = 15.2 um
    assert derived["core_rb_l"] == 15


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_rb_set_by_the_slowest_corner(order):
    fits = dict([("tt", (963.3, 994.94)), ("ss_hot", (1069.0, 1132.5))][::order])
    caps = {"tt": 1.55e-12, "ss_hot": 1.53e-12}
    length, worst = size_core.pick_rb_length(fits, caps, 35e-9, 1.0)
    assert worst == "ss_hot"
    assert length == math.floor((35e-9 / 1.53e-12 - 1069.0) / 1132.5)
    assert (1069.0 + 1132.5 * length) * 1.53e-12 <= 35e-9
    assert (1069.0 + 1132.5 * (length + 1)) * 1.53e-12 > 35e-9


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_rb_set_by_capacitance_not_by_resistance(order):
    fits = {"a": (1000.0, 1000.0), "b": (1000.0, 1100.0)}
    caps = dict([("a", 2.0e-12), ("b", 1.5e-12)][::order])
    length, worst = size_core.pick_rb_length(fits, caps, 35e-9, 1.0)
    assert worst == "a"
    assert length == 16


def test_rb_below_minimum_fails():
    with pytest.raises(size_core.SizingError, match="below the 1 um minimum"):
        size_core.pick_rb_length({"tt": (963.3, 994.94)}, {"tt": 35e-9 / (963.3 + 0.99 * 994.94)}, 35e-9, 1.0)


def test_gate_time_constants_by_hand():
    sizes = {"core_rb_l": 18, "core_cc_w": 10, "core_cc_l": 20}
    passives = {"ss_hot": {"fit": (1069.0, 1132.5), "cacc": 7.173e-15}}
    values = {"cgg_m1": 96e-15, "cgg_q3": 33e-15, "cgg_q6": -33e-15}
    taus = size_core.gate_taus("ss_hot", values, passives, sizes)
    rb = 1069.0 + 18 * 1132.5
    assert taus["g1"] == pytest.approx(rb * (200 * 7.173e-15 + 96e-15))
    assert taus["gq"] == pytest.approx(rb * (200 * 7.173e-15 + 66e-15))


# Small-signal figures

def test_gain_model_by_hand():
    # gm1 2.5 mS, Ro 220 kOhm, quad gm/Id 22, couplers 0.88 and 0.91, pole factor 0.53
    acv = size_core.conversion_gain(2.5e-3, 220e3, 22.0, 0.88, 0.91, 0.53)
    assert acv == pytest.approx(2.5e-3 * 220e3 * 22 / 4 * 0.88 * 0.91 * 0.53)
    assert size_core.gain_db(1000.0, 0.01) == pytest.approx(20.0)


def test_small_signal_figures_by_hand():
    values = {"gm_m1": 2.5e-3, "id_m1": 125e-6, "gm_q": 160e-6, "id_q": 7e-6, "gmb_q": 30e-6, "gds_q": 1e-6,
              "gm_q4": 160e-6, "gmb_q4": 30e-6, "gds_q4": 1e-6, "yna_re": 444e-6, "yna_im": 350e-6,
              "k_m1": 0.88, "k_quad": 0.91, "ro": 220e3, "cout": 90e-15, "gmb_load": 30e-6}
    figure = size_core.small_signal(values, {"temp": 27.0})
    assert figure["gm_id_m1"] == pytest.approx(20.0)
    assert figure["gm_id_quad"] == pytest.approx(160 / 7)
    assert figure["pole_hz"] == pytest.approx(444 / 350 * 405e6)
    pole = 382e-6 * 444e-6 / (444e-6 ** 2 + 350e-6 ** 2)
    assert figure["acv"] == pytest.approx(2.5e-3 * 220e3 * (160 / 7) / 4 * 0.88 * 0.91 * pole)
    assert figure["gtrim"] == pytest.approx(6.6)
    assert figure["n"] == pytest.approx(7 / 160 / size_core.thermal_voltage(27.0))


def test_tone_of_the_wrong_sign_fails():
    assert size_core.tone_db(0.1, 0.01) == pytest.approx(20.0)
    with pytest.raises(size_core.SizingError, match="not a rise of out_p - out_n"):
        size_core.tone_db(-0.1, 0.01)
    with pytest.raises(size_core.SizingError, match="not a rise"):
        size_core.tone_db(0.0, 0.01)


def test_pole_factor_is_the_in_phase_share():
    # G = 444 uS, C = 137 fF at 405 MHz, quad 385 uS
    admittance = complex(444e-6, 2 * math.pi * 405e6 * 137e-15)
    factor = size_core.pole_factor(385e-6, admittance)
    assert factor == pytest.approx(385e-6 * 444e-6 / abs(admittance) ** 2)
    assert 0.5 < factor < 0.6


def test_bandwidth_and_offset_by_hand():
    assert size_core.bandwidth(220e3, 90e-15) == pytest.approx(1 / (2 * math.pi * 220e3 * 90e-15))
    sigma = size_core.offset_sigma(220e3, 160e-6, 1.6e-3, 120e-6, 1.6e-3)
    assert sigma == pytest.approx(220e3 * math.sqrt(2 * (160e-6 * 1.6e-3) ** 2 + (120e-6 * 1.6e-3) ** 2))
    assert 0.09 < sigma < 0.095


def test_pair_sigma_needs_spread():
    assert size_core.pair_sigma([1e-3, -1e-3, 1e-3, -1e-3]) == pytest.approx(math.sqrt(4 / 3) * 1e-3)
    with pytest.raises(size_core.SizingError, match="no mismatch"):
        size_core.pair_sigma([1e-3, 1e-3, 1e-3])
    with pytest.raises(size_core.SizingError, match="at least two"):
        size_core.pair_sigma([1e-3])
    with pytest.raises(size_core.SizingError, match="at least two"):
        size_core.pair_sigma([1e-3, float("nan")])


def test_interpolation_outside_the_table_fails():
    densities, values = [0.01, 0.1, 1.0], [25.0, 23.0, 19.0]
    assert size_core.interpolate(densities, values, 0.1, "quad") == pytest.approx(23.0)
    assert size_core.interpolate(densities, values, math.sqrt(0.1), "quad") == pytest.approx(21.0)
    with pytest.raises(size_core.SizingError, match="outside the table"):
        size_core.interpolate(densities, values, 1.001, "quad")


def test_thermal_voltage():
    assert size_core.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


# Budget rows

def test_upper_limit_just_past_is_unmet():
    assert size_core.row("offset", 52.0, 52.0, "mV", 1)[-1] == "met"
    assert size_core.row("offset", 52.01, 52.0, "mV", 1)[-1] == "unmet"


def test_lower_limit_just_past_is_unmet():
    assert size_core.row("product", 5.2, 5.2, "GHz/V", 2, True)[-1] == "met"
    assert size_core.row("product", 5.199, 5.2, "GHz/V", 2, True)[-1] == "unmet"
    assert "-0.001" in size_core.row("product", 5.199, 5.2, "GHz/V", 3, True)[3]


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_worst_in_either_order(order):
    values = dict([("tt", 6.64), ("ff_cold", 6.73), ("ss_hot", 3.05)][::order])
    assert size_core.worst(values) == ("ff_cold", 6.73)
    assert size_core.worst(values, lowest=True) == ("ss_hot", 3.05)


# Netlist and sizes file

def test_device_lines_carry_mult():
    sizes = dict(budget()["fixed"])
    sizes.update({"core_tail_m": 54, "core_bleed_m": 16, "core_ctl_m": 7, "core_rb_l": 12,
                  "bias_rep_sw_w": 7.3, "bias_quad_rep_w": 20, "bias_m1_rep_w": 3.3, "bias_load_rep_w": 10.88,
                  "bias_rd_l": 48, "bias_rt_l": 24, "bias_vref_top_l": 130, "bias_vref_bot_l": 260})
    lines = size_core.slice_netlist(sizes)
    assert lines[0] == ".subckt ed_core " + size_core.CORE_PORTS
    assert "XMT ts nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=54 m=54" in lines
    assert "XMTA ta nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=2 m=2" in lines
    assert "XMN1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=2 m=2" in lines
    assert "XMPR pbias pbias pbs vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 mult=2 m=2" in lines
    assert "XMP1 vb1 pbias pbs vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1" in lines
    assert "XM1 na g1p tail vss sky130_fd_pr__nfet_01v8 L=0.25 W=80 nf=16 mult=1 m=1" in lines
    assert "XRB1P vb1 g1p vss sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1" in lines
    assert "XMPRS pbs vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.3 nf=1 mult=1 m=1" in lines
    assert lines.count(".ends") == 2


def test_sizes_file_is_read_as_written(tmp_path):
    path = tmp_path / "sizes.tcl"
    path.write_text("# Slice sizes\nset core_rb_l 13\nset bias_m1_rep_w 3.08\n\nputs done\n")
    assert size_core.read_sizes_file(path) == {"core_rb_l": "13", "bias_m1_rep_w": "3.08"}


def test_committed_sizes_hold_every_core_size():
    sizes = size_core.read_sizes_file(ROOT / "design" / "sizes.tcl")
    assert set(size_core.SIZE_ORDER) <= set(sizes)


def test_changes_list_added_moved_and_dropped():
    old = {"core_rb_l": "12", "bias_rt_l": "24", "core_gone": "1"}
    new = {"core_rb_l": 18, "bias_rt_l": 24, "core_new": 3.08}
    assert size_core.changes(old, new) == [["core_rb_l", "12", "18"], ["core_new", "", "3.08"],
                                           ["core_gone", "1", ""]]
