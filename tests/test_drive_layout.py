"""Drive layout plan"""

import importlib.util
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

# Draw with the layout plan tests' own runner
_spec = importlib.util.spec_from_file_location("layout_plans", Path(__file__).with_name("test_layout_plans.py"))
layout_plans = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout_plans)


def draw(folder, changes):
    return layout_plans.draw(folder, "ed_drive", changes)


# A size just past each limit, with the words of the refusal
REFUSED = [
    ({"drive_pair_nf": 14}, "drive_pair_nf 14 does not fill whole ABBA groups"),
    ({"drive_pair_nf": 0}, "drive_pair_nf 0 does not fill whole ABBA groups"),
    ({"drive_tail_m": 0}, "drive_tail_m 0 is no positive count"),
    ({"drive_tail_m": 23.5}, "drive_tail_m 23.5 is no positive count"),
    ({"drive_sw_nf": 0}, "drive_sw_nf 0 is no positive count"),
    ({"drive_cq_w": 1.43}, "drive_cq_w 1.43 um leaves the loads on the quad gate contacts"),
    ({"drive_cq_w": 100.5}, "drive_cq_w 100.5 um is above 100 um"),
    ({"drive_cq_l": 0.99}, "drive_cq_l 0.99 um is outside 1 um to 100 um"),
    ({"drive_cq_l": 100.5}, "drive_cq_l 100.5 um is outside 1 um to 100 um"),
    ({"drive_pair_l": 0.24}, "gate length 0.24 um is below 0.25 um"),
    ({"drive_sw_w": 1.64, "drive_sw_nf": 4}, "finger width 0.41 um is below the kit's 0.42 um"),
    ({"drive_rl_l": 0.45}, "strip length 0.45 um is below the kit's 0.5 um"),
    ({"drive_rb_l": 200.5}, "strip length 200.5 um is above 200 um"),
    ({"drive_pair_w": "60um"}, "drive_pair_w '60um' is no number"),
]

# The committed sizes, and each limit itself at once
DRAWN = {
    "committed": {},
    "limits": {"drive_pair_nf": 4, "drive_tail_m": 1, "drive_sw_nf": 1, "drive_cq_w": 1.44, "drive_cq_l": 1},
}


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Every draw of this file, each Magic run in a folder of its own, as many at once as there are cores."""
    jobs = [changes for changes, _ in REFUSED] + list(DRAWN.values())
    folders = [tmp_path_factory.mktemp("drive") for _ in jobs]
    cores = len(os.sched_getaffinity(0))
    print(f"drawing ed_drive {len(jobs)} times, {cores} at a time")
    with ThreadPoolExecutor(max_workers=cores) as pool:
        outputs = list(pool.map(draw, folders, jobs))
    return {repr(changes): (folder, output) for changes, folder, output in zip(jobs, folders, outputs)}


@pytest.mark.parametrize("changes, words", REFUSED)
def test_refused(outcomes, changes, words):
    print(f"drawing ed_drive with {changes}")
    folder, output = outcomes[repr(changes)]
    assert words in output, output[-2000:]
    assert not (folder / "build/gds/ed_drive.gds").exists()


@pytest.mark.parametrize("name", DRAWN)
def test_drawn(outcomes, name):
    print(f"drawing ed_drive with the {name} sizes")
    folder, output = outcomes[repr(DRAWN[name])]
    assert (folder / "build/gds/ed_drive.gds").stat().st_size > 0, output[-2000:]
    wires = (folder / "build/gds/ed_drive.wires").read_text()
    for port in "vdd vss rf_p rf_n enb pbias gqp gqn".split():
        assert f"\n{port} m3 " in "\n" + wires, port
