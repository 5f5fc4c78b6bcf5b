# First cells

Made by `itwire characterise --spec spec/ci.toml --out build/lib --jobs 2 --cache build/cache, then signoff run signoff/itwire.toml, then itwire report` at commit 8089b55, on 2 ngspice workers.
Signoff verdict: PASS.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group covers several side states, signoff gives the range over them, and a delay is held against the slowest state and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the first load of every slew row and the whole 5 ps row are rerun at half of every step of the step rule (ff only); energy is not gated.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise | 59.09 | 59.57 | 0.48 ps (0.80 %) | rise 9x12, fall 9x11 | 1 | 65 | 423 | 11.8 | 1013.2 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/rise/between | 23.87 | 24.29 | 0.42 ps (1.72 %) | rise 9x13, fall 9x12 | 1 | 65 | 461 | 16.3 | 1000.3 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 33.01 | 33.53 | 0.52 ps (1.55 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 16.9 | 634.4 | - | - |
| AO22x1_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/fall/between | 44.86 | 45.44 | 0.58 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 361 | 2416 | 266.2 | 995.8 | - | - |
| XOR2xp5_ASAP7_75t_R | tt | delay/A-Y@B/rise/between | 29.06 | 29.49 | 0.44 ps (1.48 %) | rise 7x7, fall 7x7, rise 7x7, fall 8x8 | 1 | 151 | 776 | 87.1 | 1055.3 | - | - |
| MAJIxp5_ASAP7_75t_R | tt | slew/B-Y@C&!A/fall/between | 79.00 | 80.72 | 1.72 ps (2.13 %) | rise 7x7, fall 8x8, rise 7x7, fall 7x7, rise 8x9, fall 9x9 | 1 | 275 | 1394 | 149.1 | 1033.7 | - | - |
| NAND2xp5_ASAP7_75t_R | tt | slew/A-Y@B/rise/between | 54.73 | 55.94 | 1.21 ps (2.17 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x11 | 1 | 125 | 656 | 31.1 | 1009.7 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/rise | 34.96 | 35.19 | 0.23 ps (0.65 %) | rise 9x11, fall 9x12 | 1 | 81 | 460 | 13.6 | 1014.6 | 0.033 | 0.0005 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/rise/between | 95.14 | 96.62 | 1.48 ps (1.53 %) | rise 9x12, fall 9x12 | 1 | 81 | 480 | 19.7 | 1002.1 | 0.054 | 0.0011 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/fall/between | 36.45 | 36.95 | 0.50 ps (1.36 %) | rise 7x8, fall 7x8 | 0 | 43 | 228 | 20.1 | 652.7 | 0.045 | 0.0005 |
| AO22x1_ASAP7_75t_R | ff | delay/A2-Y@A1&B2&!B1/rise/between | 50.83 | 51.50 | 0.67 ps (1.29 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 505 | 2728 | 367.1 | 861.0 | 0.032 | 0.0006 |
| XOR2xp5_ASAP7_75t_R | ff | slew/A-Y@B/fall/between | 37.09 | 37.83 | 0.74 ps (1.95 %) | rise 7x7, fall 7x7, rise 7x7, fall 9x9 | 1 | 207 | 956 | 119.1 | 1050.6 | 0.029 | 0.0005 |
| MAJIxp5_ASAP7_75t_R | ff | slew/B-Y@!C&A/rise/between | 68.89 | 70.57 | 1.68 ps (2.38 %) | rise 7x7, fall 8x10, rise 7x7, fall 7x7, rise 8x9, fall 9x10 | 1 | 355 | 1676 | 189.8 | 1075.4 | 0.015 | 0.0003 |
| NAND2xp5_ASAP7_75t_R | ff | slew/A-Y@B/rise/between | 33.09 | 33.91 | 0.81 ps (2.40 %) | rise 8x9, fall 8x9, rise 9x9, fall 9x10 | 1 | 155 | 700 | 36.1 | 1036.9 | 0.020 | 0.0003 |
| INVx1_ASAP7_75t_R | ss | slew/A-Y/rise/between | 100.09 | 101.52 | 1.43 ps (1.41 %) | rise 9x11, fall 9x11 | 1 | 63 | 402 | 12.9 | 774.3 | - | - |
| INVx2_ASAP7_75t_R | ss | delay/A-Y/fall/between | 88.96 | 88.57 | 0.39 ps (0.44 %) | rise 9x12, fall 9x13 | 1 | 63 | 459 | 19.8 | 657.1 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 80.34 | 81.32 | 0.98 ps (1.21 %) | rise 7x8, fall 7x8 | 0 | 29 | 200 | 21.3 | 45.1 | - | - |
| AO22x1_ASAP7_75t_R | ss | delay/B2-Y@!A1&A2&B1/fall/between | 75.04 | 76.03 | 0.99 ps (1.30 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 337 | 2392 | 329.8 | 625.6 | - | - |
| XOR2xp5_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 46.71 | 47.50 | 0.79 ps (1.66 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 113 | 692 | 101.1 | 451.4 | - | - |
| MAJIxp5_ASAP7_75t_R | ss | delay/C-Y@B&!A/rise/between | 86.35 | 88.10 | 1.74 ps (1.98 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 8x8, fall 8x8 | 1 | 229 | 1192 | 183.1 | 794.2 | - | - |
| NAND2xp5_ASAP7_75t_R | ss | slew/A-Y@B/rise/between | 58.11 | 59.27 | 1.16 ps (1.96 %) | rise 8x9, fall 7x7, rise 9x10, fall 8x9 | 1 | 104 | 557 | 32.9 | 780.7 | - | - |

| corner | kit median error |
|---|---|
| ff | 2.00 % |
| ss | 4.04 % |
| tt | 2.91 % |

The stage asked for 3438 ngspice runs (3438 run, 0 from the cache) and 19450 analyses in 1076 s, against the sample's budget in `spec/ci.toml`.

Pin capacitance check, by a second simulation: in one deck the kit's INVx1 of the flavour, under a 20 ps input ramp, drives the cell's real input (the cell's output under the 5.5 fF pin-capacitance load, its other inputs at the side state) and beside it a capacitor of the Liberty's value for that pin and edge. The error is the capacitor's driver delay against the real pin's. Liberty holds one capacitance a pin and edge, the largest over the side states, so the row of the state it came from is gated at 10 % and the other states are reported.

| cell | pin | edge | side state | gated | Liberty fF | this state fF | INVx1 into pin ps | INVx1 into capacitor ps | error |
|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R/tt | A | rise | none | yes | 0.4933 | 0.4933 | 9.830 | 10.049 | +2.23 % |
| INVx1_ASAP7_75t_R/tt | A | fall | none | yes | 0.4838 | 0.4838 | 8.906 | 9.056 | +1.68 % |
| INVx2_ASAP7_75t_R/tt | A | rise | none | yes | 1.0189 | 1.0189 | 11.972 | 12.683 | +5.94 % |
| INVx2_ASAP7_75t_R/tt | A | fall | none | yes | 0.9852 | 0.9852 | 10.895 | 11.416 | +4.79 % |
| BUFx2_ASAP7_75t_R/tt | A | rise | none | yes | 0.5055 | 0.5055 | 9.316 | 10.120 | +8.63 % |
| BUFx2_ASAP7_75t_R/tt | A | fall | none | yes | 0.4856 | 0.4856 | 8.438 | 9.066 | +7.43 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A21B20B10 | no | 0.3586 | 0.3583 | 8.940 | 9.223 | +3.17 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A21B20B10 | no | 0.3534 | 0.3527 | 8.102 | 8.310 | +2.57 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A21B20B11 | yes | 0.3586 | 0.3586 | 8.937 | 9.223 | +3.20 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A21B20B11 | yes | 0.3534 | 0.3534 | 8.102 | 8.310 | +2.58 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A21B21B10 | no | 0.3586 | 0.3573 | 8.937 | 9.223 | +3.20 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A21B21B10 | no | 0.3534 | 0.3518 | 8.102 | 8.310 | +2.57 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A11B20B10 | no | 0.3611 | 0.3568 | 8.918 | 9.240 | +3.60 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A11B20B10 | yes | 0.3779 | 0.3779 | 8.029 | 8.456 | +5.32 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A11B20B11 | yes | 0.3611 | 0.3611 | 8.914 | 9.240 | +3.65 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A11B20B11 | no | 0.3779 | 0.3746 | 8.028 | 8.456 | +5.32 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A11B21B10 | no | 0.3611 | 0.3559 | 8.914 | 9.240 | +3.65 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A11B21B10 | no | 0.3779 | 0.3698 | 8.034 | 8.456 | +5.25 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A10A20B11 | yes | 0.3833 | 0.3833 | 8.768 | 9.382 | +7.00 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A10A20B11 | yes | 0.3818 | 0.3818 | 7.912 | 8.479 | +7.16 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A10A21B11 | no | 0.3833 | 0.3753 | 8.743 | 9.382 | +7.31 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A10A21B11 | no | 0.3818 | 0.3482 | 7.916 | 8.479 | +7.11 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A11A20B11 | no | 0.3833 | 0.3829 | 8.743 | 9.382 | +7.31 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A11A20B11 | no | 0.3818 | 0.3578 | 7.904 | 8.479 | +7.27 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A10A20B21 | yes | 0.3894 | 0.3894 | 8.819 | 9.420 | +6.82 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A10A20B21 | yes | 0.3629 | 0.3629 | 8.018 | 8.367 | +4.35 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A10A21B21 | no | 0.3894 | 0.3860 | 8.801 | 9.420 | +7.03 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A10A21B21 | no | 0.3629 | 0.3363 | 8.015 | 8.367 | +4.40 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A11A20B21 | no | 0.3894 | 0.3892 | 8.801 | 9.420 | +7.03 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A11A20B21 | no | 0.3629 | 0.3429 | 8.010 | 8.367 | +4.46 % |
| XOR2xp5_ASAP7_75t_R/tt | A | rise | B0 | yes | 0.9565 | 0.9565 | 11.837 | 12.413 | +4.87 % |
| XOR2xp5_ASAP7_75t_R/tt | A | fall | B0 | yes | 0.9465 | 0.9465 | 10.614 | 11.256 | +6.05 % |
| XOR2xp5_ASAP7_75t_R/tt | A | rise | B1 | no | 0.9565 | 0.8669 | 11.862 | 12.413 | +4.65 % |
| XOR2xp5_ASAP7_75t_R/tt | A | fall | B1 | no | 0.9465 | 0.8752 | 10.575 | 11.256 | +6.44 % |
| XOR2xp5_ASAP7_75t_R/tt | B | rise | A0 | yes | 0.9534 | 0.9534 | 11.504 | 12.399 | +7.78 % |
| XOR2xp5_ASAP7_75t_R/tt | B | fall | A0 | yes | 0.8396 | 0.8396 | 9.858 | 10.793 | +9.49 % |
| XOR2xp5_ASAP7_75t_R/tt | B | rise | A1 | no | 0.9534 | 0.7062 | 11.012 | 12.399 | +12.60 % |
| XOR2xp5_ASAP7_75t_R/tt | B | fall | A1 | no | 0.8396 | 0.7498 | 10.262 | 10.793 | +5.18 % |
| MAJIxp5_ASAP7_75t_R/tt | B | rise | C0A1 | yes | 0.8610 | 0.8610 | 11.744 | 11.970 | +1.93 % |
| MAJIxp5_ASAP7_75t_R/tt | B | fall | C0A1 | no | 0.8521 | 0.8451 | 10.794 | 10.848 | +0.50 % |
| MAJIxp5_ASAP7_75t_R/tt | B | rise | C1A0 | no | 0.8610 | 0.8560 | 11.861 | 11.970 | +0.92 % |
| MAJIxp5_ASAP7_75t_R/tt | B | fall | C1A0 | yes | 0.8521 | 0.8521 | 10.645 | 10.848 | +1.91 % |
| MAJIxp5_ASAP7_75t_R/tt | C | rise | B0A1 | yes | 0.8883 | 0.8883 | 11.597 | 12.098 | +4.33 % |
| MAJIxp5_ASAP7_75t_R/tt | C | fall | B0A1 | no | 0.8819 | 0.8609 | 10.592 | 10.978 | +3.64 % |
| MAJIxp5_ASAP7_75t_R/tt | C | rise | B1A0 | no | 0.8883 | 0.8639 | 11.645 | 12.098 | +3.89 % |
| MAJIxp5_ASAP7_75t_R/tt | C | fall | B1A0 | yes | 0.8819 | 0.8819 | 10.540 | 10.978 | +4.15 % |
| MAJIxp5_ASAP7_75t_R/tt | A | rise | B0C1 | no | 0.4144 | 0.4135 | 9.604 | 9.575 | -0.30 % |
| MAJIxp5_ASAP7_75t_R/tt | A | fall | B0C1 | yes | 0.4059 | 0.4059 | 8.687 | 8.620 | -0.77 % |
| MAJIxp5_ASAP7_75t_R/tt | A | rise | B1C0 | yes | 0.4144 | 0.4144 | 9.602 | 9.575 | -0.28 % |
| MAJIxp5_ASAP7_75t_R/tt | A | fall | B1C0 | no | 0.4059 | 0.4052 | 8.688 | 8.620 | -0.79 % |
| NAND2xp5_ASAP7_75t_R/tt | A | rise | B1 | yes | 0.4245 | 0.4245 | 9.143 | 9.638 | +5.42 % |
| NAND2xp5_ASAP7_75t_R/tt | A | fall | B1 | yes | 0.3919 | 0.3919 | 8.569 | 8.538 | -0.36 % |
| NAND2xp5_ASAP7_75t_R/tt | B | rise | A1 | yes | 0.3566 | 0.3566 | 9.172 | 9.211 | +0.42 % |
| NAND2xp5_ASAP7_75t_R/tt | B | fall | A1 | yes | 0.3878 | 0.3878 | 8.489 | 8.514 | +0.30 % |
