Design review
=============

The plan was reviewed before any circuit was built, by reviewers who saw only the specification and the
plan and worked concrete cases through it by hand. Later changes to the architecture were reviewed the
same way. Each row below is a case that failed on paper, its severity, what was done about it, and the test
or run that now covers it. Figures in the last column name the bench that makes them; all come from the
schematic unless the row says otherwise.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Codes moved on the clock's rise, 5 ns before the reset opened. A change of SIGN puts 2.5 pC on IN,
       which the reset could not absorb, so OUT railed in cycle 2 and the residual was about -930 fF.
     - Blocks residual rows
     - The logic runs on SCK, 3 td after the fall, so codes land with about 490 ns of reset left.
     - cal at -1.5, -0.6, +0.6 and +1.5 pF at tt (both signs); row ``in_settle`` (IN moves less than
       12 uV in the last 20 ns of each PHR). The START re-trim from +1.5 to -0.6 pF on transistors is
       recorded by ``make cases``, and the sar bench reruns the search by START after the mismatch moves.
   * - The residual window ended after the reset had closed, so the 10 fF test cycle read glitch against
       glitch.
     - Blocks residual rows
     - The step is OUT 1 ns before the strobe less OUT when PHR opens, which is what the comparator judges.
     - Step script test with a reset transient after the strobe. The 1 fF case is recorded by
       ``make cases``.
   * - A NAND SR latch after a PMOS-input StrongARM lost CMP on the edge that the logic sampled.
     - Blocks rows if the race is lost
     - NOR SR latch; the logic samples CMP on SCK, 3 td after the decision.
     - Row ``cmp_hold`` (cmp_offset bench, both decisions, tt, ss_cold and ff_hot).
   * - The span bench clipped OUT at one end, so one end read about 30 fF at every corner.
     - Blocks fine_span
     - Each end code is held against 64 fF of the opposite sign and the remaining step is referred by the
       test-cycle gain.
     - span at every corner; row ``span_out_min`` (lowest OUT in PHX, 0.25 V or more). The planted Coff
       fault ``coff_half`` must fail ``fine_span``, and its second entry ``coff_half_model`` must fail
       ``model_span``.
   * - A slow VCM filter still settled from power-up during the fine decisions.
     - Blocks residual rows
     - VCM is sampled from its own string in every PHR and held in PHX.
     - Row ``vcm_drift`` (largest VCM change across PHX from the first fine decision on).
   * - The comparator offset budget did not close at a preamp gain of 4.
     - Blocks cmp_offset_sigma
     - Preamp pair of 20 um2 or more at L 0.5 um or more, gain 6 or more at ss_cold, latch devices of
       L 0.3 um and 2 um2 or more.
     - cmp_offset, 30 samples at tt and ss_cold. The run with the preamp's mismatch turned off is not
       built yet.
   * - The noise estimate left out the reset noise, and the residual budget left out random terms.
     - Degrades margin
     - The noise bench runs .noise in reset and in sense and adds them, labelled as an estimate.
     - noise at every corner, printing both parts.
   * - The offset before trim was printed at every mismatch.
     - Minor
     - It is the channel's own offset at zero mismatch only.
     - ``offset_before`` from the cal bench, printed at 0 pF only.
   * - The reset and hold switches pass 0.3 VDD, against a rule that no switch passes 0.3 to 0.8 V.
     - Minor
     - NMOS switches of L 0.5 um or more, reset switch under 35 kOhm.
     - stab in reset mode at ss_cold.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The first SCK edge after reset was trusted as the sign. With CLK parked high at power-up, IN and the
       VCM capacitor were never reset, edge 1 stored a wrong SIGN, and a +1 pF sensor ended near 0.93 pF
       with SAT. An asynchronous release near an edge could also free the flops on different edges.
     - Blocks residual rows
     - The reset release passes through two flops on SCK. The sign is read at edge 3, after a full reset
       and sense cycle at zero trim, and DONE rises at edge 19.
     - ``make cosim-test`` (19 edges from the release), cal at every corner (row ``cycles``).
   * - cal and cmp_offset were not tied to the extracted comparator, so coupling added by the layout
       (2 fF from PHR to the hold node leaves about 1.5 fF at ss_cold) would pass every row.
     - Blocks residual rows once drawn
     - cal and cmp_offset are to load the comparator extracted in the same build and fail without it.
     - The comparator is drawn, and the models configuration gives it its layout key, so cal, cmp_offset,
       cmp_timing, stab, noise and the model bench simulate its extraction from ``make layout``.
   * - No bench measured the ladder's bit weights, so a 2 % low bit-9 leg (a 10 LSB gap at midscale) passed
       every row.
     - Blocks residual rows at a gap
     - A weights bench drives the fine block through every major transition at every corner.
     - Row ``fine_dnl`` (largest DNL at a major transition, no mismatch) and ``fine_dnl_mismatch``
       (30 samples). The model takes its ladder from the 1024-code sweep of the ladder bench, and
       ``make dnl`` records its DNL and INL at every corner.
   * - The sampled VCM noise is not common to both samples of a step, so the noise estimate was about half
       the true value.
     - Degrades margin
     - VCM capacitor of 4 pF; the reset part of the noise estimate integrates V(IN) minus V(VCM capacitor).
     - noise at every corner; cal prints ``in_settle_uv`` against the held VCM.

Review of the changed plan
--------------------------

The two-flop release, the 4 pF VCM capacitor, the ladder's output load, the weights bench and the CMP
polarity were given to a fresh reviewer with the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A SIGN change at ss_cold puts 2.5 pC on IN. With a 35 kOhm reset switch and 0.12 V of room below
       OUT, IN still moves about 30 uV in the last 20 ns of PHR, against 12 uV.
     - Degrades margin
     - The reset switch is about 3 kOhm at ss_cold (W 2 um, L 0.5 um).
     - Row ``in_settle`` in cal at every corner.
   * - The 35 kOhm switch puts a pole at 0.69 MHz inside a 5 MHz reset loop, leaving about 60 degrees.
     - May block amp_phase_margin
     - Same switch of about 3 kOhm.
     - stab in reset at every corner.
   * - With 4 pF the VCM capacitor settles over only two time constants a reset, so a check of IN alone
       false-fails when VCM is disturbed, and VCM needs about four resets from power-up.
     - Degrades margin
     - IN is judged against the held VCM. The cal bench runs two clock cycles at full supply before the
       release, and the release's two synchroniser cycles add two more resets before the sign decision.
     - Row ``in_settle`` (IN minus VCM).
   * - Each leg driver's on resistance adds to its 2R leg only, so a difference between the PMOS and NMOS
       resistance makes the ladder nonlinear between major transitions. A model built from ten weights
       misses it.
     - Degrades margin (model_agreement)
     - Drivers of 8 um PMOS and 3 um NMOS (about 150 Ohm each). The model is to take a full 1024-code DC
       sweep, not ten weights.
     - The ladder bench sweeps all 1024 codes at each corner and the model reads the table. Row
       ``model_agreement`` (model bench at every corner) and ``make dnl``.
   * - A START rerun needs 20 SCK edges (two sync edges, the clearing edge, 17 decisions), one more than
       after a reset, and 21 if the first flop misses its setup.
     - Degrades margin
     - None yet. START acts on its rising edge only, so a START held high does not stall the search.
     - ``make cosim-test`` prints 20 edges from START, and the sar bench checks 20 edges from START (21
       when START moves at an SCK edge). The cycles row is measured from the reset release.
   * - The sense-phase time constant is 71 ns, not 47 ns, once the series load of Cf and the input
       capacitance at OUT is counted, so the sense window holds 6.8 time constants.
     - Degrades margin
     - Recompute the settling term from the measured crossover.
     - stab prints the crossover frequency in sense.
   * - An RST_N glitch shorter than a flop's reset pulse can free some flops and not others.
     - Minor
     - The datasheet states a minimum RST_N pulse.
     - A datasheet rule. The sar bench asserts RST_N in the middle of a search and checks that every
       output returns to zero trim at once; the reset bench checks that no output is unknown.

Review of the hold timing
-------------------------

In the first whole-channel runs the comparator's hold and the amplifier's reset opened on the same PHR
edge, and the reset switch's charge moved OUT by about -18 mV within 1 ns of that edge (cal at tt,
schematic). The hold now opens at the clock's rise, td before the reset and VCM switches, and the step is
taken against OUT just before that rise. This change went to a fresh reviewer with the specification
alone, who worked it by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The last 20 ns of PHR now hold the hold switch's own charge and the clock's rise, which move IN by
       20 to 150 uV the same way in every cycle. The IN check fails on that and would hide a real
       settling fault.
     - Blocks ``in_settle``
     - IN is judged over the 20 ns that end 1 ns before the hold opens.
     - Row ``in_settle``; step script test with a kick after the hold opens and a jump at the reset
       opening (``cal-1`` to ``cal-3``).
   * - The span bench reads each end against the channel's own switch offset, about 3.6 fF at tt, so one
       end reads low by that much; at ff_hot with cap_bcs it could come near 60 fF.
     - Degrades ``fine_span`` margin
     - None yet. The lower end still reads 78 fF at ss_cold.
     - span at every corner (row ``fine_span``). Subtracting the step at code 512 is not built.
   * - A START edge inside a flop's setup window is caught one edge late, so DONE can come at the 21st
       edge after START, and a START shorter than one clock can be lost.
     - Minor
     - START is edge-detected after two flops preset high, so a START held through the reset does not
       rerun the search. The datasheet asks for a START pulse of at least one clock cycle.
     - ``make cosim-test`` (20 edges from START).
   * - The noise estimate counted plain kT/C at IN and left out the VCM sample, about 0.37 fF rms in all
       against 0.3 fF.
     - Minor (reported)
     - The reset part of the noise bench integrates V(IN) minus V(VCM), which holds both terms.
     - noise at every corner.
   * - Halving the hold and settling terms does not bring the residual budget to the 0.5 fF stretch row;
       the sum is 0.66 fF.
     - Minor
     - None; the stretch row gates nothing and is printed.
     - Row ``residual_stretch`` (printed).
   * - At reltol 1e-4 the solver's band on IN is about 36 uV, three times the 12 uV of the IN check.
     - Degrades the IN check's meaning
     - None yet. Tightening reltol multiplies the cal run's CPU time, which is already near its 5 minute
       budget.
     - Row ``in_settle`` stands as written; its figures below 12 uV are within the solver's band.

Review of a later hold for the decision noise
---------------------------------------------

The noise bench estimates 0.85 to 0.90 fF rms per decision, and 0.73 to 0.82 fF of it is the noise that
the reset's opening freezes on IN, which the hold sample does not contain because the hold opens at the
clock's rise. A change was proposed that keeps the hold tracking until td after the reset opens (a NAND2
of the first two delay taps in the phases block, driving the hold switch in place of the AND2 of PHR and
STB), so that both samples would carry the frozen noise and it would cancel. The change was given to a
fresh reviewer with the specification and the changed plan. The reviewer built the change in a copy of
the channel and ran eleven transients at the three corners (schematic, fixed codes, no mismatch), and
found that it does not hold. It was not built.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A step on the held VCM at the reset's opening, which stands for the frozen noise, reaches OUT with
       a time constant of about 60 ns in sense, but the hold would open only 5.7 ns (ff_hot) to 16 ns
       (ss_cold) after the reset. 77 to 87 % of the frozen noise stays in the decision, so the reset
       part would fall only to about 0.56 to 0.71 fF.
     - Blocks the change
     - The change is dropped. Opening the hold 150 ns after the reset would cost a third of the sense
       window and many more delay cells, and would still leave about 0.57 fF, because the sense part
       (about 0.4 fF in each of the two samples) sets that floor.
     - Stretch row ``decision_noise`` (noise, at most 330 aF, every corner) is printed and gates
       nothing; it reads 875 to 925 aF.
   * - The proposed estimate (sense part twice plus the hold's kT/C, about 0.57 fF) would have dropped
       the term that finding 1 shows still stands.
     - Must be handled
     - The change is dropped, so the estimate keeps both parts. The noise bench now says what it leaves
       out: the double sampling's removal of flicker noise, the correlation of the two samples and
       the hold's own kT/C (about 30 aF).
     - noise at every corner (``input_noise``, ``decision_noise``).
   * - With the later hold, OUT has not settled from the reset's kick when the hold opens: 1.7 to
       3.0 mV of OUT's step with PHX held off, which the loop would trim into the codes and which
       changes by 1.2 mV between corners.
     - Must be handled
     - Not needed once the change is dropped. The hold opens at the clock's rise as before.
     - cal at every corner (rows ``residual``, ``in_settle``).
   * - IN's error at the reset's opening would still stay 77 to 87 % in the decision, so in_settle keeps
       its meaning.
     - Must be handled
     - The row is kept unchanged.
     - Row ``in_settle``.
   * - The hold's own kick (4 to 9 mV on OUT, 10 to 15 ns to recover) would overlap PHX's start at
       ff_hot, and OUT's sense level would sit 2.6 to 8.7 mV lower, which cuts the headroom at ss_cold.
     - Minor
     - Not needed once the change is dropped.
     - Row ``span_out_min``.
   * - One NAND2 and one buffer in place of the AND2 add two transistors, about 1 to 3 s on a cal run.
     - Minor
     - None.
     - README's CPU table.

Review of the wider ladder units
--------------------------------

The first ladder's 0.5 um rppd units matched too poorly for ten bits: 1.94 LSB of DNL at a major transition
in 30 mismatch samples (weights at tt, schematic). Three ways were tried in a copy of the channel (design
failures, "Fine ladder DNL in mismatch samples"), and the one kept makes every unit 2 um wide at the same
length, so a unit is 50 kOhm, with leg drivers four times wider. That departs from the plan's unit of 200
kOhm or more and its 10 uA for the fine block, so it went to a fresh reviewer with the specification and the
changed plan. The reviewer ran the weights operating point at the three corners and four more supply and
temperature cases, 30 mismatch samples at two of them, transients of the fine block alone at three corners,
and the cal bench at tt and ss_cold (schematic), and estimated noise and area by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The leg drivers measure 52 and 64 Ohm at tt and 42 to 91 Ohm over the cases run, not 40 Ohm, so
       series units 0.15 um longer carry too little of that and the MSB's DNL reaches -0.169 LSB at ss,
       1.08 V and 85 C with low resistor values (-0.817 LSB with mismatch).
     - Minor
     - The series units are 0.25 um longer. Nominal DNL is then 0.005 to 0.030 LSB at the three corners
       and the ss, 85 C, 1.08 V crossing, and 0.62 LSB worst of 30 samples at tt (weights, schematic).
     - Rows ``fine_dnl`` and ``fine_dnl_mismatch``; weights at the crossings (``make crossings``).
   * - The fine block draws 23 uA in sense and 15 uA in reset at tt (29 uA at ff_hot), against the plan's
       10 uA, and the channel 156 uA during calibration against 143 uA. Peak supply current at PHX's rise
       is 13.4 mA at ff_hot.
     - Minor
     - The datasheet carries the new budget. The 300 uA limit is met.
     - Row ``idd_cal``.
   * - A layout that folds the units must keep exactly twice the contact ends in a leg as in a series unit,
       since each end contact of a 2 um unit is about 17.5 Ohm with its own temperature coefficient.
     - Minor
     - A rule for the ladder's layout, which is not drawn yet.
     - DNL on the extracted ladder once it is drawn.
   * - The resistor bodies take about 26,000 um2, about 30,000 um2 with spacing and dummies, against about
       9,400 um2 before.
     - Minor
     - Recorded in the datasheet. The specification has no area row.
     - None.

The reviewer found no fault in the selection cells' edges (1.3 ns at most at ss_cold against a td of 5.4
to 15 ns), in the charge that a code change puts on IN, in the ladder's settling (0.1 LSB within 150 ns of
PHX at ss_cold, against 311 ns before) or in its noise (about 13 aF rms).

Review of the first whole channel
---------------------------------

These cases were read from the netlists and waveforms of a clean-clone sign-off run of the first whole
channel and from runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The same three cal runs stopped in every full run (tt at +1.5 pF, ss_cold and ff_hot at 0 pF), so
       their rows were not measured.
     - Blocks the cal rows
     - Cause found and fixed with a time-step guard (design failures, "Cal runs stopped on a NaN Newton
       iterate"), now shared by the cal, retrim and span benches.
     - Every cal run of ``signoff run``; ``make cal-sweep`` (doc/records/cal_sweep.md).
   * - The decision noise estimate, 0.85 to 0.90 fF rms, is close to the residual limit, and most of it is
       the reset's frozen noise, which the hold does not take.
     - Degrades the residual
     - A later hold was reviewed and dropped (above). The estimate now says what it leaves out.
     - Stretch row ``decision_noise``, every corner, printed.
   * - The loop trims OUT's step to the comparator's offset, so its sigma lands in the residual, while the
       locked residual rows run with no mismatch.
     - Must be handled
     - A row with mismatch in every block. The datasheet gives the residual's spread from the comparator's
       sigma and the decision noise, as an estimate.
     - Row ``residual_mismatch`` (cal, tt, +0.6 pF, three samples, extracted comparator).
   * - IN does not settle to 12 uV at ss, 85 C and 1.08 V with slow passives.
     - Degrades margin
     - Read cycle by cycle: only the reset after the SIGN decision misses (35 uV), the fine decisions read
       1.0 to 1.6 uV and the residual -0.11 fF. Listed with its figure.
     - ``make crossings`` (doc/records/crossings.md); pending row ``crossing_in_settle``.
   * - The cal deck kept every node (370 to 830 MB a run), and CI grew past 30 minutes.
     - Degrades CI
     - The deck saves only what it measures; the comparator's bisection takes 8 transients instead of
       12; span takes two cycles less; the two configurations run side by side; the START rerun and the
       1 fF case moved to ``make cases``. README keeps a table of CPU time per bench.
     - ``.ci/run`` time in README.
   * - ``make cal`` failed for a new user after a good run, because ``signoff sim`` exits non-zero on any
       missed row.
     - Must be handled
     - The target judges the run itself: DONE and a residual found.
     - ``make cal`` on a clean clone, its exit status in README.

Review of the sensor string and the 0.35 VDD reset level
--------------------------------------------------------

To lift the lowest OUT in PHX, the sensor drivers were given an excitation string of their own (another
42 uA) and the reset level was moved from 0.3 to 0.35 VDD. The change was given to a fresh reviewer with
the specification alone, who worked the cases by hand and ran a copy of the design (signoff sim,
schematic with the extracted comparator, 2026-12-23). The change was not taken in, because of the first
row.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In every fine decision of a cal run at ff_hot and -1.5 pF, OUT falls from 0.454 to 0.137 V about
       19 ns after PHX rises, and at tt and +1.5 pF it rises by 0.29 V. The sensor halves (1.75 and
       0.25 pF behind 2 kOhm) settle in 10.5 and 1.5 ns while the active plates settle in 6 ns, so about
       0.3 pC is left uncancelled for a few nanoseconds. The span bench, with the coarse array off, does
       not see it.
     - Degrades margin
     - Match the edge rates of the sensor and plate drivers; the lowest OUT of the fine decisions belongs
       in the cal bench's figures.
     - cal at ff_hot and -1.5 pF with the lowest OUT read per PHX from cal.txt (reviewer's copy).
   * - The overload cases of cmp_timing are written against 0.3 VDD, so at 0.35 VDD they no longer put
       INP at 0.1 V and at VDD - 0.3 V.
     - Minor
     - Write both cases against the base level.
     - cmp_timing, printing INP in cycles 5 and 6.
   * - The VCM tap at 0.35 VDD has 27.3 kOhm of source resistance and its switch less gate drive, so the
       sample settles about 1.4 times slower; the slow, hot, low-supply crossing, already at 35 uV, would
       grow.
     - Degrades margin
     - Shorter string units (about 11.1 kOhm).
     - make crossings, cal at +0.6 pF.
   * - Two strings match only to about 0.28 %, about 4 fF at 1.5 pF (1 sigma), taken from the fine span.
     - Minor
     - Interleave the two strings' units in the layout.
     - A mismatch sample at ±1.5 pF.
   * - The switches pass 0.38 to 0.46 V, deeper in the band of the first review's switch rule; the
       reset switch goes from about 3 to 4.1 kOhm at ss_cold.
     - Minor
     - None needed for the reset loop (106.6 degrees).
     - stab at ss_cold.

Checked and passed in the copy: the lowest OUT of the span bench (0.284, 0.342 and 0.412 V at ss_cold, tt
and ff_hot), residuals of -0.087 to -0.310 fF, 19 cycles, 198 uA at tt, IN settling of 0.8 to 3.2 uV,
phase margin, the fine span and step, CMP held between strobes, and the tail headroom of the amplifier
and the comparator's preamp at ss_cold. The comparator's offset samples were not run.

Review of the quieter decision
------------------------------

The noise bench was rebuilt into a budget source by source (datasheet, "Noise"), and the budget showed
the folding sinks and the PMOS mirror adding about as much as the input pair. The change that went to
review cut the cascode branch from 6 to 2 uA by taking the sinks from 18 to 14 uA, and doubled the VCM
hold capacitor to 8 pF. It was given to a fresh reviewer with the specification and the changed plan
alone, who worked the cases by hand and ran a copy (signoff sim, schematic with the extracted
comparator, and small decks of the amplifier alone). The first and fourth rows changed the design: the
sinks went back to 18 uA with the pair at 16 uA a side, which gives the same 2 uA branch, and the hold
capacitor stayed at 4 pF. The sign-off run of that version then missed the IN check at tt and ff_hot
(design failures, "Sinks at 14 uA slowed the reset after a SIGN change"), so the amplifier went back to
its earlier sizes and the noise bench, the budget and the check stay.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With 14 uA sinks the most current that OUT can source or sink falls from 15.8 to 18.1 uA to
       9.2 to 9.7 uA, so the 2.5 pC of a SIGN change takes 258 to 331 ns of the reset, and IN misses
       12 uV before the hold opens: 31 uV at tt, 36 uV at ss_cold, 35 uV at ff_hot and 467 uV at
       ss devices, 85 C, 1.08 V with slow passives.
     - Blocks ``in_settle``
     - Sinks back at 18 uA and the pair at 16 uA a side first (4.6 uV at ss_cold, but 15 to 30 uV at
       tt and ff_hot in the sign-off run), then the amplifier's earlier sizes (6 uA branch).
     - Row ``in_settle`` (cal at every corner and mismatch); pending ``crossing_in_settle``.
   * - The 550 aF aim is not the noise row of the configuration, which asks 330 aF, and kT/C alone on
       6.8 pF at 0.8 V is about 210 aF a sample.
     - Minor (stretch row)
     - None in this change. ``decision_noise`` is a stretch row and stays printed with its figure.
     - Rows ``input_noise`` and ``decision_noise`` (noise, every corner).
   * - The span bench takes its lower end with OUT near 0.1 V at ss_cold, below the 0.19 V where the
       amplifier keeps half its gain.
     - Degrades ``fine_span`` margin
     - None in this change. The row ``span_out_min`` stays open with its figure; taking each end as an
       upward step is a way out.
     - Row ``span_out_min`` (span, every corner).
   * - With 8 pF the VCM sample settles with 200 ns against a 490 ns reset, so about 9 % of each cycle's
       disturbance reaches the next sample, and the VCM drift row reads 20.6 uV at tt and 36 to 39 uV
       at ff_hot.
     - Blocks ``vcm_drift`` and ``in_settle``
     - The hold capacitor stays at 4 pF (design failures, "Larger VCM hold capacitor slowed the reset").
     - Rows ``vcm_drift`` and ``in_settle``.
   * - The cross term takes each source's sense and reset transfers as exactly opposite, while their
       phases differ by a few degrees near 300 kHz; that leaves out a few percent of the amplifier's
       cancelled part.
     - Minor
     - None. The estimate says that it takes the two as opposite, and the transient check measures the
       decision with no such assumption.
     - ``make noise-check`` (doc/records/noise_check.md).
   * - 60 decisions leave the measured scatter with about 9 % of standard error, more than the margin to
       550 aF.
     - Minor
     - The check's record gives its band, and the residual sweep draws the larger of the estimate and the
       measured scatter.
     - ``make noise-check`` and ``make sweep``.

Checked and found sound by the reviewer: the phase margin (112.3 degrees at ss_cold and 102.3 degrees at
ff_hot with the 14 uA sinks), the cascode currents and the poles of the folding nodes and the mirror, the
frozen-charge output of the noise bench and its gain, which agreed with the transient test cycle within
0.3 %, the residuals, cycles and supply current of the cal runs, the span and step at ss_cold, and the CI
time of the cal runs.

Review of the correlated-double-sampling gain stage
---------------------------------------------------

The first form of the gain stage put a switched-capacitor stage (Cs 100 fF, Cfs 25 fF, a five-transistor
OTA) between OUT and the comparator, and moved the charge amplifier's reset to end at an RC timer about
280 ns after it began, so that the stage could take its reference at R + td with the frozen charge settled
on OUT. The plan went to a fresh reviewer with the specification alone, who built it in a copy and ran
transients of the channel with fixed codes at the three corners and at ss devices, 85 C and 1.08 V with
slow and with fast passives, a timer deck over 27 supply and temperature points, and .noise in sense
(schematic with the extracted comparator). The first, second and fourth rows changed the plan: the reset
stays where it was, and a timer from the bias current delays the stage's reference and PHX instead
(next section).

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The sense part of the noise is 374 / 353 / 406 aF at tt / ss_cold / ff_hot, not about 300 aF.
       Taken twice, 492 ns apart, and weighted by 2(1 - cos 2 pi f T), it gives 479 aF at tt and 499 aF
       at ff_hot, so with the stage's own terms the decision would be about 486 aF against the 450 aF
       aimed at. At 450 aF, 2.58 sigma alone is 1.16 fF.
     - Blocks the noise aim
     - None in this change. The noise bench now estimates the double-sampled decision (datasheet,
       "Noise"), and the aim stays open with its figure. More capacitance at OUT lowers the sense part,
       within the seven-time-constant budget.
     - Rows ``input_noise`` and ``decision_noise`` (noise, every corner); ``make noise-check``.
   * - With the reset ended by the timer, IN misses the IN settling row: 13.6 / 3.1 / 55.6 uV after a
       fine decision at tt / ss_cold / ff_hot, and 0.3 to 5.3 mV after a SIGN change.
     - Blocks ``in_settle``
     - The reset keeps its clock edges (F + td to R + td). The stage's reference and PHX move instead.
     - Row ``in_settle`` (cal at every corner and mismatch).
   * - The RC timer spreads 1.52 times with the passives (229 to 348 ns), so the reference wait falls to
       2.3 sense time constants at ss devices, 85 C, 1.08 V, and 10.4 % of a step on the held VCM reaches
       the decision.
     - Must be handled
     - The timer charges a MIM capacitor from a copy of the bias current to an inverter's threshold, so
       supply and capacitor spread cancel at ss_cold and ff_hot.
     - Rows ``cds_reject_in`` and ``cds_reject_vcm`` (noise bench, every corner).
   * - The sense time constant is 50 to 57 ns at the corners (61 to 67 ns at ss devices, 85 C, 1.08 V),
       not 45 ns, because the stage's Cs loads OUT about as much as the comparator did.
     - Degrades margin
     - Cs is 50 fF and Cfs 12.5 fF. The budget uses time constants read from cal runs of the changed
       channel.
     - cal at every corner (OUT's decay after PHX, read by hand; table in the datasheet).
   * - The stage gains -2.83 to -3.00, not -4: the OTA's open-loop gain is about 26 dB.
     - Degrades margin
     - Longer devices gave no more than 29 dB, because the mirror's output sits near 0.35 V. The gain is
       taken from each cal run's test cycle, and the stage's own bench reports it.
     - Rows ``stage_gain`` and ``readout_gain``; every cal run's test cycle.
   * - The new edge falls outside the time-step guard, where the known NaN runaway can stop a cal run.
     - Must be handled
     - The guard also covers 120 to 220 ns after each clock rise.
     - Every cal, span and retrim run.
   * - The model and the step script assume the ideal stage gain.
     - Must be handled
     - The model carries the stage's gain and its stored offset from the noise bench's test cycles, and
       the step script refers SOUT's step by the test cycle's gain.
     - Row ``model_agreement``; step script tests ``cal-1`` to ``cal-11``.
   * - The IN settling window ended 1 ns before PHR's fall and caught the switch turning off.
     - Minor
     - Not needed once the reset keeps its edges: the window still ends 1 ns before the hold opens, td
       before PHR falls.
     - Row ``in_settle``.
   * - Supply current rises to 223 uA at tt.
     - Minor
     - None. The limit is 300 uA.
     - Row ``idd_cal``.

The reviewer found the VREF kick, the railing of SOUT in the coarse trials and its recovery (0.045 fF at
most in the next decision), the comparator's hold and latch on the stage's output, CMP's polarity and the
stage's opening kick (0.1 to 0.2 fF, trimmed with the rest) sound.

Review of the gain stage with the reference timer
-------------------------------------------------

The changed plan kept the reset on its clock edges and gave the phases block a timer that starts when the
reset opens and, about 150 ns later, opens the stage's reset (PHS) and raises PHX. It went to a second
fresh reviewer with the specification and the plan alone, who ran cal runs at ss_cold and at three
crossings and a short deck of the channel with fixed codes at six corners and crossings (schematic with
the extracted comparator). The stage then had Cfs of 12.5 fF and the time-step guard its first window.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The trip falls 128 ns after the rise at ff devices, 85 C and 1.08 V, outside the guard's window
       (then 140 to 240 ns), and the cal run there stopped with "timestep too small" at R + 125 ns.
     - Blocks at the crossing
     - The guard covers 110 to 230 ns after each rise. With a wider guard the reviewer's run at that
       crossing completed (residual -0.134 fF, 19 cycles).
     - Every cal, retrim, span and readout run; ``make crossings``.
   * - The stage gains 2.5 to 2.7 (SOUT 7.8 to 12.3 mV/fF at six corners and crossings): the OTA's gain
       is 15 to 17 and 40 to 53 fF of parasitic on the summing node leave a loop gain near 2.
     - Blocks ``stage_gain``
     - Cfs of 10 fF: 12.2 to 14.1 mV/fF at the three corners (stage bench). A loop gain of 20 needs a
       cascoded or two-stage OTA, which the 0.3 VDD rest level leaves no room for (design failures, "Gain
       stage gains 2.7, not 4").
     - Rows ``stage_gain`` and ``readout_gain``.
   * - SOUT still moves in the last 50 ns before the strobe, 113 to 697 aF in a 10 fF cycle and up to
       1785 aF in a balanced one: OUT swings 250 to 370 mV at every PHX rise (the idle plates on the
       excitation rails) and settles with about 48 ns, and the window is 6.5 to 7.5 time constants.
     - Blocks ``stage_settle``
     - None in this change. Matching the plate and sensor edges at PHX's rise would shrink the excursion
       at its source; the row stays open (``signoff/pending``).
     - Row ``stage_settle`` (stage bench, every corner).
   * - The timer follows the supply and the MIM capacitors, not the sense time constant, so the wait is
       2.5 to 4.0 time constants and the window 5.6 to 7.8 over the corners and crossings.
     - Degrades margin
     - None. The shares that reach the decision stay within 10 % everywhere (0.5 to 5.4 % from IN and
       2.1 to 7.6 % from the held VCM in the reviewer's deck).
     - Rows ``cds_reject_in`` and ``cds_reject_vcm`` (noise bench, every corner).
   * - With 490 to 520 aF of decision noise, |mean| + 2.58 sigma cannot reach 1 fF.
     - Must be handled
     - None. The noise aim and the 99 % point stay open with their figures (``signoff/pending``).
     - ``make sweep``; rows ``input_noise`` and ``decision_noise``.
   * - The stage and the timer add about 30 uA, not 20 uA.
     - Minor
     - The datasheet gives the measured current.
     - Row ``idd_cal``.
   * - The plan gave the wait as 157 to 199 ns, its own table 133 to 161 ns.
     - Minor
     - Corrected in the datasheet's budget table.
     - None.

The reviewer found sound the residuals and cycles of its cal runs, the recovery after a railed trial
(17 aF or less, 24 aF at ss devices, 85 C and 1.08 V), CMP's timing and polarity, the comparator's hold on
SOUT, the stage's opening kick (2.1 to 6.9 mV at SOUT, the same in every cycle within 0.2 mV), the stage's
headroom and the stability of its reference.

Review of the sensor string and the two-stage OTA
-------------------------------------------------

Two changes went to a third fresh reviewer with the specification and the changed plan alone. The sensor
drivers take their rails (VSH and VSL) from a second R-4R-R string of their own, so that the charge each
sensor half draws at PHX's rise no longer moves the rails under the idle coarse plates. The gain stage's
OTA gets an NMOS common-source second stage with Miller compensation, for a gain of 4 with Cfs of 12.6 fF.
The reviewer worked the cases by hand and ran cal, span, stage, stage_stab and readout runs in a copy of
the design (signoff sim, schematic with the extracted comparator, 2026-12-24), the stage_stab runs also at
three crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At the ends of the mismatch range OUT still rails in every fine decision: to 0.036 to 0.075 V at
       -1.5 pF (tt, ff_hot, ss_cold) and up to 0.52 V with SOUT railed for about 100 ns at ss_cold and
       +1.5 pF. The active plates switch faster than the large sensor half behind its 2 kOhm and the
       string's 4 kOhm. SOUT still moves 0.2 to 0.5 fF (input-referred) in the last 50 ns of those
       decisions, the same in each, so the trim absorbs it.
     - Must be handled
     - Not in this change. Matching the plates' edge to the sensor's (a series resistor per bit, or one
       slewed PHX edge for both) is the next step; ``stage_settle`` and ``vcm_drift`` stay open.
     - cal at -1.5 pF (tt, ff_hot, ss_cold) and +1.5 pF (ss_cold), lowest OUT per PHX read from a raw file.
   * - ``vcm_drift`` at ff_hot -1.5 pF is 55 uV: the held VCM creeps 0.10 to 0.13 uV/ns in every hold,
       railed or not, about 0.4 nA into 4 pF. At tt -1.5 pF, 24 uV, most of it the PHX kick of the row
       above.
     - Must be handled
     - Not in this change; the leak's source is not found yet.
     - Row ``vcm_drift`` (cal, every corner).
   * - ``span_out_min`` at ss_cold is 0.227 V, but that is OUT's settled level in the span bench's
       high test cycle (79 fF of span against 64 fF of mismatch plus the 10 fF test capacitor). The
       dips at PHX's rise in that run are 44 to 60 mV and leave OUT at 0.264 V or above.
     - Must be handled
     - None in this change. The row stays open with its figure and this reading (``signoff/pending``).
     - Row ``span_out_min`` (span bench).
   * - The stage bench stopped with "timestep too small" at ss_cold, 178 ns after a clock rise, where the
       timer trips. The time-step guard placed its window after whole microseconds, and the stage, span
       and noise check benches raise their clock on half microseconds.
     - Must be handled
     - Each bench gives the guard its clock's phase (``guard_delay``).
     - stage and span at ss_cold, every CI run.
   * - ``stage_settle`` is 99 aF at ss_cold, 45 aF of it in a balanced cycle. OUT itself is still moving
       (the reviewer read a sense time constant near 70 ns there; OUT's decay before the strobe in a raw
       file of the stage deck gives 46 ns), and the OTA closes its amplifying loop at 6.6 MHz.
     - Must be handled
     - None that keeps the noise (design failures, "Gain stage settling to the strobe"). A faster
       charge amplifier or a shorter reference wait would be needed.
     - Row ``stage_settle`` (stage bench, every corner).
   * - ``stage_recovery`` read 41 aF at ss_cold in the stopped run and 10 aF with the temperature moved by
       0.01 C, so the 20 aF limit sits near the bench's numerical floor.
     - Degrades margin
     - The guard's window now covers the trip, which the stopped run lacked.
     - Row ``stage_recovery``.
   * - At ss_cold the readout is linear to exactly 10 fF: -10 fF reads 0.47 % off with SOUT at 0.177 V,
       -20 fF 2.3 % with SOUT at 0.037 V.
     - Minor
     - None. A reference tap nearer 0.45 VDD would give more range.
     - Row ``readout_linear``.
   * - The two strings match to about 0.2 % (estimate from the kit's rppd mismatch), about 3 fF at 1.5 pF,
       which the codes absorb.
     - Minor
     - Interleave the two strings' units in the layout.
     - None run.

The reviewer found sound the residuals (-0.210 to 0.016 fF) and 19 cycles of cal runs at ff_hot -1.5 pF,
ss_cold ±1.5 pF and tt -1.5 pF, IN settling of 2.0 to 5.3 uV there, 248.5 uA at tt -1.5 pF, the fine span
and step at ss_cold, the stage's gain and linear range at ss_cold, the readout at ss_cold, and the stage's
phase margins at the three corners (72.1 to 82.3 degrees in reset, 94.4 to 99.1 amplifying) and three
crossings (71.6 to 81.1 and 94.2 to 97.4). The strings' mismatch, the supply budget and the OTA's slew
rates were worked by hand only.
