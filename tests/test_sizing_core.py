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
    used = {item for cell in (size_core.draw_detector.CORE, size_core.draw_detector.BIAS, size_core.draw_detector.DRIVE)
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
    ("tail_ua = { value = 140.0,", "tail_ua = { value = -140.0,", "design.tail_ua"),
    ('core_m1_w = { value = 80, reason = "input pair in moderate inversion near 0.9 uA/um, for gm1 per tail current" }\n',
     "", "lacks fixed.core_m1_w"),
    ("quad_copy_ua = { value = 7.35,", "quad_copy_ua = { value = 0,", "design.quad_copy_ua"),
    ("drive_tail_m = { value = 24,", "drive_tail_m = { value = 24.5,", "fixed.drive_tail_m"),
    ("[fixed]\n", "[fixed]\nbias_rd_l = { value = 80, reason = \"by hand\" }\n", "unknown entries: bias_rd_l"),
    ("headroom_mv = 50.0\n", "", "lacks limits.headroom_mv"),
    ("drive_cosine = 0.9", "drive_cosine = 1.5", "limits.drive_cosine"),
    ("offset_ratio = 0.34", 'offset_ratio = "0.34"', "limits.offset_ratio"),
    ("widths = [6.0, 8.0, 12.0, 16.0, 24.0]", "widths = [12.0]", "quad_sweep.widths"),
    ("[crossings.ss_cold]", "[crossings.tt]", "'tt' has the name of a corner"),
    ('res_cap = "ll"', 'res_cap = 2', "ss_low_rc.res_cap"),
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
    # 66.84 - 7.45 - 7 * 5 = 24.39 uA, 4.88 units of 5 uA, up to 6
    assert size_core.bleed_units(66.84, 7.45, 35.0, 5.0) == 6
    # Exactly 4 and 6 units need no more, and just past either takes the next even count
    assert size_core.bleed_units(62.45, 7.45, 35.0, 5.0) == 4
    assert size_core.bleed_units(62.46, 7.45, 35.0, 5.0) == 6
    assert size_core.bleed_units(72.45, 7.45, 35.0, 5.0) == 6
    assert size_core.bleed_units(72.46, 7.45, 35.0, 5.0) == 8


def test_bleed_just_below_half_a_unit_fails():
    assert size_core.bleed_units(50.0, 15.0, 32.5, 5.0) == 2
    with pytest.raises(size_core.SizingError, match="less than half a bleed unit"):
        size_core.bleed_units(49.99, 15.0, 32.5, 5.0)


def test_bleed_split_and_switch_copy():
    loaded = budget()
    sizes = dict(loaded["fixed"])
    ctl, bleed, control_unit = size_core.bleed_split(loaded, sizes, 66.84, 7.45)
    # MD carries 2 units, 10 uA, shared by its 2 control units: 0.5 * 66.84 / 5 = 6.68, so 7
    assert (ctl, bleed, control_unit) == (7, 6, 5.0)
    sizes.update({"core_ctl_m": ctl, "core_bleed_m": bleed})
    width, switch_ua, copy_ua = size_core.rep_switch(loaded, sizes, 0.789, control_unit)
    # 2 * (6 * 5 + 7 * 5) + 10 = 140 uA through MBS, 2 * 5 + 5 + 5 + 0.789 uA through its copy
    assert switch_ua == 140.0
    assert copy_ua == pytest.approx(20.789)
    # 100 * 20.789 / 140 = 14.85 um
    assert width == 14.85


def test_control_unit_follows_the_md_current():
    loaded = budget()
    sizes = {**loaded["fixed"], "core_cmfb_tail_m": 1}
    # One unit in MD gives 2.5 uA control units: 0.5 * 66.84 / 2.5 = 13.37, so 14 (35 uA)
    ctl, bleed, control_unit = size_core.bleed_split(loaded, sizes, 66.84, 7.45)
    assert (ctl, bleed, control_unit) == (14, 6, 2.5)
    sizes = {**loaded["fixed"], "core_cmfb_tail_m": 3}
    # 15 uA in MD gives 7.5 uA units: 0.5 * 66.84 / 7.5 = 4.46, so 5 (37.5 uA), and 21.89 uA of fixed bleeding
    assert size_core.bleed_split(loaded, sizes, 66.84, 7.45) == (5, 6, 7.5)
    # 0.5 * 61.84 / 7.5 = 4.12, so 5 again, and 16.89 uA round up to 4 units
    assert size_core.bleed_split(loaded, sizes, 61.84, 7.45) == (5, 4, 7.5)


def test_switch_copy_follows_the_pbias_reference():
    loaded = budget()
    sizes = {**loaded["fixed"], "core_ctl_m": 7, "core_bleed_m": 6}
    # One unit in MPR takes 5 uA from the copy: 15.789 uA, 100 * 15.789 / 140 = 11.28 um
    width, _, copy_ua = size_core.rep_switch(loaded, {**sizes, "bias_pref_m": 1}, 0.789, 5.0)
    assert copy_ua == pytest.approx(15.789)
    assert width == 11.28
    width, _, copy_ua = size_core.rep_switch(loaded, {**sizes, "bias_pref_m": 3}, 0.789, 5.0)
    assert copy_ua == pytest.approx(25.789)
    assert width == 18.42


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


def test_resistor_at_least_rounds_up():
    # RD: 0.4 V at 5 uA is 80 kOhm, (80000 - 963.3) / 994.94 = 79.44 um, so 80
    assert size_core.length_at_least(0.4 / 5e-6, FIT_TT, 1.0, "RD") == 80
    # A whole length needs no more, and just past it takes the next
    exact = 963.3 + 80 * 994.94
    assert size_core.length_at_least(exact, FIT_TT, 1.0, "RD") == 80
    assert size_core.length_at_least(exact + 1.0, FIT_TT, 1.0, "RD") == 81
    with pytest.raises(size_core.SizingError, match="below the 1 um minimum"):
        size_core.length_at_least(963.3, FIT_TT, 1.0, "RD")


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
    assert derived["core_tail_m"] == 28
    # 12 um x 5 / 7.35 = 8.163 um and 32 um x 5 / 6.867 = 23.2999 um
    assert derived["bias_quad_rep_w"] == 8.16
    assert derived["bias_load_rep_w"] == 23.3
    assert derived["bias_rt_l"] == 24
    assert derived["bias_rd_l"] == 80
    # 1.8 V / 5 uA = 360 kOhm, split 0.3333 and 0.6667: 120 kOhm and 240 kOhm
    assert derived["bias_vref_top_l"] == round((0.3333 * 360e3 - 963.3) / 994.94)
    assert derived["bias_vref_bot_l"] == round((0.6667 * 360e3 - 963.3) / 994.94)
    # Input coupler of 200 um2 at 7.3 fF/um2 with M1 (80 um), quad coupler of 50 um2 with two quad gates
    # (12 um), each gate at 1.2 fF/um
    assert caps["tt"]["m1"] == pytest.approx(1.46e-12 + 96e-15)
    assert caps["tt"]["quad"] == pytest.approx(365e-15 + 28.8e-15)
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
    sizes = {"core_rb_l": 18, "core_cc_w": 10, "core_cc_l": 20, "drive_cq_w": 5, "drive_cq_l": 10}
    passives = {"ss_hot": {"fit": (1069.0, 1132.5), "cacc": 7.173e-15}}
    values = {"cgg_m1": 96e-15, "cgg_q3": 33e-15, "cgg_q6": -33e-15}
    taus = size_core.gate_taus("ss_hot", values, passives, sizes)
    rb = 1069.0 + 18 * 1132.5
    assert taus["g1"] == pytest.approx(rb * (200 * 7.173e-15 + 96e-15))
    assert taus["gq"] == pytest.approx(rb * (50 * 7.173e-15 + 66e-15))


# Small-signal figures

def test_gain_model_by_hand():
    # gm1 2.5 mS, Ro 220 kOhm, quad gm/Id 22, couplers 0.88 and 0.91, pole factor 0.53
    acv = size_core.conversion_gain(2.5e-3, 220e3, 22.0, 0.88, 0.91, 0.53)
    assert acv == pytest.approx(2.5e-3 * 220e3 * 22 / 4 * 0.88 * 0.91 * 0.53)
    assert size_core.gain_db(1000.0, 0.01) == pytest.approx(20.0)


def small_signal_values(drive, na):
    return {"gm_m1": 2.5e-3, "id_m1": 125e-6, "gm_q": 160e-6, "id_q": 7e-6, "gmb_q": 30e-6, "gds_q": 1e-6,
            "gm_q4": 160e-6, "gmb_q4": 30e-6, "gds_q4": 1e-6, "yna_re": 444e-6, "yna_im": 350e-6,
            "k_m1": 0.88, "k_quad": 0.91, "ro": 220e3, "cout": 90e-15, "gmb_load": 30e-6,
            "drive_re": drive.real, "drive_im": drive.imag, "na_re": na.real, "na_im": na.imag}


def test_small_signal_figures_by_hand():
    # A drive without lag and na lagging by the angle of Y(na) give the old model, Re(Gq / Y)
    admittance = complex(444e-6, 350e-6)
    values = small_signal_values(complex(0.91, 0.0), 2.5e-3 * 0.88 / admittance)
    figure = size_core.small_signal(values, {"temp": 27.0})
    assert figure["gm_id_m1"] == pytest.approx(20.0)
    assert figure["gm_id_quad"] == pytest.approx(160 / 7)
    assert figure["pole_hz"] == pytest.approx(444 / 350 * 405e6)
    pole = 382e-6 * 444e-6 / (444e-6 ** 2 + 350e-6 ** 2)
    assert figure["pole_factor"] == pytest.approx(pole)
    assert figure["in_phase"] == pytest.approx(pole)
    assert figure["acv"] == pytest.approx(2.5e-3 * 220e3 * (160 / 7) / 4 * 0.88 * 0.91 * pole)
    assert figure["gtrim"] == pytest.approx(6.6)
    assert figure["n"] == pytest.approx(7 / 160 / size_core.thermal_voltage(27.0))


def test_drive_lag_at_the_na_lag_takes_the_whole_share():
    admittance = complex(444e-6, 350e-6)
    lag = math.atan2(350, 444)
    values = small_signal_values(0.91 * complex(math.cos(lag), -math.sin(lag)), 1 / admittance)
    figure = size_core.small_signal(values, {"temp": 27.0})
    assert figure["phase"]["cosine"] == pytest.approx(1.0)
    assert figure["in_phase"] == pytest.approx(382e-6 / abs(admittance))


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
    with pytest.raises(size_core.SizingError, match="at least two"):
        size_core.pair_sigma([])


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

def test_device_lines_carry_mult_and_diffusion():
    sizes = dict(budget()["fixed"])
    sizes.update({"core_tail_m": 54, "core_bleed_m": 16, "core_ctl_m": 7, "core_rb_l": 12,
                  "bias_quad_rep_w": 20, "bias_load_rep_w": 10.88,
                  "bias_rd_l": 48, "bias_rt_l": 24, "bias_vref_top_l": 130, "bias_vref_bot_l": 260})
    lines = size_core.slice_netlist(sizes)
    print("checking lines of the three cells against scripts/junctions.awk's areas")
    assert lines[0] == ".subckt ed_core " + size_core.CORE_PORTS
    assert ".subckt ed_bias " + size_core.BIAS_PORTS in lines
    assert ".subckt ed_drive " + size_core.DRIVE_PORTS in lines
    assert ("XMT ts nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=54 m=54 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58") in lines
    assert ("XMN1 vcp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 mult=2 m=2 "
            "ad=2.32 as=2.32 pd=16.58 ps=16.58") in lines
    assert ("XMP1 vcn pbias pbs vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58") in lines
    assert ("XM1 da g1p tail vss sky130_fd_pr__nfet_01v8 L=0.25 W=80 nf=16 mult=1 m=1 "
            "ad=11.6 as=13.05 pd=84.64 ps=95.22") in lines
    assert ("XMKNA na vcn da vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 mult=1 m=1 "
            "ad=3.48 as=5.22 pd=25.16 ps=37.74") in lines
    assert ("XMAT asrc pbias ahs vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 mult=24 m=24 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58") in lines
    assert "XRB1P vb1 g1p vss sky130_fd_pr__res_high_po_0p35 L=12 mult=1 m=1" in lines
    assert "XMPRS pbs vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8.67 nf=1 mult=1 m=1 " \
           "ad=2.5143 as=2.5143 pd=17.92 ps=17.92" in lines
    assert lines.count(".ends") == 3


def test_bench_instances_follow_the_ports():
    assert size_core.instance("ed_drive") == "xdrive vdd 0 rf_p rf_n enb pbias gqp gqn ed_drive"
    core = size_core.instance("ed_core").split()
    assert core[0] == "xcore" and core[-1] == "ed_core"
    assert core[1:-1] == [{"vss": "0", "nbias": "ibias"}.get(port, port)
                          for port, _ in size_core.draw_detector.CORE_PORTS]


def test_coupler_nodes_and_device_paths():
    nodes = size_core.COUPLER_NODES
    assert (nodes["cp1_gate"], nodes["cp1_well"]) == ("rf_p", "xcore.g1p")
    assert (nodes["can_gate"], nodes["can_well"]) == ("rf_n", "xdrive.agn")
    assert (nodes["cpq_gate"], nodes["cpq_well"]) == ("gqp", "xdrive.aop")
    assert (nodes["cnq_gate"], nodes["cnq_well"]) == ("gqn", "xdrive.aon")
    assert size_core.device_path("MAP") == ("xdrive.xmap", size_core.PFET)
    assert size_core.device_path("MKNA") == ("xcore.xmkna", size_core.NFET)
    assert size_core.device_path("MPD") == ("xbias.xmpd", size_core.PFET)
    with pytest.raises(size_core.SizingError, match="no cell of the slice holds a device MX9"):
        size_core.device_path("MX9")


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


# Headroom

def test_headroom_by_hand():
    # nMOS, pMOS as the kit reports it, and a quad device whose drain pin is its source
    values = {"m1_vds": 0.1806, "m1_vdsat": 0.0596, "mkpa_vds": 0.6828, "mkpa_vdsat": 0.1448,
              "m3_vds": -0.6214, "m3_vdsat": 0.0531}
    margins = size_core.headroom(values, ["M1", "MKPA", "M3"])
    assert margins["M1"] == pytest.approx(0.1210)
    assert margins["MKPA"] == pytest.approx(0.5380)
    assert margins["M3"] == pytest.approx(0.5683)


def test_headroom_just_past_the_limit_is_unmet():
    at_limit = size_core.headroom({"m1_vds": 0.17, "m1_vdsat": 0.12}, ["M1"])["M1"]
    assert size_core.row("headroom", at_limit * 1e3, 50.0, "mV", 0, True)[-1] == "met"
    past = size_core.headroom({"m1_vds": 0.1699, "m1_vdsat": 0.12}, ["M1"])["M1"]
    assert size_core.row("headroom", past * 1e3, 50.0, "mV", 0, True)[-1] == "unmet"


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_least_headroom_in_either_order(order):
    margins = dict([("tt", dict([("M1", 0.121), ("MKNA", 0.125)][::order])),
                    ("ss_low_rc", dict([("M1", 0.063), ("MKNA", 0.118)][::order])),
                    ("ff_hot", dict([("M1", 0.135), ("MKNA", 0.104)][::order]))][::order])
    assert size_core.least(margins) == ("ss_low_rc", "M1", 0.063)


@pytest.mark.parametrize("values, message", [
    ({"m1_vds": 0.18}, "lacks Vdsat of M1"),
    ({"m1_vdsat": 0.06}, "lacks Vds of M1"),
    ({"m1_vds": "0.18 V", "m1_vdsat": 0.06}, "Vds of M1 is not a number"),
    ({"m1_vds": 0.18, "m1_vdsat": float("nan")}, "Vdsat of M1 is not finite"),
])
def test_headroom_of_a_missing_or_garbled_point_fails(values, message):
    with pytest.raises(size_core.SizingError, match=message):
        size_core.headroom(values, ["M1"])


def test_least_of_nothing_fails():
    with pytest.raises(size_core.SizingError, match="no values"):
        size_core.least({})
    with pytest.raises(size_core.SizingError, match="no values"):
        size_core.least({"tt": {}})


# Couplers

def test_coupler_bias_just_past_the_limit_is_unmet():
    values = {"cpq_gate": 1.334, "cpq_well": 0.834, "cp1_gate": 1.8, "cp1_well": 0.969}
    biases = size_core.coupler_bias(values, ["CPQ", "CP1"])
    assert biases["CPQ"] == pytest.approx(0.5)
    assert biases["CP1"] == pytest.approx(0.831)
    assert size_core.row("coupler", biases["CPQ"], 0.5, "V", 3, True)[-1] == "met"
    past = size_core.coupler_bias({**values, "cpq_well": 0.8341}, ["CPQ"])["CPQ"]
    assert size_core.row("coupler", past, 0.5, "V", 3, True)[-1] == "unmet"


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_least_coupler_bias_in_either_order(order):
    biases = dict([("tt", dict([("CP1", 0.831), ("CPQ", 0.879)][::order])),
                   ("ss_cold", dict([("CP1", 0.639), ("CPQ", 0.920)][::order])),
                   ("ff_hot", dict([("CP1", 0.687), ("CPQ", 0.821)][::order]))][::order])
    assert size_core.least(biases) == ("ss_cold", "CP1", 0.639)


def test_coupler_without_its_well_fails():
    with pytest.raises(size_core.SizingError, match="lacks the well of CNQ"):
        size_core.coupler_bias({"cnq_gate": 1.3}, ["CNQ"])
    with pytest.raises(size_core.SizingError, match="the gate of CNQ is not a number"):
        size_core.coupler_bias({"cnq_gate": None, "cnq_well": 0.8}, ["CNQ"])


# Drive phase

def ratio(magnitude, lag_deg):
    return magnitude * complex(math.cos(math.radians(lag_deg)), -math.sin(math.radians(lag_deg)))


def test_drive_phase_by_hand():
    phase = size_core.drive_phase(ratio(2.515, 41.2), ratio(1.3, 46.6))
    assert phase["gain"] == pytest.approx(2.515)
    assert phase["lag_gate"] == pytest.approx(41.2)
    assert phase["lag_na"] == pytest.approx(46.6)
    assert phase["cosine"] == pytest.approx(math.cos(math.radians(5.4)))
    assert phase["best_lag"] == pytest.approx(45 + 23.3)


@pytest.mark.parametrize("order", [1, -1], ids=["drive_lags_more", "na_lags_more"])
def test_drive_cosine_just_past_the_limit_is_unmet(order):
    # A difference of acos(0.9) = 25.84 degrees either way is the limit
    limit = math.degrees(math.acos(0.9))
    for spread, result in ((limit - 0.01, "met"), (limit + 0.01, "unmet")):
        lags = (45.0 + order * spread, 45.0)
        cosine = size_core.drive_phase(ratio(2.0, lags[0]), ratio(1.0, lags[1]))["cosine"]
        assert size_core.row("cosine", cosine, 0.9, "", 3, True)[-1] == result


def test_drive_phase_wraps_at_half_a_turn():
    phase = size_core.drive_phase(ratio(1.5, 170.0), ratio(1.0, -170.0))
    assert phase["lag_gate"] == pytest.approx(170.0)
    assert phase["lag_na"] == pytest.approx(-170.0)
    assert phase["cosine"] == pytest.approx(math.cos(math.radians(20.0)))


@pytest.mark.parametrize("drive, na", [(0j, 1 + 0j), (1 + 0j, complex("nan")), (complex("inf"), 1 + 0j)])
def test_drive_phase_of_a_garbled_ratio_fails(drive, na):
    with pytest.raises(size_core.SizingError, match="has no phase"):
        size_core.drive_phase(drive, na)


# Current by branch

def branch_values(**change):
    values = {"supply": 284.9e-6, "mt_id": 133.7e-6, "mba_id": 28.6e-6, "mbb_id": 28.6e-6, "mca_id": 30.8e-6,
              "mcb_id": 30.8e-6, "m7_id": 7.45e-6, "m8_id": 7.45e-6, "mat_id": 101.9e-6, "mta_id": 9.75e-6,
              "mtb_id": 9.75e-6, "mpd_id": 0.789e-6}
    return {**values, **change}


def test_branch_currents_by_hand():
    currents = size_core.branch_currents(branch_values(), 12.6)
    assert currents["tail"] == pytest.approx(133.7)
    assert currents["fixed"] == pytest.approx(57.2)
    assert currents["controlled"] == pytest.approx(61.6)
    assert currents["loads"] == pytest.approx(14.9)
    assert currents["drive"] == pytest.approx(101.9)
    assert currents["cmfb"] == pytest.approx(19.5)
    # 284.9 - (57.2 + 61.6 + 14.9 + 101.9 + 19.5) - 0.789
    assert currents["bias"] == pytest.approx(29.011)
    assert currents["dac"] == pytest.approx(13.389)
    assert currents["total"] == pytest.approx(297.5)
    assert list(currents) == list(size_core.BRANCH_LABELS)


def test_tail_and_drive_just_past_the_limit_is_unmet():
    currents = size_core.branch_currents(branch_values(mat_id=128.3e-6), 12.6)
    assert size_core.row("tail and drive", currents["tail"] + currents["drive"], 262.0, "uA", 1)[-1] == "met"
    currents = size_core.branch_currents(branch_values(mat_id=128.31e-6), 12.6)
    assert size_core.row("tail and drive", currents["tail"] + currents["drive"], 262.0, "uA", 1)[-1] == "unmet"


def test_total_just_past_the_limit_is_unmet():
    currents = size_core.branch_currents(branch_values(supply=307.4e-6), 12.6)
    assert size_core.row("total", currents["total"], 320.0, "uA", 1)[-1] == "met"
    currents = size_core.branch_currents(branch_values(supply=307.41e-6), 12.6)
    assert size_core.row("total", currents["total"], 320.0, "uA", 1)[-1] == "unmet"


@pytest.mark.parametrize("change, message", [
    ({"mat_id": None}, "the current of MAT is not a number"),
    ({"supply": float("inf")}, "the supply current is not finite"),
    ({"supply": 200e-6}, "less than its branches"),
])
def test_garbled_branch_currents_fail(change, message):
    with pytest.raises(size_core.SizingError, match=message):
        size_core.branch_currents(branch_values(**change), 12.6)


def test_missing_branch_current_fails():
    values = branch_values()
    del values["mtb_id"]
    with pytest.raises(size_core.SizingError, match="lacks the current of MTB"):
        size_core.branch_currents(values, 12.6)


# Quad sweep

def test_quad_figure_by_hand():
    # 4 sqrt(2) x 3.73 uA x 3.223 mV / (1.45 mS x (10 mV)^2)
    figure = size_core.quad_figure(3.73e-6, 3.223e-3, 1.45e-3, 0.01)
    assert figure == pytest.approx(4 * math.sqrt(2) * 3.73e-6 * 3.223e-3 / (1.45e-3 * 1e-4))
    assert 0.46 < figure < 0.48


@pytest.mark.parametrize("args", [(0.0, 3e-3, 1.45e-3, 0.01), (3.7e-6, float("nan"), 1.45e-3, 0.01),
                                  (3.7e-6, 3e-3, "1.45e-3", 0.01), (3.7e-6, 3e-3, 1.45e-3, -0.01)])
def test_quad_figure_of_garbled_input_fails(args):
    with pytest.raises(size_core.SizingError, match="needs a positive"):
        size_core.quad_figure(*args)


def sweep_entry(width, length, figure, chosen=False):
    return {"w": width, "l": length, "figure": figure, "chosen": chosen}


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_quad_excess_picks_the_least_in_either_order(order):
    sweep = [sweep_entry(12.0, 0.35, 0.243, True), sweep_entry(6.0, 0.35, 0.308),
             sweep_entry(12.0, 0.5, 0.222), sweep_entry(12.0, 0.7, 0.226)][::order]
    chosen, best, excess = size_core.quad_excess(sweep)
    assert (chosen["w"], chosen["l"]) == (12.0, 0.35)
    assert (best["w"], best["l"]) == (12.0, 0.5)
    assert excess == pytest.approx(0.243 / 0.222)


def test_quad_excess_just_past_the_limit_is_unmet():
    sweep = [sweep_entry(12.0, 0.35, 0.22, True), sweep_entry(12.0, 0.5, 0.2)]
    assert size_core.row("quad", size_core.quad_excess(sweep)[2], 1.1, "", 3)[-1] == "met"
    sweep[0]["figure"] = 0.22001
    assert size_core.row("quad", size_core.quad_excess(sweep)[2], 1.1, "", 3)[-1] == "unmet"
    # The chosen size at the least figure has no excess
    assert size_core.quad_excess([sweep_entry(12.0, 0.35, 0.2, True), sweep_entry(8.0, 0.35, 0.3)])[2] == 1.0


@pytest.mark.parametrize("sweep, message", [
    ([sweep_entry(12.0, 0.35, 0.24), sweep_entry(12.0, 0.5, 0.22)], "0 chosen sizes"),
    ([sweep_entry(12.0, 0.35, 0.24, True), sweep_entry(12.0, 0.5, 0.22, True)], "2 chosen sizes"),
    ([sweep_entry(12.0, 0.35, 0.24, True), sweep_entry(12.0, 0.5, float("nan"))], "not a positive number"),
    ([sweep_entry(12.0, 0.35, 0.24, True), {"w": 12.0, "l": 0.5, "chosen": False}], "not a positive number"),
])
def test_garbled_quad_sweep_fails(sweep, message):
    with pytest.raises(size_core.SizingError, match=message):
        size_core.quad_excess(sweep)


# Offset over signal

def test_offset_ratio_just_past_the_limit_is_unmet():
    # Samples of +-a have a sigma of a sqrt(4 / 3)
    sigma = 0.34 * 0.268
    half = sigma / math.sqrt(4 / 3)
    found, ratio_at = size_core.offset_ratio([half, -half, half, -half], 0.268)
    assert found == pytest.approx(sigma)
    assert ratio_at == pytest.approx(0.34)
    assert size_core.row("ratio", ratio_at - 1e-12, 0.34, "", 3)[-1] == "met"
    past = size_core.offset_ratio([1.001 * half, -half, half, -half], 0.268)[1]
    assert size_core.row("ratio", past, 0.34, "", 3)[-1] == "unmet"


@pytest.mark.parametrize("offsets, signal, message", [
    ([0.1], 0.268, "at least two"),
    ([0.1, float("nan"), -0.1], 0.268, "at least two"),
    ([0.1, -0.1], 0.0, "positive signal"),
    ([0.1, -0.1], -0.27, "positive signal"),
    ([0.1, -0.1], float("nan"), "positive signal"),
])
def test_garbled_offset_ratio_fails(offsets, signal, message):
    with pytest.raises(size_core.SizingError, match=message):
        size_core.offset_ratio(offsets, signal)


# Trim gain against the DAC's corner figures

def dac_report(capsys, gtrim_core, iref_ua):
    dac_budget = {"trim": {"gtrim": 6.0, "step_out_mv": 6.5},
                  "unit": {"iu_ua": 0.25},
                  "corners": {"tt": {"gtrim": 5.0}, "fs": {"gtrim": 5.5}}}
    dac = {"sizes": {"dac_iref_ua": 1.0}, "loads": {"tt": {"rdac": 2200.0}, "fs": {"rdac": 2200.0}}}
    runs = {name: {"iref": iref_ua[name] * 1e-6} for name in iref_ua}
    figures = {name: {"gtrim": value} for name, value in gtrim_core.items()}
    size_core.report_dac({"roles": {"nominal": "tt"}}, dac_budget, dac, list(gtrim_core), runs, figures)
    return capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_dac_report_names_the_largest_step(capsys, order):
    gains = dict([("tt", 6.0), ("fs", 7.0)][::order])
    out = dac_report(capsys, gains, {"tt": 0.8, "fs": 0.8})
    # 7.0 x 0.8 x 2 x 0.25 uA x 2200 Ohm = 6.16 mV
    assert "met: the largest step at the core's own trim gain is 6.160 mV at fs" in out


def test_dac_report_just_past_the_step_limit(capsys):
    # 7.4 x 0.8 x 2 x 0.25 uA x 2200 Ohm = 6.512 mV
    out = dac_report(capsys, {"tt": 6.0, "fs": 7.4}, {"tt": 0.8, "fs": 0.8})
    assert "unmet: the largest step at the core's own trim gain is 6.512 mV at fs" in out
