# groupstrip-frontend: design notes

The sizing sweep and the DC level stack that were computed before any block was sized (sections 1
to 5, `make sizing`), the first cut's level stack, noise and design failures (6 to 8), what changed
after it (9), the corners closed and the core drawn (10), the channel's model (11), and what is
still open (12). Every figure names the run that made it and its netlist (sections 1 to 9 are
schematic-level, made before the core was drawn); IHP SG13G2 models, ngspice 45.


Schematic-level figures from the kit's LV MOS models (PSP 103.6), made by `make sizing`, which runs
two plain ngspice decks at tt (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C) and fast_hot (ff,
1.26 V, 85 C), one run at a time, through `tools/run-deck DECK CORNER --out build/runs/NAME-CORNER`:

| deck | runs | writes | CPU a run (measured) |
|---|---|---|---|
| sizing/gmid.sp | build/runs/gmid-tt, gmid-slow_cold, gmid-fast_hot | gmid.md (table), curve-nL.dat and curve-pL.dat (whole sweeps) | 0.8 to 1.0 s |
| sizing/levels.sp | build/runs/levels-tt, levels-slow_cold, levels-fast_hot | sizes.md, levels.md | 2.9 to 3.9 s |

`make sizing` gathers the six runs' tables in build/sizing.md and stops if a run fails or leaves a
table out. Every table below was copied from those runs (rounded as the decks print it); the run
is named above each one. The levels deck was also run once, outside `make sizing`, at the
crossings ss_hot, ff_cold and ff_low_hot (build/runs/levels-CROSSING); those figures are quoted
in section 4 only. Nothing in sections 1 to 5 is from an extracted layout, and no mismatch, noise
or transient run was made for them.

## 1. gm/ID sweep (sizing/gmid.sp)

Each device is W = 5 um, ng = 1, at L = 0.13, 0.5, 1, 2 and 4 um; NMOS source and bulk at 0, PMOS
source and bulk at VDD, |VDS| = 0.6 V, |VGS| swept from 0 to VDD in 2 mV steps. Every quantity is
the model's own operating-point output of the instance:

- gm/ID = gm/ids; ID/(W/L) = ids L/W (the current a square); abs VGS for the PMOS is VSG.
- 2ID/gm: the Vdsat estimate asked for; it is 2/(gm/ID), so it is the same in every row of a gm/ID.
- VDS5: the |VDS| below which gds rises past 5 times its value at 0.6 V, with the gate held at the
  row's VGS (a second sweep, |VDS| 4 mV to 0.6 V in 4 mV steps). It is the stricter saturation
  estimate; for the PMOS, whose gds at 0.6 V is very small (gm/gds 40 to 2300 at L >= 0.5 um),
  it comes out well above 2ID/gm, for the NMOS mostly below it.
- gm/gds at |VDS| = 0.6 V.
- fT = gm / (2 pi (cgg + cgsol + cgdol)). The model's cgg is intrinsic only: an ac gate-current
  run (tt, L = 0.5 um, VGS = 0.5 V, VDS = 0.6 V) gave 22.19 fF, the sum of cgg 16.05 fF and the
  overlaps 3.14 + 2.99 fF. Junction capacitance is not in it.
- n/r: the row's gm/ID is not reached between VGS = 0 and VDD. gm/ID = 25 is at the
  weak-inversion ceiling at fast_hot (peak gm/ID about 26 at L >= 1 um), so its VGS there (44 to
  184 mV) is a point on a flat curve, not a usable bias.

The table lists, per device, length and corner, the rows gm/ID = 5, 10, 15, 20, 25.

### tt: build/runs/gmid-tt/gmid.md

VDD 1.2 V, 27 C; W = 5 um, ng = 1, |VDS| = 0.6 V, bulk to source; deck sizing/gmid.sp

#### sg13_lv_nmos, tt

| L (um) | gm/ID (1/V) | ID/(W/L) (uA) | abs VGS (mV) | 2ID/gm (mV) | VDS5 (mV) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|
| 0.13 | 5 | 15.6 | 819 | 400 | 202 | 15.9 | 54.4 |
| 0.13 | 10 | 3.02 | 589 | 200 | 98 | 18.5 | 23 |
| 0.13 | 15 | 0.785 | 479 | 133 | 45 | 16.7 | 9.75 |
| 0.13 | 20 | 0.288 | 421 | 100 | 26 | 17.6 | 5.09 |
| 0.13 | 25 | 0.0832 | 366 | 80 | 18 | 19.7 | 1.93 |
| 0.5 | 5 | 23.6 | 655 | 400 | 252 | 22.1 | 7.84 |
| 0.5 | 10 | 4.99 | 434 | 200 | 130 | 26.4 | 3.79 |
| 0.5 | 15 | 1.63 | 342 | 133 | 81 | 26.4 | 2.18 |
| 0.5 | 20 | 0.642 | 288 | 100 | 59 | 27.5 | 1.39 |
| 0.5 | 25 | 0.246 | 246 | 80 | 47 | 29.9 | 0.822 |
| 1 | 5 | 25.6 | 627 | 400 | 277 | 27.6 | 2.29 |
| 1 | 10 | 5.37 | 405 | 200 | 144 | 32.4 | 1.1 |
| 1 | 15 | 1.79 | 315 | 133 | 95 | 32.9 | 0.656 |
| 1 | 20 | 0.71 | 262 | 100 | 71 | 34.1 | 0.436 |
| 1 | 25 | 0.274 | 219 | 80 | 59 | 36.6 | 0.276 |
| 2 | 5 | 26.6 | 610 | 400 | 295 | 34.1 | 0.619 |
| 2 | 10 | 5.56 | 387 | 200 | 156 | 39.9 | 0.297 |
| 2 | 15 | 1.87 | 297 | 133 | 106 | 40.7 | 0.179 |
| 2 | 20 | 0.741 | 244 | 100 | 82 | 42 | 0.12 |
| 2 | 25 | 0.285 | 202 | 80 | 68 | 44.6 | 0.0789 |
| 4 | 5 | 27.1 | 597 | 400 | 310 | 41.8 | 0.161 |
| 4 | 10 | 5.66 | 373 | 200 | 166 | 49.1 | 0.077 |
| 4 | 15 | 1.91 | 284 | 133 | 116 | 50.2 | 0.0465 |
| 4 | 20 | 0.754 | 231 | 100 | 91 | 51.6 | 0.0313 |
| 4 | 25 | 0.289 | 188 | 80 | 77 | 54.4 | 0.0208 |

Peak gm/ID of sg13_lv_nmos (1/V, the weak-inversion ceiling) by length: 0.13 um: 27.9; 0.5 um: 31.1; 1 um: 31.5; 2 um: 31.7; 4 um: 31.8;

#### sg13_lv_pmos, tt

| L (um) | gm/ID (1/V) | ID/(W/L) (uA) | abs VGS (mV) | 2ID/gm (mV) | VDS5 (mV) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|
| 0.13 | 5 | 5.95 | 786 | 400 | 168 | 11.5 | 24.9 |
| 0.13 | 10 | 1.33 | 574 | 200 | 94 | 16.6 | 11.8 |
| 0.13 | 15 | 0.447 | 484 | 133 | 62 | 19.2 | 6.25 |
| 0.13 | 20 | 0.164 | 427 | 100 | 47 | 21.6 | 3.23 |
| 0.13 | 25 | 0.0384 | 363 | 80 | 41 | 24.5 | 1.03 |
| 0.5 | 5 | 5.74 | 745 | 400 | 321 | 43.7 | 1.9 |
| 0.5 | 10 | 1.3 | 533 | 200 | 205 | 83.7 | 0.941 |
| 0.5 | 15 | 0.462 | 448 | 133 | 161 | 118 | 0.557 |
| 0.5 | 20 | 0.189 | 397 | 100 | 143 | 166 | 0.348 |
| 0.5 | 25 | 0.0721 | 354 | 80 | 137 | 252 | 0.199 |
| 1 | 5 | 5.95 | 734 | 400 | 347 | 70.3 | 0.518 |
| 1 | 10 | 1.36 | 523 | 200 | 223 | 138 | 0.259 |
| 1 | 15 | 0.483 | 439 | 133 | 177 | 197 | 0.155 |
| 1 | 20 | 0.198 | 388 | 100 | 158 | 283 | 0.0995 |
| 1 | 25 | 0.0772 | 346 | 80 | 153 | 452 | 0.06 |
| 2 | 5 | 6.04 | 730 | 400 | 368 | 112 | 0.135 |
| 2 | 10 | 1.37 | 519 | 200 | 236 | 221 | 0.0674 |
| 2 | 15 | 0.486 | 434 | 133 | 188 | 315 | 0.0406 |
| 2 | 20 | 0.199 | 382 | 100 | 167 | 454 | 0.0262 |
| 2 | 25 | 0.0775 | 340 | 80 | 160 | 730 | 0.0162 |
| 4 | 5 | 6.07 | 729 | 400 | 387 | 176 | 0.0345 |
| 4 | 10 | 1.37 | 517 | 200 | 246 | 350 | 0.0171 |
| 4 | 15 | 0.484 | 431 | 133 | 196 | 497 | 0.0103 |
| 4 | 20 | 0.196 | 379 | 100 | 174 | 714 | 0.00664 |
| 4 | 25 | 0.0761 | 337 | 80 | 165 | 1150 | 0.00414 |

Peak gm/ID of sg13_lv_pmos (1/V, the weak-inversion ceiling) by length: 0.13 um: 26.8; 0.5 um: 30.9; 1 um: 31.6; 2 um: 31.8; 4 um: 31.9;

### slow_cold: build/runs/gmid-slow_cold/gmid.md

VDD 1.14 V, -20 C; W = 5 um, ng = 1, |VDS| = 0.6 V, bulk to source; deck sizing/gmid.sp

#### sg13_lv_nmos, slow_cold

| L (um) | gm/ID (1/V) | ID/(W/L) (uA) | abs VGS (mV) | 2ID/gm (mV) | VDS5 (mV) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|
| 0.13 | 5 | 15.8 | 890 | 400 | 209 | 18.2 | 55.1 |
| 0.13 | 10 | 3.56 | 682 | 200 | 113 | 22 | 26.8 |
| 0.13 | 15 | 1.06 | 582 | 133 | 61 | 20.6 | 12.7 |
| 0.13 | 20 | 0.409 | 527 | 100 | 36 | 19.9 | 6.96 |
| 0.13 | 25 | 0.191 | 493 | 80 | 24 | 21.1 | 4.26 |
| 0.5 | 5 | 28.1 | 729 | 400 | 244 | 23 | 9.24 |
| 0.5 | 10 | 6.56 | 523 | 200 | 130 | 27.7 | 4.88 |
| 0.5 | 15 | 2.31 | 437 | 133 | 83 | 28.1 | 2.91 |
| 0.5 | 20 | 1.01 | 390 | 100 | 60 | 29 | 1.96 |
| 0.5 | 25 | 0.481 | 356 | 80 | 47 | 30.8 | 1.37 |
| 1 | 5 | 32.3 | 702 | 400 | 269 | 28.1 | 2.89 |
| 1 | 10 | 7.31 | 490 | 200 | 143 | 33.5 | 1.47 |
| 1 | 15 | 2.6 | 406 | 133 | 95 | 34.3 | 0.896 |
| 1 | 20 | 1.14 | 358 | 100 | 71 | 35.4 | 0.617 |
| 1 | 25 | 0.541 | 325 | 80 | 58 | 37.5 | 0.446 |
| 2 | 5 | 34.6 | 682 | 400 | 289 | 34.4 | 0.809 |
| 2 | 10 | 7.7 | 468 | 200 | 154 | 41.1 | 0.404 |
| 2 | 15 | 2.75 | 384 | 133 | 104 | 42.2 | 0.247 |
| 2 | 20 | 1.2 | 336 | 100 | 80 | 43.5 | 0.171 |
| 2 | 25 | 0.566 | 302 | 80 | 66 | 45.6 | 0.125 |
| 4 | 5 | 35.8 | 666 | 400 | 304 | 42.1 | 0.214 |
| 4 | 10 | 7.91 | 451 | 200 | 163 | 50.3 | 0.106 |
| 4 | 15 | 2.82 | 366 | 133 | 113 | 51.9 | 0.0646 |
| 4 | 20 | 1.23 | 318 | 100 | 88 | 53.4 | 0.0447 |
| 4 | 25 | 0.574 | 284 | 80 | 74 | 55.7 | 0.0326 |

Peak gm/ID of sg13_lv_nmos (1/V, the weak-inversion ceiling) by length: 0.13 um: 35.8; 0.5 um: 37.5; 1 um: 37.7; 2 um: 37.8; 4 um: 37.8;

#### sg13_lv_pmos, slow_cold

| L (um) | gm/ID (1/V) | ID/(W/L) (uA) | abs VGS (mV) | 2ID/gm (mV) | VDS5 (mV) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|
| 0.13 | 5 | 6.2 | 877 | 400 | 163 | 11.1 | 26.3 |
| 0.13 | 10 | 1.52 | 678 | 200 | 89 | 15.8 | 13.6 |
| 0.13 | 15 | 0.58 | 599 | 133 | 56 | 18 | 8.04 |
| 0.13 | 20 | 0.265 | 553 | 100 | 41 | 20 | 5.08 |
| 0.13 | 25 | 0.123 | 519 | 80 | 33 | 21.8 | 3.08 |
| 0.5 | 5 | 6.71 | 817 | 400 | 319 | 42.2 | 2.25 |
| 0.5 | 10 | 1.58 | 610 | 200 | 201 | 77.6 | 1.14 |
| 0.5 | 15 | 0.598 | 531 | 133 | 154 | 104 | 0.7 |
| 0.5 | 20 | 0.275 | 486 | 100 | 132 | 135 | 0.473 |
| 0.5 | 25 | 0.134 | 454 | 80 | 122 | 179 | 0.323 |
| 1 | 5 | 7.1 | 808 | 400 | 346 | 68.1 | 0.626 |
| 1 | 10 | 1.67 | 601 | 200 | 219 | 128 | 0.316 |
| 1 | 15 | 0.631 | 522 | 133 | 171 | 173 | 0.196 |
| 1 | 20 | 0.288 | 476 | 100 | 149 | 228 | 0.133 |
| 1 | 25 | 0.14 | 444 | 80 | 139 | 310 | 0.0926 |
| 2 | 5 | 7.28 | 805 | 400 | 367 | 109 | 0.165 |
| 2 | 10 | 1.7 | 597 | 200 | 232 | 206 | 0.083 |
| 2 | 15 | 0.64 | 517 | 133 | 182 | 277 | 0.0513 |
| 2 | 20 | 0.29 | 471 | 100 | 159 | 365 | 0.0349 |
| 2 | 25 | 0.139 | 438 | 80 | 147 | 500 | 0.0243 |
| 4 | 5 | 7.35 | 804 | 400 | 384 | 171 | 0.0423 |
| 4 | 10 | 1.71 | 595 | 200 | 242 | 327 | 0.0211 |
| 4 | 15 | 0.638 | 515 | 133 | 190 | 439 | 0.013 |
| 4 | 20 | 0.287 | 469 | 100 | 166 | 577 | 0.00881 |
| 4 | 25 | 0.136 | 435 | 80 | 153 | 789 | 0.00615 |

Peak gm/ID of sg13_lv_pmos (1/V, the weak-inversion ceiling) by length: 0.13 um: 33.4; 0.5 um: 37.3; 1 um: 38; 2 um: 38.2; 4 um: 38.3;

### fast_hot: build/runs/gmid-fast_hot/gmid.md

VDD 1.26 V, 85 C; W = 5 um, ng = 1, |VDS| = 0.6 V, bulk to source; deck sizing/gmid.sp

#### sg13_lv_nmos, fast_hot

| L (um) | gm/ID (1/V) | ID/(W/L) (uA) | abs VGS (mV) | 2ID/gm (mV) | VDS5 (mV) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|
| 0.13 | 5 | 14 | 725 | 400 | 192 | 14.2 | 49 |
| 0.13 | 10 | 2.44 | 480 | 200 | 86 | 16.3 | 18.8 |
| 0.13 | 15 | 0.615 | 368 | 133 | 39 | 15.6 | 7.82 |
| 0.13 | 20 | 0.166 | 293 | 100 | 24 | 17.5 | 3 |
| 0.13 | 25 | n/r | n/r | 80 | n/r | n/r | n/r |
| 0.5 | 5 | 17.8 | 562 | 400 | 254 | 21.5 | 5.92 |
| 0.5 | 10 | 3.43 | 328 | 200 | 128 | 25 | 2.69 |
| 0.5 | 15 | 1.02 | 229 | 133 | 80 | 25.1 | 1.49 |
| 0.5 | 20 | 0.336 | 165 | 100 | 59 | 27 | 0.834 |
| 0.5 | 25 | 0.0465 | 79 | 80 | 49 | 30.7 | 0.186 |
| 1 | 5 | 18.6 | 537 | 400 | 280 | 27.2 | 1.66 |
| 1 | 10 | 3.6 | 304 | 200 | 144 | 31.1 | 0.764 |
| 1 | 15 | 1.09 | 206 | 133 | 95 | 31.5 | 0.441 |
| 1 | 20 | 0.36 | 143 | 100 | 73 | 33.4 | 0.264 |
| 1 | 25 | 0.0604 | 64 | 80 | 62 | 37.3 | 0.0796 |
| 2 | 5 | 19 | 523 | 400 | 299 | 33.8 | 0.441 |
| 2 | 10 | 3.68 | 290 | 200 | 158 | 38.5 | 0.203 |
| 2 | 15 | 1.12 | 193 | 133 | 108 | 39 | 0.119 |
| 2 | 20 | 0.369 | 129 | 100 | 84 | 41 | 0.0734 |
| 2 | 25 | 0.0655 | 53 | 80 | 73 | 45.2 | 0.0255 |
| 4 | 5 | 19.2 | 514 | 400 | 314 | 41.5 | 0.114 |
| 4 | 10 | 3.73 | 280 | 200 | 168 | 47.4 | 0.0524 |
| 4 | 15 | 1.14 | 183 | 133 | 119 | 48.2 | 0.0308 |
| 4 | 20 | 0.373 | 119 | 100 | 95 | 50.2 | 0.0192 |
| 4 | 25 | 0.067 | 44 | 80 | 82 | 54.7 | 0.00711 |

Peak gm/ID of sg13_lv_nmos (1/V, the weak-inversion ceiling) by length: 0.13 um: 23.2; 0.5 um: 25.9; 1 um: 26.2; 2 um: 26.2; 4 um: 26.1;

#### sg13_lv_pmos, fast_hot

| L (um) | gm/ID (1/V) | ID/(W/L) (uA) | abs VGS (mV) | 2ID/gm (mV) | VDS5 (mV) | gm/gds | fT (GHz) |
|---|---|---|---|---|---|---|---|
| 0.13 | 5 | 5.99 | 690 | 400 | 175 | 12.1 | 24.8 |
| 0.13 | 10 | 1.15 | 456 | 200 | 99 | 17.4 | 10.2 |
| 0.13 | 15 | 0.311 | 350 | 133 | 68 | 20.6 | 4.46 |
| 0.13 | 20 | 0.0582 | 255 | 100 | 55 | 24.1 | 1.23 |
| 0.13 | 25 | n/r | n/r | 80 | n/r | n/r | n/r |
| 0.5 | 5 | 4.98 | 658 | 400 | 323 | 45.8 | 1.63 |
| 0.5 | 10 | 1.06 | 437 | 200 | 211 | 92.3 | 0.774 |
| 0.5 | 15 | 0.334 | 343 | 133 | 171 | 141 | 0.425 |
| 0.5 | 20 | 0.106 | 278 | 100 | 160 | 229 | 0.222 |
| 0.5 | 25 | 0.00876 | 170 | 80 | 170 | 554 | 0.0329 |
| 1 | 5 | 5.03 | 646 | 400 | 349 | 73.5 | 0.434 |
| 1 | 10 | 1.08 | 427 | 200 | 228 | 153 | 0.21 |
| 1 | 15 | 0.347 | 335 | 133 | 187 | 237 | 0.119 |
| 1 | 20 | 0.114 | 270 | 100 | 175 | 402 | 0.0661 |
| 1 | 25 | 0.0158 | 184 | 80 | 185 | 1060 | 0.0173 |
| 2 | 5 | 5.05 | 641 | 400 | 371 | 117 | 0.112 |
| 2 | 10 | 1.09 | 422 | 200 | 241 | 244 | 0.0544 |
| 2 | 15 | 0.348 | 329 | 133 | 197 | 379 | 0.0311 |
| 2 | 20 | 0.115 | 265 | 100 | 183 | 644 | 0.0177 |
| 2 | 25 | 0.018 | 184 | 80 | 188 | 1650 | 0.00543 |
| 4 | 5 | 5.04 | 639 | 400 | 389 | 184 | 0.0284 |
| 4 | 10 | 1.08 | 420 | 200 | 252 | 384 | 0.0138 |
| 4 | 15 | 0.345 | 326 | 133 | 206 | 594 | 0.00789 |
| 4 | 20 | 0.113 | 263 | 100 | 189 | 998 | 0.00454 |
| 4 | 25 | 0.0184 | 183 | 80 | 187 | 2260 | 0.00147 |

Peak gm/ID of sg13_lv_pmos (1/V, the weak-inversion ceiling) by length: 0.13 um: 21.7; 0.5 um: 25.4; 1 um: 25.9; 2 um: 26.2; 4 um: 26.3;

Peak gm/ID (the weak-inversion ceiling) at L = 4 um: NMOS 37.8, 31.8 and 26.1 /V, PMOS 38.3, 31.9
and 26.3 /V at slow_cold, tt and fast_hot (last line of each table).

## 2. Devices of the level stack (sizing/levels.sp, sizes.md)

Each device is sized once, at tt, for its gm/ID at its stated current (the W that a 5 um unit at
|VDS| = 0.6 V gives, from build/runs/levels-tt/sizes.md, rounded to whole fingers of at most
10 um), and then biased at the same current at every corner: the corner moves VGS and gm/ID, not
W. Its VGS is read where its drain current crosses the stated current in a 0.5 mV |VGS| sweep.

| device | W/L (um), fingers | I | gm/ID aimed at tt | W for that gm/ID at slow_cold / tt / fast_hot (um) | gm/ID with the W used, slow_cold / tt / fast_hot | abs VGS (mV), slow_cold / tt / fast_hot | Vth (mV), slow_cold / tt / fast_hot |
|---|---|---|---|---|---|---|---|
| preamp input NMOS, VDS 0.6 V | 768/0.5, 96 | 2.5 mA | 15 | 541 / 769 / 1223 | 17.1 / 15.1 / 13.0 | 404 / 332 / 253 | 335 / 260 / 175 |
| PA sink NMOS, VDS = VIN | 405/2, 45 | 150 uA | 20 | 250 / 405 / 813 | 23.2 / 20.0 / 16.9 | 304 / 238 / 165 | 270 / 201 / 121 |
| op-amp output NMOS (floor), VDS 0.6 V | 48/0.5, 6 | 300 uA | 12 | 36 / 49 / 73 | 13.5 / 12.0 / 10.4 | 447 / 380 / 309 | 335 / 260 / 175 |
| stage-1 pair PMOS, bulk to source, VSD 0.5 V | 186/0.5, 24 | 100 uA | 18 | 135 / 186 / 291 | 20.0 / 17.8 / 15.9 | 486 / 417 / 332 | 431 / 364 / 284 |
| stage-1 tail PMOS, VSD 0.6 V | 230/1, 24 | 200 uA | 12 | 183 / 230 / 298 | 13.1 / 11.9 / 10.8 | 546 / 485 / 409 | 421 / 354 / 274 |
| output follower PMOS, bulk to source, VSD = VDD - 0.15 V | 630/0.3, 70 | 250 uA | 22 | 392 / 628 / 1582 | 25.8 / 22.5 / 19.4 | 462 / 386 / 293 | 443 / 375 / 293 |
| follower current source PMOS, VSD 0.6 V | 184/1, 20 | 250 uA | 10 | 150 / 185 / 231 | 10.8 / 9.9 / 9.0 | 584 / 526 / 454 | 421 / 354 / 274 |

Vth is the model's operating-point threshold at the bias (with DIBL at the stated |VDS|). The
PA sink's row is from the sweep with its drain at VIN (analysis B of the deck).

## 3. DC level stack (sizing/levels.sp, levels.md)

Runs: build/runs/levels-slow_cold, levels-tt and levels-fast_hot. All levels in mV. Vdsat is
2ID/gm at the bias point and decides pass or fail; the margin with VDS5 in place of 2ID/gm is in
brackets. Totals are summed before rounding, so a term may be 1 mV off the total.

| line | figure | slow_cold (1.14 V, -20 C) | tt (1.20 V, 27 C) | fast_hot (1.26 V, 85 C) |
|---|---|---|---|---|
| VIN | VGS of the input NMOS 768/0.5 um at 2.5 mA | 404 | 332 | 253 |
| PA floor | PA_min = VIN - 120 | 284 | 212 | 133 |
| | sink 405/2 um, 150 uA, VDS = VIN: 2ID/gm (VDS5) | 86 (69) | 100 (79) | 118 (92) |
| | margin PA_min - (Vdsat + 40) | 158 pass (175) | 71 pass (92) | **-26 FAIL** (1) |
| VG | VG for 500 kOhm, unit 3/75 um, source at VIN, bulk at 0 | 778 | 677 | 574 |
| | Vth with body effect; Vov = VG - VIN - Vth | 255; 118 | 197; 149 | 125; 196 |
| | the same length as 8 x 9.375 um in series: VG | 822 | 709 | 596 |
| | gate current of one unit at VG (nA) | 0.03 | 0.16 | 1.02 |
| | margin VDD - 100 - VG | 262 pass | 423 pass | 586 pass |
| stage-1 input | VREF (= VIN) + VSG(pair) + Vdsat(tail) | 404 + 486 + 153 = 1043 | 332 + 417 + 168 = 917 | 253 + 332 + 185 = 769 |
| | margin VDD - 40 - sum | 57 pass (25) | 243 pass (211) | 451 pass (417) |
| output | Vdsat(op-amp NMOS) + 320 + VSG(follower) + Vdsat(source) | 148 + 320 + 462 + 184 = 1114 | 166 + 320 + 386 + 202 = 1074 | 192 + 320 + 293 + 221 = 1026 |
| | margin VDD - 40 - sum | **-14 FAIL** (16) | 86 pass (124) | 194 pass (242) |
| SH rest | SH = VDD - 150 - VSG(follower at OUT's rest) | 528 | 664 | 817 |
| | SH_min = SH - 320, margin to the op-amp floor | 60 pass (114) | 177 pass (237) | 305 pass (373) |
| source at rest | the follower's source at VSD = 150 mV (OUT at rest): margin 150 - (Vdsat + 40) | **-74 FAIL** (-98) | **-92 FAIL** (-114) | **-111 FAIL** (-132) |
| | its current at VSD = 150 mV against 0.6 V | 90 % | 89 % | 88 % |
| PA gain bound | gm(input) / gds(sink) at VDS = VIN, against 72 dB | **53.1 dB FAIL** | **52.1 dB FAIL** | **51.0 dB FAIL** |

The first five lines are the architecture's stack; the last two are consequences of it that the same
runs measure: where the follower's current source sits when OUT rests 0.15 V under VDD, and the DC
gain that a single long sink allows at PA (gm of the input device over gds of the sink, both at
their bias, the sink at VDS = VIN), whatever the PMOS cascode above PA adds.

## 4. What the stack means

- The PA floor is thinnest at fast_hot, not slow_cold: the input NMOS's threshold falls to 175 mV
  (335 mV at slow_cold), VIN to 253 mV and PA_min to 133 mV, while the sink's 2ID/gm rises as its
  fixed W leaves weak inversion (gm/ID 16.9). It fails by 26 mV on 2ID/gm and holds by 1 mV on VDS5;
  ff_low_hot gives the same figures. Even at the weak-inversion ceiling (gm/ID about 26 at fast_hot,
  2ID/gm about 76 mV) the margin would be about 17 mV. The lever is VIN at fast_hot (a higher input
  VGS, i.e. a lower gm/ID for the input device) or a smaller swing allowance under VIN.
- One long sink can't give the preamp 72 dB: its own gm/gds (about 40 at L = 2 um) caps the gain at
  51 to 53 dB. A cascode on the sink is needed, and its VDS adds to the PA floor, which fast_hot
  does not have. This, with the line above, is the tightest point of the whole stack and sets the
  preamp's topology before its sizes.
- VG has room at every corner (262 mV at slow_cold); the overdrive left at slow_cold is 118 mV. With
  the kit's sigma(VT) = 3.9 mV um / sqrt(225 um2) = 0.26 mV, sigma(I)/I is about 0.26/118 = 0.2 % a
  unit (arithmetic, not a mismatch run), inside the 0.75 % budget. The unit's gate current reaches 1
  nA at fast_hot, half the +-1 mV test current; it flows into IN and PA as a DC current. The 75 um
  gate is beyond the model's 10 um length range: the same length as 8 in-range devices in series
  needs 22 to 44 mV more VG, which is the uncertainty to carry.
- Stage-1 input holds, with 57 mV at slow_cold (25 mV on the tail's VDS5): the PMOS pair's VSG is
  486 mV there, with the fixed W pushed to gm/ID 20.
- The output stack fails by 14 mV at slow_cold and by 37 mV at ss_hot (build/runs/levels-ss_hot:
  heat lowers the op-amp NMOS's and the source's gm/ID, 2ID/gm 197 and 227 mV, while ss keeps the
  follower's VSG at 393 mV and VDD is 1.14 V), and the follower's current source cannot sit at 150
  mV: it needs 184 to 221 mV of 2ID/gm plus 40 mV at the three corners, so at rest it is in triode
  and passes 88 to 90 % of its saturated current. Either OUT rests lower (224 to 261 mV under VDD by
  these figures) or the source runs deeper in weak inversion; the follower's VSG (462 mV at
  slow_cold, gm/ID 25.8) leaves SH resting at 528 mV there, as planned.
- For the same gm/ID, fast_hot needs 1.25 to 2.5 times the tt width and slow_cold 0.6 to 0.8 times
  (sizes table): a device sized for its gm/ID at tt runs deeper in weak inversion at slow_cold (the
  follower at 25.8) and nearer strong inversion at fast_hot.

## 5. Not run for sections 1 to 5

No .noise, transient, mismatch or loop run; no run of a drawn block. The levels at the crossings
ss_hot, ff_cold and ff_low_hot were run once and are not in `make sizing`; the gm/ID sweep was
not run at the crossings.

## 6. The first cut as built, against the planned stack (superseded by section 10)

The first-cut channel differs from the plan above where the plan failed (section 4 and the design
failures below): the input device is L = 0.13 um (not 0.5 um), for VIN; the sink under PA is
cascoded and the PMOS cascode regulated, for gain. The level stack that the channel itself prints
(func bench in `signoff run signoff/groupstrip.toml`, schematic netlists, 20 pF, transistor
channel; full scale is 100 fC in the high range and 400 fC in the low range):

| level (V) | slow_cold (1.14 V, -20 C) | tt (1.20 V, 27 C) | fast_hot (1.26 V, 85 C) |
|---|---|---|---|
| VIN (IN at rest) | 0.504 | 0.431 | 0.353 |
| VREF | 0.504 | 0.432 | 0.355 |
| VG; VDD - VG | 0.936; 0.204 | 0.846; 0.354 | 0.772; 0.488 |
| PA at rest; at full scale, high / low range | 0.504; 0.456 / 0.450 | 0.431; 0.380 / 0.376 | 0.351; 0.296 / 0.293 |
| S1 at rest; at full scale, high / low | 0.504; 0.754 / 0.764 | 0.433; 0.705 / 0.715 | 0.359; 0.657 / 0.667 |
| VREF2 | 0.509 | 0.532 | 0.482 | 0.497 | 0.449 | 0.521 | 0.537 | 0.477 |
| SH at rest; at full scale, high / low | 0.537; 0.249 / 0.245 | 0.587; 0.274 / 0.271 | 0.625; 0.283 / 0.280 |
| OUT at rest; VDD - OUT | 0.989; 0.151 | 0.983; 0.217 | 0.954; 0.306 |

- PA's lowest point (fast_hot, 0.293 V) sits 0.16 V above the sink cascode's source S (0.13 V),
  where the plan needed 0.04 V over the sink floor; the planned figure for this line (section 3)
  failed by 26 mV with the 0.5 um input device and one long sink.
- VG keeps 204 mV under VDD at slow_cold (the plan asks for 100 mV).
- SH's lowest point, 0.245 V at slow_cold, is above the op-amp's 3 dB output floor there
  (0.20 V, op-amp block bench).
- OUT rests 0.15 V under VDD at slow_cold only: 0.22 V at tt and 0.31 V at fast_hot. The follower's
  replica (outbuf) takes its 10 uA from an NMOS copy whose drain sits 0.3 V above its diode's, and
  the LV NMOS's output conductance gives it 23 % more current at tt (12.3 uA, an operating-point
  run); the rest is the bias current's corner spread through RO. OUT's swing and linearity hold
  (hi and lo benches), so the budget line "OUT rests 0.15 V under VDD" is moved to "0.15 to 0.31 V
  under VDD" for the first cut; a cascoded replica sink is the fix when the output is drawn.
- Power at tt: 6.08 mW (startup bench, mean supply current 200 us after a 1 us ramp), against 8 mW;
  the preamp takes 4.0 mA of the 5.1 mA.

## 7. Noise at 20 pF, high range (first cut)

ENC from the noise bench (`.noise` 1 kHz to 1 GHz with IN's current source as input, gain from a
50 fC transient at the same corner; `signoff run`): 956 e at tt, 888 e at slow_cold, 1049 e at
fast_hot, against 1500 (the stretch row's 1000 is met at tt and slow_cold, missed at fast_hot).

The first full channel gave 1739 e at tt. Where it came from was found with ngspice's
per-generator noise (the `noise ... 1` summary; its per-device totals are not consistent with the
total and were not used, nor its rppd entries) and by swapping one part at a time for a noiseless
stand-in (ENC at 1 pF, tt):

| source (first full channel) | share of the output noise power, tt, 20 pF | fixed by |
|---|---|---|
| regulating amplifier MA and its load MAS at 5 uA | 22 % | 40 uA, MAS on the filtered line (failure 3) |
| feedback units, idle (F1..F3) and active | about 25 % | idle units' gates off in the high range (failure 19) |
| VG's noise through the units' gate capacitance | 25 % at 1 pF | RFR/CFR on the VG buffer's source (failure 11) |
| VREF's filter and VREF2's divider | (not split out) | larger filters (failure 10) |
| input device (thermal, 1/f, induced gate noise) | about 10 % | 1.5 x its current (failure 20) |
| stage-1 op-amp; biquad op-amp; R1 | about 7 %; 5 %; 2 % | not changed |

The remaining noise is mostly parallel and post-preamp noise: ENC was 1456 e at 1 pF against 1739 e
at 20 pF on the first channel (noise bench at 1, 20 and 50 pF, tt). A long triode FET is a
distributed RC line whose admittance, and so whose current noise, rises as sqrt(f) above
1/(2 pi R C) (about 0.3 MHz here), which is why the units matter so much.

## 8. Design failures met in the first cut, with cause and fix

Each in a few lines; the run that showed it is named.

1. **One long sink under PA gave 52 dB** (sizing/levels.sp, all corners). Cause: the LV NMOS's
   Early voltage is 2-4 V even at L = 2..8 um. Fix: a cascoded sink (MCN over MS, both near weak
   inversion, MS's drain held at 0.12 V by MB1 over RB).
2. **A plain PMOS cascode gave 58-60 dB** (scratch preamp, open loop, tt). Cause: M1 at L = 0.13
   um leaves X at 0.46 kOhm, so the cascode's gain times that is only 25 kOhm. Fix: MC's gate
   regulated by MA (74 dB at tt, 71 dB at fast_hot, open-loop test of the 2.3 mA preamp).
3. **The regulating amplifier was 22 % of the output noise** (noise bench, tt, first try: ENC 1739
   e). Cause: MA's noise reaches IN divided only by gm1 x 0.46 kOhm. Fix: MA and MAS at 40 uA,
   MAS's gate on the filtered line. **That then cut the low range's phase margin at 20 pF to 34
   deg** (loop bench, tt): the fast regulating loop put its doublet into the preamp loop's crossing.
   Fix: CVBC, 2 pF on MC's gate (67 deg).
4. **VIN too low for the sink at fast_hot** (sizing/levels.sp: PA floor -26 mV with the 0.5 um
   input device). Fix: L = 0.13 um, whose threshold is the highest (VIN 0.35 V at fast_hot).
5. **The VG loop had positive feedback at high frequency** (scratch replica, loop broken at the
   amplifier). Cause: the units' gate capacitance couples VG straight into the sensed node B,
   opposite to the resistive path. Fix: a one-stage amplifier with its dominant pole at vgc
   (10 pF), crossing near 10 kHz (loop bench: 95-137 deg).
6. **PA's step pulled VG, and 35 % of the pulse's charge went astray** (scratch core with an ideal
   stage 1: S1 stepped 84 mV, not 160). Cause: the units' gate capacitance couples PA into VG, and a
   slow loop let VG stay displaced for microseconds, injecting charge into IN and SVG. Fix: a
   PMOS follower (0.2 mA) drives VG, and the unit was cut from 3u/75u to 2u/50u (half the
   coupling; 0.5 % a unit of sigma(R)/R, inside the 0.75 % budget).
7. **Units of 50-75 um length** are outside the model's 10 um length range (sizing/levels.sp
   note). Fix: each unit is five 2u/10u devices in series.
8. **The bias lines' noise through the 250:1 mirror** (hand estimate: 6 nV/rtHz at IN, ten times
   M1's). Fix: 500 kOhm / 40 pF on MP's and MS's gates. 10 pF was not enough: the filter's own
   resistor still gave 0.45 nV/rtHz at IN (noise runs, tt).
9. **VREF2's divider, taken from the filtered VREF, pulled SVG 70 mV away from IN** (func bench
   with a stand-in op-amp, tt): the divider's current flowed through the filter's 200 kOhm. Fix:
   the divider starts at VREF itself.
10. **VREF's and VREF2's filters were noise sources** (noise bench, tt): 200 kOhm / 4 pF leaves
   4 nV/rtHz at 3 MHz on stage 1's (+) input, and VREF2's 65 kOhm / 2 pF about 33 nV/rtHz below
   1.2 MHz. With 2 pF, the input pair also coupled the signal into VREF2 and cost 15 % of the
   gain. Fix: 1 MOhm / 20 pF on VREF, 20 pF on VREF2.
11. **The VG buffer's current source carried the VBP line's noise onto VG** (noise bench, 1 pF: VG
   ideal cut ENC from 1349 to 1074 e). Fix: RFR/CFR on its gate.
12. **The biquad's Q rose with the real op-amps: a 7 % lobe 240 ns after the peak** (mm bench, tt,
   no mismatch: undershoot 5.8 % high, 6.9 % low). Fix: Q = 0.5 designed (lobe under 0.01 %).
13. **Peaking 88 ns with the real op-amps** (hi bench, tt; 72 ns with ideal ones). Fix: the
   shaper's poles at 45 ns and 4.95 MHz (58.5 to 92.3 ns over the corners, `signoff run`).
14. **The replica's VREF loop had 47 deg** (loop bench, tt) once its regulating amplifier was
   scaled up with the preamp's. Fix: CR 8 pF and CVBCR 80 fF (67-78 deg).
15. **The cascode branch slewed at slow_cold in the low range** (lo bench, slow_cold, 20 pF: INL
   1.6 %, PA overshooting 40 % on a 400 fC hit). Cause: 0.15 mA at tt is 0.1 mA at slow_cold
   (the bias runs at 0.68x), into about 20 pF at PA. Fix: 0.3 mA (INL 0.15 %).
16. **The loop bench read no loop gain at slow_cold** (loop bench: |T| = 0.0001 at 10 Hz). Cause:
   ngspice's operating point failed there and its transient fallback ran only 10 us, leaving IN at
   0.09 V. Fix: `optran` for 400 us (signoff/groupstrip.toml [spice] init).
17. **The noise bench ran no analysis** (ngspice: no data saved for noise): a `save` before
   `noise` empties it. Fix: save after. **The mm bench's ratio found no vector**: the high-range
   figure lives in the first transient's plot. Fix: `tran1.` prefix.
18. **Start-up gain 6 % low at slow_cold after the 1 us ramp** (startup bench: 2.59 mV/fC, OUT
   0.10 V above its rest 60 us after the ramp). Cause: the 20 us filters and the 10 kHz VG loop
   had not settled. Fix: the hit 200 us after the ramp.

The bias block's own failures (benches/blocks/bias.sp): the supply moved the reference 2.3 % per
50 mV (DIBL in MN2; fix: a cascode on MN2); the start-up injector stayed on at cold (MS2 at 1 um
against MN1's 2 um; fix: equal lengths); a slow start on the 1 us ramp (fix: 55 fF kick capacitor);
the PMOS master's feed in triode at ss_hot (fix: smaller drop resistors, W/L 4). The op-amp's
(benches/blocks/opamp.sp): 58 dB with a plain mirror load (fix: cascoded mirror, short-L M6); the
tail out of saturation with inputs at 0.60 V at slow_cold (fix: 1440u pair in deep weak
inversion); 57 deg at fast_hot from OUT pulling the bias line through M7 (fix: RC on the tail
gate); a nulling resistor too large (fix: 716 Ohm); the output stays linear only down to
0.19-0.29 V, not 0.15 V (not fixed: kept above by the level stack).

19. **The idle feedback units cost noise and gain in the high range** (func bench, tt, 50 pF:
   high-range peak 144.3 mV, 147.1 mV with their gates at VSS; noise bench: idle and active units
   about 25 % of the noise power). Cause: with both ends at IN, a unit is still a distributed RC
   line to VG: it injects its channel noise into IN through its gate capacitance and acts as a
   lossy capacitance at IN. Fix: F1..F3's gates on their own line, VG in the low range and VSS in
   the high range (fbarray: MGP, MGN, MGD); ENC 1259 to 1011 e at tt.
20. **The range ratio at 50 pF** (mm bench, 30 samples: 3.66 at fast_hot, 50 pF, with 2.2 mA in the
   input device). Cause: the high range's closed preamp loop is the slowest (feedback factor
   2/55), so its ballistic deficit is the largest. Fix (partial): 3.45 mA in the input device
   (power 6.1 mW at tt): 3.86 at fast_hot, 50 pF; still open (section 9).

Sections 6 to 8 describe the first cut; its figures there are that circuit's. The first cut's failures
5, 6 and 11 (the one-stage VG servo, its follower, its current source on the VBP line) were
replaced by the servo of section 10.2.

## 9. What changed after the first cut

The circuit review of the first cut (design review, findings R9 to R13 and R17 to R19) and the
plan's later cases (R14 to R16, R20 to R24) were worked through; each is a row of
doc/design_review.rst with the run that covers it. In short:

- preamp: the sink cascode's gate is regulated by MBN (a gain-boosted cascode), the sink and cascode
  widened into deep weak inversion, the input device at 4.37 mA (R9);
- replica: a two-stage Miller servo for VG; A and B brought out as ports for the startup bench's
  servo-error figure (R10, R12, R15);
- feedback array: six cells (Cpz halved to 4 pF, G = 2 and 0.5) and range switching that puts no
  charge into IN (R17);
- shaper: C1 0.5 pF and R1 90 kOhm (with Cpz), biquad gain 1.97, VREF2 held by 40 pF (R18);
  op-amps with a level-shifted cascode mirror (R13);
- output buffer: the replica's NMOS sink cascoded; bias block: its unused line removed;
- benches: a 1 ns step with trapezoidal integration and interpolated extrema (R19); a loop bench
  that finds the core's devices by their nets, prints every loop's gain at 10 Hz and the preamp's
  gain with PA held at the bottom of a full-scale pulse (R11, R20); a saturation-margin bench (R22);
  benches for the replica's state after start-up, a range change, an overload and the low range's
  pile-up (R15, R17, R18, R24);
- the core (preamp, fbarray, replica) drawn by layout/csa_core.py and every channel row run on its
  extraction (R16, R21; layout/README.md).

## 10. Corners closed and the core drawn: the circuit as built

Figures below are from the runs named beside them. "Schematic" runs use the leaves that `make
netlist` writes (tools/run-deck, or `tools/crossings.py` for the corners and crossings table);
"extracted" runs are `signoff sim signoff/groupstrip.toml BENCH --corner C`, which simulates the
drawn core's extraction (Magic, capacitance only, its fingers joined by tools/merge_fingers.py)
inside the schematic channel. The README's results table is CI's `signoff run`.

### 10.1 Level stack at the corners and crossings

func bench at 20 pF, schematic leaves (tools/run-deck benches/func.sp CORNER cdet=20p). The rows
from S1 down were run again after the shaper's change (10.4 item 22) on the extracted core: a scratch
deck on the benches' harness with a 100 fC hit in the high range and a 400 fC hit in the low range
(tools/run-deck DECK CORNER cdet=20p --extracted), and the func peaks from `make crossings`. Full
scale is 100 fC (high range) and 400 fC (low).

| level (V) | tt | slow_cold | fast_hot | ss_hot | ff_low_hot | ff_cold | ss_fastpass | ff_slowpass |
|---|---|---|---|---|---|---|---|---|
| VDD | 1.200 | 1.140 | 1.260 | 1.140 | 1.140 | 1.260 | 1.140 | 1.260 |
| VIN (IN at rest) | 0.445 | 0.515 | 0.370 | 0.477 | 0.375 | 0.413 | 0.529 | 0.352 |
| VREF | 0.447 | 0.516 | 0.374 | 0.478 | 0.379 | 0.415 | 0.529 | 0.356 |
| VG | 0.819 | 0.925 | 0.719 | 0.878 | 0.724 | 0.759 | 0.957 | 0.670 |
| PA at rest | 0.445 | 0.515 | 0.369 | 0.477 | 0.374 | 0.412 | 0.529 | 0.350 |
| PA at full scale, high / low | 0.389 / 0.386 | 0.464 / 0.459 | 0.307 / 0.305 | 0.424 / 0.421 | 0.313 / 0.310 | 0.352 / 0.348 | 0.469 / 0.463 | 0.297 / 0.296 |
| S1 at rest | 0.447 | 0.515 | 0.377 | 0.477 | 0.381 | 0.415 | 0.528 | 0.359 |
| S1 at full scale, high / low | 0.741 / 0.742 | 0.782 / 0.785 | 0.703 / 0.704 | 0.747 / 0.748 | 0.708 / 0.708 | 0.738 / 0.741 | 0.849 / 0.854 | 0.629 / 0.629 |
| VREF2 | 0.509 | 0.532 | 0.482 | 0.497 | 0.449 | 0.521 | 0.537 | 0.477 |
| VSH0 | 0.634 | 0.565 | 0.696 | 0.536 | 0.586 | 0.732 | 0.552 | 0.717 |
| SH at rest | 0.632 | 0.564 | 0.691 | 0.534 | 0.582 | 0.729 | 0.551 | 0.711 |
| SH at full scale, high / low | 0.328 / 0.329 | 0.287 / 0.288 | 0.353 / 0.354 | 0.264 / 0.265 | 0.243 / 0.244 | 0.384 / 0.384 | 0.203 / 0.202 | 0.443 / 0.445 |
| OUT at rest | 1.026 | 1.016 | 1.017 | 0.943 | 0.909 | 1.098 | 1.012 | 1.024 |
| VDD - VG | 0.381 | 0.215 | 0.541 | 0.262 | 0.416 | 0.501 | 0.183 | 0.590 |
| VDD - OUT | 0.174 | 0.124 | 0.243 | 0.197 | 0.231 | 0.162 | 0.128 | 0.236 |
| func peaks, 50 fC high / 200 fC low (mV) | 147.9 / 147.2 | 134.1 / 133.7 | 164.6 / 164.2 | 131.7 / 131.2 | 164.7 / 164.3 | 168.0 / 167.3 | 168.3 / 168.5 | 131.3 / 130.6 |


- PA's lowest point is 0.296 V (ff_slowpass, low range): S, which MBN holds at its own VGS, sits
  about 0.15 V under it at the fast and hot corners; the sink and its cascode keep at least 2 mV
  over the model's Vdsat there (margin bench, 10.3).
- VG keeps 0.183 V under VDD at ss_fastpass, its tightest point (the follower's pull-up keeps
  63 mV of margin there, op run of the replica); 0.215 V at slow_cold.
- SH rests within 7 mV of VSH0 everywhere (the biquad's reference is the divider of VSH0 and
  VREF in its own ratio, finding R14); its lowest point, 0.202 V at ss_fastpass, is where the
  op-amp's output device keeps its margin (margin bench).
- OUT rests 0.12 to 0.24 V under VDD (the follower replica's sink is cascoded; 0.15 to 0.31 V in
  the first cut); the rest of the spread is the bias current through RO.

### 10.2 Corners and crossings table

`make crossings CROSS_JOBS=8` (tools/crossings.py, 2026-12-23, 17 min on 8 cores): the channel's
benches on the extracted core (fingers joined), the op-amp and bias block benches on schematic
leaves, nominal (no mismatch sample), 50 pF unless the column says otherwise. The corners are the
three locked ones and every end of the supply and temperature ranges with typical, slow and fast
transistors, with the passives at the transistors' own side or against them (the passives are
typical with tt). build/crossings/crossings.md has every printed figure of each bench; the
columns below are the rows that bear on the findings. "least margin" is the margin bench's least
Vds - Vdsat at rest and through the full-scale pulses; the tail margin is the op-amp block bench's
copy F, inputs at 0.60 V.

| corner | undershoot, high / low (%) | ratio | 50 fC / 200 fC peaks, 20 pF (mV) | pileup / pileup_low, 50 pF (%) | least margin (mV) | preamp PM, high / low (deg) | stage 1 / biquad PM (deg) | op-amp GBW (MHz) | tail margin at 0.6 V (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 1.20 V, 27 C) | 0.015 / 0.025 | 3.991 | 147.9 / 147.2 | 1.06 / 1.00 | 7.29 | 77.7 / 69.2 | 78.1 / 83.7 | 175 | 90.1 |
| slow_cold (ss, 1.14 V, -20 C, wcs) | 0.017 / 0.063 | 3.986 | 134.1 / 133.7 | 0.67 / 2.12 | 5.86 | 82.6 / 70.7 | 77.0 / 84.7 | 133 | -0.2 |
| fast_hot (ff, 1.26 V, 85 C, bcs) | 0.014 / 0.019 | 3.990 | 164.6 / 164.2 | 0.67 / 0.71 | 3.87 | 73.7 / 65.4 | 78.9 / 82.3 | 235 | 184.2 |
| ss_hot (ss, 1.14 V, 85 C, wcs) | 0.017 / 0.033 | 3.999 | 131.7 / 131.2 | 0.97 / 1.43 | 4.93 | 79.6 / 70.4 | 79.8 / 86.3 | 149 | -4.6 |
| ff_low_hot (ff, 1.14 V, 85 C, bcs) | 0.014 / 0.020 | 3.988 | 164.7 / 164.3 | 0.68 / 0.85 | 3.48 | 74.3 / 65.7 | 78.5 / 82.3 | 231 | 66.6 |
| ff_cold (ff, 1.26 V, -20 C, bcs) | 0.012 / 0.018 | 3.975 | 168.0 / 167.3 | 0.58 / 0.80 | 6.63 | 77.5 / 67.8 | 76.4 / 81.2 | 214 | 192.4 |
| ss_fastpass (ss, 1.14 V, -20 C, bcs) | 0.012 / 0.075 | 3.955 | 168.3 / 168.5 | 0.72 / 2.25 | -6.33 | 82.9 / 69.1 | 73.8 / 81.1 | 192 | -11.3 |
| ff_slowpass (ff, 1.26 V, 85 C, wcs) | 0.019 / 0.026 | 3.998 | 131.3 / 130.6 | 1.09 / 1.20 | -4.73 | 75.1 / 68.1 | 81.7 / 86.5 | 163 | 202.9 |
| tt_cold_low (tt, 1.14 V, -20 C) | 0.014 / 0.031 | 3.979 | 149.1 / 148.7 | 0.76 / 1.09 | 6.38 | 80.0 / 70.0 | 76.5 / 82.8 | 164 | 36.2 |
| tt_cold_high (tt, 1.26 V, -20 C) | 0.014 / 0.024 | 3.985 | 148.9 / 148.5 | 0.74 / 0.94 | 6.57 | 78.7 / 69.5 | 77.2 / 82.8 | 169 | 153.8 |
| tt_hot_low (tt, 1.14 V, 85 C) | 0.015 / 0.026 | 3.991 | 146.4 / 145.8 | 1.11 / 1.02 | 7.33 | 76.6 / 68.4 | 79.2 / 84.2 | 183 | 30.3 |
| tt_hot_high (tt, 1.26 V, 85 C) | 0.015 / 0.023 | 3.997 | 146.5 / 145.7 | 0.79 / 0.97 | 8.67 | 75.5 / 67.9 | 79.6 / 84.2 | 187 | 147.5 |
| ss_cold_high (ss, 1.26 V, -20 C, wcs) | 0.017 / 0.032 | 3.993 | 133.9 / 133.4 | 0.85 / 1.34 | 6.06 | 80.3 / 70.9 | 77.7 / 84.7 | 137 | 116.7 |
| ss_hot_high (ss, 1.26 V, 85 C, wcs) | 0.017 / 0.026 | 4.003 | 131.8 / 131.1 | 1.25 / 1.19 | 8.07 | 77.5 / 69.9 | 80.2 / 86.3 | 152 | 111.9 |
| ff_cold_low (ff, 1.14 V, -20 C, bcs) | 0.012 / 0.020 | 3.971 | 167.9 / 167.6 | 0.81 / 0.79 | 6.45 | 78.1 / 68.2 | 75.8 / 81.2 | 208 | 74.5 |

The 5-100 % peaking time at 20 pF on the same extraction lies within 59.4 to 89.7 ns over the first
eight columns, both ranges (hi and lo benches, tools/run-deck ... --extracted), and the gains within
2.635 to 3.405 mV/fC (high range) and 0.656 to 0.853 mV/fC (low range).

What the table shows:
- undershoot: at most 0.075 % at nominal in every column, both ranges (the rows ask 1 % at mean
  + 3 sigma; 10.4 item 22 has the mismatch runs).
- saturation margin: -6.3 mV at ss_fastpass (the replica's device on VBCR, at rest and through the
  pulse) and -4.7 mV at ff_slowpass (the preamp's sink MS through the low range's pulse); at least
  +3.5 mV elsewhere. On signoff/pending (crossing_saturation).
- the op-amp block bench's tail margin with the inputs at 0.60 V is negative at the slow corners at
  1.14 V (-0.2 to -11.3 mV); in the channel the op-amps' inputs sit at VREF and VREF2, at most
  0.54 V, where the margin bench reads every op-amp device saturated (signoff/pending,
  opamp_cm_top).
- the 50 fC and 200 fC peaks lie within 130.6 to 168.5 mV, against 127.5 to 172.5.

### 10.3 Saturation margins

benches/margin.py (a command bench: it finds the core's devices by their nets): the least margin
over every device meant to be saturated, at rest and through a full-scale pulse in each range, 50 pF.
Extracted core, `make crossings` (10.2): 7.3 mV (tt), 5.9 (slow_cold), 3.9 (fast_hot), 4.9 (ss_hot),
3.5 (ff_low_hot), 6.6 (ff_cold), -6.3 (ss_fastpass), -4.7 (ff_slowpass), and 6.1 to 8.7 at the
other seven crossings. The row (saturation, every locked corner) is in CI on the extracted core.
The aim of 50 mV in strong inversion is not reached by the bias block's mirrors (5 to 9 mV: its
cascode master and mirror share VGS(MNBM), whose room is 12 to 21 mV at ff and 85 C) nor by stage
1's op-amp cascode M4C at the fast hot corners, where a full-scale edge pulls X down for a few ns
(6.0 mV at ff_low_hot and 11.1 mV at fast_hot, low range).

### 10.4 Design failures met, with cause and fix

Preamp and range ratio:
1. **The sink cascode's gate did not track** (finding R9; op runs, schematic): VBNC was a diode's
   VGS plus 5 uA x 24 kOhm, whose product grows 1.35 times from tt to fast_hot, so S sat at 0.185 V
   there and MCN kept 19 mV; 66 dB. Fix: MBN holds S at its own VGS (gain-boosted cascode), sink
   and cascode widened into deep weak inversion; 79.7 to 82.4 dB with PA at its full-scale bottom
   (loop bench, schematic, every corner and crossing; 10.2).
2. **The range ratio's loss was in the high range's preamp loop, not in VG or the gain.** Runs at
   50 pF, nominal, ratio at OUT (scratch deck on the schematic channel, tt / fast_hot): first cut
   3.888 / 3.870. VG held by an ideal source: 3.870 at fast_hot (VG's disturbance cancels between
   the units at IN and at SVG). Stage 1 an ideal amplifier: 3.914. The sink cascode with an ideal
   booster: 3.921; with MBN: 3.916 / 3.918. Stage 1's op-amp at twice its current: +0.4 %. Cpz and
   C1 halved (G = 2 and 0.5): 3.901 -> 3.953 at fast_hot (3.899 -> 3.951 at tt), because Cpz is
   most of PA's load and the high range's loop crosses at about gm1 / (2 pi Cin (Cpz + Cf + 3 pF)
   / Cf). The input device at 4.37 mA instead of 3.45: 3.953 -> 3.963. Kept: MBN, Cpz halved, 4.37
   mA (power 7.2 mW at tt). On the extracted core, 30 samples, 50 pF: 3.934 (fast_hot), 3.933 (tt),
   3.925 (slow_cold) at mean - 3 sigma, against 3.92. After the layout's guard tracks (8b) and
   with the benches on gear, CI's run read 3.913 (tt), 3.902 (slow_cold) and 3.919 (fast_hot) at
   50 pF, mean - 3 sigma: missed at all three corners (the run's summary line named the worst
   alone, and the pending list said tt and fast_hot were met, which was wrong); the means were 3.915
   to 3.925 at 50 pF and 3.950 to 3.958 at 20 pF. The extracted core's Cf ratio itself, from PA's
   step in the model's fit, is 3.95 to 3.97 (the wiring adds to the high range's Cf), and the rest
   is the high range's slower loop. Fix (kept): F1..F3's capacitors 2 % larger (36.82 um squares,
   fbarray), so Cf steps 1:4.06 and the ratio centres: 3.959..3.988 at slow_cold, 50 pF and
   4.007..4.013 at fast_hot, 20 pF (mean -/+ 3 sigma, mm bench, 30 samples, extracted core,
   `signoff sim ... mm`). The low range's pole-zero ratio moves 1.5 % with it; its tail stays on
   the pulse's side: undershoot_low 0.69 % and pileup_low 1.74 % at worst in those runs. The
   layout's cap array gives every cap the largest cap's slot, so the array keeps one pitch.
3. **The extraction's dummy capacitors floated** and every channel run on the extracted core failed
   its operating point (singular at DC). Fix: dummies on VSS; layout/dc_paths.py checks every net
   for a DC path (tests/test_layout.py).
4. **The extraction writes each finger as a device** (a channel run took 38 s instead of 5.5 s).
   Fix: tools/merge_fingers.py joins parallel pieces (same model, length, gate, bulk and drain and
   source either way round) and keeps every wire capacitor; signoff checks the joined netlist
   against the schematic (cell key `extracted`).
5. **The loop bench found only some of the input device's fingers** on the extraction (|T| = 0.04
   at 10 Hz): the extraction writes drain and source either way round. Fix: devices are matched
   with drain and source as a pair.
6. **coreloop read no loop gain at slow_cold**: signoff/csa_core.toml had no `optran` line, so the
   operating point's transient fallback ran the default 10 us. Fix: the same init line as the
   channel's configuration.
7. **A second operating point after `reset` failed for 2 of 30 mismatch samples at slow_cold** (mm
   bench; gmin and source stepping, then the transient fallback stopped on a too small timestep
   with the trapezoidal rule, and also with gear). Fix: the mm bench runs both ranges in one
   transient with RANGE rising between them. The command benches (loop, coreloop, margin), whose
   figures come from operating points and AC runs, integrate with gear, with which the fallback
   settled where the trapezoidal rule stopped (loop bench, VG loop, ss_fastpass).
8. **The margin bench read weak-inversion diodes as negative** (the model's Vdsat floor of 4 to 5
   Ut exceeds a diode's VGS at 85 C). Fix: diode-connected devices are left out (saturated by
   connection). On the extraction a diode may come with its source on its gate (MSD read -8.7 mV
   at fast_hot in CI's run): a gate on either end is a diode.
8a. **A mismatch sample's first operating point failed at slow_cold, 20 pF** (CI's `signoff run`,
   mm bench, sample 23 of 30, after the mm bench had gone to one transient): the transient fallback
   with the trapezoidal rule stopped on a too small timestep. Fix: the harness runs the operating
   point first with gear (a .control block before each bench's own), then sets the trapezoidal
   rule for the transients, whose own operating point starts from it: sample 23 then runs (ratio
   3.956, as with gear alone), and all 30 samples at slow_cold, 20 pF pass.
8b. **A RANGE edge moved OUT by -44 to -53 mV on the extracted core** (CI's run; -5 mV on the
   schematic): the range logic's lines (vonb 12.3 fF, su 6.6 fF, r and rb 4.8 fF each) ran beside
   IN in the layout and swing the full supply. Fix: VSS guard tracks and columns beside IN, PA, SVG
   and the idle units' plates and nodes wherever their neighbour is not a supply; the logic nets'
   sum to IN went from 31.2 to 5.4 fF (layout/coupling.py), and a RANGE edge moves OUT by -1.5 to
   +5.6 mV (rangestep, extracted, tt / fast_hot / slow_cold, 50 pF; tt, 20 pF). The 0.5 fF aim per
   logic net is still missed by the range switches' gate lines (r 1.5 fF to IN): a strict expected
   failure in tests/test_layout.py.

Replica and range switching (findings R10, R12, R15, R17; runs named in 10.5):
9. **One-stage servo, no loop gain**: its output sat on its input pair and tail (MN2 in triode at
   the hot fast corners), and VG moves B by only about a quarter of its own change, so one LV
   stage (gm/gds 40 to 50) cannot reach 40 dB. Fix: a two-stage Miller amplifier.
10. **The first two-stage sizing had 55.6 deg at 29 kHz**: above about 100 kHz the units' gate
    coupling turns the VG loop positive. Fix: a 52 nA tail, crossing at 13.5 kHz, 76 deg (tt).
11. **The pull-up in triode at ss_hot** (Vdsat 0.29 V on the VBP line). Fix: its gate from the
    replica's own diode line (MRD 40 fingers) through RFR/CFR: Vdsat 0.19 V.
12. **The servo wound up at start-up** (slow_cold, 1 us ramp: VG at VDD for 100 us, A - B 1.9 mV at
    200 us). Fix: the Miller capacitor from VG, and a switch MEN that feeds the second stage only
    once the pull-up's bias is up: within 0.6 mV by 40 us.
13. **A RANGE change put 110 to 170 fC into IN**: the switches alone gave +66/-156 mV at OUT, the
    idle units' channel charge -114/+373 mV (tt, 50 pF). Fix: the idle units run from PA to nk,
    held at PA while vgl moves and joined to IN after (a delay and a NOR/NAND); SB 1u, dummy
    switches of half size.
14. **A slow SA gate made it worse** (-77/+121 mV): the charge reached PA, where the slow high-range
    loop passed it on. Not kept. **Dummy DSA gated by rb** left +58 mV; gated one inverter after SA
    it leaves about -8 mV. **vgl's fast fall** dipped OUT by 12 mV at fast_hot: weak pull-down
    MGD, 6.6 mV.

Shaper, output and bias (findings R13, R18, R19):
15. **Op-amp cascodes in triode at the hot corners**: the mirror diode fixed D1 at about 0.35 V,
    under its own Vdsat plus the cascode's. Fix: the level-shifted mirror (MLS, MLX). A 0.13 um
    mirror tried first gave 22 mV sigma of baseline offset (mm, tt, 8 samples) and about 95 e more.
16. **The new op-amp raised the 50 fC peaks 2 %** at fast_hot (172.6 mV at 20 pF): biquad gain to
    2.05; with Cpz halved to 1.97; over the crossings to 1.925 (10.2).
17. **The biquad's output device in triode at ff_low_hot** (-15 mV at the full-scale low point):
    OUT rested 0.28 V under VDD from the replica copy's output conductance. Fix: its sink cascoded.
18. **Overload**: VREF2 moved 77 mV while the biquad's op-amp saturated. Fix: CD 40 pF; residue
    1.1 to 1.6 % (overload bench; it was 4.8 to 5.1 %).
19. **Time step**: with gear at 1 ns amplitudes moved 0.16 % against 0.5 ns. Fix: the trapezoidal
    rule at 1 ns: halving the step moves amplitudes by 0.054 % at most and peaking times by 0.019 ns
    (tt, 20 pF; func, hi, lo, mm, pileup, noise, overload, each against a copy at 0.5 ns).
20. **The bias block's cascode master in triode at the hot corners** (MNCM -110 mV at fast_hot):
    MNCM's drain is MNBM's gate, so the two share VGS(MNBM), and at W/L 1 there was no room. Fix:
    MNBM at W/L 0.5, RCN 17 um, MNC2 twice as wide (vcn is lower), and on the PMOS side MPCM four
    times wider with RCP 34 um. A W/L of 0.4 raised the sinks' Vdsat by 90 mV (isnk -1.48 % at
    0.37 V); RCP at 56 um starved MNCS at ss_hot. Outputs within 0.8 % of before at every corner.

Drawn core, resistance extraction (10.7):
21. **The input device's wiring degenerated it and added noise in series with its gate** (RC
    netlist, tools/rc_compare.py): 158 Ohm from IN's port to the gate node and 4.9 Ohm from its
    sources to VSS's port (one via stack a pin, a 0.3 um IN column 360 um long, both labels at
    their columns' far ends); ENC at 20 pF 1489 e at tt against 1053 C-only. Fix
    (layout/csa_core.py, layout/README.md item 4): a Metal1-3 gate strap under the poly bar and a
    source plate up to TopMetal2 over the device, many vias each; IN's and VSS's port labels at the
    input device; 0.93 and 0.21 Ohm. The first such drawing left IN's column at 0.3 um, now the
    way from the gate to the feedback capacitors (118 to 165 Ohm in series with Cf and the strip):
    the low range's margin fell to 55.2 deg on the RC netlist (tt, 50 pF). IN's tracks and column
    are now 1.5 um (42 to 51 Ohm): 59.5 deg at tt, but 52.66 deg at fast_hot (limit 55; 64.47
    C-only): not mended (10.7).

Shaper at the cold end (rows undershoot_high_cold and undershoot_low_cold):
22. **Undershoot over 1 % at -20 C with typical and fast transistors.** On the extracted core, mean
    + 3 sigma of 12 fixed-seed samples (`signoff sim signoff/groupstrip.toml mm --corner
    tt,fast_hot --at temp=-20 --at vdd=1.14,1.26 --at cdet=20p,50p --samples 12`): high range 1.08
    to 1.35 % (tt) and 2.05 to 2.48 % (ff), low range 0.90 to 1.03 % (tt) and 1.97 to 2.26 % (ff);
    at nominal 2.37 % at ss_fastpass, 50 pF. The locked rows hold tt only at 27 C, and the crossings
    ran the schematic core at nominal with no typical corner at the ends of supply or temperature,
    so neither showed it. The swing was a lobe above the baseline 220 to 300 ns after the hit, from
    stage 1's loop: its feedback factor is C1 over all of SVG's capacitance, 0.075, so it settles as
    a pole pair of Q about sqrt(C_SVG/(C1 x 2 pi GBW x R1 C1)), which rises where the op-amp is slow
    (cold; GBW 119 MHz at tt and 90 MHz at slow_cold) and R1 C1 short (fast passives). With either
    op-amp ideal the lobe went (0.94 % to -0.01 %, tt, 1.14 V, -20 C, 20 pF). Runs at nominal,
    50 pF, worst of eleven corners and crossings (scratch runs of the mm deck, run-deck --extracted):
    - Miller capacitor 0.82 pF (from 1.64): lobe 0.08 % at most, but the peaking time 5 ns shorter
      and the peaks 3.5 % lower, and on a full-scale edge stage 1's X fell under M4C's saturation
      (-1.3 mV at ff_low_hot, margin bench).
    - 0.54 pF: the same lobe, peaks 5 % lower. 1.09 pF with RZ at 716 Ohm: 0.20 % at ss_fastpass.
    - RZ 1.2 kOhm (the Miller zero near 140 MHz, whose lead damps stage 1's loop): with 1.09 pF,
      0.075 % at most, and M4C keeps 6.0 mV at ff_low_hot (0.95 pF: 2.4 mV).
    Fix (kept): CC 1.10 pF and RZ 1.2 kOhm (GBW 175 MHz at tt; the biquad's use keeps 76 to 82 deg
    in the block bench), and the shaper retimed: R1 96 kOhm (48 ns), RF 15.3 kOhm, RB 39.7
    kOhm, RIN 7.66 kOhm (gain 2.00, f0 4.54 MHz, Q 0.52), which centres the peaking time (59.4 to 89.7
    ns) and the peaks (130.6 to 168.5 mV) over the corners and crossings. After it: the same mismatch
    runs read at most 0.030 % (high) and 0.040 % (low), and 0.075 % at nominal over fifteen corners
    and crossings (10.2); the stretch rows' 0.3 % is met. Costs: ENC at 20 pF 5 % higher (1029 to
    1211 e), pileup_low up to 2.25 % at slow_cold (1.85 % before), the overload residue up to
    2.2 % (1.7 %).

Documents:
23. **The README and the datasheet said a range change puts no charge into IN** and moves OUT by at
    most 6 mV: figures of the finger-joined netlist, whose joined devices carry about a quarter less
    gate charge than the fingers (a 40/0.13 um NMOS of 4 fingers, a 1.2 V gate step at tt: 37.8 fC
    joined, 52.5 fC as four fingers). With the fingers as drawn the step is 16 to 26 mV (10.5). Fix:
    the documents give the joined netlist's figure as such, and ask for no hit within 1.5 us of a
    change. The datasheet also said nothing of supply ripple (VDD to OUT +8 dB at 1 MHz, +12 to +14
    dB at 5 MHz, scratch AC run on the extracted core, 20 pF) nor of when the start-up rows' hit
    comes (200 us after the ramp's end; at 60 us slow_cold had not settled): both are now in it.

Measurements:
24. **The loop bench read the biquad's phase margin 360 deg off** (428 deg, tt, 50 pF, with the
    op-amp's Miller capacitor at 0.82 pF): a resonance in the biquad's feedback path turns its loop
    phase a whole circle below the crossover, and the margin was read from the phase unwrapped from
    10 Hz. Fix (benches/loop.py): the phase is shifted into -360..0 deg at the crossover; a first
    cut that shifted it to the nearest multiple of 360 deg would have read an unstable loop at -190
    deg as +350 deg. Tests for both cases in tests/test_loop.py.
25. **The op-amp block bench's gain margins were read below the crossover**: its search for the
    -180 deg crossing compared ngspice's complex frequency vector with the crossover and never
    advanced, so it took the first crossing from 100 Hz (a resonance at 1.4 MHz, -32.7 dB, tt).
    Fix: the real part is compared. Its uses were also an earlier shaper's; they are now stage 1 and
    the biquad as built.

Layout (layout/README.md has each with its figures): M1.b notches where tap-ring strips met;
TM1.b and open top plates (the cmim PCell insets its top plate); V1.c1 pads on 1 um fingers; MIM.g
(caps over 5625 um2 split into parallel units); Ant.e (dummy fingers' gates on VSS's metal: tied to
taps of their own on Metal1); narrow fingers (0.15 to 0.5 um) shorted source to drain on Metal2;
a 240-finger device wider than a row (folded); 22.5 fF between an idle unit's plate and node (kept
apart: 0.3 fF).

Op-amp block bench at slow_cold: **no operating point of the op-amp block bench converged at
slow_cold** (direct, gmin and source stepping all failed for op, ac, noise, tran and the dc sweep;
the transient fallback cannot settle a 1 kH / 1 F servo, so O's gain read 9.9 dB), and the bench
exited 0 all the same. Cause: the servo copies (O, and F and L at the ends of the common-mode
range) in one deck with the uses; without F and L the rest converged at slow_cold but O's did not
at ss_fastpass, and better guesses did not mend it short of every node to 4 decimals. Fix: the
three open-loop copies in a deck of their own (benches/blocks/opamp_ol.sp), the uses in
benches/blocks/opamp.sp with guesses from the converged slow_cold point, and error lines when a
servo copy's gain shows it unsettled; both decks exit 0 with every figure at the three corners and
five crossings (`tools/run-deck benches/blocks/opamp.sp CORNER`, `... opamp_ol.sp CORNER`,
schematic). At slow_cold: a0 64.7 dB, GBW 90 MHz, use (a) 65.1 dB / 70.5 deg, uses (b) 82.2 and
64.1 deg, white noise 6.75 nV/rtHz, F's gain 69.7 dB, L's 59.9 dB; at tt the figures are those of
the single deck within 0.1 deg and 0.01 dB. F's tail headroom at 0.60 V is -0.24 mV at slow_cold,
-4.6 mV at ss_hot and -11.4 mV at ss_fastpass (on signoff/pending, with the inputs' levels in the
channel). The uses' feedback factor (ugf over O's GBW) is no longer printed by one deck.

The second fault's build in CI: **the fault outbuf_ro_wl_swapped's build failed** (`make netlist gds
extract model` in signoff's copy: the kit's PCell library raised FileNotFoundError on
/tmp/bondpad_code_pre.py, so the layout script found no cmim PCell), while the other fault's build
ran beside it. Cause: the kit's PCell library preprocesses its modules into the temporary folder
under fixed names and removes them when loaded, so two KLayout runs side by side take each other's
files. Fix: `make gds` gives each KLayout run a TMPDIR of its own, and `make test` each signoff run.

### 10.5 Figures of the blocks

VG servo (replica op runs and the loop bench's vg loop, schematic):

| corner | VG (V) | VDD - VG (V) | A - B (mV) | pull-up margin (mV) | servo gain at 10 Hz (dB) | VG loop PM (deg) |
|---|---|---|---|---|---|---|
| tt | 0.801 | 0.399 | -0.16 | 240 | 54.1 | 76.1 |
| slow_cold | 0.911 | 0.229 | +0.12 | 102 | 54.6 | 76.2 |
| fast_hot | 0.697 | 0.563 | -0.49 | 364 | 52.4 | 74.9 |
| ss_hot | 0.859 | 0.282 | -0.22 | 92 | 50.3 | 76.9 |
| ff_low_hot | 0.702 | 0.438 | -0.56 | 240 | 51.4 | 75.2 |
| ff_cold | 0.743 | 0.517 | -0.15 | 382 | 57.2 | 75.0 |
| ss_fastpass | 0.941 | 0.199 | +0.08 | 63 | 54.0 | 75.9 |
| ff_slowpass | 0.651 | 0.609 | -0.40 | 423 | 53.4 | 75.7 |

(Before the input device's current rose to 4.37 mA; the crossings table of 10.2 has the servo's
gain and margin after it: 50.1 to 56.1 dB and 78 to 80 deg.) A replica stuck with VG at VDD (the
follower's gate tied to VDD in a copy) reads A - B = +30.4 mV at tt (+21.8 slow_cold, +38.3
fast_hot) while the startup gain row still passes: the startup_state row (within 1 mV) catches it.

Range change (rangestep bench, jump at OUT rising / falling in mV): on the extracted core with the
guarded layout, fingers joined (signoff sim, 50 pF) tt -1.5 / -4.3, fast_hot +5.6 / -5.0, slow_cold
-1.1 / -5.9; the rows in CI hold it at every corner and both strips (README). With the extraction's
fingers as drawn (build/extracted/csa_core.spice in the joined file's place, 20 pF) RANGE 1 to 0
moves OUT up by 15.9 mV (slow_cold), 20.5 mV (tt) and 25.5 mV (fast_hot), a pulse of the sign
opposite to a hit and about 7 fC at IN, back within 3 mV in 0.19 to 0.26 us; RANGE 0 to 1 moves it
by -2.1 to +3.5 mV. The step is a small difference between the SA switches' channel charge and their
dummies', and the kit's model gives a device written with ng > 1 (pre_layout=0) about a quarter less
gate charge than its fingers one by one, which the joined netlist's figures do not see. On the schematic, before Cpz was
halved: settling within 3 mV after 0 to 1.1 us at the corners and crossings, jumps at most 9.2 mV.
First cut: up to +305 mV (OUT pinned) and 1.9 us.

Op-amps (`make crossings`, 10.2): least saturation margin through full-scale pulses 6.0 mV (stage
1's M4C, ff_low_hot, extracted core); loop gain at 10 Hz in the channel 54 to 62 dB (stage 1) and 52
to 59 dB (biquad), phase margins 73.8 to 81.7 deg (stage 1, crossover 13 MHz at tt) and 81.1 to
86.5 deg (biquad, 43 MHz) over the corners and crossings; block bench (schematic): GBW 175 MHz at
tt, 133 to 235 MHz over the corners and crossings, white noise 6.7 nV/rtHz (tt). In the block
bench's uses, as built: stage 1 66 to 75 deg with 29 to 33 dB of gain margin, the biquad 76 to 82
deg and 13 to 24 dB, and the biquad with CB doubled (a feedback factor about 1.5 times the use's)
59 to 69 deg and 8 to 20 dB.

Bias block (benches/blocks/bias.sp): outputs 10.06 / 6.85 / 15.03 uA at tt / slow_cold / fast_hot
(8.72 to 14.91 uA at the crossings); start-up on the 1 us and 100 us ramps at every corner and
crossing.

### 10.6 Noise

ENC at 20 pF, high range (noise bench, extracted core, `signoff sim signoff/groupstrip.toml noise`):
1106 e at tt, 1029 e at slow_cold and 1211 e at fast_hot, 5 % over the figures before the shaper's
change of 10.4 item 22 (1053, 986, 1138 e); the share of each source in that rise was not separated
(no per-source noise run was made). Halving Cpz raised R1's and the compensation units' share (both go as 1/G in
charge); the changed-plan review (case D3) puts the budget lines at R1 354 e and the units 318 e.
The 1500 e row is met at every corner in CI (README); the 1000 e stretch row is missed.

### 10.7 Resistance extraction

The runs of this section were made before the shaper's op-amp and time constants changed (10.4
item 22) and were not run again since; the core did not change, so the differences between the RC
and C-only cores stand, and the absolute ENC and margins are those of the shaper at that time.

`make extract-rc` (tools/rc_compare.py) extracts the drawn core with wire resistance: a scratch copy
of signoff/csa_core.toml with parasitics = "rc", `signoff extract` into build/rc/extracted/ (75 s;
10,989 wire resistors and the same 9,333 fF of wiring as the C-only extraction; `signoff run
--only lvs,pex` on the scratch configuration passed both, 153 devices and 10 ports matched). In that
netlist each finger's drain and source are resistor nodes of their own, so tools/merge_fingers.py
joins nothing (918 pieces stay 918 devices): the RC core is simulated unjoined, and a channel run
takes 16 to 17 minutes instead of under a minute. The preamp loop is probed by tools/rc_loop.py: the
loop bench's own injections and margins, with the break at the one node that holds all 75 gates of
the input device (Magic gives them one node), which is exact; on the C-only core it reads the loop
bench's figures to the last digit (75.561 / 68.218 deg at tt, 80.303 / 69.768 at slow_cold).

Scratch configurations build/rc/groupstrip_c.toml (the channel's own core, C-only, fingers joined)
and build/rc/groupstrip_rc.toml (csa_core's cell with parasitics = "rc" and the RC netlist);
`signoff sim CONFIG BENCH --corner C --at cdet=X`, one thread. Table from build/rc/rc.md
(`python3 tools/rc_compare.py --table-only --only rcloop:tt,rcloop:slow_cold,loop:tt,loop:slow_cold,noise:tt,noise:slow_cold,func:tt,func:slow_cold`;
the func run on the RC core at tt came from the first hand-made scratch configuration, the same one
without the rcloop bench):

| figure | corner, strip | C-only | RC | RC - C | limit | C-only margin | moved > margin/10 |
|---|---|---|---|---|---|---|---|
| ENC, high range (e- rms) | tt, 20 pF | 1053 | 1489 | +436 (+41 %) | <= 1500 | 447 | yes: 11 e left |
| ENC, high range (e- rms) | slow_cold, 20 pF | 986 | 1320 | +334 (+34 %) | <= 1500 | 514 | yes: 180 e left |
| func peak, 50 fC high (mV) | tt, 20 pF | 147.7 | 147.2 | -0.50 | 127.5 .. 172.5 | 20.2 | no |
| func peak, 200 fC low (mV) | tt, 20 pF | 148.6 | 147.4 | -1.24 | 127.5 .. 172.5 | 21.1 | no |
| func peak, 50 fC high (mV) | slow_cold, 20 pF | 134.2 | 133.3 | -0.98 | 127.5 .. 172.5 | 6.75 | yes |
| func peak, 200 fC low (mV) | slow_cold, 20 pF | 134.5 | 133.7 | -0.86 | 127.5 .. 172.5 | 7.01 | yes |
| pm_high (deg) | tt, 50 pF | 75.56 | 83.03 | +7.47 | >= 55 | 20.6 | yes, away from the limit |
| pm_low (deg) | tt, 50 pF | 68.22 | 69.47 | +1.25 | >= 55 | 13.2 | no |
| pm_high (deg) | slow_cold, 50 pF | 80.30 | 85.64 | +5.34 | >= 55 | 25.3 | yes, away from the limit |
| pm_low (deg) | slow_cold, 50 pF | 69.77 | 70.35 | +0.58 | >= 55 | 14.8 | no |
| preamp crossover, high / low (MHz) | tt, 50 pF | 39.5 / 65.8 | 23.3 / 40.7 | -41 / -38 % | | | |
| preamp crossover, high / low (MHz) | slow_cold, 50 pF | 36.3 / 59.0 | 22.4 / 37.8 | -38 / -36 % | | | |
| IN at rest (V) | tt / slow_cold | 0.4456 / 0.5155 | 0.4916 / 0.5471 | +46 / +32 mV | | | |
| VREF (V) | tt / slow_cold | 0.4472 / 0.5161 | 0.4678 / 0.5303 | +21 / +14 mV | | | |
| SH at rest less VSH0 (mV) | tt / slow_cold | -2.2 / -1.0 | +10.2 / +7.5 | | | | |

What it shows: the input device loses about 40 % of its effective transconductance (read from the
preamp's crossover) to resistance in its
source and gate wiring. IN rests 46 mV higher at tt (the 4.37 mA of the input device through the
source wiring to the VSS label), the preamp's crossover falls by 36 to 41 %, and the loop gain by
3.8 dB (tt) and 4.6 dB (slow_cold). The phase margins rise with the lower crossover, and the peaks move
under 1 %. But the ENC goes from 1053 to 1489 e at tt, 11 e under the 1500 e row, and from 986
to 1320 e at slow_cold. That is the wire
resistors' own thermal noise in series with the gate, plus the degenerated gm; the two were not
separated, since no per-element noise was printed. VREF follows IN by only half (IN - VREF +24 mV at
tt), which moves SH's rest by 12 mV.

Not run: anything at fast_hot (the C-only ENC there is 1138 e (10.6); scaled by 1.34 to 1.41, as at
the two corners run, it would be 1520 to 1600 e, over the 1500 e row), hi (gain, INL, peaking) at either corner, and any 50 pF func or hi run:
each RC run takes 11 to 17 minutes. Caveats: Magic puts each port at its label, so all of VSS's
current reaches the core's VSS at one point and the strip joins IN at one point, where the chip's
wiring above the core may join them more widely (a smaller drop) and add its own resistance (a larger
one); neither was simulated.
The figures say that the IN and VSS wiring of the input device (the gate's route from the IN
port, of the order of 100 Ohm to the gate node, and the source side's return) must be widened before the
C-only extraction can stand for the core; signoff/pending's extraction_rc row stays open with this
result.

**After the input device's straps** (10.4 item 21; layout/README.md item 4 and its section on the
straps). The same tools on this layout: `make gds` and `make extract`, then `python3
tools/rc_compare.py --out build/rcF --jobs 2 --only noise:tt,func:tt` and `--out build/rcS --jobs 1
--only noise:slow_cold,rcloop:slow_cold` (each extracts again: 72 s, LVS matched; the slow_cold
noise figures from `signoff sim -j 1 build/rcS/groupstrip_rc.toml|groupstrip_c.toml noise --corner
slow_cold --at cdet=20p`, the same runs by hand, as rc_compare's RC loop run at slow_cold did not
finish), and
`signoff sim -j 1 build/rcF/groupstrip_rc.toml rcloop --corner fast_hot --at cdet=50p`; the
rcloop run at tt is from `--out build/rc2 --only rcloop:tt`. One run each, no mismatch. The
resistances are the RC netlist's wire resistors solved alone (a scratch script, not kept; the IN
figure checked by an ngspice operating point of the same resistors).

| figure | corner, strip | C-only | RC | RC - C | RC before the straps |
|---|---|---|---|---|---|
| IN port to the gate node (Ohm) | | | 0.925 | | 157.9 |
| sources to VSS port, mean of 38 nodes (Ohm) | | | 0.212 | | 4.93 |
| gate node to the cmim plates on IN (Ohm) | | | 42 to 51 | | 170 to 217 |
| IN's wiring capacitance (fF) | | 409.2 (353.6 before) | | | |
| ENC, high range (e- rms) | tt, 20 pF | 1055.0 (1053 before) | 1139.7 | +84.7 (+8.0 %) | 1489 |
| ENC, high range (e- rms) | slow_cold, 20 pF | 987.8 (986 before) | 1056.9 | +69.1 (+7.0 %) | 1320 |
| func peak, 50 fC high / 200 fC low (mV) | tt, 20 pF | 148.01 / 148.55 | 147.76 / 148.37 | -0.25 / -0.18 | 147.2 / 147.4 |
| IN at rest (V) | tt, 20 pF | 0.44556 | 0.44997 | +4.4 mV | +46 mV |
| VREF (V) | tt, 20 pF | 0.44720 | 0.45943 | +12.2 mV | +21 mV |
| SH at rest less VSH0 (mV) | tt, 20 pF | -2.17 | -6.56 | -4.4 | +10.2 |
| pm_high / pm_low (deg) | tt, 50 pF | 75.58 / 68.21 | 71.95 / 59.52 | -3.6 / -8.7 | 83.03 / 69.47 |
| preamp crossover, high / low (MHz) | tt, 50 pF | 39.4 / 65.6 | 30.5 / 50.7 | -23 / -23 % | 23.3 / 40.7 |
| loop gain at low frequency (dB) | tt, 50 pF | 80.08 | 78.17 | -1.9 | |
| pm_high / pm_low (deg) | slow_cold, 50 pF | 80.31 / 69.77 | not read: the run stopped at signoff's 30 minute limit | | 85.64 / 70.35 |
| pm_high / pm_low (deg) | fast_hot, 50 pF | 71.67 / 64.47 (coreloop) | 66.78 / **52.66** | -4.9 / -11.8 | not run |
| preamp crossover, high / low (MHz) | fast_hot, 50 pF | | 27.4 / 45.3 | | |

**The low range's phase margin on the RC netlist at fast_hot, 50 pF, is 52.66 deg, under the
55 deg limit** (loop.pm_low_deg's row; 64.47 on the C-only core, `signoff run
signoff/csa_core.toml`'s coreloop, which passes). Before the straps it was not run at fast_hot on
the RC netlist. The row that signs off reads the C-only core and passes; this is a miss that only
the resistance extraction sees, and it stays with extraction_rc on signoff/pending.

The C-only rows are this layout's own extraction (groupstrip_c.toml, the channel's core, fingers
joined); "before" in the C-only column is 10.6 and the table above. The C-only ENC rose by 2 e with
the 56 fF that the wider IN wiring and the straps add to IN (the gate strap lies under the source
plate, and IN's column and tracks are five times wider). The figures that moved most on the RC
netlist are back near the C-only core's: the ENC is 85 e over it at tt (436 e before) and IN rests
4.4 mV higher (0.9 mV of it the source wiring's drop). Still open: the preamp's crossover is 23 %
lower and its low-frequency loop gain 1.9 dB lower than on the C-only core, with IN resting higher,
so the input device's current is not what fell; where the rest of the loss lies was not found (the
wiring of the PMOS load XMP adds 2.7 mV at its sources against its reference XMPD's at 5 mA, and the
sink XMS 0.8 mV a mA against XMSD: too little). The phase margin in the low range is 8.7 deg under
the C-only core's at tt, because the crossover came back up with the input device's gm while 42 to
51 Ohm stay in series with Cf (the caps' own pins, one TopVia1, Via4 and Via3 each, are about 20
Ohm of it). VREF now rises 7.8 mV more than IN (the replica's input device XM1R is not strapped),
which moves SH's rest by -4.4 mV. Not run on this layout: func at slow_cold, hi, anything at 50 pF
but the loop, noise and func at fast_hot, the loop at slow_cold on the RC netlist (it did not
finish in 30 minutes), and mismatch.

## 11. The channel's model

model/groupstrip.va (OpenVAF, `make model`) is the channel's transfer function written with ddt on
internal nodes: IN with its input capacitance, the preamp as a transconductance gm into PA with the
feedback Cf || Rf of the range, the pole-zero cells (cpz, rpz = kz tauf/cpz) into stage 1's virtual
ground, stage 1 (r1 || c1), two equal lumped poles tau2, the biquad (w0, q, gain k of the range), and
OUT at its rest level with a soft limit at vmin..vmax; noise: series white and 1/f at the preamp's
input, parallel at IN, the shaper's own after stage 1 and the output's own. model/fit.py takes, at
each corner, cf, cpa and tauf of each range from PA's response to a half-scale hit, c1, tau2, w0, q
and each range's k and kz from OUT's, the noise from .noise at 20 and 50 pF, and the levels from
the same runs; its equations are the model's, solved exactly for the pulse (tests/test_model.py
gives back a known parameter set within 1 to 5 %, and the compiled model matches the equations
within 0.3 %).

Fit at each corner (model bench, `signoff sim signoff/groupstrip.toml model --corner C --at
cdet=20p`, extracted core, the fits of `make model-long` after the shaper's change of 10.4 item 22):
the fitted pulse differs from the transistors' by 0.05 to 0.08 % rms of its peak; PA by 0.7 to
1.0 %. The agreement row (both trains, 16 and 20 hits): 0.79 % tt, 1.20 % slow_cold, 0.65 %
fast_hot. Output noise, model against transistors (1 kHz to 1 GHz): 503 / 525 uV at 20 pF and 682
/ 685 uV at 50 pF (tt); 4 % low at 20 pF at every corner (the transistors' noise between 10 and 30
MHz, which none of the model's sources has in that shape), within 1 % at 50 pF.

Failures met, with cause and fix:
1. **The time step stalled in the model's first transient** (`Timestep too small` 40 ps after
   t = 0, at a node named implicit_equation_0). The range's values depend on V(RANGE), and a
   voltage-dependent factor in front of ddt (`cf * ddt(v)`) makes OpenVAF add an implicit node that
   holds dv/dt, about 1e6 V/s, whose error control stalls. Fix: every reactive term written as ddt
   of a charge (`ddt(cf * v)`); v is a deviation from rest, so a range change stores no charge.
2. **One lumped pole did not hold the pulse's shape**: with a single tau2 the fit put the peak
   1.4 % low and q at 1.18 (tt); the transistors' pulse starts later (2.8 mV at 20 ns against the
   fit's 5.8). Two equal poles (the op-amps' and the follower's bandwidth) fit it to 0.05 % rms.
3. **ngspice ignores a model parameter that the compiled model lacks**, with a warning only (a
   parameter left in the fit's card after it was taken out of the model read as a clean run). The
   bench now fails on `unrecognized parameter`.
4. **wrdata prints 6 digits**: on the 500 us train, time points 0.1 ns apart printed equal, and the
   table was refused (`the scale does not increase`, slow_cold). The benches set numdgt = 12.
5. **The spread measure**: the rms of amplitude / (gain x charge) - 1 over every hit of a 600 kHz
   train read 57 %, set by the hits that start on another's pulse (their window's least value is the
   pair's). The spread is now over the hits with no other from 300 ns before to 250 ns after, the
   share of piled-up hits is printed beside it, and the baseline is read only before hits with no
   other in the 300 ns before them.

The second circuit fault (design review, finding R23): of eight slips tried on the schematic at tt,
20 pF (op-amp bias mirrors at a tenth, compensation and decoupling capacitors at a tenth or ten
times, the output replica's width), none moved the hi and lo sweeps off the half-scale line by more
than 0.8 % below 0.7 of full scale; two made linear tails (ringing, a lobe) that the undershoot rows
see. The output replica's RO with its width and length swapped leaves the follower's source in
triode (OUT 40 mV under VDD at rest): a 1/8-scale hit reads 21 % under the line. On a patched copy,
refitted, the row reads 14.7 % at tt (`signoff sim ... model --corner tt`).

## 12. Open, with the figure

All on signoff/pending, which CI prints:
- the crossings' saturation misses: -6.3 mV at ss_fastpass (the replica's device on VBCR) and
  -4.7 mV at ff_slowpass (the preamp's sink MS through the low range's pulse), extracted core (10.2);
- the op-amp's tail headroom at the top of the block bench's common-mode range (0.60 V) at the
  slow corners and crossings, -0.2 to -11.3 mV against the budget line's 40 mV;
- on a resistance extraction of the core (parasitics "rc", 10.7, run before the shaper's change),
  the low range's preamp phase margin at fast_hot, 50 pF: 52.7 deg against 55.
Stretch rows (printed, gating nothing): ENC 1000 e is missed; undershoot 0.3 % is met.
Not a row: the model's output noise is 4 % under the transistors' at 20 pF (section 11).
