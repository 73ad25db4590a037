# Offset levers of the revised core

The untrimmed output offset of the slice comes almost wholly from the threshold mismatch of the quad `M3` to `M6`. With the mismatch of one device group switched on at a time, the quad gives 100.75 mV of the 102.56 mV sigma at `tt` (96.5 % of the variance), the loads 18.22 mV (3.2 %), and every other group no more than the 1.07 mV that the resistors give on their own (`python3 scripts/offset_groups.py build/wired/wurx_detector.spice --seeds 200` on the wired schematic of commit 9a6f3dd). The bleeding, the input pair and the cascodes move only the common mode of `na` and `nb`, which the quad passes equally to both outputs. The same study on the design with current reuse (commit 9e6e496) again finds only the quad and the loads (17.66 mV) above the resistors.

The trim can remove the offset of a part only while the part's untrimmed offset lies inside the DAC's span. Offset and signal both scale with the output resistance, so the figure that decides the design is the ratio of the untrimmed offset sigma at `tt` to the signal at `ss_hot` (10 mV input). The Eupane architecture (section Revision after the first extraction) asks for at most 0.34 at 22 dB, which keeps 500 samples within a span of about plus or minus 171 mV at four sigma.

Every figure below comes from the wired schematic (`make wired`, the wiring and well estimates of `design/wiring.toml`). A sigma over 200 draws carries a standard error of about 5 %, so ratios that differ by less than 0.03 are not told apart.

## How the study was checked

`scripts/offset_groups.py` runs its own operating points with the kit's mismatch switched off per instance: the transistors outside the group use copies of the kit's `nfet_01v8` and `pfet_01v8` subcircuits whose draw is multiplied by zero, so every instance still takes its number from the sequence and the draws of the group stay those of the sign-off run. With every group on, its offsets per seed agree with the untrimmed offsets of the sign-off trim bench on the same seeds within 0.3 mV (seeds 1 to 5: -81.87, 54.96, 19.28, -83.60 and 57.54 mV against -81.84, 54.92, 19.20, -83.60 and 57.26 mV, `signoff sim ... trim --samples 300` on the tree of 9e6e496).

## Starting point

| design | gain at `ss_hot` | signal at `ss_hot` | offset sigma at `tt` | ratio | run |
|---|---|---|---|---|---|
| cascoded quad node, 12/0.35 quad, 5x10 quad couplers, 20 um drive switch | 24.54 dB | 168.8 mV | 102.56 mV (200 draws) | 0.61 | `signoff sim gain --schematic` on the wired netlist and the group study, commit 9a6f3dd |

## Attempt 1: current reuse (kept)

The fixed bleed sources `MBA` and `MBB` take the RF of their own side through 5x10 pfet couplers (`CBP`, `CBN`), biased from `pbias` through 13 um of `res_high_po`. Their RF current then adds to the current of `M1` or `M2` on the same quad node at no DC cost. The same commit widened the drive's enable switch `MAS` from 20 um to 100 um, so that each drive tail unit carries its 5 uA (at 20 um the drive carried 102 uA of its 120 uA).

| change | gain `tt` / `ss_hot` | signal at `ss_hot` | offset sigma at `tt` | ratio |
|---|---|---|---|---|
| reuse alone | 29.70 dB / 26.00 dB | 199.7 mV | not run | 0.51 with the sigma above |
| wide drive switch alone | 29.27 dB / 25.53 dB | 189.2 mV | not run | 0.54 with the sigma above |
| both (the design) | 30.67 dB / 26.98 dB | 223.5 mV | 107.89 mV (200 draws), 105.30 mV (300 draws) | 0.48 |

The runs are `signoff sim gain --schematic` on edited copies of the wired netlist at `tt` and `ss_hot` (reuse alone and switch alone, on the tree of 9a6f3dd) and the wired design (commit c445366). The sigmas come from the group study on 9e6e496 and from `signoff sim ... trim --corner tt --samples 300` on the same tree. The offset does not move with the reuse within its standard error, because the bleed adds signal current at `na` and `nb` and no quad mismatch. The reuse and the switch slowed the worst settling from 184 ns to 193 ns (both at `ff_cold`, `signoff sim settle --schematic` on the wired netlists of 9a6f3dd and c445366), and the common mode still settles within 78 ns, because each coupler is small (415 fF) against the 2 pF of the study (Eupane architecture, section Revision after the first extraction, current-reuse paragraph). The ratio improved by 1.27 times, close to the 1.2 of the architecture's table.

## Attempt 2: a bias that rises with temperature (not kept)

A tail that grows with absolute temperature was emulated without building its reference: the group study ran at `tt` with every current of the slice scaled to 300 K over 358 K (the reference at 4.19 uA in place of 5 uA), while the `ss_hot` signal stayed that of today's currents, as a PTAT bias with the same 316 uA at 85 C would leave it (`python3 scripts/offset_groups.py ... --all-only --ibias 4.19 --seeds 200` on the tree of 9e6e496).

| reference at `tt` | offset sigma at `tt` | ratio |
|---|---|---|
| 5 uA (design) | 107.89 mV | 0.48 |
| 4.19 uA (PTAT emulated) | 105.33 mV | 0.47 |

The offset fell by 2.4 %, against the 15 % that the architecture's estimate assumed. The quad's offset current falls with its current, but the output resistance rises by about as much, because the quad's own output resistance is a large part of it beside `Rcm`. The lever is worth less than the standard error of the figure, and a PTAT reference would cost a start-up circuit and its own mismatch, so it is not built.

## Attempt 3: a trim step that holds over the corners (partly kept)

The output step follows the core's trim gain `gmb8 Ro` and `Rdac`, and moved from 3.98 mV (`ss_hot`) to 4.96 mV (`fs`) with the first DAC. The DAC sizing now takes the trim gain of each corner from the trim bench (`corners.*.gtrim` in the DAC budget) and sizes `Rdac` so that the corner with the largest step reads 6.5 mV less 5 % (`make sizes` at commit 1f7f4ee, segments of 3.6 um in place of 2.66 um). That raised the span at `tt` from 282 mV to 351 mV. A step that held 6.17 mV at every corner, which would need a DAC current that tracks `1 / (gmb8 Ro)`, would give 389 mV at `tt`.

| DAC | step `tt` / worst | span at `tt` | samples of 300 beyond half the span |
|---|---|---|---|
| first DAC (2.66 um) | 4.51 / 4.96 mV | 282 mV | 63 |
| sized at the worst corner (3.6 um, the design) | 5.62 / 6.17 mV | 351 mV | 35 |
| step held at 6.17 mV (estimate) | 6.17 / 6.17 mV | 389 mV | 20 |

The counts are the 300 untrimmed offsets of `signoff sim ... trim --corner tt --samples 300` on the tree of 9e6e496 held against half of each span. The sized DAC is kept. A tracking DAC current would move a further 15 of 300 samples inside the span, about 1.1 times the coverage, and it was not built in this revision.

## Where the offset row stands

The design reaches a ratio of 0.48 against 0.34. Of 300 draws, 35 untrimmed offsets lie beyond the span of the sized DAC, and the 40 locked samples leave 2 outside 5 mV on the wired schematic (the worst sample 23 at 103.1 mV, `signoff sim ... --schematic` at commit c445366). The three attempts together gave 1.27 times on the ratio and 1.24 times on the span, against about 2.1 times needed on the two together. Since 96.5 % of the variance is the quad's threshold mismatch, the levers that remain act on the quad itself (its area against the pole at `na`, and its current against the output resistance), and the schematic studies found that trade flat around the chosen size (the sizing script's quad figure within 1.1 of the best size tried). The offset row therefore stands in `signoff/pending` with these attempts.
