# Central library

The 21 central cells in R, L, SL, characterised into the sets of commits c3fecd7 (R), c3fecd7 (L), c3fecd7 (SL) with 7 (R, first run), 6 (R, written set), 7 (L, first run), 6 (L, written set), 7 (SL, first run), 6 (SL, written set) ngspice workers on a machine with 8 cores, then signed off by `signoff run` one flavour at a time. The Liberty files of this run are bulk results and are not committed; this report is written by `itwire central-report` from the run's summaries, manifests and signoff reports.

The written sets asked for 25171 runs (0 from ngspice, the rest from the cache) and 134574 analyses. Characterisation took 2783 s of wall time over every run of the flavours, with 4.77 core-hours of ngspice time. The architecture's planning budget for the library was about 100,000 to 130,000 runs and 5 to 7 core-hours. The three signoff runs took 323 s of wall time.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group covers several side states, signoff gives the range over them, and a delay is held against the slowest state and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the first load of every slew row and the whole 5 ps row are rerun at half of every step of the step rule (ff only); energy is not gated. CACHE in a command is the run cache that every run of the library shared.

| run | cells a flavour | wall s | cores | runs | analyses | ngspice core-hours |
|---|---|---|---|---|---|---|
| first central run, commit 84e7373 | 20 | 6655 | 8 | 18055 | 119299 | 9.29 |
| this run, c3fecd7 (R), c3fecd7 (L), c3fecd7 (SL) | 21 | 2783 | 8 | 25171 | 134574 | 4.77 |

The first central run's figures are those of its report; it ran 20 cells a flavour under the step rule and stop time before the resistor floor.

Every pin-capacitance figure of the cell-corners written to the Liberty is in `central-pincheck.csv` beside this report; a cell-corner left out by the check has its misses in the list of its flavour.

## R

`itwire characterise --spec spec/central_R.toml --out build/central/R --jobs 6 --cache CACHE`, then `signoff run signoff/central_R.toml`: SIGNOFF PASS central_R: 5 passed; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.90 %, ss 4.18 %, tt 2.88 %. Characterisation-input hash: `f0bd82968a13185216de46e866e1709e6be4bcaddaa0e8efbeb18e7c8d6d1d11`, the same as today's. The set was made from the cache of the run at commit a09c0bd, which made its ngspice runs. Pin-capacitance check at every corner, in every side state: 702 rows, the largest error 9.70 % (bound 10 %), 0 rows over the bound. `itwire map`: build/central/R/itwire_asap7_R_ff.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R; build/central/R/itwire_asap7_R_ss.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R; build/central/R/itwire_asap7_R_tt.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise | 59.09 | 59.57 | 0.48 ps (0.80 %) | rise 9x12, fall 9x11 | 1 | 65 | 423 | 0.0 | 248.0 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/rise/between | 23.87 | 24.29 | 0.42 ps (1.72 %) | rise 9x13, fall 9x12 | 1 | 65 | 461 | 0.0 | 557.0 | - | - |
| INVx3_ASAP7_75t_R | tt | slew/A-Y/fall/between | 37.13 | 37.84 | 0.71 ps (1.87 %) | rise 9x12, fall 9x12 | 1 | 65 | 442 | 27.2 | 150.8 | - | - |
| INVx4_ASAP7_75t_R | tt | slew/A-Y/rise/between | 41.41 | 42.04 | 0.63 ps (1.50 %) | rise 9x13, fall 9x12 | 1 | 65 | 461 | 36.4 | 160.0 | - | - |
| INVx5_ASAP7_75t_R | tt | slew/A-Y/rise/between | 20.67 | 21.29 | 0.62 ps (2.91 %) | rise 9x12, fall 9x13 | 1 | 65 | 461 | 41.6 | 590.2 | - | - |
| INVx6_ASAP7_75t_R | tt | slew/A-Y/rise | 73.83 | 74.31 | 0.48 ps (0.65 %) | rise 10x13, fall 10x13 | 1 | 69 | 524 | 63.1 | 572.4 | - | - |
| INVx8_ASAP7_75t_R | tt | slew/A-Y/rise | 56.47 | 56.74 | 0.28 ps (0.49 %) | rise 10x13, fall 9x12 | 1 | 67 | 483 | 67.6 | 578.0 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 33.01 | 33.53 | 0.52 ps (1.55 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 19.4 | - | - |
| BUFx3_ASAP7_75t_R | tt | slew/A-Y/fall | 34.19 | 34.48 | 0.29 ps (0.85 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 21.5 | 110.3 | - | - |
| BUFx4_ASAP7_75t_R | tt | slew/A-Y/rise | 109.95 | 110.56 | 0.61 ps (0.55 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 29.6 | 282.6 | - | - |
| BUFx5_ASAP7_75t_R | tt | delay/A-Y/fall/between | 87.37 | 88.65 | 1.28 ps (1.44 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 28.9 | 141.1 | - | - |
| BUFx6f_ASAP7_75t_R | tt | delay/A-Y/fall/between | 68.60 | 69.58 | 0.98 ps (1.41 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 42.1 | 34.6 | - | - |
| BUFx8_ASAP7_75t_R | tt | delay/A-Y/rise/between | 24.04 | 24.41 | 0.37 ps (1.53 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 49.7 | 205.6 | - | - |
| AO22x1_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/fall/between | 44.86 | 45.44 | 0.58 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 426.4 | - | - |
| AO22x2_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/rise/between | 56.52 | 57.41 | 0.89 ps (1.56 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 422.1 | 488.2 | - | - |
| XOR2xp5_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 29.06 | 29.49 | 0.44 ps (1.48 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 151 | 776 | 0.0 | 576.2 | - | - |
| XOR2x1_ASAP7_75t_R | tt | delay/B-Y@!A/fall/between | 52.50 | 53.13 | 0.62 ps (1.17 %) | rise 7x8, fall 7x8, rise 7x8, fall 8x9 | 1 | 151 | 886 | 216.3 | 629.0 | - | - |
| XOR2x2_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 72.76 | 73.43 | 0.67 ps (0.92 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 179.7 | 388.9 | - | - |
| MAJIxp5_ASAP7_75t_R | tt | slew/B-Y@C&!A/fall/between | 79.00 | 80.72 | 1.72 ps (2.13 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 8x9, fall 9x9 | 1 | 299 | 1418 | 0.0 | 714.5 | - | - |
| MAJx2_ASAP7_75t_R | tt | delay/C-Y@A&!B/fall/between | 48.56 | 49.23 | 0.67 ps (1.36 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 245.5 | 423.5 | - | - |
| NAND2xp5_ASAP7_75t_R | tt | slew/A-Y@B/rise/between | 54.73 | 55.94 | 1.21 ps (2.17 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x11 | 1 | 133 | 664 | 0.0 | 625.8 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/rise | 34.96 | 35.19 | 0.23 ps (0.65 %) | rise 9x11, fall 9x12 | 1 | 83 | 462 | 0.0 | 718.6 | 0.033 | 0.0005 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/rise/between | 95.14 | 96.62 | 1.48 ps (1.53 %) | rise 9x12, fall 9x12 | 1 | 83 | 482 | 0.0 | 718.6 | 0.054 | 0.0011 |
| INVx3_ASAP7_75t_R | ff | slew/A-Y/fall/between | 61.17 | 62.11 | 0.95 ps (1.52 %) | rise 9x11, fall 9x12 | 1 | 83 | 462 | 31.0 | 716.8 | 0.060 | 0.0019 |
| INVx4_ASAP7_75t_R | ff | slew/A-Y/fall/between | 36.75 | 37.44 | 0.69 ps (1.84 %) | rise 9x13, fall 9x13 | 1 | 83 | 522 | 42.4 | 734.8 | 0.065 | 0.0027 |
| INVx5_ASAP7_75t_R | ff | slew/A-Y/fall | 16.09 | 16.16 | 0.07 ps (0.45 %) | rise 9x11, fall 9x11 | 1 | 83 | 442 | 43.6 | 721.5 | 0.063 | 0.0034 |
| INVx6_ASAP7_75t_R | ff | slew/A-Y/fall | 78.96 | 79.50 | 0.54 ps (0.68 %) | rise 9x12, fall 9x12 | 1 | 83 | 482 | 61.0 | 719.7 | 0.072 | 0.0043 |
| INVx8_ASAP7_75t_R | ff | slew/A-Y/fall/between | 112.01 | 113.06 | 1.05 ps (0.93 %) | rise 9x12, fall 9x13 | 1 | 83 | 502 | 77.3 | 721.0 | 0.072 | 0.0044 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/fall/between | 36.45 | 36.95 | 0.50 ps (1.36 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 0.0 | 556.5 | 0.045 | 0.0005 |
| BUFx3_ASAP7_75t_R | ff | slew/A-Y/fall | 80.30 | 80.47 | 0.16 ps (0.20 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 29.3 | 579.6 | 0.043 | 0.0006 |
| BUFx4_ASAP7_75t_R | ff | delay/A-Y/fall/between | 89.77 | 90.49 | 0.72 ps (0.80 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 33.2 | 624.0 | 0.032 | 0.0009 |
| BUFx5_ASAP7_75t_R | ff | delay/A-Y/fall/between | 76.97 | 77.62 | 0.65 ps (0.83 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 43.5 | 579.4 | 0.042 | 0.0019 |
| BUFx6f_ASAP7_75t_R | ff | delay/A-Y/rise/between | 44.79 | 45.46 | 0.67 ps (1.46 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 47.7 | 614.4 | 0.048 | 0.0017 |
| BUFx8_ASAP7_75t_R | ff | delay/A-Y/rise/between | 55.31 | 55.73 | 0.42 ps (0.76 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 66.1 | 600.2 | 0.038 | 0.0014 |
| AO22x1_ASAP7_75t_R | ff | delay/A2-Y@A1&B2&!B1/rise/between | 50.83 | 51.50 | 0.67 ps (1.29 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 609 | 2832 | 0.0 | 714.6 | 0.032 | 0.0006 |
| AO22x2_ASAP7_75t_R | ff | delay/B1-Y@!A1&A2&B2/rise/between | 34.88 | 35.48 | 0.60 ps (1.70 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 625 | 2848 | 492.2 | 762.5 | 0.044 | 0.0012 |
| XOR2xp5_ASAP7_75t_R | ff | slew/A-Y@B/fall/between | 37.09 | 37.83 | 0.74 ps (1.95 %) | rise 7x7, fall 7x7, rise 7x7, fall 9x9 | 1 | 215 | 964 | 0.0 | 718.4 | 0.029 | 0.0005 |
| XOR2x1_ASAP7_75t_R | ff | slew/B-Y@A/fall | 69.40 | 70.13 | 0.73 ps (1.04 %) | rise 7x8, fall 7x8, rise 7x8, fall 9x10 | 1 | 215 | 1088 | 244.5 | 729.8 | 0.032 | 0.0013 |
| XOR2x2_ASAP7_75t_R | ff | delay/A-Y@!B/rise/between | 38.83 | 39.38 | 0.54 ps (1.38 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 236.7 | 587.4 | 0.047 | 0.0012 |
| MAJIxp5_ASAP7_75t_R | ff | slew/B-Y@!C&A/rise/between | 68.89 | 70.57 | 1.68 ps (2.38 %) | rise 7x7, fall 8x10, rise 7x7, fall 7x7, rise 8x9, fall 9x10 | 1 | 391 | 1712 | 0.0 | 732.7 | 0.015 | 0.0003 |
| MAJx2_ASAP7_75t_R | ff | delay/A-Y@B&!C/fall/between | 60.11 | 60.84 | 0.73 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 293 | 1404 | 332.8 | 745.6 | 0.038 | 0.0012 |
| NAND2xp5_ASAP7_75t_R | ff | slew/A-Y@B/rise/between | 33.09 | 33.91 | 0.81 ps (2.40 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x10 | 1 | 167 | 712 | 0.0 | 719.8 | 0.020 | 0.0003 |
| INVx1_ASAP7_75t_R | ss | slew/A-Y/rise/between | 100.09 | 101.52 | 1.43 ps (1.41 %) | rise 9x11, fall 9x11 | 1 | 65 | 404 | 0.0 | 426.0 | - | - |
| INVx2_ASAP7_75t_R | ss | delay/A-Y/fall/between | 88.96 | 88.57 | 0.39 ps (0.44 %) | rise 9x12, fall 9x13 | 1 | 65 | 461 | 0.0 | 577.5 | - | - |
| INVx3_ASAP7_75t_R | ss | slew/A-Y/rise/between | 74.28 | 75.34 | 1.06 ps (1.40 %) | rise 9x13, fall 9x11 | 1 | 65 | 442 | 28.5 | 595.1 | - | - |
| INVx4_ASAP7_75t_R | ss | slew/A-Y/fall/between | 9.22 | 9.60 | 0.39 ps (4.01 %) | rise 10x12, fall 9x13 | 1 | 67 | 483 | 43.1 | 593.3 | - | - |
| INVx5_ASAP7_75t_R | ss | delay/A-Y/rise/between | 105.55 | 106.15 | 0.59 ps (0.56 %) | rise 9x13, fall 9x12 | 1 | 65 | 461 | 46.7 | 616.5 | - | - |
| INVx6_ASAP7_75t_R | ss | delay/A-Y/rise/between | 166.20 | 167.11 | 0.91 ps (0.54 %) | rise 13x13, fall 13x13 | 2 | 123 | 728 | 93.1 | 732.3 | - | - |
| INVx8_ASAP7_75t_R | ss | slew/A-Y/fall/between | 153.23 | 154.98 | 1.75 ps (1.13 %) | rise 10x12, fall 10x13 | 1 | 69 | 505 | 75.0 | 604.5 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 80.34 | 81.32 | 0.98 ps (1.21 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 0.0 | 276.4 | - | - |
| BUFx3_ASAP7_75t_R | ss | delay/A-Y/fall/between | 71.68 | 72.62 | 0.93 ps (1.29 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 25.9 | 113.8 | - | - |
| BUFx4_ASAP7_75t_R | ss | slew/A-Y/rise | 52.60 | 53.02 | 0.42 ps (0.79 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 31.6 | 320.3 | - | - |
| BUFx5_ASAP7_75t_R | ss | slew/A-Y/fall | 24.40 | 24.65 | 0.25 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 38.2 | 249.0 | - | - |
| BUFx6f_ASAP7_75t_R | ss | delay/A-Y/fall/between | 67.47 | 68.64 | 1.16 ps (1.70 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 38.9 | 157.1 | - | - |
| BUFx8_ASAP7_75t_R | ss | delay/A-Y/fall/between | 93.63 | 95.43 | 1.80 ps (1.89 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 64.5 | 130.1 | - | - |
| AO22x1_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/fall/between | 75.04 | 76.03 | 0.99 ps (1.30 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 0.0 | 427.9 | - | - |
| AO22x2_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/rise/between | 58.64 | 59.42 | 0.78 ps (1.32 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 484.3 | 555.9 | - | - |
| XOR2xp5_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 46.71 | 47.50 | 0.79 ps (1.66 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 0.0 | 210.7 | - | - |
| XOR2x1_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 62.56 | 63.71 | 1.15 ps (1.80 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 217.8 | 244.1 | - | - |
| XOR2x2_ASAP7_75t_R | ss | delay/B-Y@!A/rise/between | 57.07 | 57.79 | 0.72 ps (1.25 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 232.2 | 316.2 | - | - |
| MAJIxp5_ASAP7_75t_R | ss | delay/C-Y@B&!A/rise/between | 86.35 | 88.10 | 1.74 ps (1.98 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 8x8, fall 8x8 | 1 | 265 | 1228 | 0.0 | 628.1 | - | - |
| MAJx2_ASAP7_75t_R | ss | delay/C-Y@A&!B/rise/between | 76.14 | 77.28 | 1.14 ps (1.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 289.9 | 361.8 | - | - |
| NAND2xp5_ASAP7_75t_R | ss | slew/A-Y@B/rise/between | 58.11 | 59.27 | 1.16 ps (1.96 %) | rise 8x9, fall 7x7, rise 9x10, fall 8x9 | 1 | 116 | 569 | 0.0 | 622.1 | - | - |

## L

`itwire characterise --spec spec/central_L.toml --out build/central/L --jobs 6 --cache CACHE`, then `signoff run signoff/central_L.toml`: SIGNOFF PASS central_L: 5 passed; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.42 %, ss 3.25 %, tt 2.15 %. Characterisation-input hash: `6cced4f9b607c7f294daf728cbaa98021d409448bf4e33fba2a77141d70d888d`, the same as today's. The set was made from the cache of the run at commit a09c0bd, which made its ngspice runs. Pin-capacitance check at every corner, in every side state: 702 rows, the largest error 9.65 % (bound 10 %), 0 rows over the bound. `itwire map`: build/central/L/itwire_asap7_L_ff.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L; build/central/L/itwire_asap7_L_ss.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L; build/central/L/itwire_asap7_L_tt.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt | slew/A-Y/fall/between | 15.09 | 15.43 | 0.34 ps (2.23 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 13.6 | 339.5 | - | - |
| INVx2_ASAP7_75t_L | tt | delay/A-Y/rise/between | 11.78 | 12.06 | 0.28 ps (2.32 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 18.0 | 767.2 | - | - |
| INVx3_ASAP7_75t_L | tt | delay/A-Y/rise/between | 153.07 | 155.71 | 2.64 ps (1.70 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 20.4 | 697.7 | - | - |
| INVx4_ASAP7_75t_L | tt | delay/A-Y/rise/between | 42.24 | 42.46 | 0.22 ps (0.52 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 28.0 | 749.4 | - | - |
| INVx5_ASAP7_75t_L | tt | slew/A-Y/fall/between | 36.94 | 37.64 | 0.70 ps (1.86 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 36.3 | 433.9 | - | - |
| INVx6_ASAP7_75t_L | tt | delay/A-Y/fall/between | 133.60 | 135.54 | 1.95 ps (1.44 %) | rise 9x11, fall 9x12 | 1 | 65 | 423 | 48.9 | 651.5 | - | - |
| INVx8_ASAP7_75t_L | tt | slew/A-Y/fall/between | 31.40 | 31.84 | 0.44 ps (1.39 %) | rise 8x10, fall 9x12 | 1 | 63 | 382 | 42.9 | 755.3 | - | - |
| BUFx2_ASAP7_75t_L | tt | delay/A-Y/fall/between | 47.57 | 48.06 | 0.49 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 19.1 | 206.2 | - | - |
| BUFx3_ASAP7_75t_L | tt | slew/A-Y/rise | 238.38 | 240.00 | 1.62 ps (0.68 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 19.8 | 37.2 | - | - |
| BUFx4_ASAP7_75t_L | tt | slew/A-Y/fall/between | 39.05 | 39.51 | 0.46 ps (1.17 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 23.7 | 41.9 | - | - |
| BUFx5_ASAP7_75t_L | tt | delay/A-Y/rise/between | 117.40 | 118.05 | 0.65 ps (0.55 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 23.2 | 108.2 | - | - |
| BUFx6f_ASAP7_75t_L | tt | delay/A-Y/rise/between | 53.61 | 53.86 | 0.25 ps (0.47 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 34.8 | 48.7 | - | - |
| BUFx8_ASAP7_75t_L | tt | slew/A-Y/fall | 46.38 | 46.82 | 0.44 ps (0.94 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 34.9 | 88.1 | - | - |
| AO22x1_ASAP7_75t_L | tt | delay/A2-Y@A1&!B2&B1/rise/between | 40.10 | 40.50 | 0.40 ps (0.99 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 330.1 | 549.6 | - | - |
| AO22x2_ASAP7_75t_L | tt | delay/B2-Y/rise/between | 38.76 | 39.35 | 0.59 ps (1.50 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 381.2 | 605.0 | - | - |
| XOR2xp5_ASAP7_75t_L | tt | delay/B-Y@A/rise/between | 35.04 | 35.67 | 0.63 ps (1.76 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 151 | 776 | 111.0 | 811.6 | - | - |
| XOR2x1_ASAP7_75t_L | tt | slew/A-Y@B/fall/between | 52.46 | 53.36 | 0.90 ps (1.70 %) | rise 7x8, fall 7x8, rise 7x8, fall 8x9 | 1 | 151 | 886 | 187.0 | 808.4 | - | - |
| XOR2x2_ASAP7_75t_L | tt | delay/B-Y@!A/rise/between | 33.74 | 34.21 | 0.47 ps (1.39 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 154.4 | 166.9 | - | - |
| MAJIxp5_ASAP7_75t_L | tt | delay/C-Y@B&!A/fall/between | 42.37 | 43.11 | 0.73 ps (1.70 %) | rise 7x7, fall 8x9, rise 7x7, fall 7x7, rise 7x7, fall 9x10 | 1 | 269 | 1380 | 180.0 | 826.3 | - | - |
| MAJx2_ASAP7_75t_L | tt | delay/A-Y@B&!C/rise/between | 39.75 | 40.34 | 0.60 ps (1.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 258.1 | 432.4 | - | - |
| NAND2xp5_ASAP7_75t_L | tt | slew/B-Y@A/rise/between | 103.33 | 105.71 | 2.38 ps (2.25 %) | rise 7x7, fall 8x9, rise 8x8, fall 9x10 | 1 | 116 | 550 | 33.2 | 813.2 | - | - |
| INVx1_ASAP7_75t_L | ff | slew/A-Y/rise/between | 89.31 | 91.50 | 2.19 ps (2.39 %) | rise 7x8, fall 9x11 | 1 | 64 | 336 | 11.1 | 952.0 | 0.031 | 0.0005 |
| INVx2_ASAP7_75t_L | ff | slew/A-Y/fall/between | 141.58 | 143.55 | 1.97 ps (1.37 %) | rise 7x8, fall 9x11 | 1 | 64 | 336 | 17.4 | 954.2 | 0.062 | 0.0009 |
| INVx3_ASAP7_75t_L | ff | slew/A-Y/rise/between | 55.22 | 56.43 | 1.22 ps (2.16 %) | rise 7x8, fall 9x11 | 1 | 64 | 336 | 20.1 | 950.7 | 0.069 | 0.0014 |
| INVx4_ASAP7_75t_L | ff | slew/A-Y/fall/between | 35.60 | 36.10 | 0.50 ps (1.38 %) | rise 7x8, fall 9x11 | 1 | 64 | 336 | 25.7 | 950.2 | 0.070 | 0.0024 |
| INVx5_ASAP7_75t_L | ff | slew/A-Y/rise/between | 41.53 | 42.38 | 0.85 ps (2.00 %) | rise 7x8, fall 9x11 | 1 | 64 | 336 | 35.1 | 886.0 | 0.066 | 0.0031 |
| INVx6_ASAP7_75t_L | ff | delay/A-Y/rise/between | 18.92 | 19.86 | 0.94 ps (4.73 %) | rise 7x8, fall 9x11 | 1 | 64 | 336 | 46.5 | 955.5 | 0.074 | 0.0042 |
| INVx8_ASAP7_75t_L | ff | slew/A-Y/rise | 29.52 | 29.68 | 0.16 ps (0.55 %) | rise 7x8, fall 9x11 | 1 | 64 | 336 | 48.1 | 953.7 | 0.069 | 0.0049 |
| BUFx2_ASAP7_75t_L | ff | delay/A-Y/fall/between | 37.10 | 37.51 | 0.41 ps (1.09 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 23.3 | 696.0 | 0.048 | 0.0009 |
| BUFx3_ASAP7_75t_L | ff | delay/A-Y/rise/between | 25.08 | 25.47 | 0.40 ps (1.57 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 29.2 | 781.5 | 0.054 | 0.0012 |
| BUFx4_ASAP7_75t_L | ff | delay/A-Y/fall/between | 35.42 | 35.83 | 0.41 ps (1.14 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 24.6 | 751.8 | 0.034 | 0.0012 |
| BUFx5_ASAP7_75t_L | ff | delay/A-Y/rise/between | 60.74 | 61.15 | 0.41 ps (0.67 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 43.4 | 783.0 | 0.041 | 0.0012 |
| BUFx6f_ASAP7_75t_L | ff | delay/A-Y/rise/between | 18.16 | 18.27 | 0.11 ps (0.61 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 48.8 | 816.2 | 0.056 | 0.0026 |
| BUFx8_ASAP7_75t_L | ff | delay/A-Y/fall | 120.25 | 120.60 | 0.34 ps (0.29 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 58.8 | 796.4 | 0.040 | 0.0046 |
| AO22x1_ASAP7_75t_L | ff | delay/A2-Y/fall/between | 35.53 | 35.91 | 0.38 ps (1.06 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 609 | 2832 | 407.9 | 898.5 | 0.039 | 0.0009 |
| AO22x2_ASAP7_75t_L | ff | delay/A1-Y@A2&!B2&!B1/rise/between | 30.70 | 31.17 | 0.47 ps (1.49 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 641 | 2864 | 483.6 | 987.4 | 0.052 | 0.0014 |
| XOR2xp5_ASAP7_75t_L | ff | delay/A-Y@B/fall/between | 56.31 | 57.40 | 1.09 ps (1.90 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 177 | 804 | 112.3 | 798.9 | 0.031 | 0.0008 |
| XOR2x1_ASAP7_75t_L | ff | delay/B-Y@A/rise/between | 35.19 | 35.92 | 0.73 ps (2.03 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 171.1 | 775.9 | 0.037 | 0.0013 |
| XOR2x2_ASAP7_75t_L | ff | delay/B-Y@A/fall/between | 27.52 | 27.87 | 0.35 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 223.9 | 792.5 | 0.058 | 0.0014 |
| MAJIxp5_ASAP7_75t_L | ff | delay/A-Y@!B&C/rise/between | 63.89 | 65.04 | 1.15 ps (1.76 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x10 | 1 | 357 | 1476 | 211.2 | 997.1 | 0.018 | 0.0003 |
| MAJx2_ASAP7_75t_L | ff | delay/B-Y@A&!C/rise/between | 25.27 | 25.72 | 0.45 ps (1.76 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 297 | 1408 | 315.7 | 966.9 | 0.043 | 0.0013 |
| NAND2xp5_ASAP7_75t_L | ff | slew/A-Y@B/rise/between | 41.84 | 42.69 | 0.85 ps (2.00 %) | rise 7x7, fall 8x9, rise 7x7, fall 9x10 | 1 | 134 | 574 | 36.1 | 988.7 | 0.025 | 0.0004 |
| INVx1_ASAP7_75t_L | ss | slew/A-Y/fall/between | 79.06 | 79.90 | 0.84 ps (1.05 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 15.7 | 808.8 | - | - |
| INVx2_ASAP7_75t_L | ss | slew/A-Y/fall/between | 28.03 | 28.71 | 0.68 ps (2.36 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 19.2 | 761.2 | - | - |
| INVx3_ASAP7_75t_L | ss | slew/A-Y/rise/between | 37.25 | 37.89 | 0.64 ps (1.68 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 21.6 | 756.3 | - | - |
| INVx4_ASAP7_75t_L | ss | slew/A-Y/fall | 59.23 | 59.79 | 0.56 ps (0.93 %) | rise 9x11, fall 9x12 | 1 | 65 | 423 | 35.4 | 779.4 | - | - |
| INVx5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 32.91 | 33.46 | 0.55 ps (1.65 %) | rise 9x10, fall 9x12 | 1 | 65 | 404 | 37.6 | 759.9 | - | - |
| INVx6_ASAP7_75t_L | ss | slew/A-Y/fall | 39.48 | 39.71 | 0.22 ps (0.56 %) | rise 10x11, fall 10x12 | 1 | 69 | 467 | 51.8 | 766.3 | - | - |
| INVx8_ASAP7_75t_L | ss | slew/A-Y/rise/between | 123.60 | 125.41 | 1.81 ps (1.44 %) | rise 9x11, fall 9x12 | 1 | 65 | 423 | 68.1 | 804.3 | - | - |
| BUFx2_ASAP7_75t_L | ss | slew/A-Y/rise | 19.82 | 20.06 | 0.24 ps (1.20 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.1 | 113.7 | - | - |
| BUFx3_ASAP7_75t_L | ss | slew/A-Y/fall | 42.55 | 43.03 | 0.49 ps (1.13 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 23.7 | 332.7 | - | - |
| BUFx4_ASAP7_75t_L | ss | delay/A-Y/rise/between | 234.78 | 236.13 | 1.36 ps (0.58 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 30.5 | 280.5 | - | - |
| BUFx5_ASAP7_75t_L | ss | delay/A-Y/rise/between | 72.82 | 73.25 | 0.43 ps (0.58 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 29.1 | 218.6 | - | - |
| BUFx6f_ASAP7_75t_L | ss | delay/A-Y/rise/between | 50.47 | 50.98 | 0.51 ps (0.99 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 31.4 | 299.9 | - | - |
| BUFx8_ASAP7_75t_L | ss | slew/A-Y/fall/between | 30.77 | 31.35 | 0.58 ps (1.86 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 41.7 | 96.6 | - | - |
| AO22x1_ASAP7_75t_L | ss | delay/B2-Y@A1&!A2&B1/rise/between | 60.27 | 60.98 | 0.71 ps (1.17 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 306.1 | 695.8 | - | - |
| AO22x2_ASAP7_75t_L | ss | slew/A2-Y@A1&!B2&!B1/fall/between | 32.42 | 33.10 | 0.67 ps (2.04 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 354.6 | 747.5 | - | - |
| XOR2xp5_ASAP7_75t_L | ss | delay/B-Y@A/rise/between | 42.60 | 43.39 | 0.79 ps (1.82 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 105.8 | 275.6 | - | - |
| XOR2x1_ASAP7_75t_L | ss | delay/A-Y@B/rise/between | 60.50 | 61.55 | 1.05 ps (1.71 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 182.8 | 326.9 | - | - |
| XOR2x2_ASAP7_75t_L | ss | delay/A-Y@!B/rise/between | 70.22 | 71.00 | 0.78 ps (1.10 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 201.2 | 373.7 | - | - |
| MAJIxp5_ASAP7_75t_L | ss | delay/A-Y/rise/between | 71.92 | 73.40 | 1.48 ps (2.01 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 265 | 1228 | 204.4 | 883.6 | - | - |
| MAJx2_ASAP7_75t_L | ss | delay/A-Y@!B&C/fall/between | 39.52 | 40.00 | 0.48 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 297.4 | 502.9 | - | - |
| NAND2xp5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 93.23 | 95.87 | 2.65 ps (2.76 %) | rise 7x7, fall 8x8, rise 8x8, fall 9x10 | 1 | 116 | 531 | 35.4 | 819.6 | - | - |

## SL

`itwire characterise --spec spec/central_SL.toml --out build/central/SL --jobs 6 --cache CACHE`, then `signoff run signoff/central_SL.toml`: SIGNOFF PASS central_SL: 5 passed; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.25 %, ss 2.77 %, tt 1.80 %. Characterisation-input hash: `e65a420ed999d0b5451be392a74e1a4af4d0de067aed7cd347022724c1960532`, the same as today's. The set was made from the cache of the run at commit a09c0bd, which made its ngspice runs. Pin-capacitance check at every corner, in every side state: 702 rows, the largest error 9.99 % (bound 10 %), 0 rows over the bound. `itwire map`: build/central/SL/itwire_asap7_SL_ff.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL; build/central/SL/itwire_asap7_SL_ss.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL; build/central/SL/itwire_asap7_SL_tt.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | tt | slew/A-Y/fall | 50.77 | 51.18 | 0.41 ps (0.80 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 9.5 | 279.4 | - | - |
| INVx2_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 2.10 | 2.31 | 0.20 ps (8.75 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 13.9 | 610.4 | - | - |
| INVx3_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 23.05 | 23.42 | 0.36 ps (1.56 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 18.1 | 607.4 | - | - |
| INVx4_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 48.17 | 49.21 | 1.04 ps (2.11 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 19.3 | 430.9 | - | - |
| INVx5_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 43.38 | 44.28 | 0.90 ps (2.02 %) | rise 7x8, fall 9x10 | 1 | 48 | 284 | 23.0 | 303.2 | - | - |
| INVx6_ASAP7_75t_SL | tt | slew/A-Y/fall/between | 72.77 | 73.75 | 0.99 ps (1.34 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 33.7 | 640.4 | - | - |
| INVx8_ASAP7_75t_SL | tt | slew/A-Y/rise | 56.98 | 57.41 | 0.43 ps (0.76 %) | rise 7x7, fall 9x10 | 1 | 48 | 271 | 37.8 | 620.7 | - | - |
| BUFx2_ASAP7_75t_SL | tt | delay/A-Y/rise | 149.68 | 150.48 | 0.80 ps (0.53 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.4 | 74.7 | - | - |
| BUFx3_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 48.67 | 48.97 | 0.30 ps (0.61 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.8 | 34.6 | - | - |
| BUFx4_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 50.29 | 50.75 | 0.46 ps (0.90 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 22.7 | 163.6 | - | - |
| BUFx5_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 20.69 | 20.85 | 0.16 ps (0.76 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 25.8 | 53.0 | - | - |
| BUFx6f_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 36.50 | 36.88 | 0.37 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 33.1 | 125.6 | - | - |
| BUFx8_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 77.89 | 78.23 | 0.34 ps (0.43 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 41.6 | 45.1 | - | - |
| AO22x1_ASAP7_75t_SL | tt | delay/B1-Y/rise/between | 30.62 | 31.15 | 0.53 ps (1.71 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 245.5 | 508.2 | - | - |
| AO22x2_ASAP7_75t_SL | tt | delay/A1-Y@A2&B2&!B1/rise/between | 51.14 | 51.79 | 0.64 ps (1.25 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 297.5 | 473.8 | - | - |
| XOR2xp5_ASAP7_75t_SL | tt | slew/A-Y@B/fall/between | 110.27 | 111.44 | 1.17 ps (1.05 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 151 | 776 | 96.3 | 647.0 | - | - |
| XOR2x1_ASAP7_75t_SL | tt | slew/B-Y@A/fall/between | 28.67 | 29.07 | 0.41 ps (1.40 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 151 | 776 | 145.1 | 631.6 | - | - |
| XOR2x2_ASAP7_75t_SL | tt | delay/B-Y@A/rise/between | 60.10 | 60.39 | 0.29 ps (0.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 185.9 | 198.5 | - | - |
| MAJIxp5_ASAP7_75t_SL | tt | delay/A-Y@!B&C/rise/between | 27.71 | 28.12 | 0.41 ps (1.47 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 295 | 1342 | 163.8 | 729.6 | - | - |
| MAJx2_ASAP7_75t_SL | tt | delay/B-Y@!A&C/rise/between | 38.91 | 39.37 | 0.46 ps (1.18 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 209 | 1236 | 213.2 | 677.7 | - | - |
| NAND2xp5_ASAP7_75t_SL | tt | slew/A-Y@B/fall/between | 52.48 | 52.97 | 0.49 ps (0.92 %) | rise 7x7, fall 8x9, rise 7x7, fall 8x9 | 1 | 99 | 474 | 25.1 | 615.3 | - | - |
| INVx1_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 66.81 | 67.74 | 0.93 ps (1.38 %) | rise 7x8, fall 8x10 | 1 | 61 | 293 | 11.2 | 819.4 | 0.042 | 0.0004 |
| INVx2_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 24.00 | 24.30 | 0.30 ps (1.22 %) | rise 7x8, fall 8x10 | 1 | 61 | 293 | 15.4 | 817.4 | 0.065 | 0.0012 |
| INVx3_ASAP7_75t_SL | ff | delay/A-Y/rise | 70.46 | 70.89 | 0.43 ps (0.60 %) | rise 7x8, fall 8x10 | 1 | 61 | 293 | 17.7 | 735.4 | 0.063 | 0.0022 |
| INVx4_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 127.43 | 128.40 | 0.97 ps (0.75 %) | rise 7x8, fall 8x10 | 1 | 61 | 293 | 24.8 | 821.3 | 0.048 | 0.0029 |
| INVx5_ASAP7_75t_SL | ff | slew/A-Y/fall | 35.32 | 35.55 | 0.23 ps (0.65 %) | rise 7x8, fall 8x10 | 1 | 61 | 293 | 29.1 | 819.6 | 0.053 | 0.0039 |
| INVx6_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 113.09 | 112.41 | 0.68 ps (0.61 %) | rise 7x8, fall 8x9 | 1 | 61 | 273 | 34.9 | 819.6 | 0.051 | 0.0042 |
| INVx8_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 41.36 | 42.16 | 0.80 ps (1.89 %) | rise 7x7, fall 8x9 | 1 | 61 | 262 | 41.4 | 824.4 | 0.020 | 0.0041 |
| BUFx2_ASAP7_75t_SL | ff | slew/A-Y/fall | 14.93 | 15.12 | 0.19 ps (1.23 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 20.0 | 641.4 | 0.032 | 0.0010 |
| BUFx3_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 30.83 | 31.26 | 0.43 ps (1.37 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 26.0 | 595.4 | 0.041 | 0.0012 |
| BUFx4_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 28.86 | 29.39 | 0.53 ps (1.80 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 31.5 | 605.5 | 0.031 | 0.0019 |
| BUFx5_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 147.54 | 146.98 | 0.56 ps (0.38 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 35.2 | 597.3 | 0.033 | 0.0020 |
| BUFx6f_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 18.15 | 18.52 | 0.37 ps (1.99 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 60.5 | 603.8 | 0.040 | 0.0060 |
| BUFx8_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 199.52 | 198.51 | 1.01 ps (0.51 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 63.0 | 613.4 | 0.043 | 0.0075 |
| AO22x1_ASAP7_75t_SL | ff | delay/B1-Y@A1&!A2&B2/rise/between | 26.00 | 26.50 | 0.50 ps (1.88 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 625 | 2848 | 363.7 | 858.8 | 0.037 | 0.0008 |
| AO22x2_ASAP7_75t_SL | ff | delay/A2-Y/fall/between | 33.11 | 33.53 | 0.42 ps (1.24 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 633 | 2856 | 406.1 | 873.2 | 0.041 | 0.0013 |
| XOR2xp5_ASAP7_75t_SL | ff | slew/B-Y@A/rise/between | 87.31 | 86.53 | 0.78 ps (0.90 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 209 | 884 | 116.0 | 827.2 | 0.031 | 0.0009 |
| XOR2x1_ASAP7_75t_SL | ff | delay/A-Y@B/fall/between | 70.97 | 71.63 | 0.67 ps (0.93 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 209 | 884 | 173.5 | 833.0 | 0.028 | 0.0011 |
| XOR2x2_ASAP7_75t_SL | ff | delay/B-Y@A/rise/between | 47.22 | 47.46 | 0.24 ps (0.51 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 177 | 916 | 198.3 | 628.9 | 0.049 | 0.0017 |
| MAJIxp5_ASAP7_75t_SL | ff | delay/A-Y@!B&C/fall/between | 28.30 | 28.70 | 0.40 ps (1.38 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 389 | 1516 | 189.8 | 880.5 | 0.018 | 0.0003 |
| MAJx2_ASAP7_75t_SL | ff | delay/A-Y@!B&C/rise/between | 28.60 | 29.11 | 0.52 ps (1.78 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 293 | 1404 | 257.5 | 846.9 | 0.031 | 0.0012 |
| NAND2xp5_ASAP7_75t_SL | ff | delay/B-Y@A/rise/between | 69.68 | 71.14 | 1.46 ps (2.05 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 131 | 514 | 29.3 | 873.7 | 0.025 | 0.0002 |
| INVx1_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 101.12 | 102.46 | 1.34 ps (1.31 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 11.7 | 611.1 | - | - |
| INVx2_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 145.74 | 147.19 | 1.45 ps (0.99 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 16.4 | 597.2 | - | - |
| INVx3_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 124.54 | 125.66 | 1.12 ps (0.89 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 19.2 | 612.7 | - | - |
| INVx4_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 168.77 | 169.66 | 0.89 ps (0.52 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 27.9 | 598.4 | - | - |
| INVx5_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 93.12 | 94.23 | 1.10 ps (1.17 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 29.9 | 606.4 | - | - |
| INVx6_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 79.46 | 80.40 | 0.94 ps (1.17 %) | rise 8x9, fall 9x12 | 1 | 63 | 363 | 45.5 | 618.3 | - | - |
| INVx8_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 41.63 | 42.31 | 0.68 ps (1.61 %) | rise 7x7, fall 9x10 | 1 | 48 | 271 | 45.4 | 600.8 | - | - |
| BUFx2_ASAP7_75t_SL | ss | delay/A-Y/fall | 180.04 | 180.70 | 0.67 ps (0.37 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.8 | 166.1 | - | - |
| BUFx3_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 22.77 | 23.23 | 0.47 ps (2.00 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 22.1 | 90.2 | - | - |
| BUFx4_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 51.23 | 51.76 | 0.53 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 28.7 | 256.8 | - | - |
| BUFx5_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 59.75 | 60.12 | 0.38 ps (0.63 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 28.0 | 153.5 | - | - |
| BUFx6f_ASAP7_75t_SL | ss | slew/A-Y/rise | 21.62 | 21.79 | 0.17 ps (0.77 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 35.5 | 115.4 | - | - |
| BUFx8_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 38.45 | 38.76 | 0.32 ps (0.82 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 45.6 | 146.2 | - | - |
| AO22x1_ASAP7_75t_SL | ss | slew/A1-Y@A2&!B2&!B1/fall | 32.92 | 33.40 | 0.48 ps (1.42 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 327.5 | 595.1 | - | - |
| AO22x2_ASAP7_75t_SL | ss | delay/A2-Y@A1&!B2&!B1/fall/between | 39.01 | 39.53 | 0.52 ps (1.32 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 299.9 | 549.6 | - | - |
| XOR2xp5_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 27.13 | 27.55 | 0.42 ps (1.53 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 151 | 776 | 99.1 | 678.8 | - | - |
| XOR2x1_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 26.00 | 26.44 | 0.44 ps (1.66 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 151 | 776 | 172.3 | 638.7 | - | - |
| XOR2x2_ASAP7_75t_SL | ss | delay/B-Y@A/fall/between | 30.32 | 30.54 | 0.22 ps (0.72 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 177.4 | 333.2 | - | - |
| MAJIxp5_ASAP7_75t_SL | ss | delay/A-Y@!B&C/rise/between | 84.62 | 86.18 | 1.56 ps (1.81 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x10 | 1 | 265 | 1304 | 194.1 | 734.5 | - | - |
| MAJx2_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 60.43 | 61.23 | 0.80 ps (1.30 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 205 | 1232 | 214.1 | 430.2 | - | - |
| NAND2xp5_ASAP7_75t_SL | ss | slew/B-Y/rise/between | 48.61 | 49.36 | 0.76 ps (1.53 %) | rise 7x7, fall 8x9, rise 7x7, fall 9x10 | 1 | 101 | 512 | 29.4 | 644.9 | - | - |
