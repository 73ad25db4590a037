# Core and bias layout

The layouts of `ed_core` and `ed_bias` are drawn by `design/ed_core.tcl` and `design/ed_bias.tcl` from `design/sizes.tcl`, with the primitive generators in `prim/`. Every transistor is a single-finger device from the kit's Magic generator, and neighbouring fingers on one net share their diffusion column. You draw both cells with `make build/gds/ed_core.gds build/gds/ed_bias.gds` (or all views with `make views`), and `signoff run signoff/detector.toml` checks them in DRC, LVS and extraction.

## How a cell is built

Each group of devices is a strip of fingers inside its own tap ring: a p-tap ring round nMOS, an n-tap ring in an n-well round pMOS. Below a strip runs a channel of metal2 bars, one for each source or drain net, and every metal1 column drops to the bar of its net. Above it runs a second channel with one bar for each gate net. A group of several rows has a tap strip between rows, so that no device lies more than 15 um from a tap. The bars cross the ring's sides, and the ring itself carries a bar on its lower side.

The core draws its signal nodes `na`, `nb`, `da`, `db`, `pa`, `pb`, `out_p`, `out_n`, `gbp` and `gbn` as light nets (`eu::light` in `prim/draw.tcl`). A light net's bars cover only its own columns and are drawn at the minimum width of 0.14 um, and its metal1 drops are 0.14 um wide. Its columns carry metal1 only over their lowest contact, and the local interconnect runs the rest of the finger, which removes most of the coupling between neighbouring columns. The quad's `na` and `nb` columns are the exception (`eu::strapped`) and keep their full metal1, because about 70 ohm of local interconnect in series with each quad source costs 0.16 dB of gain in the schematic, and the extraction holds no wire resistance that would show it. Light nets whose columns lie apart may share a track, as `na` and `nb` do under the quad and the cascodes, and `out_n` and `out_p` under `Rcm`.

Fingers shorter than 0.25 um normally stand apart, because the gate contacts of two neighbours would lie closer than the poly spacing. Neighbours on one gate net named in `eu::bridged` share their diffusion all the same, and their gate pads are joined into one bar of poly, local interconnect and metal1. The core names the cascode gates `vcn` and `vcp` and the enable gates `en` and `enb`, so the cascodes, the tail switch and the bleed switch are drawn like multi-finger devices of the kit. Each alternates its source and drain with the source on the outer columns, which is the arrangement that the schematic's diffusion areas assume.

The groups are stacked bottom to top and centred on one vertical axis. Every net then gets one metal3 trunk, which drops a via onto each bar of its net and lengthens a bar that stops short. The order of the lists given to `eu::trunks` sets each trunk's track. Pairs of differential nets are mirrored about the axis outside the single nets, and a single list that is itself mirrored places a pair inside it. Where a trunk lands on a narrow bar, its via pad is joined to the pads of columns within 0.7 um, which leaves no notch in metal2. The ports are labelled on metal3 at the foot of their trunks, and each script writes the metal it offers the slice to `build/gds/CELL.wires`.

## Primitive generators

| generator | file | draws |
|---|---|---|
| `eu::strip` | `prim/strip.tcl` | a row of single fingers, sharing diffusion where nets allow and L is at least 0.25 um or the gate net is bridged |
| `eu::rows` | `prim/strip.tcl` | rows of fingers stacked in one ring, with tap strips between rows |
| `eu::ccpair` | `prim/ccpair.tcl` | common-centroid pair of two-finger units from an A/B pattern, with a dummy at each end |
| `eu::mirror` | `prim/mirror.tcl` | ratioed mirror of two-finger units in rows, with a dummy at each row end |
| `eu::isopair` | `prim/isopair.tcl` | two pMOS, each in its own n-well inside its own n-tap ring |
| `eu::reschain` | `prim/reschain.tcl` | `res_high_po_0p35` strips in chains, joined alternately top and bottom, with dummies |
| `eu::tight_capacitor` | `prim/tightcap.tcl` | a pMOS accumulation capacitor in a well that holds only the device and one tap |
| `eu::guardring` | `prim/guardring.tcl` | a p-tap or n-tap ring as a cell of its own |
| `eu::stack`, `eu::trunks` | `prim/place.tcl` | the stacking and the trunks of a cell |

Each generator refuses a size outside the kit's rules or its own plan with a message that names the size (`tests/test_generators.py`), and writes its SPICE subcircuit to `build/spice/`. Pairs and mirrors need L of at least 0.25 um, because their neighbouring fingers may sit on different gates. A group built with its spines left out (the last argument 0) relies on the cell's trunks to join its rows, so its own SPICE file then holds only when the trunks are there. The layout scripts refuse sizes that their floorplans cannot draw (`tests/test_layout_plans.py`).

The layout differs from the schematic in the finger count of some devices, which LVS accepts after it merges parallel fingers. The nMOS mirror units, the CMFB pair and the bleed control units are drawn as two fingers of half the unit width. The pMOS units on `pbias` (`MPR`, `MP1` and `MP2` in the bias, and `MBA` and `MBB` in the core, whose gates `gbp` and `gbn` take `pbias` through `RBBP` and `RBBN`) are single fingers at the schematic's width of 2 um, because `MPD` copies `pbias` at a size of its own (section Finger width and mirror ratios). A unit drawn in narrower fingers carries another current at the same gate voltage, so the core and the bias must be simulated both extracted or both from the schematic. An extracted core with the schematic bias once cut the supply current from 317 uA to 291 uA and drove the output common mode to 1.78 V. That was a hand run of the `cout` deck on a layout that was never committed, drawn before commit f317fc7, and the run is not recorded otherwise.

## Core floorplan

The groups of `ed_core`, bottom to top, are listed below with the sizes that Magic's run of `design/ed_core.tcl` printed on the tree of the reuse couplers (parent commit c445366).

| group | devices | width by height (um) |
|---|---|---|
| tail | `MT` (28 units), `MTA`, `MTB` (2 units each), in rows of 8 units | 43.4 by 34.5 |
| switch | `MTS`, `MCSA`, `MCSB` | 3.9 by 15.8 |
| cmfb | `MA`, `MB`, common-centroid ABBA | 17.3 by 8.0 |
| rdeg | `RDEG` in three 10 um strips, with a dummy at each end | 6.3 by 19.6 |
| cdg | `CDG` in its own n-well on `csa` | 9.5 by 10.4 |
| cb | `CBP`, `CBN`, each in its own n-well on its gate node, with `RBBP` and `RBBN` between them | 32.0 by 23.8 |
| fixed | `MBA`, `MBB` in an n-well on `vdd` | 6.9 by 14.1 |
| bleed | `MBS`, `MKD`, `MCA`, `MCB`, `MD` in one n-well on `vdd` | 27.4 by 20.6 |
| in | `M1`, `M2`, ABBA four times | 21.6 by 11.4 |
| casp | `MKPA`, `MKPB` in an n-well on `vdd` | 6.2 by 8.0 |
| quad | `MKNA`, `MKNB`, `M3` to `M6`, `MSN` | 11.4 by 26.1 |
| short | `MSP` in an n-well on `vdd` | 2.6 by 4.5 |
| load | `M7`, `M8`, each in its own n-well ring | 40.4 by 12.0 |
| cf | `CFP`, `CFN` in one n-well on `cm` | 6.3 by 5.8 |
| rcm | `RCMP`, `RCMN`, twenty 50 um strips each, interleaved ABBA | 37.1 by 60.8 |
| rb | `RB1P`, `RB1N`, `RBQP`, `RBQN` | 7.2 by 28.6 |
| cin | `CP1`, `CN1`, each in its own n-well ring on its gate node | 46.7 by 13.4 |

The cell measures 47.0 um by 351.7 um. Its width is set by the input couplers and the tail, and most groups are much narrower, so the slice floorplan can place narrow groups side by side.

The quad source nodes `na` and `nb` carry only the quad's sources and two cascode drains. The pMOS cascodes therefore sit in their own small well right below the quad's ring, and the nMOS cascodes form the bottom row of that ring. Their `na` and `nb` bars and the quad's lie on one vertical line each, 1.6 um either side of the axis, and the trunks of `na` and `nb` run on those lines, so no bar of `na` or `nb` needs lengthening. The trunks of `pa` and `da` run next to them at 0.8 um and 2.4 um, with `vcp` on the axis. The single nets that must pass the quad keep to tracks at least 3.2 um from the axis.

The quad is drawn in the schematic's two fingers of 6 um for each device, like its replica `MRQ` in the bias. Each cross-coupled pair runs ABBA with its source node on the two inner columns, and a dummy stands between the pairs and at each end, so that no `na` column faces an `nb` column. The cascodes are mirrored about the axis, `MKNA` and `MKPA` on the left with `da` and `pa` on their outer columns.

The bleed row order runs from the switch `MBS` at the bottom through the diode's cascode `MKD` to the control row at the top, next to the input pair, so that `pa` and `pb` leave the group from its upper half. The control row holds seven units a side and the two units of `MD` in the middle. The fixed units stand in a ring of their own right below the bleed group (section Reuse couplers). Their two rows hold `core_bleed_m` units each in the order ABBA repeated and cut in half, so the second row is the first mirrored. The count must therefore be even.

The bleeding sits below the input pair, so that `out_p` and `out_n` run only from the quad to the resistors. `RBQP` and `RBQN` stay with the input pair's bias resistors at the top, so the trunks of `gqp` and `gqn` run from the quad's gate bars up to `rb`, and the drive can land on them anywhere along that length.

## Reuse couplers

The fixed bleed units `MBA` and `MBB` reuse the RF input. Their gates `gbp` and `gbn` are driven from `rf_p` and `rf_n` through the couplers `CBP` and `CBN`, and they take `pbias` through `RBBP` and `RBBN`. The well of each coupler is on its gate node, so the well, bars and trunks of `gbp` and `gbn` all divide the coupled signal. The three groups on these nets are therefore drawn next to each other and kept small.

The group `cb` is drawn by `reuse_couplers` in `design/ed_core.tcl`. `CBP` sits on the left and `CBN` on the right as its mirror image, and the resistor array stands between them with a dummy at each end and one between the two resistors. Each coupler is drawn by `eu::tight_capacitor` (`prim/tightcap.tcl`), the same generator that draws the drive's quad couplers, rather than by the kit's generator, which draws its well round the poly ends too. Its well holds only the device and one tap in the outer corner, which makes it 59.1 um2 against 112.8 um2 for a device of the same size in a tap ring (7.1 fF at the 0.12 fF/um2 of the kit's Magic technology file). The `gbp` and `gbn` ends of the resistors lie at the top of the array, and the couplers' node bars lie on the same track, so one via of each trunk serves both. The gate contact of each coupler is placed below its outer end, where the bar of `rf_p` or `rf_n` runs out to its trunk.

The fixed units form the group `fixed` right above `cb`, in a ring only as wide as their rows. A gate bar spans the whole width of its ring. In an uncommitted draft of this layout the fixed units kept their rows in the 27.4 um bleed ring, and there the bars put 6.4 fF between `gbp` and `gbn` and 26 fF on each. The trunks of `gbp` and `gbn` run 2.4 um either side of the axis, on the tracks that `da` and `db` take only from the input pair upwards, so that no other trunk runs beside them. They are drawn before the other trunks and span 17 um, from the couplers to the upper gate bars of the fixed units.

The trunks of `pa` and `pb` now reach down past the bleed switch to the fixed units. Below the bleed control row no trunk would lie between them, so the trunk of `vcp` continues down between them to their lowest bars as a shield. Without the shield, the same draft gave 2.0 fF between `pa` and `pb`. The trunks of `rf_p` and `rf_n` start at the couplers, so the RF ports are now labelled beside the couplers and no longer at the top of the cell.

The layout script refuses a coupler length below 0.585 um, the shortest gate that holds the gate contact. It also refuses a coupler width below 0.48 um, where the well would be narrower than the kit's 0.84 um, and a width that brings the gate contacts down to the `pbias` bar of the resistor array, which is 20.375 um at `core_rb_l` = 13 um.

## Signal nodes

`scripts/net_caps.py` on the extraction of `signoff run signoff/detector.toml --only drc,lvs,pex -D merged=` (tree of the reuse couplers, parent commit c445366) gives this wiring. The figures of `gbp` and `gbn` include the well of their coupler.

| net | wiring (fF) | largest neighbours (fF) |
|---|---|---|
| `na` | 11.3 | `da` 3.3, `pa` 1.6, `vss` 1.2 |
| `nb` | 11.3 | `db` 3.3, `pb` 1.6, `vss` 1.5 |
| `da` | 18.6 | `tail` 8.4, `na` 3.3, `vss` 1.6 |
| `db` | 19.8 | `tail` 8.7, `vss` 3.7, `nb` 3.3 |
| `pa` | 21.0 | `bls` 5.3, `vcp` 4.8, `vdd` 3.0 |
| `pb` | 22.8 | `bls` 5.5, `vcp` 4.9, `vdd` 3.6 |
| `out_p` | 22.3 | `vss` 8.5, `plg` 2.5, `cm` 2.2 |
| `out_n` | 22.8 | `vss` 7.8, `cm` 2.5, `plg` 2.4 |
| `vcn` | 4.5 | `vss` 2.3 |
| `vcp` | 18.7 | `pb` 4.9, `pa` 4.8, `vdd` 3.9 |
| `gqp` | 22.9 | `vss` 10.0, `g1p` 6.0, `gqn` 2.9 |
| `gqn` | 22.4 | `vss` 9.2, `g1n` 6.0, `gqp` 2.9 |
| `gbp` | 19.3 | `vss` 9.6, `gbn` 2.5, `vdd` 2.5 |
| `gbn` | 19.4 | `vss` 9.4, `gbp` 2.5, `vdd` 2.3 |

`pa` and `pb` carry 3.5 fF and 3.6 fF more than before the reuse couplers (17.5 fF and 19.2 fF), because their trunks now reach down to the fixed units. `gbp` and `gbn` stay below the 25 fF that `make wired` adds to each for the schematic runs.

`na` and `nb` stay within the 15 fF that the architecture's studies assumed (Eupane architecture, Layout). Most of their wiring lies between the cascodes' own columns, where each `na` column faces a `da` or `pa` column across a gate, so it scales with the cascodes' total width. `db` reads 1.2 fF more than `da`, because the input pair's bar order (`da`, `tail`, `db`, `vss` from the strip down) puts `db` next to the bar of the dummies. Swapping `da` and `db` in that order swaps the difference.

The extracted diffusion on `na` is 9.28 um2 with 67.5 um of perimeter, exactly the schematic's own figures, and its junctions add 9.1 fF at 0.4 V at `tt` (11.5 fF at 0 V). That figure is a hand-run ngspice AC analysis at 1 MHz of the devices on `na` from the extraction with their gates off, once with and once without their diffusion areas.

## Bias floorplan

The groups of `ed_bias` are listed bottom to top, from the same run.

| group | devices | width by height (um) |
|---|---|---|
| mirror | `MR`, `MN1`, `MN2`, two-finger units with dummies | 25.1 by 9.8 |
| nrows | `MRQ`, `MR1`, `MRS`, `MIN` | 3.5 by 23.4 |
| res | `RKP` (three 9 um strips), `RD` (seven 11.43 um strips), `RKN` (five 9.8 um strips), side by side | 26.0 by 21.0 |
| rr | `RT`, `RR1`, `RR2` in 12 um strips | 30.4 by 25.2 |
| prows | `MPRS`, `MPR`, `MP1`, `MP2`, `MPD`, `MPL`, `MIP` in one n-well on `vdd` | 6.5 by 55.2 |
| ck | `CK` in its own n-well on `ibias` | 8.5 by 9.4 |

The cell measures 30.7 um by 152.3 um. The three resistors of `res` each take the fewest strips of at most 12 um, so they cannot share one array, and they stand side by side in their own rings instead. Only the ring bars of that group carry `vss` to its trunk, and the trunks of `pbias` and `vcp`, `ar` and `tr`, and `vcn` and `vb1` run over their own resistor, so that no bar is lengthened across a neighbour. `MPL` is one 23.3 um finger, as in the schematic.

## Results

`signoff run signoff/detector.toml --only drc,lvs,pex -D merged= -j 2` on the tree of the reuse couplers gives these results.

| cell | DRC | LVS | extraction | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| `ed_core` | pass | pass, 45 devices and 21 ports | pass | 16,549 | 1,091 |
| `ed_bias` | pass | pass, 21 devices and 13 ports | pass | 4,672 | 311 |

## Finger width and mirror ratios

The kit's nfet_01v8 and pfet_01v8 models are binned by finger width (edges at 0.42, 0.55, 1, 3, 5 and 7 um) and by length, but they are continuous across the edges, within 0.5 % of drain current at each one. What moves a mirror ratio is the width dependence itself, which is strong for narrow pMOS. At the gate voltages of the slice at `tt` (hand-run ngspice sweep with the sign-off header of `tt`):

| device | finger width | current per um of width |
|---|---|---|
| pfet_01v8, L = 0.5 um, gate at `pbias` | 1 um | 2.44 uA |
| pfet_01v8, L = 0.5 um, gate at `pbias` | 2 um | 1.79 uA |
| nfet_01v8, L = 2 um, gate at `ibias` | 4 um | 0.60 uA |
| nfet_01v8, L = 2 um, gate at `ibias` | 8 um | 0.67 uA |

A mirror whose reference and copies are drawn alike keeps its ratio at any finger width, whichever bin they fall in. A copy of another geometry keeps its schematic ratio only while both ends are drawn as in the schematic. `MPD` (0.42 um by 1 um) is such a copy, which sets the DAC's reference current from the 2 um units on `pbias`. Up to commit c55ac46 the units on `pbias` were drawn as two 1 um fingers. `pbias` then sat 30 mV higher than in the schematic, and `MPD` and every DAC unit carried 23 % less current at `tt` (21 % at `ss_hot`). Commit e38a985 draws them as single 2 um fingers, in the bias and in the core's bleed rows alike. The other copies of another geometry are drawn as in the schematic too: the quad in two 6 um fingers against its replica `MRQ` in two 4.08 um fingers, the loads in four 8 um fingers against `MPL` in one 23.3 um finger, and `MKPA` and `MKPB` in four 4 um fingers against `MKD` in one 2.5 um finger.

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

The first core (commit 49b738f and before) had no cascodes, and its bleeding and input pair drained straight into `na` and `nb`. Its signal nets were studied in steps, each measured with `make layout-probe` at `tt` (extracted core and bias) and with `scripts/net_caps.py` on the same extraction. You can repeat each row at its commit. The capacitances of `na` and `nb` are the probe's differential-mode figures at 100 MHz, and the output figures are the `cout` deck's own capacitance from the admittance.

| commit | change | gain (dB) | bandwidth (MHz) | wiring `na` / `nb` (fF) | wiring `out_p` / `out_n` (fF) | `na` / `nb` (fF) | `out_p` / `out_n` (fF) |
|---|---|---|---|---|---|---|---|
| c55ac46 | starting point | 18.02 | 4.06 | 62.7 / 67.8 | 38.6 / 39.4 | 227.1 / 238.1 | 101.7 / 102.1 |
| 6d17ebc | metal1 only at the foot of the signal columns | 18.59 | 4.20 | 50.6 / 55.7 | 33.2 / 34.0 | 214.5 / 225.3 | 96.4 / 96.6 |
| 41a33a1 | signal bars cut to their columns, `na` and `nb` on one quad track, `Rcm` outputs at the trunk ends | 18.94 | 4.66 | 45.1 / 46.9 | 22.0 / 22.1 | 209.5 / 215.0 | 82.4 / 79.7 |
| 67defb1 | `Rcm` mirrored halves, one output track, links that change track | 18.94 | 4.65 | 45.1 / 46.9 | 22.0 / 22.3 | 209.5 / 215.0 | 81.6 / 80.1 |
| 1bdbd60 | minimum-width signal bars and drops | 19.12 | 4.69 | 41.7 / 43.4 | 21.2 / 21.4 | 205.7 / 210.4 | 80.4 / 79.0 |
| f89121a | full straps back on the quad source columns | 18.98 | 4.68 | 44.4 / 46.0 | 21.6 / 21.7 | 208.9 / 213.6 | 80.7 / 79.4 |

The light nets, the cut bars, the shared tracks and the full straps on the quad's source columns all come from this study and are kept in the revised core. The figure of 1bdbd60 is 0.14 dB higher than that of f89121a only because the extraction holds no wire resistance. A schematic run of the gain deck with 70 ohm in series with each quad source reads 21.43 dB against 21.58 dB, so the two commits are about even. Wider bar spacing (1.0 um against 0.6 um) gained only 0.1 dB in hand runs of the probe's gain deck, so the channels keep 0.6 um.

The study left about 21 fF of each source node's wiring in the bleed rows and 9 fF in the input pair, which no bar order or spacing could remove. That finding, with the quad's own capacitance, led to the cascodes of the revision (Eupane architecture, Revision after the first extraction), which move both groups off `na` and `nb`.
