"""Core, bias and DAC layouts refuse sizes their floorplans cannot draw"""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def draw(tmp_path, cell, changes):
    """Run a cell's layout script on a copy whose sizes file has the changes; return its output."""
    for folder in ("design", "prim"):
        (tmp_path / folder).mkdir()
        for source in (ROOT / folder).glob("*.tcl"):
            (tmp_path / folder / source.name).write_text(source.read_text())
    sizes = tmp_path / "design/sizes.tcl"
    lines = sizes.read_text().splitlines()
    for name, value in changes.items():
        assert any(line.startswith(f"set {name} ") for line in lines), name
        lines = [f"set {name} {value}" if line.startswith(f"set {name} ") else line for line in lines]
    sizes.write_text("\n".join(lines) + "\n")
    work = tmp_path / "mag"
    work.mkdir()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                          str(tmp_path / f"design/{cell}.tcl")],
                         cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return run.stdout + run.stderr


REFUSED = [
    ("ed_core", {"core_m1_nf": 18}, "core_m1_nf 18 does not fill whole ABBA groups"),
    ("ed_core", {"core_m1_nf": 15}, "core_m1_nf 15 is odd"),
    ("ed_core", {"core_load_nf": 3}, "core_load_nf 3 is odd"),
    ("ed_core", {"core_rcm_l": 1050}, "core_rcm_l 1050 um is no multiple of 100 um"),
    ("ed_core", {"core_rdeg_l": 55}, "core_rdeg_l 55 um is no multiple of the 10 um strips"),
    ("ed_core", {"core_bleed_m": 7}, "core_bleed_m 7 is odd"),
    ("ed_core", {"core_tail_m": 29}, "the top tail row of 8 units needs even counts that fit, not 5 and twice 2"),
    ("ed_core", {"core_tail_m": 30}, "the top tail row of 8 units needs even counts that fit, not 6 and twice 2"),
    ("ed_core", {"core_cmfb_tail_m": 3}, "the top tail row of 8 units needs even counts that fit, not 4 and twice 3"),
    ("ed_core", {"core_quad_nf": 3}, "core_quad_nf 3 is odd, and each quad pair runs ABBA"),
    ("ed_core", {"core_casn_nf": 0}, "core_casn_nf 0 is no finger count"),
    ("ed_core", {"core_casp_nf": 2.5}, "core_casp_nf 2.5 is no finger count"),
    ("ed_core", {"core_casn_l": 0.14}, "gate length 0.14 um is below the kit's 0.15 um"),
    ("ed_core", {"core_ctl_m": 6}, "holds 7 units a side and 2 reference units, not 6 and 2"),
    ("ed_core", {"core_m1_l": 0.2}, "gate length 0.2 um is below 0.25 um"),
    ("ed_core", {"core_m1_w": "80um"}, "core_m1_w '80um' is no number"),
    ("ed_core", {"core_cb_l": 0.58}, "core_cb_l 0.58 um is shorter than the 0.585 um gate"),
    ("ed_core", {"core_cb_w": 0.47}, "core_cb_w 0.47 um leaves the reuse couplers' wells narrower than the kit's 0.84 um"),
    ("ed_core", {"core_cb_w": 20.38}, "core_cb_w 20.38 um brings the reuse couplers' gate contacts down to the pbias bar"),
    ("ed_bias", {"bias_rd_l": "4x9"}, "bias_rd_l '4x9' is no number"),
    ("ed_bias", {"bias_pref_m": 3}, "two reference units, not bias_pref_m 3"),
    ("ed_bias", {"bias_rt_l": 25}, "bias_rt_l 25 um is no multiple of the 12 um strips"),
    ("ed_bias", {"bias_vref_bot_l": 230}, "bias_vref_bot_l 230 um is no multiple of the 12 um strips"),
    ("ed_bias", {"bias_rkn_l": 0.4}, "strip length 0.4 um is below the kit's 0.5 um"),
    ("ed_bias", {"bias_rkp_l": "27u"}, "bias_rkp_l '27u' is no number"),
    ("trim_dac", {"dac_enb_wn": 0.86}, "the inverter nfet row fits devices up to 0.85 um wide, not dac_enb_wn 0.86"),
    ("trim_dac", {"dac_inv_wn": 1.0}, "the inverter nfet row fits devices up to 0.85 um wide, not dac_inv_wn 1.0"),
    ("trim_dac", {"dac_enb_wp": 1.01}, "the tail rows fit devices up to 1.0 um wide, not dac_enb_wp 1.01"),
]
DRAWN = ["ed_core", "ed_bias", "trim_dac"]


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Every draw of this file, each Magic run in a folder of its own, as many at once as there are cores."""
    jobs = [(cell, changes) for cell, changes, _ in REFUSED] + [(cell, {}) for cell in DRAWN]
    folders = [tmp_path_factory.mktemp(cell) for cell, _ in jobs]
    cores = len(os.sched_getaffinity(0))
    print(f"drawing {len(jobs)} layouts, {cores} at a time")
    with ThreadPoolExecutor(max_workers=cores) as pool:
        outputs = list(pool.map(lambda job: draw(job[1], *job[0]), zip(jobs, folders)))
    return {repr(job): (folder, output) for job, folder, output in zip(jobs, folders, outputs)}


@pytest.mark.parametrize("cell, changes, words", REFUSED)
def test_refused(outcomes, cell, changes, words):
    print(f"drawing {cell} with {changes}")
    folder, output = outcomes[repr((cell, changes))]
    assert words in output, output[-2000:]
    assert not (folder / f"build/gds/{cell}.gds").exists()


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_from_the_sizes(outcomes, cell):
    print(f"drawing {cell} from the committed sizes")
    folder, output = outcomes[repr((cell, {}))]
    assert (folder / f"build/gds/{cell}.gds").stat().st_size > 0, output[-2000:]
    assert f"{cell}: " in output
