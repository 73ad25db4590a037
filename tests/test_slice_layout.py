"""Slice layout input checks"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/slice_layout"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
CELLS = ("ed_core", "ed_bias", "trim_dac", "ed_drive")
SLICE = "wurx_detector"

# Labels of the slice's own cell: its ports and five nets that only join its cells
PORTS = tuple("vdd vss rf_p rf_n en trim0 trim1 trim2 trim3 trim4 trim5 ibias out_p out_n".split())
LABELS = PORTS + ("bulk_p", "bulk_n", "cm", "gqp", "gqn")


def magic(script, cwd):
    """Run one Magic session on a script; return its output."""
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                         cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return run.stdout + run.stderr


# Read and write calls, one session for all
MISSING = "/nonexistent/ed_bias.wires"
ROUND_TRIP = ("set eu::wires {}; "
              "eu::wire vb1 m3 1.23456 0.1 7 12.3444; "
              "eu::wire vb1 via2 -2.5 0 -2.1 0.4; "
              "eu::write_wires trip.wires; "
              "eu::read_wires trip.wires")
CALLS = {
    "nets": f"dict keys [eu::read_wires {{{CASES}/good.wires}}]",
    "en": f"dict get [eu::read_wires {{{CASES}/good.wires}}] en",
    "five_fields": f"eu::read_wires {{{CASES}/five_fields.wires}}",
    "two_points": f"eu::read_wires {{{CASES}/two_points.wires}}",
    "nan": f"eu::read_wires {{{CASES}/nan.wires}}",
    "missing": f"eu::read_wires {MISSING}",
    "round_trip": ROUND_TRIP,
}


@pytest.fixture(scope="module")
def calls(tmp_path_factory):
    """Each call's caught flag and result, from one Magic session."""
    folder = tmp_path_factory.mktemp("wires")
    sources = [ROOT / "prim/draw.tcl"]
    sources += sorted(path for path in (ROOT / "prim").glob("*.tcl") if path.name != "draw.tcl")
    script = folder / "calls.tcl"
    script.write_text(
        "".join(f"source {path}\n" for path in sources)
        + "".join(f"puts \"RESULT {name} [catch {{{call}}} message] [string map {{\\n {{ }}}} $message]\"\n"
                  for name, call in CALLS.items())
        + "quit -noprompt\n")
    print(f"running {len(CALLS)} wire calls in one Magic session")
    output = magic(script, folder)
    results = {}
    for line in output.splitlines():
        if line.startswith("RESULT "):
            name, caught, message = (line[len("RESULT "):].split(" ", 2) + [""])[:3]
            results[name] = (caught == "1", message)
    assert sorted(results) == sorted(CALLS), output[-2000:]
    return results


def test_read_groups_by_net(calls):
    print("reading a good wires file")
    assert calls["nets"] == (False, "vss en plg")
    caught, message = calls["en"]
    assert not caught, message
    assert message == "{via2 12.810 35.605 13.210 36.005} {m3 12.860 35.805 13.160 131.720}"


REFUSED_READS = {
    "five_fields": f"read_wires: {CASES}/five_fields.wires: garbled line 'en m3 12.860 35.805 13.160'",
    "two_points": f"read_wires: {CASES}/two_points.wires en '1.2.3' is no number",
    "nan": f"read_wires: {CASES}/nan.wires en 'NaN' is no number",
    "missing": f"couldn't open \"{MISSING}\": no such file or directory",
}


@pytest.mark.parametrize("name", REFUSED_READS)
def test_read_refuses(calls, name):
    print(f"reading the {name} case")
    caught, message = calls[name]
    assert caught, message
    assert REFUSED_READS[name] in message


def test_write_then_read(calls):
    print("writing two pieces and reading them back")
    caught, message = calls["round_trip"]
    assert not caught, message
    assert message == "vb1 {{m3 1.235 0.100 7.000 12.344} {via2 -2.500 0.000 -2.100 0.400}}"


# Slice runs, each its own session since the script quits
def drop_bias_plg(text):
    return "".join(line for line in text.splitlines(True) if not line.startswith("plg "))


def double_core_plg(text):
    trunk = next(line for line in text.splitlines(True) if line.startswith("plg m3 "))
    return text + trunk


def dac_en_on_m2(text):
    return text.replace("en m3 ", "en m2 ")


def drop_drive_gqn(text):
    return "".join(line for line in text.splitlines(True) if not line.startswith("gqn "))


RUNS = {
    "good": (None, None, None),
    "no_plg": ("ed_bias", drop_bias_plg, "wurx_detector: ed_bias offers no metal for net plg"),
    "two_plg": ("ed_core", double_core_plg, "wurx_detector: ed_core offers 2 pieces for net plg, not one"),
    "en_m2": ("trim_dac", dac_en_on_m2, "wurx_detector: trim_dac offers m2 for en, which the slice cannot land on"),
    "no_gqn": ("ed_drive", drop_drive_gqn, "wurx_detector: ed_drive offers no trunk for net gqn"),
}


def copy_scripts(folder):
    for part in ("design", "prim"):
        (folder / part).mkdir()
        for source in (ROOT / part).glob("*.tcl"):
            shutil.copy(source, folder / part)


def build_cell(folder, name):
    """Draw one cell in the copy at folder; return its output."""
    work = folder / f"mag_{name}"
    work.mkdir()
    return magic(folder / f"design/{name}.tcl", work)


def slice_run(folder, cells, cell, edit):
    """Run the slice script on a copy of the project with one cell's wires edited; return its output."""
    copy_scripts(folder)
    gds = folder / "build/gds"
    gds.mkdir(parents=True)
    for name in CELLS:
        for suffix in (".gds", ".wires"):
            shutil.copy(cells / "build/gds" / (name + suffix), gds)
    if edit:
        wires = gds / f"{cell}.wires"
        text = wires.read_text()
        changed = edit(text)
        assert changed != text, f"{edit.__name__} left {cell}.wires as it was"
        wires.write_text(changed)
    work = folder / "mag"
    work.mkdir()
    return magic(folder / "design/wurx_detector.tcl", work)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every slice run of this file, two at a time, on cells drawn once in a copy of their own."""
    cells = tmp_path_factory.mktemp("cells")
    copy_scripts(cells)
    print(f"drawing {' '.join(CELLS)} for the slice runs")
    with ThreadPoolExecutor(max_workers=2) as pool:
        drawn = dict(zip(CELLS, pool.map(lambda name: build_cell(cells, name), CELLS)))
    for name in CELLS:
        for suffix in (".gds", ".wires"):
            assert (cells / "build/gds" / (name + suffix)).exists(), drawn[name][-2000:]
    folders = {name: tmp_path_factory.mktemp(name) for name in RUNS}
    print(f"running the slice script {len(RUNS)} times, two at a time")
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(zip(RUNS, pool.map(lambda name: slice_run(folders[name], cells, *RUNS[name][:2]), RUNS)))
    return {name: (folders[name], outputs[name]) for name in RUNS}


@pytest.mark.parametrize("name", [name for name in RUNS if name != "good"])
def test_slice_refuses(runs, name):
    print(f"slice with {name}")
    folder, output = runs[name]
    assert RUNS[name][2] in output, output[-2000:]
    assert not (folder / "build/gds/wurx_detector.gds").exists()


# Slice labels, read from the GDS with KLayout
def label_shapes(layout, name=None):
    """(layer index, text shape) of every label in the slice's own cell, leaving out its instances."""
    top = layout.cell(SLICE)
    if top is None:
        raise ValueError(f"the layout holds no cell {SLICE}")
    return [(index, shape) for index in layout.layer_indexes()
            for shape in top.shapes(index).each(kdb.Shapes.STexts)
            if name is None or shape.text_string == name]


def missing_labels(gds):
    """The slice labels that the GDS file lacks. KLayout raises on a file that is missing or garbled."""
    layout = kdb.Layout()
    layout.read(str(gds))
    found = {shape.text_string for _, shape in label_shapes(layout)}
    return [name for name in LABELS if name not in found]


@pytest.fixture(scope="module")
def slice_gds(runs):
    folder, output = runs["good"]
    gds = folder / "build/gds/wurx_detector.gds"
    assert gds.is_file() and gds.stat().st_size > 0, output[-2000:]
    return gds


def test_slice_drawn(runs, slice_gds):
    print("slice from the built cells")
    folder, output = runs["good"]
    assert re.search(r"wurx_detector: -?\d+ -?\d+ -?\d+ -?\d+", output), output[-2000:]
    print(f"reading the labels of {slice_gds.name}")
    assert missing_labels(slice_gds) == []


@pytest.mark.parametrize("name", LABELS)
def test_slice_label_dropped(slice_gds, tmp_path, name):
    print(f"slice without its {name} label")
    layout = kdb.Layout()
    layout.read(str(slice_gds))
    texts = label_shapes(layout, name)
    assert texts, f"{slice_gds} has no {name} label to drop"
    for index, shape in texts:
        layout.cell(SLICE).shapes(index).erase(shape)
    copy = tmp_path / "wurx_detector.gds"
    layout.write(str(copy))
    assert missing_labels(copy) == [name]


def truncated(gds, folder):
    copy = folder / "truncated.gds"
    copy.write_bytes(gds.read_bytes()[:4096])
    return copy


UNREADABLE = {
    "missing": (lambda gds, folder: folder / "no_such.gds", RuntimeError, "Unable to open file"),
    "truncated": (truncated, RuntimeError, "end-of-file"),
    "not_a_layout": (lambda gds, folder: CASES / "not_a_layout.txt", RuntimeError, "unknown format"),
    "other_cell": (lambda gds, folder: gds.parent / "ed_core.gds", ValueError, "no cell wurx_detector"),
}


@pytest.mark.parametrize("name", UNREADABLE)
def test_slice_labels_unreadable(slice_gds, tmp_path, name):
    print(f"reading the labels of the {name} case")
    make, error, words = UNREADABLE[name]
    with pytest.raises(error, match=words):
        missing_labels(make(slice_gds, tmp_path))
