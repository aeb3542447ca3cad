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
