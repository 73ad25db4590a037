# Quad drive

`ed_drive` drives the gates of the quad in `ed_core` harder than the RF input alone could. It takes `rf_p` and `rf_n` through its own couplers into a pMOS differential pair with `res_high_po` loads to `vss`, and each output drives one quad gate node through a turned pfet accumulation coupler. The stage has a single pole, which keeps its lag at 405 MHz close to the lag of the input pair's current at the quad's source nodes. It draws 120 uA while enabled, and its tail is cut in sleep.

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

## Operation

### Bias levels

`RAP` and `RAN` hold the pair's gates `agp` and `agn` at 0 V, and the input couplers `CAP` and `CAN` bring in the RF of `rf_p` and `rf_n`. The gate of each input coupler sits at `vdd` and its well at 0 V, so it sees 1.62 V to 1.98 V from gate to well and stays in accumulation. The pair `MAP`/`MAN` sits in a well on its own source node `asrc` and has no body effect. The tail `MAT`, 24 pMOS units of 5 uA on `pbias`, feeds the pair 120 uA through the enable switch `MAS`. Each half of it flows through its load (`RLP` or `RLN`, 8 um, about 9 kOhm) to `vss` and sets the outputs `aop` and `aon` at about 0.45 V to 0.6 V over the corners.

### Turned quad couplers

The quad gate nodes `gqp` and `gqn` take their DC level from `vb2` in the core, well above the drive outputs. The couplers `CPQ` and `CNQ` are therefore turned round, with the gate on the quad gate node and the well, source and drain on the drive output. Each must keep its gate at least 0.5 V above its well to stay in accumulation (design review R16), and the wired run reads 0.77 V to 0.83 V over the corners.

The usual orientation failed in the studies. Their nMOS drive had its loads from `vdd`, so the coupler's gate on the drive output followed `vdd` less the load drop, and at `ss_hot` it sat below the well on `vb2`. The coupler then left accumulation and kept 766 fF of its 2040 fF. The turned coupler puts its well on the drive output instead, where the well capacitance loads the output. The well is therefore kept small (section Layout).

### Phase

The DC output of the mixer goes with the cosine of the difference between the lag of the RF at the quad gates and the lag of the current of `M1` at `na` (Eupane architecture, section Revision after the first extraction). The single pole at the drive outputs lags 41.2 degrees at 405 MHz at `tt`, against 46.6 degrees at `na`, which gives a cosine of 0.995 at `tt` and 0.993 at `ss_hot`. The sizing script requires at least 0.9, which allows about 26 degrees either way. A second stage would add gain and lag together. The two-stage drive of the studies lagged about 160 degrees and read only 8.67 dB at `ss_hot`, so the drive has one stage.

### Enable and sleep

`MAS` (gate `enb`) cuts the tail while `en` is low, and the outputs then rest at `vss` through the loads. It is as wide as the core's bleed switch (100 um in 20 fingers), so that its drop at the drive current matches that of `MPRS` under the `pbias` diode in `ed_bias` and every tail unit carries its 5 uA. With a 20 um switch the drive carried only 102 uA of its 120 uA.

When `en` rises, the outputs rise to about 0.45 V to 0.6 V and kick the quad gates through `CPQ` and `CNQ`. The quad gates then recover through `RBQP`, `RBQN` and `vb2`, which has about 105 kOhm of source resistance with `RD` at 80 um (design review R26). The couplers are 5/10, about 390 fF each, a sixth of the 2.3 pF of the study, which keeps both the kick and its recovery short. The `settling_quad_gate` row asks for `v(gqp)` within 10 % of its mean over 500 ns to 600 ns by 100 ns after the enable edge. The wired run reads 15.8 ns to 82.4 ns over the corners, and 100 ns after enable the largest deviation of a quad gate is 3.6 % to 9.2 %.

A sleep level that holds the outputs near their enabled level was tried in a study netlist and not kept. There the loads were switched off in sleep and a replica held the outputs. At enable the tail turned on after the loads, the outputs dipped to 0.14 V, and the settling grew to 189 ns to 212 ns.

## Figures

The figures come from two runs. The sizing script (`make sizes` at commit 1f7f4ee) simulates the schematic without wiring, so its gain is optimistic. The wired run is `make netlist wired`, then `signoff sim -j 3 -D schem=build/wired/{cell}.spice --schematic signoff/detector.toml gain bandwidth settle supply cm coupler trim dac curve gaintrim` on the tree of commit c445366, on the schematic with the wiring and well capacitors of `design/wiring.toml` (Detector core runs on the schematic, section Revised core with wiring and wells).

| figure | value | limit | run |
|---|---|---|---|
| gain from the RF pair to the quad gate pair at `tt` | 2.52 | | sizing script |
| lag of the drive at 405 MHz, `tt` | 41.2 deg | | sizing script |
| lag of the current of `M1` at `na`, `tt` | 46.6 deg | | sizing script |
| cosine of the lag difference | 0.995 at `tt`, 0.993 at `ss_hot` | at least 0.9 | sizing script |
| least margin above Vdsat (`MAN`, `ff` devices, high res and cap, 85 C, 1.62 V) | 52 mV | at least 50 mV | sizing script |
| tail and drive current together at `tt` | 252.9 uA | at most 262 uA | sizing script |
| drive current | 120 uA, 24 units of 5 uA | | design |
| `v(gqn)` over `v(rf_p)`, single-ended magnitude | 1.36 at `tt`, 1.22 at `ss_hot` | | wired run, `coupler` bench |
| `CAP` at 405 MHz | 1655.5 fF to 1667.9 fF | at least 1411 fF (`coupler_drive_ff`) | wired run |
| `CAP` gate above well | 1.62 V to 1.98 V | at least 0.5 V (`coupler_drive_gw`) | wired run |
| `CPQ` at 405 MHz | 384.3 fF to 398.1 fF | at least 352.75 fF (`coupler_quad_ff`) | wired run |
| `CPQ` gate above well | 0.77 V to 0.83 V | at least 0.5 V (`coupler_quad_gw`) | wired run |
| quad gate settling after enable | 15.8 ns (`ff_cold`) to 82.4 ns (`fs`) | at most 100 ns (`settling_quad_gate`) | wired run |
| RF input capacitance of `rf_p` driven alone, `rf_n` held | 303.5 fF (`ss_hot`) to 319.3 fF (`ff_cold`), 309 fF at `tt` | | wired run, `coupler` bench |
| RF input parallel resistance of `rf_p` driven alone, `rf_n` held | 6.3 kOhm (`ss_hot`), 5.4 kOhm (`tt`), 4.5 kOhm (`ff_cold`) | | wired run, `coupler` bench |

The RF input figures belong to the whole slice as `rf_p` sees it when it is driven alone with `rf_n` held at AC ground, with the input couplers of the core and the drive and the reuse coupler on the pin. Under differential drive each pin loads the tank with more, because the capacitance between the two pins counts twice, so the LNA's tank must be tuned against the extracted slice driven differentially.

## Layout

`design/ed_drive.tcl` draws the drive from the sizes file, with the primitives and trunks that the Core and bias layout note describes, and stacks its groups on one vertical axis. The quad couplers `CPQ` and `CNQ` sit at the bottom, mirrored about the axis, so that the quad gates leave the cell at once. Each coupler is drawn by `eu::tight_capacitor` (`prim/tightcap.tcl`) in a small well of its own that holds only the device and one tap in its outer corner, because the well loads the drive output. The loads `RLP` and `RLN` stand beside the couplers, each in its own array with dummies, and each output bar runs from its load over its coupler. The loads keep clear of the quad gate trunks, which run 15.2 um either side of the axis in line with those of `ed_core`. The pair sits above the couplers as a common-centroid ABBA group in its own well on `asrc`, with its source bar between the two drain bars, and a metal2 lane above it joins the load rings to `vss`. The enable switch and the tail units follow in one n-well, the switch fingers sharing diffusion on the bridged gate `enb` and the tail units drawn as single fingers like every other copy of `pbias`. The gate bias resistors `RAP` and `RAN` share one array, and the input couplers `CAP` and `CAN` stand at the top, each in its own n-well ring.
