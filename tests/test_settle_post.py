"""Settling post script"""

import math
import shutil
import sys
from pathlib import Path

import pytest

from post_runner import printed, run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "settle_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import settle_post  # noqa: E402
from benchio import BenchError, read_columns, read_values  # noqa: E402


def run_script(folder):
    return run_post(SCRIPT, folder)



def values_with(**changes):
    values = {"vd_on_v": 0.1, "vd_sleep_v": 0.0, "t_en_s": 20e-9, "t_stop_s": 600e-9, "idd_op_ua": 250.0, "idd_tone_ua": 251.0}
    values.update(changes)
    return values


def wave_ns(points):
    return [(time * 1e-9, vd) for time, vd in points]


def lay_out(folder, values_name, wave_name, gate_name="settle_gq_wave_ramp.txt"):
    shutil.copy(CASES / values_name, folder / "settle.txt")
    shutil.copy(CASES / wave_name, folder / "settle_wave.txt")
    shutil.copy(CASES / gate_name, folder / "settle_gq_wave.txt")


# Hand calculation on the committed ramp
#
# vd_on = 100 mV and vd_sleep = -20 mV, so the step is 120 mV and the band is 12 mV (88 mV to 112 mV).
# From t_en = 20 ns the points at 20, 120 and 220 ns (-20, 70 and 124 mV) are outside, and the rest inside.
# The last one outside, 124 mV at 220 ns, is above the band, so the wave re-enters at 112 mV
# on its way to 100 mV at 320 ns: 220 + 100 x (124 - 112) / (124 - 100) = 270 ns, which is 250 ns after t_en.
# The first entry, 88 mV between 120 and 220 ns, would give 133.3 ns, and a band of 10 % of vd_on 258.3 ns.
#
# Window: vd is 100 mV at 450 ns and 100.8 mV at 550 and 600 ns, so 100.4 mV at 500 ns.
# Trapezoids: 50 ns x (100.4 + 100.8) / 2 + 50 ns x 100.8 = 5030 + 5040 = 10070 mV ns over 100 ns = 100.7 mV.
# window_error_pct = 0.7 / 100 = 0.7 %. The mean of the samples alone would say 0.8 %.
# Supply: 250 uA at the operating point and 252 uA with the tone, 0.8 %, within 2 %.

SETTLE_NS = 250.0
WINDOW_MEAN_V = 0.1007
WINDOW_ERROR_PCT = 0.7


def test_ramp_hand_calculation():
    values = read_values(CASES / "settle_ramp.txt", settle_post.NAMES)
    wave = read_columns(CASES / "settle_wave_ramp.txt", 2)
    assert settle_post.window_mean(wave, 500e-9, 600e-9) == pytest.approx(WINDOW_MEAN_V, abs=1e-12)
    assert settle_post.settle_time(wave, 20e-9, 0.1, 0.012) == pytest.approx(SETTLE_NS * 1e-9, abs=1e-15)

    result = settle_post.figures(values, wave)
    print(result)
    assert result["settle_ns"] == pytest.approx(SETTLE_NS, abs=1e-6)
    assert result["final_mv"] == pytest.approx(100.0, abs=1e-9)
    assert result["step_mv"] == pytest.approx(120.0, abs=1e-9)
    assert result["window_error_pct"] == pytest.approx(WINDOW_ERROR_PCT, abs=1e-9)
    assert result["idd_tone_ua"] == 252.0


def test_rc_wave_settles_at_ln10_tau():
    # A 100 ns time constant reaches 10 % of the step after 100 ns x ln(10) = 230.26 ns,
    # and the window mean is 1 - (e^-4.8 - e^-5.8) of final, 0.5202 % low
    tau_ns = 100.0
    points = [(step * 0.5, 0.0 if step * 0.5 < 20 else 0.1 * (1 - math.exp(-(step * 0.5 - 20) / tau_ns))) for step in range(1201)]
    result = settle_post.figures(values_with(), wave_ns(points))
    print(result)
    assert result["settle_ns"] == pytest.approx(tau_ns * math.log(10), abs=0.01)
    assert result["window_error_pct"] == pytest.approx(100 * (math.exp(-4.8) - math.exp(-5.8)), abs=1e-3)


def test_negative_step_settles_the_same_way():
    # vd falls from 300 mV to 100 mV by 120 ns, band 20 mV, so it enters at 120 mV: 20 + 0.9 x 100 = 110 ns
    wave = wave_ns([(0, 0.3), (20, 0.3), (120, 0.1), (600, 0.1)])
    result = settle_post.figures(values_with(vd_sleep_v=0.3), wave)
    assert result["step_mv"] == pytest.approx(-200.0, abs=1e-9)
    assert result["settle_ns"] == pytest.approx(90.0, abs=1e-6)


# The last excursion counts, whichever is larger


@pytest.mark.parametrize("points, settle_ns", [
    # 160 mV at 60 ns, then 115 mV at 250 ns back to 100 mV at 300 ns: 250 + 50 x 5/15 = 266.67 ns
    ([(0, 0.0), (20, 0.0), (60, 0.16), (150, 0.1), (250, 0.115), (300, 0.1), (600, 0.1)], 246.6667),
    # 115 mV at 60 ns, then 160 mV at 250 ns back to 100 mV at 300 ns: 250 + 50 x 50/60 = 291.67 ns
    ([(0, 0.0), (20, 0.0), (60, 0.115), (150, 0.1), (250, 0.16), (300, 0.1), (600, 0.1)], 271.6667),
    # 160 mV at 60 ns, then 85 mV at 250 ns, in through 90 mV: 250 + 50 x 5/15 = 266.67 ns
    ([(0, 0.0), (20, 0.0), (60, 0.16), (150, 0.1), (250, 0.085), (300, 0.1), (600, 0.1)], 246.6667),
])
def test_last_excursion_sets_the_time(points, settle_ns):
    result = settle_post.figures(values_with(), wave_ns(points))
    print(f"settle_ns {result['settle_ns']:.4f}")
    assert result["settle_ns"] == pytest.approx(settle_ns, abs=1e-4)


def test_point_on_the_band_edge_is_inside():
    # Step 2.5 V and band 0.25 V, both exact in binary. The 1.25 V point at 100 ns sits on the edge,
    # so the wave enters at 0.75 V between 20 and 100 ns: 20 + 80 x 2.25 / 2.75 = 85.4545 ns.
    wave = wave_ns([(0, -1.5), (20, -1.5), (100, 1.25), (200, 1.0), (600, 1.0)])
    result = settle_post.figures(values_with(vd_on_v=1.0, vd_sleep_v=-1.5), wave)
    assert result["settle_ns"] == pytest.approx(65.4545, abs=1e-4)


def test_no_point_outside_after_enable_settles_at_zero():
    wave = wave_ns([(0, 0.0), (19, 0.0), (20, 0.1), (600, 0.1)])
    assert settle_post.figures(values_with(), wave)["settle_ns"] == 0.0


def test_last_point_outside_reports_the_whole_wave():
    # A spike at the last point moves the window mean by only 0.1 %, so the time runs to the end
    wave = wave_ns([(0, -1.0), (20, -1.0), (100, 0.1), (599.9, 0.1), (600, 0.3)])
    result = settle_post.figures(values_with(vd_sleep_v=-1.0), wave)
    assert result["settle_ns"] == pytest.approx(580.0, abs=1e-6)


@pytest.mark.parametrize("settle_ns", [299.0, 301.0])
def test_settle_either_side_of_row(settle_ns):
    # A ramp from 0 to 100 mV enters the 90 mV edge at 0.9 of its length
    wave = wave_ns([(0, 0.0), (20, 0.0), (20 + settle_ns / 0.9, 0.1), (600, 0.1)])
    result = settle_post.figures(values_with(), wave)
    print(f"settle_ns {result['settle_ns']:.6f}")
    assert result["settle_ns"] == pytest.approx(settle_ns, abs=1e-6)


# Final value window


@pytest.mark.parametrize("level", [0.10199, 0.09801])
def test_window_within_two_percent_passes(level):
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, level), (600, level)])
    assert settle_post.figures(values_with(), wave)["window_error_pct"] == pytest.approx(1.99, abs=1e-9)


@pytest.mark.parametrize("level, side", [(0.10201, "above"), (0.09799, "below")])
def test_window_past_two_percent_fails(level, side):
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, level), (600, level)])
    with pytest.raises(BenchError, match=rf"2.01 % {side} vd_on .* not final yet"):
        settle_post.figures(values_with(), wave)


def test_long_run_takes_its_last_100_ns():
    # A wave at 50 mV until 1 us and at 100 mV from 1.2 us is final over 2.9 us to 3 us of a 3 us run,
    # and settles to 90 mV at 1000 + 200 x 40 / 50 = 1160 ns, 1140 ns after enable
    wave = wave_ns([(0, 0.0), (20, 0.05), (1000, 0.05), (1200, 0.1), (3000, 0.1)])
    result = settle_post.figures(values_with(t_stop_s=3e-6), wave)
    assert result["window_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["settle_ns"] == pytest.approx(1140.0, abs=1e-6)
    gate = settle_post.gate_figures(wave_ns([(0, 1.0), (20, 1.3), (1000, 1.3), (1200, 1.0), (3000, 1.0)]), 20e-9, 3e-6)
    assert gate["gq_final_v"] == pytest.approx(1.0, abs=1e-12)


def test_long_run_not_final_in_its_last_100_ns_fails():
    # The same wave stopped at 1.1 us has a window of 1.0 us to 1.1 us with a mean of 62.5 mV
    wave = wave_ns([(0, 0.0), (20, 0.05), (1000, 0.05), (1200, 0.1)])
    with pytest.raises(BenchError, match="mean over 1000 ns to 1100 ns is 62.5 mV"):
        settle_post.figures(values_with(t_stop_s=1.1e-6), wave)


@pytest.mark.parametrize("t_stop, passes", [(600e-9, True), (599.999e-9, False), (0.0, False), (-600e-9, False)])
def test_run_length_either_side_of_600_ns(t_stop, passes):
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (600, 0.1)])
    if passes:
        assert settle_post.figures(values_with(t_stop_s=t_stop), wave)["window_error_pct"] == pytest.approx(0, abs=1e-9)
    else:
        with pytest.raises(BenchError, match="the enable run must last at least 600 ns"):
            settle_post.figures(values_with(t_stop_s=t_stop), wave)


def test_wave_short_of_a_long_run_fails():
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (2999, 0.1)])
    with pytest.raises(BenchError, match="short of 3000 ns"):
        settle_post.figures(values_with(t_stop_s=3e-6), wave)


def test_slow_bias_node_fails():
    # vd = 100 mV x (1 - 0.45 exp(-(t - 20 ns) / 1 us)) has a 500 ns to 600 ns mean of
    # 100 mV x (1 - 0.45 x 10 x (e^-0.48 - e^-0.58)) = 100 mV x (1 - 4.5 x 0.058885) = 73.50 mV, 26.50 % low
    values = read_values(CASES / "settle_slow.txt", settle_post.NAMES)
    wave = read_columns(CASES / "settle_wave_slow.txt", 2)
    expected = 0.1 * (1 - 4.5 * (math.exp(-0.48) - math.exp(-0.58)))
    assert settle_post.window_mean(wave, 500e-9, 600e-9) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(BenchError, match=r"26.5 % below vd_on .* not final yet"):
        settle_post.figures(values, wave)


def test_zero_final_value_fails():
    wave = wave_ns([(0, 0.1), (20, 0.1), (100, 0.0), (600, 0.0)])
    with pytest.raises(BenchError, match="vd_on_v is 0"):
        settle_post.figures(values_with(vd_on_v=0.0, vd_sleep_v=0.1), wave)


# Supply current with the tone


@pytest.mark.parametrize("idd_tone", [254.975, 245.025])
def test_supply_within_two_percent_passes(idd_tone):
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (600, 0.1)])
    assert settle_post.figures(values_with(idd_tone_ua=idd_tone), wave)["idd_tone_ua"] == idd_tone


@pytest.mark.parametrize("idd_tone", [255.025, 244.975])
def test_supply_past_two_percent_fails(idd_tone):
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (600, 0.1)])
    with pytest.raises(BenchError, match=r"2.01 % \(limit 2 %\)"):
        settle_post.figures(values_with(idd_tone_ua=idd_tone), wave)


@pytest.mark.parametrize("idd_op", [0.0, -250.0])
def test_supply_not_positive_fails(idd_op):
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (600, 0.1)])
    with pytest.raises(BenchError, match="supply current must be positive"):
        settle_post.figures(values_with(idd_op_ua=idd_op), wave)


# Wave limits
#
# A ramp from 0 at 20 ns to 100 mV at 200 ns enters the 90 mV edge after 0.9 x 180 = 162 ns.


@pytest.mark.parametrize("end_ns", [600.0, 650.0])
def test_wave_to_600_ns_passes(end_ns):
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (end_ns, 0.1)])
    assert settle_post.figures(values_with(), wave)["settle_ns"] == pytest.approx(162.0, abs=1e-6)


def test_wave_within_a_picosecond_of_600_ns_passes():
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (599.9995, 0.1)])
    assert settle_post.figures(values_with(), wave)["window_error_pct"] == pytest.approx(0, abs=1e-9)


def test_wave_short_of_600_ns_fails():
    wave = wave_ns([(0, 0.0), (20, 0.0), (200, 0.1), (599.998, 0.1)])
    with pytest.raises(BenchError, match="short of 600 ns"):
        settle_post.figures(values_with(), wave)


def test_wave_from_enable_edge_passes():
    wave = wave_ns([(20, 0.0), (200, 0.1), (600, 0.1)])
    assert settle_post.figures(values_with(), wave)["settle_ns"] == pytest.approx(162.0, abs=1e-6)


def test_wave_after_enable_edge_fails():
    wave = wave_ns([(20.001, 0.0), (200, 0.1), (600, 0.1)])
    with pytest.raises(BenchError, match="after the enable edge"):
        settle_post.figures(values_with(), wave)


@pytest.mark.parametrize("t_en", [-1e-9, 500e-9, 700e-9])
def test_enable_edge_outside_the_wave_fails(t_en):
    wave = wave_ns([(-10, 0.0), (200, 0.1), (600, 0.1)])
    with pytest.raises(BenchError, match="enable edge must come between 0 and 500 ns"):
        settle_post.figures(values_with(t_en_s=t_en), wave)


def test_no_step_fails():
    wave = wave_ns([(0, 0.1), (20, 0.1), (600, 0.1)])
    with pytest.raises(BenchError, match="no step to settle"):
        settle_post.figures(values_with(vd_sleep_v=0.1), wave)


def test_smallest_step_passes():
    wave = wave_ns([(0, 0.1), (20, 0.1), (600, 0.1)])
    result = settle_post.figures(values_with(vd_sleep_v=0.1 - 1e-9), wave)
    assert result["step_mv"] == pytest.approx(1e-6, rel=1e-6)
    assert result["settle_ns"] == 0.0


def test_repeated_time_point_is_allowed():
    wave = wave_ns([(0, 0.0), (20, 0.0), (20, 0.0), (200, 0.1), (500, 0.1), (500, 0.1), (600, 0.1)])
    assert settle_post.figures(values_with(), wave)["settle_ns"] == pytest.approx(162.0, abs=1e-6)


@pytest.mark.parametrize("wave, message", [
    (wave_ns([(0, 0.0), (300, 0.1), (200, 0.1), (600, 0.1)]), "goes back in time at point 3"),
    (wave_ns([(0, 0.0)]), "too few to interpolate"),
])
def test_bad_wave_fails(wave, message):
    with pytest.raises(BenchError, match=message):
        settle_post.figures(values_with(), wave)


# Quad gate recovery
#
# The committed gate wave rests at 1.0 V, jumps to 1.3 V at 40 ns, and falls through 1.15 V at 100 ns
# and 1.05 V at 200 ns to 1.0 V at 400 ns. Its mean over 500 ns to 600 ns is 1.0 V, so the band is 0.9 V
# to 1.1 V. The last point outside, 1.15 V at 100 ns, is above it, so the gate enters at 1.1 V:
# 100 + 100 x (1.15 - 1.1) / (1.15 - 1.05) = 150 ns, which is 130 ns after t_en.
# From t_en + 100 ns = 120 ns the gate reads 1.15 - 0.1 x 20 / 100 = 1.13 V, the largest deviation, 13 %.

GATE_SETTLE_NS = 130.0
GATE_DEV_PCT = 13.0


def test_gate_ramp_hand_calculation():
    wave = read_columns(CASES / "settle_gq_wave_ramp.txt", 2)
    result = settle_post.gate_figures(wave, 20e-9, 600e-9)
    print(result)
    assert result["gq_settle_ns"] == pytest.approx(GATE_SETTLE_NS, abs=1e-6)
    assert result["gq_dev_pct"] == pytest.approx(GATE_DEV_PCT, abs=1e-9)
    assert result["gq_final_v"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("settle_ns", [99.0, 101.0])
def test_gate_settle_either_side_of_row(settle_ns):
    # A fall from 1.3 V at 20 ns to 1.0 V enters the 1.1 V edge at two thirds of its length
    wave = wave_ns([(0, 1.0), (20, 1.3), (20 + settle_ns * 1.5, 1.0), (600, 1.0)])
    result = settle_post.gate_figures(wave, 20e-9, 600e-9)
    print(f"gq_settle_ns {result['gq_settle_ns']:.6f}")
    assert result["gq_settle_ns"] == pytest.approx(settle_ns, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.06, 0.92), (0.92, 1.06)])
def test_gate_deviation_takes_the_largest_in_either_order(first, second):
    wave = wave_ns([(0, 1.0), (20, 1.0), (150, first), (200, 1.0), (250, second), (300, 1.0), (600, 1.0)])
    result = settle_post.gate_figures(wave, 20e-9, 600e-9)
    print(result)
    assert result["gq_dev_pct"] == pytest.approx(8.0, abs=1e-9)
    assert result["gq_settle_ns"] == 0.0


@pytest.mark.parametrize("points, dev_pct", [
    # A 1.2 V spike over 100 ns to 118 ns lies before the window, which opens at 120 ns
    ([(0, 1.0), (20, 1.0), (100, 1.0), (110, 1.2), (118, 1.0), (600, 1.0)], 0.0),
    # The same spike over 121 ns to 124 ns lies inside it
    ([(0, 1.0), (20, 1.0), (121, 1.0), (122, 1.2), (124, 1.0), (600, 1.0)], 20.0),
])
def test_gate_deviation_starts_100_ns_after_enable(points, dev_pct):
    result = settle_post.gate_figures(wave_ns(points), 20e-9, 600e-9)
    print(result)
    assert result["gq_dev_pct"] == pytest.approx(dev_pct, abs=1e-9)


def test_gate_below_zero_settles_the_same_way():
    wave = read_columns(CASES / "settle_gq_wave_ramp.txt", 2)
    result = settle_post.gate_figures([(time, -value) for time, value in wave], 20e-9, 600e-9)
    assert result["gq_settle_ns"] == pytest.approx(GATE_SETTLE_NS, abs=1e-6)
    assert result["gq_dev_pct"] == pytest.approx(GATE_DEV_PCT, abs=1e-9)
    assert result["gq_final_v"] == pytest.approx(-1.0, abs=1e-12)


@pytest.mark.parametrize("name, message", [
    ("settle_gq_wave_zero.txt", "mean over 500 ns to 600 ns is 0 V"),
    ("settle_gq_wave_short.txt", "quad gate: the wave ends at 500 ns, short of 600 ns"),
])
def test_bad_gate_wave_fails(name, message):
    wave = read_columns(CASES / name, 2)
    with pytest.raises(BenchError, match=message):
        settle_post.gate_figures(wave, 20e-9, 600e-9)


# The script as signoff runs it


def test_script_prints_ramp_figures(tmp_path):
    lay_out(tmp_path, "settle_ramp.txt", "settle_wave_ramp.txt")
    done = run_script(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:3] == [
        f"settle_post: reading {tmp_path / 'settle.txt'}",
        f"settle_post: reading {tmp_path / 'settle_wave.txt'}",
        f"settle_post: reading {tmp_path / 'settle_gq_wave.txt'}",
    ]
    assert printed(done.stdout) == {
        "settle_ns": pytest.approx(SETTLE_NS, abs=1e-6),
        "final_mv": pytest.approx(100.0, abs=1e-8),
        "step_mv": pytest.approx(120.0, abs=1e-8),
        "window_error_pct": pytest.approx(WINDOW_ERROR_PCT, abs=1e-8),
        "idd_tone_ua": pytest.approx(252.0, abs=1e-8),
        "gq_settle_ns": pytest.approx(GATE_SETTLE_NS, abs=1e-6),
        "gq_dev_pct": pytest.approx(GATE_DEV_PCT, abs=1e-8),
        "gq_final_v": pytest.approx(1.0, abs=1e-10),
    }


@pytest.mark.parametrize("values_name, wave_name, gate_name, message", [
    ("settle_ramp.txt", "settle_wave_ramp.txt", "settle_gq_wave_garbled.txt", "line 3: expected 2 numbers, found 3"),
    ("settle_ramp.txt", "settle_wave_ramp.txt", "settle_gq_wave_short.txt", "quad gate: the wave ends at 500 ns"),
    ("settle_ramp.txt", "settle_wave_ramp.txt", "settle_gq_wave_zero.txt", "its band has no scale"),
    ("settle_ramp.txt", "settle_wave_ramp.txt", "settle_wave_empty.txt", "holds no rows"),
])
def test_script_fails_on_bad_gate_wave(tmp_path, values_name, wave_name, gate_name, message):
    lay_out(tmp_path, values_name, wave_name, gate_name)
    done = run_script(tmp_path)
    print(f"{gate_name}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert message in done.stderr
    assert "gq_settle_ns" not in done.stdout and "settle_ns" not in done.stdout


@pytest.mark.parametrize("values_name, wave_name, message", [
    ("settle_slow.txt", "settle_wave_slow.txt", "not final yet"),
    ("settle_idd_shift.txt", "settle_wave_ramp.txt", "supply current moves from 250 uA to 256 uA"),
    ("settle_no_step.txt", "settle_wave_ramp.txt", "no step to settle"),
    ("settle_missing_value.txt", "settle_wave_ramp.txt", "has no value for t_en_s"),
    ("settle_missing_stop.txt", "settle_wave_ramp.txt", "has no value for t_stop_s"),
    ("settle_garbled.txt", "settle_wave_ramp.txt", "line 6: expected 'name = number'"),
    ("settle_ramp.txt", "settle_wave_short.txt", "short of 600 ns"),
    ("settle_ramp.txt", "settle_wave_late.txt", "after the enable edge"),
    ("settle_ramp.txt", "settle_wave_garbled.txt", "line 7: expected 2 numbers, found 3"),
    ("settle_ramp.txt", "settle_wave_inf.txt", "line 6: inf is not a finite number"),
    ("settle_ramp.txt", "settle_wave_backward.txt", "goes back in time at point 5"),
    ("settle_ramp.txt", "settle_wave_empty.txt", "holds no rows"),
])
def test_script_fails_on_bad_case(tmp_path, values_name, wave_name, message):
    lay_out(tmp_path, values_name, wave_name)
    done = run_script(tmp_path)
    print(f"{values_name} with {wave_name}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert done.stderr.startswith("settle_post: ")
    assert message in done.stderr
    assert "settle_ns" not in done.stdout


@pytest.mark.parametrize("missing", ["settle.txt", "settle_wave.txt", "settle_gq_wave.txt"])
def test_script_fails_without_a_file(tmp_path, missing):
    lay_out(tmp_path, "settle_ramp.txt", "settle_wave_ramp.txt")
    (tmp_path / missing).unlink()
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "can't read" in done.stderr and missing in done.stderr


def test_script_fails_without_signoff_dir():
    done = run_post(SCRIPT)
    assert done.returncode == 1
    assert "settle_post: SIGNOFF_DIR is not set" in done.stderr
