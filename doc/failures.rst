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
