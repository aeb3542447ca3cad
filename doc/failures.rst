Design failures
===============

Each entry is a failure met while building the channel, with its cause and the fix that went in.

Fine ladder DNL from the leg drivers
------------------------------------
The first ladder had leg drivers of 1 um NMOS and 2 um PMOS. The weights bench at tt showed a DNL of
0.73 LSB at the MSB transition with no mismatch at all. Cause: every 2R leg carries a driver's on
resistance (about 500 Ohm) while the series R elements carry none, so the ladder ratio is off by about
0.1 % and the MSB loses 0.4 LSB. Fix: drivers of 3 um and 8 um (about 150 Ohm); the systematic DNL is now
0.20 LSB at tt, 0.23 LSB at ss_cold and 0.20 LSB at ff_hot (weights bench, schematic).

Weights bench lost its results between analyses
-----------------------------------------------
ngspice drops the vectors of a plot when the next analysis starts, and ``alterparam`` does not expand
``$&vector``. Cause of the first bench's errors. Fix: each result is copied into a control variable with
``set name = "$&vector"`` and used as ``$name``.

Cal run far over its CPU budget
-------------------------------
The first whole-channel cal run at tt had not finished after 15 minutes of CPU. A 3 us slice took
225 s: 62,900 Newton iterations at 3.6 ms each. Three causes stacked up. The phases block built each td
from 18 bare delay cells, so 432 of the channel's transistors sat in the delay chains and every clock edge
rippled through 54 cells. The deck's ``tran 1n`` also capped the step at 1 ns. And the XSPICE bridges
made ngspice cut trtol from 7 to 1. Fix: each td is three delay cells loaded with about 800 fF of MIM and
a buffer (td 5.4 ns at ff_hot, 8.3 ns at tt, 15 ns at ss_cold), the transient runs with ``tran 5n``, and
the deck sets ``.option xtrtol=7``. The same slice then took 24 s.

Residual of -4.7 fF at every mismatch
-------------------------------------
The first full sign-off run read a residual between -3.6 and -6.0 fF at every corner and mismatch, while
the codes were right. Cause: the step script took OUT's reference at the 50 % point of PHR's fall, but the
reset switch's charge moves OUT by about -18 mV within 1 ns of that edge (cal at tt, schematic). The
comparator's hold, opening on the same edge, had kept the level before the jump, so the loop nulled a step
that the script read 18 mV larger. Fix: the hold now opens at the clock's rise, td before the reset, and
the script reads OUT 1 ns before that rise, which is the level the comparator holds. The same waveform then
gives -0.02 fF at +0.6 pF.

IN and VCM checks read the switches' own charge
-----------------------------------------------
``in_settle`` read up to 7.6 mV and ``vcm_drift`` up to 0.97 mV. Cause: the IN window ended at PHR's 50 %
point, inside the opening, and the VCM change was taken from that point, before the VCM switch's charge had
landed. Fix: IN is judged over the 20 ns that end 1 ns before the hold opens, and VCM from 1 ns before PHX
rises to 1 ns before the strobe, which is the change across PHX that the check is meant to catch.

VCM moves across PHX
--------------------
With the VCM change measured across PHX, the 4 pF capacitor still moved by 12 to 13 uV at tt against the
10 uV of ``vcm_drift``. The first guess was the input pair's tail, which moves when IN is kicked at PHX's
rise and couples onto VCM through the gate. An 8 pF capacitor, with the string halved to 6 kOhm units, was
tried and gave 13.1 uV at -1.5 pF (cal at tt, schematic), so the coupling is not the main cause. The change
was taken back and the row stays open.

At ff_hot the change is larger, 63 to 72 uV. Read from the waveform, VCM dips by about 2.4 mV as PHX
rises, comes back within 40 ns to about 0.2 mV above its level before PHX, and then creeps by about 75 uV
per us until the strobe. Two more attempts at ff_hot and +0.6 pF (cal with the extracted comparator,
2026-12-23), against 65.6 uV there in the sign-off run:

- The VCM capacitor doubled to 8 pF (73 um square): 33.9 uV. The change halves, so at ff_hot it is charge
  coupled onto the node, but 10 uV would need about 26 pF. Not kept.
- The VCM switch and its dummy at L 1 um instead of 0.5 um, for less leakage: 107 uV, worse, since the
  larger switch couples more. Not kept.

The creep is gate current. An operating point of the devices on the held node at ff_hot (1.32 V, 85 C,
ngspice, 2026-12-24) puts 0.33 nA into VCM from the dummy switch, whose gate sits at VDD through the
sense phase, and 0.30 nA from the input pair's gate, about 160 uV per us on 4 pF; the same devices give
75 pA at tt and 9 pA at ss_cold. A third design review read 0.10 to 0.13 uV per ns in every hold at
ff_hot. A smaller or complementary dummy would halve it at most, because the pair's share stays, so the
fix needs a current that matches the pair's gate current. Not made yet.

No sense-mode operating point for stab
--------------------------------------
In sense, IN, the held VCM and the comparator's hold node have no DC path. gmin and source stepping failed,
and ngspice fell back to a transient operating point with the PWL supply at 0 V, so the sense loop gain
never crossed 0 dB. A bias from PHR held just above VCM was tried and dropped, because the same level
leaks the reset switch across Cf and moved the margin by up to 27 degrees at ff_hot. Fix: plain dc sources
and ``optran``, with the clock's rise slowed to 3 us by a bench capacitor, so the operating point is the end
of a transient that passes through a reset and opens the switches as a real cycle does.

Noise estimate three times the plan's
-------------------------------------
The noise bench gives 0.84 to 0.90 fF rms per decision against the plan's 0.3 fF. The reset part (0.73 to
0.82 fF) is about 95 uV of IN against VCM over the 6 to 9 MHz reset loop, and the sense part (0.38 to
0.41 fF) is about 17 nV/rtHz at the input times a noise gain of 41 over about 3 MHz. No fix yet: the
figure is reported, not bounded, but it is close to the 1 fF residual, and the noiseless transient runs
cannot show it. More input-pair transconductance or a narrower reset loop would lower it.

CMP late at ss_cold
-------------------
``cmp_hold`` counted 2 errors at ss_cold: within 2 mV of the trip point CMP settled 3.2 to 3.4 ns after the
strobe instead of within 2 ns (cmp_offset bench, schematic). Four causes added up. The StrongARM's turn-on
lifted the preamp outputs by 0.12 V through its input pair, which starved that pair at 1.08 V and -40 C and
reached the hold node as 1.4 mV of offset. The loaded NAND gave a 0.8 ns clock edge. The StrongARM
devices were at L 0.4 um. And a buffer on the latch added two gate delays. Fix, in the order tried, with the
worse direction's settling time at ss_cold: 200 fF MIM on each preamp output (3.37 to 2.67 ns), a tapered
clock driver ending in an inv_16 (2.40 ns), L 0.3 um in the StrongARM (2.25 ns), 1 um reset switches and
CMP taken from a copy of the latch's NOR gate (1.84 ns), and a doubled tail (1.69 ns). Doubling the tail
alone gave 3.14 ns and tying the StrongARM pair's well to its tail gained nothing; both were dropped. The
nominal offset at ff_hot rose from 0.08 to 0.98 mV with the preamp output capacitors, and the cause is not
found yet.

Cal transient stalled at clock falls
------------------------------------
With the new comparator, the cal run at tt and -1.5 pF stopped with "timestep too small" 0.6 ns after a
fall of CLK (at 2, 4, 8, 21 or 24 us, depending on the solver options) or during the supply ramp. Changing
xtrtol, itl4, rshunt, abstol, vntol or the KLU solver only moved the stop. The inv_16 clock driver and the
StrongARM's latch nodes had no wire load at all; that this is the cause is inferred from what fixed it, not
shown. Fix: estimated wire loads in the latch (10 fF on the StrongARM clock, 3 fF on
each latch node and on the tail). The run then completed, as did runs with a smaller driver or none.

Cal transient stalled on VDD
----------------------------
Even with the wire loads, the full sign-off run stopped 3 of its 13 cal runs with "timestep too small":
at tt and 0 pF 0.6 ns after a fall of CLK, and at ss_cold and -1.5 and +1.5 pF at a rise of PHX. A 3 us
copy of the tt run with the SAR logic replaced by fixed codes stopped at the same point and named VDD as
the node in trouble. Cause: the channel had no capacitance of its own on VDD, so the bench's 1 Ohm supply
path alone fed every clock edge. Fix: 20 pF of MIM decoupling in the top level. The three runs then
completed, with residuals of -0.09 fF (tt, 0 pF), -0.12 fF (ss_cold, -1.5 pF) and -0.09 fF (ss_cold,
+1.5 pF) from the cal bench on the schematic. The diagnosis below showed later that VDD was only the
first node that ngspice tests for NaN, so this was not the cause either. The decoupling stays, as any
real supply has it.

Cal runs stopped on a NaN Newton iterate
----------------------------------------
The two fixes above moved the stops but did not end them: in every full sign-off run one to three cal runs
still stopped with "timestep too small, cause unrecorded", a different set after every circuit change.
The cause was found with a copy of ngspice 45 built from its release sources with the installed binary's
build options (its ``--enable-predictor`` among them), which reproduced the installed binary's stop at
tt and +1.5 pF. That copy was instrumented to print every Newton iterate that leaves the rails and every
OSDI instance that loads a value that is not finite. It was used for this diagnosis only and is not part of
the project.

What happens is the same at every stop. A step of about 1 ns is tried across a switching cascade: at tt
and +1.5 pF the 0.8 ns step from 15.0006 us as CLK falls through the input buffer's threshold, which
carries the strobe, the StrongARM's clock driver, the latch, CMP and its buffer; at tt and +0.6 pF (in a
later version of the deck) the 1.1 ns step in which the third delay tap switches PHX and SCK. Newton's
iterates leave the rails within a few iterations (the StrongARM tail at 25 V, a latch node at 1.3 kV, an
XOR node in the coarse block at 39 kV, then CMP at 8 MV), and PSP103 returns NaN from its junction
exponentials. PSP103 as compiled in the kit has no voltage limiting, so nothing holds the first runaway.
ngspice then cuts the step and starts the next attempt from that last iterate, not from the last accepted
time point. Built-in SPICE devices would predict their own bias from their stored states at that point,
but the OSDI devices read the iterate itself, so every retry loads NaN and the step shrinks to the
minimum. Hence the stop with no trouble node, and hence why no smaller step or other solver option helped.
The same release sources built without ``--enable-predictor`` completed this run, which is why the stops
move with any change to the deck: they depend on whether one trial step happens to span a cascade.

The cause lies in the simulator and the compiled model, and no change to the circuit removes it: any
switching cascade can start a runaway in a large enough step. The cal bench now keeps the steps small
where the cascades are, which works round the simulator.

- Every edge of CLK is written as four straight pieces (the same waveform as a pulse), and a source that
  drives only its own resistor puts a breakpoint every 1 ns for 60 ns after each clock edge. That covers
  every phase edge, code change and strobe at every corner (3 td is 45 ns at ss_cold). A breakpoint
  restarts the step at a tenth of the gap, so steps in those windows stay near 0.4 ns or shorter.
- The SCK and CMP pins carry the inputs they drive (20 and 10 fF). Both were among the first nodes to run
  away, with no capacitance but their drivers' junctions.
- The clock starts once the supply ramp is over. A run at ss_cold and 0 pF stopped at 0.71 us, 210 ns
  after the first clock edge, with VDD near 0.77 V on its ramp and outside the guard's windows.

Without the guard, 2 of the 13 runs of the sign-off set stopped (tt at -0.6 and +0.6 pF, at a PHX rise).
With it, those two completed, but a run at ss_cold and -1.5 pF then stopped on a 0.41 ns step at PHR's
rise, and with the pin loads added, the run at ss_cold and 0 pF stopped in the supply ramp. A 3 fF wire
load on the comparator's spare NOR output, which ran away first in that ss_cold run, was tried as well and
taken back: it changed the comparator for every bench, and the sign-off run then lost stab and noise at
tt (their transient operating point stopped) and one cmp_offset sample (a stop in its supply ramp).

With the guard, the pin loads and the later clock, all 13 runs completed in signoff sim and again in the
sign-off run of ``.ci/run`` on a clean clone, and so did six more runs at tt at -1.2, -0.9, -0.3, +0.3,
+0.9 and +1.2 pF (schematic, 2026-12-23). Small steps make a runaway rarer, not impossible, so a stop can
come back with any change to the circuit or the deck. The guard costs about 15 % more CPU time (5.3
against 4.6 minutes a run at tt, each measured with six other runs sharing the cores). The bench also
saves only the nodes that it measures now (370 to 830 MB a run before) and releases the reset after two
resets at full supply instead of four clock cycles from the start of the ramp.

Cal run at its CPU budget
-------------------------
Before the changes above, a cal run at tt and +0.6 pF took 397 s of analysis time, with a few other jobs
on the machine: 141,830 Newton iterations over 27,333 accepted and 10,607 rejected time points, 90 % of
it in the device loads (ngspice's rusage, schematic). Most points fall in the first 40 ns after each
clock edge. Three ways to cut it were tried on that run.

- A maximum step of 20 ns instead of 5 ns saved 3 % of the iterations and moved the residual from -0.150
  to -0.132 fF, while ``in_settle`` rose from 1.6 to 4.1 uV. Not kept.
- reltol 1e-3 instead of 1e-4 halved the iterations (75,519), but moved the residual from -0.150 to
  +0.129 fF, so the solver's own error would be a quarter of the residual limit. Not kept.
- Saving only the measured nodes and releasing the reset 2 us earlier brought a run to about 4.6 minutes
  with six other runs sharing the cores. Kept.

The time-step guard then added about 15 %, so a run takes 5.0 minutes alone at tt and 5.5 minutes at
ss_cold (signoff sim, 2026-12-23), at or just over the 5 minute budget. It stays listed as open.

Stab operating point at slow, cold and high supply
--------------------------------------------------
Run at the crossing of ss devices, 1.32 V and -40 C (``make crossings``, schematic), the stab bench lost
both modes: its sense-mode operating point is the end of a transient from power-up (``optran``), and that
transient stopped at once with "timestep too small", because every supply stepped to full value at zero
time. Fix: ``optran`` ramps the supplies over its first 1 us, in the stab and noise benches alike. The
phase margin there is then 113.8 degrees, and the three sign-off corners read as before (107.0 to 116.7
degrees).

Span run stopped at a clock fall
--------------------------------
At ff devices with slow passives (1.32 V, 85 C) the span bench stopped 0.6 ns into a clock fall at
7.0006 us, the same Newton runaway across the strobe cascade that stopped the cal runs. The span bench
had no time-step guard. Fix: the guard moved into its own include, which the cal, retrim and span benches
share, since all three put their clock edges on whole and half microseconds. The span runs at the five
crossings and the three sign-off corners then completed (schematic, 2026-12-23).

IN settling at slow, hot and low supply
---------------------------------------
At ss devices, 85 C and 1.08 V with slow passives (``make crossings``, cal at +0.6 pF, schematic), IN
moved 38 uV against the held VCM in the last 20 ns of one reset, against 12 uV, and 35 uV once the
comparator was extracted and the ladder widened. Read cycle by cycle, the
worst reset is the one after the SIGN decision, where the coarse code first changes: IN starts that reset
about 4 mV further out and settles with a time constant of about 50 ns (against about 23 ns at tt), so it
has not finished within the 430 ns that remain. In the fine decisions IN moves 1.0 to 1.6 uV. The residual
there is +0.05 fF, and -0.11 fF in the later run. Not mended, and listed with its figure, since the fix (more amplifier current in reset)
moves every bench of the channel.

Comparator layout
-----------------
The first drawn comparator met DRC and LVS but showed several milli-volts of systematic offset, each from
a wire that the schematic does not have (cmp_offset at tt on the extracted layout, no mismatch). The clock
track saclkn ran beside lb only (2.15 fF against 0.47 fF on la), which left about 6 mV at the input; it now
runs between the la and lb tracks at equal length (2.43 and 2.22 fF). The hold's gate lane ran over the
dummy's hold column (0.31 fF to hold, -1.33 mV); hold is now joined just under the switch, with holdg and
holdgb at about 0.1 fF each (+0.23 mV). INP and hold lanes ran side by side (10.8 fF); a VSS lane between
them brings that to 0.41 fF. The hold capacitor's top plate sat next to the preamp's load capacitors and
was moved apart.

Kit and tool traps met on the way: the rppd generator's default vias left Metal2 pads below M2.d, so the
script draws its own contacts; Magic writes rppd without EXTBlock, which the script adds as a mask hint
on the top cell; the well ties of the input pair had to run up both sides to meet LU.a; a port label of
zero size gave no pin shape in the GDS; and Magic exits 0 when its script stops, so ``make layout`` checks
that the GDS was written.

Fine ladder DNL in mismatch samples
-----------------------------------
With rppd units of 0.5 um by 384 um (200 kOhm), the largest DNL at a major transition was 1.94 LSB in 30
mismatch samples at tt, five of them over 1 LSB (weights, schematic): such units match to about 0.15 %,
too poorly for the MSB. Three ways were tried (weights with 30 samples at tt, span at ss_cold and ff_hot,
schematic, 2026-12-23):

- Every unit 1 um wide and 759 um long, at the same 200 kOhm: 0.945 LSB, but a unit's RC grows with the
  square of its length, so the ladder took 463 ns to reach 99.9 % at tt (239 ns before) and one end of
  the span lost 1.6 fF at ss_cold. Not kept.
- Only the four upper bits' units at 1 um by 759 um, with the series units lengthened by half a driver's
  resistance: 0.815 LSB, still 415 ns to settle. Not kept.
- Every unit 2 um wide at the same 384 um (50 kOhm), drivers four times wider and series units 0.25 um
  longer: 0.62 LSB worst of 30 at tt, nominal DNL 0.005 to 0.030 LSB, and 99.9 % in 114 ns. Kept. It costs
  about 13 uA and about 26,000 um2 of resistor.

Lowest OUT in PHX
-----------------
The span bench's lowest OUT while PHX is high reads 0.027 V at ss_cold against the project's 0.25 V. The
dip was first taken for the ladder lagging the sensor, but it comes as deep at code 512, where the ladder
does not move. At PHX's rise the sensor drivers pull about 0.7 pC through each excitation rail, which is
4 kOhm behind 20 fF, so VEXL rises by 0.15 V for about 20 ns; the idle coarse plates (3.15 pF) sit on
VEXL and carry that onto IN, and OUT is driven to the rail. Three attempts (span at ss_cold and tt,
schematic, 2026-12-23):

- 10 pF of MIM on each rail: 0.060 V at ss_cold. Larger capacitors would slow the rails' recovery before
  the strobe. Not kept.
- The sensor drivers on an excitation string of their own: 0.229 V at ss_cold, 0.283 V at tt. The dip is
  gone; what is left at ss_cold is the test cycle's own step of about -0.09 V below the reset level.
- That string with the reset level raised to 0.35 VDD: 0.284 V at ss_cold, 0.343 V at tt and 0.384 V at
  ff_hot, with the span unchanged. It adds 42 uA, and the higher level raises the resistance of the NMOS
  reset and hold switches at ss_cold, so it has to be run through the cal, stab, noise and comparator
  benches before it goes in.

The third attempt was then reviewed as a change of the plan ("Review of the sensor string and the 0.35 VDD
reset level") and not taken in. The reviewer's copy confirmed the span bench's figures and every other
row it ran, but found that OUT still falls to 0.137 V in every fine decision of a cal run at ff_hot and
-1.5 pF, because the 1.5 pF of active coarse plates settles faster than the unequal sensor halves behind
their 2 kOhm, so the row's purpose is not met at the ends of the mismatch range either way. The residual
keeps its charge there (-0.23 fF). Matching the edge rates of the sensor and plate drivers is the next
step, and it needs its own full run.

The second attempt, the sensor string alone at the 0.3 VDD reset level, was later taken in for the gain
stage's settling ("Gain stage settling to the strobe") and reviewed with the two-stage OTA ("Review of the
sensor string and the two-stage OTA"). With it the lowest OUT is 0.227 V at ss_cold (span, signoff sim,
schematic with the extracted comparator, 2026-12-24), and that is the settled level of the span bench's
high test cycle rather than a dip at PHX's rise.

Span runs stopping after ladder changes
---------------------------------------
While the ladder was being changed, span runs at ss_cold stopped on the same NaN runaway: at 2.0 and
4.55 us without the time-step guard, and with it, once, at 7.0155 us, after the last strobe. A stop is a
lost run, whatever its time. With the kept ladder and the bench shortened by two cycles to save CPU time
(it now ends at 5.3 us), the span runs at tt and ss_cold completed (signoff sim, 2026-12-23).

Planted Coff fault stopped in the supply ramp
---------------------------------------------
The first sign-off run with the Coff fault planted (Coff written as 120 fF) lost the span run at tt: it
stopped at 0.449 us, in the supply ramp, on the same Newton runaway, so the fault check saw an error and
not a failing row, and failed. The time-step guard starts at the first clock edge and left the ramp
bare. Fix: the span bench adds 1 ns breakpoints through the ramp from a pulse source limited to 500
periods. With it the faulted span runs completed at the three corners with 28.2 to 39.6 fF of span, and
the unfaulted ones read the same figures as before to four digits (signoff sim, 2026-12-23).

Coarse charges read off by 4 fC
-------------------------------
The first charge bench integrated each summing node's source current with ``meas integ`` and read
-3.7 fC at coarse code 0 with SIGN low and +8.3 fC with SIGN high, although no plate moves at code 0 and
the rails end where they started. The trapezoid of the measure over the plates' large switching currents
does not match the simulator's own integration. Fix: each source's current is integrated by the simulator
on a 1 pF capacitor (a current-controlled source), and the charge is read as that node's change. Code 0
then reads 0 fC and one unit 40.0 fC at tt, which is 50 fF times the 0.8 V excitation (charge bench,
schematic, 2026-12-23).

Model agreement of 0.87 fF from a noise that was meant to be off
----------------------------------------------------------------
The first model bench at tt read a model residual of +0.753 fF against the transistors' -0.115 fF. The
agreement run passes +noise_af=0 after the parameters, but vvp takes the first of two equal plusargs, so
the model kept the 891 aF of decision noise from the noise bench. Fix: the model bench replaces a
parameter instead of appending a second one. The same run then gives -0.161 fF (model, tt, +0.6 pF).

Charge gain of the noise bench
------------------------------
The model took its feedback capacitance from the noise bench's AC charge gain, 4.30 mV per fC at tt
(232.8 fF), while the test cycle of the cal bench at the same corner moved OUT by 5.21 mV per fC (192 fF).
The noise bench's sense operating point left OUT about 0.22 V above its reset level, and the input pair at
6.5 uA a side instead of 12 uA. The cause is ngspice's optran: at the end of its transient a plain current
source stands at an arbitrary fraction of its value (half of it at 3.5 us with a 1 us ramp, none at 2 us,
all of it at 3 us, in a deck of one current source and one resistor), so the channel's bias was at half
current and OUT was not in regulation. The stab bench took its sense margin at the same operating point.
Both benches now take the bias current as an F-source copy of the current in a voltage source and a 100
kOhm resistor (noiseless), which ramps as the voltage sources do. The sense point then has the pair at
12.0 uA, OUT 3.6 mV from the held level, and an AC gain of 4.19 mV/fF against 4.14 mV/fF from a transient
test cycle in the same deck (noise, tt, schematic with the extracted comparator). The model now takes the
test cycle's gain. With the bias fixed the stab bench reads 114.5 degrees in sense and 111.0 degrees in
reset at tt (clean-clone sign-off run).

Noise estimate counted charge that is not frozen
------------------------------------------------
The first noise estimate integrated V(IN) minus V(VCM) in reset times the input capacitance, and OUT in
sense, and added the two in power. Three things were wrong with it. Noise on the excitation rails, the
electrodes and the ladder moves IN through the capacitors without moving any charge onto IN, yet counted
as frozen charge. Slow noise sits in both samples of a decision and cancels, which the sum ignored. And
the bias noise of the bench's own reference resistor reached the amplifier once the bias became a copy of
it. The reset part now integrates the charge that the reset's opening freezes (IN against VCM over the
input capacitance, less what the plates and electrodes carry behind it, plus the hold switch's own
noise), each source's two parts are combined with the double-sampling cross term, the reference resistor
is noiseless, and the strobe sees OUT through the preamp's 10 ns response. On the amplifier of that time
the estimate at tt fell from 891 aF to 605 aF before the strobe weighting (noise, schematic with the
extracted comparator).

Mirror degeneration raised the noise
------------------------------------
To cut the PMOS mirror's share, its two devices were given 100 kOhm rppd source resistors (0.2 V at
2 uA), with the cascode bias string lengthened by the same drop. The mirror's own share fell from 189 to
66 aF, but the estimate at tt rose from 552 to 610 aF: with about 10 uS of effective transconductance the
mirror's pole fell near 6 MHz, so the common noise of the sink bias line (its reference and replica
devices, 206 and 168 aF) was no longer cancelled at OUT. The degeneration was not taken in. The mirror's
share is cut by its current instead (2 uA).

Rail capacitors raised the noise
--------------------------------
4 pF of MIM on each excitation rail cut the rails' share of the estimate at tt from 143 to 123 aF, but the
reset part of the pair and the sinks above 10 MHz rose (154 to 173 aF and 114 to 131 aF), and the estimate
went from 552 to 560 aF. The capacitors were not taken in.

Larger VCM hold capacitor slowed the reset
------------------------------------------
With the 14 uA sinks of the next note, 8 pF in place of the 4 pF VCM hold capacitor cut the held VCM's share at tt from 151 to 81 aF and the
estimate to 520 to 528 aF at the three corners, but with the 2 uA cascode branch the cal run's IN check
read 31 uV at tt (limit 12 uV), against 1.9 uV with 4 pF: VCM dips by 0.7 mV in the reset after the SIGN
decision and recovers over 200 ns. Halving the VCM string's units (12.6 kOhm at the tap, 20 uA) to restore
the time constant still read 19 uV at tt and 29 uV at ss_cold (cal at +0.6 pF, schematic with the
extracted comparator). The hold capacitor stays at 4 pF. The same 8 pF with the old 6 uA branch read
10.4 uV and met the VCM drift row at tt (5.9 uV), which a later change of the branch could use.

Sinks at 14 uA slowed the reset after a SIGN change
---------------------------------------------------
The first way to a 2 uA cascode branch cut the folding sinks from 18 to 14 uA with the pair at 12 uA a
side. The estimate fell to 525, 511 and 546 aF at tt, ss_cold and ff_hot, but the most current that OUT
can source or sink fell with the sinks, and the reset after the SIGN decision (2.5 pC on IN) no longer
settled: the IN check read 20.6 uV at ss_cold and +0.6 pF (limit 12 uV) and 454 uV at ss devices, 85 C,
1.08 V with slow passives, where the design before read 35 uV (cal, schematic with the extracted
comparator). Sinks of 16 uA (4 uA branch) still read 67 uV at that crossing. The sinks then went back to
18 uA and the pair up to 16 uA a side, which leaves the same 2 uA branch and the same peak output current
as before. That read 4.6 uV at ss_cold and +0.6 pF and 216 uV at the crossing, but the clean-clone
sign-off run of it missed the IN check at tt and ff_hot wherever SIGN is 1: 14.6 to 22.7 uV at tt,
21.1 to 30.3 uV at ff_hot (cal, schematic with the extracted comparator). With 32 uA in the tail against
18 uA sinks, a railed decision pushes one folding node up by 14 uA, and the 2 uA branch brings the mirror
back slowly. The amplifier went back to 12 uA a side, 18 uA sinks and the 6 uA branch, and the decision
noise stays at 558 to 610 aF (noise budget in the datasheet).

Noise check below its estimate
------------------------------
``make noise-check`` (tt, 64 decisions, seeded noise currents across the pair, the sinks and the mirror,
sized from ``.noise``) measures the decision's scatter on transistors. Before the gain stage it read 327 aF
rms against 444 aF estimated for the same six sources. With the stage the decision is SOUT's step, and it
reads 325 aF against 415 aF (95 % band 343 to 488 aF), again a miss below the band. A diagnostic run with
the sources switched on only in the sense phase, and then only in the reset (20 decisions each, seed 11),
read 335 aF against 414 aF and 16.5 aF against 22.9 aF, and the two add up to the full run within
10 aF. So the frozen charge behaves as the budget says, and the whole shortfall is in the sense phase:
most likely in the estimate's reference sample, whose 138 aF above 10 MHz the switch's opening may not
take in full. That is not shown. Until it is, the residual sweep draws the estimate, the larger figure.

Noise budget counted a segment twice
------------------------------------
The budget split each spectrum at 10 MHz and 1 GHz by taking whole segments of the frequency grid. The
grid point that ngspice writes for 10 MHz is 10000000.000000015 Hz, so the segment that ends there fell on
both sides of the split, and the one at 1 GHz likewise. The estimate read 2.4 % high (586, 558 and 610 aF
instead of 572, 546 and 596 aF on the runs of ``make noise-budget``). The integral now clips a segment at a
bound and counts each part once, with a test whose bound lies between grid points. The clean-clone
sign-off run, the residual sweep and the noise check's record were made before the fix and carry the
higher figures.

Early reset end failed the IN settling row
------------------------------------------
The first form of the gain stage ended the charge amplifier's reset at an RC timer about 280 ns after it
began, so that the stage's reference at R + td came three sense time constants after the reset opened.
The cal run at tt (signoff sim, schematic with the extracted comparator) read 30 to 1022 uV on the IN
settling row: IN still decays with about 35 ns at the end of a 274 to 300 ns reset, and the reset after
the SIGN decision starts 0.23 V away. A wider reset switch (6 um) and a stiffer VCM string (3 kOhm units)
did not help enough (16 to 350 uV). The design review of that form found the same at every corner
("Review of the correlated-double-sampling gain stage"). Fix: the reset keeps its clock edges, and a
timer delays the stage's reference and PHX instead.

Cal runs stopped at the reference timer's trip
----------------------------------------------
The first cal runs with the reference timer stopped with "timestep too small" at ss_cold in all five
runs, each at R + 221 ns, where the trip opens the stage's switch and PHX rises, outside the time-step
guard's windows after the clock edges. Fix: the guard also keeps 1 ns breakpoints from 120 to 220 ns
after each rise, where the trip falls at every corner (139 to 176 ns).

Reference timer spread by its bias copy
---------------------------------------
The timer first took 2 uA from a 0.4 um wide NMOS copy of IBIAS. In a deck of the phases block with the
charge amplifier's bias it tripped 140 ns after the clock's rise at ff_hot and 221 ns at ss_cold, against
156 to 186 ns with an ideal 2 uA sink, so the narrow copy's current moved with the corner. Fix: a 1 um
copy (5 uA, the comparator's own size) and 1.2 pF. The trip now falls 133, 146 and 161 ns after the
reset opens at ff_hot, tt and ss_cold.

Gain stage gains 2.7, not 4
---------------------------
With Cs of 50 fF and Cfs of 12.5 fF the stage gained 2.5 to 2.8 in cal runs (test cycle), and its
open-loop gain was 24 to 29 dB in an AC deck of the stage alone at the three corners, whatever the
lengths (pair L of 0.5 to 2 um, mirror L of 1 to 4 um). SOUT rests at 0.3 VDD, so the mirror's output
device sits near 0.35 V, where its conductance stays near 1.5 uS at 5 uA. A cascoded load would leave SOUT
no room below its rest level. The stage is kept with this gain, Cfs went to 10 fF for about 3.2, and the
cal and readout benches take the gain from their own test cycles.

Fix, taken later: a second stage. An NMOS common-source stage (21 uA) after the five-transistor stage,
with a 183 fF Miller capacitor and a 23 kOhm rppd nulling resistor, gives 54 to 55 dB, so Cfs of 12.6 fF
gives a gain of 4 and SOUT stays linear over 15 to 20 fF each way (stage bench, three corners).

Decision noise with the gain stage
----------------------------------
The stage's reference takes out the charge that the reset freezes on IN and the held VCM's sample (485 aF
in full at tt, 31 aF left after the reference), but the decision noise fell only from 572 to 531 aF at tt
(noise bench, schematic with the extracted comparator). The reference samples OUT's sense noise a second
time, through Cs alone, so its wideband part is not filtered as the strobe's is by the stage and the
preamp: the reference part is 433 aF against 381 aF for the strobe, and only the part below a few MHz
cancels between the two. Three attempts, each with the noise bench at tt (and the other corners where
given):

- Cs 50 fF and Cfs 12.5 fF, stage gain 2.6 to 2.8: 531, 504 and 576 aF at tt, ss_cold and ff_hot.
- Cfs 10 fF, stage gain 3.1 to 3.3, which divides the stage's and the comparator's shares further: 529, 502
  and 576 aF.
- A 100 kOhm rppd ahead of Cs (5 ns with 50 fF) to limit the reference's bandwidth: 531 aF at tt, since
  the resistor's own kT/C on Cs, taken at both samples, adds about what it removes.

The 450 aF aimed at would need less of OUT's wideband noise, that is more capacitance at OUT with more
transconductance to keep the sense time constant, which the timing budget holds near 45 ns. The design
keeps Cfs at 10 fF and no resistor, and the row stays open with its figures.

Gain stage settling to the strobe
---------------------------------
The stage bench's settling row (SOUT's movement in the last 50 ns before the strobe with a 10 fF step,
input-referred) read 232 to 663 aF against the project's 20 aF, 155 to 626 aF of it in a balanced cycle.
Three attempts (stage bench, signoff sim, schematic with the extracted comparator, 2026-12-24, but for
the first, which is read from a copy of the stage deck that writes a raw file, run with ngspice):

- The sensor drivers on an excitation string of their own. OUT's swing at PHX's rise fell from about
  315 mV to 35 mV at tt, and the balanced cycle's movement from 289 to 14 aF at tt (25 and 35 aF at
  ss_cold and ff_hot, five-transistor OTA, taken at 13.5 mV/fF). Kept.
- The two-stage OTA closes its amplifying loop at only 6.5 MHz (feedback factor about 0.14), a time
  constant of about 24 ns against OUT's 46 ns, so SOUT's tail comes out about twice OUT's (53 to 55 aF
  at tt and ff_hot). Switching 133 of its 183 fF of Miller capacitance out after the reference raised
  the crossing to 22 MHz (phase margin 78 to 86 degrees) and brought the row to 26, 43 and 41 aF at tt,
  ss_cold and ff_hot, but the faster stage passes more of OUT's wideband noise to the strobe: the
  decision noise rose from 536 to 564 aF at tt (noise bench). Not kept.
- Half of that, 90 fF fixed and 310 fF switched in with the reset (13 MHz amplifying, 26 MHz in reset):
  30 aF and 553 aF of decision noise at tt. Not kept. More capacitance in reset alone (183 fF fixed and
  217 fF switched) left the noise at 534 aF and the row at 55 aF, so the noise comes with the
  amplifying bandwidth.

What is left is OUT's own settling: the sense time constant is about 46 ns at tt and ss_cold (OUT's decay
before the strobe, read from a raw file of the stage deck), the window from PHX to the strobe is the 6.9 to
8.4 time constants that the reference wait leaves, and at ff_hot OUT also creeps. The design keeps the slower
stage, because the decision noise sets the residual's spread, and the row stays open with its figures.

Time-step guard missed the timer's trip
---------------------------------------
The stage bench stopped with "timestep too small" at ss_cold 178 ns after a clock rise, where the
reference timer trips. The guard's window of 110 to 230 ns after the rise was placed after whole
microseconds, but the stage, span and noise check benches raise their clock on half microseconds, so
their trips ran with plain 5 ns steps. The same gap fits the planted Coff fault's span run that stopped at
ss_cold in a clean-clone sign-off run. Fix: every bench that includes the guard sets its clock's phase
(``guard_delay``), and the guard's source is delayed by it.

