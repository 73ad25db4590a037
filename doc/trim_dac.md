# Trim DAC

`trim_dac` is the 6-bit bulk-trim DAC of the detector slice. It steers binary-weighted unit currents into two `res_high_po` loads `Rdac` from `vdd`. The two load nodes are `bulk_p` and `bulk_n`, which drive the n-wells of the detector's pMOS loads. You set the code on `trim0` to `trim5` (`trim5` is the MSB), and the well difference follows

    V(bulk_p) - V(bulk_n) = Rdac * Iu * (2 * code - 64)

so that code 32 gives zero and a rising code raises `bulk_p` against `bulk_n`.

## Ports

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.8 V supply, top of both `Rdac` |
| `vss` | supply | ground and substrate |
| `en` | input | high turns on every tail, low cuts the DAC current |
| `trim0` to `trim5` | input | code, `trim5` is the MSB |
| `iref` | input | reference current into the diode-connected reference units, `dac_n_ref * Iu` |
| `bulk_p`, `bulk_n` | output | load n-well drives |

## Circuit

Each device below uses the size of the same name in `design/sizes.tcl`.

| device | kind | drain | gate | source | bulk | count |
|---|---|---|---|---|---|---|
| `MR` reference diode | nfet_01v8, `dac_w_ref` / `dac_l` | `iref` | `iref` | `vss` | `vss` | m = `dac_n_ref` |
| `MU<i>` unit of bit i | nfet_01v8, `dac_w_bit<i>` / `dac_l` | `t<i>` | `iref` | `vss` | `vss` | m = 2^i |
| `ME<i>` enable switch | nfet_01v8, `dac_sw_w` / `dac_sw_l` | `s<i>` | `en` | `t<i>` | `vss` | 1 |
| `MN<i>` steering switch | nfet_01v8, `dac_sw_w` / `dac_sw_l` | `bulk_n` | `trim<i>` | `s<i>` | `vss` | 1 |
| `MP<i>` steering switch | nfet_01v8, `dac_sw_w` / `dac_sw_l` | `bulk_p` | `trimb<i>` | `s<i>` | `vss` | 1 |
| `MIN<i>` inverter | nfet_01v8, `dac_inv_wn` / `dac_inv_l` | `trimb<i>` | `trim<i>` | `vss` | `vss` | 1 |
| `MIP<i>` inverter | pfet_01v8, `dac_inv_wp` / `dac_inv_l` | `trimb<i>` | `trim<i>` | `vdd` | `vdd` | 1 |
| `MUZ` zero-code unit | nfet_01v8, `dac_w_zero` / `dac_l` | `tz` | `iref` | `vss` | `vss` | 1 |
| `MEZ` its enable switch | nfet_01v8, `dac_sw_w` / `dac_sw_l` | `bulk_p` | `en` | `tz` | `vss` | 1 |
| `RP` load of `bulk_p` | res_high_po, `dac_r_w` / `dac_r_l` | `vdd` to `bulk_p` | | | body `vss` | `dac_r_nseg` in series |
| `RN` load of `bulk_n` | res_high_po, `dac_r_w` / `dac_r_l` | `vdd` to `bulk_n` | | | body `vss` | `dac_r_nseg` in series |

All nfet_01v8 devices have `nf` = 1. The index `i` runs from 0 to 5.

A set bit steers its current into the `bulk_n` load, which pulls `bulk_n` down. The zero-code unit always flows into the `bulk_p` load, so the two loads carry `64 - code` and `code` units and their sum does not depend on the code. Note that this places the extra unit on the `bulk_p` side. The architecture's formula, with its zero at code 32, needs it there when a set bit steers into `bulk_n`, and its sentence that names the `bulk_n` resistor contradicts that formula.

The reference diode and the shared gate node `iref` stay biased while `en` is low, and only the tails are cut. A sleeping DAC therefore still draws `iref`, and both wells rest at `vdd`.

## Layout

The unit and reference devices form one unit-current array (`prim/unitarray.tcl`) with a ring of dummy devices whose gate, source and drain are tied to `vss`. Each bit's units are placed about the array centre. The two loads form one matched resistor array (`prim/resarray.tcl`) with a dummy segment at each end. The switches and inverters are placed apart from the array, behind their own guard ring.
