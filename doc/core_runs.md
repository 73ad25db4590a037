# Detector core runs on the schematic

These are the runs of the detector core on the schematic netlist of `wurx_detector`. Every figure names its run. The first section gives the revised core, with the cascoded source nodes, the quad drive and the current reuse, on the schematic with wiring and wells. This is the current state of the design. The section after it holds the figures of the first slice's core, which other notes cite.

## Revised core with wiring and wells

The schematic carries no wiring and no n-well capacitance, so these runs use a wired copy of it. `make netlist wired` writes `build/wired/`, where each cell's netlist carries the capacitors to `vss` that `design/wiring.toml` lists. Those are 15 fF on `na` and `nb` (the wiring limit with the cascodes), 20 fF on each of `da`, `db`, `pa` and `pb`, and 39 fF on each output, the output wiring of the first slice. The coupler nodes carry their wells at 0.12 fF/um2 with their wiring (54 fF on each input coupler node, 29 fF on each drive output, 25 fF on `gbp` and `gbn`), and each quad gate carries 10 fF.

Unless a figure says otherwise, it comes from `signoff sim -j 3 -D schem=build/wired/{cell}.spice --schematic signoff/detector.toml gain bandwidth settle supply cm coupler trim dac curve gaintrim` after `make netlist wired` on the tree of commit c445366 (output folder `build/runs/wired_all_c445366`), called "the wired run" below.

### Five corners

| figure | `tt` | `ss_hot` | `ff_cold` | `fs` | `sf` | limit |
|---|---|---|---|---|---|---|
| conversion gain at 10 mV (dB) | 30.67 | 26.98 | 33.73 | 30.50 | 30.82 | at least 21 |
| differential output `Vd_on` at 10 mV (mV) | 342.0 | 223.5 | 486.1 | 335.4 | 347.6 | |
| bandwidth (MHz) | 3.566 | 3.330 | 4.173 | 3.557 | 3.583 | at least 3, and 3.3 for margin |
| output resistance (kOhm) | 307.8 | 316.0 | 272.8 | 307.1 | 308.3 | |
| settling after enable (ns) | 188.2 | 182.0 | 193.1 | 182.1 | 193.1 | at most 300, and 200 for margin |
| quad gate settling after enable (ns) | 70.1 | 75.1 | 15.8 | 82.4 | 47.9 | at most 100 |
| quad gate deviation 100 ns after enable (%) | 8.95 | 7.88 | 3.59 | 9.22 | 8.54 | |
| supply current at 1.8 V (uA) | 314.9 | 316.2 | 310.6 | 317.1 | 312.7 | at most 325 |
| sleep current (uA) | 24.76 | 24.80 | 24.52 | 24.91 | 24.60 | |
| output common mode (of `vdd`) | 0.689 | 0.681 | 0.693 | 0.692 | 0.684 | 0.61 to 0.72 |
| common-mode settling after enable (ns) | 72.5 | 33.5 | 70.6 | 69.6 | 77.8 | at most 100 |
| common-mode phase margin (degrees) | 75.6 | 68.6 | 70.0 | 73.3 | 75.9 | at least 60 |

Every row of the table holds its limit at every corner. The sleep current comes on top of the 5 uA of `ibias`. Without mismatch the offset at the best code is 0.25 mV to 0.31 mV, and the largest trim step runs from 4.96 mV at `ss_hot` to 6.17 mV at `fs` (5.62 mV at `tt`, where the trim spans 351 mV). The square-law deviation is 0.35 dB at worst (`ff_cold`), and the gain spread from 401 MHz to 406 MHz is 0.24 dB at worst (`ss_hot`).

### Locked samples

The wired run also ran the 40 locked mismatch samples at `tt`.

| figure | result | limit |
|---|---|---|
| gain at the trimmed code (`conv_gain_mc`) | 29.82 dB (sample 39) to 31.05 dB | at least 21 dB |
| DAC DNL | at most 0.279 LSB (sample 14) | at most 0.5 LSB |
| DAC INL | at most 0.139 LSB | at most 0.5 LSB (stretch) |
| offset at the best code | **2 of 40 outside 5 mV**, the worst sample 23 at 103.1 mV | at most 5 mV |

The untrimmed offset of sample 23 lies beyond the trim span, so no code can reach it.

### Offset by device group

`scripts/offset_groups.py` draws the mismatch of one device group at a time, with the resistors' mismatch always on, and reads the untrimmed offset sigma at `tt` and code 32. The table is from `python3 scripts/offset_groups.py build/wired/wurx_detector.spice --seeds 200` on the wired netlist of commit 9a6f3dd, before the current reuse.

| group with mismatch | offset sigma (mV) | share of the variance |
|---|---|---|
| all | 102.56 | |
| quad | 100.75 | 96.5 % |
| loads | 18.22 | 3.2 % |
| DAC | 1.09 | |
| input pair, nMOS cascodes, pMOS cascodes, fixed bleed, controlled bleed or CMFB pair | 1.07 each | |

The groups at 1.07 mV read only the resistors. The same study on commit 9e6e496, with the reuse, gave 107.89 mV with everything on, and again only the quad and the loads (17.66 mV) rose above the resistors' 1.06 mV. The main source of the offset is the quad's threshold mismatch. Over 200 draws a sigma has a standard error of about 5 %.

The figure that decides the design is the offset sigma at `tt` over the signal at `ss_hot`. It was 0.61 before the reuse (102.56 mV over 168.8 mV, commit 9a6f3dd) and is 0.48 with it (107.89 mV over 223.5 mV, commit 9e6e496 and later), against the architecture's 0.34 at 22 dB.

### Couplers and RF input

| coupler | capacitance at 405 MHz (fF) | gate above well (V) | limits |
|---|---|---|---|
| `CP1`, input pair | 1479.8 to 1613.9 | 0.64 at `ss_hot`, its worst corner | at least 1411 fF and 0.5 V |
| `CAP`, drive input | 1655.5 to 1667.9 | 1.62 to 1.98 | at least 1411 fF and 0.5 V |
| `CPQ`, quad | 384.3 to 398.1 | 0.77 to 0.83 | at least 352.75 fF and 0.5 V |

The `coupler` bench reads each capacitance from a copy of the coupler biased at its levels in the slice. It also reads the single-ended magnitude of `v(gqn)` over `v(rf_p)` in the slice, 1.36 at `tt` and 1.22 at `ss_hot`, and the load on the RF pin `rf_p` when it is driven alone with `rf_n` held at AC ground. That load is 303.5 fF (`ss_hot`) to 319.3 fF (`ff_cold`), 309 fF at `tt`, with about 5.4 kOhm in parallel at `tt` (4.5 kOhm at `ff_cold`, 6.3 kOhm at `ss_hot`). It is not the load on the LNA's tank, because under differential drive the capacitance between the two pins counts twice (Detector slice user guide, section Ports).

### Crossing

The crossing with `ss` devices and high res and cap at -40 C and 1.62 V gives these figures (`signoff sim -D schem=build/wired/{cell}.spice --schematic --corner ss_hot --at temp=-40` on the wired schematic of commit 41a9b46).

| figure | result | limit |
|---|---|---|
| conversion gain at 10 mV (dB) | 33.25 | at least 21 |
| bandwidth (MHz) | 3.71 | at least 3, and 3.3 for margin |
| settling after enable (ns) | 191.9 | at most 300, and 200 for margin |
| quad gate settling after enable (ns) | 94.8 | at most 100 |
| output common mode (of `vdd`) | 0.649 | 0.61 to 0.72 |
| common-mode settling after enable (ns) | 73.3 | at most 100 |
| common-mode phase margin (degrees) | 82.0 | at least 60 |

Without the replica cascode `MKD`, the fourth review's study put the output common mode at 0.580 of `vdd` at the `ss`, -40 C, 1.62 V crossing (design review R24).

### Larger inputs

`signoff sim gain --at vin=0.03,0.1` on the tree of commit 1f7f4ee (output folder `build/runs/gain_large_1f7f4ee`) gives the gain at 30 mV and 100 mV.

| input | `ss_hot` | `tt` | `ff_cold` |
|---|---|---|---|
| 30 mV | 28.18 dB | 30.72 dB (output 1.03 V) | 31.93 dB |
| 100 mV | 19.14 dB | 21.22 dB (output 1.15 V) | 22.14 dB |

The output compresses above about 10 mV. From 10 mV to 30 mV it rises three times, not nine times as a square law would.

## First slice on the schematic

These are the runs of the core's third cut, the design of the first slice, on the schematic netlist of `wurx_detector` before any layout. Unless a row says otherwise, a figure comes from `signoff run signoff/detector.toml` at commit dcf72a1, called "the sign-off run" below. That commit adds the charge compensation `CK` to the design of commit b61f47f, which changes only the response to the enable edge, so the runs made on b61f47f below still hold for it. The schematic netlist carries the kit's estimate of each transistor's diffusion areas (`scripts/junctions.awk`) but no wiring capacitance, so extraction will cost some gain and bandwidth.

### Rows at the five corners

| figure | `tt` | `ss_hot` | `ff_cold` | `fs` | `sf` | limit |
|---|---|---|---|---|---|---|
| conversion gain at 10 mV (dB) | 21.58 | **17.98** | 24.22 | 21.19 | 21.98 | at least 21 |
| bandwidth (MHz) | 5.57 | 5.22 | 6.66 | 5.36 | 5.83 | at least 3, and 4.6 for settling |
| settling after enable (ns) | 104.1 | 107.7 | 116.3 | 105.4 | 104.1 | at most 300 |
| supply current at 1.8 V (uA) | 319.9 | 320.4 | 316.9 | 320.8 | 319.1 | at most 325 |
| offset at the best code, no mismatch (mV) | 0.27 | 0.24 | 0.26 | 0.30 | 0.24 | at most 5 |
| largest trim step (mV) | 5.40 | 4.71 | 5.31 | 5.93 | 4.88 | at most 6.5 |
| square-law deviation (dB) | 0.19 | 0.16 | 0.23 | | | at most 1 (stretch) |
| gain spread 401 MHz to 406 MHz (dB) | 0.09 | 0.11 | 0.07 | | | at most 0.5 (stretch) |

The supply row runs every corner at 1.8 V, as the specification states. Asleep, the slice draws 25.2 uA to 25.6 uA from `vdd` (supply bench, same run), on top of the 5 uA reference.

One row misses on the schematic. The gain at `ss_hot` is 3.6 dB below `tt`. The quad's slope `1 / (n UT)` is 19 % lower at 85 C, and the pole at the quad's source nodes (about 190 fF against the quad's transconductance) falls with it, so both the magnitude and the phase of the RF current that reaches the quad drop.
The settling row missed at `ss_hot` before `CK` was added. On commit b61f47f the settle bench's final-value check failed there, with the mean over 500 ns to 600 ns 2.07 % below the gain bench's `Vd_on` (limit 2 %). A 1.5 us run of the same deck (hand-run ngspice with the sign-off header) showed why: the enable edge kicked the `ibias` gate line by 33 mV through the channel charge of the 54 tail units, the pMOS mirrors followed, and the replica stack in `ed_bias`, which carries 3.2 pF of coupler on each of `vb1` and `vb2`, pulled them back in about 300 ns. With `CK` the same run at `ss_hot` shows a kick of 12 mV and `vb2` within 8 mV of its final value by 500 ns, against 33 mV and 32 mV before, and the sign-off run's check passes with 0.11 % to 0.22 % at every corner.

### Mismatch at `tt`, 40 samples

| figure | result | limit |
|---|---|---|
| output offset before trim, at code 32 | sigma 70.6 mV, largest 166 mV | design budget 52 mV sigma |
| offset at the best code | every sample within 2.62 mV | at most 5 mV |
| gain at the trimmed code (`gaintrim` bench) | 21.14 dB to 21.78 dB | at least 21 dB |

The trim range is about plus or minus 170 mV at `tt`, so an untrimmed offset of 71 mV sigma leaves a few percent of parts beyond it. The sample draw follows the order of the devices in the netlist, so adding `CK` drew a new set of 40. The set of the run on commit b61f47f had a sigma of 69.4 mV, and its sample 14 started at -186 mV, stopped at code 0 and read 14.25 mV. The offset sigma exceeds the design review's 52 mV because the ratio of offset to signal of that design stayed near 0.6 at any quad current. The gain at the trimmed code shows that the common-mode loop keeps each quad side supplied across the samples.

### Common mode

The `cm` bench now holds the level, the settling after enable and the phase margin of the common-mode loop on the extracted slice, and the Common-mode loop bench note gives its method and figures. Before that bench existed, the operating point of the gain deck at each corner (hand-run with the sign-off header on the design of commit b61f47f) put the output common mode at 0.688 of `vdd` at `tt`, 0.630 at `ss_hot` and 0.729 at `ff_cold`. The steady ripple of these transients (3.3 mV, 2.4 mV and 4.9 mV peak to peak) showed no ringing, because nothing stepped the loop. The `cm` bench steps it and found 14 to 18 degrees of phase margin on that design, which the compensation in the core note has since raised.

### Couplers

| corner | input pair coupler (fF) | quad coupler (fF) | gate swing over input, pair / quad |
|---|---|---|---|
| `tt` | 1555 | 1508 | 0.920 / 0.899 |
| `ss_hot` | 1471 | 1390 | 0.919 / 0.890 |
| `ff_cold` | 1612 | 1586 | 0.918 / 0.902 |
| `fs` | 1536 | 1485 | 0.919 / 0.895 |
| `sf` | 1573 | 1529 | 0.921 / 0.902 |
| `ss` cold crossing (-40 C, 1.62 V) | 1531 | 1485 | 0.917 / 0.891 |

The five corners come from the `coupler` bench of the sign-off run. The crossing comes from `make coupler-crossing` on the same design. Each capacitance is read from a copy of the coupler biased at its node's level in the slice, and each swing from the slice itself. The capacitors stay within 12 % of their `tt` value everywhere, so they stay in accumulation as planned. As a hand check, 200 um2 of gate at the kit's oxide capacitance of about 8.3 fF/um2 gives 1.66 pF, and the 1.51 pF to 1.56 pF read at `tt` lie 6 % to 9 % below it. The gap is not analysed further.

### Cross-checks

The bandwidth of the current-injection bench (5.57 MHz at `tt`) was compared with a transient. `benches/am_check.sp` drives the slice with a 10 mV tone modulated by 20 % at 0.557 MHz and at 5.57 MHz, and the Fourier component of the output at the modulation frequency is 46.49 mV and 32.96 mV. The ratio is -2.99 dB, against -3 dB expected. Both runs are hand-run ngspice with the sign-off header of `tt` and the schematic netlist of the sign-off run, with `fm` set in the deck.

The gain bench at `tt` gives 21.58 dB with a 50 ps step and 21.55 dB with a 100 ps step, 0.03 dB apart (hand-run ngspice of `benches/gain.sp`, same header and netlist). The 100 ps step is therefore allowed, and every bench has used it since the slice was laid out. On the extracted slice the same comparison gives 17.999 dB and 17.957 dB, 0.04 dB apart (the Detector slice note, section Run time).

The sizing script's estimates are a second calculation of the same figures. `make sizes` on the design of commit b61f47f prints 22.9 dB at `tt`, 19.8 dB at `ss_hot` and 6.75 MHz at `tt`. Its netlist has no diffusion areas, and it reads the gain from a shorter transient, which explains the 1 dB to 2 dB it lies above the benches. Its output step, the core's trim gain times the DAC's well step at the unit current that `MPD` feeds, comes to 5.36, 4.70, 5.24, 5.91 and 4.83 mV at `tt`, `ss_hot`, `ff_cold`, `fs` and `sf` (`make sizes` at commit f6d32e1), within 2 % of the trim bench's largest step at every corner.

### Run times

One `tt` run of each bench on the schematic, from `signoff sim signoff/detector.toml BENCH --schematic --corner tt --samples 0` on the design of commit b61f47f on an 8-core machine, with the command's own overhead. The table first appeared at commit 7f001d5, and its runs are not recorded otherwise.

| bench | wall time (s) |
|---|---|
| `gain` | 9.6 |
| `bandwidth` | 2.3 |
| `settle` | 23.8 |
| `supply` | 1.9 |
| `trim` | 5.5 |
| `curve` | 27.5 |
| `gaintrim` | 12.1 |
| `coupler` | 2.0 |

The sign-off run at commit dcf72a1 took 2 min 52 s on the same machine. The benches on the extracted slice are timed in the Detector slice note, section Run time.
