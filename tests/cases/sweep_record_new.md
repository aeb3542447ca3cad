# Mismatch sweep through the model

Command: `make sweep NOISE_CHECK=build/noise_check.txt`, 2027-01-05 10:15 UTC. A record with the 99 % point.

| corner | offset mean (mV) | offset sigma (mV) | samples | noise estimate (aF rms) | noise used (aF rms) |
|---|---|---|---|---|---|
| tt | 0.210 | 0.853 | 30 | 891 | 990 |

| corner | noise (aF rms) | seeds | mean (fF) | sigma (fF) | worst (fF) | 99 % point (fF) | beyond 1 fF | cycles | SAT in range | SAT outside |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 990 | both | -0.098 | 0.739 | -3.335 | 2.005 | 700 of 4000 | 19 | 0 | 8 of 8 |
| tt | 0 | both | -0.110 | 0.176 | -0.743 | 0.563 | 0 of 4000 | 19 | 0 | 8 of 8 |

## Previous record

The record that this one replaced came from `make sweep`, 2026-12-23 08:52 UTC.

| corner | offset sigma (mV, samples) | noise (aF rms) | mean (fF) | sigma (fF) | worst (fF) | beyond 1 fF | cycles | SAT in range | SAT outside | 99 % point (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.979 (30) | 891 | -0.123 | 0.659 | -1.968 | 25 | 19 | 0 | 4 of 4 | 1.823 |
