# First cells

Made by `itwire characterise --spec spec/ci.toml --out build/lib --jobs 2 --cache build/cache, then signoff run signoff/itwire.toml, then itwire report` at commit 0e96745, on 2 ngspice workers.
Signoff verdict: PASS.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Where a group covers several side states, signoff gives the range over them, and a delay is held against the slowest state and a slew against the nearest figure of the range. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the first load of every slew row and the whole 5 ps row are rerun at half of every step of the step rule (ff only); energy is not gated.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise/between | 32.86 | 33.43 | 0.57 ps (1.70 %) | rise 8x10, fall 8x10 | 1 | 61 | 322 | 8.3 | 842.9 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/fall/between | 25.30 | 26.14 | 0.84 ps (3.20 %) | rise 8x11, fall 8x10 | 1 | 61 | 341 | 14.6 | 848.0 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 32.37 | 32.85 | 0.48 ps (1.45 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 15.2 | 36.3 | - | - |
| AO22x1_ASAP7_75t_R | tt | delay/B2-Y@!A1&!A2&B1/fall/between | 42.81 | 43.33 | 0.52 ps (1.20 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 269.3 | 839.4 | - | - |
| XOR2xp5_ASAP7_75t_R | tt | delay/A-Y@!B/fall/between | 43.81 | 44.27 | 0.46 ps (1.04 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 70.0 | 134.5 | - | - |
| MAJIxp5_ASAP7_75t_R | tt | slew/A-Y@!B&C/rise/between | 52.97 | 53.99 | 1.03 ps (1.91 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 205 | 1076 | 121.6 | 304.7 | - | - |
| NAND2xp5_ASAP7_75t_R | tt | slew/A-Y@B/rise/between | 56.36 | 57.87 | 1.52 ps (2.62 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 99 | 455 | 19.4 | 857.4 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/fall/between | 21.91 | 22.44 | 0.53 ps (2.36 %) | rise 8x10, fall 8x10 | 1 | 77 | 356 | 10.8 | 925.5 | 0.028 | 0.0003 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/fall/between | 34.67 | 35.21 | 0.54 ps (1.52 %) | rise 8x10, fall 8x10 | 1 | 77 | 356 | 15.6 | 926.9 | 0.039 | 0.0005 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/rise/between | 48.71 | 49.31 | 0.60 ps (1.21 %) | rise 7x8, fall 7x8 | 0 | 45 | 230 | 16.8 | 844.9 | 0.038 | 0.0006 |
| AO22x1_ASAP7_75t_R | ff | delay/A2-Y@A1&B2&!B1/rise/between | 48.02 | 48.63 | 0.62 ps (1.27 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 609 | 2832 | 342.6 | 924.5 | 0.032 | 0.0007 |
| XOR2xp5_ASAP7_75t_R | ff | slew/A-Y@B/fall/between | 32.73 | 33.26 | 0.52 ps (1.58 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 177 | 804 | 100.3 | 867.4 | 0.025 | 0.0006 |
| MAJIxp5_ASAP7_75t_R | ff | delay/B-Y/fall/between | 64.56 | 65.92 | 1.36 ps (2.06 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 289 | 1232 | 138.4 | 886.7 | 0.013 | 0.0003 |
| NAND2xp5_ASAP7_75t_R | ff | slew/B-Y@A/rise/between | 30.09 | 30.87 | 0.78 ps (2.53 %) | rise 7x7, fall 8x8, rise 7x7, fall 8x9 | 1 | 129 | 512 | 27.6 | 930.0 | 0.019 | 0.0002 |
| INVx1_ASAP7_75t_R | ss | delay/A-Y/rise/between | 53.62 | 54.36 | 0.74 ps (1.36 %) | rise 8x10, fall 7x8 | 1 | 46 | 262 | 8.2 | 851.5 | - | - |
| INVx2_ASAP7_75t_R | ss | delay/A-Y/fall/between | 62.47 | 63.74 | 1.26 ps (1.98 %) | rise 9x12, fall 8x10 | 1 | 63 | 382 | 15.0 | 855.3 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 75.75 | 76.69 | 0.94 ps (1.23 %) | rise 7x8, fall 7x8 | 0 | 31 | 202 | 15.6 | 88.4 | - | - |
| AO22x1_ASAP7_75t_R | ss | slew/B2-Y@!A1&!A2&B1/rise/between | 23.07 | 23.50 | 0.43 ps (1.85 %) | rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8, rise 7x8, fall 7x8 | 0 | 441 | 2496 | 320.9 | 708.9 | - | - |
| XOR2xp5_ASAP7_75t_R | ss | delay/B-Y@A/rise/between | 45.33 | 45.98 | 0.65 ps (1.41 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 121 | 700 | 100.5 | 234.8 | - | - |
| MAJIxp5_ASAP7_75t_R | ss | delay/A-Y@!B&C/rise/between | 63.84 | 65.14 | 1.30 ps (2.00 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 205 | 1076 | 136.2 | 421.4 | - | - |
| NAND2xp5_ASAP7_75t_R | ss | slew/A-Y@B/rise/between | 59.33 | 60.99 | 1.66 ps (2.73 %) | rise 7x7, fall 7x7, rise 7x7, fall 7x7 | 0 | 69 | 360 | 21.4 | 244.9 | - | - |

| corner | kit median error |
|---|---|
| ff | 2.20 % |
| ss | 4.39 % |
| tt | 3.11 % |

The stage asked for 3398 ngspice runs (3398 run, 0 from the cache) and 17392 analyses in 930 s, against the sample's budget in `spec/ci.toml`.

Pin capacitance check, by a second simulation: in one deck the kit's INVx1 of the flavour, under a 20 ps input ramp, drives the cell's real input (the cell's output under the 5.5 fF pin-capacitance load, its other inputs in one side state, whether or not it passes the pin) and beside it a capacitor of the value that OpenSTA times the pin and edge with, the ends of its capacitance range. The error is the capacitor's driver delay against the real pin's, and every row is gated at 10 %. This state's figure is its charge up to the pin's 50 % crossing over half the swing, and the timed value is the mean of those figures over the states, moved where the mean left a state past the bound to the nearest value that holds every state within 9.5 %.

| cell | pin | edge | side state | passes the pin | timed fF | this state fF | INVx1 into pin ps | INVx1 into capacitor ps | error |
|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R/tt | A | rise | none | yes | 0.4594 | 0.4594 | 9.830 | 9.850 | +0.20 % |
| INVx1_ASAP7_75t_R/tt | A | fall | none | yes | 0.4604 | 0.4604 | 8.906 | 8.928 | +0.25 % |
| INVx2_ASAP7_75t_R/tt | A | rise | none | yes | 0.8742 | 0.8742 | 11.972 | 12.032 | +0.50 % |
| INVx2_ASAP7_75t_R/tt | A | fall | none | yes | 0.8774 | 0.8774 | 10.895 | 10.959 | +0.58 % |
| BUFx2_ASAP7_75t_R/tt | A | rise | none | yes | 0.3857 | 0.3857 | 9.316 | 9.396 | +0.87 % |
| BUFx2_ASAP7_75t_R/tt | A | fall | none | yes | 0.3882 | 0.3882 | 8.438 | 8.516 | +0.92 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A20B20B10 | no | 0.3272 | 0.3255 | 8.940 | 9.017 | +0.85 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A20B20B11 | no | 0.3272 | 0.3255 | 8.940 | 9.017 | +0.86 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A20B21B10 | no | 0.3272 | 0.3255 | 8.940 | 9.017 | +0.86 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A20B21B11 | no | 0.3272 | 0.3249 | 8.937 | 9.017 | +0.89 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A21B20B10 | yes | 0.3272 | 0.3298 | 8.940 | 9.017 | +0.86 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A21B20B11 | yes | 0.3272 | 0.3297 | 8.937 | 9.017 | +0.89 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A21B21B10 | yes | 0.3272 | 0.3297 | 8.937 | 9.017 | +0.89 % |
| AO22x1_ASAP7_75t_R/tt | A1 | rise | A21B21B11 | no | 0.3272 | 0.3273 | 8.980 | 9.017 | +0.40 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A20B20B10 | no | 0.3279 | 0.3283 | 8.128 | 8.154 | +0.32 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A20B20B11 | no | 0.3279 | 0.3283 | 8.127 | 8.154 | +0.34 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A20B21B10 | no | 0.3279 | 0.3283 | 8.127 | 8.154 | +0.34 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A20B21B11 | no | 0.3279 | 0.3282 | 8.124 | 8.154 | +0.37 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A21B20B10 | yes | 0.3279 | 0.3285 | 8.102 | 8.154 | +0.65 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A21B20B11 | yes | 0.3279 | 0.3284 | 8.102 | 8.154 | +0.65 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A21B21B10 | yes | 0.3279 | 0.3285 | 8.102 | 8.154 | +0.64 % |
| AO22x1_ASAP7_75t_R/tt | A1 | fall | A21B21B11 | no | 0.3279 | 0.3248 | 8.095 | 8.154 | +0.73 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A10B20B10 | no | 0.3147 | 0.3064 | 8.849 | 8.933 | +0.95 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A10B20B11 | no | 0.3147 | 0.3062 | 8.847 | 8.933 | +0.97 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A10B21B10 | no | 0.3147 | 0.3062 | 8.847 | 8.933 | +0.97 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A10B21B11 | no | 0.3147 | 0.3174 | 8.882 | 8.933 | +0.57 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A11B20B10 | yes | 0.3147 | 0.3197 | 8.918 | 8.933 | +0.16 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A11B20B11 | yes | 0.3147 | 0.3195 | 8.914 | 8.933 | +0.21 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A11B21B10 | yes | 0.3147 | 0.3195 | 8.914 | 8.933 | +0.21 % |
| AO22x1_ASAP7_75t_R/tt | A2 | rise | A11B21B11 | no | 0.3147 | 0.3227 | 8.936 | 8.933 | -0.04 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A10B20B10 | no | 0.2915 | 0.2416 | 7.572 | 7.925 | +4.66 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A10B20B11 | no | 0.2915 | 0.2414 | 7.570 | 7.925 | +4.68 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A10B21B10 | no | 0.2915 | 0.2414 | 7.570 | 7.925 | +4.68 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A10B21B11 | no | 0.2915 | 0.3209 | 8.025 | 7.925 | -1.25 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A11B20B10 | yes | 0.2915 | 0.3221 | 8.029 | 7.925 | -1.30 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A11B20B11 | yes | 0.2915 | 0.3220 | 8.028 | 7.925 | -1.29 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A11B21B10 | yes | 0.2915 | 0.3221 | 8.034 | 7.925 | -1.36 % |
| AO22x1_ASAP7_75t_R/tt | A2 | fall | A11B21B11 | no | 0.2915 | 0.3201 | 8.042 | 7.925 | -1.46 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A10A20B10 | no | 0.2799 | 0.2924 | 8.698 | 8.694 | -0.04 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A10A20B11 | yes | 0.2799 | 0.3058 | 8.768 | 8.694 | -0.84 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A10A21B10 | no | 0.2799 | 0.2899 | 8.662 | 8.694 | +0.38 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A10A21B11 | yes | 0.2799 | 0.3040 | 8.743 | 8.694 | -0.55 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A11A20B10 | no | 0.2799 | 0.2898 | 8.662 | 8.694 | +0.38 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A11A20B11 | yes | 0.2799 | 0.3040 | 8.743 | 8.694 | -0.55 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A11A21B10 | no | 0.2799 | 0.2226 | 8.190 | 8.694 | +6.16 % |
| AO22x1_ASAP7_75t_R/tt | B2 | rise | A11A21B11 | no | 0.2799 | 0.2304 | 8.286 | 8.694 | +4.93 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A10A20B10 | no | 0.2733 | 0.2279 | 7.437 | 7.809 | +4.99 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A10A20B11 | yes | 0.2733 | 0.3074 | 7.912 | 7.809 | -1.31 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A10A21B10 | no | 0.2733 | 0.2260 | 7.420 | 7.809 | +5.24 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A10A21B11 | yes | 0.2733 | 0.3059 | 7.916 | 7.809 | -1.36 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A11A20B10 | no | 0.2733 | 0.2260 | 7.420 | 7.809 | +5.24 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A11A20B11 | yes | 0.2733 | 0.3062 | 7.904 | 7.809 | -1.20 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A11A21B10 | no | 0.2733 | 0.2908 | 7.792 | 7.809 | +0.22 % |
| AO22x1_ASAP7_75t_R/tt | B2 | fall | A11A21B11 | no | 0.2733 | 0.2958 | 7.885 | 7.809 | -0.97 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A10A20B20 | no | 0.2946 | 0.3137 | 8.823 | 8.796 | -0.30 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A10A20B21 | yes | 0.2946 | 0.3168 | 8.819 | 8.796 | -0.25 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A10A21B20 | no | 0.2946 | 0.3122 | 8.800 | 8.796 | -0.04 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A10A21B21 | yes | 0.2946 | 0.3155 | 8.801 | 8.796 | -0.05 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A11A20B20 | no | 0.2946 | 0.3122 | 8.800 | 8.796 | -0.04 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A11A20B21 | yes | 0.2946 | 0.3155 | 8.801 | 8.796 | -0.05 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A11A21B20 | no | 0.2946 | 0.2339 | 8.291 | 8.796 | +6.09 % |
| AO22x1_ASAP7_75t_R/tt | B1 | rise | A11A21B21 | no | 0.2946 | 0.2367 | 8.356 | 8.796 | +5.27 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A10A20B20 | no | 0.3119 | 0.3168 | 8.031 | 8.053 | +0.28 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A10A20B21 | yes | 0.3119 | 0.3150 | 8.018 | 8.053 | +0.44 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A10A21B20 | no | 0.3119 | 0.3157 | 8.021 | 8.053 | +0.40 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A10A21B21 | yes | 0.3119 | 0.3137 | 8.015 | 8.053 | +0.48 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A11A20B20 | no | 0.3119 | 0.3157 | 8.021 | 8.053 | +0.40 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A11A20B21 | yes | 0.3119 | 0.3138 | 8.010 | 8.053 | +0.54 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A11A21B20 | no | 0.3119 | 0.3020 | 7.952 | 8.053 | +1.28 % |
| AO22x1_ASAP7_75t_R/tt | B1 | fall | A11A21B21 | no | 0.3119 | 0.3022 | 7.963 | 8.053 | +1.14 % |
| XOR2xp5_ASAP7_75t_R/tt | A | rise | B0 | yes | 0.8634 | 0.8586 | 11.837 | 11.981 | +1.22 % |
| XOR2xp5_ASAP7_75t_R/tt | A | rise | B1 | yes | 0.8634 | 0.8682 | 11.862 | 11.981 | +1.00 % |
| XOR2xp5_ASAP7_75t_R/tt | A | fall | B0 | yes | 0.8284 | 0.8321 | 10.614 | 10.744 | +1.23 % |
| XOR2xp5_ASAP7_75t_R/tt | A | fall | B1 | yes | 0.8284 | 0.8247 | 10.575 | 10.744 | +1.60 % |
| XOR2xp5_ASAP7_75t_R/tt | B | rise | A0 | yes | 0.7487 | 0.8115 | 11.504 | 11.424 | -0.70 % |
| XOR2xp5_ASAP7_75t_R/tt | B | rise | A1 | yes | 0.7487 | 0.6859 | 11.012 | 11.424 | +3.74 % |
| XOR2xp5_ASAP7_75t_R/tt | B | fall | A0 | yes | 0.7126 | 0.6680 | 9.858 | 10.214 | +3.61 % |
| XOR2xp5_ASAP7_75t_R/tt | B | fall | A1 | yes | 0.7126 | 0.7573 | 10.262 | 10.214 | -0.47 % |
| MAJIxp5_ASAP7_75t_R/tt | B | rise | C0A0 | no | 0.8121 | 0.8275 | 11.739 | 11.736 | -0.03 % |
| MAJIxp5_ASAP7_75t_R/tt | B | rise | C0A1 | yes | 0.8121 | 0.8305 | 11.744 | 11.736 | -0.07 % |
| MAJIxp5_ASAP7_75t_R/tt | B | rise | C1A0 | yes | 0.8121 | 0.8557 | 11.861 | 11.736 | -1.05 % |
| MAJIxp5_ASAP7_75t_R/tt | B | rise | C1A1 | no | 0.8121 | 0.7350 | 11.285 | 11.736 | +4.00 % |
| MAJIxp5_ASAP7_75t_R/tt | B | fall | C0A0 | no | 0.8114 | 0.7424 | 10.287 | 10.667 | +3.69 % |
| MAJIxp5_ASAP7_75t_R/tt | B | fall | C0A1 | yes | 0.8114 | 0.8594 | 10.794 | 10.667 | -1.17 % |
| MAJIxp5_ASAP7_75t_R/tt | B | fall | C1A0 | yes | 0.8114 | 0.8247 | 10.645 | 10.667 | +0.21 % |
| MAJIxp5_ASAP7_75t_R/tt | B | fall | C1A1 | no | 0.8114 | 0.8189 | 10.633 | 10.667 | +0.32 % |
| MAJIxp5_ASAP7_75t_R/tt | C | rise | B0A0 | no | 0.8172 | 0.8070 | 11.596 | 11.761 | +1.42 % |
| MAJIxp5_ASAP7_75t_R/tt | C | rise | B0A1 | yes | 0.8172 | 0.8107 | 11.597 | 11.761 | +1.41 % |
| MAJIxp5_ASAP7_75t_R/tt | C | rise | B1A0 | yes | 0.8172 | 0.8243 | 11.645 | 11.761 | +0.99 % |
| MAJIxp5_ASAP7_75t_R/tt | C | rise | B1A1 | no | 0.8172 | 0.8266 | 11.714 | 11.761 | +0.40 % |
| MAJIxp5_ASAP7_75t_R/tt | C | fall | B0A0 | no | 0.8189 | 0.8295 | 10.667 | 10.701 | +0.33 % |
| MAJIxp5_ASAP7_75t_R/tt | C | fall | B0A1 | yes | 0.8189 | 0.8286 | 10.592 | 10.701 | +1.03 % |
| MAJIxp5_ASAP7_75t_R/tt | C | fall | B1A0 | yes | 0.8189 | 0.8117 | 10.540 | 10.701 | +1.53 % |
| MAJIxp5_ASAP7_75t_R/tt | C | fall | B1A1 | no | 0.8189 | 0.8058 | 10.532 | 10.701 | +1.61 % |
| MAJIxp5_ASAP7_75t_R/tt | A | rise | B0C0 | no | 0.3937 | 0.4109 | 9.520 | 9.447 | -0.77 % |
| MAJIxp5_ASAP7_75t_R/tt | A | rise | B0C1 | yes | 0.3937 | 0.4275 | 9.604 | 9.447 | -1.64 % |
| MAJIxp5_ASAP7_75t_R/tt | A | rise | B1C0 | yes | 0.3937 | 0.4274 | 9.602 | 9.447 | -1.62 % |
| MAJIxp5_ASAP7_75t_R/tt | A | rise | B1C1 | no | 0.3937 | 0.3092 | 8.877 | 9.447 | +6.42 % |
| MAJIxp5_ASAP7_75t_R/tt | A | fall | B0C0 | no | 0.3940 | 0.3146 | 8.043 | 8.550 | +6.30 % |
| MAJIxp5_ASAP7_75t_R/tt | A | fall | B0C1 | yes | 0.3940 | 0.4272 | 8.687 | 8.550 | -1.57 % |
| MAJIxp5_ASAP7_75t_R/tt | A | fall | B1C0 | yes | 0.3940 | 0.4273 | 8.688 | 8.550 | -1.59 % |
| MAJIxp5_ASAP7_75t_R/tt | A | fall | B1C1 | no | 0.3940 | 0.4068 | 8.597 | 8.550 | -0.55 % |
| NAND2xp5_ASAP7_75t_R/tt | A | rise | B0 | no | 0.3622 | 0.3590 | 9.133 | 9.247 | +1.25 % |
| NAND2xp5_ASAP7_75t_R/tt | A | rise | B1 | yes | 0.3622 | 0.3655 | 9.143 | 9.247 | +1.14 % |
| NAND2xp5_ASAP7_75t_R/tt | A | fall | B0 | no | 0.4015 | 0.4024 | 8.553 | 8.594 | +0.48 % |
| NAND2xp5_ASAP7_75t_R/tt | A | fall | B1 | yes | 0.4015 | 0.4006 | 8.569 | 8.594 | +0.29 % |
| NAND2xp5_ASAP7_75t_R/tt | B | rise | A0 | no | 0.3400 | 0.3261 | 8.996 | 9.101 | +1.17 % |
| NAND2xp5_ASAP7_75t_R/tt | B | rise | A1 | yes | 0.3400 | 0.3539 | 9.172 | 9.101 | -0.78 % |
| NAND2xp5_ASAP7_75t_R/tt | B | fall | A0 | no | 0.3250 | 0.2614 | 7.722 | 8.136 | +5.36 % |
| NAND2xp5_ASAP7_75t_R/tt | B | fall | A1 | yes | 0.3250 | 0.3886 | 8.489 | 8.136 | -4.15 % |
| INVx1_ASAP7_75t_R/ff | A | rise | none | yes | 0.5167 | 0.5167 | 7.683 | 7.716 | +0.42 % |
| INVx1_ASAP7_75t_R/ff | A | fall | none | yes | 0.5196 | 0.5196 | 6.857 | 6.889 | +0.47 % |
| INVx2_ASAP7_75t_R/ff | A | rise | none | yes | 0.9928 | 0.9928 | 9.586 | 9.674 | +0.91 % |
| INVx2_ASAP7_75t_R/ff | A | fall | none | yes | 0.9980 | 0.9980 | 8.705 | 8.788 | +0.95 % |
| BUFx2_ASAP7_75t_R/ff | A | rise | none | yes | 0.4288 | 0.4288 | 7.200 | 7.294 | +1.30 % |
| BUFx2_ASAP7_75t_R/ff | A | fall | none | yes | 0.4306 | 0.4306 | 6.394 | 6.476 | +1.28 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A20B20B10 | no | 0.3732 | 0.3691 | 6.908 | 7.011 | +1.49 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A20B20B11 | no | 0.3732 | 0.3691 | 6.908 | 7.011 | +1.50 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A20B21B10 | no | 0.3732 | 0.3691 | 6.908 | 7.011 | +1.50 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A20B21B11 | no | 0.3732 | 0.3674 | 6.905 | 7.011 | +1.53 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A21B20B10 | yes | 0.3732 | 0.3816 | 6.912 | 7.011 | +1.44 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A21B20B11 | yes | 0.3732 | 0.3815 | 6.910 | 7.011 | +1.47 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A21B21B10 | yes | 0.3732 | 0.3815 | 6.910 | 7.011 | +1.47 % |
| AO22x1_ASAP7_75t_R/ff | A1 | rise | A21B21B11 | no | 0.3732 | 0.3661 | 6.937 | 7.011 | +1.07 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A20B20B10 | no | 0.3692 | 0.3673 | 6.138 | 6.177 | +0.63 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A20B20B11 | no | 0.3692 | 0.3673 | 6.138 | 6.177 | +0.65 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A20B21B10 | no | 0.3692 | 0.3673 | 6.138 | 6.177 | +0.65 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A20B21B11 | no | 0.3692 | 0.3673 | 6.135 | 6.177 | +0.69 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A21B20B10 | yes | 0.3692 | 0.3730 | 6.117 | 6.177 | +0.99 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A21B20B11 | yes | 0.3692 | 0.3729 | 6.116 | 6.177 | +0.99 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A21B21B10 | yes | 0.3692 | 0.3729 | 6.117 | 6.177 | +0.98 % |
| AO22x1_ASAP7_75t_R/ff | A1 | fall | A21B21B11 | no | 0.3692 | 0.3656 | 6.105 | 6.177 | +1.18 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A10B20B10 | no | 0.3516 | 0.3394 | 6.807 | 6.899 | +1.35 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A10B20B11 | no | 0.3516 | 0.3393 | 6.805 | 6.899 | +1.38 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A10B21B10 | no | 0.3516 | 0.3393 | 6.805 | 6.899 | +1.38 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A10B21B11 | no | 0.3516 | 0.3592 | 6.852 | 6.899 | +0.68 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A11B20B10 | yes | 0.3516 | 0.3580 | 6.875 | 6.899 | +0.35 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A11B20B11 | yes | 0.3516 | 0.3580 | 6.871 | 6.899 | +0.41 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A11B21B10 | yes | 0.3516 | 0.3580 | 6.871 | 6.899 | +0.41 % |
| AO22x1_ASAP7_75t_R/ff | A2 | rise | A11B21B11 | no | 0.3516 | 0.3615 | 6.899 | 6.899 | -0.00 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A10B20B10 | no | 0.3216 | 0.2510 | 5.534 | 5.933 | +7.21 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A10B20B11 | no | 0.3216 | 0.2509 | 5.532 | 5.933 | +7.25 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A10B21B10 | no | 0.3216 | 0.2509 | 5.532 | 5.933 | +7.25 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A10B21B11 | no | 0.3216 | 0.3595 | 6.036 | 5.933 | -1.72 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A11B20B10 | yes | 0.3216 | 0.3666 | 6.048 | 5.933 | -1.90 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A11B20B11 | yes | 0.3216 | 0.3664 | 6.047 | 5.933 | -1.90 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A11B21B10 | yes | 0.3216 | 0.3665 | 6.053 | 5.933 | -1.99 % |
| AO22x1_ASAP7_75t_R/ff | A2 | fall | A11B21B11 | no | 0.3216 | 0.3608 | 6.057 | 5.933 | -2.05 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A10A20B10 | no | 0.3109 | 0.3258 | 6.683 | 6.681 | -0.03 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A10A20B11 | yes | 0.3109 | 0.3466 | 6.755 | 6.681 | -1.09 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A10A21B10 | no | 0.3109 | 0.3234 | 6.649 | 6.681 | +0.47 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A10A21B11 | yes | 0.3109 | 0.3451 | 6.730 | 6.681 | -0.73 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A11A20B10 | no | 0.3109 | 0.3234 | 6.649 | 6.681 | +0.47 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A11A20B11 | yes | 0.3109 | 0.3451 | 6.730 | 6.681 | -0.73 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A11A21B10 | no | 0.3109 | 0.2364 | 6.153 | 6.681 | +8.59 % |
| AO22x1_ASAP7_75t_R/ff | B2 | rise | A11A21B11 | no | 0.3109 | 0.2413 | 6.240 | 6.681 | +7.06 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A10A20B10 | no | 0.3008 | 0.2376 | 5.422 | 5.825 | +7.44 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A10A20B11 | yes | 0.3008 | 0.3489 | 5.947 | 5.825 | -2.05 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A10A21B10 | no | 0.3008 | 0.2359 | 5.406 | 5.825 | +7.77 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A10A21B11 | yes | 0.3008 | 0.3461 | 5.949 | 5.825 | -2.08 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A11A20B10 | no | 0.3008 | 0.2359 | 5.406 | 5.825 | +7.77 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A11A20B11 | yes | 0.3008 | 0.3467 | 5.937 | 5.825 | -1.89 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A11A21B10 | no | 0.3008 | 0.3251 | 5.818 | 5.825 | +0.13 % |
| AO22x1_ASAP7_75t_R/ff | B2 | fall | A11A21B11 | no | 0.3008 | 0.3305 | 5.911 | 5.825 | -1.44 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A10A20B20 | no | 0.3340 | 0.3576 | 6.812 | 6.806 | -0.09 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A10A20B21 | yes | 0.3340 | 0.3695 | 6.813 | 6.806 | -0.10 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A10A21B20 | no | 0.3340 | 0.3560 | 6.790 | 6.806 | +0.24 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A10A21B21 | yes | 0.3340 | 0.3682 | 6.795 | 6.806 | +0.16 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A11A20B20 | no | 0.3340 | 0.3560 | 6.790 | 6.806 | +0.24 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A11A20B21 | yes | 0.3340 | 0.3682 | 6.795 | 6.806 | +0.16 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A11A21B20 | no | 0.3340 | 0.2485 | 6.247 | 6.806 | +8.95 % |
| AO22x1_ASAP7_75t_R/ff | B1 | rise | A11A21B21 | no | 0.3340 | 0.2476 | 6.300 | 6.806 | +8.03 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A10A20B20 | no | 0.3501 | 0.3560 | 6.059 | 6.080 | +0.35 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A10A20B21 | yes | 0.3501 | 0.3551 | 6.044 | 6.080 | +0.59 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A10A21B20 | no | 0.3501 | 0.3550 | 6.049 | 6.080 | +0.50 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A10A21B21 | yes | 0.3501 | 0.3529 | 6.038 | 6.080 | +0.68 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A11A20B20 | no | 0.3501 | 0.3550 | 6.049 | 6.080 | +0.50 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A11A20B21 | yes | 0.3501 | 0.3532 | 6.035 | 6.080 | +0.75 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A11A21B20 | no | 0.3501 | 0.3368 | 5.971 | 6.080 | +1.82 % |
| AO22x1_ASAP7_75t_R/ff | B1 | fall | A11A21B21 | no | 0.3501 | 0.3370 | 5.981 | 6.080 | +1.65 % |
| XOR2xp5_ASAP7_75t_R/ff | A | rise | B0 | yes | 0.9895 | 0.9796 | 9.484 | 9.662 | +1.87 % |
| XOR2xp5_ASAP7_75t_R/ff | A | rise | B1 | yes | 0.9895 | 0.9994 | 9.514 | 9.662 | +1.55 % |
| XOR2xp5_ASAP7_75t_R/ff | A | fall | B0 | yes | 0.9473 | 0.9514 | 8.432 | 8.605 | +2.05 % |
| XOR2xp5_ASAP7_75t_R/ff | A | fall | B1 | yes | 0.9473 | 0.9431 | 8.392 | 8.605 | +2.54 % |
| XOR2xp5_ASAP7_75t_R/ff | B | rise | A0 | yes | 0.8436 | 0.9361 | 9.198 | 9.107 | -0.99 % |
| XOR2xp5_ASAP7_75t_R/ff | B | rise | A1 | yes | 0.8436 | 0.7511 | 8.640 | 9.107 | +5.40 % |
| XOR2xp5_ASAP7_75t_R/ff | B | fall | A0 | yes | 0.7934 | 0.7267 | 7.622 | 8.029 | +5.34 % |
| XOR2xp5_ASAP7_75t_R/ff | B | fall | A1 | yes | 0.7934 | 0.8601 | 8.089 | 8.029 | -0.74 % |
| MAJIxp5_ASAP7_75t_R/ff | B | rise | C0A0 | no | 0.9162 | 0.9403 | 9.382 | 9.387 | +0.05 % |
| MAJIxp5_ASAP7_75t_R/ff | B | rise | C0A1 | yes | 0.9162 | 0.9481 | 9.389 | 9.387 | -0.02 % |
| MAJIxp5_ASAP7_75t_R/ff | B | rise | C1A0 | yes | 0.9162 | 0.9672 | 9.485 | 9.387 | -1.03 % |
| MAJIxp5_ASAP7_75t_R/ff | B | rise | C1A1 | no | 0.9162 | 0.8090 | 8.905 | 9.387 | +5.41 % |
| MAJIxp5_ASAP7_75t_R/ff | B | fall | C0A0 | no | 0.9159 | 0.8151 | 8.049 | 8.490 | +5.48 % |
| MAJIxp5_ASAP7_75t_R/ff | B | fall | C0A1 | yes | 0.9159 | 0.9738 | 8.606 | 8.490 | -1.34 % |
| MAJIxp5_ASAP7_75t_R/ff | B | fall | C1A0 | yes | 0.9159 | 0.9432 | 8.477 | 8.490 | +0.15 % |
| MAJIxp5_ASAP7_75t_R/ff | B | fall | C1A1 | no | 0.9159 | 0.9314 | 8.459 | 8.490 | +0.37 % |
| MAJIxp5_ASAP7_75t_R/ff | C | rise | B0A0 | no | 0.9502 | 0.9408 | 9.313 | 9.515 | +2.18 % |
| MAJIxp5_ASAP7_75t_R/ff | C | rise | B0A1 | yes | 0.9502 | 0.9500 | 9.318 | 9.515 | +2.12 % |
| MAJIxp5_ASAP7_75t_R/ff | C | rise | B1A0 | yes | 0.9502 | 0.9663 | 9.367 | 9.515 | +1.59 % |
| MAJIxp5_ASAP7_75t_R/ff | C | rise | B1A1 | no | 0.9502 | 0.9437 | 9.407 | 9.515 | +1.15 % |
| MAJIxp5_ASAP7_75t_R/ff | C | fall | B0A0 | no | 0.9465 | 0.9472 | 8.529 | 8.602 | +0.86 % |
| MAJIxp5_ASAP7_75t_R/ff | C | fall | B0A1 | yes | 0.9465 | 0.9637 | 8.477 | 8.602 | +1.47 % |
| MAJIxp5_ASAP7_75t_R/ff | C | fall | B1A0 | yes | 0.9465 | 0.9433 | 8.421 | 8.602 | +2.15 % |
| MAJIxp5_ASAP7_75t_R/ff | C | fall | B1A1 | no | 0.9465 | 0.9317 | 8.407 | 8.602 | +2.33 % |
| MAJIxp5_ASAP7_75t_R/ff | A | rise | B0C0 | no | 0.4367 | 0.4603 | 7.410 | 7.333 | -1.04 % |
| MAJIxp5_ASAP7_75t_R/ff | A | rise | B0C1 | yes | 0.4367 | 0.4808 | 7.487 | 7.333 | -2.07 % |
| MAJIxp5_ASAP7_75t_R/ff | A | rise | B1C0 | yes | 0.4367 | 0.4807 | 7.485 | 7.333 | -2.04 % |
| MAJIxp5_ASAP7_75t_R/ff | A | rise | B1C1 | no | 0.4367 | 0.3249 | 6.739 | 7.333 | +8.81 % |
| MAJIxp5_ASAP7_75t_R/ff | A | fall | B0C0 | no | 0.4384 | 0.3287 | 5.945 | 6.513 | +9.56 % |
| MAJIxp5_ASAP7_75t_R/ff | A | fall | B0C1 | yes | 0.4384 | 0.4832 | 6.662 | 6.513 | -2.24 % |
| MAJIxp5_ASAP7_75t_R/ff | A | fall | B1C0 | yes | 0.4384 | 0.4832 | 6.664 | 6.513 | -2.27 % |
| MAJIxp5_ASAP7_75t_R/ff | A | fall | B1C1 | no | 0.4384 | 0.4584 | 6.573 | 6.513 | -0.92 % |
| NAND2xp5_ASAP7_75t_R/ff | A | rise | B0 | no | 0.4238 | 0.4138 | 7.080 | 7.269 | +2.67 % |
| NAND2xp5_ASAP7_75t_R/ff | A | rise | B1 | yes | 0.4238 | 0.4339 | 7.096 | 7.269 | +2.44 % |
| NAND2xp5_ASAP7_75t_R/ff | A | fall | B0 | no | 0.4567 | 0.4577 | 6.560 | 6.600 | +0.61 % |
| NAND2xp5_ASAP7_75t_R/ff | A | fall | B1 | yes | 0.4567 | 0.4556 | 6.568 | 6.600 | +0.48 % |
| NAND2xp5_ASAP7_75t_R/ff | B | rise | A0 | no | 0.3764 | 0.3602 | 6.925 | 7.028 | +1.48 % |
| NAND2xp5_ASAP7_75t_R/ff | B | rise | A1 | yes | 0.3764 | 0.3927 | 7.083 | 7.028 | -0.77 % |
| NAND2xp5_ASAP7_75t_R/ff | B | fall | A0 | no | 0.3576 | 0.2718 | 5.661 | 6.118 | +8.07 % |
| NAND2xp5_ASAP7_75t_R/ff | B | fall | A1 | yes | 0.3576 | 0.4433 | 6.496 | 6.118 | -5.82 % |
| INVx1_ASAP7_75t_R/ss | A | rise | none | yes | 0.4232 | 0.4232 | 12.399 | 12.411 | +0.10 % |
| INVx1_ASAP7_75t_R/ss | A | fall | none | yes | 0.4225 | 0.4225 | 11.404 | 11.422 | +0.16 % |
| INVx2_ASAP7_75t_R/ss | A | rise | none | yes | 0.8000 | 0.8000 | 14.988 | 15.036 | +0.32 % |
| INVx2_ASAP7_75t_R/ss | A | fall | none | yes | 0.8009 | 0.8009 | 13.598 | 13.656 | +0.43 % |
| BUFx2_ASAP7_75t_R/ss | A | rise | none | yes | 0.3584 | 0.3584 | 11.807 | 11.886 | +0.68 % |
| BUFx2_ASAP7_75t_R/ss | A | fall | none | yes | 0.3613 | 0.3613 | 10.909 | 10.994 | +0.78 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A20B20B10 | no | 0.3008 | 0.2996 | 11.325 | 11.395 | +0.62 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A20B20B11 | no | 0.3008 | 0.2997 | 11.324 | 11.395 | +0.62 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A20B21B10 | no | 0.3008 | 0.2997 | 11.324 | 11.395 | +0.62 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A20B21B11 | no | 0.3008 | 0.2992 | 11.320 | 11.395 | +0.66 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A21B20B10 | yes | 0.3008 | 0.3020 | 11.323 | 11.395 | +0.64 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A21B20B11 | yes | 0.3008 | 0.3019 | 11.319 | 11.395 | +0.67 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A21B21B10 | yes | 0.3008 | 0.3019 | 11.319 | 11.395 | +0.67 % |
| AO22x1_ASAP7_75t_R/ss | A1 | rise | A21B21B11 | no | 0.3008 | 0.3026 | 11.373 | 11.395 | +0.19 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A20B20B10 | no | 0.3036 | 0.3039 | 10.540 | 10.568 | +0.27 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A20B20B11 | no | 0.3036 | 0.3039 | 10.538 | 10.568 | +0.28 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A20B21B10 | no | 0.3036 | 0.3039 | 10.538 | 10.568 | +0.28 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A20B21B11 | no | 0.3036 | 0.3038 | 10.534 | 10.568 | +0.32 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A21B20B10 | yes | 0.3036 | 0.3042 | 10.506 | 10.568 | +0.59 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A21B20B11 | yes | 0.3036 | 0.3041 | 10.506 | 10.568 | +0.59 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A21B21B10 | yes | 0.3036 | 0.3041 | 10.507 | 10.568 | +0.58 % |
| AO22x1_ASAP7_75t_R/ss | A1 | fall | A21B21B11 | no | 0.3036 | 0.3014 | 10.503 | 10.568 | +0.62 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A10B20B10 | no | 0.2906 | 0.2838 | 11.215 | 11.304 | +0.80 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A10B20B11 | no | 0.2906 | 0.2835 | 11.213 | 11.304 | +0.82 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A10B21B10 | no | 0.2906 | 0.2835 | 11.213 | 11.304 | +0.82 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A10B21B11 | no | 0.2906 | 0.2921 | 11.251 | 11.304 | +0.47 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A11B20B10 | yes | 0.2906 | 0.2948 | 11.297 | 11.304 | +0.07 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A11B20B11 | yes | 0.2906 | 0.2946 | 11.292 | 11.304 | +0.10 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A11B21B10 | yes | 0.2906 | 0.2946 | 11.292 | 11.304 | +0.10 % |
| AO22x1_ASAP7_75t_R/ss | A2 | rise | A11B21B11 | no | 0.2906 | 0.2978 | 11.316 | 11.304 | -0.10 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A10B20B10 | no | 0.2745 | 0.2372 | 10.014 | 10.344 | +3.30 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A10B20B11 | no | 0.2745 | 0.2370 | 10.012 | 10.344 | +3.32 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A10B21B10 | no | 0.2745 | 0.2370 | 10.012 | 10.344 | +3.32 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A10B21B11 | no | 0.2745 | 0.2962 | 10.427 | 10.344 | -0.79 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A11B20B10 | yes | 0.2745 | 0.2974 | 10.424 | 10.344 | -0.76 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A11B20B11 | yes | 0.2745 | 0.2973 | 10.423 | 10.344 | -0.76 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A11B21B10 | yes | 0.2745 | 0.2974 | 10.429 | 10.344 | -0.81 % |
| AO22x1_ASAP7_75t_R/ss | A2 | fall | A11B21B11 | no | 0.2745 | 0.2966 | 10.440 | 10.344 | -0.92 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A10A20B10 | no | 0.2586 | 0.2686 | 11.012 | 11.015 | +0.03 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A10A20B11 | yes | 0.2586 | 0.2792 | 11.095 | 11.015 | -0.72 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A10A21B10 | no | 0.2586 | 0.2654 | 10.970 | 11.015 | +0.41 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A10A21B11 | yes | 0.2586 | 0.2770 | 11.067 | 11.015 | -0.46 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A11A20B10 | no | 0.2586 | 0.2654 | 10.970 | 11.015 | +0.41 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A11A20B11 | yes | 0.2586 | 0.2770 | 11.067 | 11.015 | -0.46 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A11A21B10 | no | 0.2586 | 0.2143 | 10.504 | 11.015 | +4.87 % |
| AO22x1_ASAP7_75t_R/ss | B2 | rise | A11A21B11 | no | 0.2586 | 0.2224 | 10.614 | 11.015 | +3.78 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A10A20B10 | no | 0.2545 | 0.2223 | 9.843 | 10.186 | +3.49 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A10A20B11 | yes | 0.2545 | 0.2807 | 10.276 | 10.186 | -0.87 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A10A21B10 | no | 0.2545 | 0.2199 | 9.822 | 10.186 | +3.70 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A10A21B11 | yes | 0.2545 | 0.2793 | 10.279 | 10.186 | -0.90 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A11A20B10 | no | 0.2545 | 0.2199 | 9.822 | 10.186 | +3.70 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A11A20B11 | yes | 0.2545 | 0.2793 | 10.265 | 10.186 | -0.77 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A11A21B10 | no | 0.2545 | 0.2645 | 10.135 | 10.186 | +0.50 % |
| AO22x1_ASAP7_75t_R/ss | B2 | fall | A11A21B11 | no | 0.2545 | 0.2700 | 10.242 | 10.186 | -0.55 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A10A20B20 | no | 0.2716 | 0.2871 | 11.169 | 11.134 | -0.31 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A10A20B21 | yes | 0.2716 | 0.2881 | 11.164 | 11.134 | -0.27 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A10A21B20 | no | 0.2716 | 0.2852 | 11.143 | 11.134 | -0.08 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A10A21B21 | yes | 0.2716 | 0.2867 | 11.144 | 11.134 | -0.09 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A11A20B20 | no | 0.2716 | 0.2852 | 11.143 | 11.134 | -0.08 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A11A20B21 | yes | 0.2716 | 0.2867 | 11.144 | 11.134 | -0.09 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A11A21B20 | no | 0.2716 | 0.2252 | 10.631 | 11.134 | +4.73 % |
| AO22x1_ASAP7_75t_R/ss | B1 | rise | A11A21B21 | no | 0.2716 | 0.2290 | 10.705 | 11.134 | +4.01 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A10A20B20 | no | 0.2862 | 0.2916 | 10.418 | 10.434 | +0.16 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A10A20B21 | yes | 0.2862 | 0.2889 | 10.398 | 10.434 | +0.35 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A10A21B20 | no | 0.2862 | 0.2903 | 10.406 | 10.434 | +0.27 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A10A21B21 | yes | 0.2862 | 0.2876 | 10.393 | 10.434 | +0.40 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A11A20B20 | no | 0.2862 | 0.2903 | 10.406 | 10.434 | +0.27 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A11A20B21 | yes | 0.2862 | 0.2876 | 10.388 | 10.434 | +0.45 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A11A21B20 | no | 0.2862 | 0.2764 | 10.319 | 10.434 | +1.11 % |
| AO22x1_ASAP7_75t_R/ss | B1 | fall | A11A21B21 | no | 0.2862 | 0.2767 | 10.335 | 10.434 | +0.96 % |
| XOR2xp5_ASAP7_75t_R/ss | A | rise | B0 | yes | 0.7879 | 0.7839 | 14.802 | 14.952 | +1.02 % |
| XOR2xp5_ASAP7_75t_R/ss | A | rise | B1 | yes | 0.7879 | 0.7919 | 14.837 | 14.952 | +0.78 % |
| XOR2xp5_ASAP7_75t_R/ss | A | fall | B0 | yes | 0.7686 | 0.7707 | 13.320 | 13.480 | +1.20 % |
| XOR2xp5_ASAP7_75t_R/ss | A | fall | B1 | yes | 0.7686 | 0.7664 | 13.277 | 13.480 | +1.53 % |
| XOR2xp5_ASAP7_75t_R/ss | B | rise | A0 | yes | 0.6878 | 0.7338 | 14.341 | 14.259 | -0.57 % |
| XOR2xp5_ASAP7_75t_R/ss | B | rise | A1 | yes | 0.6878 | 0.6418 | 13.844 | 14.259 | +3.00 % |
| XOR2xp5_ASAP7_75t_R/ss | B | fall | A0 | yes | 0.6643 | 0.6331 | 12.585 | 12.906 | +2.55 % |
| XOR2xp5_ASAP7_75t_R/ss | B | fall | A1 | yes | 0.6643 | 0.6955 | 12.901 | 12.906 | +0.04 % |
| MAJIxp5_ASAP7_75t_R/ss | B | rise | C0A0 | no | 0.7464 | 0.7563 | 14.668 | 14.665 | -0.02 % |
| MAJIxp5_ASAP7_75t_R/ss | B | rise | C0A1 | yes | 0.7464 | 0.7587 | 14.671 | 14.665 | -0.04 % |
| MAJIxp5_ASAP7_75t_R/ss | B | rise | C1A0 | yes | 0.7464 | 0.7838 | 14.835 | 14.665 | -1.15 % |
| MAJIxp5_ASAP7_75t_R/ss | B | rise | C1A1 | no | 0.7464 | 0.6866 | 14.174 | 14.665 | +3.46 % |
| MAJIxp5_ASAP7_75t_R/ss | B | fall | C0A0 | no | 0.7453 | 0.6990 | 13.023 | 13.352 | +2.53 % |
| MAJIxp5_ASAP7_75t_R/ss | B | fall | C0A1 | yes | 0.7453 | 0.7850 | 13.473 | 13.352 | -0.89 % |
| MAJIxp5_ASAP7_75t_R/ss | B | fall | C1A0 | yes | 0.7453 | 0.7512 | 13.293 | 13.352 | +0.45 % |
| MAJIxp5_ASAP7_75t_R/ss | B | fall | C1A1 | no | 0.7453 | 0.7462 | 13.285 | 13.352 | +0.51 % |
| MAJIxp5_ASAP7_75t_R/ss | C | rise | B0A0 | no | 0.7400 | 0.7305 | 14.445 | 14.621 | +1.22 % |
| MAJIxp5_ASAP7_75t_R/ss | C | rise | B0A1 | yes | 0.7400 | 0.7328 | 14.443 | 14.621 | +1.24 % |
| MAJIxp5_ASAP7_75t_R/ss | C | rise | B1A0 | yes | 0.7400 | 0.7451 | 14.502 | 14.621 | +0.82 % |
| MAJIxp5_ASAP7_75t_R/ss | C | rise | B1A1 | no | 0.7400 | 0.7516 | 14.595 | 14.621 | +0.18 % |
| MAJIxp5_ASAP7_75t_R/ss | C | fall | B0A0 | no | 0.7474 | 0.7553 | 13.310 | 13.364 | +0.40 % |
| MAJIxp5_ASAP7_75t_R/ss | C | fall | B0A1 | yes | 0.7474 | 0.7559 | 13.222 | 13.364 | +1.07 % |
| MAJIxp5_ASAP7_75t_R/ss | C | fall | B1A0 | yes | 0.7474 | 0.7414 | 13.169 | 13.364 | +1.48 % |
| MAJIxp5_ASAP7_75t_R/ss | C | fall | B1A1 | no | 0.7474 | 0.7369 | 13.167 | 13.364 | +1.49 % |
| MAJIxp5_ASAP7_75t_R/ss | A | rise | B0C0 | no | 0.3647 | 0.3768 | 12.009 | 11.940 | -0.58 % |
| MAJIxp5_ASAP7_75t_R/ss | A | rise | B0C1 | yes | 0.3647 | 0.3920 | 12.107 | 11.940 | -1.39 % |
| MAJIxp5_ASAP7_75t_R/ss | A | rise | B1C0 | yes | 0.3647 | 0.3918 | 12.105 | 11.940 | -1.37 % |
| MAJIxp5_ASAP7_75t_R/ss | A | rise | B1C1 | no | 0.3647 | 0.2983 | 11.356 | 11.940 | +5.14 % |
| MAJIxp5_ASAP7_75t_R/ss | A | fall | B0C0 | no | 0.3637 | 0.3081 | 10.567 | 11.011 | +4.20 % |
| MAJIxp5_ASAP7_75t_R/ss | A | fall | B0C1 | yes | 0.3637 | 0.3889 | 11.130 | 11.011 | -1.07 % |
| MAJIxp5_ASAP7_75t_R/ss | A | fall | B1C0 | yes | 0.3637 | 0.3890 | 11.132 | 11.011 | -1.08 % |
| MAJIxp5_ASAP7_75t_R/ss | A | fall | B1C1 | no | 0.3637 | 0.3690 | 11.033 | 11.011 | -0.20 % |
| NAND2xp5_ASAP7_75t_R/ss | A | rise | B0 | no | 0.3318 | 0.3297 | 11.564 | 11.662 | +0.85 % |
| NAND2xp5_ASAP7_75t_R/ss | A | rise | B1 | yes | 0.3318 | 0.3338 | 11.573 | 11.662 | +0.77 % |
| NAND2xp5_ASAP7_75t_R/ss | A | fall | B0 | no | 0.3652 | 0.3663 | 10.980 | 11.021 | +0.37 % |
| NAND2xp5_ASAP7_75t_R/ss | A | fall | B1 | yes | 0.3652 | 0.3641 | 10.996 | 11.021 | +0.23 % |
| NAND2xp5_ASAP7_75t_R/ss | B | rise | A0 | no | 0.3155 | 0.3027 | 11.403 | 11.522 | +1.05 % |
| NAND2xp5_ASAP7_75t_R/ss | B | rise | A1 | yes | 0.3155 | 0.3283 | 11.617 | 11.522 | -0.81 % |
| NAND2xp5_ASAP7_75t_R/ss | B | fall | A0 | no | 0.3044 | 0.2563 | 10.191 | 10.573 | +3.75 % |
| NAND2xp5_ASAP7_75t_R/ss | B | fall | A1 | yes | 0.3044 | 0.3524 | 10.904 | 10.573 | -3.03 % |

No timed value moved from the mean.
