"""Square law and band flatness post script"""

import itertools
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from post_runner import printed, run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "curve_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import curve_post  # noqa: E402
from benchio import BenchError, read_columns  # noqa: E402

AMPS = [0.001, 0.00316, 0.01]
VD_OFF = 1.0e-3


def run_script(folder):
    return run_post(SCRIPT, folder)



def outputs_db(offsets_db):
    """Outputs on dV = 1000 amp^2 above VD_OFF, each setting moved by its dB in offsets_db."""
    return {(amp, freq): VD_OFF + 1000 * amp**2 * 10 ** (offsets_db.get((amp, freq), 0.0) / 20)
            for amp, freq in curve_post.SETTINGS}


def lay_out(folder, values_name, points_name):
    shutil.copy(CASES / values_name, folder / "curve.txt")
    shutil.copy(CASES / points_name, folder / "curve_points.txt")


# Hand calculation on the committed curve
#
# vd_off = 1 mV. At 405 MHz the points follow dV = 1000 x amp^2 except 1 mV, which is 1 dB high:
#   x = amp^2 = 1e-6, 9.9856e-6, 1e-4 and dV = 1.1220185e-3 (10^(1/20) mV), 9.9856e-3, 0.1.
# Fit: sum(x^2) = 1e-12 + 9.971221e-11 + 1e-8 = 1.0100712e-8, and sum(dV x) = 1000 (sum(x^2) + 0.1220185 x 1e-12),
#   so Acv = 1000 (1 + 0.1220185 x 1e-12 / 1.0100712e-8) = 1000 (1 + 1.208018e-5) = 1000.012080 per volt.
# Deviation: 20 log10(1.000012080) = 1.04927e-4 dB, so the 1 mV point is 1 - 1.04927e-4 = 0.999895 dB
#   above the fit and the other two 1.049e-4 dB below. sqlaw_dev_db = 0.999895.
# Band at 10 mV: dV = 97, 100 and 102 mV at 401, 405 and 406 MHz, gains 19.7354, 20 and 20.1720 dB.
#   flat_db = 20 log10(102 / 97) = 20 x 0.0218284 = 0.436569 dB.
# Fitting on amp instead of amp^2, or leaving out vd_off, moves each of these by far more than 1e-4.

ACV_FIT = 1000.012080
SQLAW_DEV_DB = 0.999895
FLAT_DB = 0.436569


def test_curve_hand_calculation():
    outputs = curve_post.outputs_by_setting(read_columns(CASES / "curve_points_square.txt", 3))
    result = curve_post.figures(VD_OFF, outputs)
    print(result)
    assert result["acv_fit_per_volt"] == pytest.approx(ACV_FIT, abs=1e-6)
    assert result["sqlaw_dev_db"] == pytest.approx(SQLAW_DEV_DB, abs=1e-6)
    assert result["flat_db"] == pytest.approx(FLAT_DB, abs=1e-6)


def test_exact_square_law_fits_at_1000():
    result = curve_post.figures(VD_OFF, outputs_db({}))
    assert result == {"sqlaw_dev_db": pytest.approx(0, abs=1e-9), "flat_db": pytest.approx(0, abs=1e-9),
                      "acv_fit_per_volt": pytest.approx(1000, abs=1e-6)}


# Worst point in either order


@pytest.mark.parametrize("offsets", [
    {0: 1.0, 2: -0.5},
    {0: -0.5, 2: 1.0},
    {0: -1.0, 1: 0.5},
    {0: 0.5, 1: -1.0},
    {1: 0.8, 2: 0.8},
    {0: 0.3, 1: -0.3, 2: 0.3},
])
def test_square_law_worst_in_both_orders(offsets):
    outputs = outputs_db({(AMPS[index], 405e6): db for index, db in offsets.items()})

    # Fit with numpy as an independent check
    x = np.array([amp**2 for amp in AMPS])
    change = np.array([outputs[(amp, 405e6)] - VD_OFF for amp in AMPS])
    acv = np.linalg.lstsq(x[:, None], change, rcond=None)[0][0]
    expected = np.max(np.abs(20 * np.log10(change / (acv * x))))

    result = curve_post.figures(VD_OFF, outputs)
    print(f"{offsets}: sqlaw_dev_db {result['sqlaw_dev_db']:.6f}, fit {result['acv_fit_per_volt']:.4f}")
    assert result["acv_fit_per_volt"] == pytest.approx(acv, rel=1e-12)
    assert result["sqlaw_dev_db"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("low, high", [(401e6, 406e6), (406e6, 401e6), (405e6, 401e6), (401e6, 405e6)])
def test_flatness_in_both_orders(low, high):
    outputs = outputs_db({(0.01, low): -0.3, (0.01, high): 0.2})
    assert curve_post.figures(VD_OFF, outputs)["flat_db"] == pytest.approx(0.5, abs=1e-9)


def test_flatness_tie_is_zero():
    outputs = outputs_db({(0.01, 401e6): 0.3, (0.01, 405e6): 0.3, (0.01, 406e6): 0.3})
    assert curve_post.figures(VD_OFF, outputs)["flat_db"] == pytest.approx(0, abs=1e-9)


def test_band_points_stay_out_of_the_fit():
    outputs = outputs_db({(0.01, 401e6): 3.0, (0.01, 406e6): -3.0})
    result = curve_post.figures(VD_OFF, outputs)
    assert result["sqlaw_dev_db"] == pytest.approx(0, abs=1e-9)
    assert result["flat_db"] == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("spread_db", [0.49, 0.51])
def test_flatness_either_side_of_row(spread_db):
    outputs = outputs_db({(0.01, 406e6): spread_db})
    assert curve_post.figures(VD_OFF, outputs)["flat_db"] == pytest.approx(spread_db, abs=1e-9)


@pytest.mark.parametrize("high_db", [0.99, 1.01])
def test_square_law_either_side_of_row(high_db):
    # The fit leans 1.2e-5 toward a high 1 mV point, so its deviation reads about 1e-4 dB under its offset
    outputs = outputs_db({(0.001, 405e6): high_db})
    assert curve_post.figures(VD_OFF, outputs)["sqlaw_dev_db"] == pytest.approx(high_db, abs=2e-4)


# Output sense


@pytest.mark.parametrize("setting", curve_post.SETTINGS)
@pytest.mark.parametrize("change", [0.0, -1e-9])
def test_no_rise_at_any_setting_fails(setting, change):
    outputs = outputs_db({})
    outputs[setting] = VD_OFF + change
    with pytest.raises(BenchError, match="output sense is wrong"):
        curve_post.figures(VD_OFF, outputs)


def test_smallest_rise_passes():
    outputs = outputs_db({})
    outputs[(0.01, 401e6)] = VD_OFF + 1e-9
    assert curve_post.figures(VD_OFF, outputs)["flat_db"] > 100


# Finding the settings


def test_rows_in_any_order():
    rows = read_columns(CASES / "curve_points_square.txt", 3)
    expected = curve_post.outputs_by_setting(rows)
    for order in itertools.permutations(rows):
        assert curve_post.outputs_by_setting(list(order)) == expected


def test_printed_digits_still_match():
    rows = [(amp * (1 + 5e-7), freq * (1 - 5e-7), 0.01) for amp, freq in curve_post.SETTINGS]
    assert len(curve_post.outputs_by_setting(rows)) == 5


@pytest.mark.parametrize("index", range(5))
@pytest.mark.parametrize("amp_error, freq_error", [(2e-6, 0.0), (0.0, -2e-6)])
def test_setting_off_by_2_ppm_does_not_match(index, amp_error, freq_error):
    rows = [(amp, freq, 0.01) for amp, freq in curve_post.SETTINGS]
    amp, freq, vd = rows[index]
    rows[index] = (amp * (1 + amp_error), freq * (1 + freq_error), vd)
    with pytest.raises(BenchError, match=f"row {index + 1}: .* is none of the curve settings"):
        curve_post.outputs_by_setting(rows)


def test_rounded_amplitude_does_not_match():
    # 3.162 mV is sqrt(10) mV, not the 3.16 mV setting
    rows = [(amp, freq, 0.01) for amp, freq in curve_post.SETTINGS]
    rows[1] = (0.003162, 405e6, 0.01)
    with pytest.raises(BenchError, match="row 2: 0.003162 V at 4.05e\\+08 Hz is none of the curve settings"):
        curve_post.outputs_by_setting(rows)


@pytest.mark.parametrize("name, message", [
    ("curve_points_missing.txt", "has no point for 0.01 V at 4.06e+08 Hz"),
    ("curve_points_repeated.txt", "row 6: 0.01 V at 4.05e+08 Hz appears a second time"),
    ("curve_points_unknown.txt", "row 6: 0.0316 V at 4.05e+08 Hz is none of the curve settings"),
    ("curve_points_garbled.txt", "line 4: expected 3 numbers, found 2"),
    ("curve_points_sign.txt", "0.00316 V at 4.05e+08 Hz moved out_p - out_n by -0.1 mV"),
])
def test_bad_case_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(BenchError) as failure:
        curve_post.figures(VD_OFF, curve_post.outputs_by_setting(read_columns(CASES / name, 3)))
    assert message in str(failure.value)


# The script as signoff runs it


def test_script_prints_curve_figures(tmp_path):
    lay_out(tmp_path, "curve_offset.txt", "curve_points_square.txt")
    done = run_script(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == [
        f"curve_post: reading {tmp_path / 'curve.txt'}",
        f"curve_post: reading {tmp_path / 'curve_points.txt'}",
    ]
    assert printed(done.stdout) == {
        "sqlaw_dev_db": pytest.approx(SQLAW_DEV_DB, abs=1e-6),
        "flat_db": pytest.approx(FLAT_DB, abs=1e-6),
        "acv_fit_per_volt": pytest.approx(ACV_FIT, abs=1e-6),
    }


@pytest.mark.parametrize("values_name, points_name, message", [
    ("curve_offset_missing.txt", "curve_points_square.txt", "has no value for vd_off_v"),
    ("curve_offset_nan.txt", "curve_points_square.txt", "line 1: NaN is not a finite number"),
    ("curve_offset.txt", "curve_points_missing.txt", "has no point for 0.01 V at 4.06e+08 Hz"),
    ("curve_offset.txt", "curve_points_repeated.txt", "appears a second time"),
    ("curve_offset.txt", "curve_points_unknown.txt", "is none of the curve settings"),
    ("curve_offset.txt", "curve_points_garbled.txt", "line 4: expected 3 numbers, found 2"),
    ("curve_offset.txt", "curve_points_sign.txt", "output sense is wrong"),
])
def test_script_fails_on_bad_case(tmp_path, values_name, points_name, message):
    lay_out(tmp_path, values_name, points_name)
    done = run_script(tmp_path)
    print(f"{values_name} with {points_name}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert done.stderr.startswith("curve_post: ")
    assert message in done.stderr
    assert "sqlaw_dev_db" not in done.stdout


@pytest.mark.parametrize("missing", ["curve.txt", "curve_points.txt"])
def test_script_fails_without_a_file(tmp_path, missing):
    lay_out(tmp_path, "curve_offset.txt", "curve_points_square.txt")
    (tmp_path / missing).unlink()
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "can't read" in done.stderr and missing in done.stderr


def test_script_fails_without_signoff_dir():
    done = run_post(SCRIPT)
    assert done.returncode == 1
    assert "curve_post: SIGNOFF_DIR is not set" in done.stderr
