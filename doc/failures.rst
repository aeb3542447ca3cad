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
