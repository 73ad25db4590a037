# Core and bias layout

The layouts of `ed_core` and `ed_bias` are drawn by `design/ed_core.tcl` and `design/ed_bias.tcl` from `design/sizes.tcl`, with the primitive generators in `prim/`. Every transistor is a single-finger device from the kit's Magic generator, and neighbouring fingers on one net share their diffusion column. `make views` writes `build/gds/ed_core.gds` and `build/gds/ed_bias.gds`, and `signoff run signoff/detector.toml` checks both in DRC, LVS and extraction.

## How a cell is built

Each group of devices is a strip of fingers inside its own tap ring: a p-tap ring round nMOS, an n-tap ring in an n-well round pMOS. Below a strip runs a channel of metal2 bars, one for each source or drain net, and every metal1 column drops to the bar of its net. Above it runs a second channel with one bar for each gate net. A group of several rows has a tap strip between rows, so that no device lies more than 15 um from a tap. The bars cross the ring's sides, and the ring itself carries a bar on its lower side.

The core draws `na`, `nb`, `out_p` and `out_n` as light nets (`eu::light` in `prim/draw.tcl`). A light net's bars cover only its own columns and are drawn at the minimum width of 0.14 um, and its metal1 drops are 0.14 um wide. Its columns carry metal1 only over their lowest contact, and the local interconnect runs the rest of the finger, which removes most of the coupling between neighbouring columns. The quad's `na` and `nb` columns are the exception (`eu::strapped`) and keep their full metal1, because about 70 ohm of local interconnect in series with each quad source costs 0.16 dB of gain in the schematic, and the extraction holds no wire resistance that would show it. Light nets whose columns lie apart may share a track, as `na` and `nb` do under the quad and `out_n` and `out_p` do under `Rcm`.

The groups are stacked bottom to top and centred on one vertical axis. Every net then gets one metal3 trunk, which drops a via onto each bar of its net and lengthens a bar that stops short. The differential nets have trunks mirrored about the axis, with the single nets in between, and an empty track on each side of `out_p` and `out_n`. The ports are labelled on metal3 at the foot of their trunks.

Matched devices follow the architecture's plan (Eupane architecture, Layout). The input pair is common-centroid in ABBA groups of two-finger units. Each cross-coupled pair of the quad is common-centroid in four fingers. The loads sit each in their own n-well ring on `bulk_n` and `bulk_p`. The tail, the bleeding and the bias mirrors are rows of equal units, and `Rcm` and the bias resistors are interleaved strip arrays with dummies. `Rcm` runs ABBA in its left half and BAAB in its right half, so that `out_n` leaves from the second strip and `out_p` from its mirror image, each next to its own trunk. Its links change track every second link, because with one track for each chain the two outputs read up to 4 fF apart in the `cout` deck while their wiring is equal.

## Primitive generators

| generator | file | draws |
|---|---|---|
| `eu::strip` | `prim/strip.tcl` | a row of single fingers, sharing diffusion where nets allow and L is at least 0.25 um |
| `eu::rows` | `prim/strip.tcl` | rows of fingers stacked in one ring, with tap strips between rows |
| `eu::ccpair` | `prim/ccpair.tcl` | common-centroid pair of two-finger units from an A/B pattern, with a dummy at each end |
| `eu::mirror` | `prim/mirror.tcl` | ratioed mirror of two-finger units in rows, with a dummy at each row end |
| `eu::isopair` | `prim/isopair.tcl` | two pMOS, each in its own n-well inside its own n-tap ring |
| `eu::reschain` | `prim/reschain.tcl` | `res_high_po_0p35` strips in chains, joined alternately top and bottom, with dummies |
| `eu::guardring` | `prim/guardring.tcl` | a p-tap or n-tap ring as a cell of its own |
| `eu::stack`, `eu::trunks` | `prim/place.tcl` | the stacking and the trunks of a cell |

Each generator refuses a size outside the kit's rules or its own plan with a message that names the size (`tests/test_generators.py`), and writes its SPICE subcircuit to `build/spice/`. Pairs and mirrors need L of at least 0.25 um, because shorter fingers put their gate contacts closer than the poly spacing. The switches at L = 0.15 um are therefore drawn as separate fingers. A group built with its spines left out (the last argument 0) relies on the cell's trunks to join its rows, so its own SPICE file then holds only when the trunks are there. The layout scripts refuse sizes that their floorplans cannot draw (`tests/test_layout_plans.py`).

The layout differs from the schematic in the finger count of some devices, which LVS accepts after it merges parallel fingers. The quad is drawn as four fingers of 7.25 um against the schematic's two of 14.5 um. The nMOS mirror units, the CMFB pair and the bleed control units are drawn as two fingers of half the unit width. The pMOS units on `pbias` (`MPR`, `MP1` and `MP2` in the bias, `MBA` and `MBB` in the core) are single fingers at the schematic's width of 2 um, because `MPD` copies `pbias` at a size of its own (section Finger width and mirror ratios). A unit drawn in narrower fingers carries another current at the same gate voltage, so the core and the bias must be simulated both extracted or both from the schematic. An extracted core with the schematic bias once cut the supply current from 317 uA to 291 uA and drove the output common mode to 1.78 V. That was a hand run of the `cout` deck on a layout that was never committed, drawn before commit f317fc7, and the run is not recorded otherwise.

## Floorplan

Groups of `ed_core`, bottom to top (sizes as printed by Magic's run of `design/ed_core.tcl` at commit 49b738f):

| group | devices | width by height (um) |
|---|---|---|
| tail | `MT` (54 units), `MTA`, `MTB` (2 units each), in rows of 10 units | 52.5 by 51.0 |
| switch | `MTS`, `MCSA`, `MCSB` | 5.6 by 15.8 |
| cmfb | `MA`, `MB`, common-centroid ABBA | 17.3 by 8.0 |
| rdeg | `RDEG` in three 10 um strips, with a dummy at each end | 6.3 by 19.6 |
| cdg | `CDG` in its own n-well on `csa` | 9.5 by 10.4 |
| bleed | `MBS`, `MBA`, `MBB`, `MCA`, `MCB`, `MD` in one n-well on `vdd` | 27.4 by 27.0 |
| in | `M1`, `M2`, ABBA four times | 21.6 by 11.4 |
| quad | `M3` to `M6`, `MSN` | 18.1 by 17.7 |
| short | `MSP` in an n-well on `vdd` | 2.6 by 4.5 |
| load | `M7`, `M8`, each in its own n-well ring | 40.4 by 12.0 |
| cf | `CFP`, `CFN` in one n-well on `cm` | 6.3 by 5.8 |
| rcm | `RCMP`, `RCMN`, twenty 50 um strips each, interleaved ABBA | 37.1 by 60.8 |
| rb | `RB1P`, `RB1N`, `RBQP`, `RBQN` | 7.2 by 28.6 |
| cin | `CP1`, `CN1`, each in its own n-well ring on its gate node | 46.7 by 13.4 |
| cq | `CPQ`, `CNQ`, likewise | 46.7 by 13.4 |

The bleeding sits below the input pair, so that `out_p` and `out_n` run only from the quad to the resistors. The bias cell stacks its nMOS mirror, the replica diodes with the divider switch and the inverter, the replica and divider resistors, the pMOS rows and the kick capacitor `CK` in its own well on `ibias`.

## Results

`signoff run signoff/detector.toml` at commit 3fad1ee:

| cell | DRC | LVS | extraction | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| `trim_dac` | pass | pass | pass | 5,139 | 394 |
| `ed_core` | pass | pass | pass | 16,116 | 1,238 |
| `ed_bias` | pass | pass | pass | 4,388 | 289 |

The three cells add up to 25,643 um2, above the 0.02 mm2 goal of the slice. The groups of `ed_core` fill about half of its bounding box, because the stack is as wide as the tail mirror and most groups are narrower. The slice floorplan must place the narrow groups side by side to reach the goal.

## Output capacitance

`make layout-probe` at commit d678693 runs the slice at `tt` with the schematic core and bias, and again with both extracted. Its `cout` deck injects opposite AC currents into the outputs without a load capacitor, reads the capacitance from the admittance at 20 MHz, and again from the output pole as `1 / (2 pi Ro f3db)`. `scripts/net_caps.py build/extracted/ed_core.spice out_p out_n` sums the wiring capacitance that the extraction adds to each output.

| figure | schematic | extracted |
|---|---|---|
| own capacitance of `out_p`, from the admittance | 69.4 fF | 101.7 fF |
| own capacitance of `out_n`, from the admittance | 69.3 fF | 102.1 fF |
| the same from the pole | 69.4 fF | 115.1 fF |
| wiring of `out_p` / `out_n` in the extracted netlist | | 38.6 / 39.4 fF |
| output resistance per side | 239.5 kOhm | 238.5 kOhm |
| with the 50 fF load, against the budget of about 90 fF | 119 fF | 152 fF |

The schematic's own capacitance plus the extracted wiring gives 108 fF for `out_p`, 6 % above the admittance figure. The pole figure reads 13 % high, because the output is not a single pole. The architecture's budget (Eupane architecture, Gain and bandwidth) allows about 90 fF with the load. The core alone already exceeds it by 29 fF on the schematic and by 62 fF after extraction. The largest wiring neighbours of `out_p` are `vss` (9.6 fF, the rings next to the output bars), `nb` (5.1 fF, the quad's channel), `plg` and `cm` (3.5 fF each).

## What extraction costs the slice

The same probe gives these figures at `tt` (`make layout-probe` at commit d678693):

| figure | schematic | extracted core and bias |
|---|---|---|
| `gain`, 10 mV at 405 MHz | 21.58 dB | 18.02 dB |
| `bandwidth`, with 50 fF loads | 5.57 MHz | 4.06 MHz |
| capacitance of `na` / `nb` in differential mode, 100 MHz | 168.2 / 168.2 fF | 227.1 / 238.1 fF |
| differential swing at `na`, `nb`, peak to peak | 71.2 mV | 58.9 mV |
| differential swing at the input pair gates | 17.7 mV | 17.2 mV |
| differential swing at the quad gates | 18.2 mV | 17.5 mV |

The gain is lost at the quad's source nodes. The gate swings fall by only 3 % to 4 %, but the swing at `na` and `nb` falls by 1.7 dB, and the source pole's extra phase at 405 MHz takes most of the rest. The extraction adds 62.7 fF of wiring to `na` and 67.8 fF to `nb` (`scripts/net_caps.py` on the same extraction), chiefly to `bls` (15 fF, the bleed rows' channels) and to `tail` (15 fF, the input pair's interleaved columns). The quad source pole is the budget to defend in the slice layout.

Three further points for the slice layout:

- The couplers' n-wells sit on the gate nodes, as the fix of finding R3 asks (Design review findings), so each of `g1p`, `g1n`, `gqp` and `gqn` carries about 50 fF of well to substrate (53.8 fF from `g1p` to `vss`). Turning the capacitors round would put them in inversion, which R3 rules out at the `ss` cold crossing, so the gates keep this load.
- `na` and `nb` differ by 5 fF of wiring, because the bar order in the input pair and the control row cannot be mirrored.
- Wider bar spacing (1.0 um against 0.6 um) gained only 0.1 dB in hand runs of the probe's gain deck between commits f317fc7 and 3fad1ee, so the channels keep 0.6 um. Those runs used a layout that was never committed.

## Finger width and mirror ratios

The kit's nfet_01v8 and pfet_01v8 models are binned by finger width (edges at 0.42, 0.55, 1, 3, 5 and 7 um) and by length, but they are continuous across the edges, within 0.5 % of drain current at each one. What moves a mirror ratio is the width dependence itself, which is strong for narrow pMOS. At the gate voltages of the slice at `tt` (hand-run ngspice sweep with the sign-off header of `tt`):

| device | finger width | current per um of width |
|---|---|---|
| pfet_01v8, L = 0.5 um, gate at `pbias` | 1 um | 2.44 uA |
| pfet_01v8, L = 0.5 um, gate at `pbias` | 2 um | 1.79 uA |
| nfet_01v8, L = 2 um, gate at `ibias` | 4 um | 0.60 uA |
| nfet_01v8, L = 2 um, gate at `ibias` | 8 um | 0.67 uA |

A mirror whose reference and copies are drawn alike keeps its ratio at any finger width, whichever bin they fall in. A copy of another geometry keeps its schematic ratio only while both ends are drawn as in the schematic. `MPD` (0.42 um by 1 um) is such a copy, which sets the DAC's reference current from the 2 um units on `pbias`. The quad against its replica `MRQ` is the only other pair with an end drawn otherwise, and its 7.25 um fingers move the quad's gate-source voltage by less than 6 mV. Up to commit c55ac46 those units were drawn as two 1 um fingers. `pbias` then sat 30 mV higher than in the schematic, and `MPD` and every DAC unit carried 23 % less current at `tt` (21 % at `ss_hot`). Commit e38a985 draws them as single 2 um fingers, in the bias and in the core's bleed rows alike.

You can compare every branch of the slice with `scripts/branch_currents.py`. It flattens the schematic netlist, puts a zero-volt source on each group of devices that share gate, drain and source nets in both netlists, runs one operating point of each at code 32 with the header of a `run.sp` from `signoff sim`, and prints both currents with their ratio. For `ss_hot`:

    python3 scripts/branch_currents.py build/netlist/wurx_detector.spice build/extracted/wurx_detector.spice \
        --header build/signoff/detector/spec/trim/ss_hot/run.sp --vdd 1.62 --nets pbias,iref_dac,xcore_na

It gave these currents (uA, one device or one side):

| branch | `tt` schematic | `tt` c55ac46 | `tt` e38a985 | `ss_hot` schematic | `ss_hot` c55ac46 | `ss_hot` e38a985 |
|---|---|---|---|---|---|---|
| tail `MT` | 256.94 | 257.79 | 257.66 | 259.19 | 259.93 | 259.79 |
| fixed bleeding `MBA` | 81.17 | 81.11 | 80.93 | 79.18 | 79.24 | 78.94 |
| bleed control `MCA` | 32.25 | 32.81 | 32.85 | 35.55 | 35.94 | 36.10 |
| CMFB diode `MD` | 9.14 | 9.28 | 9.29 | 10.18 | 10.30 | 10.34 |
| quad device `M3` | 7.528 | 7.485 | 7.526 | 7.435 | 7.394 | 7.426 |
| load `M7` | 15.06 | 14.97 | 15.05 | 14.87 | 14.79 | 14.85 |
| DAC reference `MPD` | 0.808 | 0.621 | 0.808 | 0.674 | 0.535 | 0.674 |
| DAC unit (bit 0) | 0.204 | 0.157 | 0.204 | 0.169 | 0.135 | 0.169 |

Every core current stays within 2 % of the schematic, because each core mirror is drawn alike at both ends and the common-mode loop trims the bleeding until the quad carries the load current. The 0.6 % lower load current at c55ac46 comes from the load wells, which sat 2.7 mV higher with the smaller DAC current. The finger widths therefore cost the trim step but no gain. Two further netlists show it:

| figure | schematic | schematic at drawn finger counts | and drawn resistor strips | extracted, wiring capacitors removed | extracted c55ac46 | extracted e38a985 |
|---|---|---|---|---|---|---|
| gain at `tt` (dB) | 21.58 | 21.83 | 21.85 | 21.74 | 18.00 | 18.11 |
| gain at `ss_hot` (dB) | 17.98 | 18.27 | 18.07 | 17.90 | 13.67 | 13.80 |
| largest trim step at `tt` (mV) | 5.40 | 4.15 | 4.12 | | 4.12 | 5.37 |
| largest trim step at `ss_hot` (mV) | 4.71 | 3.67 | 3.56 | | 3.61 | 4.56 |
| trim range at `tt` (mV) | 337.5 | 259.4 | 257.7 | | 257.7 | 335.2 |
| supply current at `tt` (uA) | 319.9 | 317.2 | 317.3 | | 317.3 | 320.2 |

The schematic copy at the drawn finger counts sets `nf` of each device as drawn, and its resistor copy also splits each resistor into its drawn strips. At `tt` the latter reproduces the operating point of the extracted c55ac46 slice (trim range, supply current and output common mode to four digits) and still loses no gain. Removing the 813 wiring capacitors from the extracted netlist restores the schematic's gain within 0.2 dB, so the gain lost after extraction lies in the wiring capacitance. Every figure comes from `signoff sim` with `--samples 0`, the last column at commit e38a985 and the others on commit c55ac46. The two copies were run through a private configuration whose schematic netlist was the modified one.

Each resistor strip adds the kit's head resistance, so the extracted resistors are larger than their schematic values. `RD` in five strips lifts `vb2` by 31 mV and the quad's source nodes by 25 mV at `tt`, and the `vref` divider draws 7 % less current with the same ratio. Neither changes the gain by more than 0.2 dB.

The trim bench with 40 mismatch samples at `tt` on the extracted slice at commit e38a985 leaves 2 samples outside the range, against 5 at commit c55ac46. Sample 18 starts at -215 mV, beyond any range, and sample 16 starts at -169 mV with a range of only 273 mV. Both stop at code 0 with about 30 mV. The untrimmed offset has a sigma of 86 mV over these samples against 71 mV on the schematic, and the trim range spreads from 273 mV to 380 mV (sigma 26 mV). The samples follow the device order, so each netlist draws a set of its own, and 40 samples give the sigma only within about 11 %.

## Signal-net study

The layout of the signal nets was changed in steps, each measured with `make layout-probe` at `tt` (extracted core and bias) and with `scripts/net_caps.py` on the same extraction. You can repeat each row at its commit. The capacitances of `na` and `nb` are the probe's differential-mode figures at 100 MHz, and the output figures are the `cout` deck's own capacitance from the admittance.

| commit | change | gain (dB) | bandwidth (MHz) | wiring `na` / `nb` (fF) | wiring `out_p` / `out_n` (fF) | `na` / `nb` (fF) | `out_p` / `out_n` (fF) |
|---|---|---|---|---|---|---|---|
| c55ac46 | starting point | 18.02 | 4.06 | 62.7 / 67.8 | 38.6 / 39.4 | 227.1 / 238.1 | 101.7 / 102.1 |
| 6d17ebc | metal1 only at the foot of the signal columns | 18.59 | 4.20 | 50.6 / 55.7 | 33.2 / 34.0 | 214.5 / 225.3 | 96.4 / 96.6 |
| 41a33a1 | signal bars cut to their columns, `na` and `nb` on one quad track, `Rcm` outputs at the trunk ends | 18.94 | 4.66 | 45.1 / 46.9 | 22.0 / 22.1 | 209.5 / 215.0 | 82.4 / 79.7 |
| 67defb1 | `Rcm` mirrored halves, one output track, links that change track | 18.94 | 4.65 | 45.1 / 46.9 | 22.0 / 22.3 | 209.5 / 215.0 | 81.6 / 80.1 |
| 1bdbd60 | minimum-width signal bars and drops | 19.12 | 4.69 | 41.7 / 43.4 | 21.2 / 21.4 | 205.7 / 210.4 | 80.4 / 79.0 |
| f89121a | full straps back on the quad source columns | 18.98 | 4.68 | 44.4 / 46.0 | 21.6 / 21.7 | 208.9 / 213.6 | 80.7 / 79.4 |

The figure of 1bdbd60 is 0.14 dB higher than that of f89121a only because the extraction holds no wire resistance. A schematic run of the gain deck with 70 ohm in series with each quad source reads 21.43 dB against 21.58 dB, and the local interconnect of a footed quad column comes to about that, so the two commits are about even and f89121a is the one whose figure can be trusted.

`signoff sim signoff/detector.toml gain bandwidth --corner tt,ss_hot --samples 0` on the whole extracted slice gives these figures. The slice's own wiring between the cells costs about 0.2 MHz more than the probe shows.

| commit | gain `tt` (dB) | gain `ss_hot` (dB) | bandwidth `tt` (MHz) | bandwidth `ss_hot` (MHz) |
|---|---|---|---|---|
| c55ac46 | 18.00 | 13.67 | 3.95 | 3.94 |
| 1bdbd60 | 19.11 | 14.92 | 4.51 | 4.48 |
| f89121a | 18.97 | 14.76 | 4.50 | 4.47 |

Three limits remain. The bleed held about 21 fF of each source node's wiring at commit f89121a, mostly to `bls` between its 1 um fingers and bars (the units have been single 2 um fingers since the merge of e38a985), and neither another bar order nor empty tracks nor a wider pitch took more than about 1.5 fF off it. The input pair holds about 9 fF of each source node against `tail`, which faces every drain column. The output trunks add about 6.5 fF each to the substrate over the 43 um from the quad to `Rcm`.
