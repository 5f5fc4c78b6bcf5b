# Central library

The 21 central cells in R, L, SL, characterised into the sets of commits e3ce84c (R), e3ce84c (L), e3ce84c (SL) with 6 (R, written set), 6 (L, written set), 6 (SL, written set) ngspice workers on a machine with 8 cores, then signed off by `signoff run` one flavour at a time. The Liberty files of this run are bulk results and are not committed; this report is written by `itwire central-report` from the run's summaries, manifests and signoff reports.

The written sets asked for 19479 runs (19479 from ngspice, the rest from the cache) and 111108 analyses. Characterisation took 2460 s of wall time over every run of the flavours, with 3.88 core-hours of ngspice time. The architecture's planning budget for the library was about 100,000 to 130,000 runs and 5 to 7 core-hours. The three signoff runs took 106 s of wall time.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group covers several side states, signoff gives the range over them, and a delay is held against the slowest state and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the first load of every slew row and the whole 5 ps row are rerun at half of every step of the step rule (ff only); energy is not gated. CACHE in a command is the run cache that every run of the library shared.

| run | cells a flavour | wall s | cores | runs | analyses | ngspice core-hours |
|---|---|---|---|---|---|---|
| first central run, commit 84e7373 | 20 | 6655 | 8 | 18055 | 119299 | 9.29 |
| this run, e3ce84c (R), e3ce84c (L), e3ce84c (SL) | 21 | 2460 | 8 | 19479 | 111108 | 3.88 |

The first central run's figures are those of its report; it ran 20 cells a flavour under the step rule and stop time before the resistor floor.

Every pin-capacitance figure of the cell-corners written to the Liberty is in `central-pincheck.csv` beside this report; a cell-corner left out by the check has its gated misses in the list of its flavour.

## R

`itwire characterise --spec spec/central_R.toml --out build/central/R --jobs 6 --cache CACHE`, then `signoff run signoff/central_R.toml`: SIGNOFF OPEN central_R (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.92 %, ss 4.20 %, tt 2.90 %. Characterisation-input hash: `bb1b523f91c7d91d6113bdfa61a66042bcc34ba93e9f16614c5200233894db3e`, the same as today's. Pin-capacitance check at tt: 114 rows, 58 gated, the largest gated error 9.49 % (bound 10 %), 2 rows of other side states over the bound. `itwire map`: build/central/R/itwire_asap7_R_ff.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R; build/central/R/itwire_asap7_R_ss.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R; build/central/R/itwire_asap7_R_tt.lib: 1 AO22x1_ASAP7_75t_R, 1 MAJx2_ASAP7_75t_R, 3 XOR2xp5_ASAP7_75t_R.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise | 59.09 | 59.57 | 0.48 ps (0.80 %) | rise 9x12, fall 9x11 | 1 | 65 | 423 | 11.4 | 1021.9 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/rise/between | 23.87 | 24.29 | 0.42 ps (1.72 %) | rise 9x13, fall 9x12 | 1 | 65 | 461 | 16.2 | 1015.0 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 33.01 | 33.53 | 0.52 ps (1.55 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 18.2 | 287.6 | - | - |
| BUFx3_ASAP7_75t_R | tt | slew/A-Y/fall | 34.19 | 34.48 | 0.29 ps (0.85 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 19.9 | 768.5 | - | - |
| BUFx4_ASAP7_75t_R | tt | slew/A-Y/rise | 109.95 | 110.56 | 0.61 ps (0.55 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 23.0 | 688.1 | - | - |
| BUFx5_ASAP7_75t_R | tt | delay/A-Y/fall/between | 87.37 | 88.65 | 1.28 ps (1.44 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 19.9 | 562.8 | - | - |
| BUFx8_ASAP7_75t_R | tt | delay/A-Y/rise/between | 24.04 | 24.41 | 0.37 ps (1.53 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 29.9 | 655.7 | - | - |
| AO22x1_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/fall/between | 44.86 | 45.44 | 0.58 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2416 | 322.0 | 921.0 | - | - |
| AO22x2_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/rise/between | 56.52 | 57.41 | 0.89 ps (1.56 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2416 | 371.3 | 987.3 | - | - |
| XOR2xp5_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 29.06 | 29.49 | 0.44 ps (1.48 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 151 | 776 | 80.4 | 1011.5 | - | - |
| XOR2x1_ASAP7_75t_R | tt | delay/B-Y@!A/fall/between | 52.50 | 53.13 | 0.62 ps (1.17 %) | rise 7x8, fall 7x8, rise 7x8, fall 8x9 | 1 | 151 | 886 | 193.1 | 1055.2 | - | - |
| XOR2x2_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 72.76 | 73.43 | 0.67 ps (0.92 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 179.7 | 766.2 | - | - |
| MAJIxp5_ASAP7_75t_R | tt | slew/B-Y@C&!A/fall/between | 79.00 | 80.72 | 1.72 ps (2.13 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 8x9, fall 9x9 | 1 | 275 | 1394 | 167.3 | 1044.7 | - | - |
| MAJx2_ASAP7_75t_R | tt | delay/C-Y@A&!B/fall/between | 48.56 | 49.23 | 0.67 ps (1.36 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 181 | 1208 | 238.7 | 862.5 | - | - |
| NAND2xp5_ASAP7_75t_R | tt | slew/A-Y@B/rise/between | 54.73 | 55.94 | 1.21 ps (2.17 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x11 | 1 | 125 | 656 | 33.7 | 1058.4 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/rise | 34.96 | 35.19 | 0.23 ps (0.65 %) | rise 9x11, fall 9x12 | 1 | 81 | 460 | 12.6 | 1020.6 | 0.033 | 0.0005 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/rise/between | 95.14 | 96.62 | 1.48 ps (1.53 %) | rise 9x12, fall 9x12 | 1 | 81 | 480 | 20.2 | 1008.1 | 0.054 | 0.0011 |
| INVx3_ASAP7_75t_R | ff | slew/A-Y/fall/between | 61.17 | 62.11 | 0.95 ps (1.52 %) | rise 9x11, fall 9x12 | 1 | 81 | 460 | 22.6 | 1016.7 | 0.060 | 0.0019 |
| INVx4_ASAP7_75t_R | ff | slew/A-Y/fall/between | 36.75 | 37.44 | 0.69 ps (1.84 %) | rise 9x13, fall 9x13 | 1 | 81 | 520 | 35.1 | 1010.3 | 0.065 | 0.0027 |
| INVx5_ASAP7_75t_R | ff | slew/A-Y/fall | 16.09 | 16.16 | 0.07 ps (0.45 %) | rise 9x11, fall 9x11 | 1 | 81 | 440 | 39.8 | 1056.5 | 0.063 | 0.0034 |
| INVx6_ASAP7_75t_R | ff | slew/A-Y/fall | 78.96 | 79.50 | 0.54 ps (0.68 %) | rise 9x12, fall 9x12 | 1 | 81 | 480 | 48.3 | 1009.9 | 0.072 | 0.0043 |
| INVx8_ASAP7_75t_R | ff | slew/A-Y/fall/between | 112.01 | 113.06 | 1.05 ps (0.93 %) | rise 9x12, fall 9x13 | 1 | 81 | 500 | 56.3 | 1015.4 | 0.072 | 0.0044 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/fall/between | 36.45 | 36.95 | 0.50 ps (1.36 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 19.4 | 620.1 | 0.045 | 0.0005 |
| BUFx3_ASAP7_75t_R | ff | slew/A-Y/fall | 80.30 | 80.47 | 0.16 ps (0.20 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 21.5 | 643.0 | 0.043 | 0.0006 |
| BUFx4_ASAP7_75t_R | ff | delay/A-Y/fall/between | 89.77 | 90.49 | 0.72 ps (0.80 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 25.6 | 620.8 | 0.032 | 0.0009 |
| BUFx5_ASAP7_75t_R | ff | delay/A-Y/fall/between | 76.97 | 77.62 | 0.65 ps (0.83 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 33.3 | 671.6 | 0.042 | 0.0019 |
| BUFx6f_ASAP7_75t_R | ff | delay/A-Y/rise/between | 44.79 | 45.46 | 0.67 ps (1.46 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 33.9 | 612.1 | 0.048 | 0.0017 |
| BUFx8_ASAP7_75t_R | ff | delay/A-Y/rise/between | 55.31 | 55.73 | 0.42 ps (0.76 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 54.1 | 615.1 | 0.038 | 0.0014 |
| AO22x1_ASAP7_75t_R | ff | delay/A2-Y@A1&B2&!B1/rise/between | 50.83 | 51.50 | 0.67 ps (1.29 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 505 | 2728 | 360.5 | 1006.3 | 0.032 | 0.0006 |
| AO22x2_ASAP7_75t_R | ff | delay/B1-Y@!A1&A2&B2/rise/between | 34.88 | 35.48 | 0.60 ps (1.70 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 505 | 2728 | 473.1 | 820.5 | 0.044 | 0.0012 |
| XOR2xp5_ASAP7_75t_R | ff | slew/A-Y@B/fall/between | 37.09 | 37.83 | 0.74 ps (1.95 %) | rise 7x7, fall 7x7, rise 7x7, fall 9x9 | 1 | 207 | 956 | 117.3 | 1036.2 | 0.029 | 0.0005 |
| XOR2x1_ASAP7_75t_R | ff | slew/B-Y@A/fall | 69.40 | 70.13 | 0.73 ps (1.04 %) | rise 7x8, fall 7x8, rise 7x8, fall 9x10 | 1 | 207 | 1080 | 209.8 | 1053.0 | 0.032 | 0.0013 |
| XOR2x2_ASAP7_75t_R | ff | delay/A-Y@!B/rise/between | 38.83 | 39.38 | 0.54 ps (1.38 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 908 | 208.6 | 734.9 | 0.047 | 0.0012 |
| MAJIxp5_ASAP7_75t_R | ff | slew/B-Y@!C&A/rise/between | 68.89 | 70.57 | 1.68 ps (2.38 %) | rise 7x7, fall 8x10, rise 7x7, fall 7x7, rise 8x9, fall 9x10 | 1 | 355 | 1676 | 198.9 | 1031.1 | 0.015 | 0.0003 |
| MAJx2_ASAP7_75t_R | ff | delay/A-Y@B&!C/fall/between | 60.11 | 60.84 | 0.73 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 253 | 1364 | 285.1 | 727.1 | 0.038 | 0.0012 |
| NAND2xp5_ASAP7_75t_R | ff | slew/A-Y@B/rise/between | 33.09 | 33.91 | 0.81 ps (2.40 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x10 | 1 | 155 | 700 | 38.4 | 1037.5 | 0.020 | 0.0003 |
| INVx1_ASAP7_75t_R | ss | slew/A-Y/rise/between | 100.09 | 101.52 | 1.43 ps (1.41 %) | rise 9x11, fall 9x11 | 1 | 63 | 402 | 11.0 | 648.6 | - | - |
| INVx2_ASAP7_75t_R | ss | delay/A-Y/fall/between | 88.96 | 88.57 | 0.39 ps (0.44 %) | rise 9x12, fall 9x13 | 1 | 63 | 459 | 18.5 | 622.1 | - | - |
| INVx3_ASAP7_75t_R | ss | slew/A-Y/rise/between | 74.28 | 75.34 | 1.06 ps (1.40 %) | rise 9x13, fall 9x11 | 1 | 63 | 440 | 22.3 | 624.2 | - | - |
| INVx4_ASAP7_75t_R | ss | slew/A-Y/fall/between | 9.22 | 9.60 | 0.39 ps (4.01 %) | rise 10x12, fall 9x13 | 1 | 65 | 481 | 30.5 | 627.0 | - | - |
| INVx5_ASAP7_75t_R | ss | delay/A-Y/rise/between | 105.55 | 106.15 | 0.59 ps (0.56 %) | rise 9x13, fall 9x12 | 1 | 63 | 459 | 34.9 | 616.6 | - | - |
| INVx6_ASAP7_75t_R | ss | delay/A-Y/rise/between | 166.20 | 167.11 | 0.91 ps (0.54 %) | rise 13x13, fall 13x13 | 2 | 121 | 726 | 71.9 | 1020.5 | - | - |
| INVx8_ASAP7_75t_R | ss | slew/A-Y/fall/between | 153.23 | 154.98 | 1.75 ps (1.13 %) | rise 10x12, fall 10x13 | 1 | 67 | 503 | 65.2 | 676.9 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 80.34 | 81.32 | 0.98 ps (1.21 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 16.7 | 27.9 | - | - |
| BUFx3_ASAP7_75t_R | ss | delay/A-Y/fall/between | 71.68 | 72.62 | 0.93 ps (1.29 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 18.1 | 34.3 | - | - |
| BUFx4_ASAP7_75t_R | ss | slew/A-Y/rise | 52.60 | 53.02 | 0.42 ps (0.79 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 27.0 | 57.9 | - | - |
| BUFx5_ASAP7_75t_R | ss | slew/A-Y/fall | 24.40 | 24.65 | 0.25 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 33.4 | 294.2 | - | - |
| BUFx6f_ASAP7_75t_R | ss | delay/A-Y/fall/between | 67.47 | 68.64 | 1.16 ps (1.70 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 31.3 | 41.2 | - | - |
| BUFx8_ASAP7_75t_R | ss | delay/A-Y/fall/between | 93.63 | 95.43 | 1.80 ps (1.89 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 50.3 | 73.1 | - | - |
| AO22x1_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/fall/between | 75.04 | 76.03 | 0.99 ps (1.30 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 262.1 | 607.4 | - | - |
| AO22x2_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/rise/between | 58.64 | 59.42 | 0.78 ps (1.32 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 338.5 | 559.3 | - | - |
| XOR2xp5_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 46.71 | 47.50 | 0.79 ps (1.66 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 113 | 692 | 110.5 | 152.3 | - | - |
| XOR2x1_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 62.56 | 63.71 | 1.15 ps (1.80 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 177.9 | 424.4 | - | - |
| XOR2x2_ASAP7_75t_R | ss | delay/B-Y@!A/rise/between | 57.07 | 57.79 | 0.72 ps (1.25 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 202.3 | 389.3 | - | - |
| MAJIxp5_ASAP7_75t_R | ss | delay/C-Y@B&!A/rise/between | 86.35 | 88.10 | 1.74 ps (1.98 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 8x8, fall 8x8 | 1 | 229 | 1192 | 184.5 | 991.4 | - | - |
| MAJx2_ASAP7_75t_R | ss | delay/C-Y@A&!B/rise/between | 76.14 | 77.28 | 1.14 ps (1.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 246.4 | 219.5 | - | - |
| NAND2xp5_ASAP7_75t_R | ss | slew/A-Y@B/rise/between | 58.11 | 59.27 | 1.16 ps (1.96 %) | rise 8x9, fall 7x7, rise 9x10, fall 8x9 | 1 | 104 | 557 | 31.1 | 680.9 | - | - |

Left out of the Liberty:

- INVx3_ASAP7_75t_R/tt: INVx3_ASAP7_75t_R/tt pin capacitance check over 10 %: A rise none: 15.085 ps into 1.595 fF against 13.684 ps into the pin (+10.24 %)
- INVx4_ASAP7_75t_R/tt: INVx4_ASAP7_75t_R/tt pin capacitance check over 10 %: A rise none: 17.599 ps into 2.202 fF against 15.368 ps into the pin (+14.52 %); A fall none: 15.495 ps into 2.115 fF against 13.931 ps into the pin (+11.23 %)
- INVx5_ASAP7_75t_R/tt: INVx5_ASAP7_75t_R/tt pin capacitance check over 10 %: A rise none: 20.041 ps into 2.795 fF against 17.046 ps into the pin (+17.57 %); A fall none: 17.547 ps into 2.707 fF against 15.342 ps into the pin (+14.37 %)
- INVx6_ASAP7_75t_R/tt: INVx6_ASAP7_75t_R/tt pin capacitance check over 10 %: A rise none: 22.375 ps into 3.363 fF against 18.710 ps into the pin (+19.59 %); A fall none: 19.560 ps into 3.29 fF against 16.735 ps into the pin (+16.88 %)
- INVx8_ASAP7_75t_R/tt: INVx8_ASAP7_75t_R/tt pin capacitance check over 10 %: A rise none: 26.999 ps into 4.493 fF against 22.119 ps into the pin (+22.06 %); A fall none: 23.509 ps into 4.438 fF against 19.567 ps into the pin (+20.14 %)
- BUFx6f_ASAP7_75t_R/tt: BUFx6f_ASAP7_75t_R/tt pin capacitance check over 10 %: A rise none: 13.115 ps into 1.122 fF against 11.879 ps into the pin (+10.40 %)

## L

`itwire characterise --spec spec/central_L.toml --out build/central/L --jobs 6 --cache CACHE`, then `signoff run signoff/central_L.toml`: SIGNOFF OPEN central_L (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.44 %, ss 3.26 %, tt 2.17 %. Characterisation-input hash: `767b891063c81bd92a5bfbc7466ab6f2a85ba03ef56ec85b11f119d28048f0ce`, the same as today's. Pin-capacitance check at tt: 42 rows, 28 gated, the largest gated error 9.73 % (bound 10 %), 3 rows of other side states over the bound. `itwire map`: build/central/L/itwire_asap7_L_ff.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L; build/central/L/itwire_asap7_L_ss.lib: 1 AO22x1_ASAP7_75t_L, 1 MAJx2_ASAP7_75t_L, 3 XOR2xp5_ASAP7_75t_L; build/central/L/itwire_asap7_L_tt.lib: 1 INVx1_ASAP7_75t_L, 1 MAJIxp5_ASAP7_75t_L, 3 NAND2xp5_ASAP7_75t_L, 3 XOR2x2_ASAP7_75t_L.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | tt | slew/A-Y/fall/between | 15.09 | 15.43 | 0.34 ps (2.23 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 10.9 | 781.8 | - | - |
| INVx2_ASAP7_75t_L | tt | delay/A-Y/rise/between | 11.78 | 12.06 | 0.28 ps (2.32 %) | rise 9x10, fall 9x11 | 1 | 65 | 385 | 17.2 | 621.6 | - | - |
| BUFx4_ASAP7_75t_L | tt | slew/A-Y/fall/between | 39.05 | 39.51 | 0.46 ps (1.17 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 24.7 | 538.6 | - | - |
| BUFx5_ASAP7_75t_L | tt | delay/A-Y/rise/between | 117.40 | 118.05 | 0.65 ps (0.55 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 21.8 | 601.3 | - | - |
| BUFx8_ASAP7_75t_L | tt | slew/A-Y/fall | 46.38 | 46.82 | 0.44 ps (0.94 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 40.1 | 620.1 | - | - |
| XOR2x1_ASAP7_75t_L | tt | slew/A-Y@B/fall/between | 52.46 | 53.36 | 0.90 ps (1.70 %) | rise 7x8, fall 7x8, rise 7x8, fall 8x9 | 1 | 151 | 886 | 168.6 | 793.1 | - | - |
| XOR2x2_ASAP7_75t_L | tt | delay/B-Y@!A/rise/between | 33.74 | 34.21 | 0.47 ps (1.39 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 140.6 | 720.1 | - | - |
| MAJIxp5_ASAP7_75t_L | tt | delay/C-Y@B&!A/fall/between | 42.37 | 43.10 | 0.73 ps (1.69 %) | rise 7x7, fall 8x9, rise 7x7, fall 7x7, rise 7x7, fall 9x10 | 1 | 245 | 1356 | 157.1 | 799.3 | - | - |
| NAND2xp5_ASAP7_75t_L | tt | slew/B-Y@A/rise/between | 103.33 | 105.71 | 2.38 ps (2.25 %) | rise 7x7, fall 8x9, rise 8x8, fall 9x10 | 1 | 108 | 542 | 26.6 | 789.7 | - | - |
| INVx1_ASAP7_75t_L | ff | slew/A-Y/rise/between | 89.31 | 91.50 | 2.19 ps (2.39 %) | rise 7x8, fall 9x11 | 1 | 62 | 334 | 9.7 | 780.0 | 0.031 | 0.0005 |
| INVx2_ASAP7_75t_L | ff | slew/A-Y/fall/between | 141.58 | 143.55 | 1.97 ps (1.37 %) | rise 7x8, fall 9x11 | 1 | 62 | 334 | 14.0 | 786.6 | 0.062 | 0.0009 |
| INVx3_ASAP7_75t_L | ff | slew/A-Y/rise/between | 55.22 | 56.43 | 1.22 ps (2.16 %) | rise 7x8, fall 9x11 | 1 | 62 | 334 | 17.5 | 781.1 | 0.069 | 0.0014 |
| INVx4_ASAP7_75t_L | ff | slew/A-Y/fall/between | 35.60 | 36.10 | 0.50 ps (1.38 %) | rise 7x8, fall 9x11 | 1 | 62 | 334 | 24.8 | 800.9 | 0.070 | 0.0024 |
| INVx5_ASAP7_75t_L | ff | slew/A-Y/rise/between | 41.53 | 42.38 | 0.85 ps (2.00 %) | rise 7x8, fall 9x11 | 1 | 62 | 334 | 30.9 | 789.2 | 0.066 | 0.0031 |
| INVx6_ASAP7_75t_L | ff | delay/A-Y/rise/between | 18.92 | 19.86 | 0.94 ps (4.73 %) | rise 7x8, fall 9x11 | 1 | 62 | 334 | 36.3 | 787.0 | 0.074 | 0.0042 |
| INVx8_ASAP7_75t_L | ff | slew/A-Y/rise | 29.52 | 29.68 | 0.16 ps (0.55 %) | rise 7x8, fall 9x11 | 1 | 62 | 334 | 45.4 | 787.1 | 0.069 | 0.0049 |
| BUFx2_ASAP7_75t_L | ff | delay/A-Y/fall/between | 37.10 | 37.51 | 0.41 ps (1.09 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 20.3 | 595.4 | 0.048 | 0.0009 |
| BUFx3_ASAP7_75t_L | ff | delay/A-Y/rise/between | 25.08 | 25.47 | 0.40 ps (1.57 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 23.3 | 609.6 | 0.054 | 0.0012 |
| BUFx4_ASAP7_75t_L | ff | delay/A-Y/fall/between | 35.42 | 35.83 | 0.41 ps (1.14 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 27.7 | 613.8 | 0.034 | 0.0012 |
| BUFx5_ASAP7_75t_L | ff | delay/A-Y/rise/between | 60.74 | 61.15 | 0.41 ps (0.67 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 33.2 | 594.7 | 0.041 | 0.0012 |
| BUFx6f_ASAP7_75t_L | ff | delay/A-Y/rise/between | 18.16 | 18.27 | 0.11 ps (0.61 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 36.2 | 684.1 | 0.056 | 0.0026 |
| BUFx8_ASAP7_75t_L | ff | delay/A-Y/fall | 120.25 | 120.60 | 0.34 ps (0.29 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 43.9 | 724.1 | 0.040 | 0.0046 |
| AO22x1_ASAP7_75t_L | ff | delay/A2-Y/fall/between | 35.53 | 35.91 | 0.38 ps (1.06 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 505 | 2728 | 366.6 | 779.8 | 0.039 | 0.0009 |
| AO22x2_ASAP7_75t_L | ff | delay/A1-Y@A2&!B2&!B1/rise/between | 30.70 | 31.17 | 0.47 ps (1.49 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 505 | 2728 | 439.7 | 762.8 | 0.052 | 0.0014 |
| XOR2xp5_ASAP7_75t_L | ff | delay/A-Y@B/fall/between | 56.31 | 57.40 | 1.09 ps (1.90 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 169 | 796 | 99.0 | 692.3 | 0.031 | 0.0008 |
| XOR2x1_ASAP7_75t_L | ff | delay/B-Y@A/rise/between | 35.19 | 35.92 | 0.73 ps (2.03 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 908 | 155.7 | 746.9 | 0.037 | 0.0013 |
| XOR2x2_ASAP7_75t_L | ff | delay/B-Y@A/fall/between | 27.52 | 27.87 | 0.35 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 908 | 188.2 | 737.8 | 0.058 | 0.0014 |
| MAJIxp5_ASAP7_75t_L | ff | delay/A-Y@!B&C/rise/between | 63.89 | 65.04 | 1.15 ps (1.77 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x10 | 1 | 317 | 1436 | 168.0 | 807.3 | 0.018 | 0.0003 |
| MAJx2_ASAP7_75t_L | ff | delay/B-Y@A&!C/rise/between | 25.27 | 25.72 | 0.45 ps (1.76 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 253 | 1364 | 243.7 | 732.1 | 0.043 | 0.0013 |
| NAND2xp5_ASAP7_75t_L | ff | slew/A-Y@B/rise/between | 41.84 | 42.69 | 0.85 ps (2.00 %) | rise 7x7, fall 8x9, rise 7x7, fall 9x10 | 1 | 120 | 560 | 28.2 | 783.0 | 0.025 | 0.0004 |
| INVx1_ASAP7_75t_L | ss | slew/A-Y/fall/between | 79.06 | 79.90 | 0.84 ps (1.05 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 13.2 | 660.3 | - | - |
| INVx2_ASAP7_75t_L | ss | slew/A-Y/fall/between | 28.03 | 28.71 | 0.68 ps (2.36 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 17.8 | 694.5 | - | - |
| INVx3_ASAP7_75t_L | ss | slew/A-Y/rise/between | 37.25 | 37.89 | 0.64 ps (1.68 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 22.4 | 627.3 | - | - |
| INVx4_ASAP7_75t_L | ss | slew/A-Y/fall | 59.23 | 59.79 | 0.56 ps (0.93 %) | rise 9x11, fall 9x12 | 1 | 63 | 421 | 29.2 | 721.4 | - | - |
| INVx5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 32.91 | 33.46 | 0.55 ps (1.65 %) | rise 9x10, fall 9x12 | 1 | 63 | 402 | 36.7 | 633.8 | - | - |
| INVx6_ASAP7_75t_L | ss | slew/A-Y/fall | 39.48 | 39.71 | 0.22 ps (0.56 %) | rise 10x11, fall 10x12 | 1 | 67 | 465 | 51.4 | 688.2 | - | - |
| INVx8_ASAP7_75t_L | ss | slew/A-Y/rise/between | 123.60 | 125.41 | 1.81 ps (1.44 %) | rise 9x11, fall 9x12 | 1 | 63 | 421 | 53.1 | 606.1 | - | - |
| BUFx2_ASAP7_75t_L | ss | slew/A-Y/rise | 19.82 | 20.06 | 0.24 ps (1.20 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 15.7 | 20.7 | - | - |
| BUFx3_ASAP7_75t_L | ss | slew/A-Y/fall | 42.55 | 43.03 | 0.49 ps (1.13 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 19.4 | 28.7 | - | - |
| BUFx4_ASAP7_75t_L | ss | delay/A-Y/rise/between | 234.78 | 236.13 | 1.36 ps (0.58 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 22.6 | 63.6 | - | - |
| BUFx5_ASAP7_75t_L | ss | delay/A-Y/rise/between | 72.82 | 73.25 | 0.43 ps (0.58 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 29.3 | 236.9 | - | - |
| BUFx6f_ASAP7_75t_L | ss | delay/A-Y/rise/between | 50.47 | 50.98 | 0.51 ps (0.99 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 26.4 | 25.7 | - | - |
| BUFx8_ASAP7_75t_L | ss | slew/A-Y/fall/between | 30.77 | 31.35 | 0.58 ps (1.86 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 44.5 | 46.0 | - | - |
| AO22x1_ASAP7_75t_L | ss | delay/B2-Y@A1&!A2&B1/rise/between | 60.27 | 60.98 | 0.71 ps (1.17 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 310.7 | 592.9 | - | - |
| AO22x2_ASAP7_75t_L | ss | slew/A2-Y@A1&!B2&!B1/fall/between | 32.42 | 33.10 | 0.67 ps (2.04 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 374.9 | 328.4 | - | - |
| XOR2xp5_ASAP7_75t_L | ss | delay/B-Y@A/rise/between | 42.60 | 43.39 | 0.79 ps (1.82 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 113 | 692 | 81.2 | 92.5 | - | - |
| XOR2x1_ASAP7_75t_L | ss | delay/A-Y@B/rise/between | 60.50 | 61.55 | 1.05 ps (1.71 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 164.2 | 404.2 | - | - |
| XOR2x2_ASAP7_75t_L | ss | delay/A-Y@!B/rise/between | 70.22 | 71.00 | 0.78 ps (1.10 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 157.6 | 157.9 | - | - |
| MAJIxp5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 105.76 | 108.09 | 2.33 ps (2.16 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 229 | 1192 | 160.8 | 740.9 | - | - |
| MAJx2_ASAP7_75t_L | ss | delay/A-Y@!B&C/fall/between | 39.52 | 40.00 | 0.48 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 237.5 | 231.8 | - | - |
| NAND2xp5_ASAP7_75t_L | ss | slew/A-Y/rise/between | 93.23 | 95.87 | 2.65 ps (2.76 %) | rise 7x7, fall 8x8, rise 8x8, fall 9x10 | 1 | 104 | 519 | 28.3 | 624.9 | - | - |

Left out of the Liberty:

- INVx3_ASAP7_75t_L/tt: INVx3_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 13.121 ps into 1.751 fF against 11.593 ps into the pin (+13.19 %); A fall none: 11.439 ps into 1.687 fF against 10.223 ps into the pin (+11.89 %)
- INVx4_ASAP7_75t_L/tt: INVx4_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 15.179 ps into 2.358 fF against 13.144 ps into the pin (+15.48 %); A fall none: 13.317 ps into 2.306 fF against 11.687 ps into the pin (+13.95 %)
- INVx5_ASAP7_75t_L/tt: INVx5_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 17.196 ps into 2.954 fF against 14.632 ps into the pin (+17.53 %); A fall none: 15.068 ps into 2.914 fF against 12.993 ps into the pin (+15.97 %)
- INVx6_ASAP7_75t_L/tt: INVx6_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 19.132 ps into 3.526 fF against 16.143 ps into the pin (+18.51 %); A fall none: 16.754 ps into 3.502 fF against 14.233 ps into the pin (+17.71 %)
- INVx8_ASAP7_75t_L/tt: INVx8_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 23.038 ps into 4.683 fF against 19.299 ps into the pin (+19.37 %); A fall none: 20.099 ps into 4.672 fF against 16.766 ps into the pin (+19.88 %)
- BUFx2_ASAP7_75t_L/tt: BUFx2_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 8.106 ps into 0.5337 fF against 7.313 ps into the pin (+10.84 %); A fall none: 6.851 ps into 0.5186 fF against 6.192 ps into the pin (+10.63 %)
- BUFx3_ASAP7_75t_L/tt: BUFx3_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 8.602 ps into 0.6314 fF against 7.709 ps into the pin (+11.58 %); A fall none: 7.307 ps into 0.6129 fF against 6.569 ps into the pin (+11.24 %)
- BUFx6f_ASAP7_75t_L/tt: BUFx6f_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise none: 11.038 ps into 1.183 fF against 9.804 ps into the pin (+12.58 %); A fall none: 9.549 ps into 1.148 fF against 8.547 ps into the pin (+11.72 %)
- AO22x1_ASAP7_75t_L/tt: AO22x1_ASAP7_75t_L/tt pin capacitance check over 10 %: B2 fall A10A20B11: 6.312 ps into 0.4134 fF against 5.701 ps into the pin (+10.71 %)
- AO22x2_ASAP7_75t_L/tt: AO22x2_ASAP7_75t_L/tt pin capacitance check over 10 %: B2 rise A10A20B11: 8.258 ps into 0.563 fF against 7.461 ps into the pin (+10.67 %); B2 fall A10A20B11: 7.045 ps into 0.5584 fF against 6.329 ps into the pin (+11.33 %)
- XOR2xp5_ASAP7_75t_L/tt: XOR2xp5_ASAP7_75t_L/tt pin capacitance check over 10 %: B fall A0: 8.487 ps into 0.8799 fF against 7.578 ps into the pin (+12.00 %)
- MAJx2_ASAP7_75t_L/tt: MAJx2_ASAP7_75t_L/tt pin capacitance check over 10 %: A rise B0C1: 8.242 ps into 0.5599 fF against 7.462 ps into the pin (+10.45 %); B fall A0C1: 9.083 ps into 1.027 fF against 8.218 ps into the pin (+10.52 %); B rise A1C0: 10.636 ps into 1.084 fF against 9.493 ps into the pin (+12.04 %)

## SL

`itwire characterise --spec spec/central_SL.toml --out build/central/SL --jobs 6 --cache CACHE`, then `signoff run signoff/central_SL.toml`: SIGNOFF OPEN central_SL (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults. Kit median error: ff 1.27 %, ss 2.79 %, tt 1.95 %. Characterisation-input hash: `de807e7703c0e6106aadfacd34224fb57d30b68f4b070f470f9e6afc0266941e`, the same as today's. Pin-capacitance check at tt: 40 rows, 26 gated, the largest gated error 9.69 % (bound 10 %), 2 rows of other side states over the bound. `itwire map`: build/central/SL/itwire_asap7_SL_ff.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL; build/central/SL/itwire_asap7_SL_ss.lib: 1 AO22x1_ASAP7_75t_SL, 1 MAJx2_ASAP7_75t_SL, 3 XOR2xp5_ASAP7_75t_SL; build/central/SL/itwire_asap7_SL_tt.lib: 1 INVx1_ASAP7_75t_SL, 1 MAJIxp5_ASAP7_75t_SL, 3 NAND2xp5_ASAP7_75t_SL, 3 XOR2x2_ASAP7_75t_SL.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_SL | tt | slew/A-Y/fall | 50.77 | 51.18 | 0.41 ps (0.80 %) | rise 7x8, fall 9x11 | 1 | 48 | 303 | 7.6 | 433.7 | - | - |
| BUFx4_ASAP7_75t_SL | tt | delay/A-Y/fall/between | 50.29 | 50.75 | 0.46 ps (0.90 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 16.0 | 426.4 | - | - |
| BUFx5_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 20.69 | 20.85 | 0.16 ps (0.76 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 17.4 | 445.4 | - | - |
| BUFx8_ASAP7_75t_SL | tt | delay/A-Y/rise/between | 77.89 | 78.23 | 0.34 ps (0.43 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 34.2 | 424.1 | - | - |
| XOR2x1_ASAP7_75t_SL | tt | slew/B-Y@A/fall/between | 28.67 | 29.07 | 0.41 ps (1.40 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 151 | 776 | 101.8 | 568.4 | - | - |
| XOR2x2_ASAP7_75t_SL | tt | delay/B-Y@A/rise/between | 60.10 | 60.39 | 0.29 ps (0.48 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 121 | 804 | 111.7 | 510.2 | - | - |
| MAJIxp5_ASAP7_75t_SL | tt | slew/A-Y/fall/between | 16.33 | 16.84 | 0.52 ps (3.07 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 271 | 1318 | 124.2 | 574.4 | - | - |
| NAND2xp5_ASAP7_75t_SL | tt | slew/A-Y@B/fall/between | 52.48 | 52.97 | 0.49 ps (0.92 %) | rise 7x7, fall 8x9, rise 7x7, fall 8x9 | 1 | 91 | 466 | 19.5 | 563.1 | - | - |
| INVx1_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 66.81 | 67.74 | 0.93 ps (1.38 %) | rise 7x8, fall 8x10 | 1 | 59 | 291 | 8.7 | 568.0 | 0.042 | 0.0004 |
| INVx2_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 24.00 | 24.30 | 0.30 ps (1.22 %) | rise 7x8, fall 8x10 | 1 | 59 | 291 | 12.8 | 561.7 | 0.065 | 0.0012 |
| INVx3_ASAP7_75t_SL | ff | delay/A-Y/rise | 70.46 | 70.89 | 0.43 ps (0.60 %) | rise 7x8, fall 8x10 | 1 | 59 | 291 | 13.6 | 559.7 | 0.063 | 0.0022 |
| INVx4_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 127.43 | 128.40 | 0.97 ps (0.75 %) | rise 7x8, fall 8x10 | 1 | 59 | 291 | 20.4 | 558.2 | 0.048 | 0.0029 |
| INVx5_ASAP7_75t_SL | ff | slew/A-Y/fall | 35.32 | 35.55 | 0.23 ps (0.65 %) | rise 7x8, fall 8x10 | 1 | 59 | 291 | 22.6 | 565.8 | 0.053 | 0.0039 |
| INVx6_ASAP7_75t_SL | ff | slew/A-Y/fall/between | 113.09 | 112.41 | 0.68 ps (0.61 %) | rise 7x8, fall 8x9 | 1 | 59 | 271 | 29.5 | 559.9 | 0.051 | 0.0042 |
| INVx8_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 41.36 | 42.16 | 0.80 ps (1.89 %) | rise 7x7, fall 8x9 | 1 | 59 | 260 | 36.1 | 563.0 | 0.020 | 0.0041 |
| BUFx2_ASAP7_75t_SL | ff | slew/A-Y/fall | 14.93 | 15.12 | 0.19 ps (1.23 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 16.1 | 423.2 | 0.032 | 0.0010 |
| BUFx3_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 30.83 | 31.26 | 0.43 ps (1.37 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 21.1 | 441.4 | 0.041 | 0.0012 |
| BUFx4_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 28.86 | 29.39 | 0.53 ps (1.80 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 23.3 | 469.8 | 0.031 | 0.0019 |
| BUFx5_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 147.54 | 146.98 | 0.56 ps (0.38 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 27.2 | 447.8 | 0.033 | 0.0020 |
| BUFx6f_ASAP7_75t_SL | ff | delay/A-Y/rise/between | 18.15 | 18.52 | 0.37 ps (1.99 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 43.3 | 435.2 | 0.040 | 0.0060 |
| BUFx8_ASAP7_75t_SL | ff | slew/A-Y/rise/between | 199.52 | 198.51 | 1.01 ps (0.51 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 43.4 | 437.9 | 0.043 | 0.0075 |
| AO22x1_ASAP7_75t_SL | ff | delay/B1-Y@A1&!A2&B2/rise/between | 26.00 | 26.50 | 0.50 ps (1.88 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 505 | 2728 | 240.9 | 553.9 | 0.037 | 0.0008 |
| AO22x2_ASAP7_75t_SL | ff | delay/A2-Y/fall/between | 33.11 | 33.53 | 0.42 ps (1.24 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 505 | 2728 | 261.6 | 534.8 | 0.041 | 0.0013 |
| XOR2xp5_ASAP7_75t_SL | ff | slew/B-Y@A/rise/between | 87.31 | 86.53 | 0.78 ps (0.90 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 201 | 876 | 106.8 | 578.4 | 0.031 | 0.0009 |
| XOR2x1_ASAP7_75t_SL | ff | delay/A-Y@B/fall/between | 70.97 | 71.63 | 0.67 ps (0.93 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 201 | 876 | 120.5 | 585.2 | 0.028 | 0.0011 |
| XOR2x2_ASAP7_75t_SL | ff | delay/B-Y@A/rise/between | 47.22 | 47.46 | 0.24 ps (0.51 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 908 | 163.9 | 453.3 | 0.049 | 0.0017 |
| MAJIxp5_ASAP7_75t_SL | ff | delay/A-Y@!B&C/fall/between | 28.30 | 28.70 | 0.40 ps (1.38 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 349 | 1476 | 139.0 | 593.0 | 0.018 | 0.0003 |
| MAJx2_ASAP7_75t_SL | ff | delay/A-Y@!B&C/rise/between | 28.60 | 29.11 | 0.52 ps (1.78 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 253 | 1364 | 162.1 | 518.6 | 0.031 | 0.0012 |
| NAND2xp5_ASAP7_75t_SL | ff | delay/B-Y@A/rise/between | 69.68 | 71.14 | 1.46 ps (2.05 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 117 | 500 | 23.7 | 564.0 | 0.025 | 0.0002 |
| INVx1_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 101.12 | 102.46 | 1.34 ps (1.31 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 7.5 | 446.8 | - | - |
| INVx2_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 145.74 | 147.19 | 1.45 ps (0.99 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 12.3 | 441.9 | - | - |
| INVx3_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 124.54 | 125.66 | 1.12 ps (0.89 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 14.8 | 438.0 | - | - |
| INVx4_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 168.77 | 169.66 | 0.89 ps (0.52 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 19.5 | 436.8 | - | - |
| INVx5_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 93.12 | 94.23 | 1.10 ps (1.17 %) | rise 7x8, fall 9x11 | 1 | 46 | 301 | 24.0 | 428.6 | - | - |
| INVx6_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 79.46 | 80.40 | 0.94 ps (1.17 %) | rise 8x9, fall 9x12 | 1 | 61 | 361 | 32.8 | 430.7 | - | - |
| INVx8_ASAP7_75t_SL | ss | slew/A-Y/rise/between | 41.63 | 42.31 | 0.68 ps (1.61 %) | rise 7x7, fall 9x10 | 1 | 46 | 269 | 39.0 | 488.9 | - | - |
| BUFx2_ASAP7_75t_SL | ss | delay/A-Y/fall | 180.04 | 180.70 | 0.67 ps (0.37 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 12.7 | 25.8 | - | - |
| BUFx3_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 22.77 | 23.23 | 0.47 ps (2.00 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 16.6 | 79.7 | - | - |
| BUFx4_ASAP7_75t_SL | ss | slew/A-Y/fall/between | 51.23 | 51.76 | 0.53 ps (1.02 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 19.3 | 29.3 | - | - |
| BUFx5_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 59.75 | 60.12 | 0.38 ps (0.63 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 23.1 | 74.8 | - | - |
| BUFx6f_ASAP7_75t_SL | ss | slew/A-Y/rise | 21.62 | 21.79 | 0.17 ps (0.77 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 32.2 | 55.2 | - | - |
| BUFx8_ASAP7_75t_SL | ss | delay/A-Y/fall/between | 38.45 | 38.76 | 0.32 ps (0.82 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 44.0 | 64.8 | - | - |
| AO22x1_ASAP7_75t_SL | ss | slew/A1-Y@A2&!B2&!B1/fall | 32.92 | 33.40 | 0.48 ps (1.42 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 197.2 | 374.2 | - | - |
| AO22x2_ASAP7_75t_SL | ss | delay/A2-Y@A1&!B2&!B1/fall/between | 39.01 | 39.53 | 0.52 ps (1.32 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 250.5 | 417.6 | - | - |
| XOR2xp5_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 27.13 | 27.55 | 0.42 ps (1.53 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 143 | 768 | 81.4 | 510.2 | - | - |
| XOR2x1_ASAP7_75t_SL | ss | delay/B-Y@A/rise/between | 26.00 | 26.44 | 0.44 ps (1.66 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7 | 1 | 143 | 768 | 103.2 | 557.2 | - | - |
| XOR2x2_ASAP7_75t_SL | ss | delay/B-Y@A/fall/between | 30.32 | 30.54 | 0.22 ps (0.72 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 113 | 796 | 143.9 | 175.0 | - | - |
| MAJIxp5_ASAP7_75t_SL | ss | delay/A-Y@!B&C/rise/between | 84.62 | 86.18 | 1.56 ps (1.81 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 7x7, fall 8x10 | 1 | 229 | 1268 | 126.0 | 522.7 | - | - |
| MAJx2_ASAP7_75t_SL | ss | delay/A-Y/rise/between | 60.43 | 61.23 | 0.80 ps (1.30 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 169 | 1196 | 139.4 | 250.1 | - | - |
| NAND2xp5_ASAP7_75t_SL | ss | slew/B-Y/rise/between | 48.61 | 49.36 | 0.76 ps (1.53 %) | rise 7x7, fall 8x9, rise 7x7, fall 9x10 | 1 | 89 | 500 | 24.2 | 486.6 | - | - |

Left out of the Liberty:

- INVx2_ASAP7_75t_SL/tt: INVx2_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 9.363 ps into 1.213 fF against 8.383 ps into the pin (+11.68 %); A fall none: 7.797 ps into 1.168 fF against 7.026 ps into the pin (+10.97 %)
- INVx3_ASAP7_75t_SL/tt: INVx3_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 11.517 ps into 1.849 fF against 10.057 ps into the pin (+14.51 %); A fall none: 9.859 ps into 1.806 fF against 8.604 ps into the pin (+14.58 %)
- INVx4_ASAP7_75t_SL/tt: INVx4_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 13.365 ps into 2.462 fF against 11.650 ps into the pin (+14.72 %); A fall none: 11.674 ps into 2.437 fF against 10.061 ps into the pin (+16.03 %)
- INVx5_ASAP7_75t_SL/tt: INVx5_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 15.137 ps into 3.072 fF against 13.108 ps into the pin (+15.48 %); A fall none: 13.293 ps into 3.057 fF against 11.412 ps into the pin (+16.48 %)
- INVx6_ASAP7_75t_SL/tt: INVx6_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 16.876 ps into 3.669 fF against 14.563 ps into the pin (+15.89 %); A fall none: 14.805 ps into 3.657 fF against 12.653 ps into the pin (+17.00 %)
- INVx8_ASAP7_75t_SL/tt: INVx8_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 20.400 ps into 4.875 fF against 17.669 ps into the pin (+15.45 %); A fall none: 17.843 ps into 4.863 fF against 15.056 ps into the pin (+18.51 %)
- BUFx2_ASAP7_75t_SL/tt: BUFx2_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 6.759 ps into 0.5515 fF against 6.113 ps into the pin (+10.57 %); A fall none: 5.386 ps into 0.5405 fF against 4.806 ps into the pin (+12.07 %)
- BUFx3_ASAP7_75t_SL/tt: BUFx3_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 7.207 ps into 0.6563 fF against 6.481 ps into the pin (+11.21 %); A fall none: 5.818 ps into 0.6426 fF against 5.169 ps into the pin (+12.57 %)
- BUFx6f_ASAP7_75t_SL/tt: BUFx6f_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise none: 9.471 ps into 1.243 fF against 8.389 ps into the pin (+12.90 %); A fall none: 7.943 ps into 1.21 fF against 7.016 ps into the pin (+13.21 %)
- AO22x1_ASAP7_75t_SL/tt: AO22x1_ASAP7_75t_SL/tt pin capacitance check over 10 %: B2 fall A10A20B11: 4.916 ps into 0.4349 fF against 4.369 ps into the pin (+12.53 %); B2 rise A11A20B11: 6.245 ps into 0.4366 fF against 5.646 ps into the pin (+10.60 %)
- AO22x2_ASAP7_75t_SL/tt: AO22x2_ASAP7_75t_SL/tt pin capacitance check over 10 %: B2 fall A10A20B11: 5.602 ps into 0.5911 fF against 4.940 ps into the pin (+13.39 %); B2 rise A11A20B11: 6.948 ps into 0.5953 fF against 6.208 ps into the pin (+11.92 %)
- XOR2xp5_ASAP7_75t_SL/tt: XOR2xp5_ASAP7_75t_SL/tt pin capacitance check over 10 %: B fall A0: 6.858 ps into 0.9076 fF against 6.098 ps into the pin (+12.47 %)
- MAJx2_ASAP7_75t_SL/tt: MAJx2_ASAP7_75t_SL/tt pin capacitance check over 10 %: A rise B0C1: 6.951 ps into 0.596 fF against 6.220 ps into the pin (+11.75 %); A fall B0C1: 5.471 ps into 0.5604 fF against 4.911 ps into the pin (+11.39 %); B fall A0C1: 7.571 ps into 1.104 fF against 6.677 ps into the pin (+13.40 %); B rise A1C0: 9.109 ps into 1.143 fF against 8.062 ps into the pin (+12.99 %)
