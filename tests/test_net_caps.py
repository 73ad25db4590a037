"""Wiring capacitance sums of extracted nets"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "net_caps"
sys.path.insert(0, str(ROOT / "scripts"))

import net_caps  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "net_caps.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_sums_match_hand_calculation():
    # a: 2 + 1.5 to vss, 0.75 to b, 4 to c, so 8.25 fF in all; b: 0.75 + 3 = 3.75 fF
    sums = net_caps.coupling(CASES / "small.spice", ["a", "b"])
    print({net: dict(found) for net, found in sums.items()})
    assert sum(sums["a"].values()) == pytest.approx(8.25e-15)
    assert sums["a"]["vss"] == pytest.approx(3.5e-15)
    assert sum(sums["b"].values()) == pytest.approx(3.75e-15)


def test_largest_neighbour_first_in_both_orders():
    # b meets c (3 fF) after a (0.75 fF) in the file, and a meets c (4 fF) last of three
    done = run(CASES / "small.spice", "b", "a", "--least", "0")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "b 3.8 fF: c 3.00 a 0.75"
    assert lines[1] == "a 8.2 fF: c 4.00 vss 3.50 b 0.75"


def test_neighbour_just_below_the_least_is_left_out():
    done = run(CASES / "small.spice", "a", "--least", "0.76")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert " b " not in done.stdout + " "


@pytest.mark.parametrize("case, net, words", [
    ("garbled.spice", "a", "'lots' is no capacitance"),
    ("short.spice", "a", "a capacitor needs two nets and a value"),
    ("missing.spice", "a", "can't read"),
    ("small.spice", "nowhere", "no capacitor in"),
])
def test_bad_input_fails(case, net, words):
    done = run(CASES / case, net)
    print(done.stderr)
    assert done.returncode == 1
    assert words in done.stderr
