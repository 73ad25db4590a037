# Detector bias

`ed_bias` turns the 5 uA reference into the gate lines and gate bias voltages of the core and the drive, and into the reference current of the DAC. The reference enters the diode `MR`, whose gate line `ibias` is also the gate line of every nMOS source in the core (tail, CMFB tails). `MN1` (two units, 10 uA) draws the current of the pMOS diode `MPR` (two units) through `RKP`. `MPR` sets `pbias`, and `vcp`, the gate of the core's pMOS cascodes and of `MKD`, sits 10 uA times `RKP` (27 um, about 0.28 V) below it. `pbias` is the gate line of the core's fixed bleed (through `RBBP` and `RBBN`), of the drive's tail, of the replica stack's sources `MP1` and `MP2`, and of `MPD`, which feeds the DAC's reference current `iref_dac`. `MN2` feeds the load replica `MPL` (23.3/4), which sets `plg`, so that each core load carries `core_load_w / bias_load_rep_w` times 5 uA (about 6.9 uA).

The gate bias voltages come from a replica of the core's stack. `MP1` feeds its 5 uA into `vcn` and on through `RKN` (49 um) into `MR1`, a copy of the input pair that stands on `RT` as a diode on `vb1`. `vb1` therefore puts the core's tail node about 0.25 V above ground, and `vcn`, the gate of the core's nMOS cascodes, sits 5 uA times `RKN`, about 0.25 V, above `vb1`. `MP2` feeds the quad replica `MRQ` (8.16/0.35 in 2 fingers), a diode on `vb2` that stands on `RD` above the same tail node. `MRQ` copies one quad device carrying the whole side current of about 7.35 uA, twice that of one device of the balanced quad. `vb2` and the quad's source nodes then sit about 30 mV higher at `tt` than a copy at the quad's own density would put them, which adds as much to the headroom of the nMOS cascode. `RD` (80 um) is the shortest length that lifts the quad's source nodes at least 0.4 V above the tail node, which leaves room for `M1` and the nMOS cascode in series. Every one of these voltages tracks the devices it biases over process and temperature.

`MPRS` is an always-on copy of the core's bleed switch, so that the pMOS sources on `pbias` see about the same drop as the core's bleeding. It keeps the width that matched the 240 uA of bleeding before the revision. A copy at the density of today's 140 uA would be about 14.9 um wide. The drive's enable switch `MAS` is sized to the same drop (Quad drive note, section Enable and sleep).

`vref`, the CMFB reference, is two thirds of `vdd` from the divider `RR1`/`RR2`, which `MRS` cuts while `en` is low. `MIN`/`MIP` make `enb` for the switches of the core and the drive. Every other branch stays on in sleep, so the sleep current includes the two pMOS diodes, the replica stack and the DAC's reference. The slice draws 24.5 uA to 24.9 uA from `vdd` in sleep, besides the 5 uA of `ibias` (Detector core runs on the schematic, section Revised core with wiring and wells).

When `en` rises, the core's tail units leave the triode region and draw their channel charge from `ibias`. When the core had 54 tail units and no `CK`, the 5 uA diode let `ibias` rise by 33 mV for about 100 ns at `ss_hot` (the hand run named in Detector core runs on the schematic, section Rows at the five corners). Every mirror followed, and the replica stack, which then carried the couplers' 3.2 pF on each of `vb1` and `vb2`, took about 300 ns to recover. `CK` couples the falling `enb` into `ibias` with about the opposite charge, which brought the kick at `ss_hot` down to 12 mV in the same hand run. Its size (`bias_kick_w` by `bias_kick_l` in `design/sizes.tcl`) was chosen with the settle testbench from three sizes, 6 um by 6 um, 7 um by 6 um and 8 um by 6 um, and the runs of that choice are not recorded. Note that `CK` was sized for those 54 tail units and the revised core has 28. It has not been sized again, and with it the settling rows hold at every corner on the schematic with wiring and wells (182.0 ns to 193.1 ns, and 15.8 ns to 82.4 ns for the quad gates).

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.8 V supply |
| `vss` | supply | ground and substrate |
| `ibias` | input | 5 uA reference current into the diode `MR`, and the gate line of every nMOS mirror |
| `en` | input | high turns on the `vref` divider |
| `enb` | output | inverse of `en` |
| `pbias` | output | gate of the pMOS mirror, of the core's fixed bleed and of the drive's tail |
| `plg` | output | gate of the core's loads |
| `vb1` | output | gate bias of the core's input pair |
| `vb2` | output | gate bias of the core's quad |
| `vref` | output | reference of the core's CMFB pair |
| `iref_dac` | output | reference current of `trim_dac` |
| `vcn` | output | gate of the core's nMOS cascodes, 5 uA times `RKN` above `vb1` |
| `vcp` | output | gate of the core's pMOS cascodes and of `MKD`, 10 uA times `RKP` below `pbias` |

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

`design/ed_bias.tcl` draws the bias from the sizes file (Core and bias layout note, section Bias floorplan). Its nMOS mirror units are drawn as two fingers of half the unit width, like the core's tail units, so the core and the bias must be simulated both extracted or both from the schematic. The pMOS units `MPR`, `MP1` and `MP2` are single 2 um fingers, like the core's bleed units. `MPD` copies `pbias` at a size of its own, and two 1 um fingers would set `pbias` 30 mV higher and cut the DAC's reference current by 23 % (Core and bias layout note, section Finger width and mirror ratios). `MRQ` is drawn in two fingers of 4.08 um, like the schematic. The resistors `RT`, `RR1` and `RR2` are strips of 12 um in one array. `RD` is drawn as seven strips of 11.43 um, and it stands between `RKP` (three 9 um strips) and `RKN` (five 9.8 um strips), each resistor in a ring of its own.
