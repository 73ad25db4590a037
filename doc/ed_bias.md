# Detector bias

`ed_bias` turns the 5 uA reference into the gate lines and gate bias voltages of the core and the reference current of the DAC. The reference enters the diode `MR`, whose gate line `ibias` is also the gate line of every nMOS source in the core (tail, CMFB tails). `MN1` and `MN2` copy the reference into two pMOS diodes. `MPR` (two units at 10 uA) sets `pbias`, the gate line of the bleeding sources, of the replica stack's sources and of `MPD`, which feeds 0.81 uA into the DAC's `iref` at `tt` (`make sizes` at commit f6d32e1). `MPL` sets `plg`, the gate of the core's loads, so that each load carries `core_load_w / bias_load_rep_w` times 5 uA.

The gate bias voltages come from a replica of the core's stack. `MR1` is a copy of the input pair at the same current density, standing on `RT`, so that `vb1` puts the core's tail node about 0.25 V above ground. `MRQ` is a copy of a quad device standing on `RD` above the same node, so that `vb2` puts the quad's source nodes about 0.25 V above the tail node. Both voltages track the devices they bias over process and temperature. `MPRS` is an always-on copy of the core's bleed switch, scaled to the current through `pbs`, so that the pMOS sources see the same drop as the core's bleeding.

`vref`, the CMFB reference, is two thirds of `vdd` from the divider `RR1`/`RR2`, which `MRS` cuts while `en` is low. `MIN`/`MIP` make `enb` for the core's switches. Every other branch stays on in sleep, so the sleep current includes the two pMOS diodes, the replica stack and the DAC's reference, about 25 uA in all besides the 5 uA of `ibias` (`doc/core_runs.md`).

When `en` rises, the core's 54 tail units leave the triode region and draw their channel charge from `ibias`. Before `CK` was added, the 5 uA diode let `ibias` rise by 33 mV for about 100 ns at `ss_hot` (the hand run named in Detector core runs on the schematic, section Rows at the five corners), every mirror followed, and the replica stack, which carries the couplers' 3.2 pF on each of `vb1` and `vb2`, took about 300 ns to recover. `CK` couples the falling `enb` into `ibias` with about the opposite charge, which brings the kick at `ss_hot` down to 12 mV in the same hand run. Its size (`bias_kick_w` by `bias_kick_l` in `design/sizes.tcl`) was chosen with the settle testbench from three sizes, 6 um by 6 um, 7 um by 6 um and 8 um by 6 um. The runs of that choice are not recorded.

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.8 V supply |
| `vss` | supply | ground and substrate |
| `ibias` | input | 5 uA reference current into the diode `MR`, and the gate line of every nMOS mirror |
| `en` | input | high turns on the `vref` divider |
| `enb` | output | inverse of `en` |
| `pbias` | output | gate of the pMOS mirror and of the core's bleed sources |
| `plg` | output | gate of the core's loads |
| `vb1` | output | gate bias of the core's input pair |
| `vb2` | output | gate bias of the core's quad |
| `vref` | output | reference of the core's CMFB pair |
| `iref_dac` | output | reference current of `trim_dac` |

## Circuit

Each device uses the sizes named in its kind column from `design/sizes.tcl`. A transistor without an `nf` entry has `nf` = 1. A resistor's kind fixes its width (`res_high_po_0p35` is 0.35 um wide), and the size gives its length.

| device | kind | drain | gate | source | bulk | count |
|---|---|---|---|---|---|---|
| `MR` reference diode | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `ibias` | `ibias` | `vss` | `vss` | 1 |
| `MN1` mirror | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `vcp` | `ibias` | `vss` | `vss` | m = `bias_pref_m` |
| `MN2` mirror | nfet_01v8, `core_unit_n_w` / `core_unit_n_l` | `plg` | `ibias` | `vss` | `vss` | 1 |
| `MPRS` bleed switch copy | pfet_01v8, `bias_rep_sw_w` / `core_bleed_sw_l` | `pbs` | `vss` | `vdd` | `vdd` | 1 |
| `MPR` pMOS diode | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `pbias` | `pbias` | `pbs` | `vdd` | m = `bias_pref_m` |
| `MP1` mirror | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `vcn` | `pbias` | `pbs` | `vdd` | 1 |
| `MP2` mirror | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `vb2` | `pbias` | `pbs` | `vdd` | 1 |
| `MPD` DAC reference | pfet_01v8, `bias_iref_w` / `bias_iref_l` | `iref_dac` | `pbias` | `pbs` | `vdd` | 1 |
| `MRQ` quad replica | nfet_01v8, `bias_quad_rep_w` / `core_quad_l`, nf = `core_quad_nf` | `vb2` | `vb2` | `ar` | `vss` | 1 |
| `RD` replica drop | res_high_po_0p35, `bias_rd_l` | `ar` to `tr` | | | body `vss` | 1 |
| `MR1` input pair replica | nfet_01v8, `bias_m1_rep_w` / `core_m1_l` | `vb1` | `vb1` | `tr` | `vss` | 1 |
| `RT` tail replica | res_high_po_0p35, `bias_rt_l` | `tr` to `vss` | | | body `vss` | 1 |
| `MPL` load replica | pfet_01v8, `bias_load_rep_w` / `core_load_l` | `plg` | `plg` | `vdd` | `vdd` | 1 |
| `CK` enable charge compensation | pfet_01v8, `bias_kick_w` / `bias_kick_l` | `ibias` | `enb` | `ibias` | `ibias` | 1 |
| `RR1` `vref` divider | res_high_po_0p35, `bias_vref_top_l` | `vdd` to `vref` | | | body `vss` | 1 |
| `RR2` `vref` divider | res_high_po_0p35, `bias_vref_bot_l` | `vref` to `vrb` | | | body `vss` | 1 |
| `MRS` divider switch | nfet_01v8, `bias_vref_sw_w` / `core_cmfb_sw_l` | `vrb` | `en` | `vss` | `vss` | 1 |
| `MIN` enable inverter | nfet_01v8, `bias_inv_wn` / `bias_inv_l` | `enb` | `en` | `vss` | `vss` | 1 |
| `MIP` enable inverter | pfet_01v8, `bias_inv_wp` / `bias_inv_l` | `enb` | `en` | `vdd` | `vdd` | 1 |
| `RKP` pMOS cascode gate drop | res_high_po_0p35, `bias_rkp_l` | `pbias` to `vcp` | | | body `vss` | 1 |
| `RKN` nMOS cascode gate rise | res_high_po_0p35, `bias_rkn_l` | `vcn` to `vb1` | | | body `vss` | 1 |

`MPRS` has its gate on `vss` and is always on. It stands in for the core's bleed switch `MBS`, so that `pbs` sits at about the voltage of the core's node `bls`.

## Layout

`design/ed_bias.tcl` draws the bias from the sizes file (Core and bias layout). Its nMOS mirror units are drawn as two fingers of half the unit width, like the core's tail units, so the core and the bias must be simulated both extracted or both from the schematic. The pMOS units `MPR`, `MP1` and `MP2` are single 2 um fingers, like the core's bleed units. `MPD` copies `pbias` at a size of its own, and two 1 um fingers would set `pbias` 30 mV higher and cut the DAC's reference current by 23 % (Core and bias layout, section Finger width and mirror ratios). The resistors `RT`, `RR1` and `RR2` are strips of 12 um in one array, and `RD` is drawn in five strips of 9.8 um of its own.
