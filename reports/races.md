# Race timing

Made by `itwire race --spec spec/ci.toml --out build/races --report build/races.md --jobs 2 --cache build/cache` at commit 4fea685. The summary was written by itwire race from spec/ci.toml. We timed 3 races of a clock branch against a data branch at the PVT corners ss, tt, in 32 combinations of race, PVT corner and layer corner, each in ngspice and in OpenSTA. ngspice is the reference, and every error is STA minus ngspice. The gates judge the STA variant `ours dmp_ceff_elmore case` (Liberty, delay calculator, tie method). Every gate passed.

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
| race0 | tt | nominal | rise | 77.682 | 77.757 | +0.10 | 107.202 | 107.024 | -0.17 | -34.520 | -34.267 | +0.253 | 1019.520 | 1019.267 | -0.253 |
| race0 | tt | nominal | fall | 79.670 | 79.804 | +0.17 | 102.182 | 103.702 | +1.49 | -27.512 | -28.898 | -1.386 | 1012.512 | 1013.897 | +1.385 |
| race0 | tt | --LLLL | rise | 74.526 | 74.564 | +0.05 | 101.961 | 101.284 | -0.66 | -32.435 | -31.720 | +0.715 | 1017.435 | 1016.720 | -0.715 |
| race0 | tt | --LLLL | fall | 76.936 | 77.049 | +0.15 | 97.732 | 98.948 | +1.24 | -25.796 | -26.899 | -1.103 | 1010.796 | 1011.898 | +1.102 |
| race0 | tt | --HHHH | rise | 80.789 | 80.919 | +0.16 | 112.017 | 112.337 | +0.29 | -36.228 | -36.418 | -0.190 | 1021.228 | 1021.418 | +0.190 |
| race0 | tt | --HHHH | fall | 82.347 | 82.485 | +0.17 | 106.231 | 108.121 | +1.78 | -28.884 | -30.636 | -1.752 | 1013.884 | 1015.635 | +1.751 |
| race0 | tt | --HLLL | rise | 78.249 | 78.314 | +0.08 | 105.642 | 104.882 | -0.72 | -32.393 | -31.568 | +0.825 | 1017.393 | 1016.568 | -0.825 |
| race0 | tt | --HLLL | fall | 80.142 | 80.247 | +0.13 | 100.998 | 102.348 | +1.34 | -25.856 | -27.102 | -1.246 | 1010.856 | 1012.101 | +1.245 |
| race0 | tt | --LHLL | rise | 77.115 | 77.213 | +0.13 | 106.474 | 106.486 | +0.01 | -34.359 | -34.272 | +0.087 | 1019.359 | 1019.272 | -0.087 |
| race0 | tt | --LHLL | fall | 79.193 | 79.337 | +0.18 | 101.058 | 102.716 | +1.64 | -26.865 | -28.379 | -1.514 | 1011.865 | 1013.378 | +1.513 |
| race0 | tt | --LLHL | rise | 74.526 | 74.564 | +0.05 | 102.429 | 101.816 | -0.60 | -32.903 | -32.252 | +0.651 | 1017.903 | 1017.252 | -0.651 |
| race0 | tt | --LLHL | fall | 76.936 | 77.049 | +0.15 | 98.221 | 99.453 | +1.25 | -26.285 | -27.404 | -1.119 | 1011.285 | 1012.403 | +1.118 |
| race0 | tt | --LLLH | rise | 74.526 | 74.564 | +0.05 | 103.644 | 103.237 | -0.39 | -34.118 | -33.673 | +0.445 | 1019.118 | 1018.673 | -0.445 |
| race0 | tt | --LLLH | fall | 76.936 | 77.049 | +0.15 | 99.476 | 100.809 | +1.34 | -27.540 | -28.760 | -1.220 | 1012.540 | 1013.759 | +1.219 |
| race0 | ss | nominal | rise | 117.384 | 117.078 | -0.26 | 159.823 | 161.946 | +1.33 | -47.439 | -49.868 | -2.429 | 1032.439 | 1034.868 | +2.429 |
| race0 | ss | nominal | fall | 119.326 | 119.042 | -0.24 | 143.260 | 145.965 | +1.89 | -28.934 | -31.923 | -2.989 | 1013.934 | 1016.923 | +2.989 |
| race0 | ss | --LLLL | rise | 112.088 | 111.784 | -0.27 | 150.277 | 151.716 | +0.96 | -43.189 | -44.932 | -1.743 | 1028.189 | 1029.932 | +1.743 |
| race0 | ss | --LLLL | fall | 115.080 | 114.780 | -0.26 | 135.701 | 137.806 | +1.55 | -25.621 | -28.026 | -2.405 | 1010.621 | 1013.026 | +2.405 |
| race0 | ss | --HHHH | rise | 122.617 | 122.335 | -0.23 | 168.938 | 171.747 | +1.66 | -51.321 | -54.412 | -3.091 | 1036.321 | 1039.412 | +3.091 |
| race0 | ss | --HHHH | fall | 123.488 | 123.228 | -0.21 | 150.445 | 153.693 | +2.16 | -31.957 | -35.465 | -3.508 | 1016.957 | 1020.465 | +3.508 |
| race0 | ss | --HLLL | rise | 118.395 | 118.055 | -0.29 | 155.931 | 157.521 | +1.02 | -42.536 | -44.465 | -1.929 | 1027.536 | 1029.465 | +1.929 |
| race0 | ss | --HLLL | fall | 120.125 | 119.816 | -0.26 | 140.097 | 142.324 | +1.59 | -24.972 | -27.508 | -2.536 | 1009.972 | 1012.508 | +2.536 |
| race0 | ss | --LHLL | rise | 116.373 | 116.092 | -0.24 | 160.121 | 162.579 | +1.54 | -48.748 | -51.487 | -2.739 | 1033.748 | 1036.487 | +2.739 |
| race0 | ss | --LHLL | fall | 118.521 | 118.261 | -0.22 | 142.825 | 145.693 | +2.01 | -29.304 | -32.432 | -3.128 | 1014.304 | 1017.431 | +3.127 |
| race0 | ss | --LLHL | rise | 112.088 | 111.784 | -0.27 | 151.011 | 152.449 | +0.95 | -43.923 | -45.665 | -1.742 | 1028.923 | 1030.665 | +1.742 |
| race0 | ss | --LLHL | fall | 115.080 | 114.780 | -0.26 | 136.447 | 138.573 | +1.56 | -26.367 | -28.793 | -2.426 | 1011.367 | 1013.792 | +2.425 |
| race0 | ss | --LLLH | rise | 112.088 | 111.784 | -0.27 | 152.898 | 154.411 | +0.99 | -45.810 | -47.628 | -1.818 | 1030.810 | 1032.627 | +1.817 |
| race0 | ss | --LLLH | fall | 115.080 | 114.780 | -0.26 | 138.375 | 140.629 | +1.63 | -28.295 | -30.848 | -2.553 | 1013.295 | 1015.848 | +2.553 |
| race1 | tt | nominal | rise | 205.891 | 204.863 | -0.50 | 53.632 | 52.274 | -2.53 | 147.259 | 147.589 | +0.330 | 837.741 | 837.092 | -0.649 |
| race1 | tt | nominal | fall | 187.252 | 186.462 | -0.42 | 56.464 | 55.549 | -1.62 | 125.788 | 125.913 | +0.125 | 859.212 | 858.323 | -0.889 |
| race1 | tt | LLLLLL | rise | 196.584 | 195.114 | -0.75 | 51.035 | 49.768 | -2.48 | 140.549 | 140.346 | -0.203 | 844.451 | 844.336 | -0.115 |
| race1 | tt | LLLLLL | fall | 180.404 | 179.325 | -0.60 | 53.811 | 52.972 | -1.56 | 121.593 | 121.353 | -0.240 | 863.407 | 862.854 | -0.553 |
| race1 | tt | HHHHHH | rise | 214.870 | 214.330 | -0.25 | 56.217 | 54.757 | -2.60 | 153.653 | 154.573 | +0.920 | 831.347 | 830.145 | -1.202 |
| race1 | tt | HHHHHH | fall | 193.787 | 193.336 | -0.23 | 59.077 | 58.132 | -1.60 | 129.710 | 130.204 | +0.494 | 855.290 | 854.048 | -1.242 |
| race1 | tt | HLLLLL | rise | 200.075 | 198.699 | -0.69 | 51.035 | 49.768 | -2.48 | 144.040 | 143.931 | -0.109 | 840.960 | 840.738 | -0.222 |
| race1 | tt | HLLLLL | fall | 183.173 | 182.174 | -0.55 | 53.811 | 52.972 | -1.56 | 124.362 | 124.202 | -0.160 | 860.638 | 859.985 | -0.653 |
| race1 | tt | LHLLLL | rise | 200.318 | 199.405 | -0.46 | 51.035 | 49.768 | -2.48 | 144.283 | 144.638 | +0.355 | 840.717 | 840.082 | -0.635 |
| race1 | tt | LHLLLL | fall | 183.455 | 182.662 | -0.43 | 53.811 | 52.972 | -1.56 | 124.644 | 124.691 | +0.047 | 860.356 | 859.517 | -0.839 |
| race1 | tt | LLHLLL | rise | 201.024 | 199.640 | -0.69 | 51.035 | 49.768 | -2.48 | 144.989 | 144.872 | -0.117 | 840.011 | 839.820 | -0.191 |
| race1 | tt | LLHLLL | fall | 183.619 | 182.614 | -0.55 | 53.811 | 52.972 | -1.56 | 124.808 | 124.642 | -0.166 | 860.192 | 859.600 | -0.592 |
| race1 | tt | LLLHLL | rise | 203.451 | 202.073 | -0.68 | 51.035 | 49.768 | -2.48 | 147.416 | 147.306 | -0.110 | 837.584 | 837.377 | -0.207 |
| race1 | tt | LLLHLL | fall | 184.969 | 183.979 | -0.54 | 53.811 | 52.972 | -1.56 | 126.158 | 126.007 | -0.151 | 858.842 | 858.237 | -0.605 |
| race1 | tt | LLLLHL | rise | 196.582 | 195.114 | -0.75 | 55.980 | 54.530 | -2.59 | 135.602 | 135.584 | -0.018 | 849.398 | 849.098 | -0.300 |
| race1 | tt | LLLLHL | fall | 180.404 | 179.325 | -0.60 | 58.855 | 57.888 | -1.64 | 116.549 | 116.437 | -0.112 | 868.451 | 867.770 | -0.681 |
| race1 | tt | LLLLLH | rise | 196.584 | 195.114 | -0.75 | 51.272 | 49.999 | -2.48 | 140.312 | 140.115 | -0.197 | 844.688 | 844.567 | -0.121 |
| race1 | tt | LLLLLH | fall | 180.404 | 179.325 | -0.60 | 54.046 | 53.194 | -1.58 | 121.358 | 121.131 | -0.227 | 863.642 | 863.076 | -0.566 |
| race2 | tt | nominal | rise | 59.753 | 58.807 | -1.58 | 79.857 | 79.516 | -0.43 | -25.104 | -25.710 | -0.606 | 1010.104 | 1010.710 | +0.606 |
| race2 | tt | nominal | fall | 62.964 | 62.192 | -1.23 | 78.343 | 77.965 | -0.48 | -20.379 | -20.773 | -0.394 | 1005.379 | 1005.773 | +0.394 |
| race2 | tt | LLLLLL | rise | 58.116 | 57.155 | -1.65 | 76.409 | 75.892 | -0.68 | -23.293 | -23.737 | -0.444 | 1008.293 | 1008.737 | +0.444 |
| race2 | tt | LLLLLL | fall | 61.515 | 60.738 | -1.26 | 75.355 | 74.900 | -0.60 | -18.840 | -19.162 | -0.322 | 1003.840 | 1004.162 | +0.322 |
| race2 | tt | HHHHHH | rise | 61.352 | 60.432 | -1.50 | 83.194 | 82.964 | -0.28 | -26.842 | -27.532 | -0.690 | 1011.842 | 1012.532 | +0.690 |
| race2 | tt | HHHHHH | fall | 64.367 | 63.620 | -1.16 | 81.203 | 80.921 | -0.35 | -21.836 | -22.301 | -0.465 | 1006.836 | 1007.301 | +0.465 |
| race2 | tt | HLLLLL | rise | 60.259 | 59.295 | -1.60 | 76.409 | 75.892 | -0.68 | -21.150 | -21.597 | -0.447 | 1006.150 | 1006.597 | +0.447 |
| race2 | tt | HLLLLL | fall | 63.380 | 62.601 | -1.23 | 75.355 | 74.900 | -0.60 | -16.975 | -17.299 | -0.324 | 1001.975 | 1002.298 | +0.323 |
| race2 | tt | LHLLLL | rise | 59.229 | 58.297 | -1.57 | 76.409 | 75.892 | -0.68 | -22.180 | -22.595 | -0.415 | 1007.180 | 1007.595 | +0.415 |
| race2 | tt | LHLLLL | fall | 62.519 | 61.755 | -1.22 | 75.355 | 74.900 | -0.60 | -17.836 | -18.145 | -0.309 | 1002.836 | 1003.144 | +0.308 |
| race2 | tt | LLHLLL | rise | 58.116 | 57.155 | -1.65 | 77.896 | 77.506 | -0.50 | -24.780 | -25.351 | -0.571 | 1009.780 | 1010.351 | +0.571 |
| race2 | tt | LLHLLL | fall | 61.515 | 60.738 | -1.26 | 76.631 | 76.233 | -0.52 | -20.116 | -20.495 | -0.379 | 1005.116 | 1005.495 | +0.379 |
| race2 | tt | LLLHLL | rise | 58.116 | 57.155 | -1.65 | 78.839 | 78.557 | -0.36 | -25.723 | -26.402 | -0.679 | 1010.723 | 1011.402 | +0.679 |
| race2 | tt | LLLHLL | fall | 61.515 | 60.738 | -1.26 | 77.503 | 77.197 | -0.39 | -20.988 | -21.460 | -0.472 | 1005.988 | 1006.459 | +0.471 |
| race2 | tt | LLLLHL | rise | 58.116 | 57.155 | -1.65 | 76.767 | 76.240 | -0.69 | -23.651 | -24.085 | -0.434 | 1008.651 | 1009.085 | +0.434 |
| race2 | tt | LLLLHL | fall | 61.515 | 60.738 | -1.26 | 75.670 | 75.195 | -0.63 | -19.155 | -19.457 | -0.302 | 1004.155 | 1004.457 | +0.302 |
| race2 | tt | LLLLLH | rise | 58.116 | 57.155 | -1.65 | 78.992 | 78.478 | -0.65 | -25.876 | -26.323 | -0.447 | 1010.876 | 1011.323 | +0.447 |
| race2 | tt | LLLLLH | fall | 61.515 | 60.738 | -1.26 | 77.541 | 77.070 | -0.61 | -21.026 | -21.333 | -0.307 | 1006.026 | 1006.332 | +0.306 |

## Layer sensitivities

Changes in ps when one used layer goes from L to H with the other used layers at L, for the hold check of `ours dmp_ceff_elmore case`. The last column names each branch whose ngspice change is 2 ps or more, which the branch-change gate judges. The setup changes carry the same ngspice figures with the slack sign reversed, so they are left out here.

| race | PVT | layer | edge | data ngspice | data STA | clock ngspice | clock STA | hold slack ngspice | hold slack STA | error ps | judged |
|---|---|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | M4 | rise | +3.723 | +3.750 | +3.681 | +3.598 | +0.042 | +0.152 | +0.110 | data, clock |
| race0 | tt | M4 | fall | +3.206 | +3.198 | +3.266 | +3.400 | -0.060 | -0.202 | -0.142 | data, clock |
| race0 | tt | M5 | rise | +2.589 | +2.649 | +4.513 | +5.202 | -1.924 | -2.552 | -0.628 | data, clock |
| race0 | tt | M5 | fall | +2.257 | +2.288 | +3.326 | +3.768 | -1.069 | -1.480 | -0.411 | data, clock |
| race0 | tt | M6 | rise | +0.000 | +0.000 | +0.468 | +0.532 | -0.468 | -0.532 | -0.064 |  |
| race0 | tt | M6 | fall | +0.000 | +0.000 | +0.489 | +0.505 | -0.489 | -0.505 | -0.016 |  |
| race0 | tt | M7 | rise | +0.000 | +0.000 | +1.683 | +1.953 | -1.683 | -1.953 | -0.270 |  |
| race0 | tt | M7 | fall | +0.000 | +0.000 | +1.744 | +1.861 | -1.744 | -1.861 | -0.117 |  |
| race0 | ss | M4 | rise | +6.307 | +6.271 | +5.654 | +5.805 | +0.653 | +0.467 | -0.186 | data, clock |
| race0 | ss | M4 | fall | +5.045 | +5.035 | +4.396 | +4.517 | +0.649 | +0.518 | -0.131 | data, clock |
| race0 | ss | M5 | rise | +4.285 | +4.308 | +9.844 | +10.863 | -5.559 | -6.555 | -0.996 | data, clock |
| race0 | ss | M5 | fall | +3.441 | +3.481 | +7.124 | +7.886 | -3.683 | -4.405 | -0.722 | data, clock |
| race0 | ss | M6 | rise | +0.000 | +0.000 | +0.734 | +0.733 | -0.734 | -0.733 | +0.001 |  |
| race0 | ss | M6 | fall | +0.000 | +0.000 | +0.746 | +0.767 | -0.746 | -0.767 | -0.021 |  |
| race0 | ss | M7 | rise | +0.000 | +0.000 | +2.621 | +2.695 | -2.621 | -2.695 | -0.074 | clock |
| race0 | ss | M7 | fall | +0.000 | +0.000 | +2.674 | +2.822 | -2.674 | -2.822 | -0.148 | clock |
| race1 | tt | M2 | rise | +3.491 | +3.585 | +0.000 | +0.000 | +3.491 | +3.585 | +0.094 | data |
| race1 | tt | M2 | fall | +2.769 | +2.849 | +0.000 | +0.000 | +2.769 | +2.849 | +0.080 | data |
| race1 | tt | M3 | rise | +3.734 | +4.291 | +0.000 | +0.000 | +3.734 | +4.291 | +0.557 | data |
| race1 | tt | M3 | fall | +3.051 | +3.338 | +0.000 | +0.000 | +3.051 | +3.338 | +0.287 | data |
| race1 | tt | M4 | rise | +4.440 | +4.526 | +0.000 | +0.000 | +4.440 | +4.526 | +0.086 | data |
| race1 | tt | M4 | fall | +3.215 | +3.290 | +0.000 | +0.000 | +3.215 | +3.290 | +0.075 | data |
| race1 | tt | M5 | rise | +6.867 | +6.959 | +0.000 | +0.000 | +6.867 | +6.959 | +0.092 | data |
| race1 | tt | M5 | fall | +4.565 | +4.654 | +0.000 | +0.000 | +4.565 | +4.654 | +0.089 | data |
| race1 | tt | M6 | rise | -0.002 | +0.000 | +4.945 | +4.763 | -4.947 | -4.763 | +0.184 | clock |
| race1 | tt | M6 | fall | +0.000 | +0.000 | +5.044 | +4.916 | -5.044 | -4.916 | +0.128 | clock |
| race1 | tt | M7 | rise | +0.000 | +0.000 | +0.237 | +0.231 | -0.237 | -0.231 | +0.006 |  |
| race1 | tt | M7 | fall | +0.000 | +0.000 | +0.235 | +0.222 | -0.235 | -0.222 | +0.013 |  |
| race2 | tt | M2 | rise | +2.143 | +2.140 | +0.000 | +0.000 | +2.143 | +2.140 | -0.003 | data |
| race2 | tt | M2 | fall | +1.865 | +1.863 | +0.000 | +0.000 | +1.865 | +1.863 | -0.002 |  |
| race2 | tt | M3 | rise | +1.113 | +1.142 | +0.000 | +0.000 | +1.113 | +1.142 | +0.029 |  |
| race2 | tt | M3 | fall | +1.004 | +1.018 | +0.000 | +0.000 | +1.004 | +1.018 | +0.014 |  |
| race2 | tt | M4 | rise | +0.000 | +0.000 | +1.487 | +1.614 | -1.487 | -1.614 | -0.127 |  |
| race2 | tt | M4 | fall | +0.000 | +0.000 | +1.276 | +1.333 | -1.276 | -1.333 | -0.057 |  |
| race2 | tt | M5 | rise | +0.000 | +0.000 | +2.430 | +2.665 | -2.430 | -2.665 | -0.235 | clock |
| race2 | tt | M5 | fall | +0.000 | +0.000 | +2.148 | +2.297 | -2.148 | -2.297 | -0.149 | clock |
| race2 | tt | M6 | rise | +0.000 | +0.000 | +0.358 | +0.348 | -0.358 | -0.348 | +0.010 |  |
| race2 | tt | M6 | fall | +0.000 | +0.000 | +0.315 | +0.295 | -0.315 | -0.295 | +0.020 |  |
| race2 | tt | M7 | rise | +0.000 | +0.000 | +2.583 | +2.586 | -2.583 | -2.586 | -0.003 | clock |
| race2 | tt | M7 | fall | +0.000 | +0.000 | +2.186 | +2.170 | -2.186 | -2.170 | +0.016 | clock |

## Delay calculators and tie methods

Each STA variant of our Liberty over every row above. Arrival errors are absolute, over the four endpoint arrivals of both checks and both root edges. Slack changes are recomputed for each variant from the rows, as each layer-alone-H corner against the corner with that layer at L, for the hold check and both root edges. The stage judged `ours dmp_ceff_elmore case`.

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 0.93 | 2.60 | 0.996 |
| `ours dmp_ceff_two_pole case` | 0.99 | 2.64 | 1.336 |
| `ours arnoldi case` | 2.13 | 12.12 | 1.385 |
| `ours prima case` | 0.93 | 2.60 | 0.996 |
| `ours dmp_ceff_elmore logic` | 0.93 | 2.60 | 0.996 |
| `ours dmp_ceff_elmore netlist` | 0.92 | 2.60 | 0.996 |

The kit's shipped Liberty beside ours, with the same figures:

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 0.93 | 2.60 | 0.996 |
| `kit dmp_ceff_elmore case` | 2.07 | 5.30 | 0.327 |

## Slew at tied gates

OpenSTA 3.1.0 merges the output slew of a pin over every when group of the arc, disabled ones included, into its min and max slews. The table gives ngspice's slew at the output of each data gate with tied side inputs against the max and min slew of `ours dmp_ceff_elmore case`, at the nominal layer corner, in ps. The edge is the root edge.

| race | PVT | pin | cell | edge | ngspice | STA max | STA min | max error % | min error % |
|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 50.475 | 49.990 | 49.397 | -0.96 | -2.14 |
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 41.107 | 41.574 | 40.100 | +1.13 | -2.45 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | rise | 81.030 | 80.546 | 79.650 | -0.60 | -1.70 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | fall | 62.271 | 63.250 | 60.681 | +1.57 | -2.55 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 57.000 | 56.770 | 56.026 | -0.40 | -1.71 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 45.460 | 46.872 | 45.510 | +3.11 | +0.11 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | rise | 38.271 | 35.390 | 34.590 | -7.53 | -9.62 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | fall | 30.308 | 29.498 | 27.923 | -2.67 | -7.87 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | rise | 83.114 | 82.235 | 81.245 | -1.06 | -2.25 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | fall | 35.998 | 61.621 | 35.292 | +71.18 | -1.96 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 30.370 | 28.581 | 27.965 | -5.89 | -7.92 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 25.660 | 24.480 | 23.016 | -4.60 | -10.30 |

## Halving and runs

Each halving run repeats a race at its nominal layer corner with the maximum time step halved. The largest move of any pin arrival is held to 0.1 ps or 0.5 % of the arrival.

| race | PVT | maximum step ps | largest move ps | result |
|---|---|---|---|---|
| race0 | ff | 2.000 | 0.057 | passed |
| race0 | ss | 2.000 | 0.013 | passed |

The stage made 36 ngspice jobs, of which 1 were cache hits and 35 ran ngspice for 55.8 s in all. The results above come from 36 of them.

| solver setting | options | runs kept |
|---|---|---|
| 0 | `abstol=1e-10` | 36 |

No run failed.

