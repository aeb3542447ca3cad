# Fine-trim DNL and INL of the model

Command: `make dnl`, 2026-12-23 22:36 UTC. Each corner's ladder comes from the 1024-code DC sweep of the
fine block and Coff from the charge bench, both simulated at that corner (schematic of the fine
block), and the model turns them into fF of mismatch. DNL and INL are against the end-point
line; the tables are in dnl/CORNER.txt.

| corner | LSB (fF) | span up (fF) | span down (fF) | worst DNL (LSB) | worst INL (LSB) | Coff (fF) |
|---|---|---|---|---|---|---|
| tt | 0.1407 | 71.87 | 72.01 | 0.025 | -0.023 | 240.2 |
| ss_cold | 0.1546 | 78.98 | 79.13 | 0.005 | -0.025 | 263.9 |
| ff_hot | 0.1267 | 64.76 | 64.89 | 0.030 | 0.018 | 216.4 |
