# Quad drive

`ed_drive` drives the gates of the quad in `ed_core` harder than the RF input alone could. It takes `rf_p` and `rf_n` through its own couplers into a pMOS differential pair with `res_high_po` loads to `vss`, and each load node drives one quad gate node through a pfet accumulation coupler. The drive outputs rest near 0.45 V, and the quad gate nodes near 1.3 V, so every coupler keeps its gate well above its well at every corner. The stage is one pole on purpose. Its lag at 405 MHz is part of the mixing product, because the output goes with the cosine of the difference between the lag at the quad gates and the lag of the input pair's current at the quad source nodes.

## Ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | supply and ground |
| `rf_p`, `rf_n` | input | RF input, DC at `vdd` |
| `enb` | input | low enables the drive, from the enable inverter in `ed_bias` |
| `pbias` | input | gate of the pMOS 5 uA units, from `ed_bias` |
| `gqp`, `gqn` | inout | quad gate nodes of `ed_core`, biased there from `vb2` |

`gqp` follows `rf_p` in phase at DC of the mixing product, as it did when the quad couplers were fed from the RF input directly. The pair inverts, so `gqp` is driven from the output `aop` of the device whose gate follows `rf_n`.

## Circuit

Each device uses the sizes named in its kind column from `design/sizes.tcl`. A transistor without an `nf` entry has `nf` = 1. A resistor's kind fixes its width (`res_high_po_0p35` is 0.35 um wide), and the size gives its length.

| device | kind | drain | gate | source | bulk | count |
|---|---|---|---|---|---|---|
| `CAP` coupler | pfet_01v8, `core_cc_w` / `core_cc_l` | `agp` | `rf_p` | `agp` | `agp` | 1 |
| `CAN` coupler | pfet_01v8, `core_cc_w` / `core_cc_l` | `agn` | `rf_n` | `agn` | `agn` | 1 |
| `RAP` gate bias | res_high_po_0p35, `drive_rb_l` | `vss` to `agp` | | | body `vss` | 1 |
| `RAN` gate bias | res_high_po_0p35, `drive_rb_l` | `vss` to `agn` | | | body `vss` | 1 |
| `MAP` drive pair | pfet_01v8, `drive_pair_w` / `drive_pair_l`, nf = `drive_pair_nf` | `aon` | `agp` | `asrc` | `asrc` | 1 |
| `MAN` drive pair | pfet_01v8, `drive_pair_w` / `drive_pair_l`, nf = `drive_pair_nf` | `aop` | `agn` | `asrc` | `asrc` | 1 |
| `MAS` enable switch | pfet_01v8, `drive_sw_w` / `drive_sw_l`, nf = `drive_sw_nf` | `ahs` | `enb` | `vdd` | `vdd` | 1 |
| `MAT` tail | pfet_01v8, `core_unit_p_w` / `core_unit_p_l` | `asrc` | `pbias` | `ahs` | `vdd` | m = `drive_tail_m` |
| `RLP` load | res_high_po_0p35, `drive_rl_l` | `aop` to `vss` | | | body `vss` | 1 |
| `RLN` load | res_high_po_0p35, `drive_rl_l` | `aon` to `vss` | | | body `vss` | 1 |
| `CPQ` quad coupler | pfet_01v8, `drive_cq_w` / `drive_cq_l` | `aop` | `gqp` | `aop` | `aop` | 1 |
| `CNQ` quad coupler | pfet_01v8, `drive_cq_w` / `drive_cq_l` | `aon` | `gqn` | `aon` | `aon` | 1 |
