# Noise budget of one decision

Command: `make noise-budget`, 2026-12-23 19:54 UTC. The noise bench (schematic with the extracted comparator) at each
corner, source by source, in aF rms referred to the input through the gain of its transient test cycle.
Reset is the charge frozen when the reset opens, sense is OUT at the strobe as the preamp sees it,
both split at 10 MHz; the cross term is their double sampling (negative: it removes power); preamp is
the comparator's own devices at the preamp output over its gain. A group's total adds its parts in
power. Left out: the StrongARM's own noise and the difference between the hold sample and the reset
opening td later.

| corner | estimate (aF) | sense | reset | cross | preamp | above 1 GHz | gamma | gamma of the pair | gain (mV/fF) | pair gm (uS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 572 | 374 | 477 | -202 | 29 | 80 | 7.51 | 3.48 | 4.142 | 281 |
| ss_cold | 546 | 353 | 463 | -203 | 22 | 77 | 7.03 | 3.41 | 3.708 | 310 |
| ff_hot | 596 | 406 | 477 | -196 | 48 | 81 | 8.92 | 3.50 | 4.489 | 259 |

## tt

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 258 | 146 | 239 | 59 | -157 | 0 | 352 | 37.8 |
| folding sinks | 209 | 118 | 187 | 55 | -68 | 0 | 301 | 27.7 |
| PMOS mirror | 178 | 94 | 164 | 42 | -105 | 0 | 241 | 17.7 |
| cascodes | 22 | 28 | 20 | 8 | -10 | 0 | 40 | 0.5 |
| tail and bias | 47 | 52 | 39 | 19 | -21 | 0 | 80 | 1.9 |
| reset switch | 3 | 41 | 22 | 0 | -0 | 0 | 46 | 0.7 |
| held VCM | 114 | 83 | 36 | 0 | -0 | 0 | 145 | 6.4 |
| excitation and coarse | 96 | 44 | 85 | 23 | -8 | 0 | 138 | 5.8 |
| fine ladder | 12 | 8 | 11 | 4 | 0 | 0 | 18 | 0.1 |
| sensor | 22 | 13 | 19 | 6 | 1 | 0 | 33 | 0.3 |
| comparator | 11 | 42 | 5 | 6 | -0 | 29 | 53 | 0.9 |
| phases and logic | 0 | 6 | 0 | 0 | 0 | 0 | 6 | 0.0 |
| bench | 1 | 24 | 2 | 0 | 0 | 0 | 24 | 0.2 |

## ss_cold

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 252 | 147 | 230 | 54 | -159 | 0 | 340 | 38.8 |
| folding sinks | 202 | 121 | 178 | 49 | -72 | 0 | 291 | 28.4 |
| PMOS mirror | 165 | 91 | 151 | 36 | -102 | 0 | 222 | 16.5 |
| cascodes | 14 | 25 | 13 | 5 | -7 | 0 | 31 | 0.3 |
| tail and bias | 27 | 51 | 19 | 16 | -6 | 0 | 63 | 1.3 |
| reset switch | 3 | 41 | 7 | 0 | -0 | 0 | 42 | 0.6 |
| held VCM | 103 | 73 | 11 | 0 | 0 | 0 | 127 | 5.4 |
| excitation and coarse | 103 | 49 | 91 | 23 | -9 | 0 | 147 | 7.2 |
| fine ladder | 13 | 9 | 12 | 4 | 0 | 0 | 20 | 0.1 |
| sensor | 23 | 15 | 19 | 6 | 1 | 0 | 33 | 0.4 |
| comparator | 10 | 39 | 5 | 5 | 0 | 22 | 46 | 0.7 |
| phases and logic | 0 | 5 | 0 | 0 | 0 | 0 | 5 | 0.0 |
| bench | 1 | 25 | 2 | 0 | 0 | 0 | 25 | 0.2 |

## ff_hot

| contributor | reset below 10 MHz | reset above | sense below 10 MHz | sense above | cross | preamp | total | share (%) |
|---|---|---|---|---|---|---|---|---|
| input pair | 247 | 137 | 240 | 64 | -145 | 0 | 347 | 33.9 |
| folding sinks | 205 | 111 | 189 | 60 | -61 | 0 | 300 | 25.4 |
| PMOS mirror | 189 | 96 | 179 | 50 | -108 | 0 | 260 | 19.0 |
| cascodes | 34 | 31 | 32 | 12 | -16 | 0 | 55 | 0.9 |
| tail and bias | 80 | 55 | 73 | 24 | -42 | 0 | 116 | 3.8 |
| reset switch | 4 | 40 | 60 | 0 | -1 | 0 | 73 | 1.5 |
| held VCM | 120 | 90 | 105 | 0 | -0 | 0 | 184 | 9.5 |
| excitation and coarse | 86 | 39 | 77 | 23 | -8 | 0 | 124 | 4.3 |
| fine ladder | 11 | 7 | 9 | 4 | 0 | 0 | 16 | 0.1 |
| sensor | 21 | 13 | 20 | 7 | 1 | 0 | 32 | 0.3 |
| comparator | 12 | 45 | 6 | 8 | -0 | 48 | 67 | 1.3 |
| phases and logic | 0 | 6 | 0 | 0 | -0 | 0 | 6 | 0.0 |
| bench | 1 | 23 | 2 | 0 | 0 | 0 | 23 | 0.1 |

