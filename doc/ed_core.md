# Detector core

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
| `CPQ` coupler | pfet_01v8, `core_cc_w` / `core_cc_l` | `gqp` | `rf_p` | `gqp` | `gqp` | 1 |
| `CNQ` coupler | pfet_01v8, `core_cc_w` / `core_cc_l` | `gqn` | `rf_n` | `gqn` | `gqn` | 1 |
| `RB1P` gate bias | res_high_po_0p35, `core_rb_l` | `vb1` to `g1p` | | | body `vss` | 1 |
| `RB1N` gate bias | res_high_po_0p35, `core_rb_l` | `vb1` to `g1n` | | | body `vss` | 1 |
| `RBQP` gate bias | res_high_po_0p35, `core_rb_l` | `vb2` to `gqp` | | | body `vss` | 1 |
| `RBQN` gate bias | res_high_po_0p35, `core_rb_l` | `vb2` to `gqn` | | | body `vss` | 1 |
| `M1` input pair | nfet_01v8, `core_m1_w` / `core_m1_l`, nf = `core_m1_nf` | `na` | `g1p` | `tail` | `vss` | 1 |
| `M2` input pair | nfet_01v8, `core_m1_w` / `core_m1_l`, nf = `core_m1_nf` | `nb` | `g1n` | `tail` | `vss` | 1 |
| `MTS` tail switch | nfet_01v8, `core_tail_sw_w` / `core_tail_sw_l`, nf = `core_tail_sw_nf` | `tail` | `en` | `ts` | `vss` | 1 |
| `MT` tail source | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `ts` | `nbias` | `vss` | `vss` | m = `core_tail_m` |
| `M3` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `na` | `gqp` | `out_n` | `vss` | 1 |
| `M4` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `na` | `gqn` | `out_p` | `vss` | 1 |
| `M5` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `nb` | `gqn` | `out_n` | `vss` | 1 |
| `M6` quad | nfet_01v8, `core_quad_w` / `core_quad_l`, nf = `core_quad_nf` | `nb` | `gqp` | `out_p` | `vss` | 1 |
| `MBS` bleed switch | pfet_01v8, `core_bleed_sw_w` / `core_bleed_sw_l`, nf = `core_bleed_sw_nf` | `bls` | `enb` | `vdd` | `vdd` | 1 |
| `MBA` bleed source | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `na` | `pbias` | `bls` | `vdd` | m = `core_bleed_m` |
| `MBB` bleed source | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `nb` | `pbias` | `bls` | `vdd` | m = `core_bleed_m` |
| `MCA` bleed control | pfet_01v8, `core_ctl_w` / `core_ctl_l` | `na` | `vbc` | `bls` | `vdd` | m = `core_ctl_m` |
| `MCB` bleed control | pfet_01v8, `core_ctl_w` / `core_ctl_l` | `nb` | `vbc` | `bls` | `vdd` | m = `core_ctl_m` |
| `MD` control diode | pfet_01v8, `core_ctl_w` / `core_ctl_l` | `vbc` | `vbc` | `bls` | `vdd` | m = `core_ctl_ref_m` |
| `M7` load | pfet_01v8, `core_load_w` / `core_load_l`, nf = `core_load_nf` | `out_n` | `plg` | `vdd` | `bulk_n` | 1 |
| `M8` load | pfet_01v8, `core_load_w` / `core_load_l`, nf = `core_load_nf` | `out_p` | `plg` | `vdd` | `bulk_p` | 1 |
| `RCMP` common-mode sense | res_high_po_0p35, `core_rcm_l` | `out_p` to `cm` | | | body `vss` | 1 |
| `RCMN` common-mode sense | res_high_po_0p35, `core_rcm_l` | `out_n` to `cm` | | | body `vss` | 1 |
| `MA` CMFB pair | nfet_01v8, `core_cmfb_w` / `core_cmfb_l` | `vdd` | `cm` | `csa` | `vss` | 1 |
| `MB` CMFB pair | nfet_01v8, `core_cmfb_w` / `core_cmfb_l` | `vbc` | `vref` | `csb` | `vss` | 1 |
| `RDEG` CMFB degeneration | res_high_po_0p35, `core_rdeg_l` | `csa` to `csb` | | | body `vss` | 1 |
| `MCSA` CMFB tail switch | nfet_01v8, `core_cmfb_sw_w` / `core_cmfb_sw_l` | `csa` | `en` | `ta` | `vss` | 1 |
| `MCSB` CMFB tail switch | nfet_01v8, `core_cmfb_sw_w` / `core_cmfb_sw_l` | `csb` | `en` | `tb` | `vss` | 1 |
| `MTA` CMFB tail | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `ta` | `nbias` | `vss` | `vss` | m = `core_cmfb_tail_m` |
| `MTB` CMFB tail | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `tb` | `nbias` | `vss` | `vss` | m = `core_cmfb_tail_m` |
| `MSN` short switch | nfet_01v8, `core_short_w` / `core_short_l` | `out_p` | `enb` | `out_n` | `vss` | 1 |
| `MSP` short switch | pfet_01v8, `core_short_w` / `core_short_l` | `out_p` | `en` | `out_n` | `vdd` | 1 |

Note that the quad devices `M3` to `M6` have their drain pin on `na` or `nb` and their source pin on the output. With `nf` = 2 the kit's area formulas give the drain pin the one shared middle diffusion, and `na` and `nb` are the nodes whose capacitance matters.
