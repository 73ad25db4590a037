# Eupane

Eupane is a Magic layout-primitive library for SKY130 and the 405 MHz self-mixing envelope detector slice of an implant's wake-up receiver that is built from it. Every device is a 1.8 V `nfet_01v8`, `pfet_01v8` or a `res_high_po` resistor, and every layout is drawn by the project's own Magic Tcl generators. The slice's first cell is the 6-bit bulk-trim DAC `trim_dac`, described in `doc/trim_dac.md`.

## Getting started

You need a machine with the SKY130 PDK in `$PDK_ROOT` (the `sky130A` variant), Magic, Netgen, xschem, ngspice, KLayout, GNU make, Python 3.11 and the sign-off command `signoff`. The project does not contain `signoff`. It is the project's sign-off and must be on your `PATH`. Install the Python packages with

    python3 -m pip install -r requirements.txt

Two commands do the rest:

| command | what it does |
|---|---|
| `make` | builds every view from source in `build/` and signs it off with `signoff run signoff/detector.toml` |
| `make test` | runs the unit tests, then the same build and sign-off, and prints each step's wall time |

Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell, view and fault that is not built or not met yet. CI runs `.ci/run`, which installs the packages, prints `signoff/pending` and calls `make test`.

## Folders

| folder | contents |
|---|---|
| `prim/` | Magic Tcl primitive generators: unit-current array, matched resistor array, drawing helpers |
| `design/` | xschem schematic and symbol of `trim_dac`, its layout generator and the sizes file `sizes.tcl` |
| `sizing/` | the DAC sizing script and its budget |
| `benches/` | ngspice testbenches and their post scripts |
| `scripts/` | the schematic size check |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | unit tests, their inputs in `cases/` and the planted faults in `faults/` |

## Sizes

The sizes of every device live in `design/sizes.tcl`, which `make sizes` writes from `sizing/dac_budget.toml`. The layout generators read it directly. The schematic holds the same numbers, and `tests/test_schematic_sizes.py` fails on any device whose size differs from the file, so a change of sizes must be drawn into the schematic too.

## Working on a bench

While you design, `signoff sim signoff/detector.toml dac --corner tt` runs one bench on the extracted layout and prints all that it prints, and `--schematic` runs it on the schematic instead. Add `--samples 0` to leave out mismatch.
