# Eupane

Eupane is a Magic layout-primitive library for SKY130 and the 405 MHz self-mixing envelope detector slice of an implant's wake-up receiver that is built from it. Every device is a 1.8 V `nfet_01v8`, `pfet_01v8` or a `res_high_po` resistor, and every layout is drawn by the project's own Magic Tcl generators. The slice `wurx_detector` joins four cells: the self-mixing core `ed_core` (`doc/ed_core.md`), the quad drive `ed_drive` (`doc/ed_drive.md`), their bias `ed_bias` (`doc/ed_bias.md`) and the 6-bit bulk-trim DAC `trim_dac` (`doc/trim_dac.md`). The slice and its four cells are laid out and pass DRC, LVS and extraction, and its rows are held on the extracted slice. `doc/offset_levers.md` records what was tried against the offset. `doc/wurx_detector.md` is the user guide to the slice, with its ports, floorplan and results. `doc/core_layout.md` describes the layout of the core and bias, and `doc/core_runs.md` the schematic figures of the core.

## Getting started

You need a machine with the SKY130 PDK in `$PDK_ROOT` (the `sky130A` variant), Magic, Netgen, xschem, ngspice, KLayout, GNU make, Python 3.11 and the sign-off command `signoff`. The project does not contain `signoff`. It is the project's sign-off and must be on your `PATH`. Install the Python packages with

    python3 -m pip install -r requirements.txt

CI runs on this machine with these versions:

| tool | version |
|---|---|
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| xschem | 3.4.7 |
| ngspice | ngspice-45 |
| KLayout | 0.30.8 |
| Python | 3.11.7 |
| SKY130 PDK | `sky130A` from open_pdks 1.0.493 (commit 3e0e31d), `sky130_fd_pr` at commit afc63d2 |

The tools report their own versions, and the PDK's are listed in `$PDK_ROOT/sky130A/.config/nodeinfo.json`.

Two commands do the rest:

| command | what it does |
|---|---|
| `make` | builds every view from source in `build/` and signs it off with `signoff run signoff/detector.toml` |
| `make test` | runs the unit tests, then the same build and sign-off, and prints each step's wall time |

Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell, view and fault that is not built or not met yet. `signoff run` exits 0 on `SIGNOFF OPEN`, so `make`, `make test` and CI pass while pending rows remain. On a clean clone of commit 84f32c0 `.ci/run` took 33 minutes on eight cores and 97 CPU minutes, most of it in the DC sweeps of the trim benches (Detector slice note, section Run time), so two cores would take about an hour. CI runs `.ci/run`, which installs the packages, prints `signoff/pending` and calls `make test`.

## Folders

| folder | contents |
|---|---|
| `prim/` | Magic Tcl primitive generators: transistor strips and rows, common-centroid pair, current mirror, well-isolated pMOS pair, resistor arrays, unit-current array, guard ring, tight accumulation capacitor, and the stacking and trunk helpers of a cell |
| `design/` | xschem schematics and symbols of `trim_dac`, `ed_core`, `ed_drive`, `ed_bias` and `wurx_detector`, the layout scripts of the cells, the sizes file `sizes.tcl` and the wiring and well estimates of the schematic runs `wiring.toml` |
| `sizing/` | the sizing scripts of the DAC and of the core and bias, with their budgets |
| `benches/` | ngspice testbenches and their post scripts |
| `scripts/` | the schematic size check, the drawing script of the core schematics, the junction estimate of the schematic netlists, the layout probe, the wiring sum of an extracted net, the branch currents of the schematic and extracted slice, the finger merge of the extracted netlists (`merge_fingers.py`), the wired schematic netlist (`wire_schematic.py`) and the offset study by device group (`offset_groups.py`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | unit tests, their inputs in `cases/` and the planted faults in `faults/` |

## Sizes

The sizes of every device live in `design/sizes.tcl`, which `make sizes` writes with `sizing/size_core.py` from `sizing/dac_budget.toml` and `sizing/core_budget.toml`. It prints every budget with its margin, met or unmet. The layout generators read the file directly. `make schematics` redraws the schematics of `ed_core`, `ed_bias` and `wurx_detector` from it with `scripts/draw_detector.py`. The DAC schematic is not generated and holds literal copies of its sizes. `tests/test_schematic_sizes.py` fails on any device whose size differs from the file, so after `make sizes` you run `make schematics` and copy any new DAC size into `trim_dac.sch`.

The schematic netlists are LVS netlists without diffusion areas. `make netlist` adds the kit's own estimate of each transistor's drain and source areas (`scripts/junctions.awk`), so that the schematic runs see junction capacitance. Netgen drops these properties before it compares.

## Working on a bench

While you design, `signoff sim signoff/detector.toml dac --corner tt` runs one bench on the extracted layout and prints all that it prints, and `--schematic` runs it on the schematic instead. The schematic carries no wiring and no n-well capacitance, so design figures come from the wired schematic: `make wired` adds the capacitors of `design/wiring.toml` to a copy of the netlist, and `-D schem=build/wired/{cell}.spice --schematic` simulates it. `python3 scripts/offset_groups.py build/wired/wurx_detector.spice` gives the untrimmed offset sigma with the mismatch of one device group at a time (about 10 minutes on 8 cores for 200 draws). Add `--samples 0` to leave out mismatch, and `-D merged=` to simulate Magic's own extraction with its fingers apart in place of the merged one. The slice benches are `gain`, `gaintrim`, `bandwidth`, `settle`, `supply`, `trim`, `curve`, `coupler` and `cm`, and `dac` and `dac_enable` run the DAC alone. The `settle` bench runs at code 32 for 600 ns unless you give it another code and run length, for example `--at code=63 --at tstop=3u`. The `cm` bench is a command that breaks the common-mode loop in a copy of the netlist (`doc/cm_loop.md`). Two probes run outside the sign-off run: `make coupler-crossing` runs the coupler probe at the `ss` cold crossing, and `benches/am_check.sp` is the amplitude-modulated cross-check of the bandwidth (`doc/core_runs.md` says how it was run).

## Layout

`make views` runs each cell's layout script (`design/trim_dac.tcl`, `design/ed_core.tcl`, `design/ed_drive.tcl`, `design/ed_bias.tcl`) in Magic, each in an empty folder of its own under `build/mag/`, and writes the GDS to `build/gds/`, together with a list of the metal that each cell offers the slice for landing (`build/gds/CELL.wires`). `design/wurx_detector.tcl` then places the four cells and joins them (`doc/wurx_detector.md`, section Floorplan). After that, `make views` extracts every cell with `signoff extract -D merged= signoff/detector.toml` into `build/extracted/`, and `scripts/merge_fingers.py` joins the parallel fingers of each extraction into one instance in `build/merged/`. The sign-off run simulates these merged netlists (`extracted = "$merged"` in the `[library]` table of `signoff/detector.toml`). The `-D merged=` empties that variable for the extraction, so that `signoff extract` writes Magic's own netlists instead of reading the merged ones that are made from them. The scripts read `design/sizes.tcl` and refuse sizes their floorplans cannot draw. Never edit a layout by hand. Change the sizes or the script, then run `make views` again. `doc/core_layout.md` explains how the core and bias are put together.

`make layout-probe` reads the extraction of `ed_core` and `ed_bias` that `make views` writes to `build/extracted/` (Magic's own, fingers apart) and runs the `cout`, `gain`, `bandwidth` and `quad_node` decks at `tt`, first with the schematic core and bias in the slice netlist and then with both extracted. `python3 scripts/net_caps.py build/extracted/ed_core.spice out_p out_n` lists the wiring capacitance of nets in an extracted netlist, largest neighbour first.
