# Mismatch sweep through the model

Command: `make sweep`, 2026-12-23 19:41 UTC. At each corner the model takes its parameters from the block
benches run there (charge, ladder, noise and cmp_offset, schematic with the extracted comparator)
and runs the SAR logic through 2000 mismatch values from -1.5 to +1.5 pF, then four outside
the trim's range (-5, -4, +4 and +5 pF). Each value draws its comparator trip point from a normal
distribution with the mean and the sigma of that corner's 30 cmp_offset samples on the extracted
comparator (the comparator's own configuration), rather than about the trip point without mismatch,
and every decision draws the decision noise. The sweep runs twice, with the offset and noise seeds
11 and 1 and then 37 and 5.

The decision noise at each corner is the noise bench's estimate there times the larger of 1 and the
transistor noise check's ratio of measured scatter to estimate. That check runs at typical alone and
measured 327 aF rms against its estimate of 455 aF, so the factor is 1.000 at every corner.
The same sweeps without the decision noise draw the same trip points and show the share of the
offsets and the quantisation.

| corner | offset mean (mV) | offset sigma (mV) | samples | noise estimate (aF rms) | noise used (aF rms) |
|---|---|---|---|---|---|
| tt | 0.533 | 0.979 | 30 | 586 | 586 |
| ss_cold | 0.367 | 0.761 | 30 | 558 | 558 |
| ff_hot | 1.300 | 1.766 | 30 | 610 | 610 |

The residual is the net mismatch that the final codes leave, in fF, and its 99 % point is taken as
the magnitude of the mean plus 2.58 sigma. The rows marked both pool the two seed pairs. The values
are in sweep/CORNER_seeds_OFFSET_NOISE.txt and sweep/CORNER_seeds_OFFSET_NOISE_no_noise.txt.

| corner | noise (aF rms) | seeds | mean (fF) | sigma (fF) | worst (fF) | 99 % point (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 586 | 11, 1 | -0.191 | 0.505 | -2.245 | 1.495 | 131 of 2000 | 19 | 0 | 4 of 4 |
| tt | 586 | 37, 5 | -0.202 | 0.486 | -2.206 | 1.455 | 114 of 2000 | 19 | 0 | 4 of 4 |
| tt | 586 | both | -0.197 | 0.496 | -2.245 | 1.475 | 245 of 4000 | 19 | 0 | 8 of 8 |
| tt | 0 | 11 | -0.191 | 0.239 | -1.003 | 0.806 | 1 of 2000 | 19 | 0 | 4 of 4 |
| tt | 0 | 37 | -0.199 | 0.243 | -1.025 | 0.825 | 1 of 2000 | 19 | 0 | 4 of 4 |
| tt | 0 | both | -0.195 | 0.241 | -1.025 | 0.816 | 2 of 4000 | 19 | 0 | 8 of 8 |
| ss_cold | 558 | 11, 1 | -0.167 | 0.461 | -2.075 | 1.357 | 78 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 558 | 37, 5 | -0.177 | 0.466 | -1.944 | 1.380 | 93 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 558 | both | -0.172 | 0.464 | -2.075 | 1.368 | 171 of 4000 | 19 | 0 | 8 of 8 |
| ss_cold | 0 | 11 | -0.168 | 0.208 | -0.906 | 0.705 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 0 | 37 | -0.179 | 0.212 | -0.921 | 0.726 | 0 of 2000 | 19 | 0 | 4 of 4 |
| ss_cold | 0 | both | -0.173 | 0.210 | -0.921 | 0.716 | 0 of 4000 | 19 | 0 | 8 of 8 |
| ff_hot | 610 | 11, 1 | -0.325 | 0.595 | -2.902 | 1.860 | 271 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 610 | 37, 5 | -0.358 | 0.611 | -2.634 | 1.936 | 305 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 610 | both | -0.342 | 0.603 | -2.902 | 1.898 | 576 of 4000 | 19 | 0 | 8 of 8 |
| ff_hot | 0 | 11 | -0.340 | 0.393 | -1.762 | 1.354 | 91 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 0 | 37 | -0.355 | 0.400 | -1.680 | 1.386 | 113 of 2000 | 19 | 0 | 4 of 4 |
| ff_hot | 0 | both | -0.348 | 0.396 | -1.762 | 1.370 | 204 of 4000 | 19 | 0 | 8 of 8 |

The pooled 99 % point with the decision noise exceeds the specification's 1 fF at tt, ss_cold and ff_hot, and the one without it at ff_hot.

## Previous record

The record that this one replaced came from `make sweep`, 2026-12-23 08:52 UTC.
Its table had no 99 % point, so that column is computed here from its mean and sigma.

| corner | offset sigma (mV, samples) | noise (aF rms) | mean (fF) | sigma (fF) | worst (fF) | beyond 1 fF | cycles | SAT in range | SAT outside | 99 % point (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.979 (30) | 891 | -0.123 | 0.659 | -1.968 | 25 | 19 | 0 | 4 of 4 | 1.823 |
| tt, no noise | 0.979 (30) | 0 | -0.135 | 0.269 | -1.014 | 1 | 19 | 0 | 4 of 4 | 0.829 |
| ss_cold | 0.761 (30) | 908 | -0.101 | 0.698 | 2.368 | 28 | 19 | 0 | 4 of 4 | 1.902 |
| ss_cold, no noise | 0.761 (30) | 0 | -0.138 | 0.239 | -0.935 | 0 | 19 | 0 | 4 of 4 | 0.755 |
| ff_hot | 1.766 (30) | 861 | -0.376 | 0.766 | -2.520 | 46 | 19 | 0 | 4 of 4 | 2.352 |
| ff_hot, no noise | 1.766 (30) | 0 | -0.388 | 0.431 | -1.723 | 17 | 19 | 0 | 4 of 4 | 1.500 |
