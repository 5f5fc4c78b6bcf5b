# Race timing

Made by `itwire race --spec spec/ci.toml --out build/races --report build/races.md --jobs 2 --cache build/cache` at commit 8089b55. The summary was written by itwire race from spec/ci.toml. We timed 3 races of a clock branch against a data branch at the PVT corners ss, tt, in 32 combinations of race, PVT corner and layer corner, each in ngspice and in OpenSTA. ngspice is the reference, and every error is STA minus ngspice. The gates judge the STA variant `ours dmp_ceff_elmore case` (Liberty, delay calculator, tie method). Every gate passed.

## Races

Each stage is given as cell and input pin, with the side inputs of a data gate tied as shown in parentheses. A layer corner gives H or L for each routing layer from the lowest up, with - for a layer the race does not use.

| race | clock branch | data branch | used layers | nets |
|---|---|---|---|---|
| race0 | BUFx2_ASAP7_75t_R A, INVx2_ASAP7_75t_R A | BUFx2_ASAP7_75t_R A, AO22x1_ASAP7_75t_R A1 (A2=1 B1=0 B2=1) | M4 M5 M6 M7 | clk0 M4 M5 116.420 um, clk1 M6 M7 14.804 um, dat0 M4 M5 26.291 um, dat1 M4 M5 23.403 um |
| race1 | BUFx2_ASAP7_75t_R A, INVx1_ASAP7_75t_R A | BUFx2_ASAP7_75t_R A, AO22x1_ASAP7_75t_R A2 (A1=1 B1=0 B2=1), AO22x1_ASAP7_75t_R B1 (A1=0 A2=1 B2=1), XOR2xp5_ASAP7_75t_R B (A=0) | M2 M3 M4 M5 M6 M7 | clk0 M6 M7 19.180 um, clk1 M6 M7 21.863 um, dat0 M2 M3 54.291 um, dat1 M4 M5 28.748 um, dat2 M2 M3 15.646 um, dat3 M4 M5 20.282 um |
| race2 | BUFx2_ASAP7_75t_R A, BUFx2_ASAP7_75t_R A | BUFx2_ASAP7_75t_R A, AO22x1_ASAP7_75t_R B2 (A1=0 A2=1 B1=1) | M2 M3 M4 M5 M6 M7 | clk0 M4 M5 36.811 um, clk1 M6 M7 49.596 um, dat0 M2 M3 12.638 um, dat1 M2 M3 12.322 um |

## Gates

The path gates judge every endpoint of the chosen variant at every layer corner. The layer gates compare each used layer alone at H with every used layer at L, per race and PVT corner, check, branch and root edge.

| gate | holds | judged | result |
|---|---|---|---|
| readback | SPEF and RC netlist agree at every layer corner, and each corner moves R and C from nominal by the layer spec's factors | 25 layer corners | passed |
| runs | every ngspice run of a race and PVT corner runs clean under one solver setting, and every path node settles, crosses once after each root edge and is back at its rail | 36 runs | passed |
| sta | every OpenSTA run finishes without a warning or error | 224 runs | passed |
| definition | OpenSTA's hold and setup slack within 0.01 ps of the slack from its own arrivals | 128 slacks | passed |
| halving | no pin arrival moves more than 0.1 ps and 0.5 % when the maximum time step is halved | 2 corners | passed |
| arrival | endpoint arrival within 10 % of ngspice | 256 arrivals | passed |
| slack | slack within 10 % of the longer branch's ngspice arrival | 128 slacks | passed |
| change | branch change of the same sign as ngspice and within 25 % or 0.5 ps, where ngspice moves 2 ps or more | 66 of 160 changes | passed |
| slack_change | slack change within 25 % of both branches' ngspice changes, or 0.5 ps | 80 slack changes | passed |
| sample | at least 3 judged race-branch-layer pairs, with slack effects of both signs | 17 pairs | passed |

No gate failed.

## Arrivals and slacks

Endpoint arrivals and slacks of `ours dmp_ceff_elmore case` after each root edge, in ps. The STA arrivals are the ones the hold check uses (earliest data, latest clock). Hold slack is data minus clock minus the hold margin, and setup slack is clock plus the period minus data minus the setup margin.

| race | PVT | layers | edge | data ngspice | data STA | error % | clock ngspice | clock STA | error % | hold ngspice | hold STA | error ps | setup ngspice | setup STA | error ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | nominal | rise | 77.682 | 78.023 | +0.44 | 107.202 | 107.721 | +0.48 | -34.520 | -34.699 | -0.179 | 1019.520 | 1019.699 | +0.179 |
| race0 | tt | nominal | fall | 79.670 | 79.976 | +0.38 | 102.182 | 104.298 | +2.07 | -27.512 | -29.322 | -1.810 | 1012.512 | 1014.321 | +1.809 |
| race0 | tt | --LLLL | rise | 74.526 | 74.835 | +0.41 | 101.961 | 102.006 | +0.04 | -32.435 | -32.171 | +0.264 | 1017.435 | 1017.171 | -0.264 |
| race0 | tt | --LLLL | fall | 76.936 | 77.226 | +0.38 | 97.732 | 99.566 | +1.88 | -25.796 | -27.340 | -1.544 | 1010.796 | 1012.339 | +1.543 |
| race0 | tt | --HHHH | rise | 80.789 | 81.181 | +0.49 | 112.017 | 112.973 | +0.85 | -36.228 | -36.792 | -0.564 | 1021.228 | 1021.792 | +0.564 |
| race0 | tt | --HHHH | fall | 82.347 | 82.654 | +0.37 | 106.231 | 108.649 | +2.28 | -28.884 | -30.994 | -2.110 | 1013.884 | 1015.994 | +2.110 |
| race0 | tt | --HLLL | rise | 78.249 | 78.580 | +0.42 | 105.642 | 105.583 | -0.06 | -32.393 | -32.003 | +0.390 | 1017.393 | 1017.003 | -0.390 |
| race0 | tt | --HLLL | fall | 80.142 | 80.419 | +0.35 | 100.998 | 102.951 | +1.93 | -25.856 | -27.532 | -1.676 | 1010.856 | 1012.531 | +1.675 |
| race0 | tt | --LHLL | rise | 77.115 | 77.478 | +0.47 | 106.474 | 107.163 | +0.65 | -34.359 | -34.685 | -0.326 | 1019.359 | 1019.685 | +0.326 |
| race0 | tt | --LHLL | fall | 79.193 | 79.508 | +0.40 | 101.058 | 103.296 | +2.22 | -26.865 | -28.789 | -1.924 | 1011.865 | 1013.788 | +1.923 |
| race0 | tt | --LLHL | rise | 74.526 | 74.835 | +0.41 | 102.429 | 102.540 | +0.11 | -32.903 | -32.706 | +0.197 | 1017.903 | 1017.705 | -0.198 |
| race0 | tt | --LLHL | fall | 76.936 | 77.226 | +0.38 | 98.221 | 100.072 | +1.88 | -26.285 | -27.847 | -1.562 | 1011.285 | 1012.846 | +1.561 |
| race0 | tt | --LLLH | rise | 74.526 | 74.835 | +0.41 | 103.644 | 103.968 | +0.31 | -34.118 | -34.133 | -0.015 | 1019.118 | 1019.133 | +0.015 |
| race0 | tt | --LLLH | fall | 76.936 | 77.226 | +0.38 | 99.476 | 101.434 | +1.97 | -27.540 | -29.208 | -1.668 | 1012.540 | 1014.207 | +1.667 |
| race0 | ss | nominal | rise | 117.384 | 117.348 | -0.03 | 159.823 | 162.516 | +1.68 | -47.439 | -50.167 | -2.728 | 1032.439 | 1035.167 | +2.728 |
| race0 | ss | nominal | fall | 119.326 | 119.198 | -0.11 | 143.260 | 146.408 | +2.20 | -28.934 | -32.210 | -3.276 | 1013.934 | 1017.209 | +3.275 |
| race0 | ss | --LLLL | rise | 112.088 | 112.059 | -0.03 | 150.277 | 152.289 | +1.34 | -43.189 | -45.230 | -2.041 | 1028.189 | 1030.230 | +2.041 |
| race0 | ss | --LLLL | fall | 115.080 | 114.941 | -0.12 | 135.701 | 138.251 | +1.88 | -25.621 | -28.310 | -2.689 | 1010.621 | 1013.309 | +2.688 |
| race0 | ss | --HHHH | rise | 122.617 | 122.603 | -0.01 | 168.938 | 172.299 | +1.99 | -51.321 | -54.696 | -3.375 | 1036.321 | 1039.696 | +3.375 |
| race0 | ss | --HHHH | fall | 123.488 | 123.383 | -0.09 | 150.445 | 154.090 | +2.42 | -31.957 | -35.707 | -3.750 | 1016.957 | 1020.707 | +3.750 |
| race0 | ss | --HLLL | rise | 118.395 | 118.326 | -0.06 | 155.931 | 158.083 | +1.38 | -42.536 | -44.757 | -2.221 | 1027.536 | 1029.757 | +2.221 |
| race0 | ss | --HLLL | fall | 120.125 | 119.972 | -0.13 | 140.097 | 142.762 | +1.90 | -24.972 | -27.790 | -2.818 | 1009.972 | 1012.789 | +2.817 |
| race0 | ss | --LHLL | rise | 116.373 | 116.362 | -0.01 | 160.121 | 163.148 | +1.89 | -48.748 | -51.786 | -3.038 | 1033.748 | 1036.786 | +3.038 |
| race0 | ss | --LHLL | fall | 118.521 | 118.417 | -0.09 | 142.825 | 146.127 | +2.31 | -29.304 | -32.710 | -3.406 | 1014.304 | 1017.710 | +3.406 |
| race0 | ss | --LLHL | rise | 112.088 | 112.059 | -0.03 | 151.011 | 153.024 | +1.33 | -43.923 | -45.965 | -2.042 | 1028.923 | 1030.965 | +2.042 |
| race0 | ss | --LLHL | fall | 115.080 | 114.941 | -0.12 | 136.447 | 139.020 | +1.89 | -26.367 | -29.078 | -2.711 | 1011.367 | 1014.078 | +2.711 |
| race0 | ss | --LLLH | rise | 112.088 | 112.059 | -0.03 | 152.898 | 154.991 | +1.37 | -45.810 | -47.932 | -2.122 | 1030.810 | 1032.932 | +2.122 |
| race0 | ss | --LLLH | fall | 115.080 | 114.941 | -0.12 | 138.375 | 141.079 | +1.95 | -28.295 | -31.138 | -2.843 | 1013.295 | 1016.137 | +2.842 |
| race1 | tt | nominal | rise | 205.891 | 207.363 | +0.71 | 53.632 | 52.493 | -2.12 | 147.259 | 149.870 | +2.611 | 837.741 | 834.813 | -2.928 |
| race1 | tt | nominal | fall | 187.252 | 187.978 | +0.39 | 56.464 | 55.775 | -1.22 | 125.788 | 127.203 | +1.415 | 859.212 | 857.038 | -2.174 |
| race1 | tt | LLLLLL | rise | 196.584 | 197.655 | +0.54 | 51.035 | 49.993 | -2.04 | 140.549 | 142.663 | +2.114 | 844.451 | 842.012 | -2.439 |
| race1 | tt | LLLLLL | fall | 180.404 | 180.927 | +0.29 | 53.811 | 53.200 | -1.14 | 121.593 | 122.727 | +1.134 | 863.407 | 861.481 | -1.926 |
| race1 | tt | HHHHHH | rise | 214.870 | 216.799 | +0.90 | 56.217 | 54.975 | -2.21 | 153.653 | 156.825 | +3.172 | 831.347 | 827.851 | -3.496 |
| race1 | tt | HHHHHH | fall | 193.787 | 194.810 | +0.53 | 59.077 | 58.357 | -1.22 | 129.710 | 131.453 | +1.743 | 855.290 | 852.801 | -2.489 |
| race1 | tt | HLLLLL | rise | 200.075 | 201.215 | +0.57 | 51.035 | 49.993 | -2.04 | 144.040 | 146.223 | +2.183 | 840.960 | 838.440 | -2.520 |
| race1 | tt | HLLLLL | fall | 183.173 | 183.737 | +0.31 | 53.811 | 53.200 | -1.14 | 124.362 | 125.538 | +1.176 | 860.638 | 858.653 | -1.985 |
| race1 | tt | LHLLLL | rise | 200.318 | 201.907 | +0.79 | 51.035 | 49.993 | -2.04 | 144.283 | 146.915 | +2.632 | 840.717 | 837.764 | -2.953 |
| race1 | tt | LHLLLL | fall | 183.455 | 184.183 | +0.40 | 53.811 | 53.200 | -1.14 | 124.644 | 125.984 | +1.340 | 860.356 | 858.227 | -2.129 |
| race1 | tt | LLHLLL | rise | 201.024 | 202.178 | +0.57 | 51.035 | 49.993 | -2.04 | 144.989 | 147.186 | +2.197 | 840.011 | 837.501 | -2.510 |
| race1 | tt | LLHLLL | fall | 183.619 | 184.214 | +0.32 | 53.811 | 53.200 | -1.14 | 124.808 | 126.014 | +1.206 | 860.192 | 858.231 | -1.961 |
| race1 | tt | LLLHLL | rise | 203.451 | 204.610 | +0.57 | 51.035 | 49.993 | -2.04 | 147.416 | 149.617 | +2.201 | 837.584 | 835.060 | -2.524 |
| race1 | tt | LLLHLL | fall | 184.969 | 185.577 | +0.33 | 53.811 | 53.200 | -1.14 | 126.158 | 127.377 | +1.219 | 858.842 | 856.871 | -1.971 |
| race1 | tt | LLLLHL | rise | 196.582 | 197.655 | +0.55 | 55.980 | 54.748 | -2.20 | 135.602 | 137.907 | +2.305 | 849.398 | 846.768 | -2.630 |
| race1 | tt | LLLLHL | fall | 180.404 | 180.927 | +0.29 | 58.855 | 58.113 | -1.26 | 116.549 | 117.813 | +1.264 | 868.451 | 866.395 | -2.056 |
| race1 | tt | LLLLLH | rise | 196.584 | 197.655 | +0.54 | 51.272 | 50.223 | -2.05 | 140.312 | 142.433 | +2.121 | 844.688 | 842.242 | -2.446 |
| race1 | tt | LLLLLH | fall | 180.404 | 180.927 | +0.29 | 54.046 | 53.422 | -1.16 | 121.358 | 122.505 | +1.147 | 863.642 | 861.703 | -1.939 |
| race2 | tt | nominal | rise | 59.753 | 59.386 | -0.61 | 79.857 | 80.092 | +0.29 | -25.104 | -25.706 | -0.602 | 1010.104 | 1010.706 | +0.602 |
| race2 | tt | nominal | fall | 62.964 | 62.679 | -0.45 | 78.343 | 78.368 | +0.03 | -20.379 | -20.688 | -0.309 | 1005.379 | 1005.688 | +0.309 |
| race2 | tt | LLLLLL | rise | 58.116 | 57.745 | -0.64 | 76.409 | 76.485 | +0.10 | -23.293 | -23.740 | -0.447 | 1008.293 | 1008.740 | +0.447 |
| race2 | tt | LLLLLL | fall | 61.515 | 61.236 | -0.45 | 75.355 | 75.323 | -0.04 | -18.840 | -19.086 | -0.246 | 1003.840 | 1004.086 | +0.246 |
| race2 | tt | HHHHHH | rise | 61.352 | 61.007 | -0.56 | 83.194 | 83.486 | +0.35 | -26.842 | -27.479 | -0.637 | 1011.842 | 1012.478 | +0.636 |
| race2 | tt | HHHHHH | fall | 64.367 | 64.105 | -0.41 | 81.203 | 81.314 | +0.14 | -21.836 | -22.208 | -0.372 | 1006.836 | 1007.208 | +0.372 |
| race2 | tt | HLLLLL | rise | 60.259 | 59.873 | -0.64 | 76.409 | 76.485 | +0.10 | -21.150 | -21.612 | -0.462 | 1006.150 | 1006.612 | +0.462 |
| race2 | tt | HLLLLL | fall | 63.380 | 63.088 | -0.46 | 75.355 | 75.323 | -0.04 | -16.975 | -17.235 | -0.260 | 1001.975 | 1002.235 | +0.260 |
| race2 | tt | LHLLLL | rise | 59.229 | 58.885 | -0.58 | 76.409 | 76.485 | +0.10 | -22.180 | -22.600 | -0.420 | 1007.180 | 1007.600 | +0.420 |
| race2 | tt | LHLLLL | fall | 62.519 | 62.252 | -0.43 | 75.355 | 75.323 | -0.04 | -17.836 | -18.070 | -0.234 | 1002.836 | 1003.070 | +0.234 |
| race2 | tt | LLHLLL | rise | 58.116 | 57.745 | -0.64 | 77.896 | 78.088 | +0.25 | -24.780 | -25.343 | -0.563 | 1009.780 | 1010.343 | +0.563 |
| race2 | tt | LLHLLL | fall | 61.515 | 61.236 | -0.45 | 76.631 | 76.640 | +0.01 | -20.116 | -20.404 | -0.288 | 1005.116 | 1005.403 | +0.287 |
| race2 | tt | LLLHLL | rise | 58.116 | 57.745 | -0.64 | 78.839 | 79.131 | +0.37 | -25.723 | -26.386 | -0.663 | 1010.723 | 1011.386 | +0.663 |
| race2 | tt | LLLHLL | fall | 61.515 | 61.236 | -0.45 | 77.503 | 77.598 | +0.12 | -20.988 | -21.361 | -0.373 | 1005.988 | 1006.361 | +0.373 |
| race2 | tt | LLLLHL | rise | 58.116 | 57.745 | -0.64 | 76.767 | 76.833 | +0.09 | -23.651 | -24.088 | -0.437 | 1008.651 | 1009.088 | +0.437 |
| race2 | tt | LLLLHL | fall | 61.515 | 61.236 | -0.45 | 75.670 | 75.618 | -0.07 | -19.155 | -19.382 | -0.227 | 1004.155 | 1004.381 | +0.226 |
| race2 | tt | LLLLLH | rise | 58.116 | 57.745 | -0.64 | 78.992 | 79.068 | +0.10 | -25.876 | -26.323 | -0.447 | 1010.876 | 1011.323 | +0.447 |
| race2 | tt | LLLLLH | fall | 61.515 | 61.236 | -0.45 | 77.541 | 77.491 | -0.06 | -21.026 | -21.255 | -0.229 | 1006.026 | 1006.254 | +0.228 |

## Layer sensitivities

Changes in ps when one used layer goes from L to H with the other used layers at L, for the hold check of `ours dmp_ceff_elmore case`. The last column names each branch whose ngspice change is 2 ps or more, which the branch-change gate judges. The setup changes carry the same ngspice figures with the slack sign reversed, so they are left out here.

| race | PVT | layer | edge | data ngspice | data STA | clock ngspice | clock STA | hold slack ngspice | hold slack STA | error ps | judged |
|---|---|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | M4 | rise | +3.723 | +3.745 | +3.681 | +3.577 | +0.042 | +0.168 | +0.126 | data, clock |
| race0 | tt | M4 | fall | +3.206 | +3.193 | +3.266 | +3.385 | -0.060 | -0.192 | -0.132 | data, clock |
| race0 | tt | M5 | rise | +2.589 | +2.643 | +4.513 | +5.157 | -1.924 | -2.514 | -0.590 | data, clock |
| race0 | tt | M5 | fall | +2.257 | +2.282 | +3.326 | +3.731 | -1.069 | -1.449 | -0.380 | data, clock |
| race0 | tt | M6 | rise | +0.000 | +0.000 | +0.468 | +0.535 | -0.468 | -0.535 | -0.067 |  |
| race0 | tt | M6 | fall | +0.000 | +0.000 | +0.489 | +0.507 | -0.489 | -0.507 | -0.018 |  |
| race0 | tt | M7 | rise | +0.000 | +0.000 | +1.683 | +1.962 | -1.683 | -1.962 | -0.279 |  |
| race0 | tt | M7 | fall | +0.000 | +0.000 | +1.744 | +1.868 | -1.744 | -1.868 | -0.124 |  |
| race0 | ss | M4 | rise | +6.307 | +6.267 | +5.654 | +5.794 | +0.653 | +0.473 | -0.180 | data, clock |
| race0 | ss | M4 | fall | +5.045 | +5.031 | +4.396 | +4.511 | +0.649 | +0.520 | -0.129 | data, clock |
| race0 | ss | M5 | rise | +4.285 | +4.303 | +9.844 | +10.859 | -5.559 | -6.556 | -0.997 | data, clock |
| race0 | ss | M5 | fall | +3.441 | +3.475 | +7.124 | +7.876 | -3.683 | -4.401 | -0.718 | data, clock |
| race0 | ss | M6 | rise | +0.000 | +0.000 | +0.734 | +0.735 | -0.734 | -0.735 | -0.001 |  |
| race0 | ss | M6 | fall | +0.000 | +0.000 | +0.746 | +0.769 | -0.746 | -0.769 | -0.023 |  |
| race0 | ss | M7 | rise | +0.000 | +0.000 | +2.621 | +2.702 | -2.621 | -2.702 | -0.081 | clock |
| race0 | ss | M7 | fall | +0.000 | +0.000 | +2.674 | +2.828 | -2.674 | -2.828 | -0.154 | clock |
| race1 | tt | M2 | rise | +3.491 | +3.560 | +0.000 | +0.000 | +3.491 | +3.560 | +0.069 | data |
| race1 | tt | M2 | fall | +2.769 | +2.811 | +0.000 | +0.000 | +2.769 | +2.811 | +0.042 | data |
| race1 | tt | M3 | rise | +3.734 | +4.252 | +0.000 | +0.000 | +3.734 | +4.252 | +0.518 | data |
| race1 | tt | M3 | fall | +3.051 | +3.256 | +0.000 | +0.000 | +3.051 | +3.256 | +0.205 | data |
| race1 | tt | M4 | rise | +4.440 | +4.523 | +0.000 | +0.000 | +4.440 | +4.523 | +0.083 | data |
| race1 | tt | M4 | fall | +3.215 | +3.287 | +0.000 | +0.000 | +3.215 | +3.287 | +0.072 | data |
| race1 | tt | M5 | rise | +6.867 | +6.955 | +0.000 | +0.000 | +6.867 | +6.955 | +0.088 | data |
| race1 | tt | M5 | fall | +4.565 | +4.650 | +0.000 | +0.000 | +4.565 | +4.650 | +0.085 | data |
| race1 | tt | M6 | rise | -0.002 | +0.000 | +4.945 | +4.755 | -4.947 | -4.755 | +0.192 | clock |
| race1 | tt | M6 | fall | +0.000 | +0.000 | +5.044 | +4.914 | -5.044 | -4.914 | +0.130 | clock |
| race1 | tt | M7 | rise | +0.000 | +0.000 | +0.237 | +0.230 | -0.237 | -0.230 | +0.007 |  |
| race1 | tt | M7 | fall | +0.000 | +0.000 | +0.235 | +0.222 | -0.235 | -0.222 | +0.013 |  |
| race2 | tt | M2 | rise | +2.143 | +2.128 | +0.000 | +0.000 | +2.143 | +2.128 | -0.015 | data |
| race2 | tt | M2 | fall | +1.865 | +1.851 | +0.000 | +0.000 | +1.865 | +1.851 | -0.014 |  |
| race2 | tt | M3 | rise | +1.113 | +1.140 | +0.000 | +0.000 | +1.113 | +1.140 | +0.027 |  |
| race2 | tt | M3 | fall | +1.004 | +1.016 | +0.000 | +0.000 | +1.004 | +1.016 | +0.012 |  |
| race2 | tt | M4 | rise | +0.000 | +0.000 | +1.487 | +1.603 | -1.487 | -1.603 | -0.116 |  |
| race2 | tt | M4 | fall | +0.000 | +0.000 | +1.276 | +1.317 | -1.276 | -1.317 | -0.041 |  |
| race2 | tt | M5 | rise | +0.000 | +0.000 | +2.430 | +2.646 | -2.430 | -2.646 | -0.216 | clock |
| race2 | tt | M5 | fall | +0.000 | +0.000 | +2.148 | +2.275 | -2.148 | -2.275 | -0.127 | clock |
| race2 | tt | M6 | rise | +0.000 | +0.000 | +0.358 | +0.348 | -0.358 | -0.348 | +0.010 |  |
| race2 | tt | M6 | fall | +0.000 | +0.000 | +0.315 | +0.295 | -0.315 | -0.295 | +0.020 |  |
| race2 | tt | M7 | rise | +0.000 | +0.000 | +2.583 | +2.583 | -2.583 | -2.583 | +0.000 | clock |
| race2 | tt | M7 | fall | +0.000 | +0.000 | +2.186 | +2.168 | -2.186 | -2.168 | +0.018 | clock |

## Delay calculators and tie methods

Each STA variant of our Liberty over every row above. Arrival errors are absolute, over the four endpoint arrivals of both checks and both root edges. Slack changes are recomputed for each variant from the rows, as each layer-alone-H corner against the corner with that layer at L, for the hold check and both root edges. The stage judged `ours dmp_ceff_elmore case`.

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 0.79 | 2.42 | 0.997 |
| `ours dmp_ceff_two_pole case` | 0.63 | 2.25 | 1.330 |
| `ours arnoldi case` | 2.04 | 13.04 | 1.404 |
| `ours prima case` | 0.79 | 2.42 | 0.997 |
| `ours dmp_ceff_elmore logic` | 0.79 | 2.42 | 0.997 |
| `ours dmp_ceff_elmore netlist` | 0.80 | 2.42 | 0.997 |

The kit's shipped Liberty beside ours, with the same figures:

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 0.79 | 2.42 | 0.997 |
| `kit dmp_ceff_elmore case` | 2.07 | 5.30 | 0.327 |

## Slew at tied gates

OpenSTA 3.1.0 merges the output slew of a pin over every when group of the arc, disabled ones included, into its min and max slews. The table gives ngspice's slew at the output of each data gate with tied side inputs against the max and min slew of `ours dmp_ceff_elmore case`, at the nominal layer corner, in ps. The edge is the root edge.

| race | PVT | pin | cell | edge | ngspice | STA max | STA min | max error % | min error % |
|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 50.475 | 50.309 | 49.718 | -0.33 | -1.50 |
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 41.107 | 41.750 | 40.279 | +1.56 | -2.02 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | rise | 81.030 | 80.822 | 79.927 | -0.26 | -1.36 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | fall | 62.271 | 63.390 | 60.820 | +1.80 | -2.33 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 57.000 | 57.639 | 56.914 | +1.12 | -0.15 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 45.460 | 47.232 | 45.891 | +3.90 | +0.95 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | rise | 38.271 | 37.380 | 36.576 | -2.33 | -4.43 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | fall | 30.308 | 30.495 | 28.922 | +0.62 | -4.57 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | rise | 83.114 | 82.861 | 81.872 | -0.30 | -1.49 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | fall | 35.998 | 62.044 | 35.473 | +72.35 | -1.46 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 30.370 | 28.884 | 28.271 | -4.89 | -6.91 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 25.660 | 24.646 | 23.188 | -3.95 | -9.63 |

## Halving and runs

Each halving run repeats a race at its nominal layer corner with the maximum time step halved. The largest move of any pin arrival is held to 0.1 ps or 0.5 % of the arrival.

| race | PVT | maximum step ps | largest move ps | result |
|---|---|---|---|---|
| race0 | ff | 2.000 | 0.057 | passed |
| race0 | ss | 2.000 | 0.013 | passed |

The stage made 36 ngspice jobs, of which 1 were cache hits and 35 ran ngspice for 52.8 s in all. The results above come from 36 of them.

| solver setting | options | runs kept |
|---|---|---|
| 0 | `abstol=1e-10` | 36 |

No run failed.

