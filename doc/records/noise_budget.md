# Noise budget of one decision

Command: `make noise-budget`, 2026-12-23 18:53 UTC. The noise bench (schematic with the extracted comparator) at each
corner, source by source, in aF rms referred to the input through the gain of its transient test cycle.
Reset is the charge frozen when the reset opens, sense is OUT at the strobe as the preamp sees it,
both split at 10 MHz; the cross term is their double sampling (negative: it removes power); preamp is
the comparator's own devices at the preamp output over its gain. A group's total adds its parts in
power. Left out: the StrongARM's own noise and the difference between the hold sample and the reset
opening td later.

| corner | estimate (aF) | sense | reset | cross | preamp | above 1 GHz | gamma | gamma of the pair | gain (mV/fF) | pair gm (uS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 586 | 380 | 489 | -202 | 29 | 82 | 7.74 | 3.57 | 4.142 | 281 |
| ss_cold | 558 | 358 | 473 | -203 | 22 | 79 | 7.23 | 3.49 | 3.708 | 310 |
| ff_hot | 610 | 412 | 488 | -196 | 48 | 83 | 9.19 | 3.60 | 4.489 | 259 |

## tt

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 258 | 158 | 239 | 72 | -157 | 0 | 359 | 37.7 |
| folding sinks | 209 | 131 | 187 | 66 | -68 | 0 | 308 | 27.7 |
| PMOS mirror | 178 | 103 | 164 | 51 | -105 | 0 | 246 | 17.7 |
| cascodes | 22 | 28 | 20 | 9 | -10 | 0 | 41 | 0.5 |
| tail and bias | 47 | 55 | 39 | 22 | -21 | 0 | 82 | 2.0 |
| reset switch | 3 | 41 | 22 | 0 | -0 | 0 | 47 | 0.6 |
| held VCM | 114 | 91 | 36 | 0 | -0 | 0 | 150 | 6.6 |
| excitation and coarse | 96 | 51 | 85 | 29 | -8 | 0 | 141 | 5.8 |
| fine ladder | 12 | 9 | 11 | 5 | 0 | 0 | 19 | 0.1 |
| sensor | 22 | 14 | 19 | 8 | 1 | 0 | 33 | 0.3 |
| comparator | 11 | 43 | 5 | 7 | -0 | 29 | 54 | 0.8 |
| phases and logic | 0 | 6 | 0 | 0 | 0 | 0 | 6 | 0.0 |
| bench | 1 | 24 | 2 | 0 | 0 | 0 | 24 | 0.2 |

## ss_cold

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 252 | 158 | 230 | 65 | -159 | 0 | 347 | 38.7 |
| folding sinks | 202 | 132 | 178 | 60 | -72 | 0 | 298 | 28.4 |
| PMOS mirror | 165 | 99 | 151 | 44 | -102 | 0 | 227 | 16.5 |
| cascodes | 14 | 25 | 13 | 6 | -7 | 0 | 32 | 0.3 |
| tail and bias | 27 | 53 | 19 | 18 | -6 | 0 | 65 | 1.3 |
| reset switch | 3 | 41 | 7 | 0 | -0 | 0 | 42 | 0.6 |
| held VCM | 103 | 80 | 11 | 0 | 0 | 0 | 131 | 5.5 |
| excitation and coarse | 103 | 56 | 91 | 29 | -9 | 0 | 150 | 7.3 |
| fine ladder | 13 | 10 | 12 | 5 | 0 | 0 | 21 | 0.1 |
| sensor | 23 | 16 | 19 | 7 | 1 | 0 | 34 | 0.4 |
| comparator | 10 | 39 | 5 | 5 | 0 | 22 | 47 | 0.7 |
| phases and logic | 0 | 5 | 0 | 0 | 0 | 0 | 5 | 0.0 |
| bench | 1 | 25 | 2 | 0 | 0 | 0 | 25 | 0.2 |

## ff_hot

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 247 | 149 | 240 | 76 | -145 | 0 | 354 | 33.8 |
| folding sinks | 205 | 124 | 189 | 72 | -61 | 0 | 308 | 25.5 |
| PMOS mirror | 189 | 106 | 179 | 60 | -108 | 0 | 266 | 19.0 |
| cascodes | 34 | 33 | 32 | 13 | -16 | 0 | 57 | 0.9 |
| tail and bias | 80 | 58 | 73 | 28 | -42 | 0 | 118 | 3.8 |
| reset switch | 4 | 40 | 60 | 0 | -1 | 0 | 73 | 1.4 |
| held VCM | 120 | 99 | 105 | 0 | -0 | 0 | 188 | 9.5 |
| excitation and coarse | 86 | 45 | 77 | 28 | -8 | 0 | 127 | 4.3 |
| fine ladder | 11 | 8 | 9 | 4 | 0 | 0 | 17 | 0.1 |
| sensor | 21 | 14 | 20 | 8 | 1 | 0 | 33 | 0.3 |
| comparator | 12 | 45 | 6 | 8 | -0 | 48 | 68 | 1.2 |
| phases and logic | 0 | 6 | 0 | 0 | -0 | 0 | 6 | 0.0 |
| bench | 1 | 23 | 2 | 0 | 0 | 0 | 23 | 0.1 |

