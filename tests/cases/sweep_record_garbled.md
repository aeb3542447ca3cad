# Mismatch sweep through the model

Command: `make sweep`, 2026-12-23 08:52 UTC. A record in the format before the 99 % point.

| corner | offset sigma (mV, samples) | noise (aF rms) | mean (fF) | sigma (fF) | worst (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.979 (30) | 891 | -0.123 | 0.659 | -1.968 | 25 | 19 | 0 | 4 of 4 |
| tt, no noise | 0.979 (30) | 0 | n/a | 0.269 | -1.014 | 1 | 19 | 0 | 4 of 4 |
| ff_hot | failed: no model.args in build/sweep/ff_hot/params |
