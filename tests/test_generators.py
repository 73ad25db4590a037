"""Layout generator limits"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def generate(tmp_path, call):
    """Run one generator call in Magic and return (caught, message)."""
    script = tmp_path / "call.tcl"
    script.write_text(
        f"source {ROOT / 'prim/draw.tcl'}\n"
        f"source {ROOT / 'prim/unitarray.tcl'}\n"
        f"source {ROOT / 'prim/resarray.tcl'}\n"
        f"puts \"RESULT [catch {{{call}}} message] $message\"\n"
        "quit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                         cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("RESULT ")]
    assert len(lines) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    caught, _, message = lines[0][len("RESULT "):].partition(" ")
    return caught == "1", message


@pytest.mark.parametrize("call, words", [
    ("eu::unitarray a 16 {{t0 0.41 t0 0.41}} {t0 g} g", "unit width 0.41 um"),
    ("eu::unitarray a 16 {{t0 1.01 t0 1.01}} {t0 g} g", "unit width 1.01 um"),
    ("eu::unitarray a 20.01 {{t0 1.0 t0 1.0}} {t0 g} g", "unit length 20.01 um"),
    ("eu::unitarray a 0.49 {{t0 1.0 t0 1.0}} {t0 g} g", "unit length 0.49 um"),
    ("eu::unitarray a 16 {{t0 1.0 t9 1.0}} {t0 g} g", "net t9 has no trunk"),
    ("eu::unitarray a 16 {{t0 1.0 t0}} {t0 g} g", "needs four fields"),
    ("eu::unitarray a 2 {{t1 1.0 t0 1.0}} {t0 t1 g} g", "trunk of t1 must lie left"),
    ("eu::unitarray a 2 {{t0 1.0 t1 0.5}} {t0 t1 g} g", "unequal width"),
    ("eu::resarray b 0.49 2 vdd p n", "segment length 0.49 um"),
    ("eu::resarray b 3 3 vdd p n", "not 3"),
])
def test_refused(tmp_path, call, words):
    print(f"refusing: {call}")
    caught, message = generate(tmp_path, call)
    assert caught, message
    assert words in message


@pytest.mark.parametrize("call", [
    "eu::unitarray a 2 {{t0 0.42 t0 0.42}} {t0 g} g",
    "eu::unitarray a 2 {{t0 1.0 t1 1.0}} {t0 t1 g} g",
    "eu::resarray b 0.5 2 vdd p n",
])
def test_accepted_at_limit(tmp_path, call):
    print(f"drawing: {call}")
    caught, message = generate(tmp_path, call)
    assert not caught, message


@pytest.mark.parametrize("name, value, words", [
    ("dac_n_ref", "5", "four reference units, not 5"),
    ("dac_r_nseg", "3", "two segments per load, not 3"),
    ("dac_sw_w", "1.01", "not dac_sw_w 1.01"),
    ("dac_inv_wp", "1.01", "not dac_inv_wp 1.01"),
    ("dac_l", "11.5", "unit length 11.5 um is too short"),
])
def test_trim_dac_refuses_other_plans(tmp_path, name, value, words):
    print(f"drawing trim_dac with {name} {value}")
    for folder in ("design", "prim"):
        (tmp_path / folder).mkdir()
        for source in (ROOT / folder).glob("*.tcl"):
            (tmp_path / folder / source.name).write_text(source.read_text())
    sizes = tmp_path / "design/sizes.tcl"
    text = sizes.read_text()
    assert f"set {name} " in text
    sizes.write_text("\n".join(f"set {name} {value}" if line.startswith(f"set {name} ") else line
                               for line in text.splitlines()) + "\n")
    work = tmp_path / "mag"
    work.mkdir()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                          str(tmp_path / "design/trim_dac.tcl")],
                         cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert words in run.stdout + run.stderr
    assert not (tmp_path / "build/gds/trim_dac.gds").exists()
