# Noise budget of one decision

Command: `make noise-budget`, 2026-12-23 17:18 UTC. The noise bench (schematic with the extracted comparator) at each
corner, source by source, in aF rms referred to the input through the gain of its transient test cycle.
Reset is the charge frozen when the reset opens, sense is OUT at the strobe as the preamp sees it,
both split at 10 MHz; the cross term is their double sampling (negative: it removes power); preamp is
the comparator's own devices at the preamp output over its gain. A group's total adds its parts in
power. Left out: the StrongARM's own noise and the difference between the hold sample and the reset
opening td later.

| corner | estimate (aF) | sense | reset | cross | preamp | above 1 GHz | gamma | gamma of the pair | gain (mV/fF) | pair gm (uS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 525 | 338 | 439 | -181 | 28 | 81 | 6.78 | 3.66 | 4.271 | 281 |
| ss_cold | 511 | 326 | 433 | -183 | 22 | 78 | 6.23 | 3.58 | 3.751 | 311 |
| ff_hot | 546 | 369 | 438 | -179 | 46 | 82 | 8.84 | 3.84 | 4.658 | 260 |

## tt

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 250 | 139 | 231 | 64 | -156 | 0 | 339 | 41.7 |
| folding sinks | 177 | 99 | 158 | 52 | -59 | 0 | 255 | 23.7 |
| PMOS mirror | 134 | 75 | 122 | 38 | -62 | 0 | 189 | 13.0 |
| cascodes | 29 | 27 | 27 | 10 | -14 | 0 | 47 | 0.8 |
| tail and bias | 54 | 58 | 46 | 24 | -26 | 0 | 91 | 3.0 |
| reset switch | 3 | 39 | 21 | 0 | -0 | 0 | 45 | 0.7 |
| held VCM | 121 | 92 | 35 | 0 | 0 | 0 | 156 | 8.9 |
| excitation and coarse | 92 | 44 | 81 | 26 | -9 | 0 | 133 | 6.4 |
| fine ladder | 12 | 7 | 10 | 4 | 0 | 0 | 18 | 0.1 |
| sensor | 21 | 12 | 18 | 7 | 1 | 0 | 31 | 0.4 |
| comparator | 12 | 43 | 6 | 7 | 0 | 28 | 53 | 1.0 |
| phases and logic | 0 | 6 | 0 | 0 | 0 | 0 | 6 | 0.0 |
| bench | 1 | 24 | 2 | 0 | 0 | 0 | 24 | 0.2 |

## ss_cold

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 249 | 146 | 228 | 62 | -160 | 0 | 337 | 43.6 |
| folding sinks | 176 | 107 | 155 | 50 | -63 | 0 | 254 | 24.8 |
| PMOS mirror | 122 | 74 | 110 | 34 | -60 | 0 | 173 | 11.5 |
| cascodes | 19 | 24 | 18 | 7 | -10 | 0 | 34 | 0.4 |
| tail and bias | 31 | 59 | 24 | 21 | -9 | 0 | 74 | 2.1 |
| reset switch | 3 | 40 | 7 | 0 | -0 | 0 | 40 | 0.6 |
| held VCM | 108 | 82 | 11 | 0 | 0 | 0 | 136 | 7.1 |
| excitation and coarse | 101 | 52 | 89 | 28 | -9 | 0 | 147 | 8.3 |
| fine ladder | 13 | 9 | 11 | 5 | 0 | 0 | 20 | 0.2 |
| sensor | 22 | 15 | 18 | 7 | 1 | 0 | 33 | 0.4 |
| comparator | 11 | 40 | 5 | 5 | 0 | 22 | 47 | 0.9 |
| phases and logic | 0 | 5 | 0 | 0 | 0 | 0 | 5 | 0.0 |
| bench | 1 | 25 | 2 | 0 | 0 | 0 | 25 | 0.2 |

## ff_hot

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 235 | 126 | 229 | 63 | -145 | 0 | 326 | 35.7 |
| folding sinks | 171 | 89 | 156 | 52 | -53 | 0 | 248 | 20.6 |
| PMOS mirror | 154 | 79 | 143 | 46 | -72 | 0 | 217 | 15.8 |
| cascodes | 46 | 32 | 43 | 15 | -22 | 0 | 69 | 1.6 |
| tail and bias | 85 | 56 | 78 | 27 | -46 | 0 | 123 | 5.1 |
| reset switch | 4 | 39 | 60 | 0 | -1 | 0 | 72 | 1.7 |
| held VCM | 132 | 101 | 105 | 0 | -0 | 0 | 197 | 13.0 |
| excitation and coarse | 81 | 37 | 72 | 24 | -8 | 0 | 116 | 4.5 |
| fine ladder | 10 | 6 | 8 | 3 | 0 | 0 | 15 | 0.1 |
| sensor | 19 | 12 | 18 | 7 | 1 | 0 | 30 | 0.3 |
| comparator | 14 | 45 | 7 | 9 | 0 | 46 | 67 | 1.5 |
| phases and logic | 0 | 6 | 0 | 0 | -0 | 0 | 6 | 0.0 |
| bench | 1 | 23 | 2 | 0 | 0 | 0 | 23 | 0.2 |

