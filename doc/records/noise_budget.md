# Noise budget of one decision

Command: `make noise-budget`, 2026-12-23 17:49 UTC. The noise bench (schematic with the extracted comparator) at each
corner, source by source, in aF rms referred to the input through the gain of its transient test cycle.
Reset is the charge frozen when the reset opens, sense is OUT at the strobe as the preamp sees it,
both split at 10 MHz; the cross term is their double sampling (negative: it removes power); preamp is
the comparator's own devices at the preamp output over its gain. A group's total adds its parts in
power. Left out: the StrongARM's own noise and the difference between the hold sample and the reset
opening td later.

| corner | estimate (aF) | sense | reset | cross | preamp | above 1 GHz | gamma | gamma of the pair | gain (mV/fF) | pair gm (uS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 516 | 334 | 431 | -180 | 29 | 83 | 7.20 | 3.93 | 4.185 | 350 |
| ss_cold | 498 | 319 | 422 | -180 | 22 | 79 | 6.39 | 3.75 | 3.725 | 384 |
| ff_hot | 533 | 363 | 426 | -177 | 47 | 84 | 9.44 | 4.06 | 4.591 | 326 |

## tt

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 242 | 142 | 228 | 66 | -158 | 0 | 331 | 41.2 |
| folding sinks | 168 | 101 | 152 | 54 | -54 | 0 | 248 | 23.2 |
| PMOS mirror | 123 | 75 | 113 | 39 | -57 | 0 | 179 | 12.0 |
| cascodes | 32 | 29 | 31 | 12 | -16 | 0 | 52 | 1.0 |
| tail and bias | 62 | 59 | 55 | 25 | -31 | 0 | 100 | 3.8 |
| reset switch | 3 | 40 | 22 | 0 | -0 | 0 | 45 | 0.8 |
| held VCM | 116 | 92 | 36 | 0 | 0 | 0 | 152 | 8.7 |
| excitation and coarse | 97 | 50 | 86 | 30 | -8 | 0 | 142 | 7.5 |
| fine ladder | 12 | 8 | 11 | 5 | 0 | 0 | 19 | 0.1 |
| sensor | 22 | 14 | 20 | 8 | 1 | 0 | 33 | 0.4 |
| comparator | 12 | 43 | 6 | 7 | -0 | 29 | 54 | 1.1 |
| phases and logic | 0 | 6 | 0 | 0 | 0 | 0 | 6 | 0.0 |
| bench | 1 | 24 | 2 | 0 | 0 | 0 | 24 | 0.2 |

## ss_cold

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 240 | 148 | 223 | 64 | -160 | 0 | 328 | 43.4 |
| folding sinks | 166 | 109 | 148 | 52 | -58 | 0 | 246 | 24.5 |
| PMOS mirror | 110 | 72 | 100 | 33 | -53 | 0 | 160 | 10.3 |
| cascodes | 20 | 25 | 20 | 8 | -11 | 0 | 37 | 0.6 |
| tail and bias | 33 | 59 | 27 | 21 | -12 | 0 | 75 | 2.3 |
| reset switch | 3 | 40 | 7 | 0 | -0 | 0 | 40 | 0.7 |
| held VCM | 101 | 81 | 11 | 0 | 0 | 0 | 130 | 6.8 |
| excitation and coarse | 104 | 57 | 93 | 31 | -9 | 0 | 154 | 9.6 |
| fine ladder | 13 | 10 | 12 | 5 | 0 | 0 | 21 | 0.2 |
| sensor | 23 | 16 | 19 | 8 | 1 | 0 | 35 | 0.5 |
| comparator | 10 | 40 | 5 | 5 | 0 | 22 | 47 | 0.9 |
| phases and logic | 0 | 5 | 0 | 0 | 0 | 0 | 5 | 0.0 |
| bench | 1 | 25 | 2 | 0 | 0 | 0 | 25 | 0.2 |

## ff_hot

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 224 | 127 | 222 | 64 | -146 | 0 | 314 | 34.7 |
| folding sinks | 160 | 88 | 148 | 53 | -48 | 0 | 236 | 19.7 |
| PMOS mirror | 143 | 79 | 135 | 46 | -67 | 0 | 207 | 15.0 |
| cascodes | 50 | 35 | 48 | 18 | -24 | 0 | 76 | 2.0 |
| tail and bias | 94 | 57 | 88 | 28 | -51 | 0 | 134 | 6.3 |
| reset switch | 4 | 39 | 60 | 0 | -1 | 0 | 72 | 1.8 |
| held VCM | 126 | 100 | 105 | 0 | -0 | 0 | 192 | 13.0 |
| excitation and coarse | 83 | 40 | 75 | 26 | -8 | 0 | 122 | 5.2 |
| fine ladder | 10 | 7 | 9 | 4 | 0 | 0 | 16 | 0.1 |
| sensor | 20 | 13 | 19 | 8 | 1 | 0 | 31 | 0.3 |
| comparator | 13 | 45 | 7 | 9 | -0 | 47 | 67 | 1.6 |
| phases and logic | 0 | 6 | 0 | 0 | -0 | 0 | 6 | 0.0 |
| bench | 1 | 23 | 2 | 0 | 0 | 0 | 23 | 0.2 |

