# Inductor study

Written by `piploom study tests/fixtures/inductor_table1.csv tests/fixtures/inductor_table2.csv doc/inductor_study.md` (`make study`). Do not edit by hand.

We run the fifteen geometries of Table 1 of "Comparison of Models for Integrated Inductors in CMOS Technology" through every model on TopMetal2 of SG13G2. Our Greenhouse sum is the reference. Each closed form should land within 15 % of it on geometries 1 to 6 and 8 to 11. The paper's Table 2 values come from a 0.35 um process and a commercial kit, so they are printed beside ours and never gated. Beside the Greenhouse sum stands the paper's simulator column. The models and their corrections are described in `doc/inductor_models.md`. Every geometry but 8 is also drawn, as the cells `spiral_g01` to `spiral_g15`. Geometry 8 has s = 1.5 um, under TM2.b (2.0 um), so the description check refuses it and it stays a model-only row.

## Geometry 1

s = 3 um, w = 15 um, dout = 145 um, n = 3 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 0.935 | reference | 1.16 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 0.998 | +6.8 % | 1.11 |
| Mohan, current sheet (eq. 5) | 0.996 | +6.5 % | 1.15 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 0.884 | -5.4 % | 1.08 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 0.936 | +0.1 % | 1.42 |

## Geometry 2

s = 2 um, w = 5 um, dout = 300 um, n = 6 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 18.977 | reference | 21.46 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 19.341 | +1.9 % | 21.91 |
| Mohan, current sheet (eq. 5) | 19.644 | +3.5 % | 22.21 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 18.018 | -5.1 % | 21.14 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 19.408 | +2.3 % | 22.92 |

## Geometry 3

s = 5 um, w = 5 um, dout = 100 um, n = 3 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 0.942 | reference | 1.09 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 1.036 | +9.9 % | 1.09 |
| Mohan, current sheet (eq. 5) | 1.024 | +8.6 % | 1.1 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 0.919 | -2.4 % | 1.22 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 1.016 | +7.8 % | 1.311 |

## Geometry 4

s = 8 um, w = 30 um, dout = 300 um, n = 3 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 1.960 | reference | 2.15 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 2.052 | +4.7 % | 2.26 |
| Mohan, current sheet (eq. 5) | 2.047 | +4.4 % | 2.31 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 1.862 | -5.0 % | 2.16 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 1.928 | -1.7 % | 2.76 |

## Geometry 5

s = 5 um, w = 5 um, dout = 160 um, n = 2 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 1.288 | reference | 1.97 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 1.328 | +3.1 % | 1.91 |
| Mohan, current sheet (eq. 5) | 1.396 | +8.4 % | 1.97 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 1.279 | -0.6 % | 1.93 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 1.399 | +8.7 % | 2.2 |

## Geometry 6

s = 5 um, w = 5 um, dout = 190 um, n = 6 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 6.388 | reference | 6.58 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 6.740 | +5.5 % | 7.23 |
| Mohan, current sheet (eq. 5) | 6.672 | +4.4 % | 7.24 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 5.973 | -6.5 % | 6.37 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 6.565 | +2.8 % | 7.67 |

## Geometry 7

s = 5 um, w = 5 um, dout = 300 um, n = 13.5 (not gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 29.241 | reference | 21.89 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 29.361 | +0.4 % | 29.76 |
| Mohan, current sheet (eq. 5) | 29.902 | +2.3 % | 30.5 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 23.934 | -18.1 % | 25.56 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 27.892 | -4.6 % | 27.6 |

## Geometry 8

s = 1.5 um, w = 2 um, dout = 100 um, n = 3 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 1.796 | reference | 1.98 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 1.893 | +5.4 % | 1.95 |
| Mohan, current sheet (eq. 5) | 2.000 | +11.3 % | 2.09 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 1.763 | -1.9 % | 2.22 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 1.987 | +10.6 % | 2.28 |

## Geometry 9

s = 6 um, w = 10 um, dout = 200 um, n = 2 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 1.387 | reference | 1.9 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 1.451 | +4.6 % | 2.05 |
| Mohan, current sheet (eq. 5) | 1.476 | +6.5 % | 2.09 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 1.373 | -1.0 % | 2.05 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 1.461 | +5.4 % | 2.47 |

## Geometry 10

s = 3 um, w = 10 um, dout = 200 um, n = 2.5 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 2.086 | reference | 2.76 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 2.123 | +1.8 % | 2.78 |
| Mohan, current sheet (eq. 5) | 2.140 | +2.6 % | 2.81 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 1.953 | -6.4 % | 3.05 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 2.147 | +2.9 % | 3.07 |

## Geometry 11

s = 4 um, w = 10 um, dout = 200 um, n = 6 (gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 4.339 | reference | 4.36 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 4.483 | +3.3 % | 4.58 |
| Mohan, current sheet (eq. 5) | 4.519 | +4.1 % | 4.66 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 3.901 | -10.1 % | 4.61 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 4.218 | -2.8 % | 4.94 |

## Geometry 12

s = 5 um, w = 10 um, dout = 800 um, n = 2 (not gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 9.945 | reference | 9.67 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 8.373 | -15.8 % | 15.25 |
| Mohan, current sheet (eq. 5) | 10.309 | +3.7 % | 17.83 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 9.879 | -0.7 % | 18.46 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 10.235 | +2.9 % | 18.98 |

## Geometry 13

s = 5 um, w = 9 um, dout = 800 um, n = 3 (not gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 20.024 | reference | 3.42 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 17.817 | -11.0 % | 15.48 |
| Mohan, current sheet (eq. 5) | 20.619 | +3.0 % | 18.33 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 19.710 | -1.6 % | 19.01 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 20.458 | +2.2 % | 19.62 |

## Geometry 14

s = 5 um, w = 20 um, dout = 800 um, n = 3 (not gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 15.849 | reference | 3.35 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 15.288 | -3.5 % | 15.43 |
| Mohan, current sheet (eq. 5) | 16.203 | +2.2 % | 16.42 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 15.505 | -2.2 % | 17.61 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 15.955 | +0.7 % | 16.86 |

## Geometry 15

s = 5 um, w = 15 um, dout = 800 um, n = 4 (not gated).

| model | ours (nH) | from Greenhouse | paper (nH) |
|---|---|---|---|
| Greenhouse (eqs. 1 to 3) | 27.347 | reference | 5.46 (simulator) |
| Mohan, modified Wheeler (eq. 4) | 26.556 | -2.9 % | 24.01 |
| Mohan, current sheet (eq. 5) | 27.920 | +2.1 % | 25.51 |
| Jenei (eqs. 6 to 8, eq. 7 with mu0) | 26.518 | -3.0 % | 25.2 |
| Asgaran (eqs. 9, 10 and eq. 11 re-derived) | 27.554 | +0.8 % | 26.08 |

## Asgaran term by term

Each Asgaran term beside the Greenhouse sum it stands for, in nH. The negative terms are magnitudes.

| geometry | Greenhouse self | eq. 9 | Greenhouse negative | eq. 10 | Greenhouse positive | eq. 11 re-derived |
|---|---|---|---|---|---|---|
| 1 | 0.655 | 0.690 (+5.3 %) | 0.291 | 0.318 (+9.3 %) | 0.571 | 0.564 (-1.1 %) |
| 2 | 5.844 | 6.424 (+9.9 %) | 3.475 | 3.519 (+1.3 %) | 16.608 | 16.503 (-0.6 %) |
| 3 | 0.620 | 0.704 (+13.6 %) | 0.241 | 0.254 (+5.4 %) | 0.563 | 0.566 (+0.4 %) |
| 4 | 1.403 | 1.437 (+2.4 %) | 0.599 | 0.656 (+9.7 %) | 1.155 | 1.147 (-0.8 %) |
| 5 | 0.944 | 1.059 (+12.3 %) | 0.213 | 0.218 (+2.5 %) | 0.556 | 0.558 (+0.2 %) |
| 6 | 2.629 | 2.913 (+10.8 %) | 1.744 | 1.827 (+4.8 %) | 5.503 | 5.480 (-0.4 %) |
| 7 | 8.029 | 8.675 (+8.0 %) | 10.224 | 11.649 (+13.9 %) | 31.436 | 30.867 (-1.8 %) |
| 8 | 0.895 | 1.095 (+22.3 %) | 0.304 | 0.308 (+1.4 %) | 1.205 | 1.200 (-0.4 %) |
| 9 | 1.047 | 1.130 (+7.9 %) | 0.253 | 0.262 (+3.3 %) | 0.593 | 0.593 (-0.0 %) |
| 10 | 1.283 | 1.378 (+7.4 %) | 0.376 | 0.401 (+6.5 %) | 1.180 | 1.170 (-0.8 %) |
| 11 | 2.025 | 2.127 (+5.0 %) | 1.462 | 1.624 (+11.1 %) | 3.776 | 3.715 (-1.6 %) |
| 12 | 6.537 | 6.877 (+5.2 %) | 1.153 | 1.166 (+1.1 %) | 4.561 | 4.524 (-0.8 %) |
| 13 | 9.782 | 10.319 (+5.5 %) | 2.558 | 2.582 (+0.9 %) | 12.800 | 12.721 (-0.6 %) |
| 14 | 8.142 | 8.401 (+3.2 %) | 2.438 | 2.470 (+1.3 %) | 10.145 | 10.024 (-1.2 %) |
| 15 | 11.344 | 11.774 (+3.8 %) | 4.313 | 4.362 (+1.1 %) | 20.316 | 20.142 (-0.9 %) |

## Misses

Every closed form lands within the band on every gated geometry.
