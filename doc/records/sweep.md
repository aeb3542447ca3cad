# Mismatch sweep through the model

Command: `make sweep`, 2026-12-24 04:46 UTC. At each corner the model takes its parameters from the block
benches run there (charge, ladder, noise and cmp_offset, schematic with the extracted comparator)
and runs the SAR logic through 2000 mismatch values from -1.5 to +1.5 pF, then four outside
the trim's range (-5, -4, +4 and +5 pF). Each value draws its comparator trip point from a normal
distribution with the mean and the sigma of that corner's 30 cmp_offset samples on the extracted
comparator (the comparator's own configuration), rather than about the trip point without mismatch,
and every decision draws the decision noise. The sweep runs twice, with the offset and noise seeds
11 and 1 and then 37 and 5.

The decision noise at each corner is the noise bench's estimate there times the larger of 1 and the
transistor noise check's ratio of measured scatter to estimate. That check runs at typical alone and
measured 323 aF rms against its estimate of 414 aF, so the factor is 1.000 at every corner.
The same sweeps without the decision noise draw the same trip points and show the share of the
offsets and the quantisation.

| corner | offset mean (mV) | offset sigma (mV) | samples | noise estimate (aF rms) | noise used (aF rms) |
|---|---|---|---|---|---|
| tt | 0.008 | 1.563 | 30 | 535 | 535 |
| ss_cold | -0.125 | 1.357 | 30 | 515 | 515 |
| ff_hot | 0.542 | 2.154 | 30 | 570 | 570 |

The residual is the net mismatch that the final codes leave, in fF, and its 99 % point is taken as
the magnitude of the mean plus 2.58 sigma. The rows marked both pool the two seed pairs. The values
are in sweep/CORNER_seeds_OFFSET_NOISE.txt and sweep/CORNER_seeds_OFFSET_NOISE_no_noise.txt.

| corner | noise (aF rms) | seeds | mean (fF) | sigma (fF) | worst (fF) | 99 % point (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 535 | 11, 1 | -0.067 | 0.418 | -1.541 | 1.146 | 47 of 2000 | 19 | 0 | 4 of 4 |
| tt | 535 | 37, 5 | -0.072 | 0.407 | 1.579 | 1.123 | 43 of 2000 | 19 | 0 | 4 of 4 |
| tt | 535 | both | -0.070 | 0.413 | 1.579 | 1.134 | 90 of 4000 | 19 | 0 | 8 of 8 |
| tt | 0 | 11 | -0.073 | 0.103 | -0.432 | 0.338 | 0 of 2000 | 19 | 0 | 4 of 4 |
| tt | 0 | 37 | -0.068 | 0.104 | -0.429 | 0.338 | 0 of 2000 | 19 | 0 | 4 of 4 |
| tt | 0 | both | -0.070 | 0.104 | -0.432 | 0.338 | 0 of 4000 | 19 | 0 | 8 of 8 |
| ss_cold | 515 | 11, 1 | -0.081 | 0.399 | 1.556 | 1.112 | 41 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 515 | 37, 5 | -0.086 | 0.391 | -1.482 | 1.096 | 36 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 515 | both | -0.084 | 0.395 | 1.556 | 1.104 | 77 of 4000 | 19 | 0 | 8 of 8 |
| ss_cold | 0 | 11 | -0.088 | 0.101 | -0.451 | 0.348 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 0 | 37 | -0.085 | 0.106 | -0.434 | 0.358 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 0 | both | -0.087 | 0.103 | -0.451 | 0.353 | 0 of 4000 | 19 | 0 | 8 of 8 |
| ff_hot | 570 | 11, 1 | -0.028 | 0.439 | -1.663 | 1.161 | 60 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 570 | 37, 5 | -0.030 | 0.440 | -1.886 | 1.164 | 50 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 570 | both | -0.029 | 0.440 | -1.886 | 1.163 | 110 of 4000 | 19 | 0 | 8 of 8 |
| ff_hot | 0 | 11 | -0.038 | 0.127 | -0.476 | 0.365 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 0 | 37 | -0.033 | 0.130 | -0.510 | 0.368 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 0 | both | -0.035 | 0.128 | -0.510 | 0.366 | 0 of 4000 | 19 | 0 | 8 of 8 |

The pooled 99 % point with the decision noise exceeds the specification's 1 fF at tt, ss_cold and ff_hot, and the one without it at no corner.

## Previous record

The record that this one replaced came from `make sweep`, 2026-12-23 23:33 UTC.

| corner | noise (aF rms) | seeds | mean (fF) | sigma (fF) | worst (fF) | 99 % point (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 529 | 11, 1 | -0.066 | 0.417 | -1.542 | 1.141 | 44 of 2000 | 19 | 0 | 4 of 4 |
| tt | 529 | 37, 5 | -0.067 | 0.409 | 1.674 | 1.121 | 42 of 2000 | 19 | 0 | 4 of 4 |
| tt | 529 | both | -0.066 | 0.413 | 1.674 | 1.131 | 86 of 4000 | 19 | 0 | 8 of 8 |
| tt | 0 | 11 | -0.073 | 0.122 | -0.518 | 0.389 | 0 of 2000 | 19 | 0 | 4 of 4 |
| tt | 0 | 37 | -0.069 | 0.126 | -0.510 | 0.394 | 0 of 2000 | 19 | 0 | 4 of 4 |
| tt | 0 | both | -0.071 | 0.124 | -0.518 | 0.391 | 0 of 4000 | 19 | 0 | 8 of 8 |
| ss_cold | 503 | 11, 1 | -0.085 | 0.389 | -1.678 | 1.088 | 27 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 503 | 37, 5 | -0.087 | 0.388 | -1.361 | 1.089 | 31 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 503 | both | -0.086 | 0.388 | -1.678 | 1.088 | 58 of 4000 | 19 | 0 | 8 of 8 |
| ss_cold | 0 | 11 | -0.092 | 0.118 | -0.536 | 0.397 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 0 | 37 | -0.087 | 0.121 | -0.469 | 0.398 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 0 | both | -0.089 | 0.119 | -0.536 | 0.397 | 0 of 4000 | 19 | 0 | 8 of 8 |
| ff_hot | 577 | 11, 1 | -0.011 | 0.447 | 1.734 | 1.165 | 54 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 577 | 37, 5 | -0.027 | 0.454 | -1.715 | 1.199 | 67 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 577 | both | -0.019 | 0.451 | 1.734 | 1.182 | 121 of 4000 | 19 | 0 | 8 of 8 |
| ff_hot | 0 | 11 | -0.030 | 0.159 | -0.550 | 0.440 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 0 | 37 | -0.023 | 0.163 | -0.600 | 0.443 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 0 | both | -0.027 | 0.161 | -0.600 | 0.442 | 0 of 4000 | 19 | 0 | 8 of 8 |
