"""Bench device sizes"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design/sizes.tcl"
BENCHES = ROOT / "benches"
CASES = ROOT / "tests/cases/bench_sizes"
CASE_SIZES = ROOT / "tests/cases/sizecheck/sizes_detector.tcl"

_spec = importlib.util.spec_from_file_location("sizecheck", ROOT / "scripts/sizecheck.py")
sizecheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sizecheck)
InputError = sizecheck.InputError

# Design devices that a deck copies outside the slice, by deck and instance
COPIES = {
    "dac.sp": {"xload_p": ("ed_core", "M8"), "xload_n": ("ed_core", "M7")},
    "coupler.sp": {"xcopy_1": ("ed_core", "CP1"), "xcopy_a": ("ed_drive", "CAP"), "xcopy_q": ("ed_drive", "CPQ")},
}
KIT = "sky130_fd_pr__"


# Deck reader and check

def kit_devices(path):
    """The kit device lines of a deck outside its .control blocks, by instance name in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise InputError(f"{path}: can't read deck ({err.strerror or err})") from err
    devices, control = {}, None
    for n, line in sizecheck._logical_lines(text):
        # Skip the title, which SPICE takes from the first line whatever it holds
        if n == 1:
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = n
        elif word == ".endc":
            control = None
        if control is not None or word.startswith("."):
            continue
        try:
            tokens = sizecheck._split(line)
        except ValueError as err:
            raise InputError(f"{path}:{n}: {err}: {line!r}") from None
        positional = [t for t in tokens if "=" not in t]
        kit = [k for k, t in enumerate(positional) if t.lower().startswith(KIT)]
        if not kit:
            continue
        if kit != [len(positional) - 1] or line[0] not in "xX" or tokens[:len(positional)] != positional:
            raise InputError(f"{path}:{n}: a kit model that does not end the nodes of an X line: {line!r}")
        params = dict(t.split("=", 1) for t in tokens[len(positional):])
        params = {key.lower(): value for key, value in params.items()}
        inst = positional[0].lower()
        if inst in devices:
            raise InputError(f"{path}:{n}: device {positional[0]} appears twice")
        devices[inst] = sizecheck.Device(positional[0], positional[1:-1], positional[-1], params, n)
    if control is not None:
        raise InputError(f"{path}:{control}: .control without .endc")
    return devices


def copy_problems(deck, copies, sizes_path):
    """Problems between the copies in a deck and the devices they copy; [] when all agree."""
    sizes = sizecheck.read_sizes(sizes_path)
    found = kit_devices(deck)
    problems = [f"{found[inst].inst}: a kit device that copies no listed design device"
                for inst in sorted(found.keys() - copies.keys())]
    for inst, (cell, name) in sorted(copies.items()):
        want = sizecheck.expected_devices(sizes, cell)[name]
        if inst not in found:
            problems.append(f"{inst}: the copy of {cell} {name} is missing from the deck")
            continue
        dev = found[inst]
        if dev.model.lower() != want["model"]:
            problems.append(f"{dev.inst}: model {dev.model}, {cell} {name} is {want['model']}")
        if len(dev.nodes) != 4:
            problems.append(f"{dev.inst}: {len(dev.nodes)} nodes, expected 4")
        for key, size in (("W", want["wname"]), ("L", want["lname"])):
            value = sizecheck._param(dev, key, problems)
            if value is not None and not sizecheck.close(value, want[key]):
                problems.append(f"{dev.inst}: {key}={dev.params[key.lower()]}, "
                                f"{size} = {want[key]:.12g} (off by {value / want[key] - 1:+.2e})")
        counts = {}
        for key, expected in (("nf", want["nf"]), ("m", want["m"])):
            counts[key] = sizecheck._param(dev, key, problems, integer=True)
            if counts[key] is not None and counts[key] != expected:
                problems.append(f"{dev.inst}: {key}={dev.params[key]}, {cell} {name} has {expected}")
        if "mult" in dev.params:
            mult = sizecheck._param(dev, "mult", problems)
            if None not in (mult, counts["m"]) and mult != counts["m"]:
                problems.append(f"{dev.inst}: mult={dev.params['mult']} disagrees with m={dev.params['m']}")
    return problems


# The project's decks

@pytest.mark.parametrize("deck", sorted(COPIES))
def test_deck_copies_follow_sizes(deck):
    print(f"checking the copies in benches/{deck} against design/sizes.tcl")
    problems = copy_problems(BENCHES / deck, COPIES[deck], SIZES)
    assert not problems, f"benches/{deck} differs from design/sizes.tcl:\n" + "\n".join(problems)


def test_every_kit_device_is_a_listed_copy():
    decks = sorted(BENCHES.glob("*.sp"))
    print(f"reading the kit devices of {len(decks)} decks")
    assert decks
    for deck in decks:
        assert sorted(kit_devices(deck)) == sorted(COPIES.get(deck.name, {})), deck.name


# Made-up decks, against the made-up sizes of the size check cases

LOADS = COPIES["dac.sp"]


@pytest.mark.parametrize("deck", ["good.sp", "width_within.sp"])
def test_case_passes(deck):
    print(f"checking {deck}")
    assert copy_problems(CASES / deck, LOADS, CASE_SIZES) == []


@pytest.mark.parametrize("deck, words", [
    ("width_off.sp", ["xload_p: W=12.0000132", "core_load_w = 12", "+1.10e-06"]),
    ("length_off.sp", ["xload_n: L=1.49999835", "core_load_l = 1.5", "-1.10e-06"]),
    ("nf_off.sp", ["xload_p: nf=3", "ed_core M8 has 4"]),
    ("m_off.sp", ["xload_n: m=2", "ed_core M7 has 1"]),
    ("mult_off.sp", ["xload_p: mult=2 disagrees with m=1"]),
    ("model_off.sp", ["xload_n: model sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]),
    ("missing_copy.sp", ["xload_n: the copy of ed_core M7 is missing"]),
    ("unlisted.sp", ["xload_x: a kit device that copies no listed design device"]),
    ("not_literal.sp", ["load_p: W={wload} is not a literal number"]),
    ("no_nf.sp", ["load_p: no nf= on the device line"]),
])
def test_case_fails(deck, words):
    print(f"checking {deck}")
    found = copy_problems(CASES / deck, LOADS, CASE_SIZES)
    assert len(found) == 1, found
    for word in words:
        assert word in found[0], found


@pytest.mark.parametrize("deck, sizes, words", [
    ("no_such_deck.sp", CASE_SIZES, ["can't read deck"]),
    ("garbled.sp", CASE_SIZES, ["garbled.sp:6:", "unbalanced"]),
    ("no_endc.sp", CASE_SIZES, ["no_endc.sp:9:", ".control without .endc"]),
    ("twice.sp", CASE_SIZES, ["twice.sp:7:", "xload_p appears twice"]),
    ("model_inside.sp", CASE_SIZES, ["model_inside.sp:7:", "does not end the nodes"]),
    ("good.sp", "no_load_w", ["lacks core_load_w"]),
    ("good.sp", CASES / "no_such_sizes.tcl", ["can't read sizes file"]),
])
def test_case_bad_input(tmp_path, deck, sizes, words):
    # Write the sizes without core_load_w from the case sizes, line for line
    if sizes == "no_load_w":
        lines = CASE_SIZES.read_text().splitlines(keepends=True)
        sizes = tmp_path / "sizes_no_load_w.tcl"
        sizes.write_text("".join(line for line in lines if not line.startswith("set core_load_w ")))
        assert len(sizes.read_text().splitlines()) == len(lines) - 1
    print(f"checking {deck} against {sizes.name}")
    with pytest.raises(InputError) as err:
        copy_problems(CASES / deck, LOADS, sizes)
    for word in words:
        assert word in str(err.value)
