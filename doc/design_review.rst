Design review findings
======================

This page is the project's own table of the findings of the design reviews
of the architecture. The first two reviews read the plan before any design
work. The third read the revision after the first extraction with its studies,
and the fourth built and ran the design that the revision leads to. For every
finding you will find the case in which the plan failed, its severity, the fix
or the reason there is none, and the bench, run or issue that covers it. The
architecture is the plan with these fixes in place. A status of "met" means
the run that covers the finding exists and passes, and "met on the schematic
with wiring and wells" means that it passes on the wired schematic of the
revised core, which is not extracted yet. A status of "in the design" means
the fix is drawn but the run that covers it does not exist yet. A status of
"open" means the fix is not built or its run does not pass, and the reason is
given.

Findings R1 to R10
------------------

.. list-table:: Findings of the design review of the architecture
   :header-rows: 1
   :widths: 5 27 8 27 23 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The first plan read the bandwidth in an AC sweep with a DC offset on
       the RF inputs. The coupling capacitors block that offset, so the
       transfer is near zero and row 2 reads nothing useful.
     - high
     - The bench injects opposite AC currents into ``out_p`` and ``out_n``
       and reads the -3 dB point of the differential transimpedance.
     - The ``bandwidth`` bench, and one ``tt`` run with a 10 mV tone
       amplitude-modulated at 0.1 and 1 times the measured frequency
       (issue 3).
     - met on the schematic: 5.57 MHz at ``tt``, and the modulated tone
       gives -2.99 dB at that frequency (Detector core runs, section
       Cross-checks)
   * - R2
     - With a unit near 0.5 um wide, the ``dac_msb_half`` fault draws a
       0.25 um device, below the kit minimum and the smallest model bin. DRC
       or ngspice would then stop instead of reporting a DNL failure.
     - high
     - Every DAC unit is at least 0.84 um wide, so the halved unit stays
       legal and the faulted mid-scale DNL is about -20 LSB.
     - The ``dac_msb_half`` fault, which must fail ``spec:dac_dnl`` with a
       printed DNL, and the unit width of at least 0.84 um in the sizes
       (issue 2).
     - met: units are 1.0 um wide, and the fault reads 21.2 LSB in the
       sign-off run on commit 30f2ff9
   * - R3
     - An nfet coupler with its gate at ``vdd`` and its channel near 1.0 V
       sits close to its raised threshold at ``tt`` and below it at
       ``ss_hot`` and the ``ss`` cold crossing. Its capacitance collapses and
       the gain drops by about 3.5 dB at ``ss_hot`` and over 12 dB at the
       crossing.
     - high
     - Couplers are pfet_01v8 accumulation capacitors with the gate on the RF
       input and the well, tap, source and drain on the bias node. Driving
       the quad gates straight from the RF input is allowed instead.
     - An AC probe of each coupler at all five corners and the ``ss`` cold
       crossing, and the ``gain`` bench with the real couplers (issue 3).
     - met on the schematic: 1.39 pF to 1.61 pF at the five corners and
       1.49 pF to 1.53 pF at the ``ss`` cold crossing (Detector core runs,
       section Couplers)
   * - R4
     - With real couplers, about 90 fF at each output and the thermal voltage
       and ``gm1`` of ``ss_hot``, the gain-bandwidth product falls to about
       3.2e9 per volt-second. 21 dB at 3 MHz needs 3.4e9.
     - high
     - The tail rises to about 220 uA and the DAC current falls to 20 uA or
       less to pay for it. Before layout the schematic must reach 5.2e9 at
       ``ss_hot`` and 24 dB and 6 MHz at ``tt``.
     - The ``gain`` and ``bandwidth`` benches at all corners, on the
       schematic and then on the extracted slice (issue 3).
     - open: the schematic gives 21.5 dB and 5.2 MHz at ``tt`` and 18.0 dB
       at ``ss_hot`` (Common-mode loop bench note, commit 8c7e413), so neither
       the 24 dB target nor row 1 at ``ss_hot`` is met. The extracted slice
       reads 19.1 dB and 4.13 MHz at ``tt`` and 15.1 dB and 4.05 MHz at
       ``ss_hot`` (sign-off run on commit 63a76b1, Detector slice note)
   * - R5
     - With the first-cut quad the output offset sigma is about 140 mV, as
       large as the signal. A span of plus or minus 240 mV covers only
       1.7 sigma, and a four-sigma span makes the step 18 mV, too coarse to
       reach 5 mV.
     - high
     - The offset reduction is split between ``gm1`` and a larger quad (about
       29/0.5 at 4 uA per device). Each load has at least 15 um2 of gate at a
       gm/Id near 5. The design targets at most 52 mV sigma at the output and
       a step of at most 6.5 mV.
     - The offset Monte Carlo on the schematic before layout, then the
       ``trim`` bench at 40 samples in CI and 500 in ``make mc`` (issue 3).
     - open: after extraction the untrimmed offset has 84 mV sigma over 40
       samples at ``tt``, above the budget, and one sample (27.7 mV) lies
       beyond the trim range (sign-off run on commit 4404a09). A score of 300
       draws on commit 8190108 found 8 samples outside 5 mV and a sigma of
       78 mV. ``make mc`` is not built yet
   * - R6
     - An 80 ns share for the output pole needs 4.6 MHz, not 3 MHz. At 3 MHz
       the settling budget sums to 322 ns, and couplers of 0.5 pF to 1 pF on
       60 kOhm bias resistors take 117 ns to 225 ns instead of 100 ns.
     - medium
     - The product is sized for 4.6 MHz at ``ss_hot`` (R4). Each bias
       resistor stays at or below about 35 ns over its node capacitance, or
       the node stays charged in sleep and the sleep current is stated.
     - The ``settle`` bench at all corners (issue 3).
     - met after extraction: 88 ns to 142 ns at every corner (sign-off run
       on commit 63a76b1), though the bandwidth stays below 4.6 MHz at four
       corners
   * - R7
     - The DAC unit gate node (about 1.6 pF) recharged from 5 uA reaches 95 %
       only about 320 ns after ``en``. A sample at three to four sigma of
       untrimmed offset is then 13 mV to 27 mV off at 300 ns, which the
       corner bench at code 32 cannot see.
     - medium
     - The DAC reference diode and unit gate node stay biased in sleep, and
       only the tails are switched. The charge that the unit drains release
       onto the gate line at enable is taken up by ``MC`` (the Trim DAC design
       note, section Enable and sleep).
     - The ``settling_codes`` row at codes 0 and 63 and the
       ``settling_dac_line`` row, at every corner. One ``settle`` run in
       ``make mc`` at the sample with the largest untrimmed offset, at its
       best code, is not built yet.
     - met after extraction: 190.7 ns to 220.3 ns at codes 0 and 63, and the
       line within 2.40 mV of its enabled level 300 ns after enable
       (``signoff run`` at commit ca6287e). The ``make mc`` run is open.
   * - R8
     - Without a zero code the 64 levels are odd multiples of ``Rdac Iu``, so
       a part with no mismatch reads half a step. At the ``ff`` crossing with
       high res and cap the step is about 10.7 mV and the offset reads
       5.35 mV.
     - medium
     - A zero-code unit adds one unit current at every code, so the levels
       are ``Rdac Iu (2 code - 64)`` and code 32 gives zero. Note that it
       flows into the ``bulk_p`` load, because a set bit steers into
       ``bulk_n``.
     - The zero-code unit that puts code 32 at zero (issue 2), and the
       ``trim`` bench at all corners and the crossings (issue 3).
     - in the design: code 32 reads -0.045 mV at the wells at ``tt`` in the
       sign-off run on commit 30f2ff9
   * - R9
     - The most likely sample needs a well difference near zero, which is the
       mid-scale transition. With 0.5 LSB DNL there an 8 mV step becomes
       12 mV, and an offset in its middle leaves 6 mV.
     - medium
     - The output step is at most 6.5 mV, so half a step times 1.5 stays
       within 5 mV. The DAC holds it at every corner (case 2 below).
     - The DAC sizing step (issue 2), then the ``trim`` bench at 40 and 500
       samples (issue 3).
     - in the design: ``make sizes`` at commit d48c7af gives 6.17 mV at
       ``ss_hot`` and 5.34 mV at ``tt`` with a trim gain of 6, and the
       sign-off run on commit 30f2ff9 gives at most 0.28 LSB of DNL over 40
       samples
   * - R10
     - The first bench table held about 22,000 ns of extracted transient at a
       50 ps step, about 57 minutes on 2 cores against 35 minutes for the
       detector run.
     - medium
     - The gain transient is 300 ns, the curve is one stepped transient per
       corner and the settle window is 600 ns, about 10,000 ns in all. A
       100 ps step is used only if a ``tt`` run agrees with 50 ps within
       0.1 dB.
     - ``.ci/run`` printing each step's wall time (issue 2), and a recorded
       comparison of the 50 ps and 100 ps ``gain`` runs at ``tt`` (issue 3).
     - met: 50 ps and 100 ps agree within 0.04 dB at ``tt`` on the
       extracted slice, and every bench uses 100 ps. The sign-off run
       simulates the extraction with parallel fingers joined (184 devices
       against 596), and ``.ci/run`` on a clean clone of commit 4404a09
       pinned to 2 cores ended in 24 minutes, its sign-off run in 21
       minutes. The transient still adds up to about 29,000 ns against the
       plan's 10,000 ns (Detector slice note, section Run time)

Findings R11 to R15
-------------------

A second review of the plan found these cases by reading only. The statuses
give the figures of the extracted slice in the sign-off run on commit 63a76b1.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 5 27 8 27 23 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - Each quad side carries the difference of about 128 uA of tail and
       114 uA of bleeding. A few percent of mismatch in M1/M2, the tail or
       the bleeding can starve a side and halve the gain, and the gain row
       ran only on matched devices.
     - high
     - The common-mode loop trims part of the bleeding until the quad
       carries the load current (issue 3). The quad current per side must
       keep half its nominal 15 uA at four sigma.
     - The own row ``conv_gain_mc`` (``gaintrim`` bench, 40 samples at
       ``tt`` at the trimmed code), and the quad current per side over the
       same samples on the schematic (``benches/quad_current.sp``, Detector
       slice note, section Quad current).
     - open: the quad budget holds (sigma 1.6 uA a side, 4 sigma leaves
       8.4 uA), but ``conv_gain_mc`` reads 18.59 dB to 19.38 dB after
       extraction, below 21 dB like the matched ``tt`` figure
   * - R12
     - A mismatched part at a corner with a 9 mV step and 0.5 LSB DNL at the
       mid transition keeps 6.75 mV at its best code.
     - high
     - The output step is at most 6.5 mV at every corner (own row
       ``offset_step``), and ``make mc`` runs the trim bench with mismatch
       at ``ss_hot`` and ``ff_cold``.
     - ``offset_step`` at every corner, and ``make mc`` (issue 9).
     - in the design: ``offset_step`` is met after extraction; the trim
       bench with mismatch at the corners waits for ``make mc``
   * - R13
     - An output that settles with a 1 us tail is 33 % low at 300 ns but
       within 10 % of its own 500 ns to 600 ns mean, so the settle bench
       would pass it.
     - high
     - The final value is the gain run's ``Vd_on`` at the same corner, and
       the run fails when the 500 ns to 600 ns mean differs from it by more
       than 2 %.
     - The ``settle`` bench (issue 3), which repeats the gain run.
     - met: 88 ns to 142 ns after extraction, with each window within 2 %
       of its ``Vd_on``
   * - R14
     - A 230 kOhm sense source into about 30 fF and the output pole can
       make the CMFB ring, which cancels in every differential figure, and a
       wrong common-mode level passes every row.
     - high
     - A ``cm`` bench on the extracted slice at every corner holds the
       level (0.61 to 0.72 of ``vdd``), its settling within 100 ns of enable
       and a loop phase margin of at least 60 degrees.
     - The ``cm`` bench, which opens the loop at the CMFB gate in a copy of
       the netlist (Common-mode loop bench note), with its own rows
       ``cm_level``, ``cm_settle_ns`` and ``cm_phase_margin_deg``.
     - open: the loop had 13 to 15 degrees of phase margin after extraction
       (commit e97770e). A feed-forward capacitor from each output to ``cm``
       and one across the degeneration give 64.8 to 86.7 degrees and a level
       of 0.631 to 0.707 of ``vdd``, but the common mode settles in 120 ns at
       ``ss_hot``
   * - R15
     - With the usual mixer wiring a tone lowers ``out_p - out_n``, the
       comparator reads a tone as no tone, and every row takes absolute
       values.
     - medium
     - A tone raises ``out_p - out_n`` and a rising code lowers it. The
       gain benches print -200 dB for a tone that lowers the output, and the
       trim bench stops when a rising code raises it.
     - The own fault ``outputs_swapped``, which swaps the outputs in the
       schematic and the layout and must fail ``spec:conv_gain``.
     - in the design: the gain benches fail on the wrong sense with
       -200 dB, and the trim bench stops on it. The fault reads -200 dB at
       every corner (sign-off run on commit 867f973), but signoff cannot
       count it as caught while ``spec:conv_gain`` fails without it, so it
       stands as the pending row ``detector:faults:outputs_swapped`` until
       that row passes


Findings R16 to R29
-------------------

The third review (R16 to R21) read the revised plan and its studies, and the
fourth (R22 to R27) built the design that the revision's lever table leads to
and ran it. The statuses give the figures of the revised core on the schematic
with wiring and wells, from ``signoff sim -j 3 -D
schem=build/wired/{cell}.spice --schematic signoff/detector.toml gain
bandwidth settle supply cm coupler trim dac curve gaintrim`` after ``make
netlist wired`` on the tree of commit c445366 (Detector core runs on the
schematic, section Revised core with wiring and wells), unless a status names
another run.

.. list-table:: Findings of the third and fourth reviews
   :header-rows: 1
   :widths: 5 27 8 27 23 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R16
     - Behind an nMOS drive amplifier with loads from ``vdd``, the quad
       coupler's gate follows ``vdd`` less the load drop while ``vb2`` hardly
       moves. At ``ss_hot`` it sat 0.02 V below its well and the coupler left
       accumulation (766 fF against 2040 fF). Loads short enough to hold 0.3 V
       there took the gain from 22.23 dB to 18.12 dB.
     - serious
     - A pMOS drive pair with ``res_high_po`` loads to ``vss`` (outputs near
       0.5 V), and each quad coupler turned round, with its gate on the quad gate
       node and its well, source and drain on the drive output. The gate then
       stays at least 0.5 V above the well (Quad drive note).
     - The coupler rows ``coupler_input_gw``, ``coupler_drive_gw`` and
       ``coupler_quad_gw`` with their ``_ff`` rows at every corner, and the
       sizing script's coupler bias budget at the corners and crossings.
     - met on the schematic with wiring and wells: ``CP1`` reads 1479.8 fF
       with 0.64 V from gate to well at ``ss_hot``, its worst corner, and
       ``CPQ`` keeps 0.77 V to 0.83 V with 384.3 fF to 398.1 fF. ``make
       sizes`` at commit 1f7f4ee gives at least 0.639 V (``CP1`` at the ``ss``
       cold crossing)
   * - R17
     - At 22 dB a ratio of 0.4 allows 50 mV of offset sigma, but the trim
       spans about plus or minus 157 mV at ``tt``, so 500 samples need 43 mV or
       less. Other seeds read 74.5 mV and 76.6 mV where the locked 40 read
       56.7 mV, and one draw lay beyond any 6-bit DAC with 6.5 mV steps.
     - serious
     - The target is a sigma of at most 43 mV, or a ratio of at most 0.34 at
       22 dB, measured over at least 200 draws. The main offset source is found
       group by group, and the DAC step is sized for 6.5 mV at the corner with
       the largest step.
     - The offset group study (``scripts/offset_groups.py``, 200 draws), and
       the 300-draw score of the ``trim`` bench.
     - open: the ratio is 0.48 (107.89 mV at ``tt`` over 223.5 mV at
       ``ss_hot``, 200 draws on commit 9e6e496) against 0.34. The quad's
       threshold mismatch holds 96.5 % of the variance (commit 9a6f3dd). In the
       wired run 2 of the 40 locked samples end outside 5 mV, the worst
       (sample 23) at 103.1 mV. The DAC steps are 4.96 mV to 6.17 mV over the
       corners. No 300-draw score of the revised core is recorded
   * - R18
     - Beside the drive, with only the fixed bleed units that its budget
       leaves, the current reuse added 1.6 dB at ``ss_hot``, not the 2.0 dB to
       2.3 dB measured with 18 units.
     - minor
     - The budget counts the measured 1.6 dB. Driving the controlled bleed's
       gates too may add more.
     - The reuse on the fixed bleed through ``CBP`` and ``CBN`` (commit
       9e6e496), with the ``conv_gain`` rows.
     - met on the schematic with wiring and wells: 26.98 dB at ``ss_hot``
       with the reuse. The signal at ``ss_hot`` rose from 168.8 mV on commit
       9a6f3dd to 223.5 mV, a change that also holds the wider drive enable
       switch of commit 9e6e496. The controlled bleed is not driven
   * - R19
     - The plan's text put the DAC's zero-code unit on ``bulk_n``, which gives
       ``Rdac Iu (2 code - 62)`` and zero at code 31. The built DAC puts it on
       ``bulk_p``.
     - minor
     - The plan's text says ``bulk_p``.
     - The architecture, section Trim DAC, and the zero-code unit of the
       built DAC (R8).
     - met: the architecture puts the unit on ``bulk_p``, and without
       mismatch the offset at the best code is 0.25 mV to 0.31 mV at the five
       corners
   * - R20
     - A row of the study table gave the figures of ``Rcm`` at 1000 um for a
       netlist that holds 700 um. The 1000 um figures fail row 2 at ``ss_hot``
       (2.85 MHz).
     - minor
     - The table gives the 700 um figures and names the 1000 um ones apart.
     - The index of the studies (Studies of the quad drive and the
       current-reuse bleeding).
     - met in the document: the row of ``quad_drive_low_quad.spice`` names
       ``Rcm`` 700 um, and the 1000 um figures stand apart in the text below the
       table
   * - R21
     - 40 gain transients of 300 ns add up to 12,000 ns, more than the whole
       bench table's 10,000 ns.
     - minor
     - With merged extracted fingers the 40-sample gain run stays in CI and
       its time is recorded. If it grows, the quad side currents pick the samples
       that run the transient.
     - The CI budget (Eupane architecture, section CI budget) and
       ``.ci/run``, which prints each step's wall time.
     - met for the first slice: ``gaintrim`` took 14 s a sample at ``tt`` on
       the merged extraction, and ``.ci/run`` ended in 24 min 5 s on two cores
       (commit 4404a09, Detector slice note, section Run time). No CI time of the
       revised slice is recorded yet
   * - R22
     - With ``Rcm`` removed for a gate-only sense, the devices' own output
       resistance sets the output pole. The bandwidth fell to 3.01 MHz at ``fs``
       and to 2.71 MHz at the ``ss`` crossing with low res and cap, which fails
       row 2.
     - serious
     - The gate-only sense is withdrawn. The output resistance stays
       resistive, and the outputs get lighter only by wiring, load drains and the
       feed-forward capacitors.
     - Keeping ``Rcm`` (``RCMP`` and ``RCMN``, 1000 um), with the
       ``bandwidth`` and ``bandwidth_margin`` rows.
     - met on the schematic with wiring and wells: 3.330 MHz (``ss_hot``) to
       4.173 MHz (``ff_cold``), and 3.71 MHz at the ``ss`` cold crossing with
       high res and cap. The crossing with low res and cap is not recorded for
       the revised core
   * - R23
     - Without ``Rcm`` the offset sigma rose 1.41 times and the signal at
       ``ss_hot`` 1.27 times, so the ratio went from 0.86 to 0.96. The trim step
       followed the output resistance to 6.96 mV at ``fs``, where 0.5 LSB of DNL
       at mid-scale leaves 5.2 mV.
     - serious
     - The lever counts as a loss and is withdrawn (R22). The DAC is sized for
       6.5 mV at the corner with the largest step.
     - Keeping ``Rcm``, the DAC sizing of commit 1f7f4ee (``Rdac`` segments of
       3.6 um), and the ``offset_step`` row.
     - met on the schematic with wiring and wells: the largest step is
       4.96 mV (``ss_hot``) to 6.17 mV (``fs``). The ratio itself stays open
       under R17
   * - R24
     - Behind the pMOS cascode ``MCA`` sees 0.39 V to 0.46 V while its diode
       ``MD`` sees 1.13 V to 1.30 V. The mirror runs short, and the common mode
       fell to 0.607 of ``vdd`` at ``ss_hot`` and 0.580 at the ``ss``, -40 C,
       1.62 V crossing.
     - minor
     - ``MD`` sits behind a replica of the cascode, biased from the cascode
       gate, and the loop's phase margin is checked again.
     - The replica cascode ``MKD`` (2.5/0.15, gate ``vcp``), the ``cm_level``
       and ``cm_phase_margin_deg`` rows, and the crossing run.
     - met on the schematic with wiring and wells: 0.681 to 0.693 of ``vdd``
       with 68.6 to 75.9 degrees over the corners, and 0.649 with 82.0 degrees at
       the ``ss``, -40 C, 1.62 V crossing with high res and cap (``signoff sim
       --schematic --corner ss_hot --at temp=-40`` on the wired schematic of
       commit 41a9b46). After extraction the level reads 0.680 to 0.693 with
       62.6 to 89.1 degrees (sign-off run on commit 41a9b46)
   * - R25
     - Each quad side carries 7.40 uA with a sigma of 1.16 uA over 300 draws,
       37 % at four sigma against the rule's 50 %, while a side forced to 2.75 uA
       moved the gain at ``ss_hot`` by only -0.44 dB.
     - minor
     - The rule becomes the gain itself, over the samples in CI and in
       ``make mc``, with one ``ss_hot`` gain run on the most starved sample.
     - The own row ``conv_gain_mc`` (``gaintrim`` bench, 40 samples at ``tt``
       at the trimmed code).
     - met on the schematic with wiring and wells: 29.82 dB to 31.05 dB over
       the 40 samples, the least at sample 39. The ``ss_hot`` run on the most
       starved sample waits for ``make mc``
   * - R26
     - The quad gates return through ``vb2`` (about 105 kOhm with ``RD`` at
       80 um) against two couplers of 2.3 pF, about 0.5 us. At ``tt`` a quad gate
       was 0.18 V high at 600 ns, and the output 27 % low at 300 ns (57 % at
       ``ss_hot``).
     - minor
     - The review asked for a sleep level that tracks the enabled one or a
       low-impedance ``vb2`` at enable. The design shrinks the quad couplers to
       5/10 instead (about 390 fF, a sixth of the study's). A sleep-level replica
       settled in 189 ns to 212 ns and was not kept (Quad drive note, section
       Enable and sleep).
     - The own row ``settling_quad_gate`` (figure ``settle.gq_settle_ns``) (``v(gqp)`` within 10 % of its mean over
       500 ns to 600 ns by 100 ns after enable), with the ``settling`` rows.
     - met on the schematic with wiring and wells: 15.8 ns (``ff_cold``) to
       82.4 ns (``fs``), and 94.8 ns at the ``ss`` cold crossing. The
       differential output settles in 182.0 ns to 193.1 ns
   * - R27
     - The upper ends of the revised current table add up to
       160 + 130 + 20 + 25 + 13 uA, which is 348 uA.
     - minor
     - The tail and the drive together take at most 262 uA, and the slice at
       most 320 uA.
     - The sizing script's branch current budget, and the ``supply_current``
       row.
     - met on the schematic with wiring and wells: 252.9 uA for the tail and
       the drive and 314.8 uA with the DAC at ``tt`` (``make sizes`` at commit
       1f7f4ee), and 310.6 uA to 317.1 uA at 1.8 V over the corners
   * - R28
     - Settling was run at code 32 only, where the DAC's gate line kick
       cancels. Codes 0 and 63 settled in up to 1.7 us at dab9f67.
     - high
     - ``MC`` cancels the released charge.
     - ``settling_codes``, fault ``dac_cancel_shrunk``
     - met after extraction
   * - R29
     - The RF input load was given for ``rf_p`` alone, though the LNA drives
       both pins, so the capacitance between them counts twice.
     - minor
     - The guides name the drive, and the tank is tuned on the extracted
       slice.
     - documents
     - met
