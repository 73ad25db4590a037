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
| `MIEN` enable inverter | nfet_01v8, `dac_enb_wn` / `dac_inv_l` | `enb` | `en` | `vss` | `vss` | 1 |
| `MIEP` enable inverter | pfet_01v8, `dac_enb_wp` / `dac_inv_l` | `enb` | `en` | `vdd` | `vdd` | 1 |
| `MC` charge-cancelling device | nfet_01v8, `dac_cancel_w` / `dac_l` | `enb` | `iref` | `enb` | `vss` | 1 |
| `RP` load of `bulk_p` | res_high_po, `dac_r_w` / `dac_r_l` | `vdd` to `bulk_p` | | | body `vss` | `dac_r_nseg` in series |
| `RN` load of `bulk_n` | res_high_po, `dac_r_w` / `dac_r_l` | `vdd` to `bulk_n` | | | body `vss` | `dac_r_nseg` in series |

All nfet_01v8 devices have `nf` = 1. The index `i` runs from 0 to 5.

A set bit steers its current into the `bulk_n` load, which pulls `bulk_n` down. The zero-code unit always flows into the `bulk_p` load, so the two loads carry `64 - code` and `code` units and their sum does not depend on the code. Note that this places the extra unit on the `bulk_p` side. The architecture's formula, with its zero at code 32, needs it there when a set bit steers into `bulk_n`, and its sentence that names the `bulk_n` resistor contradicts that formula.

## Enable and sleep

While `en` is low, the enable switches `ME0` to `ME5` and `MEZ` cut the tails, and both wells rest at `vdd`. The reference diode and the unit gate line `iref` stay biased, so the line need not be recharged at enable. A sleeping DAC therefore still draws `iref`.

In sleep each unit's drain `t<i>` falls to `vss`, and the unit sits in the triode region with its channel fully formed. When `en` rises, the drains are pulled back up and the channels pinch off at the drain end. The charge that the 64 long units release then lifts the gate line, which the four-unit reference diode restores only with a time constant of about 0.9 us (7.9 pF on the enabled line against the diode's 1/gm of 113 kOhm, from an operating point and an AC run of the DAC schematic of commit 149e757 at `tt` with 0.81 uA into `iref`, not kept as a testbench). Every unit current would run high for microseconds. At code 32 the two wells carry equal currents and the error cancels in their difference, but at codes near 0 and 63 the output would creep far beyond the 300 ns settling limit.

`MC` cancels that charge. It is an nfet at the unit length whose source and drain both sit on `enb`, which the inverter `MIEN`/`MIEP` makes from `en`. In sleep `enb` is high, so `MC` has no channel. At enable `enb` falls, and `MC`'s channel forms from the gate line's charge, about as much as the units release. Both charges are inversion charge of the same kind of device at the same gate voltage, so they track over process, supply and temperature. The `dac_enable` bench runs the DAC alone at code 63 with 0.81 uA into `iref` and prints the line's distance from its enabled level 300 ns after enable (`line_step_mv`, row `settling_dac_line`, at most 3 mV, which moves each unit current by about 3 %). The width of `MC` was chosen on the extracted DAC, where the wiring between the tail tracks and the gate line adds to the units' charge. The inverter's 0.75 um nfet keeps below the 0.85 um that the inverter row takes, where its gate via would reach the ring.

| corner | line 300 ns after enable (mV) | largest swing after enable (mV) |
|---|---|---|
| `tt` | 0.83 | 44.0 |
| `ss_hot` | 1.16 | 39.9 |
| `ff_cold` | 2.40 | 46.9 |
| `fs` | 0.36 | 44.6 |
| `sf` | 1.99 | 43.5 |
| `ss`, 1.62 V, -40 C | 0.24 | 39.7 |
| `ff`, 1.98 V, 85 C | 2.05 | 48.1 |

The line swings by 40 mV to 48 mV for the few nanoseconds in which the two edges differ, and is back within 2.4 mV of its enabled level 300 ns after enable. The figures come from `signoff sim signoff/detector.toml dac_enable` on the extracted DAC at commit ca6287e, the last two rows with `--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=85`. The slice's settling at codes 0 and 63 is in the Detector slice user guide, section Results. With `MC` shrunk to 0.42 um (fault `dac_cancel_shrunk`), the line stands 46.6 mV to 66.8 mV off its enabled level 300 ns after enable.

## Sizing

`sizing/size_dac.py` derives the sizes from the budget in `sizing/dac_budget.toml`, and `make sizes` writes them into `design/sizes.tcl` together with the core's (`sizing/size_core.py`). It characterises the unit nfet and the load resistor with ngspice at every corner and prints each budget with its margin. The table gives what it printed at commit d48c7af, whose sizes are unchanged since.

| quantity | value | budget |
|---|---|---|
| unit current `Iu` | 0.25 uA | |
| unit device | W = 1.0 um, L = 16 um | W at least 0.84 um |
| unit mismatch sigma, 40 fixed seeds | 1.15 % | at most 1.575 % (0.5 LSB at 4 sigma) |
| DAC current, 64 units and 4 reference units | 17.0 uA | at most 20 uA |
| `Rdac`, two segments of 1.41 um x 2.66 um | 1.78 kOhm at `tt`, 2.06 kOhm at `ss_hot` | |
| output step at the design trim gain of 6 | 5.34 mV at `tt`, 6.17 mV at `ss_hot`, 4.52 mV at `ff_cold` | at most 6.5 mV at every corner |
| largest well drop, 64 `Iu Rdac` | 32.9 mV | below 100 mV |

The output step is held at 6.5 mV at every corner, not only at `tt`, so that half a step times 1.5 (the DNL allowed at mid-scale) stays within the 5 mV offset limit wherever the part runs. The resistor spread across corners then leaves a span of plus or minus 171 mV at `tt`, which covers four sigma of an output offset up to about 43 mV. The core must therefore hold its output offset sigma to about 43 mV, not the 52 mV of the architecture's budget. The trim gain of 6 is a design estimate. In the slice, two things move the step away from it. The core's simulated trim gain is about 7.4 at `tt` (`make sizes` at commit b61f47f), and `ed_bias` feeds the DAC 0.81 uA instead of 1 uA, so the well step is about 19 % smaller. The two nearly cancel, and the trim bench measures a largest output step of 4.7 mV to 5.9 mV over the five corners on the slice's schematic (sign-off run at commit b61f47f, `doc/core_runs.md`). `Rdac` is therefore left as it is.

The doctoral dissertation on low-power wake-up receivers (Sections 4.6.2 and 4.6.3) gives 5 uA units, 45 uA in all, 2.2 kOhm and 100 mV. Its own sum of `2^(i-2)` weights, 15.75 units, gives 78.75 uA and 173 mV with those values, so its figures do not reconcile and serve only as a comparison. This DAC needs far smaller well steps because the slice's trim gain is larger.

## Results

These figures come from `signoff run signoff/detector.toml` on the extracted layout at commit 30f2ff9. The mismatch samples follow the order of the extracted devices, so a new floorplan draws other samples.

| figure | value | where |
|---|---|---|
| largest DNL, 40 samples | 0.278 LSB | `tt` sample 32 |
| largest INL, 40 samples | 0.139 LSB | `tt` sample 32 |
| largest DNL, five corners without mismatch | 0.103 LSB | `ss_hot` |
| largest INL, five corners without mismatch | 0.051 LSB | `ss_hot` |
| DNL with the `dac_msb_half` fault | 21.2 LSB | `tt` sample 32 |
| DAC supply current at code 32, `iref` excluded | 15.96 uA to 16.13 uA | `ss_hot` to `ff_cold` |
| well step (LSB) | 0.892 mV at `tt`, 1.026 mV at `ss_hot`, 0.760 mV at `ff_cold` | |
| `V(bulk_p) - V(bulk_n)` at code 32 | -0.045 mV at `tt` | |
| DAC sleep current, `iref` excluded, code 32 | 0.3 nA to 10 nA | `sf` to `fs` |

The sleep figures come from `signoff sim signoff/detector.toml dac --samples 0` at commit 30f2ff9, which runs the same testbench at the five corners on the extracted layout and then puts the DAC to sleep. Both wells then sit within 0.2 uV of `vdd`. The reference current `iref` (1 uA) keeps flowing in sleep, and the slice's datasheet must add it to the sleep current.

Without mismatch the DNL is about -0.1 LSB at code 32 at every corner. That is systematic: the MSB tail carries 32 times the current of the LSB tail through switches of the same size, so its tail node sits lower. A single ngspice operating point of the schematic netlist at `tt` and code 32, run by hand at commit 30f2ff9 and not kept as a testbench, puts `t5` at 0.76 V against 0.99 V for `t0`, and each MSB unit then carries 0.6 % less current than a bit-0 unit because of its finite output resistance. Switches scaled with the bit weight are the usual cure. They have not been tried, because the budget does not need them.

Two figures were compared with a second simulation. The well step that the sizing script predicts from its own resistor runs (0.891 mV at `tt`, 1.029 mV at `ss_hot`, 0.754 mV at `ff_cold`) agrees with the testbench's end-point step above within 1 %. The mid-scale DNL of the 40 sign-off samples (commit 30f2ff9) has a sigma of 0.089 LSB, which implies a unit sigma of 1.12 % against the 1.15 % of the sizing script's own Monte Carlo, both from 40 samples.

## Layout

`design/trim_dac.tcl` draws the layout from `design/sizes.tcl` with the primitive generators in `prim/`, using the kit's Magic device generators for every device.

The unit and reference devices form one unit-current array (`prim/unitarray.tcl`) of two columns and 34 rows. Both units of a row belong to the same bit, and the rows are mirrored about the array centre, so every bit has its centroid on the centre line except bit 1, bit 0 and the zero-code unit, whose rows are the two centre rows. Each MSB row alternates with a row of a lower bit. A ring of dummy devices with gate, source and drain on `vss` surrounds the array, full-size dummy rows at top and bottom and short dummies at the row ends. The drains run on metal2 trunks down the gap between the columns, where a p-tap strip keeps every unit within the kit's 15 um latch-up distance of a tap.

The two loads form one matched resistor array (`prim/resarray.tcl`) of six res_high_po_1p41 strips in the order dummy, `RP`, `RN`, `RN`, `RP`, dummy. The switches and inverters are placed in columns below the array, one column for each tail, and the switches, the inverter nfets and the inverter pfets each sit inside their own guard ring. The enable inverter takes the zero-code column, which has no steering pair. The enable and bulk lines run across all tails on metal3.

`MC` is a single finger beside the array, inside a p-tap ring of its own that is strapped in metal1 to the array's ring. The two rings keep 0.4 um apart, because contacts from both cells would otherwise overlap on a shared side. `enb` runs on metal3 from the enable inverter to a bar below `MC` that joins its source and drain, and the `iref` track continues on metal3 to a riser beside `MC` that lands on its gate contact. The layout measures 6402.7 um2 (`signoff run` at commit 149e757).
