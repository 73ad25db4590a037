#!/usr/bin/env python3
"""Detector square law and band flatness"""

import math

from benchio import BenchError, print_figures, read_columns, read_values, run, run_folder

SCRIPT = "curve_post"
VALUES_FILE = "curve.txt"
POINTS_FILE = "curve_points.txt"

# Amplitude in volts and frequency in hertz of each segment of the stepped transient
SETTINGS = [(0.001, 405e6), (0.00316, 405e6), (0.01, 405e6), (0.01, 401e6), (0.01, 406e6)]
SQUARE_LAW = SETTINGS[:3]
BAND = [(0.01, 401e6), (0.01, 405e6), (0.01, 406e6)]

# Match a setting to 1 ppm, so that ngspice's printed digits still find it
MATCH = 1e-6


def outputs_by_setting(rows, source=POINTS_FILE):
    """Return {setting: vd} from rows (amp, freq, vd), one row for every setting."""
    found = {}
    for row, (amp, freq, vd) in enumerate(rows, 1):
        matches = [setting for setting in SETTINGS
                   if math.isclose(amp, setting[0], rel_tol=MATCH) and math.isclose(freq, setting[1], rel_tol=MATCH)]
        if not matches:
            raise BenchError(f"{source} row {row}: {amp:g} V at {freq:g} Hz is none of the curve settings")
        if matches[0] in found:
            raise BenchError(f"{source} row {row}: {amp:g} V at {freq:g} Hz appears a second time")
        found[matches[0]] = vd

    missing = [f"{amp:g} V at {freq:g} Hz" for amp, freq in SETTINGS if (amp, freq) not in found]
    if missing:
        raise BenchError(f"{source} has no point for {', '.join(missing)}")
    return found


def figures(vd_off, outputs):
    # Check that every tone raises the output
    change = {}
    for setting in SETTINGS:
        change[setting] = outputs[setting] - vd_off
        if not change[setting] > 0:
            amp, freq = setting
            raise BenchError(
                f"{amp:g} V at {freq:g} Hz moved out_p - out_n by {change[setting] * 1e3:.6g} mV,"
                " so the output sense is wrong (a tone must raise out_p - out_n)")

    # Fit dV = Acv amp^2 through the origin
    squares = {setting: setting[0] ** 2 for setting in SQUARE_LAW}
    acv = sum(change[setting] * squares[setting] for setting in SQUARE_LAW) / sum(x**2 for x in squares.values())
    deviation = max(abs(20 * math.log10(change[setting] / (acv * squares[setting]))) for setting in SQUARE_LAW)

    # Take the gain spread across the band at 10 mV
    gains = [20 * math.log10(change[setting] / setting[0]) for setting in BAND]
    return {"sqlaw_dev_db": deviation, "flat_db": max(gains) - min(gains), "acv_fit_per_volt": acv}


def main():
    folder = run_folder()
    print(f"{SCRIPT}: reading {folder / VALUES_FILE}")
    vd_off = read_values(folder / VALUES_FILE, ["vd_off_v"])["vd_off_v"]
    print(f"{SCRIPT}: reading {folder / POINTS_FILE}")
    outputs = outputs_by_setting(read_columns(folder / POINTS_FILE, 3))
    print_figures(figures(vd_off, outputs))


if __name__ == "__main__":
    run(SCRIPT, main)
