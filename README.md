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
 EXP <--| coarse: excitation and sensor      |   |   | wicaptrim_sar   |
 EXN <--| strings, sign-steered 6-bit array  |<--+---| (SystemVerilog) |
        +-----------------+------------------+   |   | sign, coarse,   |
                          | top plates           |   | fine SAR        |
 IN ---+------------------+---------------+      |   +--+----------+---+
       |  fine: R-2R ladder, Coff 240 fF  |      |      | codes    ^ CMP
       |  charge-transfer bit drivers     |<-----+------+          |
       |                                         |                 |
       +--[chargeamp: folded cascode, Cf 160 fF]--OUT--[cdsstage: Cs 50 fF, Cfs 12.6 fF]--SOUT--+
                                                 |                                              |
                 phases (kit cells, reference timer):         [comparator: hold, preamp, StrongARM]
                 PHR, PHS, PHX, STB, SCK <-- CLK               SOUT is also the readout after DONE
```

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone with an empty HOME on
2026-12-24 of the commit "Datasheet: measured figures of the design as it ships, comparator offset stretch
missed", whose circuit is that of the commit with the sensor string and the two-stage OTA in the gain
stage. It ended exit 0: the comparator SIGNOFF PASS, the channel SIGNOFF OPEN with every missed row on the
pending list, and all four planted faults of the channel caught. The comparator is drawn: its own rows come
from its extracted layout, and every channel bench simulates that extraction with the other blocks on their
schematics. All 20 cal runs completed.

| Figure | Specification | Measured | Bench, corners | Status |
|---|---|---|---|---|
| Residual offset after trim | within ±1 fF | -0.210 to +0.022 fF | cal, tt at five mismatches, ss_cold and ff_hot at -1.5, +0.6, +1.5 pF | met |
| Residual with mismatch in every block | within ±1 fF (own row) | -0.159 to +0.136 fF (tt), -0.170 to +0.010 fF (ss_cold, ff_hot) | cal, +0.6 pF, 3 and 2+2 samples | met |
| Clock cycles to DONE | 20 or fewer | 19 | cal | met |
| Supply current during calibration | 300 uA or less | 246.4 to 248.5 uA | cal, tt at five mismatches | met |
| Offset before trim (reported) | none | -0.66 to -0.02 fF | cal, three corners at 0 pF | printed |
| Fine-trim span, each end from midscale | 60 fF or more | 64.8 to 79.1 fF | span, three corners | met |
| Mean fine step | 0.3 fF or less | 0.127 to 0.154 fF | span | met |
| Comparator offset sigma, extracted layout | 2 mV or less (1 mV stretch) | 1.56 mV (tt), 1.36 mV (ss_cold) | cmp_offset, 30 samples at tt and ss_cold | met (SIGNOFF PASS), stretch missed |
| Charge amplifier phase margin | 60 degrees or more | 97.7 to 105.6 degrees | stab, sense and reset, three corners | met |
| Gain stage phase margin, reset and amplifying | 60 degrees or more (own rows) | 70.9 to 81.3 and 94.1 to 98.9 degrees | stage_stab, three corners | met |
| Gain at SOUT | 12 to 22 mV/fF (own rows) | 14.62 to 17.70 (stage), 14.69 to 17.37 (readout) | stage, readout | met |
| Share of a step at the reset's opening in the decision | 10 % or less (own rows) | IN 2.9 to 5.6 %, held VCM 2.1 to 6.5 % | noise, three corners | met |
| Input-referred noise of one decision (estimate from .noise) | none (330 aF stretch) | 515 to 570 aF rms | noise | printed, stretch missed |
| SOUT movement in the last 50 ns before the strobe | 20 aF or less (own row) | 51 to 103 aF | stage | missed, open |
| Stage linear range, positive and negative steps | 10 fF or more (own rows) | 20 fF and 15 fF | stage | met |
| Recovery after a railed trial | 20 aF or less (own row) | 1.1 to 15.0 aF | stage | met |
| Readout linear range after calibration | 10 fF or more (own row) | 10 fF | readout, +0.6 pF | met |
| IN settling before the hold opens | 12 uV or less | 2.0 to 5.3 uV | cal | met |
| Held VCM change across PHX | 10 uV or less | 4.1 to 55.2 uV | cal, three corners at -1.5, +0.6, +1.5 pF | missed, open |
| Lowest OUT in PHX, span bench | 0.25 V or more | 0.227 V (ss_cold), 0.279 and 0.341 V | span | missed at ss_cold, open |
| CMP held between strobes | 0 errors | 0 | cmp_timing | met |
| Fine ladder DNL, nominal and 30 samples | 1 LSB or less | 0.005 to 0.030 and 0.62 LSB | weights | met |
| Model against transistors | 0.3 fF or less | 0.073 to 0.120 fF | model, three corners | met |
| Model's fine-trim span | 60 fF or more (own row) | 64.8 to 79.1 fF | model_span | met |
| SAR bench, reset test, OpenROAD flow | as before | 0 failures in 959 checks, 0 unknowns, 0 violations, slack 12.87 / 0.116 ns | sar, reset, flow | met |
| Planted faults | each caught | 4 of 4 | faults | met |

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
it source by source from `.noise` runs: SOUT at the strobe, the charge that the gain stage freezes at its
reference, and the charge that the amplifier's reset freezes on IN, weighted by the share of it that the
reference leaves (datasheet, "Decision noise"). It is 515 to 570 aF rms (`make noise-budget`, schematic
with the extracted comparator, 2026-12-24), against 546 to 596 aF before the gain stage: the stage takes
out the frozen charge but samples OUT's wideband sense noise twice. It remains the largest known risk of
the design. `make noise-check` measures the same decision on transistors with seeded noise currents (323
aF against 414 aF estimated for its sources, a miss below its band), and `make sweep` draws the larger of
the two in every decision of the model.

The cal runs used to stop at random in ngspice ("timestep too small, cause unrecorded"). The cause is a
Newton runaway across a switching cascade, which PSP103 turns into NaN and from which ngspice does not
recover (Design failures, "Cal runs stopped on a NaN Newton iterate"). The channel benches keep their
time steps short after every clock edge and around the reference timer's trip, each at its own clock
phase, to avoid it, and the span and stage benches through the supply ramp as well. That makes a stop rarer, not impossible, so a change to the circuit or to a bench must be
followed by a full sign-off run and the recorded sweeps.

Wall time of one run of each bench in the clean-clone sign-off run named above (eight runs of the channel
and two of the comparator sharing the eight cores, read from the run folders' file times):

| Bench | Runs in CI | Time of one run | Sum |
|---|---|---|---|
| cal (23.8 us of the whole channel with the SAR) | 20 | 607 to 795 s | 235 min |
| readout (31.8 us, the cal run with eight signal cycles) | 3 | 887 to 1127 s | 52 min |
| model (one cal and the block benches beside it) | 3 | 930 to 964 s | 47 min |
| noise (four .noise runs, two sense points, five clocked cycles, the budget script) | 3 | 668 to 747 s | 35 min |
| stage (two runs, 23 cycles of the channel at fixed codes) | 3 | 586 to 609 s | 30 min |
| span | 3, and 3 in the Coff fault | 371 to 413 s, and 299 to 314 s | 19 min, and 15 min |
| stab, stage_stab, cmp_timing | 3 each | 127 to 135 s, 97 to 158 s, 107 to 151 s | 18 min |
| cmp_offset, in signoff/comparator.toml only | 60 | 42 to 137 s | 65 min |

The whole of `.ci/run` took 70 min 49 s of wall time on 8 cores (user CPU time not measured), over the 30
minutes that CI aims at (listed in `signoff/pending`). The cal runs are the most of it: 235 of the channel's
bench minutes, 10 to 13 minutes each with eight sharing the cores, and 8.6 minutes for the cal of the model
bench at tt and +0.6 pF run by `signoff sim` with only the four block benches of that bench beside it
(2026-12-24), against the 5 minutes aimed at for one cal run.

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
2026-12-23, before the gain stage and not rerun since (schematic with the extracted comparator), all eleven runs of `make cal-sweep` completed with
residuals of -0.197 to -0.074 fF in 19 cycles; `make cases` reran the search from START in 20 edges to a
residual of -0.139 fF and trimmed the 1 fF mismatch to -0.040 fF; and `make cal` on a clean clone with
an empty HOME exited 0 with a residual of -0.115 fF in 19 cycles (15 minutes, with other runs sharing the
machine). `make dnl` (model, schematic of the fine block, run on 2026-12-23 with the gain stage in place, not rerun after the sensor string and the two-stage OTA, which leave the fine block unchanged) gave an LSB of 0.127 to 0.155 fF, a worst DNL of
0.030 LSB and a worst INL of 0.025 LSB, with 64.8 to 79.1 fF each way. `make sweep` (model, parameters from the schematic with the extracted comparator, 2026-12-24, with the
sensor string and the two-stage OTA) drew 2000 mismatches a corner with two seed pairs, each with a trip
point from its corner's 30 offset samples and the noise estimate in every decision (535, 515 and 570 aF,
the larger against `make noise-check`). Every search took 19 cycles and all values outside the range
raised SAT. |mean| + 2.58 sigma, the 99 % point, is 1.13, 1.10 and 1.16 fF at tt, ss_cold and ff_hot
(1.48, 1.37 and 1.90 fF before the stage), and 0.34, 0.35 and 0.37 fF without the noise; 2.3, 1.9 and
2.8 % of the values end beyond ±1 fF (datasheet, "Residual spread"). That record was made by the
target's two steps run one after the other by hand, the parameter runs during `make noise-check` and the
record step after it, so that the record reads the new noise check.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: chargeamp, cdsstage (the gain stage), coarse, fine, comparator, phases, and the top level wicaptrim |
| `layout/` | the comparator's Magic script and the KLayout script that draws its picture |
| `benches/` | ngspice decks (cal, retrim, readout, span, stage, stage_stab, cmp_offset, cmp_timing, stab, noise, weights, the model's charge and ladder benches, and the noise check's transient and sizing decks), the MEMS models and the time-step guard |
| `rtl/`, `sim/` | the SAR logic, its d_cosim wrapper and test deck, the SAR bench around the model, the reset test and their runner |
| `model/` | the real-number model of the channel, the runs that the model bench and the records make of it, and the model bench (`model.tcl`) |
| `flow/` | the OpenROAD configuration, SDC and script of the SAR logic |
| `scripts/` | the step measurement (`steps.tcl`) that the cal, retrim and span benches run on their waveforms, the noise budget (`noise_budget.tcl`) that the noise bench runs on its spectra, the noise check, the record writers and the plot script |
| `tests/` | the tests of the step script, the noise budget, the noise check and the record writer with their inputs, and the planted faults (`tests/faults/`) |
| `signoff/` | the two sign-off configurations (the channel and the drawn comparator), the locked limits and the list of open items |
| `sweeps/` | configurations outside CI for the crossings, the extra whole-channel cases, the model's parameters and the noise check |
| `doc/` | the datasheet, the design review, the design failures and the records of the sweeps |
