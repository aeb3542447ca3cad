# Mismatch sweep through the model

Command: `make sweep`, 2026-12-23 08:52 UTC. At each corner the model takes its parameters from the block
benches run there (charge, ladder, noise and cmp_offset, schematic with the extracted comparator)
and runs the SAR logic through 200 mismatch values from -1.5 to +1.5 pF, then four outside the
trim's range (-5, -4, +4 and +5 pF). Each value draws its comparator offset about the nominal trip
point, with the sigma of the cmp_offset samples at that corner (fixed seed 11), and every decision
draws the decision noise of the noise bench (fixed seed 1). The residual is the net mismatch that
the final codes leave, in fF. The same sweep without the decision noise shows the share of the
offsets and the quantisation. The values are in sweep/CORNER.txt and
sweep/CORNER_no_noise.txt.

| corner | offset sigma (mV, samples) | noise (aF rms) | mean (fF) | sigma (fF) | worst (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.979 (30) | 891 | -0.123 | 0.659 | -1.968 | 25 | 19 | 0 | 4 of 4 |
| tt, no noise | 0.979 (30) | 0 | -0.135 | 0.269 | -1.014 | 1 | 19 | 0 | 4 of 4 |
| ss_cold | 0.761 (30) | 908 | -0.101 | 0.698 | 2.368 | 28 | 19 | 0 | 4 of 4 |
| ss_cold, no noise | 0.761 (30) | 0 | -0.138 | 0.239 | -0.935 | 0 | 19 | 0 | 4 of 4 |
| ff_hot | 1.766 (30) | 861 | -0.376 | 0.766 | -2.520 | 46 | 19 | 0 | 4 of 4 |
| ff_hot, no noise | 1.766 (30) | 0 | -0.388 | 0.431 | -1.723 | 17 | 19 | 0 | 4 of 4 |
