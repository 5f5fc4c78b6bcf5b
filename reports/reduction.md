# Reduction

Made by `itwire reduce --spec spec/ci.toml --nets build/nets --extract build/extract --out build/reduce --report build/reduction.md --jobs 2 --cache build/cache` at commit 0e96745. itwire reduce of spec/ci.toml; sink loads from the tt Liberty.

Each CI net's driver cell drives its full RC tree and then its O'Brien and Savarino pi model in ngspice; the driver pin's delay and slew must agree to 5 % or 2 ps. Errors are the pi model's against the full tree.

| net | runs | delay worst ps | delay worst % | delay median % | slew worst ps | slew worst % | slew median % |
|---|---|---|---|---|---|---|---|
| clock0 | 18 | 0.002 | 0.01 | 0.00 | 0.004 | 0.01 | 0.01 |
| clock1 | 18 | 0.007 | 0.02 | 0.00 | 0.014 | 0.02 | 0.01 |
| clock2 | 18 | 0.001 | 0.00 | 0.00 | 0.001 | 0.00 | 0.00 |
| clock3 | 18 | 0.343 | 0.93 | 0.02 | 0.359 | 0.43 | 0.17 |
| data0 | 18 | 0.000 | 0.00 | 0.00 | 0.000 | 0.00 | 0.00 |
| data1 | 18 | 0.095 | 0.32 | 0.01 | 0.014 | 0.02 | 0.01 |
| data2 | 18 | 0.000 | 0.00 | 0.00 | 0.000 | 0.00 | 0.00 |
| data3 | 18 | 0.075 | 0.27 | 0.03 | 0.018 | 0.03 | 0.01 |

Elmore delay against the 50 % delay of an ideal step in ngspice, at every sink. Elmore bounds the step delay of an RC tree, so the error is positive; it is reported and not gated.

| net | sink | layer corner | Elmore ps | ngspice ps | error % |
|---|---|---|---|---|---|
| clock0 | s_clock0_0/A | nominal | 1.476 | 0.815 | 81.1 |
| clock0 | s_clock0_1/A | nominal | 2.508 | 1.938 | 29.4 |
| clock0 | s_clock0_2/A | nominal | 2.117 | 1.517 | 39.5 |
| clock1 | s_clock1_0/A | nominal | 6.187 | 4.694 | 31.8 |
| clock2 | s_clock2_0/A | nominal | 1.619 | 0.993 | 63.0 |
| clock2 | s_clock2_1/A | nominal | 1.937 | 1.342 | 44.3 |
| clock2 | s_clock2_2/A | nominal | 2.250 | 1.698 | 32.5 |
| clock2 | s_clock2_3/A | nominal | 2.055 | 1.495 | 37.5 |
| clock3 | s_clock3_0/A | nominal | 11.065 | 4.194 | 163.8 |
| clock3 | s_clock3_1/A | nominal | 23.868 | 18.178 | 31.3 |
| data0 | s_data0_0/A | nominal | 0.310 | 0.218 | 42.4 |
| data0 | s_data0_1/A | nominal | 0.344 | 0.254 | 35.7 |
| data0 | s_data0_2/A | nominal | 0.323 | 0.231 | 40.2 |
| data1 | s_data1_0/A | nominal | 8.430 | 5.300 | 59.1 |
| data1 | s_data1_1/A | nominal | 11.536 | 8.796 | 31.2 |
| data1 | s_data1_2/A | nominal | 1.637 | 0.811 | 101.8 |
| data2 | s_data2_0/A | nominal | 0.226 | 0.111 | 103.0 |
| data2 | s_data2_1/A | nominal | 0.339 | 0.244 | 38.8 |
| data2 | s_data2_2/A | nominal | 0.318 | 0.214 | 48.9 |
| data2 | s_data2_3/A | nominal | 0.403 | 0.309 | 30.4 |
| data3 | s_data3_0/A | nominal | 13.579 | 10.197 | 33.2 |
| data3 | s_data3_1/A | nominal | 12.274 | 8.837 | 38.9 |
| data3 | s_data3_2/A | nominal | 12.349 | 8.912 | 38.6 |
| clock0 | s_clock0_0/A | HHHHHH | 1.427 | 0.793 | 79.9 |
| clock0 | s_clock0_1/A | HHHHHH | 2.376 | 1.835 | 29.5 |
| clock0 | s_clock0_2/A | HHHHHH | 2.019 | 1.451 | 39.1 |
| clock1 | s_clock1_0/A | HHHHHH | 5.905 | 4.478 | 31.9 |
| clock2 | s_clock2_0/A | HHHHHH | 1.568 | 0.973 | 61.3 |
| clock2 | s_clock2_1/A | HHHHHH | 1.859 | 1.289 | 44.2 |
| clock2 | s_clock2_2/A | HHHHHH | 2.153 | 1.624 | 32.6 |
| clock2 | s_clock2_3/A | HHHHHH | 1.973 | 1.437 | 37.3 |
| clock3 | s_clock3_0/A | HHHHHH | 10.650 | 4.089 | 160.4 |
| clock3 | s_clock3_1/A | HHHHHH | 22.584 | 17.196 | 31.3 |
| data0 | s_data0_0/A | HHHHHH | 0.293 | 0.206 | 42.1 |
| data0 | s_data0_1/A | HHHHHH | 0.325 | 0.240 | 35.4 |
| data0 | s_data0_2/A | HHHHHH | 0.304 | 0.217 | 40.1 |
| data1 | s_data1_0/A | HHHHHH | 7.990 | 5.054 | 58.1 |
| data1 | s_data1_1/A | HHHHHH | 10.879 | 8.299 | 31.1 |
| data1 | s_data1_2/A | HHHHHH | 1.674 | 0.800 | 109.2 |
| data2 | s_data2_0/A | HHHHHH | 0.213 | 0.107 | 99.3 |
| data2 | s_data2_1/A | HHHHHH | 0.315 | 0.227 | 38.7 |
| data2 | s_data2_2/A | HHHHHH | 0.297 | 0.201 | 47.8 |
| data2 | s_data2_3/A | HHHHHH | 0.372 | 0.286 | 30.4 |
| data3 | s_data3_0/A | HHHHHH | 12.728 | 9.560 | 33.1 |
| data3 | s_data3_1/A | HHHHHH | 11.524 | 8.307 | 38.7 |
| data3 | s_data3_2/A | HHHHHH | 11.594 | 8.377 | 38.4 |
| clock0 | s_clock0_0/A | LLLLLL | 1.502 | 0.826 | 81.8 |
| clock0 | s_clock0_1/A | LLLLLL | 2.594 | 2.006 | 29.3 |
| clock0 | s_clock0_2/A | LLLLLL | 2.177 | 1.556 | 39.9 |
| clock1 | s_clock1_0/A | LLLLLL | 6.325 | 4.800 | 31.8 |
| clock2 | s_clock2_0/A | LLLLLL | 1.647 | 1.000 | 64.7 |
| clock2 | s_clock2_1/A | LLLLLL | 1.988 | 1.376 | 44.4 |
| clock2 | s_clock2_2/A | LLLLLL | 2.315 | 1.748 | 32.4 |
| clock2 | s_clock2_3/A | LLLLLL | 2.106 | 1.531 | 37.6 |
| clock3 | s_clock3_0/A | LLLLLL | 11.226 | 4.219 | 166.1 |
| clock3 | s_clock3_1/A | LLLLLL | 24.534 | 18.689 | 31.3 |
| data0 | s_data0_0/A | LLLLLL | 0.324 | 0.227 | 42.7 |
| data0 | s_data0_1/A | LLLLLL | 0.362 | 0.266 | 36.0 |
| data0 | s_data0_2/A | LLLLLL | 0.341 | 0.243 | 40.3 |
| data1 | s_data1_0/A | LLLLLL | 8.669 | 5.423 | 59.9 |
| data1 | s_data1_1/A | LLLLLL | 11.912 | 9.078 | 31.2 |
| data1 | s_data1_2/A | LLLLLL | 1.586 | 0.812 | 95.3 |
| data2 | s_data2_0/A | LLLLLL | 0.238 | 0.116 | 106.0 |
| data2 | s_data2_1/A | LLLLLL | 0.360 | 0.259 | 39.0 |
| data2 | s_data2_2/A | LLLLLL | 0.337 | 0.225 | 49.9 |
| data2 | s_data2_3/A | LLLLLL | 0.431 | 0.331 | 30.3 |
| data3 | s_data3_0/A | LLLLLL | 14.110 | 10.591 | 33.2 |
| data3 | s_data3_1/A | LLLLLL | 12.734 | 9.157 | 39.1 |
| data3 | s_data3_2/A | LLLLLL | 12.814 | 9.237 | 38.7 |
