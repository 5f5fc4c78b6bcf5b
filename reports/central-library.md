# Central library

The 20 central cells in R, L, SL, characterised into the sets of commits 543e318 (R), fa8ea62 (L), f5234e5 (SL) with 6 (R, written set), 7 (L, first run), 3 (L, written set), 7 (SL, first run), 3 (SL, written set) ngspice workers on a machine with 8 cores, then signed off by `signoff run` one flavour at a time. The Liberty files of this run are bulk results and are not committed; this report is written by `itwire central-report` from the run's summaries, manifests and signoff reports.

The written sets asked for 18055 runs (6312 from ngspice, the rest from the cache) and 119299 analyses. Characterisation took 6655 s of wall time over every run of the flavours, with 9.29 core-hours of ngspice time. The architecture's planning budget for the library was about 100,000 to 130,000 runs and 5 to 7 core-hours. The three signoff runs took 168 s of wall time.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group covers several side states, signoff gives the range over them, and a delay is held against the slowest state and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the 5 ps row is rerun at half the maximum step (ff only); energy is not gated. CACHE in a command is the run cache that every run of the library shared.

## R

`itwire characterise --spec spec/central_R.toml --out build/central/R --jobs 6 --cache CACHE`, then `signoff run signoff/central_R.toml`: SIGNOFF OPEN central_R (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.93 %, ss 4.29 %, tt 2.89 %. Characterisation-input hash: `afdd4e088e42a4cf444bc584fed3cb54b585e1f6aff3aea22b47bb06dba86258`, the same as today's.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise | 59.09 | 59.57 | 0.48 ps (0.80 %) | rise 9x12, fall 9x11 | 1 | 63 | 421 | 31.6 | 1948.2 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/rise/between | 24.04 | 24.29 | 0.25 ps (1.04 %) | rise 9x13, fall 9x12 | 1 | 63 | 459 | 41.1 | 2014.4 | - | - |
| INVx3_ASAP7_75t_R | tt | slew/A-Y/fall/between | 37.22 | 37.84 | 0.62 ps (1.64 %) | rise 9x12, fall 9x12 | 1 | 63 | 440 | 63.5 | 1929.7 | - | - |
| INVx4_ASAP7_75t_R | tt | slew/A-Y/rise/between | 41.47 | 42.04 | 0.58 ps (1.37 %) | rise 9x13, fall 9x12 | 1 | 63 | 459 | 86.8 | 1783.7 | - | - |
| INVx5_ASAP7_75t_R | tt | slew/A-Y/fall | 7.55 | 7.04 | 0.52 ps (7.33 %) | rise 9x12, fall 9x13 | 1 | 63 | 459 | 106.3 | 1992.7 | - | - |
| INVx6_ASAP7_75t_R | tt | slew/A-Y/rise | 73.83 | 74.31 | 0.48 ps (0.65 %) | rise 10x13, fall 10x13 | 1 | 67 | 522 | 123.7 | 2060.6 | - | - |
| INVx8_ASAP7_75t_R | tt | slew/A-Y/rise | 56.47 | 56.74 | 0.28 ps (0.49 %) | rise 9x13, fall 9x12 | 1 | 63 | 459 | 152.6 | 1944.4 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 33.01 | 33.53 | 0.52 ps (1.55 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 140.6 | 82.5 | - | - |
| BUFx3_ASAP7_75t_R | tt | slew/A-Y/fall | 34.28 | 34.48 | 0.20 ps (0.58 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 61.5 | 945.6 | - | - |
| BUFx5_ASAP7_75t_R | tt | delay/A-Y/fall/between | 87.38 | 88.65 | 1.27 ps (1.43 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 65.0 | 38.9 | - | - |
| BUFx6f_ASAP7_75t_R | tt | delay/A-Y/fall/between | 68.60 | 69.58 | 0.97 ps (1.40 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 69.0 | 953.7 | - | - |
| BUFx8_ASAP7_75t_R | tt | delay/A-Y/rise/between | 24.04 | 24.41 | 0.37 ps (1.52 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 106.3 | 210.1 | - | - |
| AO22x1_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/fall/between | 44.86 | 45.44 | 0.57 ps (1.26 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 560.7 | 467.1 | - | - |
| AO22x2_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/rise/between | 56.52 | 57.41 | 0.89 ps (1.56 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 699.3 | 840.7 | - | - |
| XOR2xp5_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 29.06 | 29.49 | 0.43 ps (1.47 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 143 | 768 | 200.1 | 2079.2 | - | - |
| XOR2x1_ASAP7_75t_R | tt | delay/B-Y@!A/fall/between | 52.51 | 53.13 | 0.62 ps (1.16 %) | rise 7x8, fall 7x8, rise 7x8, fall 8x9 | 1 | 143 | 878 | 315.2 | 2097.7 | - | - |
| MAJIxp5_ASAP7_75t_R | tt | slew/B-Y@C&!A/fall/between | 79.00 | 80.72 | 1.72 ps (2.13 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 8x9, fall 9x9 | 1 | 263 | 1382 | 376.1 | 2179.9 | - | - |
| MAJx2_ASAP7_75t_R | tt | delay/C-Y@A&!B/fall/between | 48.56 | 49.23 | 0.67 ps (1.36 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 562.4 | 332.9 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/rise | 35.03 | 35.19 | 0.15 ps (0.43 %) | rise 9x11, fall 9x12 | 1 | 65 | 444 | 35.2 | 2244.9 | 0.024 | 0.0004 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/rise/between | 95.14 | 96.62 | 1.48 ps (1.53 %) | rise 9x12, fall 9x12 | 1 | 65 | 464 | 55.3 | 2254.5 | 0.052 | 0.0011 |
| INVx3_ASAP7_75t_R | ff | slew/A-Y/fall/between | 61.19 | 62.11 | 0.92 ps (1.48 %) | rise 9x11, fall 9x12 | 1 | 65 | 444 | 77.6 | 2254.7 | 0.050 | 0.0018 |
| INVx4_ASAP7_75t_R | ff | slew/A-Y/fall/between | 43.81 | 44.38 | 0.56 ps (1.26 %) | rise 9x13, fall 9x12 | 1 | 65 | 484 | 99.3 | 2263.2 | 0.049 | 0.0027 |
| INVx5_ASAP7_75t_R | ff | slew/A-Y/fall | 16.35 | 16.16 | 0.19 ps (1.16 %) | rise 9x11, fall 9x11 | 1 | 65 | 424 | 111.6 | 2264.5 | 0.054 | 0.0035 |
| INVx6_ASAP7_75t_R | ff | slew/A-Y/fall | 78.96 | 79.50 | 0.54 ps (0.68 %) | rise 9x12, fall 9x12 | 1 | 65 | 464 | 144.9 | 2260.6 | 0.057 | 0.0043 |
| INVx8_ASAP7_75t_R | ff | slew/A-Y/fall/between | 112.01 | 113.06 | 1.05 ps (0.93 %) | rise 9x12, fall 9x13 | 1 | 65 | 484 | 168.1 | 2270.7 | 0.057 | 0.0038 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/fall/between | 36.45 | 36.95 | 0.50 ps (1.36 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 114.0 | 2247.3 | 0.044 | 0.0003 |
| BUFx3_ASAP7_75t_R | ff | slew/A-Y/fall/between | 5.36 | 5.14 | 0.22 ps (4.32 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 182.4 | 2200.6 | 0.030 | 0.0004 |
| BUFx5_ASAP7_75t_R | ff | slew/A-Y/rise | 5.79 | 5.23 | 0.56 ps (10.74 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 105.9 | 2204.0 | 0.042 | 0.0008 |
| BUFx6f_ASAP7_75t_R | ff | delay/A-Y/rise/between | 44.81 | 45.46 | 0.65 ps (1.43 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 90.4 | 2223.6 | 0.048 | 0.0010 |
| BUFx8_ASAP7_75t_R | ff | delay/A-Y/rise/between | 55.31 | 55.73 | 0.42 ps (0.75 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 160.0 | 2211.9 | 0.017 | 0.0009 |
| AO22x1_ASAP7_75t_R | ff | delay/A2-Y@A1&B2&!B1/rise/between | 50.84 | 51.50 | 0.65 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2584 | 819.4 | 2384.3 | 0.032 | 0.0003 |
| AO22x2_ASAP7_75t_R | ff | slew/B2-Y/fall | 6.09 | 5.44 | 0.64 ps (11.82 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2584 | 1098.1 | 2390.8 | 0.041 | 0.0006 |
| XOR2xp5_ASAP7_75t_R | ff | slew/A-Y@B/fall/between | 37.16 | 37.83 | 0.67 ps (1.78 %) | rise 7x7, fall 7x7, rise 7x7, fall 9x9 | 1 | 155 | 904 | 273.4 | 2334.4 | 0.026 | 0.0005 |
| XOR2x1_ASAP7_75t_R | ff | slew/B-Y@A/fall | 69.40 | 70.13 | 0.73 ps (1.04 %) | rise 7x8, fall 7x8, rise 7x8, fall 9x10 | 1 | 155 | 1028 | 528.1 | 2356.7 | 0.031 | 0.0008 |
| MAJIxp5_ASAP7_75t_R | ff | slew/B-Y@!C&A/rise/between | 68.88 | 70.57 | 1.69 ps (2.39 %) | rise 7x7, fall 8x10, rise 7x7, fall 7x7, rise 8x9, fall 9x10 | 1 | 275 | 1596 | 545.6 | 2374.2 | 0.011 | 0.0003 |
| MAJx2_ASAP7_75t_R | ff | delay/A-Y@B&!C/fall/between | 60.11 | 60.84 | 0.73 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 181 | 1292 | 587.9 | 2360.5 | 0.037 | 0.0004 |
| INVx1_ASAP7_75t_R | ss | slew/A-Y/rise/between | 100.09 | 101.52 | 1.43 ps (1.41 %) | rise 9x11, fall 9x11 | 1 | 63 | 402 | 27.3 | 1993.4 | - | - |
| INVx2_ASAP7_75t_R | ss | delay/A-Y/fall/between | 88.96 | 88.57 | 0.39 ps (0.44 %) | rise 9x12, fall 9x13 | 1 | 63 | 459 | 42.4 | 1998.1 | - | - |
| INVx3_ASAP7_75t_R | ss | slew/A-Y/rise/between | 74.28 | 75.34 | 1.06 ps (1.40 %) | rise 9x13, fall 9x12 | 1 | 63 | 459 | 52.6 | 2003.0 | - | - |
| INVx4_ASAP7_75t_R | ss | delay/A-Y/fall/between | 10.89 | 11.24 | 0.35 ps (3.10 %) | rise 10x12, fall 9x13 | 1 | 65 | 481 | 89.4 | 1958.0 | - | - |
| INVx5_ASAP7_75t_R | ss | delay/A-Y/rise/between | 105.55 | 106.15 | 0.59 ps (0.56 %) | rise 10x13, fall 9x12 | 1 | 65 | 481 | 88.6 | 2010.4 | - | - |
| INVx6_ASAP7_75t_R | ss | delay/A-Y/rise/between | 166.20 | 167.11 | 0.91 ps (0.54 %) | rise 13x13, fall 13x13 | 2 | 121 | 726 | 187.8 | 2196.0 | - | - |
| INVx8_ASAP7_75t_R | ss | slew/A-Y/fall/between | 153.23 | 154.98 | 1.75 ps (1.13 %) | rise 10x12, fall 10x13 | 1 | 67 | 503 | 133.5 | 2026.5 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 80.35 | 81.32 | 0.98 ps (1.20 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 34.4 | 652.9 | - | - |
| BUFx3_ASAP7_75t_R | ss | delay/A-Y/fall/between | 71.69 | 72.62 | 0.93 ps (1.27 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 44.4 | 339.6 | - | - |
| BUFx4_ASAP7_75t_R | ss | slew/A-Y/rise | 52.64 | 53.02 | 0.38 ps (0.72 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 46.5 | 970.8 | - | - |
| BUFx5_ASAP7_75t_R | ss | slew/A-Y/fall | 24.40 | 24.65 | 0.25 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 70.9 | 236.3 | - | - |
| BUFx6f_ASAP7_75t_R | ss | delay/A-Y/fall/between | 67.47 | 68.64 | 1.17 ps (1.70 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 62.4 | 694.4 | - | - |
| BUFx8_ASAP7_75t_R | ss | delay/A-Y/fall/between | 93.62 | 95.43 | 1.81 ps (1.90 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 80.0 | 354.6 | - | - |
| AO22x1_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/fall/between | 75.04 | 76.03 | 0.98 ps (1.29 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 704.7 | 1623.1 | - | - |
| AO22x2_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/rise/between | 58.65 | 59.42 | 0.78 ps (1.31 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 812.9 | 1925.8 | - | - |
| XOR2xp5_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 46.71 | 47.50 | 0.79 ps (1.66 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 113 | 692 | 215.4 | 1147.1 | - | - |
| XOR2x2_ASAP7_75t_R | ss | delay/B-Y@!A/rise/between | 57.08 | 57.79 | 0.71 ps (1.23 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 701.2 | 881.0 | - | - |
| MAJIxp5_ASAP7_75t_R | ss | delay/C-Y@B&!A/rise/between | 86.35 | 88.10 | 1.74 ps (1.98 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 8x8, fall 8x8 | 1 | 229 | 1192 | 338.4 | 2149.4 | - | - |
| MAJx2_ASAP7_75t_R | ss | delay/C-Y@A&!B/rise/between | 76.14 | 77.28 | 1.14 ps (1.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 517.8 | 1501.7 | - | - |

Left out of the Liberty:

- BUFx4_ASAP7_75t_R/tt: BUFx4_ASAP7_75t_R/tt leakage: ngspice output line 15: DC solution failed -
- XOR2x2_ASAP7_75t_R/tt: XOR2x2_ASAP7_75t_R/tt leakage: ngspice exit 1 (ngspice output line 57: DC solution failed -)
- BUFx4_ASAP7_75t_R/ff: BUFx4_ASAP7_75t_R/ff leakage: ngspice output line 64: Warning: Dynamic gmin stepping failed
- XOR2x2_ASAP7_75t_R/ff: XOR2x2_ASAP7_75t_R/ff B capacitance fall A1: ngspice exit 1 (ngspice stopped at 7.54458e-13 s with a step too small, and no point of the run had reached its stop time there)
- XOR2x1_ASAP7_75t_R/ss: XOR2x1_ASAP7_75t_R/ss: delay or slew does not rise with load in B->Y fall when !A fall_transition at input slew 5 ps: 41.2181 ps at 0.63 fF, then 16.1021 ps at 0.72 fF; B->Y fall when !A fall_transition at input slew 5.625 ps: 39.6656 ps at 0.36 fF, then 39.5898 ps at 0.45 fF; B->Y fall when !A fall_transition at input slew 5.625 ps: 39.5898 ps at 0.45 fF, then 14.8106 ps at 0.495 fF

## L

`itwire characterise --spec spec/central_L.toml --out build/central/L --jobs 3 --cache CACHE`, then `signoff run signoff/central_L.toml`: SIGNOFF OPEN central_L (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.43 %, ss 3.32 %, tt 2.17 %. Characterisation-input hash: `77a39d0e558bafcf2c8f270b33f9beefec278021ca3d3b3b98f9fa9259209668`, stale today because src/itwire/ngspice.py changed. The set was made from the cache of the run at commit 84e7373, which made its ngspice runs.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt | slew/A-Y/rise | 67.11 | 67.49 | 0.39 ps (0.57 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 20.7 | 1335.7 | - | - |
| INVx2_ASAP7_75t_L | tt | delay/A-Y/rise/between | 11.79 | 12.06 | 0.28 ps (2.30 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 33.3 | 1413.5 | - | - |
| INVx3_ASAP7_75t_L | tt | delay/A-Y/rise/between | 153.07 | 155.71 | 2.64 ps (1.70 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 43.2 | 1339.9 | - | - |
| INVx4_ASAP7_75t_L | tt | slew/A-Y/rise | 8.63 | 8.34 | 0.28 ps (3.40 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 51.3 | 1397.7 | - | - |
| INVx5_ASAP7_75t_L | tt | slew/A-Y/fall/between | 37.06 | 37.64 | 0.58 ps (1.55 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 64.4 | 1389.2 | - | - |
| INVx6_ASAP7_75t_L | tt | delay/A-Y/fall/between | 133.60 | 135.54 | 1.95 ps (1.44 %) | rise 9x11, fall 9x12 | 1 | 63 | 421 | 76.1 | 1356.4 | - | - |
| INVx8_ASAP7_75t_L | tt | slew/A-Y/fall/between | 31.48 | 31.84 | 0.36 ps (1.12 %) | rise 8x10, fall 9x12 | 1 | 61 | 380 | 93.6 | 1350.2 | - | - |
| BUFx2_ASAP7_75t_L | tt | delay/A-Y/fall/between | 47.59 | 48.06 | 0.48 ps (0.99 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 28.4 | 22.0 | - | - |
| BUFx3_ASAP7_75t_L | tt | slew/A-Y/rise | 238.38 | 240.00 | 1.62 ps (0.68 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 40.3 | 31.4 | - | - |
| BUFx5_ASAP7_75t_L | tt | delay/A-Y/rise/between | 117.40 | 118.05 | 0.65 ps (0.55 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 41.6 | 193.0 | - | - |
| BUFx6f_ASAP7_75t_L | tt | delay/A-Y/rise/between | 53.61 | 53.86 | 0.25 ps (0.47 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 56.2 | 215.5 | - | - |
| BUFx8_ASAP7_75t_L | tt | slew/A-Y/fall | 46.44 | 46.82 | 0.38 ps (0.82 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 65.5 | 44.6 | - | - |
| AO22x1_ASAP7_75t_L | tt | delay/A2-Y@A1&!B2&B1/rise/between | 40.10 | 40.50 | 0.40 ps (0.99 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 478.6 | 815.2 | - | - |
| AO22x2_ASAP7_75t_L | tt | delay/B2-Y/rise/between | 38.77 | 39.35 | 0.59 ps (1.49 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 532.9 | 1031.7 | - | - |
| XOR2xp5_ASAP7_75t_L | tt | delay/B-Y@A/rise/between | 35.04 | 35.67 | 0.63 ps (1.76 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 143 | 768 | 192.5 | 1426.3 | - | - |
| XOR2x1_ASAP7_75t_L | tt | slew/A-Y@B/fall/between | 52.46 | 53.36 | 0.90 ps (1.69 %) | rise 7x8, fall 7x8, rise 7x8, fall 8x9 | 1 | 143 | 878 | 328.1 | 1422.8 | - | - |
| MAJIxp5_ASAP7_75t_L | tt | delay/C-Y@B&!A/fall/between | 42.37 | 43.10 | 0.73 ps (1.69 %) | rise 7x7, fall 8x9, rise 7x7, fall 7x7, rise 7x7, fall 9x10 | 1 | 233 | 1344 | 307.0 | 1451.4 | - | - |
| MAJx2_ASAP7_75t_L | tt | delay/A-Y@B&!C/rise/between | 39.75 | 40.34 | 0.60 ps (1.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 350.6 | 897.9 | - | - |
| INVx1_ASAP7_75t_L | ff | slew/A-Y/rise/between | 89.31 | 91.50 | 2.19 ps (2.39 %) | rise 7x8, fall 9x11 | 1 | 48 | 320 | 19.7 | 1482.0 | 0.029 | 0.0005 |
| INVx2_ASAP7_75t_L | ff | slew/A-Y/fall/between | 141.58 | 143.55 | 1.97 ps (1.37 %) | rise 7x8, fall 9x11 | 1 | 48 | 320 | 30.1 | 1491.8 | 0.060 | 0.0010 |
| INVx3_ASAP7_75t_L | ff | slew/A-Y/rise/between | 55.23 | 56.43 | 1.20 ps (2.13 %) | rise 7x8, fall 9x11 | 1 | 48 | 320 | 42.8 | 1493.7 | 0.044 | 0.0015 |
| INVx4_ASAP7_75t_L | ff | slew/A-Y/fall/between | 35.70 | 36.10 | 0.40 ps (1.11 %) | rise 7x8, fall 9x11 | 1 | 48 | 320 | 52.5 | 1496.1 | 0.047 | 0.0023 |
| INVx5_ASAP7_75t_L | ff | slew/A-Y/rise/between | 41.56 | 42.38 | 0.81 ps (1.92 %) | rise 7x8, fall 9x11 | 1 | 48 | 320 | 68.0 | 1499.7 | 0.061 | 0.0028 |
| INVx6_ASAP7_75t_L | ff | delay/A-Y/rise/between | 18.90 | 19.86 | 0.95 ps (4.79 %) | rise 7x8, fall 9x11 | 1 | 48 | 320 | 76.6 | 1492.5 | 0.060 | 0.0038 |
| INVx8_ASAP7_75t_L | ff | delay/A-Y/fall/between | 18.96 | 19.11 | 0.15 ps (0.77 %) | rise 7x8, fall 9x11 | 1 | 48 | 320 | 98.6 | 1504.4 | 0.060 | 0.0046 |
| BUFx2_ASAP7_75t_L | ff | delay/A-Y/fall/between | 37.08 | 37.51 | 0.43 ps (1.14 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 83.4 | 1475.9 | 0.048 | 0.0006 |
| BUFx3_ASAP7_75t_L | ff | delay/A-Y/rise/between | 25.08 | 25.47 | 0.40 ps (1.56 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 83.0 | 1466.9 | 0.040 | 0.0012 |
| BUFx4_ASAP7_75t_L | ff | delay/A-Y/fall/between | 35.42 | 35.83 | 0.41 ps (1.13 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 375.2 | 1483.8 | 0.034 | 0.0005 |
| BUFx5_ASAP7_75t_L | ff | delay/A-Y/rise/between | 60.74 | 61.15 | 0.40 ps (0.66 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 60.1 | 1470.0 | 0.041 | 0.0009 |
| BUFx6f_ASAP7_75t_L | ff | slew/A-Y/rise/between | 19.01 | 18.91 | 0.09 ps (0.48 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 67.1 | 1474.3 | 0.056 | 0.0024 |
| BUFx8_ASAP7_75t_L | ff | slew/A-Y/rise/between | 30.16 | 30.01 | 0.15 ps (0.50 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 94.8 | 1477.6 | 0.022 | 0.0013 |
| AO22x1_ASAP7_75t_L | ff | slew/A2-Y@A1&!B2&!B1/fall | 6.65 | 6.06 | 0.58 ps (9.63 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2584 | 629.4 | 1553.2 | 0.039 | 0.0004 |
| AO22x2_ASAP7_75t_L | ff | slew/A2-Y@A1&!B2&B1/rise | 6.44 | 5.69 | 0.75 ps (13.09 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2584 | 677.1 | 1560.3 | 0.044 | 0.0008 |
| XOR2xp5_ASAP7_75t_L | ff | delay/A-Y@B/fall/between | 56.31 | 57.40 | 1.09 ps (1.90 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 748 | 207.2 | 1513.9 | 0.031 | 0.0006 |
| XOR2x1_ASAP7_75t_L | ff | delay/B-Y@A/rise/between | 35.19 | 35.92 | 0.73 ps (2.03 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 860 | 390.9 | 1524.0 | 0.037 | 0.0009 |
| MAJIxp5_ASAP7_75t_L | ff | delay/A-Y@!B&C/rise/between | 63.89 | 65.04 | 1.15 ps (1.77 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x10 | 1 | 241 | 1360 | 369.2 | 1544.2 | 0.011 | 0.0003 |
| MAJx2_ASAP7_75t_L | ff | slew/A-Y/rise | 6.39 | 5.89 | 0.50 ps (8.44 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 181 | 1292 | 456.6 | 1542.2 | 0.042 | 0.0006 |
| INVx1_ASAP7_75t_L | ss | slew/A-Y/fall/between | 79.08 | 79.90 | 0.82 ps (1.03 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 19.6 | 1356.5 | - | - |
| INVx2_ASAP7_75t_L | ss | slew/A-Y/fall/between | 28.14 | 28.71 | 0.56 ps (1.97 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 31.7 | 1359.4 | - | - |
| INVx3_ASAP7_75t_L | ss | slew/A-Y/rise/between | 37.32 | 37.89 | 0.56 ps (1.48 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 45.4 | 1417.6 | - | - |
| INVx4_ASAP7_75t_L | ss | slew/A-Y/fall | 59.23 | 59.79 | 0.56 ps (0.93 %) | rise 9x11, fall 9x12 | 1 | 63 | 421 | 58.7 | 1410.5 | - | - |
| INVx5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 32.96 | 33.46 | 0.50 ps (1.50 %) | rise 9x10, fall 9x12 | 1 | 63 | 402 | 64.5 | 1394.3 | - | - |
| INVx6_ASAP7_75t_L | ss | delay/A-Y/rise/between | 138.37 | 139.11 | 0.74 ps (0.53 %) | rise 10x11, fall 10x12 | 1 | 67 | 465 | 84.7 | 1405.6 | - | - |
| INVx8_ASAP7_75t_L | ss | slew/A-Y/rise/between | 123.60 | 125.41 | 1.81 ps (1.44 %) | rise 9x11, fall 9x12 | 1 | 63 | 421 | 100.6 | 1376.7 | - | - |
| BUFx2_ASAP7_75t_L | ss | delay/A-Y/rise/between | 205.44 | 206.58 | 1.14 ps (0.55 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 29.2 | 152.9 | - | - |
| BUFx3_ASAP7_75t_L | ss | delay/A-Y/rise/between | 39.37 | 39.80 | 0.43 ps (1.07 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 33.3 | 263.5 | - | - |
| BUFx4_ASAP7_75t_L | ss | delay/A-Y/rise/between | 234.78 | 236.13 | 1.36 ps (0.58 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 46.2 | 352.7 | - | - |
| BUFx5_ASAP7_75t_L | ss | delay/A-Y/rise/between | 72.82 | 73.25 | 0.43 ps (0.59 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 44.7 | 226.0 | - | - |
| BUFx6f_ASAP7_75t_L | ss | delay/A-Y/rise/between | 50.49 | 50.98 | 0.49 ps (0.96 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 55.1 | 289.7 | - | - |
| BUFx8_ASAP7_75t_L | ss | slew/A-Y/fall/between | 30.83 | 31.35 | 0.53 ps (1.68 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 71.5 | 177.7 | - | - |
| AO22x1_ASAP7_75t_L | ss | delay/B2-Y@A1&!A2&B1/rise/between | 60.28 | 60.98 | 0.70 ps (1.15 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 485.6 | 1252.4 | - | - |
| AO22x2_ASAP7_75t_L | ss | slew/A2-Y@A1&!B2&!B1/fall/between | 32.50 | 33.10 | 0.60 ps (1.82 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 570.9 | 1335.2 | - | - |
| XOR2xp5_ASAP7_75t_L | ss | delay/B-Y@A/rise/between | 42.60 | 43.39 | 0.79 ps (1.82 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 113 | 692 | 154.4 | 674.2 | - | - |
| XOR2x1_ASAP7_75t_L | ss | delay/A-Y@B/rise/between | 60.50 | 61.55 | 1.05 ps (1.71 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 270.7 | 555.4 | - | - |
| XOR2x2_ASAP7_75t_L | ss | delay/A-Y@!B/rise/between | 70.22 | 71.00 | 0.78 ps (1.10 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 290.5 | 467.4 | - | - |
| MAJIxp5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 105.76 | 108.09 | 2.33 ps (2.16 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 229 | 1192 | 241.8 | 1456.7 | - | - |
| MAJx2_ASAP7_75t_L | ss | delay/A-Y@!B&C/fall/between | 39.52 | 40.00 | 0.48 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 386.8 | 953.3 | - | - |

Left out of the Liberty:

- BUFx4_ASAP7_75t_L/tt: BUFx4_ASAP7_75t_L/tt leakage: ngspice output line 64: Warning: Dynamic gmin stepping failed
- XOR2x2_ASAP7_75t_L/tt: XOR2x2_ASAP7_75t_L/tt B->Y fall A1 5.0 ps: ngspice exit 1 (ngspice output line 1862: meas tran v_final find v(y) at=1.723250e-09 failed!)
- XOR2x2_ASAP7_75t_L/ff: XOR2x2_ASAP7_75t_L/ff leakage: ngspice exit 1 (ngspice output line 57: DC solution failed -)

## SL

`itwire characterise --spec spec/central_SL.toml --out build/central/SL --jobs 3 --cache CACHE`, then `signoff run signoff/central_SL.toml`: SIGNOFF OPEN central_SL (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.21 %, ss 2.77 %, tt 1.77 %. Characterisation-input hash: `0e98c78aa63b0c89a3609bcb9264274cbfffdccf7546bbc2674c74e979ae6bd3`, stale today because src/itwire/ngspice.py changed. The set was made from the cache of the run at commit 84e7373, which made its ngspice runs.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 21.84 | 22.16 | 0.32 ps (1.44 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 18.2 | 1004.1 | - | - |
| INVx2_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 2.09 | 2.31 | 0.22 ps (9.44 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 24.9 | 1192.8 | - | - |
| INVx3_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 23.05 | 23.42 | 0.37 ps (1.57 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 36.5 | 1003.2 | - | - |
| INVx4_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 48.17 | 49.21 | 1.04 ps (2.11 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 41.6 | 1179.9 | - | - |
| INVx5_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 43.38 | 44.28 | 0.90 ps (2.02 %) | rise 7x8, fall 9x10 | 1 | 46 | 282 | 50.0 | 1232.5 | - | - |
| INVx6_ASAP7_75t_SL | tt | slew/A-Y/fall/between | 72.78 | 73.75 | 0.97 ps (1.32 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 64.9 | 1178.5 | - | - |
| INVx8_ASAP7_75t_SL | tt | slew/A-Y/rise | 45.78 | 46.02 | 0.24 ps (0.51 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 80.7 | 1184.3 | - | - |
| BUFx2_ASAP7_75t_SL | tt | delay/A-Y/rise | 149.68 | 150.48 | 0.80 ps (0.53 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 37.6 | 198.9 | - | - |
| BUFx3_ASAP7_75t_SL | tt | slew/A-Y/rise | 10.50 | 10.19 | 0.31 ps (3.03 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 41.1 | 41.2 | - | - |
| BUFx4_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 50.29 | 50.75 | 0.45 ps (0.89 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 41.1 | 139.2 | - | - |
| BUFx5_ASAP7_75t_SL | tt | slew/A-Y/rise/between | 12.07 | 11.91 | 0.17 ps (1.40 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 44.5 | 48.0 | - | - |
| BUFx6f_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 36.50 | 36.88 | 0.38 ps (1.04 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 53.9 | 185.1 | - | - |
| BUFx8_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 77.89 | 78.23 | 0.34 ps (0.43 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 65.5 | 359.6 | - | - |
| AO22x1_ASAP7_75t_SL | tt | delay/B1-Y/rise/between | 30.63 | 31.15 | 0.52 ps (1.66 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 418.8 | 840.4 | - | - |
| AO22x2_ASAP7_75t_SL | tt | delay/A1-Y@A2&B2&!B1/rise/between | 51.15 | 51.79 | 0.64 ps (1.24 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 587.1 | 725.0 | - | - |
| XOR2xp5_ASAP7_75t_SL | tt | slew/A-Y@B/fall/between | 110.28 | 111.44 | 1.16 ps (1.04 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 143 | 768 | 156.6 | 1266.7 | - | - |
| XOR2x1_ASAP7_75t_SL | tt | delay/B-Y@!A/fall/between | 57.36 | 57.76 | 0.40 ps (0.69 %) | rise 7x8, fall 8x9, rise 7x8, fall 7x8 | 1 | 143 | 878 | 278.5 | 1200.2 | - | - |
| XOR2x2_ASAP7_75t_SL | tt | slew/B-Y@!A/rise/between | 9.15 | 8.86 | 0.29 ps (3.24 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 319.8 | 628.2 | - | - |
| MAJIxp5_ASAP7_75t_SL | tt | delay/A-Y@!B&C/rise/between | 27.71 | 28.12 | 0.41 ps (1.46 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 259 | 1306 | 332.5 | 1254.0 | - | - |
| MAJx2_ASAP7_75t_SL | tt | delay/B-Y@!A&C/rise/between | 38.91 | 39.37 | 0.46 ps (1.17 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 364.0 | 777.9 | - | - |
| INVx1_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 66.84 | 67.74 | 0.90 ps (1.34 %) | rise 7x8, fall 8x10 | 1 | 46 | 278 | 19.0 | 1320.2 | 0.042 | 0.0002 |
| INVx2_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 14.51 | 14.80 | 0.29 ps (1.95 %) | rise 7x8, fall 8x10 | 1 | 46 | 278 | 30.3 | 1338.4 | 0.065 | 0.0012 |
| INVx3_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 5.76 | 5.49 | 0.27 ps (4.97 %) | rise 7x8, fall 8x10 | 1 | 46 | 278 | 38.6 | 1325.8 | 0.063 | 0.0020 |
| INVx4_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 127.43 | 128.40 | 0.97 ps (0.75 %) | rise 7x8, fall 8x10 | 1 | 46 | 278 | 49.0 | 1336.5 | 0.044 | 0.0026 |
| INVx6_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 113.09 | 112.41 | 0.68 ps (0.61 %) | rise 7x8, fall 8x9 | 1 | 46 | 258 | 61.2 | 1329.3 | 0.044 | 0.0036 |
| BUFx2_ASAP7_75t_SL | ff | slew/A-Y/rise | 8.10 | 7.84 | 0.26 ps (3.26 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 59.5 | 1315.8 | 0.032 | 0.0006 |
| BUFx3_ASAP7_75t_SL | ff | slew/A-Y/fall | 7.48 | 6.98 | 0.49 ps (7.06 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 51.6 | 1296.9 | 0.041 | 0.0009 |
| BUFx4_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 28.86 | 29.39 | 0.53 ps (1.79 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 70.0 | 1337.2 | 0.020 | 0.0004 |
| BUFx5_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 147.54 | 146.98 | 0.56 ps (0.38 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 64.8 | 1303.0 | 0.021 | 0.0009 |
| BUFx6f_ASAP7_75t_SL | ff | slew/A-Y/rise | 5.06 | 4.44 | 0.61 ps (13.77 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 78.6 | 1302.0 | 0.025 | 0.0019 |
| BUFx8_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 199.52 | 198.51 | 1.01 ps (0.51 %) | rise 7x8, fall 7x8 | 0 | 31 | 216 | 96.8 | 1307.0 | 0.017 | 0.0009 |
| AO22x1_ASAP7_75t_SL | ff | delay/B1-Y@A1&!A2&B2/rise/between | 26.01 | 26.50 | 0.49 ps (1.84 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2584 | 634.0 | 1390.6 | 0.036 | 0.0003 |
| XOR2xp5_ASAP7_75t_SL | ff | slew/B-Y@A/rise/between | 87.31 | 86.53 | 0.78 ps (0.90 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 151 | 826 | 230.7 | 1370.0 | 0.031 | 0.0006 |
| XOR2x2_ASAP7_75t_SL | ff | slew/A-Y@B/fall | 5.28 | 4.64 | 0.64 ps (13.85 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 860 | 307.2 | 1366.3 | 0.049 | 0.0006 |
| MAJIxp5_ASAP7_75t_SL | ff | delay/A-Y@!B&C/fall/between | 28.30 | 28.70 | 0.40 ps (1.38 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 271 | 1398 | 393.2 | 1382.7 | 0.015 | 0.0003 |
| MAJx2_ASAP7_75t_SL | ff | delay/A-Y@!B&C/rise/between | 28.60 | 29.11 | 0.51 ps (1.75 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 181 | 1292 | 441.1 | 1387.9 | 0.031 | 0.0006 |
| INVx1_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 101.12 | 102.46 | 1.34 ps (1.31 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 17.8 | 1234.5 | - | - |
| INVx2_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 145.74 | 147.19 | 1.45 ps (0.99 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 24.3 | 1268.5 | - | - |
| INVx3_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 124.54 | 125.66 | 1.12 ps (0.89 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 41.4 | 1280.3 | - | - |
| INVx4_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 168.77 | 169.66 | 0.89 ps (0.52 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 47.4 | 1256.1 | - | - |
| INVx5_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 93.12 | 94.23 | 1.10 ps (1.17 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 51.1 | 1228.2 | - | - |
| INVx6_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 79.46 | 80.40 | 0.94 ps (1.17 %) | rise 8x9, fall 9x12 | 1 | 61 | 361 | 76.8 | 1213.2 | - | - |
| INVx8_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 380.62 | 377.64 | 2.98 ps (0.79 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 82.4 | 1264.3 | - | - |
| BUFx2_ASAP7_75t_SL | ss | delay/A-Y/fall | 180.04 | 180.70 | 0.67 ps (0.37 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 18.1 | 514.2 | - | - |
| BUFx3_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 47.18 | 47.61 | 0.43 ps (0.90 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 40.0 | 632.1 | - | - |
| BUFx4_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 51.25 | 51.76 | 0.51 ps (0.99 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 44.0 | 202.6 | - | - |
| BUFx5_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 59.75 | 60.12 | 0.37 ps (0.62 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 48.1 | 335.3 | - | - |
| BUFx6f_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 66.69 | 66.88 | 0.19 ps (0.29 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 53.5 | 367.3 | - | - |
| BUFx8_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 38.45 | 38.76 | 0.31 ps (0.81 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 65.5 | 350.1 | - | - |
| AO22x1_ASAP7_75t_SL | ss | delay/B2-Y/rise/between | 38.00 | 38.44 | 0.44 ps (1.13 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 523.2 | 1084.1 | - | - |
| AO22x2_ASAP7_75t_SL | ss | delay/A2-Y@A1&!B2&!B1/fall/between | 39.01 | 39.53 | 0.53 ps (1.33 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 616.1 | 1175.5 | - | - |
| XOR2xp5_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 27.13 | 27.55 | 0.42 ps (1.53 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 143 | 768 | 176.4 | 1241.0 | - | - |
| XOR2x1_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 19.52 | 19.83 | 0.31 ps (1.54 %) | rise 7x8, fall 8x9, rise 7x8, fall 7x8 | 1 | 143 | 878 | 283.1 | 1276.0 | - | - |
| XOR2x2_ASAP7_75t_SL | ss | slew/A-Y@B/fall | 7.60 | 7.19 | 0.42 ps (5.79 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 247.4 | 512.0 | - | - |
| MAJIxp5_ASAP7_75t_SL | ss | delay/A-Y@!B&C/rise/between | 84.62 | 86.18 | 1.56 ps (1.81 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x10 | 1 | 229 | 1268 | 303.0 | 1294.5 | - | - |
| MAJx2_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 60.44 | 61.23 | 0.79 ps (1.30 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 339.1 | 424.1 | - | - |

Left out of the Liberty:

- INVx5_ASAP7_75t_SL/ff: INVx5_ASAP7_75t_SL/ff: delay or slew does not rise with load in A->Y fall default group fall_transition at input slew 320 ps: 70.7925 ps at 0.36 fF, then 70.779 ps at 2.88 fF
- INVx8_ASAP7_75t_SL/ff: INVx8_ASAP7_75t_SL/ff: delay or slew does not rise with load in A->Y fall default group fall_transition at input slew 320 ps: 77.055 ps at 0.36 fF, then 77.0136 ps at 5.76 fF
- AO22x2_ASAP7_75t_SL/ff: AO22x2_ASAP7_75t_SL/ff leakage: ngspice output line 410: Warning: singular matrix:  check node n.xdut.nm6#t
- XOR2x1_ASAP7_75t_SL/ff: XOR2x1_ASAP7_75t_SL/ff: delay or slew does not rise with load in A->Y fall when B fall_transition at input slew 320 ps: 93.6749 ps at 0.36 fF, then 93.6345 ps at 0.72 fF
