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
       12 uV in the last 20 ns of each PHR). The START re-trim from +1.5 to -0.6 pF is not built yet.
   * - The residual window ended after the reset had closed, so the 10 fF test cycle read glitch against
       glitch.
     - Blocks residual rows
     - The step is OUT 1 ns before the strobe less OUT when PHR opens, which is what the comparator judges.
     - Step script test with a reset transient after the strobe. The 1 fF bench case is not built yet.
   * - A NAND SR latch after a PMOS-input StrongARM lost CMP on the edge that the logic sampled.
     - Blocks rows if the race is lost
     - NOR SR latch; the logic samples CMP on SCK, 3 td after the decision.
     - Row ``cmp_hold`` (cmp_offset bench, both decisions, tt, ss_cold and ff_hot).
   * - The span bench clipped OUT at one end, so one end read about 30 fF at every corner.
     - Blocks fine_span
     - Each end code is held against 64 fF of the opposite sign and the remaining step is referred by the
       test-cycle gain.
     - span at every corner; row ``span_out_min`` (lowest OUT in PHX, 0.25 V or more). The planted Coff
       fault is not written yet.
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
     - Not built yet: the comparator is not drawn. Listed in signoff/pending.
   * - No bench measured the ladder's bit weights, so a 2 % low bit-9 leg (a 10 LSB gap at midscale) passed
       every row.
     - Blocks residual rows at a gap
     - A weights bench drives the fine block through every major transition at every corner.
     - Row ``fine_dnl`` (largest DNL at a major transition, no mismatch) and ``fine_dnl_mismatch``
       (30 samples). Building the model's ladder from the weights waits for the model.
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
     - Not built yet: waits for the model. Listed in signoff/pending.
   * - A START rerun needs 20 SCK edges (two sync edges, the clearing edge, 17 decisions), one more than
       after a reset, and 21 if the first flop misses its setup.
     - Degrades margin
     - None yet. START acts on its rising edge only, so a START held high does not stall the search.
     - ``make cosim-test`` prints 20 edges from START. The cycles row is measured from the reset release.
   * - The sense-phase time constant is 71 ns, not 47 ns, once the series load of Cf and the input
       capacitance at OUT is counted, so the sense window holds 6.8 time constants.
     - Degrades margin
     - Recompute the settling term from the measured crossover.
     - stab prints the crossover frequency in sense.
   * - An RST_N glitch shorter than a flop's reset pulse can free some flops and not others.
     - Minor
     - The datasheet states a minimum RST_N pulse.
     - No simulation; a datasheet rule.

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
