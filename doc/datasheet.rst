wicaptrim datasheet
===================

wicaptrim reads a capacitive MEMS sensor whose common electrode is the summing node IN. At start-up it
cancels the mismatch between the two sensor halves, so that the charge amplifier that follows sees the
sensor's signal and not its parasitic imbalance. The coarse array steers up to 63 MIM units of about
50 fF to either side of the mismatch. The fine trim drives a 240 fF capacitor from a 10-bit R-2R ladder,
which acts as a capacitor of up to about 72 fF each way in steps of about 0.14 fF. The SAR logic finds both
codes in 19 clock cycles and then holds them.

Functions
---------

- Charge amplifier: PMOS-input folded cascode with a 160 fF feedback capacitor, reset in every cycle, so
  1 fF of mismatch gives about 5 mV at OUT (about 4 mV at ss_cold).
- Coarse array: six binary-weighted groups of 50 fF units (1 to 32), steered by SIGN to either phase of the
  excitation. The excitation rails VEXH and VEXL sit at 5/6 and 1/6 of VDD, so the trim scales with
  the supply.
- Fine trim: R-2R ladder of rppd (unit 200 kOhm) whose output moves a 240 fF MIM capacitor on IN by the
  code's share of the 0.4 VDD swing.
- Comparator: a hold capacitor keeps OUT's reset level, a resistively loaded preamp with a
  common-centroid PMOS pair drives a PMOS-input StrongARM, and a NOR latch keeps the decision until the
  next strobe.
- Phases: kit delay cells make PHR, PHX, STB and SCK from CLK.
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

Every clock cycle is one decision. When CLK falls, the comparator decides on the step that OUT made in
the sense phase, then the reset closes (PHR) and the sense phase ends (PHX). The logic reads CMP on SCK's
rise, 3 td after the fall, and moves the codes with nearly the whole reset half-cycle left to absorb them.
When CLK rises, the comparator's hold opens and keeps OUT's reset level; td later the reset and the VCM
sample open, and 2 td after that PHX steps the electrodes, the coarse plates and the ladder to their sense
levels. td is one delay tap, 5.4 ns at ff_hot to 15 ns at ss_cold.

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
     - amplifier reset closed, VCM sampled
   * - hold (PHR and STB)
     - fall + td
     - rise
     - comparator's hold capacitor tracks OUT
   * - PHX
     - rise + 3 td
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

Measured figures
----------------

The figures come from the sign-off run of ``.ci/run`` on a clean clone on 2026-12-23, on the schematic
(no block is drawn yet and the model is not built). Misses are listed with the rest.

.. list-table::
   :header-rows: 1
   :widths: 40 20 25 15

   * - Parameter
     - Specification
     - Measured
     - Corners
   * - Residual input-referred offset after trim
     - within ±1 fF
     - -0.277 to -0.054 fF
     - tt, ss_cold, ff_hot
   * - Clock cycles from release to DONE
     - 20 or fewer
     - 19
     - all
   * - Supply current during calibration
     - 300 uA or less
     - 142.5 to 144.2 uA
     - tt
   * - Offset before trim, 0 pF
     - reported
     - 0.79 to 1.10 fF
     - all
   * - Fine-trim span, each end
     - 60 fF or more
     - 64.1 to 80.1 fF
     - all
   * - Mean fine step
     - 0.3 fF or less
     - 0.127 to 0.155 fF
     - all
   * - Comparator offset sigma, 30 samples
     - 2 mV or less (1 mV stretch)
     - 1.49 to 1.55 mV
     - tt, ss_cold
   * - Phase margin, sense and reset
     - 60 degrees or more
     - 106.9 to 115.8 degrees
     - all
   * - Input-referred noise, estimate from .noise
     - reported
     - 0.85 to 0.90 fF rms
     - all
   * - Fine ladder DNL with mismatch, 30 samples
     - 1 LSB or less (own row)
     - 1.94 LSB (miss)
     - tt
   * - Held VCM change across PHX
     - 10 uV or less (own row)
     - up to 72 uV at ff_hot (miss)
     - all
   * - Lowest OUT in PHX, span bench
     - 0.25 V or more (own row)
     - 0.026 V at ss_cold (miss)
     - all

Known limitations
-----------------

- ngspice can stop a calibration run with "timestep too small" when a Newton iterate runs away across a
  switching cascade. The cal bench keeps its time steps short after each clock edge, and every run of the
  last sign-off run completed, but a change to the circuit or the bench can bring a stop back.
- The noise estimate, about 0.9 fF rms per decision, is close to the residual limit. The transient runs
  are noiseless and cannot show how far the final codes scatter from one calibration to the next.
- A calibration run takes about 5 minutes of CPU, at or just over its budget.
- The comparator is not drawn yet, so no figure comes from an extracted layout.
