"""Finger merge of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def devices(path):
    body, before, after = merge_fingers.merge(path)
    print(body)
    found = {}
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (nodes, {key: float(value) for key, value in values.items()})
    return found, before, after


def junctions(nodes, values):
    """Junction area and perimeter by net, for all units of one line"""
    units = values.get("m", 1)
    area, perimeter = {}, {}
    for net, a, p in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
        area[net] = area.get(net, 0) + values[a] * units
        perimeter[net] = perimeter.get(net, 0) + values[p] * units
    return area, perimeter


def test_three_fingers_match_hand_sum():
    # Net a takes 1 + 3 + 1.5 = 5.5 um2 and 4 + 8 + 5 = 17 um, net b 2 + 0.5 + 0.25 = 2.75 um2 and 6 + 2 + 1 = 9 um
    found, before, after = devices(CASES / "three_fingers.spice")
    assert (before, after) == (3, 1)
    nodes, values = found["X0"]
    assert nodes[:4] == ["a", "g", "b", "vss"]
    assert values["m"] == values["mult"] == 3
    assert values["ad"] == pytest.approx(5.5 / 3)
    assert values["as"] == pytest.approx(2.75 / 3)
    assert values["pd"] == pytest.approx(17 / 3)
    assert values["ps"] == pytest.approx(3)
    assert (values["w"], values["l"]) == (2, 0.5)


def test_turned_finger_first_keeps_the_net_sums():
    found, _, after = devices(CASES / "three_fingers_turned.spice")
    assert after == 1
    nodes, values = found["X1"]
    assert nodes[:4] == ["b", "g", "a", "vss"]
    area, perimeter = junctions(nodes, values)
    assert area == pytest.approx({"a": 5.5, "b": 2.75})
    assert perimeter == pytest.approx({"a": 17, "b": 9})


def test_capacitors_pass_unchanged():
    body, _, _ = merge_fingers.merge(CASES / "three_fingers.spice")
    assert "Cw0 a vss 1.5e-15" in body.splitlines()


def test_fingers_that_differ_stay_apart():
    found, before, after = devices(CASES / "apart.spice")
    assert before == after == 7
    assert all("m" not in values for _, values in found.values())


def test_resistors_merge_in_either_order_and_apart_on_another_body():
    found, before, after = devices(CASES / "resistors.spice")
    assert (before, after) == (5, 3)
    assert found["X0"][1]["m"] == 2
    assert "m" not in found["X2"][1]
    assert found["X3"] == (["vss", "vss", "vss", "sky130_fd_pr__res_high_po_0p35"], {"l": 2.66, "mult": 2, "m": 2})
    body, _, _ = merge_fingers.merge(CASES / "resistors.spice")
    assert "Rtie0 a a_1 1m" in body.splitlines()


def test_shorted_dummies_split_their_net_total():
    # 0.29 + 1400 + 2 x (0.29 + 0) = 1400.87 um2 over 3 units, half on each end
    found, before, after = devices(CASES / "dummies.spice")
    assert (before, after) == (2, 1)
    _, values = found["X0"]
    assert values["m"] == 3
    assert values["ad"] == values["as"] == pytest.approx(1400.87 / 6)
    assert values["pd"] == values["ps"] == pytest.approx((2.58 + 2600 + 2 * 2.58) / 6)


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "'wide' is no number"),
    ("three_nodes.spice", "needs 4 nodes, the line has 3"),
    ("foreign.spice", "nokit_nfet is no kit transistor or resistor"),
    ("unknown_line.spice", "can't read 'D0 a vss diode'"),
    ("no_ends.spice", "the last .subckt has no .ends"),
    ("counts_differ.spice", "m and mult differ"),
    ("empty.spice", "holds no subcircuit with devices"),
    ("missing.spice", "can't read"),
])
def test_bad_input_fails(tmp_path, case, words):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASES / case), str(target)],
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert words in done.stderr
    assert not target.exists()


def test_command_writes_the_counts(tmp_path):
    target = tmp_path / "out" / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(CASES / "three_fingers.spice"), str(target)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "3 devices, 1 after merging" in done.stdout
    assert target.read_text().startswith("* fingers joined from ")
