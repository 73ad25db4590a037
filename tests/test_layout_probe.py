"""Layout probe refuses missing and garbled netlists"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def probe(tmp_path, slice_text, extracted, lib=LIB):
    """Run the probe script in a copy holding only the given netlists; return the finished process."""
    for folder in ("benches", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/wurx_detector.spice").write_text(slice_text)
    if extracted:
        (tmp_path / "build/extracted").mkdir()
        for cell in ("ed_core", "ed_bias"):
            (tmp_path / f"build/extracted/{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    return subprocess.run(["sh", "scripts/layout_probe.sh", str(lib)], cwd=tmp_path, capture_output=True, text=True)


def test_missing_extraction_fails(tmp_path):
    print("probing without the extracted netlists")
    done = probe(tmp_path, (ROOT / "tests/cases/layout_probe/slice.spice").read_text(), extracted=False)
    assert done.returncode != 0
    assert "ed_core.spice" in done.stderr
    assert "c_p_ff" not in done.stdout


def test_garbled_slice_netlist_fails(tmp_path):
    # Give an empty library, because reading the kit's takes ngspice about 10 s before it fails
    print("probing a slice netlist that ngspice cannot read")
    done = probe(tmp_path, "this is no netlist\n", extracted=True, lib=ROOT / "tests/cases/layout_probe/empty_tt.lib")
    assert done.returncode != 0
    assert "c_p_ff" not in done.stdout
