# First cells

Made by `itwire characterise --spec spec/ci.toml --out build/lib --jobs 2 --cache build/cache, then signoff run signoff/itwire.toml, then itwire report` at commit 121a6a1, on 2 ngspice workers.
Signoff verdict: PASS.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group covers several side states, signoff gives the range over them, and a delay is held against the slowest state and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the 5 ps row is rerun at half the maximum step (ff only); energy is not gated.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise | 70.26 | 70.74 | 0.48 ps (0.67 %) | rise 9x11, fall 9x10 | 1 | 63 | 383 | 19.4 | 1104.4 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/rise/between | 31.86 | 32.27 | 0.41 ps (1.27 %) | rise 9x11, fall 9x10 | 1 | 63 | 383 | 28.7 | 1319.0 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 36.34 | 36.79 | 0.45 ps (1.21 %) | rise 7x7, fall 7x7 | 0 | 29 | 174 | 79.6 | 144.3 | - | - |
| AO22x1_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/fall/between | 49.52 | 50.13 | 0.61 ps (1.21 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 337 | 2080 | 406.1 | 348.7 | - | - |
| XOR2xp5_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 29.06 | 29.49 | 0.43 ps (1.47 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 143 | 768 | 142.1 | 1506.9 | - | - |
| MAJIxp5_ASAP7_75t_R | tt | slew/B-Y@C&!A/fall/between | 79.00 | 80.72 | 1.72 ps (2.13 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 8x9, fall 9x9 | 1 | 263 | 1382 | 268.5 | 1492.8 | - | - |
| NAND2xp5_ASAP7_75t_R | tt | slew/A-Y@B/rise/between | 54.74 | 55.94 | 1.21 ps (2.16 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x11 | 1 | 121 | 652 | 63.5 | 1458.2 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/rise | 44.36 | 44.68 | 0.32 ps (0.72 %) | rise 9x10, fall 9x11 | 1 | 65 | 404 | 22.6 | 1538.9 | 0.023 | 0.0004 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/rise/between | 112.35 | 113.78 | 1.43 ps (1.26 %) | rise 9x11, fall 9x11 | 1 | 65 | 424 | 33.5 | 1524.2 | 0.028 | 0.0009 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/fall/between | 39.95 | 40.47 | 0.53 ps (1.30 %) | rise 7x7, fall 7x7 | 0 | 31 | 188 | 82.6 | 1515.9 | 0.015 | 0.0003 |
| AO22x1_ASAP7_75t_R | ff | delay/B1-Y@A1&!A2&B2/rise/between | 34.45 | 34.94 | 0.50 ps (1.42 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 361 | 2248 | 497.2 | 1639.8 | 0.023 | 0.0003 |
| XOR2xp5_ASAP7_75t_R | ff | slew/A-Y@B/fall/between | 37.16 | 37.83 | 0.67 ps (1.78 %) | rise 7x7, fall 7x7, rise 7x7, fall 9x9 | 1 | 155 | 904 | 213.4 | 1599.0 | 0.026 | 0.0005 |
| MAJIxp5_ASAP7_75t_R | ff | slew/B-Y@!C&A/rise/between | 68.88 | 70.57 | 1.69 ps (2.39 %) | rise 7x7, fall 8x10, rise 7x7, fall 7x7, rise 8x9, fall 9x10 | 1 | 275 | 1596 | 355.3 | 1630.4 | 0.011 | 0.0003 |
| NAND2xp5_ASAP7_75t_R | ff | slew/A-Y@B/rise/between | 33.17 | 33.91 | 0.74 ps (2.17 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x10 | 1 | 125 | 670 | 65.9 | 1583.9 | 0.018 | 0.0003 |
| INVx1_ASAP7_75t_R | ss | slew/A-Y/rise/between | 115.25 | 117.22 | 1.97 ps (1.68 %) | rise 9x10, fall 9x10 | 1 | 63 | 364 | 16.9 | 736.9 | - | - |
| INVx2_ASAP7_75t_R | ss | slew/A-Y/rise/between | 21.02 | 21.16 | 0.14 ps (0.64 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 28.3 | 743.7 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 88.70 | 89.69 | 0.99 ps (1.10 %) | rise 7x7, fall 7x7 | 0 | 29 | 174 | 20.4 | 40.9 | - | - |
| AO22x1_ASAP7_75t_R | ss | delay/B1-Y@A1&!A2&B2/fall/between | 74.42 | 75.36 | 0.94 ps (1.25 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 337 | 2080 | 393.7 | 731.7 | - | - |
| XOR2xp5_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 46.71 | 47.50 | 0.79 ps (1.66 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 113 | 692 | 136.2 | 1097.9 | - | - |
| MAJIxp5_ASAP7_75t_R | ss | delay/C-Y@B&!A/rise/between | 86.35 | 88.10 | 1.74 ps (1.98 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 8x8, fall 8x8 | 1 | 229 | 1192 | 250.0 | 1345.3 | - | - |
| NAND2xp5_ASAP7_75t_R | ss | slew/A-Y@B/rise/between | 58.15 | 59.27 | 1.12 ps (1.90 %) | rise 8x9, fall 7x7, rise 9x10, fall 8x9 | 1 | 104 | 557 | 56.1 | 1355.3 | - | - |

| corner | kit median error |
|---|---|
| ff | 2.04 % |
| ss | 4.05 % |
| tt | 2.91 % |

The stage made 3034 ngspice runs and 17698 analyses in 1641 s, against the sample's budget in `spec/ci.toml`.
