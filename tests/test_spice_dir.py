"""Generator SPICE folder"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def test_generators_write_under_build(tmp_path):
    """A generator called without the layout setup writes into build/spice of its own folder,
    and the layout setup moves the folder to build/spice of the project."""
    project = tmp_path / "project"
    for part in ("design", "prim"):
        (project / part).mkdir(parents=True)
        for source in (ROOT / part).glob("*.tcl"):
            shutil.copy(source, project / part)
    sources = [project / "prim/draw.tcl"]
    sources += sorted(path for path in (project / "prim").glob("*.tcl") if path.name != "draw.tcl")
    script = tmp_path / "calls.tcl"
    script.write_text(
        "".join(f"source {path}\n" for path in sources)
        + "load blank -silent\n"
        + "puts \"RESULT call [catch {eu::reschain r 0.5 {dummy a dummy} {a {p q}} vss} message] $message\"\n"
        + f"source {project / 'design/layout_setup.tcl'}\n"
        + "puts \"RESULT setup $eu::spice_dir\"\n"
        + "quit -noprompt\n")
    work = tmp_path / "work"
    work.mkdir()

    print("drawing a resistor chain with the default SPICE folder")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                         cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = run.stdout + run.stderr
    results = dict(line[len("RESULT "):].split(" ", 1) for line in run.stdout.splitlines()
                   if line.startswith("RESULT "))
    assert sorted(results) == ["call", "setup"], output[-2000:]

    print("checking where the netlist went")
    assert results["call"].startswith("0"), output[-2000:]
    written = work / "build/spice/r.spice"
    assert written.read_text().startswith("* r, written by its Magic generator"), output[-2000:]
    assert sorted(path.name for path in work.rglob("*.spice")) == ["r.spice"]

    print("checking the folder the layout setup names")
    assert Path(results["setup"]) == project / "build/spice"
