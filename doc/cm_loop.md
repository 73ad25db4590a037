# Common-mode loop bench

The `cm` bench holds the output common-mode loop of the slice, which no differential figure can see (design review R14). The loop runs from `out_p` and `out_n` through the two `Rcm` resistors to `cm`, into the gate of the CMFB device `MA`, through `MB` and the diode `MD` to `vbc`, and through the control sources `MCA` and `MCB` into the quad source nodes `na` and `nb`, which return it to the outputs. The whole loop lies inside `ed_core`, so a plain deck cannot break it. The bench is therefore a command, `benches/cm_bench.py`, which writes and runs its own decks on the netlist that `signoff` hands it.

## How the loop is broken

The script copies the slice netlist and looks, through the hierarchy of `wurx_detector`, for every transistor whose gate is on the top cell's net `cm`. It moves those gates to a new net `cm_loop_gate`, adds that net as a port to each cell above it, and brings `cm` and `cm_loop_gate` out of the top cell, which is renamed `wurx_detector_open`. The schematic netlist has one such device (`XMA`), and an extracted netlist has its fingers (four of 1 um in Magic's extraction of `ed_core`, which `scripts/merge_fingers.py` joins into one instance with `m=4`). Fingers count as one device when they share the model, the pair of drain and source nets, the bulk and the length. The script stops with an error when it finds no such transistor, more than one device, or a cell on the path that is placed more than once, so that a changed netlist is not measured at the wrong place. `benches/cm_netlist.py` holds this step.

`benches/cm_loop.sp` closes the loop again through a probe. The voltage source `vprobe` lies between `cm` and `cm_loop_gate`, and the current source `iprobe` feeds `cm`. Both have 0 V and 0 A at DC, so the operating point is that of the closed loop.

## Runs and figures

| deck | netlist | analyses |
|---|---|---|
| `benches/cm_enable.sp` | the slice as given | operating point enabled, then a 600 ns transient with `en` rising through 50 % at 20 ns (1 ns edge), no tone, code 32 |
| `benches/cm_loop.sp` | the opened copy | two AC sweeps from 10 kHz to 10 GHz at 40 points a decade, an operating point with the CMFB input offset by 10 mV, and a 300 ns transient in which that offset steps in at 20 ns |

| figure | meaning | row |
|---|---|---|
| `level_vdd` | `(v(out_p) + v(out_n)) / 2` at the enabled operating point, over `vdd` | `cm_level`, 0.61 to 0.72 |
| `settle_ns` | time from the enable edge to the last instant the output common mode lies more than 10 % of its step away from the operating point | `cm_settle_ns`, at most 100 |
| `phase_margin_deg` | 180 degrees plus the phase of the loop gain at its unity-gain crossing, the least over all crossings | `cm_phase_margin_deg`, at least 60 |
| `ugf_mhz` | unity-gain frequency at that crossing | |
| `loop_gain_db` | loop gain at 10 kHz | |
| `overshoot_pct` | overshoot of `v(cm)` after the 10 mV input step, in % of its final change | |
| `out_overshoot_pct` | the same for the output common mode | |
| `level_v`, `enable_step_mv`, `window_error_pct`, `step_mv` | level in volts, common-mode step at enable, final-value check, output change for the 10 mV step | |

The step at enable runs from the mean over 10 ns to 19 ns, while `en` is low, to the operating point. The run fails if the mean over 500 ns to 600 ns differs from the operating point by more than 2 % of that step, because a slow bias node would otherwise shift the final value.

The loop gain combines both AC runs. In the voltage run (`vprobe` 1 V) the script forms `Tv = -v(cm) / v(cm_loop_gate)`, and in the current run (`iprobe` 1 A) it forms `Ti = -(1 + i) / i` with `i = i(vprobe)`. The loop gain is then

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which is Middlebrook's double-injection result. It holds however both sides load the break, and `tests/test_cm_bench.py` checks that it returns exactly the return ratio of a transconductor in a random RC network whose gate couples into inner nodes, where `Tv` alone is off by up to 50 %. The run fails if the loop gain at 10 kHz is not above 0 dB or lies more than 90 degrees from 0 (positive feedback), if it is still above 0 dB at 10 GHz, or if the voltage run does not put exactly 1 V across the probe.

## Results on the schematic

From `signoff sim signoff/detector.toml cm --schematic --corner C` on the compensated design of commit 8c7e413:

| figure | `tt` | `ss_hot` | `ff_cold` | `fs` | `sf` | limit |
|---|---|---|---|---|---|---|
| level (of `vdd`) | 0.679 | 0.639 | 0.708 | 0.687 | 0.670 | 0.61 to 0.72 |
| level (V) | 1.223 | 1.035 | 1.403 | 1.236 | 1.205 | |
| settling after enable (ns) | 55.6 | 76.3 | 39.0 | 56.6 | 57.2 | at most 100 |
| phase margin (degrees) | 77.9 | 71.6 | 69.8 | 75.4 | 78.2 | at least 60 |
| unity-gain frequency (MHz) | 33.4 | 20.8 | 65.2 | 30.3 | 35.3 | |
| loop gain at 10 kHz (dB) | 46.6 | 44.4 | 48.6 | 46.4 | 46.6 | |
| overshoot at `cm` (%) | 4.7 | 7.8 | 2.1 | 5.7 | 4.0 | |
| overshoot of the output common mode (%) | 96 | 104 | 93 | 96 | 91 | |

Every row holds on the schematic. The final-value check passes with 0.25 % to 0.90 % of the step. The outputs still overshoot after the 10 mV step at the loop input, because they lie ahead of the sense network and carry the peaking that it filters out at `cm`.

## Compensation

Before compensation the loop had 13.7 to 17.7 degrees of phase margin at 14 MHz to 26 MHz, and the common mode rang at about 20 MHz for 145 ns to 153 ns after enable. The loop gain at `tt` had its first pole near 210 kHz, at the outputs, and a second near 8 MHz at `cm`. That pole comes from half of `Rcm` (499 kOhm) and about 40 fF at `cm`, of which 35 fF is the body capacitance of the two `Rcm` ends and the rest the gate of `MA`. The gate of `MA` against `Rcm` and the control mirror add more phase lag above 25 MHz. With the sense pole removed by hand (ideal resistors), the loop still had only 28 degrees at 35 MHz.

The level is what forbids the simple cure of a lower loop transconductance. The loop is proportional, so the level lies `dI / Gm` away from `vref`, where `dI` is the current imbalance of tail, bleeding and loads. `dI` ranges from about -6 uA at `ss_hot` to +11 uA at `ff_cold`. Scaling the measured loop gain shows that 60 degrees needs about a sixth of the transconductance. The level, which already spreads over 0.10 of `vdd`, would then spread six times wider, against a window of 0.11.

The design therefore keeps the transconductance and reshapes the loop at high frequency with three pfet capacitors (`doc/ed_core.md`). `CFP` and `CFN` (1.8/1.8, about 9 fF each) bypass the sense resistors, and `CDG` (7/7, about 160 fF) bypasses `RDEG`. `RDEG` falls from 50 um to 30 um, which raises the transconductance by about a third and pulls the level at `ff_cold` from 0.729 to 0.708 of `vdd`. The phase margin is most sensitive to `CFP` and `CFN`: at 1.6/1.6 it falls to 65 degrees at `ss_hot`, and at 2.0/2.0 the bandwidth at `ss_hot` falls to 4.76 MHz.

### Attempts

Attempt 1 was drawn and committed. The others were screened on copies of the schematic netlist of commit 693643b with the device lines added to `ed_core`. Their loop figures come from `benches/cm_bench.py` run by hand with the sign-off headers, and their differential figures from `signoff sim` with the copy in place of the built netlist. Figures are given for `tt`, `ss_hot`, `ff_cold`, `fs` and `sf` in that order.

| attempt | change | commit |
|---|---|---|
| 0 | none | 693643b |
| 1 | `RDEG` 300 um, a sixth of the transconductance | 58e4b85, reverted in b5f0a8f |
| 2 | pfet 5.5/5.5 from `vbc` to `bls` (about 0.25 pF) | netlist copy |
| 3 | pfet 2.5/2.5 across each `Rcm` (about 19 fF) | netlist copy |
| 4 | pfet 7/7 across `RDEG` | netlist copy |
| 5 | `RDEG` 30 um, pfet 1.8/1.8 across each `Rcm`, pfet 7/7 across `RDEG` | 8c7e413 |

| attempt | phase margin (degrees) | unity-gain frequency (MHz) | settling after enable (ns) | level (of `vdd`) |
|---|---|---|---|---|
| 0 | 15.9, 17.7, 13.7, 16.0, 15.6 | 19.0, 14.3, 25.8, 18.7, 19.0 | 152, 145, 147, 153, 153 | 0.688, 0.630, **0.729**, 0.697, 0.675 |
| 1 | 67.9, 67.2, none, 86.8, 59.4 | 6.3, 5.1, none, 4.8, 7.0 | 341, 167, 317, 354, 331 | **0.785**, **0.515**, **0.922**, **0.825**, **0.739** |
| 2 | 0.1, 5.0, -5.0, 0.6, 0.3 | 18.1, 13.8, 24.1, 17.9, 18.1 | 580, 439, 580, 573, 580 | as attempt 0 |
| 3 | 67.6, 66.8, 65.8, 66.9, 67.8 | 24.2, 16.7, 36.3, 23.1, 24.8 | 66, 90, 43, 70, 66 | as attempt 0 |
| 4 | 40.2, 40.8, 36.1, 39.8, 38.9 | 23.5, 16.7, 34.8, 22.3, 24.4 | 57, 74, 42, 59, 58 | as attempt 0 |
| 5 | 77.9, 71.6, 69.8, 75.4, 78.2 | 33.4, 20.8, 65.2, 30.3, 35.3 | 56, 76, 39, 57, 57 | 0.679, 0.639, 0.708, 0.687, 0.670 |

| attempt | gain `tt` / `ss_hot` (dB) | bandwidth `tt` / `ss_hot` (MHz) | supply `tt` / `ss_hot` (uA) | differential settling `tt` / `ss_hot` (ns) |
|---|---|---|---|---|
| 0 | 21.55 / 17.94 | 5.57 / 5.22 | 319.9 / 320.4 | 104.1 / 106.6 |
| 1 | 21.08 / 16.09 | 5.51 / 6.40 | 320.1 / 320.4 | fails its final-value check / 268.8 |
| 2 | 21.55 / 17.94 | 5.57 / 5.22 | 319.9 / 320.4 | fails its final-value check / 149.7 |
| 3 | 21.55 / 17.93 | 4.79 / 4.60 | 319.9 / 320.4 | 81.8 / 74.3 |
| 4 | 21.55 / 17.94 | 5.57 / 5.22 | 319.9 / 320.4 | 86.7 / 79.5 |
| 5 | 21.53 / 18.01 | 5.16 / 4.83 | 319.9 / 320.4 | 74.4 / 69.6 |

Attempt 1 lowers the crossover to 5 MHz to 7 MHz, but the level leaves the window at four corners, and at `ff_cold` the outputs rise to 0.92 of `vdd`, where the loop has no gain left. Its common mode is also not final by 500 ns at four corners, and the gain at `ss_hot` falls by 1.9 dB. Attempt 2 adds a pole at `vbc` below the crossover and makes the loop oscillate (at 1 pF the phase margin is -14 to -22 degrees). Attempt 3 meets the margin but not the level at `ff_cold`, and its bandwidth at `ss_hot` falls just below 4.6 MHz. Attempt 4 alone stops at about 40 degrees, because its zero also raises the crossover. A lower `vref` was screened as a cure for the level at `ff_cold` instead of the shorter `RDEG`. With `bias_vref_top_l` 125 um and `bias_vref_bot_l` 235 um it met the window, but it cost 0.13 dB of gain at `ss_hot`, where the shorter `RDEG` gains 0.07 dB.

Attempt 5 changes the other rows as follows at the five corners: gain 21.53, 18.01, 24.19, 21.14 and 21.94 dB, bandwidth 5.16, 4.83, 6.07, 5.00 and 5.35 MHz, differential settling 74, 70, 110, 74 and 78 ns, and supply 319.9, 320.4, 316.9, 320.8 and 319.1 uA. The gain at `tt`, `fs` and `sf` falls by 0.02 dB together with the level, which falls by about 0.01 of `vdd` there.

The trim bench at `fs` reads a largest step of 6.47 mV on this design, against 5.94 mV before, and the row allows 6.5 mV. This is a tolerance effect of its DC sweep over the codes, not of the circuit. Codes 28 to 36 land 2.2 mV off the line at the default `reltol` of 1e-3, and with `reltol=1e-5` and `vntol=1e-8` the largest step is 5.92 mV (hand run of the bench's deck). A copy with only `RDEG` at 30 um shows the same effect, and copies with only the capacitors do not. The `trim` and `gaintrim` sweeps now run at the tight tolerances (Detector slice note, section Merged extraction).

### Layout

`design/ed_core.tcl` draws the compensation from the sizes file. `RDEG` is three 10 um strips with a dummy at each end. `CFP` and `CFN` share one n-well on `cm`, placed between the load pair and `Rcm`, and `CDG` has its own n-well on `csa` above `RDEG`. Each well sits inside its own n-tap ring. Their wells and wiring add to the capacitance of `cm` and of the outputs. In the sign-off run at commit 867f973, `ed_core` passed DRC, LVS and extraction, and the `cm` and `bandwidth` benches ran on the extracted slice at every corner. The phase margin and the level held there, while the common mode settled too slowly at `ss_hot` (Detector slice note, section Results).

## Phase margin and overshoot at `tt`

Before compensation the loop had 15.9 degrees at `tt`, for which a second-order loop has a damping of 0.14 and overshoots by 64 %. The bench steps the CMFB input by 10 mV, as an offset of the pair would, so that `v(cm)` follows the closed-loop response `T / (1 + T)`. It overshot by 53.2 % and rang at 19.8 MHz, near the unity-gain frequency of 19.0 MHz, and each swing in the same direction was 0.43 of the one before. That decay is a damping of 0.13, which a second-order loop reaches at 15.0 degrees, so the decay of the transient agreed with the AC margin.

The compensated loop has 77.9 degrees at `tt` and overshoots by 4.7 %. A second-order loop at that margin would barely overshoot. The difference probably comes from the pole and zero that `CFP` and `CFN` place an octave apart near 8 MHz, well below the crossover, which the step sees and the margin does not.

The outputs overshoot by 96 %, against 173 % before. They lie ahead of the pole of `Rcm` and the capacitance at `cm`, so they carry the peaking that this pole filters out at `cm`. Only the step at the loop input gives a response that can be set beside the phase margin.

With `.option reltol=1e-4` in place of the default, the `tt` figures of the uncompensated design changed by less than 0.02 ns and 0.02 % (hand run of both decks with the sign-off header). One schematic run of the bench takes 10 s to 15 s at each corner on an 8-core machine (`signoff sim`, with the command's own overhead), of which 3.7 s is the enable deck and 4.3 s the loop deck at `tt`.
