# Detector core

`ed_core` is the self-mixing envelope detector of the slice. It is a double-balanced Gilbert cell whose two ports both take the RF input, so that the output carries the square of the input's envelope. The input pair `M1`/`M2` converts the RF voltage into current, and the quad `M3` to `M6`, near weak inversion, multiplies that current by the RF voltage that the quad drive `ed_drive` puts on its gates (Quad drive note). A tone raises `out_p - out_n`. The conversion gain follows the doctoral dissertation on low-power wake-up receivers (Section 3.4.2, Eq. 3.17), `Acv = gm1 Ro / (4 n UT)`, times the gain of the drive and less the losses of the couplers and of the pole at the quad's source nodes.

The RF inputs sit at `vdd` in DC, so each gate on the signal path takes the RF through a pfet_01v8 accumulation capacitor whose gate is on the RF side and whose well, source and drain are on the biased node. `CP1` and `CN1` couple `rf_p` and `rf_n` into the input pair, which `RB1P` and `RB1N` bias from `vb1`. The quad gate nodes `gqp` and `gqn` take their DC level from `vb2` through `RBQP` and `RBQN` and their RF from the turned couplers `CPQ` and `CNQ` in `ed_drive`. Every coupler must keep its gate at least 0.5 V above its well, and the coupler rows check this at every corner (Detector core runs on the schematic, section Revised core with wiring and wells).

## Cascoded source nodes

The RF current of `M1` reaches the quad only through the admittance at the quad's source nodes `na` and `nb`, where the quad's own transconductance competes with the capacitance of the node. Two cascodes keep every other drain off these nodes. `MKNA` and `MKNB` (nMOS, 24/0.15 in 4 fingers, gate `vcn`) stand between the input pair's drains `da`/`db` and `na`/`nb`. `MKPA` and `MKPB` (pMOS, 16/0.15 in 4 fingers, gate `vcp`) stand between the bleed drains `pa`/`pb` and `na`/`nb`. Each source node then holds only two quad sources and two cascode drains, and the quad's best offset-to-signal trade moves to a smaller, shorter device at less current. The quad is 12/0.35 in 2 fingers at about 7.4 uA a side, against 29/0.5 in the first slice. `ed_bias` sets `vcn` above `vb1` and `vcp` below `pbias` by the drop of a resistor (Detector bias note).

## Bleeding and current reuse

The tail `MT` has 28 units of 5 uA (140 uA by design, about 134 uA at `tt`). Most of each side's share is bled into `na` and `nb` by pMOS sources, so that the quad and the loads carry only about 7.4 uA a side. Part of the bleeding is fixed (`MBA`, `MBB`, 6 units or 30 uA a side) and part is set by the common-mode loop (`MCA`, `MCB`, 7 control units a side). The loads `M7` and `M8` (32/4 in 4 fingers) are fixed pMOS current sources whose gate `plg` comes from a replica in `ed_bias`. The common-mode loop therefore trims the bleeding until the quad carries the load current on each output, which holds the quad current against mismatch of the tail, the pair and the bleeding. Note that this departs from the architecture's plan, in which the loop drove the load gates. With the loads driven, the quad current would be the unregulated difference of the tail and the bleeding.

The fixed bleed reuses the RF input. The gates of `MBA` and `MBB` sit on `gbp` and `gbn`, which take `pbias` through `RBBP` and `RBBN` (13 um) and the RF of `rf_p` and `rf_n` through the reuse couplers `CBP` and `CBN` (5/10, gate on the RF input, well on the gate node). A pMOS source carries less current as its gate rises, and the quad carries the current of `M1` less that of the bleed on the same node. The RF current of each bleed therefore adds to that of `M1` on its own side, at no DC cost.

## Loads, trim and common mode

Each load sits in its own n-well, `bulk_n` for `M7` and `bulk_p` for `M8`, which the DAC drives. Raising `bulk_p` against `bulk_n` weakens `M8`, so a rising trim code lowers `out_p - out_n`. On the schematic with wiring and wells the trim step at `tt` is 5.62 mV and its span 351 mV.

`RCMP` and `RCMN` set the output resistance and sense the common mode at `cm`. The common-mode loop compares `cm` with `vref` in the pair `MA`/`MB`, whose split 10 uA tails are joined by the degeneration resistor `RDEG`. `MB` feeds the diode `MD` through `MKD`, and the control sources `MCA` and `MCB` mirror `MD`. Behind the pMOS cascodes the control sources see a low drain voltage. `MKD` (2.5/0.15, gate `vcp`) is a replica of that cascode at about its current density, and it gives `MD` about the same drain voltage. Without it the mirror ran short and the common mode fell to 0.580 of `vdd` at the `ss`, -40 C, 1.62 V crossing in the fourth review's study (design review R24). The loop's transconductance is about `2 k / (RDEG + 2 / gm)`, with `k` the ratio of `MCA` to `MD` (7 units to 2). It is proportional and has no integrator, so the common mode moves with the current balance. The level window is only 0.11 of `vdd` wide, and this transconductance cannot be lowered much without leaving it (Common-mode loop bench note).

The sensing itself puts a pole near 8 MHz into the loop. Each `Rcm` carries about 17 fF of body capacitance at its `cm` end, and `cm` sees half of `Rcm`. Two kinds of pfet capacitor compensate the loop without lowering its transconductance. `CFP` and `CFN` bypass `RCMP` and `RCMN` with about 9 fF each, so that the sense network turns into a capacitive divider at high frequency and its pole becomes a pole and a zero an octave apart. `CDG` bypasses `RDEG` with about 160 fF, which adds a zero to the transconductance near the sense pole. `CFP` and `CFN` load each output by their 9 fF, because `cm` is a virtual ground for the differential signal, and cost about 7 % of the output bandwidth. Both kinds of capacitor are biased near 0 V, where the pfet is only weakly in accumulation and gives about 3 fF/um2, less than half of Cox. Their value therefore moves with the corner and the output offset. On the schematic with wiring and wells the loop keeps 68.6 to 75.9 degrees of phase margin over the corners.

## Sleep

While `en` is low, the tail, the bleeding and the CMFB tails are cut by series switches, and `MSN`/`MSP` short the outputs. The gate lines of every mirror and the gate bias nodes stay biased in sleep, so that no large node has to be recharged at enable. The quad gate nodes are the exception. The drive's outputs fall to `vss` in sleep and kick the quad gates through the quad couplers at enable (Quad drive note, section Enable and sleep).

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.8 V supply |
| `vss` | supply | ground and substrate |
| `rf_p`, `rf_n` | input | RF input, coupled to the gates of the input pair (`CP1`, `CN1`) and of the fixed bleed (`CBP`, `CBN`) |
| `en` | input | high turns on the tail, the bleed and the CMFB, low shorts `out_p` to `out_n` |
| `enb` | input | inverse of `en` |
| `nbias` | input | gate of the nMOS tail sources |
| `pbias` | input | bias of the fixed bleed gates through `RBBP` and `RBBN` |
| `plg` | input | gate of the pMOS loads |
| `vb1` | input | gate bias of the input pair |
| `vb2` | input | gate bias of the quad, through `RBQP` and `RBQN` |
| `vref` | input | reference of the CMFB pair |
| `vcn` | input | gate of the nMOS cascodes `MKNA` and `MKNB` |
| `vcp` | input | gate of the pMOS cascodes `MKPA` and `MKPB` and of the replica cascode `MKD` |
| `gqp`, `gqn` | inout | quad gate nodes, biased here from `vb2` and driven by the quad couplers of `ed_drive` |
| `out_p`, `out_n` | output | differential output |
| `bulk_p`, `bulk_n` | input | n-wells of the loads `M8` and `M7` |
| `cm` | output | output common mode, sensed by `RCMP` and `RCMN` |

## Circuit

Each device uses the sizes named in its kind column from `design/sizes.tcl`. A transistor without an `nf` entry has `nf` = 1. A resistor's kind fixes its width (`res_high_po_0p35` is 0.35 um wide), and the size gives its length.

| device | kind | drain | gate | source | bulk | count |
|---|---|---|---|---|---|---|
| `CP1` coupler | pfet_01v8, `core_cc_w` / `core_cc_l` | `g1p` | `rf_p` | `g1p` | `g1p` | 1 |
| `CN1` coupler | pfet_01v8, `core_cc_w` / `core_cc_l` | `g1n` | `rf_n` | `g1n` | `g1n` | 1 |
| `RB1P` gate bias | res_high_po_0p35, `core_rb_l` | `vb1` to `g1p` | | | body `vss` | 1 |
| `RB1N` gate bias | res_high_po_0p35, `core_rb_l` | `vb1` to `g1n` | | | body `vss` | 1 |
| `RBQP` gate bias | res_high_po_0p35, `core_rb_l` | `vb2` to `gqp` | | | body `vss` | 1 |
| `RBQN` gate bias | res_high_po_0p35, `core_rb_l` | `vb2` to `gqn` | | | body `vss` | 1 |
| `CBP` reuse coupler | pfet_01v8, `core_cb_w` / `core_cb_l` | `gbp` | `rf_p` | `gbp` | `gbp` | 1 |
| `CBN` reuse coupler | pfet_01v8, `core_cb_w` / `core_cb_l` | `gbn` | `rf_n` | `gbn` | `gbn` | 1 |
| `RBBP` bleed gate bias | res_high_po_0p35, `core_rb_l` | `pbias` to `gbp` | | | body `vss` | 1 |
| `RBBN` bleed gate bias | res_high_po_0p35, `core_rb_l` | `pbias` to `gbn` | | | body `vss` | 1 |
| `M1` input pair | nfet_01v8, `core_m1_w` / `core_m1_l`, nf = `core_m1_nf` | `da` | `g1p` | `tail` | `vss` | 1 |
| `M2` input pair | nfet_01v8, `core_m1_w` / `core_m1_l`, nf = `core_m1_nf` | `db` | `g1n` | `tail` | `vss` | 1 |
| `MTS` tail switch | nfet_01v8, `core_tail_sw_w` / `core_tail_sw_l`, nf = `core_tail_sw_nf` | `tail` | `en` | `ts` | `vss` | 1 |
| `MT` tail source | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `ts` | `nbias` | `vss` | `vss` | m = `core_tail_m` |
| `MKNA` input cascode | nfet_01v8, `core_casn_w` / `core_casn_l`, nf = `core_casn_nf` | `na` | `vcn` | `da` | `vss` | 1 |
| `MKNB` input cascode | nfet_01v8, `core_casn_w` / `core_casn_l`, nf = `core_casn_nf` | `nb` | `vcn` | `db` | `vss` | 1 |
| `MKPA` bleed cascode | pfet_01v8, `core_casp_w` / `core_casp_l`, nf = `core_casp_nf` | `na` | `vcp` | `pa` | `vdd` | 1 |
| `MKPB` bleed cascode | pfet_01v8, `core_casp_w` / `core_casp_l`, nf = `core_casp_nf` | `nb` | `vcp` | `pb` | `vdd` | 1 |
| `MKD` diode cascode | pfet_01v8, `core_casd_w` / `core_casp_l` | `vbc` | `vcp` | `md` | `vdd` | 1 |
| `M3` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `na` | `gqp` | `out_n` | `vss` | 1 |
| `M4` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `na` | `gqn` | `out_p` | `vss` | 1 |
| `M5` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `nb` | `gqn` | `out_n` | `vss` | 1 |
| `M6` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `nb` | `gqp` | `out_p` | `vss` | 1 |
| `MBS` bleed switch | pfet_01v8, `core_bleed_sw_w` / `core_bleed_sw_l`, nf = `core_bleed_sw_nf` | `bls` | `enb` | `vdd` | `vdd` | 1 |
| `MBA` bleed source | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `pa` | `gbp` | `bls` | `vdd` | m = `core_bleed_m` |
| `MBB` bleed source | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `pb` | `gbn` | `bls` | `vdd` | m = `core_bleed_m` |
| `MCA` bleed control | pfet_01v8, `core_ctl_w` / `core_ctl_l` | `pa` | `vbc` | `bls` | `vdd` | m = `core_ctl_m` |
| `MCB` bleed control | pfet_01v8, `core_ctl_w` / `core_ctl_l` | `pb` | `vbc` | `bls` | `vdd` | m = `core_ctl_m` |
| `MD` control diode | pfet_01v8, `core_ctl_w` / `core_ctl_l` | `md` | `vbc` | `bls` | `vdd` | m = `core_ctl_ref_m` |
| `M7` load | pfet_01v8, `core_load_w` / `core_load_l`, nf = `core_load_nf` | `out_n` | `plg` | `vdd` | `bulk_n` | 1 |
| `M8` load | pfet_01v8, `core_load_w` / `core_load_l`, nf = `core_load_nf` | `out_p` | `plg` | `vdd` | `bulk_p` | 1 |
| `RCMP` common-mode sense | res_high_po_0p35, `core_rcm_l` | `out_p` to `cm` | | | body `vss` | 1 |
| `RCMN` common-mode sense | res_high_po_0p35, `core_rcm_l` | `out_n` to `cm` | | | body `vss` | 1 |
| `CFP` sense bypass | pfet_01v8, `core_cff_w` / `core_cff_l` | `cm` | `out_p` | `cm` | `cm` | 1 |
| `CFN` sense bypass | pfet_01v8, `core_cff_w` / `core_cff_l` | `cm` | `out_n` | `cm` | `cm` | 1 |
| `MA` CMFB pair | nfet_01v8, `core_cmfb_w` / `core_cmfb_l` | `vdd` | `cm` | `csa` | `vss` | 1 |
| `MB` CMFB pair | nfet_01v8, `core_cmfb_w` / `core_cmfb_l` | `vbc` | `vref` | `csb` | `vss` | 1 |
| `RDEG` CMFB degeneration | res_high_po_0p35, `core_rdeg_l` | `csa` to `csb` | | | body `vss` | 1 |
| `CDG` degeneration bypass | pfet_01v8, `core_cdeg_w` / `core_cdeg_l` | `csa` | `csb` | `csa` | `csa` | 1 |
| `MCSA` CMFB tail switch | nfet_01v8, `core_cmfb_sw_w` / `core_cmfb_sw_l` | `csa` | `en` | `ta` | `vss` | 1 |
| `MCSB` CMFB tail switch | nfet_01v8, `core_cmfb_sw_w` / `core_cmfb_sw_l` | `csb` | `en` | `tb` | `vss` | 1 |
| `MTA` CMFB tail | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `ta` | `nbias` | `vss` | `vss` | m = `core_cmfb_tail_m` |
| `MTB` CMFB tail | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `tb` | `nbias` | `vss` | `vss` | m = `core_cmfb_tail_m` |
| `MSN` short switch | nfet_01v8, `core_short_w` / `core_short_l` | `out_p` | `enb` | `out_n` | `vss` | 1 |
| `MSP` short switch | pfet_01v8, `core_short_w` / `core_short_l` | `out_p` | `en` | `out_n` | `vdd` | 1 |

Note that the quad devices `M3` to `M6` have their drain pin on `na` or `nb` and their source pin on the output. With `nf` = 2 the kit's area formulas give the drain pin the one shared middle diffusion, and `na` and `nb` are the nodes whose capacitance matters.

## Design limits

The offset now limits the design, not the gain. On the schematic with wiring and wells the gain is 26.98 dB at `ss_hot` and 30.67 dB at `tt`, and the least of the 40 locked samples reads 29.82 dB at its trimmed code (Detector core runs on the schematic, section Revised core with wiring and wells). The untrimmed offset sigma at `tt` is 107.89 mV over 200 draws on commit 9e6e496, and it comes almost entirely from the quad's threshold mismatch. The group study (`python3 scripts/offset_groups.py build/wired/wurx_detector.spice --seeds 200` on the wired netlist of commit 9a6f3dd, before the reuse) gave the quad 96.5 % of the variance and the loads 3.2 %, and every other group stayed at about the level of the resistors alone. The same study on commit 9e6e496, with the reuse, again found only the quad and the loads above the resistors.

Both the offset and the signal scale with the output resistance, so the figure that decides the design is the ratio of the offset sigma at `tt` to the signal at `ss_hot`. It is 0.48 (107.89 mV over 223.5 mV), against the 0.34 that 500 samples within the trim need (design review R17). Two of the 40 locked samples end outside 5 mV, and the worst (sample 23, 103.1 mV) starts beyond the trim span. A larger quad lowers the threshold mismatch but adds capacitance at `na` and `nb`, which lowers the signal. The sizing script sweeps the quad's width and length around the chosen size in the slice, and the offset-to-signal figure of 12/0.35 is 1.096 times the best that it found (`make sizes` at commit 1f7f4ee). The same script reads a ratio of 0.305 over 40 seeds, but on the schematic without wiring, where the signal is optimistic.

The currents are close to their budgets. The tail and the drive carry 252.9 uA at `tt` against 262 uA, and the slice 314.8 uA with the DAC against 320 uA (`make sizes` at commit 1f7f4ee). The supply row reads 310.6 uA to 317.1 uA at 1.8 V on the schematic with wiring and wells. The stack of `M1`, the nMOS cascode, the quad and the load leaves `M1` 63 mV above its Vdsat at the `ss` crossing with low res and cap, -40 C and 1.62 V, against the 50 mV that the sizing script requires. The least margin in the slice is 52 mV, in the drive's pair (`make sizes` at commit 1f7f4ee).

The output compresses above about 10 mV of input. From 10 mV to 30 mV it rises three times, not nine times as a square law would, and the gain at `tt` reads 30.72 dB at 30 mV and 21.22 dB at 100 mV (`signoff sim gain --at vin=0.03,0.1` on the tree of commit 1f7f4ee).

## Layout

`design/ed_core.tcl` draws the core from the sizes file, and the Core and bias layout note describes its floorplan and its figures after extraction. The cascodes sit next to the quad, so that `na` and `nb` each run on one vertical line beside the axis and carry only the quad's sources and two cascode drains. Their wiring is 11.3 fF each (`scripts/net_caps.py` on the extraction of `signoff run signoff/detector.toml --only drc,lvs,pex -D merged=` on the tree of commit 41a9b46), within the 15 fF that the wired schematic adds and against 44 fF and 46 fF in the first slice. The quad is drawn in the schematic's two fingers of 6 um for each device, like its replica `MRQ` in the bias. The reuse couplers `CBP` and `CBN` each sit in a small n-well of their own on their gate node, beside their bias resistors, and the fixed bleed units stand in a ring of their own right above them. The quad couplers are drawn in `ed_drive`, which the slice places above the core on the same axis (Detector slice note, section Floorplan).
