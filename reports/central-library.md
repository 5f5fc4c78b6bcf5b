# Central library

The 21 central cells in R, L, SL, characterised into the sets of commits 0e96745 (R), 0e96745 (L), 0e96745 (SL) with 3 (R, written set), 8 (L, written set), 3 (SL, written set) ngspice workers on a machine with 8 cores, then signed off by `signoff run` one flavour at a time. The Liberty files of this run are bulk results and are not committed; this report is written by `itwire central-report` from the run's summaries, manifests and signoff reports.

The written sets asked for 23578 runs (12234 from ngspice, the rest from the cache) and 124979 analyses. Characterisation took 2809 s of wall time over every run of the flavours, with 2.33 core-hours of ngspice time. The architecture's planning budget for the library was about 100,000 to 130,000 runs and 5 to 7 core-hours. The three signoff runs took 153 s of wall time.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group covers several side states, signoff gives the range over them, and a delay is held against the slowest state and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the first load of every slew row and the whole 5 ps row are rerun at half of every step of the step rule (ff only); energy is not gated. CACHE in a command is the run cache that every run of the library shared.

| run | cells a flavour | wall s | cores | runs | analyses | ngspice core-hours |
|---|---|---|---|---|---|---|
| first central run, commit 84e7373 | 20 | 6655 | 8 | 18055 | 119299 | 9.29 |
| this run, 0e96745 (R), 0e96745 (L), 0e96745 (SL) | 21 | 2809 | 8 | 23578 | 124979 | 2.33 |

The first central run's figures are those of its report; it ran 20 cells a flavour under the step rule and stop time before the resistor floor.

Every pin-capacitance figure of the cell-corners written to the Liberty is in `central-pincheck.csv` beside this report; a cell-corner left out by the check has its misses in the list of its flavour.

## R

`itwire characterise --spec spec/central_R.toml --out build/central/R --jobs 3 --cache CACHE`, then `signoff run signoff/central_R.toml`: SIGNOFF PASS central_R: 5 passed; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 2.06 %, ss 4.40 %, tt 3.04 %. Characterisation-input hash: `fe9adf3b0f1b70d4bc8999993eefb9e25a5f085bbb981a522f3fec64131201c9`, the same as today's. Pin-capacitance check at every corner, in every side state: 702 rows, the largest error 9.70 % (bound 10 %), 0 rows over the bound. `itwire map`: build/central/R/itwire_asap7_R_ff.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R; build/central/R/itwire_asap7_R_ss.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R; build/central/R/itwire_asap7_R_tt.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise/between | 32.86 | 33.43 | 0.57 ps (1.70 %) | rise 8x10, fall 8x10 | 1 | 61 | 322 | 0.0 | 323.3 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/fall/between | 25.30 | 26.14 | 0.84 ps (3.20 %) | rise 8x11, fall 8x10 | 1 | 61 | 341 | 0.0 | 584.9 | - | - |
| INVx3_ASAP7_75t_R | tt | slew/A-Y/rise/between | 209.51 | 210.71 | 1.21 ps (0.57 %) | rise 8x11, fall 8x11 | 1 | 61 | 360 | 15.6 | 326.8 | - | - |
| INVx4_ASAP7_75t_R | tt | slew/A-Y/rise/between | 40.48 | 41.25 | 0.76 ps (1.85 %) | rise 9x11, fall 8x11 | 1 | 63 | 382 | 20.6 | 688.2 | - | - |
| INVx5_ASAP7_75t_R | tt | slew/A-Y/rise/between | 46.25 | 46.99 | 0.74 ps (1.57 %) | rise 8x11, fall 8x12 | 1 | 61 | 379 | 25.2 | 239.5 | - | - |
| INVx6_ASAP7_75t_R | tt | delay/A-Y/fall/between | 28.98 | 29.20 | 0.21 ps (0.74 %) | rise 10x12, fall 10x12 | 1 | 69 | 486 | 37.0 | 802.2 | - | - |
| INVx8_ASAP7_75t_R | tt | delay/A-Y/rise | 52.20 | 52.52 | 0.32 ps (0.61 %) | rise 9x11, fall 9x11 | 1 | 65 | 404 | 39.4 | 513.7 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 32.37 | 32.85 | 0.48 ps (1.45 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 62.5 | - | - |
| BUFx3_ASAP7_75t_R | tt | slew/A-Y/rise/between | 107.28 | 107.99 | 0.71 ps (0.66 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 10.6 | 47.7 | - | - |
| BUFx4_ASAP7_75t_R | tt | delay/A-Y/rise/between | 35.31 | 35.57 | 0.26 ps (0.72 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 16.8 | 9.2 | - | - |
| BUFx5_ASAP7_75t_R | tt | delay/A-Y/fall/between | 83.04 | 84.17 | 1.13 ps (1.35 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.3 | 18.6 | - | - |
| BUFx6f_ASAP7_75t_R | tt | delay/A-Y/fall/between | 64.69 | 65.49 | 0.80 ps (1.22 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 21.4 | 116.5 | - | - |
| BUFx8_ASAP7_75t_R | tt | delay/A-Y/rise/between | 24.79 | 25.23 | 0.44 ps (1.73 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 21.8 | 35.8 | - | - |
| AO22x1_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/fall/between | 42.81 | 43.33 | 0.52 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 683.5 | - | - |
| AO22x2_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/rise/between | 53.01 | 53.86 | 0.84 ps (1.56 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 278.9 | 684.3 | - | - |
| XOR2xp5_ASAP7_75t_R | tt | delay/A-Y@!B/fall/between | 43.81 | 44.27 | 0.46 ps (1.04 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 0.0 | 271.9 | - | - |
| XOR2x1_ASAP7_75t_R | tt | delay/B-Y@!A/fall/between | 50.49 | 51.01 | 0.52 ps (1.02 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 123.4 | 195.2 | - | - |
| XOR2x2_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 68.99 | 69.62 | 0.63 ps (0.91 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 149.1 | 324.4 | - | - |
| MAJIxp5_ASAP7_75t_R | tt | slew/A-Y@!B&C/rise/between | 52.97 | 53.99 | 1.03 ps (1.91 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 205 | 1076 | 0.0 | 513.0 | - | - |
| MAJx2_ASAP7_75t_R | tt | delay/C-Y@A&!B/fall/between | 46.69 | 47.27 | 0.59 ps (1.24 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 154.2 | 507.2 | - | - |
| NAND2xp5_ASAP7_75t_R | tt | slew/A-Y@B/rise/between | 56.36 | 57.87 | 1.52 ps (2.62 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 99 | 455 | 0.0 | 857.7 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/fall/between | 21.91 | 22.44 | 0.53 ps (2.36 %) | rise 8x10, fall 8x10 | 1 | 77 | 356 | 0.0 | 1068.0 | 0.028 | 0.0003 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/fall/between | 34.67 | 35.21 | 0.54 ps (1.52 %) | rise 8x10, fall 8x10 | 1 | 77 | 356 | 0.0 | 948.8 | 0.039 | 0.0005 |
| INVx3_ASAP7_75t_R | ff | delay/A-Y/fall/between | 27.80 | 28.18 | 0.38 ps (1.35 %) | rise 8x10, fall 8x11 | 1 | 77 | 376 | 17.1 | 950.9 | 0.028 | 0.0005 |
| INVx4_ASAP7_75t_R | ff | delay/A-Y/rise | 34.48 | 34.68 | 0.21 ps (0.59 %) | rise 8x10, fall 8x10 | 1 | 77 | 356 | 27.6 | 1068.5 | 0.048 | 0.0007 |
| INVx5_ASAP7_75t_R | ff | slew/A-Y/fall/between | 19.83 | 20.33 | 0.51 ps (2.50 %) | rise 8x10, fall 8x10 | 1 | 77 | 356 | 25.0 | 946.2 | 0.041 | 0.0008 |
| INVx6_ASAP7_75t_R | ff | slew/A-Y/rise | 396.15 | 397.26 | 1.11 ps (0.28 %) | rise 9x11, fall 8x12 | 1 | 80 | 439 | 45.8 | 1080.2 | 0.050 | 0.0021 |
| INVx8_ASAP7_75t_R | ff | slew/A-Y/rise/between | 18.98 | 19.42 | 0.44 ps (2.27 %) | rise 8x10, fall 8x11 | 1 | 77 | 376 | 40.6 | 950.2 | 0.038 | 0.0026 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/rise/between | 48.71 | 49.31 | 0.60 ps (1.21 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 825.3 | 0.038 | 0.0006 |
| BUFx3_ASAP7_75t_R | ff | delay/A-Y/fall/between | 14.71 | 14.84 | 0.13 ps (0.90 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 16.6 | 689.8 | 0.043 | 0.0010 |
| BUFx4_ASAP7_75t_R | ff | delay/A-Y/fall/between | 87.80 | 88.42 | 0.62 ps (0.71 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 27.9 | 794.8 | 0.027 | 0.0011 |
| BUFx5_ASAP7_75t_R | ff | delay/A-Y/fall/between | 74.88 | 75.41 | 0.53 ps (0.70 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 21.8 | 515.8 | 0.038 | 0.0017 |
| BUFx6f_ASAP7_75t_R | ff | delay/A-Y/rise/between | 42.44 | 43.03 | 0.59 ps (1.36 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 30.6 | 808.3 | 0.051 | 0.0022 |
| BUFx8_ASAP7_75t_R | ff | delay/A-Y/rise/between | 54.66 | 55.03 | 0.38 ps (0.68 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 51.9 | 848.8 | 0.038 | 0.0028 |
| AO22x1_ASAP7_75t_R | ff | delay/A2-Y@A1&B2&!B1/rise/between | 48.02 | 48.63 | 0.62 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 609 | 2832 | 0.0 | 950.7 | 0.032 | 0.0007 |
| AO22x2_ASAP7_75t_R | ff | delay/B1-Y@!A1&A2&B2/rise/between | 33.11 | 33.66 | 0.55 ps (1.63 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 625 | 2848 | 424.9 | 1130.5 | 0.045 | 0.0012 |
| XOR2xp5_ASAP7_75t_R | ff | slew/A-Y@B/fall/between | 32.73 | 33.26 | 0.52 ps (1.58 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 177 | 804 | 0.0 | 688.1 | 0.025 | 0.0006 |
| XOR2x1_ASAP7_75t_R | ff | delay/B-Y@A/fall/between | 70.82 | 72.03 | 1.21 ps (1.67 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 156.2 | 843.8 | 0.031 | 0.0008 |
| XOR2x2_ASAP7_75t_R | ff | delay/A-Y@!B/rise/between | 36.97 | 37.48 | 0.51 ps (1.35 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 156.6 | 872.5 | 0.045 | 0.0012 |
| MAJIxp5_ASAP7_75t_R | ff | delay/B-Y/fall/between | 64.56 | 65.92 | 1.36 ps (2.06 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 289 | 1232 | 0.0 | 872.0 | 0.013 | 0.0003 |
| MAJx2_ASAP7_75t_R | ff | delay/C-Y/rise/between | 50.14 | 50.70 | 0.57 ps (1.12 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 293 | 1404 | 267.8 | 1100.7 | 0.037 | 0.0013 |
| NAND2xp5_ASAP7_75t_R | ff | slew/B-Y@A/rise/between | 30.09 | 30.87 | 0.78 ps (2.53 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 129 | 512 | 0.0 | 1078.6 | 0.019 | 0.0002 |
| INVx1_ASAP7_75t_R | ss | delay/A-Y/rise/between | 53.62 | 54.36 | 0.74 ps (1.36 %) | rise 8x10, fall 7x8 | 1 | 46 | 262 | 0.0 | 687.8 | - | - |
| INVx2_ASAP7_75t_R | ss | delay/A-Y/fall/between | 62.47 | 63.74 | 1.26 ps (1.98 %) | rise 9x12, fall 8x10 | 1 | 63 | 382 | 0.0 | 687.9 | - | - |
| INVx3_ASAP7_75t_R | ss | slew/A-Y/rise/between | 78.66 | 79.49 | 0.83 ps (1.05 %) | rise 9x11, fall 8x9 | 1 | 63 | 344 | 16.6 | 825.4 | - | - |
| INVx4_ASAP7_75t_R | ss | delay/A-Y/fall/between | 10.45 | 10.73 | 0.28 ps (2.60 %) | rise 9x12, fall 9x10 | 1 | 65 | 404 | 28.4 | 830.4 | - | - |
| INVx5_ASAP7_75t_R | ss | slew/A-Y/fall/between | 27.31 | 27.99 | 0.68 ps (2.43 %) | rise 9x12, fall 8x10 | 1 | 63 | 382 | 28.1 | 792.4 | - | - |
| INVx6_ASAP7_75t_R | ss | slew/A-Y/rise | 464.39 | 467.88 | 3.49 ps (0.74 %) | rise 12x12, fall 11x11 | 2 | 113 | 575 | 67.2 | 1075.4 | - | - |
| INVx8_ASAP7_75t_R | ss | slew/A-Y/fall/between | 66.98 | 67.86 | 0.88 ps (1.29 %) | rise 10x12, fall 10x10 | 1 | 69 | 448 | 59.5 | 858.0 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 75.75 | 76.69 | 0.94 ps (1.23 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 47.4 | - | - |
| BUFx3_ASAP7_75t_R | ss | delay/A-Y/fall/between | 70.25 | 71.06 | 0.81 ps (1.14 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 12.3 | 152.0 | - | - |
| BUFx4_ASAP7_75t_R | ss | delay/A-Y/rise/between | 48.61 | 48.90 | 0.28 ps (0.58 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 25.7 | 248.5 | - | - |
| BUFx5_ASAP7_75t_R | ss | delay/A-Y/fall/between | 92.66 | 93.24 | 0.58 ps (0.62 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 19.2 | 130.7 | - | - |
| BUFx6f_ASAP7_75t_R | ss | delay/A-Y/fall/between | 63.84 | 64.91 | 1.08 ps (1.66 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 22.0 | 123.7 | - | - |
| BUFx8_ASAP7_75t_R | ss | delay/A-Y/fall/between | 89.82 | 91.47 | 1.65 ps (1.80 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 36.0 | 147.9 | - | - |
| AO22x1_ASAP7_75t_R | ss | slew/B2-Y@!A1&!A2&B1/rise/between | 23.07 | 23.50 | 0.43 ps (1.85 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 786.7 | - | - |
| AO22x2_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/rise/between | 56.86 | 57.64 | 0.78 ps (1.36 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 282.7 | 787.7 | - | - |
| XOR2xp5_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 45.33 | 45.98 | 0.65 ps (1.41 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 0.0 | 272.1 | - | - |
| XOR2x1_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 61.78 | 62.66 | 0.88 ps (1.41 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 117.6 | 453.0 | - | - |
| XOR2x2_ASAP7_75t_R | ss | delay/B-Y@!A/rise/between | 55.12 | 55.80 | 0.68 ps (1.22 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 133.9 | 412.3 | - | - |
| MAJIxp5_ASAP7_75t_R | ss | delay/A-Y@!B&C/rise/between | 63.84 | 65.14 | 1.30 ps (2.00 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 205 | 1076 | 0.0 | 585.0 | - | - |
| MAJx2_ASAP7_75t_R | ss | delay/C-Y@A&!B/rise/between | 72.12 | 73.23 | 1.11 ps (1.51 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 178.4 | 577.4 | - | - |
| NAND2xp5_ASAP7_75t_R | ss | slew/A-Y@B/rise/between | 59.33 | 60.99 | 1.66 ps (2.73 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 69 | 360 | 0.0 | 326.3 | - | - |

## L

`itwire characterise --spec spec/central_L.toml --out build/central/L --jobs 8 --cache CACHE`, then `signoff run signoff/central_L.toml`: SIGNOFF PASS central_L: 5 passed; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.68 %, ss 3.86 %, tt 2.62 %. Characterisation-input hash: `7c550e837de9d8a433018c2777dbc635e1232a79fd7ca53859f0ab7337bf2cb0`, the same as today's. Pin-capacitance check at every corner, in every side state: 702 rows, the largest error 9.65 % (bound 10 %), 0 rows over the bound. `itwire map`: build/central/L/itwire_asap7_L_ff.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L; build/central/L/itwire_asap7_L_ss.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L; build/central/L/itwire_asap7_L_tt.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt | slew/A-Y/rise | 23.87 | 23.99 | 0.13 ps (0.53 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 6.9 | - | - |
| INVx2_ASAP7_75t_L | tt | delay/A-Y/fall/between | 57.76 | 58.45 | 0.69 ps (1.18 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 11.3 | - | - |
| INVx3_ASAP7_75t_L | tt | slew/A-Y/rise/between | 44.04 | 44.93 | 0.89 ps (1.98 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 0.0 | 13.7 | - | - |
| INVx4_ASAP7_75t_L | tt | slew/A-Y/fall/between | 24.56 | 25.01 | 0.45 ps (1.81 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 10.2 | - | - |
| INVx5_ASAP7_75t_L | tt | slew/A-Y/fall/between | 11.08 | 11.43 | 0.35 ps (3.05 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 7.4 | - | - |
| INVx6_ASAP7_75t_L | tt | slew/A-Y/rise/between | 50.57 | 50.15 | 0.42 ps (0.85 %) | rise 8x9, fall 8x10 | 1 | 61 | 303 | 0.0 | 9.2 | - | - |
| INVx8_ASAP7_75t_L | tt | delay/A-Y/fall/between | 19.82 | 20.01 | 0.20 ps (0.98 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 12.1 | - | - |
| BUFx2_ASAP7_75t_L | tt | delay/A-Y/fall/between | 45.53 | 45.95 | 0.43 ps (0.93 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 5.9 | - | - |
| BUFx3_ASAP7_75t_L | tt | delay/A-Y/fall/between | 24.83 | 24.99 | 0.16 ps (0.63 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 3.5 | - | - |
| BUFx4_ASAP7_75t_L | tt | delay/A-Y/fall/between | 71.82 | 72.59 | 0.77 ps (1.06 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 4.7 | - | - |
| BUFx5_ASAP7_75t_L | tt | delay/A-Y/rise/between | 117.55 | 118.16 | 0.61 ps (0.52 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 7.2 | - | - |
| BUFx6f_ASAP7_75t_L | tt | delay/A-Y/fall/between | 52.80 | 52.99 | 0.19 ps (0.37 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 6.2 | - | - |
| BUFx8_ASAP7_75t_L | tt | slew/A-Y/fall | 46.29 | 46.52 | 0.23 ps (0.48 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 7.6 | - | - |
| AO22x1_ASAP7_75t_L | tt | delay/A2-Y@A1&!B2&B1/rise/between | 37.88 | 38.25 | 0.37 ps (0.98 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 14.4 | - | - |
| AO22x2_ASAP7_75t_L | tt | delay/B2-Y/rise/between | 36.95 | 37.50 | 0.55 ps (1.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 15.0 | - | - |
| XOR2xp5_ASAP7_75t_L | tt | slew/B-Y@A/rise/between | 51.29 | 52.02 | 0.73 ps (1.41 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 0.0 | 9.8 | - | - |
| XOR2x1_ASAP7_75t_L | tt | slew/A-Y@B/fall/between | 45.68 | 46.33 | 0.65 ps (1.39 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 0.0 | 8.5 | - | - |
| XOR2x2_ASAP7_75t_L | tt | delay/B-Y@!A/rise/between | 32.42 | 32.86 | 0.44 ps (1.34 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 0.0 | 11.3 | - | - |
| MAJIxp5_ASAP7_75t_L | tt | slew/A-Y@!B&C/fall/between | 41.76 | 42.41 | 0.65 ps (1.54 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 205 | 1076 | 0.0 | 12.7 | - | - |
| MAJx2_ASAP7_75t_L | tt | delay/A-Y@B&!C/rise/between | 37.87 | 38.42 | 0.55 ps (1.43 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 0.0 | 13.0 | - | - |
| NAND2xp5_ASAP7_75t_L | tt | slew/A-Y/rise/between | 50.82 | 51.76 | 0.94 ps (1.82 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 99 | 455 | 0.0 | 13.8 | - | - |
| INVx1_ASAP7_75t_L | ff | delay/A-Y/rise/between | 60.56 | 61.84 | 1.28 ps (2.07 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 0.0 | 13.8 | 0.034 | 0.0002 |
| INVx2_ASAP7_75t_L | ff | slew/A-Y/fall/between | 60.03 | 61.21 | 1.18 ps (1.93 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 2.9 | 19.5 | 0.031 | 0.0003 |
| INVx3_ASAP7_75t_L | ff | slew/A-Y/rise/between | 50.01 | 50.89 | 0.89 ps (1.74 %) | rise 7x8, fall 8x10 | 1 | 61 | 293 | 3.4 | 18.7 | 0.038 | 0.0006 |
| INVx4_ASAP7_75t_L | ff | slew/A-Y/fall/between | 60.81 | 62.01 | 1.19 ps (1.93 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 0.0 | 18.8 | 0.038 | 0.0009 |
| INVx5_ASAP7_75t_L | ff | slew/A-Y/rise/between | 39.27 | 39.86 | 0.59 ps (1.48 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 5.1 | 16.8 | 0.042 | 0.0010 |
| INVx6_ASAP7_75t_L | ff | delay/A-Y/rise/between | 16.94 | 17.83 | 0.89 ps (4.98 %) | rise 7x8, fall 8x10 | 1 | 61 | 293 | 7.1 | 21.9 | 0.043 | 0.0015 |
| INVx8_ASAP7_75t_L | ff | slew/A-Y/rise/between | 27.46 | 27.31 | 0.15 ps (0.53 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 9.5 | 17.9 | 0.039 | 0.0021 |
| BUFx2_ASAP7_75t_L | ff | delay/A-Y/fall/between | 33.95 | 34.30 | 0.35 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 8.9 | 0.047 | 0.0008 |
| BUFx3_ASAP7_75t_L | ff | delay/A-Y/rise/between | 24.30 | 24.65 | 0.36 ps (1.45 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 13.5 | 0.050 | 0.0013 |
| BUFx4_ASAP7_75t_L | ff | delay/A-Y/fall/between | 33.34 | 33.71 | 0.37 ps (1.09 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 13.5 | 0.033 | 0.0017 |
| BUFx5_ASAP7_75t_L | ff | delay/A-Y/rise/between | 59.57 | 59.94 | 0.37 ps (0.61 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 13.6 | 0.028 | 0.0013 |
| BUFx6f_ASAP7_75t_L | ff | delay/A-Y/rise/between | 18.16 | 18.27 | 0.10 ps (0.57 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 9.2 | 0.046 | 0.0027 |
| BUFx8_ASAP7_75t_L | ff | slew/A-Y/rise/between | 30.17 | 30.02 | 0.15 ps (0.49 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 12.1 | 0.037 | 0.0039 |
| AO22x1_ASAP7_75t_L | ff | delay/A2-Y/fall/between | 33.23 | 33.55 | 0.32 ps (0.96 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 609 | 2832 | 77.2 | 60.4 | 0.039 | 0.0007 |
| AO22x2_ASAP7_75t_L | ff | delay/B2-Y/rise/between | 39.74 | 40.27 | 0.53 ps (1.32 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 641 | 2864 | 316.1 | 82.9 | 0.048 | 0.0011 |
| XOR2xp5_ASAP7_75t_L | ff | delay/A-Y@B/fall/between | 54.58 | 55.51 | 0.94 ps (1.69 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 177 | 804 | 0.0 | 14.9 | 0.032 | 0.0006 |
| XOR2x1_ASAP7_75t_L | ff | delay/B-Y@A/rise/between | 32.76 | 33.36 | 0.60 ps (1.80 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 0.0 | 16.8 | 0.037 | 0.0007 |
| XOR2x2_ASAP7_75t_L | ff | delay/B-Y@A/fall/between | 28.46 | 28.76 | 0.30 ps (1.05 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 0.0 | 17.3 | 0.053 | 0.0015 |
| MAJIxp5_ASAP7_75t_L | ff | delay/A-Y@!B&C/rise/between | 59.93 | 60.91 | 0.98 ps (1.60 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 293 | 1236 | 33.9 | 71.2 | 0.016 | 0.0003 |
| MAJx2_ASAP7_75t_L | ff | delay/B-Y@!A&C/fall/between | 43.52 | 43.95 | 0.43 ps (0.99 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 297 | 1408 | 51.0 | 67.6 | 0.043 | 0.0014 |
| NAND2xp5_ASAP7_75t_L | ff | delay/B-Y/rise/between | 38.46 | 39.22 | 0.75 ps (1.92 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 115 | 454 | 7.5 | 72.0 | 0.020 | 0.0002 |
| INVx1_ASAP7_75t_L | ss | delay/A-Y/fall/between | 32.74 | 33.17 | 0.43 ps (1.29 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 13.1 | - | - |
| INVx2_ASAP7_75t_L | ss | slew/A-Y/fall/between | 44.85 | 45.46 | 0.62 ps (1.36 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 11.8 | - | - |
| INVx3_ASAP7_75t_L | ss | slew/A-Y/fall/between | 69.27 | 69.84 | 0.57 ps (0.81 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 0.0 | 13.4 | - | - |
| INVx4_ASAP7_75t_L | ss | slew/A-Y/fall/between | 24.61 | 25.05 | 0.44 ps (1.77 %) | rise 8x9, fall 8x11 | 1 | 61 | 322 | 0.0 | 11.2 | - | - |
| INVx5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 45.63 | 46.60 | 0.97 ps (2.08 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 0.0 | 13.4 | - | - |
| INVx6_ASAP7_75t_L | ss | delay/A-Y/fall/between | 38.58 | 38.99 | 0.41 ps (1.04 %) | rise 9x9, fall 9x11 | 1 | 65 | 366 | 0.0 | 15.3 | - | - |
| INVx8_ASAP7_75t_L | ss | delay/A-Y/rise/between | 43.97 | 44.65 | 0.68 ps (1.51 %) | rise 8x9, fall 8x11 | 1 | 61 | 322 | 0.0 | 12.0 | - | - |
| BUFx2_ASAP7_75t_L | ss | slew/A-Y/rise | 19.22 | 19.45 | 0.24 ps (1.21 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 6.9 | - | - |
| BUFx3_ASAP7_75t_L | ss | delay/A-Y/rise/between | 37.63 | 38.05 | 0.41 ps (1.09 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 5.9 | - | - |
| BUFx4_ASAP7_75t_L | ss | delay/A-Y/fall/between | 219.70 | 220.72 | 1.02 ps (0.46 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 6.1 | - | - |
| BUFx5_ASAP7_75t_L | ss | delay/A-Y/fall/between | 31.97 | 32.30 | 0.33 ps (1.04 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 7.4 | - | - |
| BUFx6f_ASAP7_75t_L | ss | delay/A-Y/rise/between | 48.76 | 49.19 | 0.43 ps (0.88 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 6.6 | - | - |
| BUFx8_ASAP7_75t_L | ss | delay/A-Y/fall/between | 72.21 | 73.02 | 0.81 ps (1.11 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 6.7 | - | - |
| AO22x1_ASAP7_75t_L | ss | delay/B2-Y@A1&!A2&B1/rise/between | 57.63 | 58.27 | 0.65 ps (1.11 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 17.6 | - | - |
| AO22x2_ASAP7_75t_L | ss | delay/B1-Y@!A1&!A2&B2/rise/between | 41.12 | 41.71 | 0.60 ps (1.43 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 17.1 | - | - |
| XOR2xp5_ASAP7_75t_L | ss | delay/B-Y@A/rise/between | 40.34 | 40.99 | 0.65 ps (1.60 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 0.0 | 10.7 | - | - |
| XOR2x1_ASAP7_75t_L | ss | delay/A-Y@B/rise/between | 57.47 | 58.31 | 0.85 ps (1.45 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 0.0 | 11.8 | - | - |
| XOR2x2_ASAP7_75t_L | ss | delay/A-Y@!B/rise/between | 68.15 | 68.87 | 0.72 ps (1.04 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 0.0 | 11.4 | - | - |
| MAJIxp5_ASAP7_75t_L | ss | delay/B-Y@!C&A/fall/between | 46.70 | 47.68 | 0.98 ps (2.06 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 205 | 1076 | 0.0 | 13.0 | - | - |
| MAJx2_ASAP7_75t_L | ss | delay/A-Y@!B&C/rise/between | 64.49 | 65.23 | 0.74 ps (1.14 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 0.0 | 13.2 | - | - |
| NAND2xp5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 89.72 | 91.70 | 1.98 ps (2.16 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 84 | 398 | 0.0 | 15.2 | - | - |

## SL

`itwire characterise --spec spec/central_SL.toml --out build/central/SL --jobs 3 --cache CACHE`, then `signoff run signoff/central_SL.toml`: SIGNOFF PASS central_SL: 5 passed; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.66 %, ss 3.42 %, tt 2.16 %. Characterisation-input hash: `818690b4a4dd9ebd695518dd9c922578417191cc203ef68aecf09720196aecd4`, the same as today's. Pin-capacitance check at every corner, in every side state: 702 rows, the largest error 9.99 % (bound 10 %), 0 rows over the bound. `itwire map`: build/central/SL/itwire_asap7_SL_ff.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL; build/central/SL/itwire_asap7_SL_ss.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL; build/central/SL/itwire_asap7_SL_tt.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 31.07 | 31.43 | 0.36 ps (1.16 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 7.0 | 157.4 | - | - |
| INVx2_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 68.41 | 69.52 | 1.11 ps (1.60 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 9.9 | 573.8 | - | - |
| INVx3_ASAP7_75t_SL | tt | slew/A-Y/fall/between | 77.16 | 77.91 | 0.75 ps (0.96 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 14.0 | 355.6 | - | - |
| INVx4_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 44.63 | 45.55 | 0.92 ps (2.03 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 16.7 | 1180.7 | - | - |
| INVx5_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 39.99 | 40.82 | 0.83 ps (2.03 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 16.5 | 1244.8 | - | - |
| INVx6_ASAP7_75t_SL | tt | slew/A-Y/fall/between | 78.70 | 79.49 | 0.79 ps (1.00 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 27.1 | 797.4 | - | - |
| INVx8_ASAP7_75t_SL | tt | slew/A-Y/rise | 51.95 | 52.22 | 0.27 ps (0.51 %) | rise 7x7, fall 8x8 | 1 | 46 | 214 | 27.0 | 801.2 | - | - |
| BUFx2_ASAP7_75t_SL | tt | delay/A-Y/rise | 149.67 | 150.47 | 0.80 ps (0.53 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 13.2 | 42.5 | - | - |
| BUFx3_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 48.46 | 48.66 | 0.20 ps (0.42 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 12.2 | 141.5 | - | - |
| BUFx4_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 48.24 | 48.65 | 0.41 ps (0.84 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 19.6 | 549.7 | - | - |
| BUFx5_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 20.61 | 20.76 | 0.15 ps (0.72 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 22.2 | 315.7 | - | - |
| BUFx6f_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 33.31 | 33.63 | 0.32 ps (0.95 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 23.7 | 54.3 | - | - |
| BUFx8_ASAP7_75t_SL | tt | slew/A-Y/rise/between | 132.57 | 131.76 | 0.81 ps (0.62 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 31.6 | 157.8 | - | - |
| AO22x1_ASAP7_75t_SL | tt | delay/A2-Y@A1&!B2&B1/fall/between | 42.81 | 43.33 | 0.52 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 252.8 | 882.6 | - | - |
| AO22x2_ASAP7_75t_SL | tt | delay/A1-Y@A2&B2&!B1/rise/between | 50.71 | 51.24 | 0.53 ps (1.03 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 264.6 | 971.9 | - | - |
| XOR2xp5_ASAP7_75t_SL | tt | delay/B-Y@A/fall/between | 21.84 | 22.14 | 0.30 ps (1.34 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 67.4 | 597.3 | - | - |
| XOR2x1_ASAP7_75t_SL | tt | delay/B-Y@!A/fall/between | 59.04 | 59.44 | 0.41 ps (0.68 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 104.8 | 461.3 | - | - |
| XOR2x2_ASAP7_75t_SL | tt | delay/A-Y@B/rise | 160.53 | 161.27 | 0.73 ps (0.46 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 153.6 | 253.7 | - | - |
| MAJIxp5_ASAP7_75t_SL | tt | delay/B-Y@!C&A/rise/between | 42.26 | 42.71 | 0.44 ps (1.04 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 235 | 1152 | 100.5 | 1345.8 | - | - |
| MAJx2_ASAP7_75t_SL | tt | delay/B-Y@!A&C/rise/between | 36.95 | 37.35 | 0.39 ps (1.05 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 209 | 1236 | 178.1 | 1312.6 | - | - |
| NAND2xp5_ASAP7_75t_SL | tt | slew/A-Y@B/fall/between | 49.83 | 50.23 | 0.40 ps (0.80 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 84 | 398 | 18.4 | 1233.6 | - | - |
| INVx1_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 30.94 | 31.35 | 0.42 ps (1.33 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 8.0 | 1342.7 | 0.021 | 0.0001 |
| INVx2_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 13.60 | 13.84 | 0.24 ps (1.77 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 10.7 | 1515.8 | 0.033 | 0.0005 |
| INVx3_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 32.30 | 32.47 | 0.18 ps (0.55 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 15.4 | 1346.5 | 0.034 | 0.0007 |
| INVx4_ASAP7_75t_SL | ff | delay/A-Y/fall/between | 21.64 | 22.00 | 0.36 ps (1.63 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 18.3 | 1511.5 | 0.033 | 0.0011 |
| INVx5_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 64.46 | 64.80 | 0.34 ps (0.52 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 19.9 | 1219.2 | 0.035 | 0.0014 |
| INVx6_ASAP7_75t_SL | ff | delay/A-Y/fall/between | 58.05 | 58.45 | 0.40 ps (0.69 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 25.3 | 1515.3 | 0.031 | 0.0019 |
| INVx8_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 39.70 | 40.33 | 0.63 ps (1.55 %) | rise 7x7, fall 8x8 | 1 | 61 | 242 | 29.2 | 1513.8 | 0.020 | 0.0025 |
| BUFx2_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 82.78 | 83.24 | 0.46 ps (0.55 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 16.0 | 1188.1 | 0.036 | 0.0009 |
| BUFx3_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 30.53 | 30.89 | 0.36 ps (1.15 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 23.9 | 1194.4 | 0.035 | 0.0013 |
| BUFx4_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 28.03 | 28.48 | 0.45 ps (1.58 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 25.4 | 1236.2 | 0.030 | 0.0016 |
| BUFx5_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 73.87 | 74.28 | 0.42 ps (0.56 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 32.8 | 1196.6 | 0.033 | 0.0018 |
| BUFx6f_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 18.09 | 18.43 | 0.33 ps (1.82 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 45.7 | 1247.8 | 0.041 | 0.0045 |
| BUFx8_ASAP7_75t_SL | ff | delay/A-Y/rise | 118.78 | 119.41 | 0.63 ps (0.52 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 53.4 | 1193.0 | 0.043 | 0.0088 |
| AO22x1_ASAP7_75t_SL | ff | delay/B1-Y@A1&!A2&B2/rise/between | 28.11 | 28.54 | 0.42 ps (1.49 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 625 | 2848 | 258.6 | 1581.2 | 0.036 | 0.0007 |
| AO22x2_ASAP7_75t_SL | ff | delay/A2-Y/fall/between | 31.45 | 31.83 | 0.38 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 633 | 2856 | 269.4 | 1557.5 | 0.039 | 0.0014 |
| XOR2xp5_ASAP7_75t_SL | ff | slew/A-Y@B/fall/between | 56.57 | 56.32 | 0.25 ps (0.45 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 177 | 804 | 100.2 | 1204.7 | 0.031 | 0.0005 |
| XOR2x1_ASAP7_75t_SL | ff | slew/B-Y@A/rise/between | 54.88 | 54.41 | 0.47 ps (0.86 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 177 | 804 | 153.6 | 1217.5 | 0.026 | 0.0007 |
| XOR2x2_ASAP7_75t_SL | ff | delay/B-Y@A/rise/between | 42.89 | 43.09 | 0.20 ps (0.46 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 181.2 | 1232.9 | 0.044 | 0.0019 |
| MAJIxp5_ASAP7_75t_SL | ff | delay/A-Y@!B&C/fall/between | 30.70 | 31.28 | 0.59 ps (1.88 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 1 | 325 | 1316 | 128.7 | 1594.6 | 0.014 | 0.0003 |
| MAJx2_ASAP7_75t_SL | ff | delay/A-Y@!B&C/rise/between | 28.17 | 28.59 | 0.42 ps (1.46 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 293 | 1404 | 179.9 | 1532.3 | 0.032 | 0.0013 |
| NAND2xp5_ASAP7_75t_SL | ff | delay/B-Y@A/rise/between | 65.95 | 67.13 | 1.19 ps (1.77 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 115 | 454 | 21.9 | 1582.8 | 0.017 | 0.0002 |
| INVx1_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 19.04 | 19.42 | 0.39 ps (1.98 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 7.4 | 1188.5 | - | - |
| INVx2_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 104.52 | 105.87 | 1.35 ps (1.28 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 10.3 | 1184.8 | - | - |
| INVx3_ASAP7_75t_SL | ss | slew/A-Y/rise | 38.26 | 38.47 | 0.21 ps (0.55 %) | rise 7x8, fall 8x9 | 1 | 46 | 243 | 10.9 | 1183.8 | - | - |
| INVx4_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 171.35 | 172.05 | 0.70 ps (0.41 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 18.0 | 885.3 | - | - |
| INVx5_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 77.47 | 78.63 | 1.16 ps (1.47 %) | rise 7x8, fall 8x10 | 1 | 46 | 262 | 22.0 | 798.9 | - | - |
| INVx6_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 78.50 | 79.54 | 1.03 ps (1.30 %) | rise 8x9, fall 8x10 | 1 | 61 | 303 | 32.5 | 1240.5 | - | - |
| INVx8_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 37.38 | 37.89 | 0.52 ps (1.36 %) | rise 7x7, fall 8x8 | 1 | 46 | 214 | 28.4 | 1243.3 | - | - |
| BUFx2_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 34.71 | 34.89 | 0.18 ps (0.51 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.5 | 361.5 | - | - |
| BUFx3_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 43.85 | 44.24 | 0.40 ps (0.90 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.9 | 201.0 | - | - |
| BUFx4_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 76.36 | 77.11 | 0.75 ps (0.97 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 21.5 | 117.5 | - | - |
| BUFx5_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 78.12 | 77.71 | 0.41 ps (0.53 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 20.3 | 184.1 | - | - |
| BUFx6f_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 66.92 | 67.26 | 0.34 ps (0.50 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 30.0 | 519.0 | - | - |
| BUFx8_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 38.10 | 38.39 | 0.29 ps (0.76 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 30.9 | 133.1 | - | - |
| AO22x1_ASAP7_75t_SL | ss | slew/B1-Y@!A1&A2&B2/fall/between | 24.32 | 24.72 | 0.41 ps (1.64 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 278.2 | 1061.6 | - | - |
| AO22x2_ASAP7_75t_SL | ss | delay/A2-Y@A1&!B2&!B1/rise/between | 43.25 | 43.79 | 0.55 ps (1.25 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 360.8 | 1179.0 | - | - |
| XOR2xp5_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 25.97 | 26.33 | 0.36 ps (1.35 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 71.5 | 542.7 | - | - |
| XOR2x1_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 24.87 | 25.25 | 0.37 ps (1.48 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 117.3 | 509.0 | - | - |
| XOR2x2_ASAP7_75t_SL | ss | delay/B-Y@A/fall/between | 30.17 | 30.39 | 0.22 ps (0.72 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 126.0 | 639.8 | - | - |
| MAJIxp5_ASAP7_75t_SL | ss | delay/B-Y@!C&A/fall/between | 48.17 | 49.28 | 1.11 ps (2.25 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 205 | 1076 | 119.2 | 715.1 | - | - |
| MAJx2_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 58.87 | 59.54 | 0.67 ps (1.12 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 237.6 | 795.9 | - | - |
| NAND2xp5_ASAP7_75t_SL | ss | slew/B-Y@A/rise/between | 57.39 | 58.05 | 0.66 ps (1.13 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 99 | 455 | 20.4 | 1313.5 | - | - |
