# Detector slice

`wurx_detector` is the 405 MHz self-mixing envelope detector slice of the wake-up receiver. It joins four cells: the detector core `ed_core` (`doc/ed_core.md`), the quad drive `ed_drive` (`doc/ed_drive.md`), their bias `ed_bias` (`doc/ed_bias.md`) and the 6-bit bulk-trim DAC `trim_dac` (`doc/trim_dac.md`). The RF input comes from the LNA's tank at `vdd` in DC. The output is a differential baseband voltage that rises with the square of the input envelope, about 340 mV for a 10 mV tone at `tt` after extraction. The DAC moves the n-wells of the two core loads against each other to cancel the output offset.

## Ports

| port | direction | level | function |
|---|---|---|---|
| `vdd` | supply | 1.8 V (1.62 V to 1.98 V) | supply |
| `vss` | supply | 0 V | ground and substrate |
| `rf_p`, `rf_n` | input | DC at `vdd`, RF on top | differential RF input, 401 MHz to 406 MHz, 1 mV to 100 mV peak (measured up to 10 mV only) |
| `en` | input | 1.8 V CMOS | high enables the slice, low shorts `out_p` to `out_n` and cuts the tail, bleeding and DAC currents |
| `trim0` to `trim5` | input | 1.8 V CMOS | DAC code, `trim5` is the MSB, code 32 is the mid-scale |
| `ibias` | input | 5 uA into the pin | reference current, sunk by a diode-connected nMOS in `ed_bias` |
| `out_p`, `out_n` | output | common mode near 2/3 `vdd` | differential baseband output, 50 fF load each |

The input range of 1 mV to 100 mV is the specification's. The `curve` bench steps the tone through 1 mV, 3.16 mV and 10 mV, and the gain bench was run once at 30 mV and 100 mV on the wired schematic (Detector core runs on the schematic, section Revised core with wiring and wells). The output compresses above about 10 mV and reaches about 1.15 V at 100 mV, and the gain curve over the whole range waits for its characterisation run (`characterisation:gain_curve` in `signoff/pending`). Driven alone with `rf_n` held at AC ground, `rf_p` presents about 310 fF (304 fF to 319 fF over the corners) with about 5.4 kOhm in parallel at `tt` on the wired schematic (`coupler` bench in the wired run of commit c445366, Detector core runs on the schematic, section Couplers and RF input). The LNA drives both pins in opposite phase, and then each pin loads the tank with more, because the capacitance between the two pins counts twice. Tune the tank against the extracted slice driven differentially, not against these figures.

Polarity: a tone raises `out_p - out_n`. A rising code raises `V(bulk_p) - V(bulk_n)` and so lowers `out_p - out_n`. The gain benches print a gain of -200 dB when a tone lowers the output, so that a swapped connection fails the gain rows with a figure. The trim bench stops with an error when a rising code raises the output.

The load wells `bulk_p` and `bulk_n` and the common-mode sense node `cm` are labelled in the top cell, so that testbenches can probe them (`v(xdut.bulk_p)` on the schematic, by the same name on the extracted netlist).

## Floorplan

`design/wurx_detector.tcl` places the four built cells and joins them. It reads each cell's GDS and a list of the metal that the cell offers for landing (`build/gds/CELL.wires`, written by the cell's own script: the metal3 trunks of the core, the drive and the bias with their via2 pads, and the DAC's buses, ring edges and trim pins).

| region | contents |
|---|---|
| left, bottom | `ed_core`, 47.0 um by 351.8 um, its groups stacked on one vertical axis |
| left, top | `ed_drive`, 47.0 um by 78.2 um, on the core's axis and 1.5 um above it |
| middle | a channel of metal3 tracks, one a net, for the nets shared by two or more cells |
| right, bottom | `ed_bias`, 30.7 um by 152.3 um |
| right, top | `trim_dac`, 65.9 um by 97.2 um, placed upside down so that its trim inputs face the top edge |

The drive sits on top of the core because the core's quad gate trunks run from the quad up to its gate bias resistors near the top edge. With both cells on one axis, `gqp` and `gqn` are mirror images of each other. Each rises from the top of the core's trunk in metal4 over the core's input couplers, where metal4 couples less to the couplers' gates than metal3 does, and drops onto the drive's trunk, which the drive places 15.2 um from the axis like the core. Should the two trunks come apart, the metal4 takes a jog halfway up the gap between the cells. The RF trunks of the core and the drive are joined with short metal3 jogs in the same gap, and `rf_p` and `rf_n` leave from the drive's trunks.

Inside the drive, the quad couplers `CPQ` and `CNQ` sit at the bottom edge, so that the quad gates leave the cell at once. Each coupler's well holds only the capacitor and one tap in its outer top corner. The well is 59.2 um2, which is what the kit's minimum enclosures allow, against about twice that inside a generated n-tap ring. The loads `RLP` and `RLN` stand beside the couplers, so that each output bar runs from the load's head straight over its coupler. The pair sits 1.5 um above the couplers, and the output trunks up to it are 3.0 um (`aop`) and 4.2 um (`aon`) long. A metal2 lane above the pair joins the load rings to `vss`. The tail with its switch, the gate bias resistors and the input couplers follow upwards.

Each connection to the channel runs in metal4 from a via3 on the cell's trunk or bus to the net's track. A greedy search gives every metal4 run its own height, keeps runs that overlap in x at least 0.3 um apart, and keeps each landing 0.72 um clear of the trunk's via2 pads, so that no metal3 notch is left. The quad gate runs are entered before the search, so that no other run crosses them. Where a trunk is too short to find a free height, the script lengthens it in metal3 along its own line, which is safe because the cells draw no other metal3 on a trunk's line. The DAC's supply rings are reached through a via stack 1.2 um outside its left edge.

| pins | edge | layer |
|---|---|---|
| `vss`, `vdd`, `ibias`, `en` | bottom, at the foot of their tracks | metal3 |
| `out_p`, `out_n` | left | metal4 |
| `rf_p`, `rf_n` | top, on the drive's trunks | metal3 |
| `trim0` to `trim5` | top, on the DAC's own pins | metal2 |

`gqp` and `gqn` are labelled in the top cell on their jogs, like `cm`, `bulk_p` and `bulk_n`, so that testbenches can probe them. Every nMOS group of every cell sits in its own p-tap ring and every n-well other than the quad couplers' in its own n-tap ring. The bias and the DAC start 18 um right of the core and the drive, beyond the channel. The slice measures 131.9 um by 433.6 um (57,192 um2).

The sizes of the DAC and the slice come from `signoff run signoff/detector.toml` at commit 149e757, and the other sizes and the wiring capacitance below from `make layout merged` and `signoff run signoff/detector.toml --only drc,lvs,pex` at commit 2e40afb. All five cells pass DRC, LVS and extraction in both runs. The capacitance is summed with `scripts/net_caps.py` over Magic's extraction:

| net | in its own cell (fF) | in the slice (fF) |
|---|---|---|
| `gqp` / `gqn` | 22.9 / 22.4 in `ed_core`, 3.6 / 3.6 in `ed_drive` | 28.5 / 28.3 |
| `aop` / `aon` | 20.1 / 19.5 | 20.1 / 19.5 |

Of each drive output's wiring, 7.3 fF goes to the substrate inside the coupler cell, 7.1 fF of it through the well's area, and 1.75 fF goes to its own quad gate, which only adds to the coupling. `aop` carries 0.6 fF more than `aon`, because the pair's bar of `aop` is the outer one and its drops cross the other two bars. The join between the cells adds about 2 fF to each quad gate, 0.8 fF of it to the RF input under the core's couplers.

## Using the slice

Feed `ibias` from a 5 uA source of its own, outside the `vdd` pin's current. Drive `rf_p` and `rf_n` at `vdd` in DC with the RF in opposite phase. Hold the trim code while the slice is enabled, and find the code with the smallest `|out_p - out_n|` with no input. The trim range is about plus or minus 175 mV at the output in steps of about 5.6 mV at `tt` after extraction. In sleep the slice draws about 25 uA from `vdd`, because the bias lines stay charged, besides the 5 uA of `ibias`.

After `en` rises, the differential output settles within 221 ns at codes 0, 32 and 63 at every corner, and within 248 ns at the `ff` crossing at 85 C and 1.98 V. The output common mode settles within 131 ns (see Results). A comparator behind the slice must therefore not sample in the first 250 ns, at whatever code the part is trimmed to. Other codes are not run. The DAC's share of the settling error grows with the code's distance from 32, so the two end codes bound it.

## Results

All figures are from `signoff run signoff/detector.toml` on commit ca6287e, on the extracted slice with its parallel fingers joined (Magic extraction with wiring capacitance, no wire resistance, section Merged extraction). A bold figure misses its limit. The same rows on the schematic with wiring and wells are in Detector core runs on the schematic, section Revised core with wiring and wells.

| row | figure | `tt` | `ss_hot` | `ff_cold` | `fs` | `sf` | limit |
|---|---|---|---|---|---|---|---|
| `conv_gain` | gain at 10 mV, 405 MHz (dB) | 30.61 | 26.86 | 33.69 | 30.45 | 30.74 | at least 21 |
| `bandwidth` | output bandwidth (MHz) | 3.66 | 3.47 | 4.23 | 3.67 | 3.65 | at least 3 |
| `bandwidth_margin` | the same, own margin row (MHz) | 3.66 | 3.47 | 4.23 | 3.67 | 3.65 | at least 3.3 |
| `settling` | differential settling after enable, code 32 (ns) | 200.5 | 210.4 | 201.7 | 195.7 | 203.0 | at most 300 |
| `settling_margin` | the same, own margin row (ns) | **200.5** | **210.4** | **201.7** | 195.7 | **203.0** | at most 200 |
| `settling_codes` | the same at code 0 (ns) | 193.1 | 209.2 | 193.2 | 190.7 | 193.2 | at most 300 |
| `settling_codes` | the same at code 63 (ns) | 212.9 | 210.5 | 212.9 | 203.0 | 220.3 | at most 300 |
| `settling_dac_line` | DAC unit gate line 300 ns after enable (mV) | 0.83 | 1.16 | 2.40 | 0.36 | 2.00 | at most 3 |
| `settling_quad_gate` | quad gate within 10 % after enable (ns) | 92.4 | 85.1 | 23.3 | 89.8 | 92.3 | at most 100 |
| `supply_current` | current into `vdd` at 1.8 V (uA) | 314.5 | 315.7 | 310.3 | 316.7 | 312.3 | at most 325 |
| `offset_corners` | offset at the best code, no mismatch (mV) | 0.28 | 0.25 | 0.28 | 0.31 | 0.25 | at most 5 |
| `offset_step` | largest trim step (mV) | 5.56 | 4.86 | 5.53 | 6.12 | 5.03 | at most 6.5 |
| `dac_dnl_corners` | DAC DNL, no mismatch (LSB) | 0.095 | 0.103 | 0.094 | 0.096 | 0.094 | at most 0.5 |
| `cm_level` | output common mode (of `vdd`) | 0.689 | 0.680 | 0.693 | 0.693 | 0.683 | 0.61 to 0.72 |
| `cm_settle_ns` | common-mode settling after enable (ns) | 99.7 | **130.6** | **116.6** | 99.5 | 93.8 | at most 100 |
| `cm_phase_margin_deg` | common-mode loop phase margin (degrees) | 73.4 | 62.6 | 89.1 | 69.1 | 77.0 | at least 60 |
| `coupler_input_ff` | input coupler `CP1` (fF) | 1557 | 1477 | 1613 | 1538 | 1574 | at least 1411 |
| `coupler_drive_ff` | drive coupler `CAP` (fF) | 1665 | 1655 | 1668 | 1664 | 1666 | at least 1411 |
| `coupler_quad_ff` | quad coupler `CPQ` (fF) | 394.0 | 386.6 | 399.9 | 393.6 | 394.5 | at least 352.75 |
| `coupler_*_gw` | least gate above well of the three couplers (V) | 0.82 | 0.64 | 0.86 | 0.78 | 0.81 | at least 0.5 |
| `square_law` (stretch) | square-law deviation (dB) | 0.33 | 0.31 | 0.35 | | | at most 1 |
| `band_flatness` (stretch) | gain spread over 401 MHz to 406 MHz (dB) | 0.19 | 0.22 | 0.14 | | | at most 0.5 |

The `settle` bench runs at code 32 for 600 ns, and the `settling_codes` row repeats it at codes 0 and 63 for 2 us. Its final value is the mean over the last 100 ns of a run of the same length with `en` held high. The gain bench's 300 ns run, which the specification names as the final value, is still 1.7 % short of final at code 63 and `ss_hot` (71.57 mV in the sign-off run at commit 149e757 against 72.83 mV at commit ca6287e, on the same layout). At the two crossings the slice settles in 205.5 ns (code 0) and 199.2 ns (code 63) with `ss` devices at -40 C and 1.62 V, and in 193.2 ns and 247.4 ns with `ff` devices at 85 C and 1.98 V (`signoff sim signoff/detector.toml settle --at code=0,63 --at tstop=2u` with `--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=85`, commit ca6287e). The DAC's own part of the settling is in the Trim DAC design note, section Enable and sleep.

The mismatch rows run 40 samples at `tt`. The kit draws mismatch per device in netlist order, so the DAC devices added at commit 149e757 redraw every later sample, and single samples do not compare with runs before it.

| row | figure | least | worst | limit |
|---|---|---|---|---|
| `offset` | offset at the best code (mV) | 0.03 | **142.2** (sample 37), 6 of 40 outside | at most 5 |
| `conv_gain_mc` | gain at the trimmed code (dB) | 31.27 (best, sample 14) | 29.87 (sample 12) | at least 21 |
| `dac_dnl` | DAC DNL (LSB) | 0.029 | 0.272 (sample 8) | at most 0.5 |
| `dac_inl` (stretch) | DAC INL (LSB) | 0.027 | 0.136 (sample 8) | at most 0.5 |

The slice measures 131.9 um by 433.6 um, 57,192 um2, against the stretch goal of 20,000 um2.

Every binding row but the offset is met at every corner after extraction. The offset misses at 6 of 40 samples, because the untrimmed offset sigma (105.3 mV over 300 draws of the wired schematic) is about twice what the trim span covers. The quad's threshold mismatch gives 96.5 % of it, and the recorded attempts against it are in `doc/offset_levers.md`. Two own rows miss after extraction while they hold on the wired schematic: the differential settling at code 32 reads 196 ns to 210 ns against the 200 ns margin (182 ns to 193 ns on the schematic), and the common mode settles in 117 ns at `ff_cold` and 131 ns at `ss_hot` against 100 ns (33 ns to 78 ns on the schematic). Both stand in `signoff/pending`.

## Quad current

This section and the next hold the figures of the first slice (commit 49b738f), before the cascodes and the quad drive.

Each quad side carries the tail current of its input device less the fixed and the controlled bleeding, about 128 uA less 81 uA and 33 uA at `tt`. The common-mode loop sets the sum of both sides to the load current, but not their difference, so the mismatch of `M1`/`M2`, `MBA`/`MBB` and `MCA`/`MCB` moves current from one side to the other. A side keeps its mixing only while it carries current, so the budget asks for at least half the nominal 15 uA on each side at four sigma.

| figure | side `na` | side `nb` |
|---|---|---|
| mean over 40 samples (uA) | 15.33 | 14.74 |
| sigma (uA) | 1.60 | 1.57 |
| least sample (uA) | 12.51 | 10.43 |
| mean less four sigma (uA) | 8.9 | 8.5 |

The figures come from `signoff sim signoff/quad_probe.toml quad_current --schematic --corner tt --samples 40` on commit 4404a09, whose schematics are those of commit 49b738f, with `RDEG` at 30 um and the loop compensation in place. The same probe on commit 2681afd, with `RDEG` at 50 um and no compensation, gave the same means and sigmas within 0.01 uA and a least sample of 10.42 uA. Both sides keep more than 7.5 uA at four sigma, so the budget holds. As a second simulation, `scripts/branch_currents.py` gives 7.528 uA in each quad device at `tt` without mismatch, 15.06 uA a side, against the 15.03 uA mean of the two sides here. The conversion gain at the trimmed code over the same kind of samples (`conv_gain_mc`) spreads over about 1 dB, so no sample is starved.

## Supply current by branch

At `tt`, enabled, code 32, from `scripts/branch_currents.py` on the schematic and the extracted slice of commit 63a76b1 (output in `build/branch_tt`):

| branch | schematic (uA) | extracted (uA) |
|---|---|---|
| bleed switch `MBS`, all bleeding | 236.0 | 236.8 |
| of which fixed bleeding `MBA`, `MBB` | 162.3 | 161.9 |
| of which bleed control `MCA`, `MCB` | 64.5 | 65.7 |
| of which CMFB diode `MD` | 9.1 | 9.3 |
| loads `M7`, `M8` | 30.1 | 30.1 |
| CMFB device `MA` | 9.8 | 9.8 |
| bias mirrors (`pbias`, `vb1`, `vb2` and DAC reference lines, `plg` replica) | 25.5 | 25.4 |
| DAC tails, all bits and the zero-code unit | 13.0 | 13.0 |

The tail `MT` returns 257.7 uA of this to `vss` after extraction (256.9 uA in the schematic), and the quad carries 7.53 uA in each device. The `supply` bench reads 320.2 uA at `tt` on the same commit. The 5 uA or so not in the table flows in the resistor dividers of `ed_bias`, which the script does not list (resistors are split into strips after extraction). The 5 uA reference into `ibias` comes on top and is not part of the supply figure.

## Faults

Each fault is a patch in `tests/faults/` that the sign-off run applies to a copy of the project, in the schematic and the layout alike, before it rebuilds the views and runs the one row it must fail. The figures of the first four are from `signoff run signoff/detector.toml` on commit ca6287e, and those of `dac_cancel_shrunk` from the same check run alone on the tree of commit 22205df with that fault added. Each fault fails its row with a printed figure. `dac_msb_half`, `out_to_load_gate`, `outputs_swapped` and `dac_cancel_shrunk` count as caught, because their rows pass without the fault. `bulk_trim_open` does not count yet, because `spec:offset` already fails without it, and it stands in `signoff/pending` until that row passes.

| fault | what the patch does | must fail | figure |
|---|---|---|---|
| `dac_msb_half` | halves the width of the MSB's unit devices | `spec:dac_dnl` | 20.70 to 21.09 LSB over the 40 samples |
| `bulk_trim_open` | opens the wire from the DAC's `bulk_p` to the load well of `out_p` | `spec:offset` | 705 mV to 855 mV over the 40 samples |
| `out_to_load_gate` | shorts `out_p` to the load gate net `plg` | `spec:conv_gain` | -15.1 dB to 9.7 dB over the 5 corners |
| `outputs_swapped` | swaps `out_p` and `out_n` at the core's pins | `spec:conv_gain` | -200 dB at every corner |
| `dac_cancel_shrunk` | shrinks the DAC's charge-cancelling device `MC` from 19 um to 0.42 um | `spec:settling_dac_line` | 46.6 mV to 66.8 mV over the 5 corners |

With the well of `out_p` open, the trim moves only the other load and the offset stays far outside the trim range. The trim bench then reads the output at the code nearest zero, because a part that cannot get near zero is read as it is (only a trim that moves under 1 mV a code and also comes within 1 mV of zero is refused, as a collapsed operating point). The short from `out_p` to `plg` makes the load of `out_p` a diode and its partner a mirror, and the common-mode loop fights the bias replica, so the gain collapses.

## Run time

With the revised core, `.ci/run` on a clean clone of commit 6f42dac with an empty HOME, on eight cores, ended green with SIGNOFF OPEN in 35 min 19 s and 123 CPU minutes: unit tests 166 s (925 passed), build 47 s, sign-off run 1899 s (spec 1005 s, faults 893 s). On commit 84f32c0, with the DAC's code rows and a fifth fault, the same run took 32 min 56 s and 97 CPU minutes: unit tests 83 s (940 passed), build 26 s, sign-off run 1863 s (spec 524 s, faults 1337 s). The five faults run at once on one core each, so the 40 trim samples of `bulk_trim_open` set the length of the fault phase. The `trim` and `gaintrim` DC sweeps need gmin stepping at every code, so a merged `trim` run at a sample takes about 73 s against 3 s before, and a `gaintrim` run about 80 s against 14 s. The quad source nodes now sit between two cascoded current sources, and the quad current is their small difference, which the Newton steps do not find from the last code. With either cascode's gate tied to its rail, in a copy of the wired schematic, codes 30 to 34 need no gmin stepping (a hand run of the trim deck). The tables below are those of the first slice.

Every bench runs one ngspice thread a run with a 100 ps step or coarser. On the extracted slice at `tt` the gain deck reads 17.999 dB with a 50 ps step and 17.957 dB with 100 ps, 0.04 dB apart, and a 200 ps step loses 0.18 dB (hand runs of the sign-off run's gain deck on commit c55ac46). The trim searches sweep all 64 codes in one DC run, starting from a node set at two thirds of `vdd` on both outputs, which spares gmin stepping at most codes. The `trim` deck also puts 1 TOhm from every node to ground, which lets the `bulk_trim_open` fault, whose well floats, converge.

| bench | analyses | runs in the sign-off run | one run at `tt`, merged (s) | flat, commit 867f973 (s) |
|---|---|---|---|---|
| `gain` | operating point, 300 ns transient | 5 corners, and 5 more under each of two faults | 12 | 61 |
| `gaintrim` | 64-point DC sweep, operating point, 300 ns transient | 40 samples | 14 | 106 |
| `settle` | 300 ns and 600 ns transients | 5 corners | 29 | 163 |
| `curve` | one 1250 ns transient in five segments | 3 corners | 38 | 225 |
| `cm` | operating point and 600 ns transient, then two AC sweeps and a 300 ns transient at 50 ps on the opened copy | 5 corners | 31 | 170 |
| `trim` | 64-point DC sweep | 5 corners and 40 samples, and 40 samples under a fault | 3 | 66 |
| `dac` | 64 operating points of the DAC alone | 5 corners and 40 samples, and 40 samples under a fault | 2 | 2 |
| `bandwidth` | AC sweep, 10 kHz to 100 MHz | 5 corners | 2 | 5 |
| `supply` | two operating points | 5 corners | 1 | 4 |
| `coupler` | operating point, AC at 405 MHz | 5 corners | 2 | 6 |

The merged times are from the deck's start to its last output in one `signoff sim -j 1 signoff/detector.toml BENCH --corner tt --samples 0` run a bench on commit 4404a09, five benches at a time on eight cores. `signoff sim` added 5 s to 12 s to each of these runs, for reading and comparing the netlists. The flat times are the table of the earlier run on commit 867f973 (the `trim` run alone, the others six at a time). The `trim` sweep at `ff_cold` and some mismatch samples took 25 s to 37 s in the sign-off runs. Hand runs of the `ff_cold` deck of the run on commit fc5453b took 33 s to 39 s at the default and the tight tolerances alike, so the tolerances are not what costs the time there.

`.ci/run` on a clean clone of commit 4404a09 with an empty HOME, pinned to two cores (`taskset -c 0,1`), ended green with SIGNOFF OPEN in 24 min 5 s and 42.4 CPU minutes:

| step | wall time | budget on 2 cores |
|---|---|---|
| installs | 8 s | 3 min |
| unit tests (758, two workers) | 121 s | 2 min |
| build, with extraction and merge | 44 s | 3 min |
| sign-off run, spec phase | 822 s | |
| sign-off run, faults | 448 s | |
| sign-off run in all | 1272 s | 35 min |

A second such run on commit 836aaf4, after the layout probe's garbled-netlist test stopped reading the kit's library, ended green in 22 min 40 s, with its unit tests in 109 s and its sign-off run in 1207 s. The sign-off run on commit fc5453b took 13 min 43 s on six cores and 41.4 CPU minutes, against 203 CPU minutes for the flat extraction on commit 867f973. The faulted `trim` samples of `bulk_trim_open` still run one at a time and take most of the fault phase. The sign-off run holds about 29,000 ns of transient, against the architecture's aim of 10,000 ns, and the merged slice has 184 devices against the 150 that the budget assumed.

### Merged extraction

The sign-off run simulates each cell's extraction with its parallel fingers joined. `make views` extracts every cell with `signoff extract` into `build/extracted/`, and `scripts/merge_fingers.py` writes `build/merged/`. The script joins the lines of one model, W and L that share the gate, the bulk and the pair of channel nets (in either order) into one instance with `mult=N m=N`, as the schematic netlists write it. The junction area and perimeter of each channel net are summed over the fingers and split over the `N` units, so every net keeps its total junction. A finger whose drain and source sit on one net gives half of it to each end. Resistor strips of one model and length on the same pair of ends and body are joined the same way. Magic's own `ext2spice merge` is not used, because it keeps the first finger's junction areas and multiplies them by the count, which misplaces junction where the fingers of a group have different neighbours.

The device counts below are as `make views` printed them on commit ffd1720.

| cell | devices extracted | devices after merging |
|---|---|---|
| `trim_dac` | 181 | 46 |
| `ed_core` | 350 | 85 |
| `ed_bias` | 65 | 55 |
| `wurx_detector` | 596 | 184 |

Each merged group draws its mismatch once, scaled by the kit through `mult`, where the flat netlist drew it once a finger. The spread of a group is the same, but every sample of the mismatch rows differs from the flat extraction's, so the 40 samples of this note cannot be compared one by one with those of earlier runs.

The flat and merged netlists give the same figures. Each pair of runs is `signoff sim signoff/detector.toml BENCH --samples 0`, once as configured and once with `-D merged=`, which simulates Magic's own extraction (`gain`, `settle` and `trim` at `tt` on commit ffd1720, `trim` at `fs` and `ss_hot` on commit 8190108):

| figure | flat | merged |
|---|---|---|
| `gain.gain_db` at `tt` (dB) | 19.095079 | 19.095079 |
| `settle.settle_ns` at `tt` (ns) | 92.8577 | 92.8588 |
| `trim.offset_mv` at `tt` (mV) | 0.26825 | 0.26828 |
| `trim.largest_step_mv` at `tt` (mV) | 5.35131 | 5.35153 |
| `trim.largest_step_mv` at `fs` (mV) | 5.88341 | 5.88343 |
| `trim.largest_step_mv` at `ss_hot` (mV) | 4.64093 | 4.64093 |

The trim searches (`trim` and the DC sweep of `gaintrim`) run at `reltol=1e-5` and `vntol=1e-8`, because each point of the 64-code sweep starts from the last one. The `trim` decks of the sign-off run on commit fc5453b, run again by hand without that line, put the merged levels up to 2.28 mV away from the tight ones (code 20 at `tt`, code 27 at `fs`), and the largest step at 5.54 mV at `tt` and 6.35 mV at `fs`. The flat netlist at the default tolerances gave much the same, 6.34 mV at `fs` and 5.63 mV at `ss_hot` in the sign-off run on commit 867f973, so those figures were solver error. The transient of `gaintrim` runs at the default tolerances.
