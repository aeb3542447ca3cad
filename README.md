# wicaptrim

wicaptrim is the readout channel of a capacitive MEMS sensor on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 85 C). At start-up it measures the mismatch between the two sensor halves and cancels it to
within 1 fF: a sign-steered 6-bit MIM array takes out the coarse part in steps of about 50 fF, and a
10-bit R-2R ladder of rppd resistors trims the rest in the charge domain, in steps of about 0.14 fF, well
below the smallest MIM capacitor. A SystemVerilog SAR runs the search from a 1 MHz clock and is done at the
19th clock edge after reset. A correlated-double-sampling gain stage between the charge amplifier and the
comparator takes its reference after the amplifier's reset has opened and settled, so the charge that the
reset freezes and the held VCM's noise cancel in the decision. After DONE its output SOUT is the channel's
readout.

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
       +--[chargeamp: folded cascode, Cf 160 fF]--OUT--[cdsstage: Cs 50 fF, Cfs 10 fF]--SOUT--+
                                                 |                                            |
                 phases (kit cells, reference timer):       [comparator: hold, preamp, StrongARM]
                 PHR, PHS, PHX, STB, SCK <-- CLK             SOUT is also the readout after DONE
```

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone with an empty HOME on
2026-12-23 (commit "Charge amplifier back to 18 uA sinks and a 6 uA branch: the 2 uA branch left the reset
after a SIGN change unsettled at tt and ff_hot"), which ended SIGNOFF PASS for the comparator and SIGNOFF
OPEN for the channel, with exit 0 and all five planted faults caught. The comparator is drawn: its own
rows come from its extracted layout, and every channel bench simulates that extraction with the other
blocks on their schematics. The model's figures come from the model with parameters from those benches at
the same corner. All 20 cal runs and the three cal runs of the model bench completed. `signoff/pending`
lists every row that is not met, with its figure.

| Figure | Specification | Measured | Bench, corners | Status |
|---|---|---|---|---|
| Residual offset after trim | within ±1 fF | -0.303 to -0.021 fF | cal, tt at five mismatches, ss_cold and ff_hot at -1.5, +0.6, +1.5 pF | met |
| Residual offset, stretch | within ±0.5 fF | -0.303 to -0.021 fF | cal, as above | met (stretch) |
| Residual with mismatch in every block | within ±1 fF (own row) | -0.343 to -0.193 fF | cal, tt, +0.6 pF, three samples | met |
| Residual with mismatch, outer corners | within ±1 fF (own row) | -0.565 to +0.065 fF | cal, ss_cold and ff_hot, +0.6 pF, two samples each | met |
| Clock cycles to DONE | 20 or fewer | 19 | cal, as above | met |
| Supply current during calibration | 300 uA or less | 156.1 to 157.9 uA | cal, tt at five mismatches | met |
| Offset before trim (reported) | none | 0.96 to 1.20 fF | cal, three corners at 0 pF | printed |
| Fine-trim span, each end from midscale | 60 fF or more | 64.8 to 79.1 fF | span, three corners | met |
| Mean fine step | 0.3 fF or less | 0.127 to 0.155 fF | span, three corners | met |
| Comparator offset sigma, extracted layout | 2 mV or less | 0.98 (tt) and 0.76 mV (ss_cold) | cmp_offset, 30 samples each, signoff/comparator.toml | met |
| Comparator offset sigma, stretch | 1 mV or less | 0.98 mV | cmp_offset | met (stretch) |
| Comparator DRC and LVS | zero errors, match | zero errors, match (3,684 um2, 171 fF of wiring) | signoff/comparator.toml | met |
| Charge amplifier phase margin | 60 degrees or more | 106.2 to 119.2 degrees | stab, sense and reset, three corners (sense point at full bias) | met |
| Input-referred noise of one decision (estimate from .noise) | none (330 aF stretch, own row) | 558 to 610 aF rms as printed (546 to 596 aF after the budget's integration fix) | noise, source by source, three corners | printed, stretch missed |
| IN settling before the hold opens | 12 uV or less | 0.53 to 4.11 uV | cal | met |
| Held VCM change across PHX | 10 uV or less | 5.4 to 72.4 uV (72.4 uV at ff_hot) | cal | missed, open |
| Lowest OUT in PHX, span bench | 0.25 V or more | 0.027 V | span, ss_cold | missed, open |
| CMP held between strobes | 0 errors | 0 | cmp_timing, three corners | met |
| Fine ladder DNL at major transitions | 1 LSB or less | 0.005 to 0.030 LSB | weights, three corners | met |
| Fine ladder DNL, 30 mismatch samples | 1 LSB or less | 0.62 LSB | weights, tt | met |
| Model against transistors | 0.3 fF or less | 0.015 to 0.046 fF | model, one cal at +0.6 pF and the block benches at each corner | met |
| Model's fine-trim span, each end | 60 fF or more (own row) | 64.8 to 79.1 fF | model_span, three corners | met |
| SAR bench around the model | 0 failures, 50 checks or more | 0 failures in 959 checks | sar (Icarus), design values | met |
| Reset test | 0 unknown outputs | 0 | reset (Icarus) | met |
| Stock OpenROAD flow of the SAR logic | 0 violations, no negative slack | 0 violations, setup slack 12.87 ns, hold slack 0.116 ns | flow, slow and fast corners, 5 % derate | met |
| Planted faults | each caught | Coff at half size (twice), preamp inputs swapped, centroid wiring swapped, fine keep condition inverted | span and model_span, cmp_timing, lvs, sar | caught |

Five faults are planted by the sign-off run, each a patch in `tests/faults/` applied to a copy of the
project: Coff written as 120 fF, which must fail the fine span on transistors (span bench) and, as a second
entry, the model's span (model_span bench); the preamp's inputs swapped in the schematic and the layout
script alike, which keeps LVS matching and must fail the CMP check of the cmp_timing bench; the
common-centroid cross wiring swapped in the layout script alone, which must fail LVS; and the fine SAR's
keep condition inverted in the RTL, which must fail the sar bench.

The model takes its parameters from block benches run at the same corner in the same sign-off run: the
charge bench (electrode steps, each coarse bit's charge for both SIGN levels, and Coff), the ladder bench
(all 1024 codes), the noise bench (charge gain and decision noise) and cmp_offset (the trip point). The
model bench then runs one transistor cal and the model at the same mismatch, with the nominal trip point
and no noise, and prints the magnitude of the difference of the two residuals.

The decision noise is not seen by the transient runs, whose devices are silent. The noise bench estimates
it source by source from two `.noise` runs, one for the charge that the reset's opening freezes on IN and
one for OUT at the strobe, combined with the double sampling of the two and referred by the gain of a
transient test cycle (datasheet, "Decision noise"). It is 546 to 596 aF rms (`make noise-budget` runs,
schematic with the extracted comparator), close to the ±1 fF residual, and it is the largest known risk
of the design. Cutting the amplifier's cascode branch lowered it to about 500 to 550 aF but left the
reset after a SIGN change unsettled, so it was not kept. `make noise-check` measures the same decision on
transistors with seeded noise currents, and `make sweep` draws the larger of the two in every decision
of the model.

The cal runs used to stop at random in ngspice ("timestep too small, cause unrecorded"). The cause is a
Newton runaway across a switching cascade, which PSP103 turns into NaN and from which ngspice does not
recover (Design failures, "Cal runs stopped on a NaN Newton iterate"). The cal, retrim and span benches
keep their time steps short after every clock edge to avoid it, and the span bench through the supply
ramp as well. That makes a stop rarer, not impossible, so a change to the circuit or to a bench must be
followed by a full sign-off run and the recorded sweeps.

CPU time of one run of each bench on this machine. The cal, span, cmp_timing, weights, model_span, flow and
logic lines are from the clean-clone run of commit "Docs from the clean-clone run with the model and the
logic" (each run with seven to ten others sharing the eight cores, about 1.8 times slower than alone); the
noise, stab and model lines changed with the noise bench and are the wall times of `signoff sim` runs of
this design with other runs sharing the machine:

| Bench | Runs in CI | Time of one run | Sum |
|---|---|---|---|
| cal (23.8 us of the whole channel with the SAR) | 20 | 370 to 500 s (330 to 340 s alone at tt) | 150 min |
| cmp_offset (one mismatch sample, 8 transients of 655 ns), in signoff/comparator.toml only | 60 | 29 to 90 s | 40 min |
| span (three runs of 5.3 us) | 3, and 3 in the Coff fault | 236 to 247 s | 12 min, and 12 min |
| cmp_timing | 3, and 3 in the preamp fault | 81 to 89 s | 4 min, and 4 min |
| noise (three .noise runs with every source kept, two test cycles, the budget script) | 3 | 95 to 175 s | 7 min |
| stab (sense operating point with 1 ns steps) | 3 | 100 to 120 s | 6 min |
| weights | 33 | 3 to 5 s | 2 min |
| model (one cal and the charge, ladder, noise and cmp_offset benches beside it) | 3 | about 540 s | 27 min |
| model_span (charge and ladder benches, then the model) | 3, and 3 in the Coff fault | 65 to 91 s | 4 min, and 4 min |
| flow (ORFS on two cores, then timing at both corners) | 1 | 142 s | 2 min |
| sar, reset (Icarus) | 1 each, and sar in the logic fault | under 1 s | |

The comparator's offset samples now run only in its own configuration, which saves 60 samples, and the
second residual row with mismatch adds four cal runs at ss_cold and ff_hot. The START rerun and the 1 fF
case are recorded by `make cases` instead of running in CI. The whole of `.ci/run` took 51 min 40 s on 8
cores in the run named above, with `make noise-check` (three ngspice runs) and then `make sweep` sharing
the machine throughout, so that figure is not the idle time. The run before the noise bench changed took
29 min 27 s on an idle machine; the run named above needed 278 CPU-minutes against about 200 then, so
an idle run is expected near 35 minutes, over the 30 minutes that CI aims at (listed in `signoff/pending`).

## Using it

The project needs the `signoff` command on PATH, ngspice 45 with Verilator (for the SAR logic through
d_cosim), Icarus Verilog (the model, the SAR bench and the reset test), Magic (the comparator's layout),
Netgen and KLayout (which `signoff` runs for LVS and DRC), OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD and Yosys (the logic's flow), Tcl with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`. `make
plots` installs matplotlib from PyPI into `build/plotenv` (the version is pinned in
`scripts/plot_requirements.txt`). The layout picture in `doc/` is drawn by
`layout/comparator_png.py` with the klayout module of `$PYTHON_EXE`. `signoff` is the project's sign-off:
only a run that ends in SIGNOFF PASS is signed off. While any row or part is open, a full run ends in
SIGNOFF OPEN and prints what is open from `signoff/pending`.

| command | what it does |
|---|---|
| `make layout` | draws the comparator with Magic from `layout/comparator.tcl` into `build/layout/comparator.gds` |
| `make cal` | builds the SAR logic and the layout and runs the whole channel calibrating at typical at +0.6 pF; prints the codes, the residual and the cycle count, and exits non-zero only when the run stops or finds no DONE or residual |
| `make cal-sweep` | cal at typical at eleven mismatches from -1.5 to +1.5 pF, recorded in `doc/records/cal_sweep.md`, failures too |
| `make cases` | the search rerun by START after the mismatch moves from +1.5 to -0.6 pF, and a 1 fF mismatch, recorded in `doc/records/cases.md` |
| `make crossings` | each block's shortest bench at five crossings of the supply, temperature and process ranges, recorded in `doc/records/crossings.md` |
| `make dnl` | the model's fine trim at every code and corner, from the ladder and charge benches run there: DNL and INL in `doc/records/dnl.md` and `doc/records/dnl/`, and `doc/fine_dnl.png` |
| `make sweep` | 2000 mismatches from -1.5 to +1.5 pF and four outside the range through the model at each corner, twice with two seed pairs, each value with a comparator trip point drawn from that corner's 30 offset samples and every decision with the larger of the noise estimate and the noise check's scatter, recorded in `doc/records/sweep.md` and `doc/records/sweep/` |
| `make noise-budget` | the noise bench at the three corners, its budget by contributor recorded in `doc/records/noise_budget.md` |
| `make noise-check` | the decision noise on transistors at typical: seeded noise currents across the amplifier's main devices, sized from `.noise`, over 64 decisions at a fixed trim, against the estimate for the same sources, recorded in `doc/records/noise_check.md` |
| `make plots` | the datasheet's plots in `doc/`: OUT through the calibration of `make cal`, the fine DNL, the residual sweep and the comparator's layout |
| `make test` | the script tests, the SAR logic's d_cosim test, then `signoff run` on every configuration in `signoff/`, side by side |
| `.ci/run` | installs the packages, runs `make test` with an empty HOME and prints `signoff/pending` |

The recorded targets are outside CI, which has no time for them. The three transistor ones write their
records through `scripts/records.tcl`, with the run's date, its completion and the rows that `signoff sim`
judged, and the two model ones through `scripts/model_records.tcl`, with the command, the date, each
corner's parameters and any corner that failed. On
2026-12-23 (schematic with the extracted comparator) all eleven runs of `make cal-sweep` completed with
residuals of -0.197 to -0.074 fF in 19 cycles; `make cases` reran the search from START in 20 edges to a
residual of -0.139 fF and trimmed the 1 fF mismatch to -0.040 fF; and `make cal` on a clean clone with
an empty HOME exited 0 with a residual of -0.115 fF in 19 cycles (15 minutes, with other runs sharing the
machine). `make dnl` (model, schematic of the fine block) gave an LSB of 0.127 to 0.155 fF, a worst DNL of
0.030 LSB and a worst INL of 0.025 LSB, with 64.8 to 79.1 fF each way. `make sweep` (model, parameters from
the schematic with the extracted comparator, 2026-12-23) drew 2000 mismatches a corner with two seed pairs,
each with a trip point from its corner's 30 offset samples and the noise estimate in every decision
(586, 558 and 610 aF, the budget before its integration fix, 2.4 % above the corrected figures; the
larger against `make noise-check`, which measured 327 aF against 444 aF estimated for its sources and
missed its band). Every search took 19 cycles and all values outside the range raised SAT.
|mean| + 2.58 sigma, the 99 % point, is 1.48, 1.37 and 1.90 fF at tt, ss_cold and ff_hot (1.82, 1.90 and
2.35 fF in the previous 200-value record), and 0.82, 0.72 and 1.37 fF without the noise; 6.1, 4.3 and
14.4 % of the values end beyond ±1 fF (datasheet, "Residual spread").

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: chargeamp, coarse, fine, comparator, phases, and the top level wicaptrim |
| `layout/` | the comparator's Magic script and the KLayout script that draws its picture |
| `benches/` | ngspice decks (cal, retrim, span, cmp_offset, cmp_timing, stab, noise, weights, the model's charge and ladder benches, and the noise check's transient and sizing decks), the MEMS models and the time-step guard |
| `rtl/`, `sim/` | the SAR logic, its d_cosim wrapper and test deck, the SAR bench around the model, the reset test and their runner |
| `model/` | the real-number model of the channel, the runs that the model bench and the records make of it, and the model bench (`model.tcl`) |
| `flow/` | the OpenROAD configuration, SDC and script of the SAR logic |
| `scripts/` | the step measurement (`steps.tcl`) that the cal, retrim and span benches run on their waveforms, the noise budget (`noise_budget.tcl`) that the noise bench runs on its spectra, the noise check, the record writers and the plot script |
| `tests/` | the tests of the step script, the noise budget, the noise check and the record writer with their inputs, and the planted faults (`tests/faults/`) |
| `signoff/` | the two sign-off configurations (the channel and the drawn comparator), the locked limits and the list of open items |
| `sweeps/` | configurations outside CI for the crossings, the extra whole-channel cases, the model's parameters and the noise check |
| `doc/` | the datasheet, the design review, the design failures and the records of the sweeps |
