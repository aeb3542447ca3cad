wicaptrim datasheet
===================

wicaptrim reads a capacitive MEMS sensor whose common electrode is the summing node IN. At start-up it
cancels the mismatch between the two sensor halves, so that the charge amplifier that follows sees the
sensor's signal and not its parasitic imbalance. The coarse array steers up to 63 MIM units of about
50 fF to either side of the mismatch. The fine trim drives a 240 fF capacitor from a 10-bit R-2R ladder,
which acts as a capacitor of up to about 72 fF each way in steps of about 0.14 fF. The SAR logic finds both
codes in 19 clock cycles and then holds them. A correlated-double-sampling gain stage sits between the
charge amplifier and the comparator, and after DONE its output SOUT is the sensor's signal for the hub's
converter.

Functions
---------

- Charge amplifier: PMOS-input folded cascode with a 160 fF feedback capacitor, reset in every cycle to
  VCM (0.3 VDD, sampled from its own string and held on 4 pF), so 1 fF of mismatch gives about 4 mV at
  OUT (4.17 mV at tt, from the noise bench's test cycle in the model bench's run named under Real-number
  model).
- Coarse array: six binary-weighted groups of 50 fF units (1 to 32), steered by SIGN to either phase of the
  excitation. The excitation rails VEXH and VEXL sit at 5/6 and 1/6 of VDD, so the trim scales with
  the supply. The sensor drivers take the same levels from a second string of their own, so the charge
  that the sensor draws at each PHX edge does not move the rails under the idle plates.
- Fine trim: R-2R ladder of rppd (unit 50 kOhm, 2 um by 384 um, for 10-bit matching) whose output moves a
  240 fF MIM capacitor on IN by the code's share of the 0.4 VDD swing. It draws about 23 uA in sense and
  15 uA in reset at tt.
- Gain stage: a switched-capacitor stage (Cs 50 fF, Cfs 12.6 fF, a two-stage Miller OTA with a
  PMOS-input first stage) between OUT and the comparator. Its reset opens about three sense time
  constants after the amplifier's, so the charge that the amplifier's reset froze cancels in SOUT. It
  gains 3.9 to 3.95 (14.6 to 17.7 mV/fF at SOUT, stage bench at the three corners, 2026-12-24), and
  SOUT is the readout after DONE.
- Comparator: a hold capacitor keeps SOUT's reset level, a resistively loaded preamp with a
  common-centroid PMOS pair drives a PMOS-input StrongARM, and a NOR latch keeps the decision until the
  next strobe. It is drawn (3,684 um2) and simulated from its extraction in every channel bench.
- Phases: kit delay cells make PHR, PHX, STB and SCK from CLK, and a timer from the bias current opens
  the gain stage's reset (PHS) and raises PHX about 140 ns after the amplifier's reset opens.
- SAR logic (SystemVerilog): sign, six coarse decisions and ten fine decisions, with DONE and SAT.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IBIAS
     - input
     - bias current, 10 uA into the pin
   * - CLK
     - input
     - 1 MHz clock, 50 % duty cycle
   * - EXP, EXN
     - output
     - excitation of the positive and negative sensor electrodes
   * - IN
     - analog
     - sensor's common electrode (summing node)
   * - SIGN, C5 to C0, F9 to F0
     - input
     - trim codes from the SAR logic
   * - SOUT
     - analog output
     - readout after DONE, the gain stage's output (rests near 0.3 VDD, about 16 mV/fF, load 20 fF or
       less)
   * - SCK
     - output
     - logic clock for the SAR logic, 3 td after each fall of CLK
   * - CMP
     - output
     - comparator decision, high when OUT ends below its reset level

The SAR logic (module ``wicaptrim_sar``) has the ports below. It is clocked by SCK.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - SCK
   * - rst_n
     - input
     - asynchronous reset, active low; its release passes through two flops on SCK
   * - start
     - input
     - a rising edge reruns the search from zero trim without a reset
   * - cmp
     - input
     - CMP
   * - sign, coarse[5:0], fine[9:0]
     - output
     - trim codes to the channel
   * - done
     - output
     - high from the 19th SCK edge after the release (the 20th after START) until the next search
   * - sat
     - output
     - rises with DONE when the fine code ends at 0 or 1023, that is, the mismatch was out of range

Operation
---------

Every clock cycle is one decision. When CLK falls, the comparator decides on the step that SOUT, the gain
stage's output, made in the sense phase. Then the reset closes (PHR) and the sense phase ends (PHX). The
logic reads CMP on SCK's rise, 3 td after the fall, and moves the codes with nearly the whole reset
half-cycle left to absorb them. When CLK rises, the comparator's hold opens and keeps SOUT's reset level,
and td later the amplifier's reset and the VCM sample open. The charge that the reset leaves on IN, the
held VCM's sample and the switch's kick then reach OUT with the sense time constant. The reference timer
lets them settle for about three time constants before the gain stage's reset opens (PHS falls). That
instant is the stage's reference: from then on SOUT carries only what OUT does after it, amplified and
inverted. About 1 ns later PHX steps the electrodes, the coarse plates and the ladder to their sense
levels, and the step has the rest of the half-cycle to settle before the strobe. td is one delay tap,
5.4 ns at ff_hot to 15 ns at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Phase
     - High from
     - To
     - Use
   * - PHR
     - fall + td
     - rise + td
     - amplifier reset closed, VCM sampled, comparator latch reset
   * - hold (PHR and STB)
     - fall + td
     - rise
     - comparator's hold capacitor tracks SOUT
   * - PHS
     - fall + 2 td
     - rise + td + timer
     - gain stage's reset closed
   * - PHX
     - PHS's fall + 1 ns
     - fall + 2 td
     - sense levels on the electrodes, plates and ladder
   * - STB
     - fall
     - rise
     - StrongARM evaluates until the reset closes; the NOR latch holds CMP
   * - SCK
     - fall + 3 td
     - rise + 3 td
     - logic clock

The timer charges 1.2 pF from a 5 uA copy of IBIAS to an inverter's threshold, about VDD/2. The supply
and the MIM capacitor spread the same way at the two outer corners, so the delay moves far less than a
chain of delay taps would (2.8 times from ff_hot to ss_cold). The budget below holds the reference at
three sense time constants or more after the reset opens and the signal at about seven or more before
the strobe. The time constants are read from OUT's decay after PHX in cal runs at +0.6 pF, and the timer
from a deck of the phases block with the charge amplifier's bias (signoff sim and ngspice, schematic with
the extracted comparator, 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - ff_hot
     - tt
     - ss_cold
   * - sense time constant
     - 43 ns
     - 45.5 ns
     - 46.5 ns
   * - reset opening to reference
     - 133 ns (3.1)
     - 146 ns (3.2)
     - 161 ns (3.5)
   * - PHX's rise to the strobe
     - 360 ns (8.4)
     - 344 ns (7.6)
     - 320 ns (6.9)

Calibration sequence
--------------------

1. RST_N low resets the logic to zero trim: SIGN 0, coarse code 0, fine code 512. The clock should run for
   at least two cycles at full supply before the release. With the two cycles of the release's
   synchroniser, the VCM sample then has four resets to settle from power-up before the sign decision.
2. The release passes through two flops on SCK, so the first decision follows a full reset and sense
   cycle. The third SCK edge after the release stores CMP as SIGN.
3. Edges 4 to 9 set the coarse bits from the MSB. A bit stays set while the decision still equals SIGN, so
   the coarse residual is smaller than one unit and keeps the first sign.
4. Edges 10 to 19 run a binary search on the fine code.
5. DONE rises at edge 19, and SAT with it if the fine code ended at 0 or 1023.

A rising START reruns steps 2 to 5 without a reset; DONE then rises at the 20th edge after it, or the 21st
when START changes within a flop's setup window. START must stay high for at least one clock cycle. RST_N
must stay low for at least one clock cycle.

.. figure:: cal_out.png
   :width: 80 %

   OUT through one calibration at tt and +0.6 pF (``make cal``, schematic with the extracted comparator),
   with RST_N and DONE below. Each spike is one decision's step. The steps shrink as the search closes
   in, and the last two cycles are the residual cycle and the test cycle with 10 fF added.

Readout
-------

After DONE the codes stay put and SOUT is the channel's output for the hub's converter. Each cycle's
reading is SOUT 1 ns before the strobe less SOUT when the comparator's hold opens, the same difference
that the comparator judges during the search, so the trim leaves it at the comparator's trip point for
zero signal. The stage inverts: a capacitance added to the positive sensor half raises SOUT. SOUT rests
near 0.3 VDD and swings from near ground to about 0.9 V. The converter's input should load the pin with no
more than about 20 fF, which the benches assume.

The readout bench calibrates the channel at +0.6 pF with the SAR logic and then switches signal capacitors
of +2, +10, +20, +30, -2, -10, -20 and -30 fF onto the sensor halves, one a cycle. The gain is the
least-squares slope of the points of 10 fF or less, and the linear range is the largest signal that, with
every smaller one of both signs, reads within 1 % (or 0.05 fF) of that line (readout bench in the
clean-clone sign-off run, schematic with the extracted comparator, 2026-12-24):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ff_hot
     - tt
     - ss_cold
   * - gain at SOUT
     - 17.4 mV/fF
     - 16.5 mV/fF
     - 14.7 mV/fF
   * - error at +10 / -10 fF
     - -0.03 / -0.03 fF
     - -0.06 / -0.06 fF
     - -0.05 / -0.05 fF
   * - error at +20 / -20 fF
     - -0.23 / +1.16 fF
     - -0.24 / +0.97 fF
     - -0.14 / +0.46 fF
   * - linear range
     - 10 fF
     - 10 fF
     - 10 fF
   * - SOUT at the strobe, lowest and highest
     - 0.03 to 0.90 V
     - 0.02 to 0.85 V
     - 0.01 to 0.76 V

The two-stage OTA keeps the gain within 0.7 % up to 10 fF either way. Beyond that SOUT runs out of room
below its rest level: at -20 fF it is within 30 mV of ground and the reading falls short by 0.5 to
1.2 fF, while +20 fF still reads within 1.3 %. The readout noise is the decision noise of the section
below, since a reading is one decision's difference.

Logic interface timing
----------------------

The SAR logic reads CMP and moves the codes on SCK's rise. The channel gives it the windows below, which
are also the constraints of its OpenROAD flow (td is 5.4 ns at ff_hot and 15 ns at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Signal
     - Window
     - Reason
   * - CMP
     - valid from 3 td minus 2 ns before the SCK rise that reads it, until the next CLK fall
     - the comparator decides at CLK's fall and settles within 2 ns
   * - SIGN, C5 to C0, F9 to F0
     - must settle within 480 ns after the SCK rise, may change from the SCK rise on
     - the channel takes a code at PHX's rise, about 630 ns after SCK, behind about 20 ns of buffers
       and drivers, and last used the old one at PHX's fall, td before SCK
   * - DONE, SAT
     - settle within 500 ns after the SCK rise
     - read by the system's logic in the next half cycle
   * - RST_N, START
     - asynchronous
     - each passes through flops on SCK; the minimum pulses are in the calibration sequence

Real-number model
-----------------

``model/wicaptrim_model.sv`` models the channel for the records that are too long for transistors and for
the SAR logic's own testbench. The SAR RTL runs unchanged around it. Each SCK fall is one sense phase, in
which the model adds up the charge that reaches IN,

   Q = (C_half + ΔC/2) V_P + (C_half − ΔC/2) V_N + Q_coarse(SIGN, code) + C_off (V_ladder(fine) − V_ladder(512)),

where ΔC is the sensor's mismatch, V_P and V_N are the electrodes' steps, Q_coarse sums the charge of each
set coarse bit for the present SIGN, and V_ladder is the ladder's output at a code. OUT then steps by
−Q / C_fb, where C_fb is the feedback capacitance with the amplifier's finite gain, and SOUT by −G times
that step plus the stage's stored offset V_st. CMP is high when SOUT's step, with a seeded random decision
noise added to Q, is above the comparator's trip point. The residual that the model reports is Q over V_P in
fF plus V_st referred to the sensor through both gains, which is what the cal bench's test cycle measures
on transistors.

The defaults in the source are the design's values. The model bench (``model/model.tcl``) replaces them
with figures that block benches give at the corner it runs at (the last column from the model bench at tt
and +0.6 pF in the sign-off run named under Measured figures, schematic with the extracted comparator;
its agreement was 0.076 fF):

.. list-table::
   :header-rows: 1
   :widths: 25 15 30 30

   * - Parameter
     - Design value
     - Block bench
     - At tt (model bench)
   * - V_P, V_N
     - ±0.8 V
     - charge: 1 pF halves behind 2 kOhm, charge to a held node
     - ±0.800 V
   * - Q_coarse per bit
     - 40 fC × 2^k
     - charge: each bit alone, both SIGN levels, and code 0
     - 40.0 fC × 2^k to 0.1 %, 0 fC at code 0
   * - V_ladder
     - 0.3 VDD + 0.4 VDD × code / 1024
     - ladder: DC sweep of all 1024 codes
     - 0.3601 to 0.8394 V
   * - C_off
     - 240 fF
     - charge: codes 1023 and 0 against midscale
     - 240.2 fF
   * - C_fb
     - 160 fF
     - noise: transient test cycle
     - 191.7 fF
   * - G, stage gain
     - 4
     - noise: change of SOUT's step over OUT's from the cycle before the test capacitor to the test cycle
     - 3.93
   * - V_st, stage's stored offset
     - 0 mV
     - noise: SOUT's step less −G times OUT's, in the cycle before the test capacitor
     - −34.0 mV
   * - Trip point
     - 0 mV
     - cmp_offset, no mismatch
     - 0.125 mV
   * - Decision noise
     - 300 aF rms
     - noise: estimate from .noise, source by source
     - 535 aF rms

The agreement run uses the corner's nominal trip point and no noise, as the transistor cal has neither.
C_fb comes from the noise bench's transient test cycle, the same measurement as the cal bench's test
cycle. The channel's own offset before trim (-0.66 to -0.02 fF at 0 pF) is not modelled, so the model's
fine code ends a few codes from the transistors' while the residuals agree.

.. figure:: fine_dnl.png
   :width: 80 %

   DNL and INL of the fine trim against the end-point line, from the model's ladder at each corner
   (``make dnl``, schematic of the fine block).

.. figure:: residual_sweep.png
   :width: 80 %

   Residual after trim against the sensor's mismatch, 2000 values per corner through the model with
   seeded comparator offsets and decision noise, first seed pair (``make sweep``, model with parameters
   from the schematic with the extracted comparator).

SAR logic verification
----------------------

The sar bench (``sim/sar_tb.sv``, Icarus) runs the RTL around the model with the model's design values. A
reference search written in the testbench decides each bit from the model's charge, so the RTL's keep
conditions are checked and not copied. The reset bench (``sim/reset_tb.sv``) holds every input at a known
level, in four copies for the four pairs of CMP and START, and looks for an unknown output in reset and
after the release.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Group
     - Checks
     - Cases
   * - power-up
     - 10
     - RST_N low from power-up
   * - directed
     - 370
     - 37 mismatches, among them 0, ±1 fF, ±0.1 fF, both sides of coarse steps, ±1.5 and ±3.2 pF, each
       checked against the reference codes, DONE's edge, the held codes, SIGN, SAT and the residual
   * - random
     - 240
     - 24 mismatches within ±1.5 pF from a fixed seed
   * - start
     - 102
     - reruns by START after the mismatch moves, with START just before an SCK edge (DONE at edge 20),
       at an edge (edge 21), during a search, and held high through a reset (no rerun)
   * - outside
     - 79
     - ±3.6, ±4 and ±5 pF after a reset and ±4 pF by START, which must raise SAT
   * - reset
     - 74
     - RST_N asserted at edges 0, 2, 6, 14 and 18 of a search and after a rerun: zero trim at once, then a
       full search
   * - noise
     - 84
     - 28 searches with the design's 300 aF of decision noise: DONE's edge, SAT and the residual within ±1 fF

The logic goes through the kit's stock OpenROAD flow (``flow/``): 235 cells (29 flops), 3,204 um2 of
cells on a die of 105 um by 105 um, routed with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries, timed at each corner with a 5 % derate. The asynchronous RST_N and START are left untimed from
their ports, since only synchroniser flops see them.

Comparator layout
-----------------

.. figure:: comparator_layout.png
   :width: 40 %

   The comparator's layout, drawn by ``layout/comparator_png.py`` from the GDS that ``make layout`` writes.

The comparator is drawn by ``layout/comparator.tcl`` in Magic from the kit's device generators and
standard-cell layouts, 37.3 um by 98.9 um (3,684 um2). The preamp's input pair sits in one row in its own
well on the common source, as dummy, A, B, B, A, dummy, where A is the two halves on OUT and B the two on the
hold capacitor, so both centroids fall on the row's centre line. The StrongARM (input pair, tail,
cross-coupled pairs and reset switches) is mirrored about the same line, and the two 96 um rppd loads run
side by side along the right edge. The clock track of the StrongARM runs between the latch outputs at
equal length, and a VSS track separates the INP and hold lanes, because each of those wires alone put
several millivolts of offset on the first layout. The extracted netlist carries 171 fF of wiring
capacitance. DRC finds no errors and LVS matches (``signoff run signoff/comparator.toml``).

Measured figures
----------------

The figures in this table come from the sign-off run of ``.ci/run`` on a clean clone with an empty HOME on
2026-12-24 of the design as it ships, the same run as the README's results table. Every channel bench
simulates the comparator extracted from its layout and the other blocks from their schematics; the
comparator's own row comes from its extraction alone. Rows marked model come from the real-number model
with parameters from block benches of the same run and corner, and the logic rows from the RTL and its
routed netlist. Misses are listed with the rest.

.. list-table::
   :header-rows: 1
   :widths: 40 20 25 15

   * - Parameter
     - Specification
     - Measured
     - Corners
   * - Residual input-referred offset after trim
     - within ±1 fF
     - -0.210 to +0.022 fF
     - tt at five mismatches, ss_cold and ff_hot at three
   * - Residual with device mismatch in every block, 3 samples, +0.6 pF
     - within ±1 fF (own row)
     - -0.159 to +0.136 fF
     - tt
   * - Residual with device mismatch in every block, 2 samples each, +0.6 pF
     - within ±1 fF (own row)
     - -0.170 to +0.010 fF
     - ss_cold, ff_hot
   * - Clock cycles from release to DONE
     - 20 or fewer
     - 19
     - all
   * - Supply current during calibration
     - 300 uA or less
     - 246.4 to 248.5 uA
     - tt at five mismatches
   * - Offset before trim, 0 pF
     - reported
     - -0.66 to -0.02 fF
     - all
   * - Fine-trim span, each end from midscale
     - 60 fF or more
     - 64.8 to 79.1 fF
     - all
   * - Mean fine step
     - 0.3 fF or less
     - 0.127 to 0.154 fF
     - all
   * - Comparator offset sigma, 30 samples, extracted layout
     - 2 mV or less (1 mV stretch)
     - 1.56 (tt) and 1.36 mV (ss_cold), stretch missed; 2.15 mV at ff_hot in ``make sweep``, outside the row's corners
     - tt, ss_cold
   * - Charge amplifier phase margin, sense and reset
     - 60 degrees or more
     - 97.7 to 105.6 degrees
     - all
   * - Gain stage phase margin, reset and amplifying
     - 60 degrees or more (own rows)
     - 70.9 to 81.3 and 94.1 to 98.9 degrees
     - all
   * - Gain at SOUT, stage bench and readout bench
     - 12 to 22 mV/fF (own rows)
     - 14.62 to 17.70 and 14.69 to 17.37 mV/fF
     - all
   * - Share of a step at the reset's opening in the decision, on IN and on the held VCM
     - 10 % or less (own rows)
     - 2.9 to 5.6 % and 2.1 to 6.5 %
     - all
   * - Input-referred noise of one decision, estimate from .noise
     - reported (330 aF stretch, own row)
     - 515 to 570 aF rms (stretch missed)
     - all
   * - SOUT movement in the last 50 ns before the strobe, 10 fF step
     - 20 aF or less (own row)
     - 51 to 103 aF (miss)
     - all
   * - Stage linear range, positive and negative steps
     - 10 fF or more (own rows)
     - 20 fF and 15 fF
     - all
   * - Stage recovery after a railed trial
     - 20 aF or less (own row)
     - 1.1 to 15.0 aF
     - all
   * - Readout linear range after calibration, +0.6 pF
     - 10 fF or more (own row)
     - 10 fF
     - all
   * - IN settling before the hold opens
     - 12 uV or less (own row)
     - 2.0 to 5.3 uV
     - all
   * - Held VCM change across PHX
     - 10 uV or less (own row)
     - 4.1 to 55.2 uV, 47 to 55 uV at ff_hot (miss)
     - all
   * - Lowest OUT in PHX, span bench
     - 0.25 V or more (own row)
     - 0.227 V at ss_cold (miss), 0.279 V at tt, 0.341 V at ff_hot
     - all
   * - CMP held between strobes
     - 0 errors
     - 0
     - all
   * - Fine ladder DNL, no mismatch and 30 samples
     - 1 LSB or less (own rows)
     - 0.005 to 0.030 LSB, and 0.62 LSB with mismatch
     - all, and tt
   * - Comparator area and wiring
     - none
     - 3,684 um2, 171 fF
     - layout
   * - Model's residual against the transistors', +0.6 pF (model)
     - 0.3 fF or less
     - 0.073 to 0.120 fF
     - all
   * - Model's fine-trim span, each end (model)
     - 60 fF or more (own row)
     - 64.8 to 79.1 fF
     - all
   * - SAR bench around the model (model, RTL)
     - no failure, 50 checks or more
     - 0 failures in 959 checks
     - design values
   * - Unknown outputs after reset (RTL, Icarus)
     - none
     - 0
     - none
   * - OpenROAD flow of the SAR logic (routed netlist)
     - no violation, no negative slack, 5 % derate
     - 0 violations, setup slack 12.87 ns (slow), hold slack 0.116 ns (fast)
     - slow and fast libraries

Outside CI, ``make cal-sweep``, ``make cases`` and ``make crossings`` record the calibration over the
mismatch range, a search rerun by START, a 1 fF mismatch, and the blocks at the crossings of the supply,
temperature and process ranges, and ``make dnl`` and ``make sweep`` the model's fine trim at every code
and the residual over 2000 mismatches and two seed pairs at each corner, with the noise budget and its transient check (doc/records).

Decision noise
--------------

Every decision is the difference of two samples of OUT taken in the sense phase, the gain stage's
reference and the strobe, about 330 ns apart. The charge that the amplifier's reset froze on IN and the
held VCM's sample have mostly reached OUT by the reference, so they sit in both samples and cancel (the
share left, eps, is measured in the noise bench with charge pulses into IN and into the held VCM just after
the reset opens). What does not cancel is OUT's sense noise: it is taken twice, and only its part below a
few MHz is common to the two samples. ngspice's devices are silent in a transient, so the noise bench
estimates one decision from ``.noise`` runs with every source's spectrum kept: SOUT at the strobe as the
preamp sees it, the charge that the stage freezes when its reset opens (with the amplifier in sense), and
the amplifier's frozen charge in reset. The first two combine per source with the double-sampling term
−2 √(S_strobe S_reference) cos(2π f T), the third enters weighted by eps, and the comparator's devices add
their noise at the preamp's output over its gain. The sum is referred to the input by the gain at SOUT of
a transient test cycle in the same deck. The estimate leaves out the StrongARM's own noise and the
comparator's hold of SOUT at the clock's rise.

The budget at the three corners (``make noise-budget``, doc/records/noise_budget.md, schematic with the
extracted comparator, in aF rms; the reference time and eps from the same runs):

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 12 12 10 10

   * - Corner
     - Estimate
     - Strobe
     - Reference
     - Cross term
     - Frozen, in full
     - Frozen, left
     - eps
     - Gain (mV/fF)
   * - tt
     - 535
     - 358
     - 457
     - −227
     - 498
     - 27
     - 5.4 %
     - 16.39
   * - ss_cold
     - 515
     - 339
     - 445
     - −220
     - 489
     - 14
     - 2.9 %
     - 14.61
   * - ff_hot
     - 570
     - 409
     - 487
     - −285
     - 497
     - 32
     - 6.5 %
     - 17.55

By contributor at tt, each group adding its parts in power:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Contributor
     - Total
     - Share
   * - Input pair
     - 327
     - 37 %
   * - Folding sinks
     - 288
     - 29 %
   * - PMOS mirror
     - 230
     - 18 %
   * - Excitation strings and coarse drivers
     - 107
     - 4 %
   * - Gain stage
     - 155
     - 8 %
   * - Others (tail and bias, cascodes, held VCM, sensor, ladder, comparator)
     - 89
     - 3 %

Before the stage the estimate was 572, 546 and 596 aF, 477 aF of it at tt the frozen charge. The stage
takes that out, but the reference sample carries OUT's wideband noise unfiltered, so the estimate falls
only to 515 to 570 aF. The two-stage OTA's own noise at the reference (138 aF above 10 MHz at tt) is
larger than the five-transistor stage's was (93 aF), and the sensor string took the excitation's share
from 133 to 107 aF. A smaller Cfs (10 fF instead of 12.5 fF) and a resistor ahead of Cs did not move the
estimate (design failures, "Decision noise with the gain stage"), and a faster stage raised it (design
failures, "Gain stage settling to the strobe"). Lower noise needs more capacitance at OUT with
more transconductance, to keep the sense time constant inside the timing budget. The amplifier's own
changes tried before the stage, which slowed the reset after a SIGN change, are in the design failures.

A transient check on transistors (``make noise-check``, doc/records/noise_check.md) injects seeded noise
currents across the pair, the sinks and the mirror, sized from ``.noise``, and measures SOUT's step over 64
decisions at tt. It measured 323 aF rms against 414 aF that the estimate gives for the same six sources
(2026-12-24), below the 95 % band of 342 to 487 aF, so the check is a miss and the estimate errs high for
these sources. With the five-transistor stage it read 325 against 415 aF, and runs with the sources on
only in sense and only in reset put the whole shortfall in the sense phase (design failures, "Noise check
below its estimate"). The residual sweep draws the larger of the
two, the estimate.

Residual spread
---------------

The transient runs are noiseless, so the residual figures above show where the search lands, not how far
one calibration scatters from the next. ``make sweep`` runs the model through 2000 mismatches from -1.5 to
+1.5 pF at each corner, twice with two seed pairs. Each value draws its comparator trip point from the mean
and sigma of 30 cmp_offset samples of the extracted comparator at that corner, referred through the gain
stage, and every decision draws the decision noise (doc/records/sweep.md, 2026-12-24, model with
parameters from the schematic with the extracted comparator). The figure that counts is the 99 % point,
|mean| + 2.58 sigma, of both seed pairs pooled:

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 12 12 16 18

   * - Corner
     - Trip point (mean, sigma)
     - Noise
     - Mean
     - Sigma
     - 99 % point
     - Beyond ±1 fF
   * - tt
     - 0.01, 1.56 mV
     - 535 aF
     - −0.07 fF
     - 0.41 fF
     - 1.13 fF
     - 90 of 4000
   * - tt, no noise
     - 0.01, 1.56 mV
     - none
     - −0.07 fF
     - 0.10 fF
     - 0.34 fF
     - 0 of 4000
   * - ss_cold
     - −0.13, 1.36 mV
     - 515 aF
     - −0.08 fF
     - 0.40 fF
     - 1.10 fF
     - 77 of 4000
   * - ss_cold, no noise
     - −0.13, 1.36 mV
     - none
     - −0.09 fF
     - 0.10 fF
     - 0.35 fF
     - 0 of 4000
   * - ff_hot
     - 0.54, 2.15 mV
     - 570 aF
     - −0.03 fF
     - 0.44 fF
     - 1.16 fF
     - 110 of 4000
   * - ff_hot, no noise
     - 0.54, 2.15 mV
     - none
     - −0.04 fF
     - 0.13 fF
     - 0.37 fF
     - 0 of 4000

Every search took 19 cycles, no value in range raised SAT, and the values outside the trim's range (-5,
-4, +4 and +5 pF) raised it at every corner. Before the gain stage the same sweep gave 99 % points of
1.48, 1.37 and 1.90 fF, and 0.82, 0.72 and 1.37 fF without the noise, and with the five-transistor stage
1.13, 1.09 and 1.18 fF, and 0.39 to 0.44 fF. The stage divides the comparator's offset by its gain of
about 3.9, so without noise the residual stays within ±0.51 fF, and the decision noise is what keeps the
99 % point above 1 fF at every corner. It is drawn from the estimate, which lies above the transient
check's scatter (Decision noise), so these figures lean to the pessimistic side.

Known limitations
-----------------

- ngspice can stop a run with "timestep too small" when a Newton iterate runs away across a switching
  cascade. The cal, retrim and span benches keep their time steps short after each clock edge, and every
  run of the last sign-off run completed, but a change to the circuit or the bench can bring a stop back.
- The decision noise, about 0.52 to 0.57 fF rms per decision (estimate), puts 1.9 to 2.8 % of calibrations
  outside ±1 fF in the model's sweep, against none without it. The transient check of the noise measured
  about 22 % less than the estimate for its sources, all of it in the sense phase, which is not explained
  yet.
- OUT settles with about 46 ns, so SOUT still moves by 51 to 103 aF
  (input-referred) in the last 50 ns before the strobe with a 10 fF step (stage bench, 2026-12-24). A
  faster gain stage takes that to 26 to 43 aF but lets more of OUT's wideband noise into the decision.
- At the ends of the mismatch range (±1.5 pF) OUT still rails for 50 to 80 ns after PHX rises in every
  fine decision, because the active coarse plates switch faster than the large sensor half behind its
  electrode resistance. The residual keeps its charge, since every fine decision carries the same
  transient, and SOUT then moves 0.2 to 0.5 fF in the last 50 ns (third design review).
- The reference timer follows the supply and the MIM capacitors, not the sense time constant; at the
  crossings of the supply and temperature ranges its wait falls to 2.5 time constants, and up to 7.6 % of
  a step on the held VCM then reaches the decision (second design review).
- The model leaves out the channel's own offset before trim; its residual agrees with the transistors'
  within 0.3 fF at every corner all the same.
- The logic flow times both corners with the parasitics that the flow extracted at its typical rules.
- A calibration run takes 8.6 to 11.6 minutes on transistors with few other runs beside it and 10 to 13
  minutes with eight sharing the cores, over its 5 minute budget, and CI takes 71 minutes against the 30
  that it aims at.
- The held VCM creeps through the sense phase at ff_hot, by up to 55 uV, from the gate current of its
  dummy switch and of the amplifier's input pair (0.63 nA in all at 1.32 V and 85 C). The same creep comes
  in every cycle, so the trim absorbs it.
- Only the comparator is drawn; the other blocks are simulated from their schematics with estimated
  wire loads.
