#!/usr/bin/env python3
"""Detector conversion gain"""

import math

from benchio import BenchError, print_figures, read_values, run, run_folder

SCRIPT = "gain_post"
VALUES_FILE = "gain.txt"


def figures(vin, vd_off, vd_on):
    if not vin > 0:
        raise BenchError(f"vin_v is {vin:g} V, but the peak input must be positive")

    # Check the output sense before any figure
    change = vd_on - vd_off
    if not change > 0:
        raise BenchError(
            f"the tone moved out_p - out_n by {change * 1e3:.6g} mV, so the output sense is wrong"
            " (a tone must raise out_p - out_n)")

    return {
        "gain_db": 20 * math.log10(change / vin),
        "acv_per_volt": change / vin**2,
        "vd_on_mv": vd_on * 1e3,
        "vd_off_mv": vd_off * 1e3,
    }


def main():
    path = run_folder() / VALUES_FILE
    print(f"{SCRIPT}: reading {path}")
    values = read_values(path, ["vin_v", "vd_off_v", "vd_on_v"])
    print_figures(figures(values["vin_v"], values["vd_off_v"], values["vd_on_v"]))


if __name__ == "__main__":
    run(SCRIPT, main)
