"""Junction estimate of the schematic netlists"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "junctions"
SCRIPT = ROOT / "scripts" / "junctions.awk"


def run_awk(case):
    return subprocess.run(["awk", "-f", str(SCRIPT), str(CASES / case)], capture_output=True, text=True)


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


# Hand calculation, by the kit symbol's formulas with 0.29 um of diffusion:
# XM1, W = 80, nf = 16: a finger is 5 um, 8 drains and 9 sources.
#   ad = 8 * 5 * 0.29 = 11.6, as = 9 * 5 * 0.29 = 13.05,
#   pd = 2 * 8 * (5 + 0.29) = 84.64, ps = 2 * 9 * (5 + 0.29) = 95.22.
# XM7, W = 32, nf = 4: a finger is 8 um, 2 drains and 3 sources.
#   ad = 2 * 8 * 0.29 = 4.64, as = 3 * 8 * 0.29 = 6.96, pd = 2 * 2 * 8.29 = 33.16, ps = 2 * 3 * 8.29 = 49.74.
HAND = {
    "XM1": {"ad": 11.6, "as": 13.05, "pd": 84.64, "ps": 95.22},
    "XM7": {"ad": 4.64, "as": 6.96, "pd": 33.16, "ps": 49.74},
}


def test_areas_match_hand_calculation():
    done = run_awk("fets.spice")
    assert done.returncode == 0, done.stderr
    lines = {line.split()[0]: line for line in done.stdout.splitlines() if line.startswith("X")}
    for device, want in HAND.items():
        got = params(lines[device])
        print(device, {key: got[key] for key in want})
        for key, value in want.items():
            assert float(got[key]) == pytest.approx(value, rel=1e-6)


def test_given_areas_and_resistors_are_left_alone():
    done = run_awk("fets.spice")
    lines = {line.split()[0]: line for line in done.stdout.splitlines() if line.startswith("X")}
    assert lines["XMK"].count(" ad=") == 1 and " ad=9 " in lines["XMK"]
    assert " ad=" not in lines["XR1"]
    assert done.stdout.count("\n") == (CASES / "fets.spice").read_text().count("\n")


def test_width_that_is_no_number_fails():
    done = run_awk("no_width.spice")
    print(done.stderr)
    assert done.returncode != 0
    assert "has no plain W and nf" in done.stderr


def test_missing_netlist_fails():
    assert run_awk("missing.spice").returncode != 0
