# First cells

Made by `itwire characterise --spec spec/ci.toml --out build/lib --jobs 2 --cache build/cache, then signoff run signoff/itwire.toml, then itwire report` at commit f7136c0, on 2 ngspice workers.
Signoff verdict: PASS.

The worst arc is the `signoff` arcs item nearest its bound (5 % or 2 ps) for that cell-corner. Runs are ngspice processes and analyses are the transient or operating-point analyses inside them. Seconds are the ngspice time of the cell-corner's own runs and the elapsed time from its first run to its last; cell-corners run side by side. The halving moves are the largest changes of a delay or slew, and of an internal energy, when the 5 ps row is rerun at half the maximum step (ff only); energy is not gated.

| cell | corner | worst arc | table ps | ngspice ps | error | grid (slew x load) | rounds | runs | analyses | ngspice s | elapsed s | halving move ps | halving move fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | tt | slew/A-Y/rise | 70.26 | 70.74 | 0.48 ps (0.67 %) | rise 9x11, fall 9x10 | 1 | 63 | 383 | 12.2 | 94.5 | - | - |
| INVx2_ASAP7_75t_R | tt | slew/A-Y/rise/between | 31.86 | 32.27 | 0.41 ps (1.27 %) | rise 9x11, fall 9x10 | 1 | 63 | 383 | 19.7 | 107.6 | - | - |
| BUFx2_ASAP7_75t_R | tt | delay/A-Y/fall/between | 36.34 | 36.79 | 0.45 ps (1.21 %) | rise 7x7, fall 7x7 | 0 | 29 | 174 | 55.4 | 43.9 | - | - |
| INVx1_ASAP7_75t_R | ff | slew/A-Y/rise | 44.36 | 44.68 | 0.32 ps (0.72 %) | rise 9x10, fall 9x11 | 1 | 65 | 404 | 14.7 | 114.4 | 0.052 | 0.0036 |
| INVx2_ASAP7_75t_R | ff | slew/A-Y/rise/between | 112.35 | 113.78 | 1.43 ps (1.26 %) | rise 9x11, fall 9x11 | 1 | 65 | 424 | 21.9 | 115.5 | 0.061 | 0.0077 |
| BUFx2_ASAP7_75t_R | ff | delay/A-Y/fall/between | 39.95 | 40.47 | 0.53 ps (1.30 %) | rise 7x7, fall 7x7 | 0 | 31 | 188 | 41.3 | 117.1 | 0.087 | 0.0012 |
| INVx1_ASAP7_75t_R | ss | slew/A-Y/rise/between | 115.25 | 117.22 | 1.97 ps (1.68 %) | rise 9x10, fall 9x10 | 1 | 63 | 364 | 11.5 | 97.2 | - | - |
| INVx2_ASAP7_75t_R | ss | slew/A-Y/fall | 488.87 | 490.23 | 1.36 ps (0.28 %) | rise 9x10, fall 9x11 | 1 | 63 | 383 | 18.6 | 112.0 | - | - |
| BUFx2_ASAP7_75t_R | ss | delay/A-Y/rise/between | 88.70 | 89.69 | 0.99 ps (1.10 %) | rise 7x7, fall 7x7 | 0 | 29 | 174 | 13.9 | 87.4 | - | - |

| corner | kit median error |
|---|---|
| ff | 2.21 % |
| ss | 3.69 % |
| tt | 2.78 % |

The stage made 471 ngspice runs and 2877 analyses in 117 s, against the sample's budget in `spec/ci.toml`.
