# Detector core

`ed_core` is the self-mixing envelope detector of the slice: a double-balanced Gilbert cell whose two ports both take the RF input, so that the output carries the square of the input's envelope. The input pair `M1`/`M2` converts the RF voltage into current, and the quad `M3` to `M6`, in weak inversion, multiplies that current by the same RF voltage. A tone raises `out_p - out_n`. The conversion gain follows the doctoral dissertation on low-power wake-up receivers (Section 3.4.2, Eq. 3.17), `Acv = gm1 Ro / (4 n UT)`, less the losses of the couplers and of the pole at the quad's source nodes.

The RF inputs sit at `vdd` in DC, so every gate is driven through a pfet_01v8 accumulation capacitor (`CP1`, `CN1`, `CPQ`, `CNQ`) and biased through a `res_high_po` resistor from `vb1` (input pair) or `vb2` (quad). The gate of each capacitor is on the RF input, above its well, so the capacitor stays in accumulation. The coupler bench shows this at every corner and at the `ss` cold crossing (Detector core runs on the schematic, section Couplers).

Most of the tail current is bled into the quad's source nodes `na` and `nb` by pMOS sources, so that the quad and the loads carry only about 15 uA per side (15.14 uA per load at `tt` in `make sizes` at commit f6d32e1). Part of the bleeding is fixed (`MBA`, `MBB`) and part is set by the common-mode loop (`MCA`, `MCB`). The loads `M7` and `M8` are fixed pMOS current sources whose gate `plg` comes from a replica in `ed_bias`. The common-mode loop therefore trims the bleeding until the quad carries exactly the load current on each output, which holds the quad current against mismatch of the tail, the pair and the bleeding. Note that this departs from the architecture's plan, in which the loop drove the load gates. With the loads driven, the quad current would be the unregulated difference of the tail and the bleeding.

Each load sits in its own n-well, `bulk_n` for `M7` and `bulk_p` for `M8`, which the DAC drives. Raising `bulk_p` against `bulk_n` weakens `M8`, so a rising trim code lowers `out_p - out_n`. The trim gain `gmb Ro` from the well difference to the output is 7.45 at `tt` (`make sizes` at commit f6d32e1).

`RCMP` and `RCMN` set the output resistance and sense the common mode at `cm`. The common-mode loop compares `cm` with `vref` in the pair `MA`/`MB`, whose split 10 uA tails are joined by the degeneration resistor `RDEG`. `MB` feeds the diode `MD`, which the control sources mirror. The loop's transconductance is about `2 k / (RDEG + 2 / gm)`, with `k` the ratio of `MCA` to `MD`, about 150 uS at `tt`. It is proportional and has no integrator, so the common mode moves with the current balance by about 7 mV per uA of imbalance. This transconductance cannot be lowered much, because the imbalance varies by about 16 uA over the corners and the level window is only 0.11 of `vdd` wide.

The sensing itself puts a pole near 8 MHz into the loop. Each `Rcm` carries about 17 fF of body capacitance at its `cm` end, and `cm` sees half of `Rcm`. Two pfet capacitors compensate the loop without lowering its transconductance. `CFP` and `CFN` bypass `RCMP` and `RCMN` with about 9 fF each, so that the sense network turns into a capacitive divider at high frequency and its pole becomes a pole and a zero an octave apart. `CDG` bypasses `RDEG` with about 160 fF, which adds a zero to the transconductance near the sense pole. The loop then crosses over at 21 MHz to 65 MHz with 70 to 78 degrees of phase margin (`doc/cm_loop.md`). `CFP` and `CFN` load each output by their 9 fF, because `cm` is a virtual ground for the differential signal, and cost about 7 % of the output bandwidth. Both kinds of capacitor are biased near 0 V, where the pfet is only weakly in accumulation and gives about 3 fF/um2, less than half of Cox. Their value therefore moves with the corner and the output offset, and the margins above include that.

While `en` is low, the tail, the bleeding and the CMFB tails are cut by series switches and `MSN`/`MSP` short the outputs. The gate lines of every mirror and the gate bias nodes stay biased in sleep, so that no large node has to be recharged at enable.

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.8 V supply |
| `vss` | supply | ground and substrate |
| `rf_p`, `rf_n` | input | RF input, coupled to the gates of the input pair and the quad |
| `en` | input | high turns on the tail, the bleed and the CMFB, low shorts `out_p` to `out_n` |
| `enb` | input | inverse of `en` |
| `nbias` | input | gate of the nMOS tail sources |
| `pbias` | input | gate of the pMOS bleed sources |
| `plg` | input | gate of the pMOS loads |
| `vb1` | input | gate bias of the input pair |
| `vb2` | input | gate bias of the quad |
| `vref` | input | reference of the CMFB pair |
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

The pole at the quad's source nodes sets most of the design. The RF current of `M1` reaches the quad only through the admittance at `na`, in which the quad's own transconductance (`2 Iq / (n UT)`) competes with the drain, source and junction capacitance of that node. The sizing script puts this pole at 476 MHz at `ss_hot` (`make sizes` at commit f6d32e1), not far above the 405 MHz carrier. More quad current raises that pole but raises the output offset in proportion, and a larger quad lowers its mismatch but adds capacitance. The ratio of the offset sigma to the signal therefore stays near 0.6 to 0.7 for any quad current, so the gain that the trim range can cover is limited. This cut takes about 15 uA per side and a 270 uA tail, which leaves the supply within 5 uA of its limit (320.8 uA at `fs` in the sign-off run named in `doc/core_runs.md`).

The quad's slope `1 / (n UT)` and its source pole both fall with temperature, so the gain at `ss_hot` lies 3.6 dB below `tt` in the sign-off run of `doc/core_runs.md`. `doc/core_runs.md` gives the figures of every corner and names the runs.

## Layout

`design/ed_core.tcl` draws the core from the sizes file, and the Core and bias layout note describes the floorplan and the figures after extraction. The layout draws the quad as four fingers of 7.25 um for each device, with `na` and `nb` on the shared outer columns of each pair. The compensation capacitors `CFP` and `CFN` share one n-well on `cm` above the load pair, and `CDG` sits in its own n-well on `csa` above the degeneration. The bleed units `MBA` and `MBB` are single 2 um fingers like their reference `MPR` in the bias, and each pair of like units shares its drain column. The extraction adds about 44 fF of wiring to `na` and 46 fF to `nb`, which costs 2.6 dB of gain at `tt` (`make layout-probe` at commit f89121a, against 63 fF, 68 fF and 3.6 dB at commit d678693). The Core and bias layout note lists the steps between the two.
