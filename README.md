# wicaptrim

wicaptrim is the readout channel of a capacitive MEMS sensor on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 85 C). At start-up it measures the mismatch between the two sensor halves and cancels it to
within 1 fF: a sign-steered 6-bit MIM array takes out the coarse part in steps of about 50 fF, and a
10-bit R-2R ladder of rppd resistors trims the rest in the charge domain, in steps of about 0.14 fF, well
below the smallest MIM capacitor. A SystemVerilog SAR runs the search from a 1 MHz clock and is done at the
19th clock edge after reset.

```
             VDD  IBIAS                         CLK  RST_N
              |     |                            |     |
        +-----+-----+------------------------+   |   +-+---------------+
 EXP <--| coarse: excitation rails, sensor   |   |   | wicaptrim_sar   |
 EXN <--| drivers, sign-steered 6-bit array  |<--+---| (SystemVerilog) |
        +-----------------+------------------+   |   | sign, coarse,   |
                          | top plates           |   | fine SAR        |
 IN ---+------------------+---------------+      |   +--+----------+---+
       |  fine: R-2R ladder, Coff 240 fF  |      |      | codes    ^ CMP
       |  charge-transfer bit drivers     |<-----+------+          |
       |                                         |                 |
       +--[chargeamp: PMOS folded cascode, Cf 160 fF, reset]--OUT--+--[comparator: hold,
                                                 |                      preamp, StrongARM]
                        phases (kit cells): PHR, PHX, STB, SCK <-- CLK
```

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone with an empty HOME on
2026-12-23 (commit "Comparator: take back the spare output's wire load"), all on the schematic. No block
is drawn yet and the real-number model is not built, so no figure comes from an extracted layout or from
the model. All 13 cal runs of that sign-off run completed. `signoff/pending` lists every row that is not
met, with its figure.

| Figure | Specification | Measured | Bench, corners | Status |
|---|---|---|---|---|
| Residual offset after trim | within ±1 fF | -0.277 to -0.054 fF | cal, tt at five mismatches, ss_cold and ff_hot at -1.5, +0.6, +1.5 pF | met |
| Residual offset, stretch | within ±0.5 fF | -0.277 to -0.054 fF | cal, as above | met (stretch) |
| Clock cycles to DONE | 20 or fewer | 19 | cal, as above | met |
| Supply current during calibration | 300 uA or less | 142.5 to 144.2 uA | cal, tt at five mismatches | met |
| Offset before trim (reported) | none | 0.79 to 1.10 fF | cal, three corners at 0 pF | printed |
| Fine-trim span, each end | 60 fF or more | 64.1 to 80.1 fF | span, three corners | met |
| Mean fine step | 0.3 fF or less | 0.127 to 0.155 fF | span, three corners | met |
| Comparator offset sigma | 2 mV or less | 1.49 (ss_cold) and 1.55 mV (tt) | cmp_offset, 30 samples each | met |
| Comparator offset sigma, stretch | 1 mV or less | 1.55 mV | cmp_offset | missed (stretch) |
| Charge amplifier phase margin | 60 degrees or more | 106.9 to 115.8 degrees | stab, sense and reset, three corners | met |
| Input-referred noise (estimate from .noise) | none | 849 to 903 aF rms | noise, three corners | printed |
| IN settling before the hold opens | 12 uV or less | 0.5 to 2.3 uV | cal | met |
| Held VCM change across PHX | 10 uV or less | 5.4 to 72 uV (72 uV at ff_hot) | cal | missed, open |
| Lowest OUT in PHX, span bench | 0.25 V or more | 0.026 V | span, ss_cold | missed, open |
| CMP held between strobes | 0 errors | 0 | cmp_timing, three corners | met |
| Fine ladder DNL at major transitions | 1 LSB or less | 0.20 to 0.23 LSB | weights, three corners | met |
| Fine ladder DNL, 30 mismatch samples | 1 LSB or less | 1.94 LSB | weights, tt | missed, open |
| Model against transistors, SAR bench, reset test, logic flow | see the specification | not built | | open |

The noise estimate of about 0.9 fF rms per decision is close to the ±1 fF residual and is not seen by
the transient runs, whose devices are silent. It is the largest known risk of the design.

The cal runs used to stop at random in ngspice ("timestep too small, cause unrecorded"). The cause is a
Newton runaway across a switching cascade, which PSP103 turns into NaN and from which ngspice does not
recover (Design failures, "Cal runs stopped on a NaN Newton iterate"). The cal bench keeps its time
steps short after every clock edge to avoid it. That makes a stop rarer, not impossible, so a change to
the circuit or to the cal deck must be followed by a full run of the 13 cal cases.

CPU time of one run of each bench on this machine:

| Bench | CPU time |
|---|---|
| cal (23.8 us of the whole channel with the SAR) | 5.0 min (tt) and 5.5 min (ss_cold) alone, 4.7 to 7.9 min with six or seven runs sharing the cores |
| span (two 7.3 us runs) | about 4.5 min |
| cmp_offset (one mismatch sample) | about 1.2 min |
| cmp_timing | about 2.2 min |
| stab | about 1 min |
| noise | about 1.3 min |
| weights | about 8 s |

The cal figures come from signoff sim on 2026-12-23, over several batches of runs, and a cal run is
still at or just over its 5 minute budget. The other figures are from an earlier sign-off run with
about eight runs sharing the eight cores, and those benches have not changed since. The whole of
`.ci/run` took 17 min 54 s on 8 cores in the run named above, against the 30 minutes that CI aims at.

## Using it

The project needs the `signoff` command on PATH, ngspice 45 with Verilator (for the SAR logic through
d_cosim), Tcl with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off:
only a run that ends in SIGNOFF PASS is signed off. While any row or part is open, a full run ends in
SIGNOFF OPEN and prints what is open from `signoff/pending`.

| command | what it does |
|---|---|
| `make cal` | builds the SAR logic and runs the whole channel calibrating at typical at +0.6 pF; prints the codes, the residual and the cycle count, and exits non-zero only when the run stops or finds no DONE or residual (on a clean clone with an empty HOME it exited 0 after 5 min on 2026-12-23, with a residual of -0.153 fF and 19 cycles) |
| `make test` | the step script's tests, the SAR logic's d_cosim test, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs the packages, runs `make test` with an empty HOME and prints `signoff/pending` |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: chargeamp, coarse, fine, comparator, phases, and the top level wicaptrim |
| `benches/` | ngspice decks (cal, span, cmp_offset, stab, noise, weights) and the MEMS model |
| `rtl/`, `sim/` | the SAR logic, its d_cosim wrapper and its test deck |
| `scripts/` | the step measurement (`steps.tcl`) that the cal and span benches run on their waveforms |
| `tests/` | the step script's tests and their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the datasheet, the design review and the design failures |
