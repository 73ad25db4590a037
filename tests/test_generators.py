"""Layout generator limits"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# Net sets that the pair generators draw without complaint
CC_NETS = "{sa s sb s da a db b ga ga gb gb bulk vss}"
ISO_NETS = "{sa vdd da x ga g bulka wa sb vdd db y gb g bulkb wb}"

# A strip must be drawn into a loaded cell
STRIP = "load t -silent; eu::strip"

# One empty group with one bar of net x, stacked into a cell of its own
STACK = "load s_a -silent; load t -silent; eu::stack s {a {bars {x {{1 0 2}}} width 2 height 2}} {}"

# Cells the calls draw, deleted before each call so that none sees another's drawing
CELLS = "a b c g i m r t s s_a"


def generate(tmp_path, calls):
    """Run generator calls one after another in one Magic session; return (caught, message) of each."""
    # Source draw.tcl ahead of the other generators
    sources = [ROOT / "prim/draw.tcl"]
    sources += sorted(path for path in (ROOT / "prim").glob("*.tcl") if path.name != "draw.tcl")
    script = tmp_path / "calls.tcl"
    script.write_text(
        "".join(f"source {path}\n" for path in sources)
        + "".join(f"load blank{index} -silent\n"
                  f"foreach name {{{CELLS}}} {{catch {{cellname delete $name}}}}\n"
                  f"puts \"RESULT {index} [catch {{{call}}} message] [string map {{\\n {{ }}}} $message]\"\n"
                  for index, call in enumerate(calls))
        + "quit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                         cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    results = {}
    for line in run.stdout.splitlines():
        if line.startswith("RESULT "):
            index, caught, message = (line[len("RESULT "):].split(" ", 2) + [""])[:3]
            results[int(index)] = (caught == "1", message)
    assert sorted(results) == list(range(len(calls))), run.stdout[-2000:] + run.stderr[-2000:]
    return [results[index] for index in range(len(calls))]


REFUSED = [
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

    # strip
    (f"{STRIP} xfet d 0.42 0.15 0 0 {{{{g a b}}}}", "device kind xfet is neither nfet nor pfet"),
    (f"{STRIP} nfet d 0.41 0.15 0 0 {{{{g a b}}}}", "finger width 0.41 um is below the kit's 0.42 um"),
    (f"{STRIP} nfet d 100.01 0.15 0 0 {{{{g a b}}}}", "finger width 100.01 um is above 100 um"),
    (f"{STRIP} nfet d 0.42 0.14 0 0 {{{{g a b}}}}", "gate length 0.14 um is below the kit's 0.15 um"),
    (f"{STRIP} nfet d 0.42 100.01 0 0 {{{{g a b}}}}", "gate length 100.01 um is above 100 um"),
    (f"{STRIP} nfet d 0.42 0.15 0 0 {{{{g a}}}}", "finger 'g a' needs a gate, a left and a right net"),
    (f"{STRIP} nfet d 5um 0.15 0 0 {{{{g a b}}}}", "strip: finger width '5um' is no number"),
    (f"{STRIP} nfet d 0.42 abc 0 0 {{{{g a b}}}}", "strip: gate length 'abc' is no number"),
    (f"{STRIP} nfet d NaN 0.15 0 0 {{{{g a b}}}}", "strip: finger width 'NaN' is no number"),
    (f"{STRIP} nfet d 0x1 0.15 0 0 {{{{g a b}}}}", "strip: finger width '0x1' is no number"),
    (f"{STRIP} nfet d 0.42 0.15 0 0 {{}}", "strip: no finger is given"),

    # ccpair
    (f"eu::ccpair c nfet 1 0.24 ABBA {CC_NETS}", "gate length 0.24 um is below 0.25 um"),
    (f"eu::ccpair c nfet 1 100.01 ABBA {CC_NETS}", "gate length 100.01 um is above 100 um"),
    (f"eu::ccpair c nfet 0.41 0.5 ABBA {CC_NETS}", "finger width 0.41 um is below the kit's 0.42 um"),
    (f"eu::ccpair c nfet 100.01 0.5 ABBA {CC_NETS}", "finger width 100.01 um is above 100 um"),
    (f"eu::ccpair c xfet 1 0.5 ABBA {CC_NETS}", "device kind xfet is neither nfet nor pfet"),
    (f"eu::ccpair c nfet 1 0.5 ABCA {CC_NETS}", "pattern 'ABCA' holds letters other than A and B"),
    (f"eu::ccpair c nfet 1 0.5 {{}} {CC_NETS}", "pattern '' holds letters other than A and B"),
    (f"eu::ccpair c nfet 1 0.5 AAB {CC_NETS}", "pattern 'AAB' holds 2 units of A and 1 of B"),
    (f"eu::ccpair c nfet 1 0.5 AB {CC_NETS}", "pattern 'AB' is not common-centroid"),
    ("eu::ccpair c nfet 1 0.5 ABBA {sa s sb s da a db b ga ga gb gb}", "net bulk is not given"),
    (f"eu::ccpair c nfet 1 0.5 ABBA {CC_NETS} 1 {{s a}}", "bar order 's a' does not name the column nets"),
    (f"eu::ccpair c nfet 5um 0.5 ABBA {CC_NETS}", "ccpair: finger width '5um' is no number"),
    (f"eu::ccpair c nfet 1 abc ABBA {CC_NETS}", "ccpair: gate length 'abc' is no number"),
    ("eu::ccpair c nfet 1 0.5 ABBA {sa s sb s da s db b ga ga gb gb bulk vss}",
     "ccpair: device A drains into its own source s"),
    ("eu::rows r nfet {} vss", "rows: no row is given"),

    # mirror
    ("eu::mirror m nfet 1 0.24 2 {a a b} g s vss", "gate length 0.24 um is below 0.25 um"),
    ("eu::mirror m nfet 1 100.01 2 {a a b} g s vss", "gate length 100.01 um is above 100 um"),
    ("eu::mirror m nfet 0.41 0.5 2 {a a b} g s vss", "finger width 0.41 um is below the kit's 0.42 um"),
    ("eu::mirror m nfet 100.01 0.5 2 {a a b} g s vss", "finger width 100.01 um is above 100 um"),
    ("eu::mirror m xfet 1 0.5 2 {a a b} g s vss", "device kind xfet is neither nfet nor pfet"),
    ("eu::mirror m nfet 1 0.5 0 {a a b} g s vss", "units per row '0' is no positive count"),
    ("eu::mirror m nfet 1 0.5 1.5 {a a b} g s vss", "units per row '1.5' is no positive count"),
    ("eu::mirror m nfet 1 0.5 2 {} g s vss", "no unit is given"),
    ("eu::mirror m nfet 1 0.5 2 {a s} g s vss", "a unit drains into its own source s"),
    ("eu::mirror m nfet 5um 0.5 2 {a a b} g s vss", "mirror: finger width '5um' is no number"),
    ("eu::mirror m nfet 1 abc 2 {a a b} g s vss", "mirror: gate length 'abc' is no number"),

    # isopair
    (f"eu::isopair i 1 0.24 2 {ISO_NETS}", "gate length 0.24 um is below 0.25 um"),
    (f"eu::isopair i 1 0.14 1 {ISO_NETS}", "gate length 0.14 um is below the kit's 0.15 um"),
    (f"eu::isopair i 1 100.01 1 {ISO_NETS}", "gate length 100.01 um is above 100 um"),
    (f"eu::isopair i 0.41 0.5 1 {ISO_NETS}", "finger width 0.41 um is below the kit's 0.42 um"),
    (f"eu::isopair i 100.01 0.5 1 {ISO_NETS}", "finger width 100.01 um is above 100 um"),
    (f"eu::isopair i 1 0.5 0 {ISO_NETS}", "finger count '0' is no positive count"),
    (f"eu::isopair i 1 0.5 two {ISO_NETS}", "finger count 'two' is no positive count"),
    ("eu::isopair i 1 0.5 1 {sa vdd da x ga g bulka w sb vdd db y gb g bulkb w}",
     "both devices sit on bulk w, so they need no isolation"),
    ("eu::isopair i 1 0.5 1 {sa vdd da x ga g bulka wa sb vdd db y gb g}", "net bulkb is not given"),
    (f"eu::isopair i abc 0.5 1 {ISO_NETS}", "isopair: finger width 'abc' is no number"),
    (f"eu::isopair i 1 5um 1 {ISO_NETS}", "isopair: gate length '5um' is no number"),

    # reschain
    ("eu::reschain r 0.49 {dummy a dummy} {a {p q}} vss", "strip length 0.49 um is below the kit's 0.5 um"),
    ("eu::reschain r 200.01 {dummy a dummy} {a {p q}} vss", "strip length 200.01 um is above 200 um"),
    ("eu::reschain r 0.5 {} {a {p q}} vss", "no strip is given"),
    ("eu::reschain r 0.5 {dummy b dummy} {a {p q}} vss", "strip 1 belongs to b, which is no chain"),
    ("eu::reschain r 0.5 {dummy a dummy} {a {p}} vss", "chain a needs two end nets, not 'p'"),
    ("eu::reschain r 0.5 {dummy a dummy} {a {p q r}} vss", "chain a needs two end nets, not 'p q r'"),
    ("eu::reschain r 0.5 {dummy a dummy} {a {p q} b {x y}} vss", "chain b has no strip"),
    ("eu::reschain r 0.5um {dummy a dummy} {a {p q}} vss", "reschain: strip length '0.5um' is no number"),
    ("eu::reschain r abc {dummy a dummy} {a {p q}} vss", "reschain: strip length 'abc' is no number"),

    # guardring
    ("eu::guardring g xtap 0.84 0.84 vss", "ring kind xtap is neither ptap nor ntap"),
    ("eu::guardring g ptap 0.84 0.84 vss 0.33", "ring width 0.33 um is below 0.34 um"),
    ("eu::guardring g ptap 0.83 0.84 vss", "inner width 0.83 um is below 0.84 um"),
    ("eu::guardring g ptap 0.84 0.83 vss", "inner height 0.83 um is below 0.84 um"),
    ("eu::guardring g ptap abc 0.84 vss", "guardring: inner width 'abc' is no number"),
    ("eu::guardring g ptap 0.84 1um vss", "guardring: inner height '1um' is no number"),
    ("eu::guardring g ptap 0.84 0.84 vss 5um", "guardring: ring width '5um' is no number"),
    ("eu::guardring g ptap Inf 0.84 vss", "guardring: inner width 'Inf' is no number"),
    ("eu::guardring g ptap 0.84 0.84 {}", "guardring: the ring's net has no name"),
    ("eu::reschain r 0.5 {a a a} {a {p a_1}} vss", "end net a_1 clashes with the inner nodes of chain a"),

    # trunks
    (f"{STACK}; eu::trunks 1 {{}} {{y}} {{}}", "trunks: net x has bars but no trunk"),
    (f"{STACK}; eu::trunks 1 {{}} {{x}} {{x p}}", "trunks: port p has no trunk"),
]

ACCEPTED = [
    "eu::unitarray a 2 {{t0 0.42 t0 0.42}} {t0 g} g",
    "eu::unitarray a 2 {{t0 1.0 t1 1.0}} {t0 t1 g} g",
    "eu::resarray b 0.5 2 vdd p n",

    # strip
    f"{STRIP} nfet d 0.42 0.15 0 0 {{{{g a b}}}}",
    f"{STRIP} pfet d 0.42 0.15 0 0 {{{{g a b}}}}",
    f"{STRIP} nfet d 100 0.15 0 0 {{{{g a b}}}}",
    f"{STRIP} nfet d 0.42 100 0 0 {{{{g a b}}}}",
    f"{STRIP} nfet d 0.42 0.25 0 0 {{{{g a b}} {{g b a}}}}",

    # ccpair
    f"eu::ccpair c nfet 1 0.25 ABBA {CC_NETS}",
    f"eu::ccpair c nfet 0.42 0.5 ABBA {CC_NETS}",

    # mirror
    "eu::mirror m nfet 1 0.25 1 {a} g s vss",
    "eu::mirror m pfet 0.42 0.5 2 {a a b} g s vdd",

    # isopair
    f"eu::isopair i 1 0.15 1 {ISO_NETS}",
    f"eu::isopair i 0.42 0.25 2 {ISO_NETS}",

    # reschain
    "eu::reschain r 0.5 {dummy a dummy} {a {p q}} vss",
    "eu::reschain r 200 {a} {a {p q}} vss",

    # guardring
    "eu::guardring g ptap 0.84 0.84 vss",
    "eu::guardring g ntap 0.84 0.84 vdd 0.34",

    # trunks
    f"{STACK}; eu::trunks 1 {{}} {{x}} {{x}}",
]

# A diode-connected A must leave B its own drain
DIODE_PAIR = "eu::isopair i 1 0.5 1 {sa vdd da x ga x bulka wa sb vdd db y gb z bulkb wb}; set eu::spice_lines"


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Every call of this file, run once in one Magic session, since Magic takes a second to start."""
    calls = [case[0] for case in REFUSED] + ACCEPTED + [DIODE_PAIR]
    print(f"running {len(calls)} generator calls in one Magic session")
    return dict(zip(calls, generate(tmp_path_factory.mktemp("generators"), calls)))


@pytest.mark.parametrize("call, words", REFUSED)
def test_refused(outcomes, call, words):
    print(f"refusing: {call}")
    caught, message = outcomes[call]
    assert caught, message
    assert words in message


@pytest.mark.parametrize("call", ACCEPTED)
def test_accepted_at_limit(outcomes, call):
    print(f"drawing: {call}")
    caught, message = outcomes[call]
    assert not caught, message


def test_isopair_keeps_drain_of_b(outcomes):
    print(f"drawing: {DIODE_PAIR}")
    caught, message = outcomes[DIODE_PAIR]
    assert not caught, message
    assert "Xb0 y z vdd wb" in message, message


# Short fingers share a column only on a bridged gate net, and fingers from L = 0.25 um always do.
# Two fingers are l + 0.58 wide, plus l + 0.29 when they share and l + 0.85 when they stand apart.
WIDTHS = {
    "set eu::bridged {}; eu::strip_width 0.15 {{g a b} {g b a}}": 0.15 + 0.58 + 0.15 + 0.85,
    "set eu::bridged {g}; eu::strip_width 0.15 {{g a b} {g b a}}": 0.15 + 0.58 + 0.15 + 0.29,
    "set eu::bridged {g}; eu::strip_width 0.15 {{g a b} {h b a}}": 0.15 + 0.58 + 0.15 + 0.85,
    "set eu::bridged {g}; eu::strip_width 0.15 {{g a b} {g c a}}": 0.15 + 0.58 + 0.15 + 0.85,
    "set eu::bridged {}; eu::strip_width 0.25 {{g a b} {h b a}}": 0.25 + 0.58 + 0.25 + 0.29,
}


@pytest.mark.parametrize("call", WIDTHS)
def test_short_fingers_share_only_on_a_bridged_gate(tmp_path, call):
    print(f"measuring: {call}")
    (caught, message), = generate(tmp_path, [call])
    assert not caught, message
    assert float(message) == pytest.approx(WIDTHS[call])


# The tight capacitor's contacts by hand: diffusion from 0.79 um to 0.79 + l + 0.58, columns
# 0.145 um inside it, the tap at 0.35 um and the gate contact 0.69 um past the diffusion's edge
TIGHT = {
    "eu::tight_capacitor_width 10": "11.55",
    "load t -silent; eu::tight_capacitor A n g 0 1 5 10 5.5": "tap 0.35 columns {0.935 11.225} gate 1.48",
    "load t -silent; eu::tight_capacitor B n g 20 -1 5 10 5.5": "tap 19.65 columns {19.065 8.775} gate 18.52",
}


@pytest.mark.parametrize("call", TIGHT)
def test_tight_capacitor_places_its_contacts(tmp_path, call):
    print(f"drawing: {call}")
    (caught, message), = generate(tmp_path, [call])
    assert not caught, message
    words = message.replace("{", " ").replace("}", " ").split()
    want = TIGHT[call].replace("{", " ").replace("}", " ").split()
    assert [w if w.isalpha() else pytest.approx(float(w)) for w in want] == \
        [w if w.isalpha() else float(w) for w in words]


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
