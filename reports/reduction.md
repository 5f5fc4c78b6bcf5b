# Reduction

Made by `itwire reduce --spec spec/ci.toml --nets build/nets --extract build/extract --out build/reduce --jobs 2 --cache build/cache --report build/reduction.md` at commit 121a6a1. itwire reduce of spec/ci.toml; sink loads from the tt Liberty.

Each CI net's driver cell drives its full RC tree and then its O'Brien and Savarino pi model in ngspice; the driver pin's delay and slew must agree to 5 % or 2 ps. Errors are the pi model's against the full tree.

| net | runs | delay worst ps | delay worst % | delay median % | slew worst ps | slew worst % | slew median % |
|---|---|---|---|---|---|---|---|
| clock0 | 18 | 0.001 | 0.00 | 0.00 | 0.003 | 0.01 | 0.01 |
| clock1 | 18 | 0.008 | 0.02 | 0.00 | 0.015 | 0.03 | 0.01 |
| clock2 | 18 | 0.002 | 0.00 | 0.00 | 0.001 | 0.00 | 0.00 |
| clock3 | 18 | 0.350 | 0.94 | 0.02 | 0.361 | 0.44 | 0.18 |
| data0 | 18 | 0.000 | 0.00 | 0.00 | 0.000 | 0.00 | 0.00 |
| data1 | 18 | 0.100 | 0.35 | 0.01 | 0.016 | 0.03 | 0.01 |
| data2 | 18 | 0.000 | 0.00 | 0.00 | 0.000 | 0.00 | 0.00 |
| data3 | 18 | 0.077 | 0.29 | 0.03 | 0.019 | 0.03 | 0.01 |

Elmore delay against the 50 % delay of an ideal step in ngspice, at every sink. Elmore bounds the step delay of an RC tree, so the error is positive; it is reported and not gated.

| net | sink | layer corner | Elmore ps | ngspice ps | error % |
|---|---|---|---|---|---|
| clock0 | s_clock0_0/A | nominal | 1.559 | 0.866 | 80.1 |
| clock0 | s_clock0_1/A | nominal | 2.646 | 2.045 | 29.4 |
| clock0 | s_clock0_2/A | nominal | 2.229 | 1.595 | 39.8 |
| clock1 | s_clock1_0/A | nominal | 6.303 | 4.784 | 31.8 |
| clock2 | s_clock2_0/A | nominal | 1.728 | 1.054 | 64.0 |
| clock2 | s_clock2_1/A | nominal | 2.074 | 1.435 | 44.5 |
| clock2 | s_clock2_2/A | nominal | 2.416 | 1.824 | 32.4 |
| clock2 | s_clock2_3/A | nominal | 2.200 | 1.599 | 37.6 |
| clock3 | s_clock3_0/A | nominal | 11.200 | 4.273 | 162.1 |
| clock3 | s_clock3_1/A | nominal | 24.141 | 18.393 | 31.2 |
| data0 | s_data0_0/A | nominal | 0.353 | 0.246 | 43.5 |
| data0 | s_data0_1/A | nominal | 0.398 | 0.293 | 35.9 |
| data0 | s_data0_2/A | nominal | 0.373 | 0.265 | 40.7 |
| data1 | s_data1_0/A | nominal | 8.614 | 5.410 | 59.2 |
| data1 | s_data1_1/A | nominal | 11.802 | 9.001 | 31.1 |
| data1 | s_data1_2/A | nominal | 1.701 | 0.854 | 99.1 |
| data2 | s_data2_0/A | nominal | 0.260 | 0.129 | 101.1 |
| data2 | s_data2_1/A | nominal | 0.387 | 0.278 | 39.2 |
| data2 | s_data2_2/A | nominal | 0.365 | 0.244 | 49.2 |
| data2 | s_data2_3/A | nominal | 0.464 | 0.356 | 30.4 |
| data3 | s_data3_0/A | nominal | 14.023 | 10.521 | 33.3 |
| data3 | s_data3_1/A | nominal | 12.659 | 9.099 | 39.1 |
| data3 | s_data3_2/A | nominal | 12.744 | 9.185 | 38.8 |
| clock0 | s_clock0_0/A | HHHHHH | 1.501 | 0.839 | 78.9 |
| clock0 | s_clock0_1/A | HHHHHH | 2.498 | 1.929 | 29.5 |
| clock0 | s_clock0_2/A | HHHHHH | 2.118 | 1.520 | 39.3 |
| clock1 | s_clock1_0/A | HHHHHH | 6.007 | 4.557 | 31.8 |
| clock2 | s_clock2_0/A | HHHHHH | 1.668 | 1.029 | 62.1 |
| clock2 | s_clock2_1/A | HHHHHH | 1.982 | 1.373 | 44.4 |
| clock2 | s_clock2_2/A | HHHHHH | 2.301 | 1.736 | 32.5 |
| clock2 | s_clock2_3/A | HHHHHH | 2.104 | 1.530 | 37.5 |
| clock3 | s_clock3_0/A | HHHHHH | 10.769 | 4.159 | 158.9 |
| clock3 | s_clock3_1/A | HHHHHH | 22.820 | 17.383 | 31.3 |
| data0 | s_data0_0/A | HHHHHH | 0.332 | 0.232 | 43.2 |
| data0 | s_data0_1/A | HHHHHH | 0.374 | 0.276 | 35.5 |
| data0 | s_data0_2/A | HHHHHH | 0.349 | 0.248 | 40.6 |
| data1 | s_data1_0/A | HHHHHH | 8.150 | 5.152 | 58.2 |
| data1 | s_data1_1/A | HHHHHH | 11.109 | 8.477 | 31.0 |
| data1 | s_data1_2/A | HHHHHH | 1.732 | 0.840 | 106.4 |
| data2 | s_data2_0/A | HHHHHH | 0.244 | 0.123 | 97.3 |
| data2 | s_data2_1/A | HHHHHH | 0.358 | 0.257 | 39.1 |
| data2 | s_data2_2/A | HHHHHH | 0.339 | 0.229 | 48.1 |
| data2 | s_data2_3/A | HHHHHH | 0.426 | 0.327 | 30.4 |
| data3 | s_data3_0/A | HHHHHH | 13.111 | 9.840 | 33.2 |
| data3 | s_data3_1/A | HHHHHH | 11.856 | 8.533 | 38.9 |
| data3 | s_data3_2/A | HHHHHH | 11.935 | 8.613 | 38.6 |
| clock0 | s_clock0_0/A | LLLLLL | 1.594 | 0.881 | 80.8 |
| clock0 | s_clock0_1/A | LLLLLL | 2.748 | 2.125 | 29.3 |
| clock0 | s_clock0_2/A | LLLLLL | 2.302 | 1.642 | 40.2 |
| clock1 | s_clock1_0/A | LLLLLL | 6.456 | 4.900 | 31.7 |
| clock2 | s_clock2_0/A | LLLLLL | 1.767 | 1.066 | 65.8 |
| clock2 | s_clock2_1/A | LLLLLL | 2.139 | 1.479 | 44.6 |
| clock2 | s_clock2_2/A | LLLLLL | 2.498 | 1.887 | 32.4 |
| clock2 | s_clock2_3/A | LLLLLL | 2.267 | 1.645 | 37.8 |
| clock3 | s_clock3_0/A | LLLLLL | 11.377 | 4.307 | 164.1 |
| clock3 | s_clock3_1/A | LLLLLL | 24.843 | 18.933 | 31.2 |
| data0 | s_data0_0/A | LLLLLL | 0.371 | 0.258 | 43.8 |
| data0 | s_data0_1/A | LLLLLL | 0.420 | 0.308 | 36.2 |
| data0 | s_data0_2/A | LLLLLL | 0.395 | 0.280 | 40.8 |
| data1 | s_data1_0/A | LLLLLL | 8.876 | 5.546 | 60.0 |
| data1 | s_data1_1/A | LLLLLL | 12.213 | 9.310 | 31.2 |
| data1 | s_data1_2/A | LLLLLL | 1.655 | 0.859 | 92.7 |
| data2 | s_data2_0/A | LLLLLL | 0.275 | 0.135 | 104.4 |
| data2 | s_data2_1/A | LLLLLL | 0.413 | 0.296 | 39.4 |
| data2 | s_data2_2/A | LLLLLL | 0.388 | 0.258 | 50.2 |
| data2 | s_data2_3/A | LLLLLL | 0.498 | 0.382 | 30.3 |
| data3 | s_data3_0/A | LLLLLL | 14.615 | 10.960 | 33.3 |
| data3 | s_data3_1/A | LLLLLL | 13.172 | 9.454 | 39.3 |
| data3 | s_data3_2/A | LLLLLL | 13.263 | 9.546 | 38.9 |
