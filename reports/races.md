# Race timing

Made by `itwire race --spec spec/ci.toml --out build/races --report build/races.md --jobs 2 --cache build/cache` at commit 0e96745. The summary was written by itwire race from spec/ci.toml. We timed 3 races of a clock branch against a data branch at the PVT corners ss, tt, in 32 combinations of race, PVT corner and layer corner, each in ngspice and in OpenSTA. ngspice is the reference, and every error is STA minus ngspice. The gates judge the STA variant `ours dmp_ceff_elmore case` (Liberty, delay calculator, tie method). Every gate passed.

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
| race0 | tt | nominal | rise | 77.682 | 78.370 | +0.89 | 107.202 | 105.337 | -1.74 | -34.520 | -31.967 | +2.553 | 1019.520 | 1016.967 | -2.553 |
| race0 | tt | nominal | fall | 79.670 | 81.060 | +1.75 | 102.182 | 102.077 | -0.10 | -27.512 | -26.016 | +1.496 | 1012.512 | 1011.016 | -1.496 |
| race0 | tt | --LLLL | rise | 74.526 | 75.220 | +0.93 | 101.961 | 99.679 | -2.24 | -32.435 | -29.459 | +2.976 | 1017.435 | 1014.459 | -2.976 |
| race0 | tt | --LLLL | fall | 76.936 | 78.320 | +1.80 | 97.732 | 97.417 | -0.32 | -25.796 | -24.098 | +1.698 | 1010.796 | 1009.097 | -1.699 |
| race0 | tt | --HHHH | rise | 80.789 | 81.491 | +0.87 | 112.017 | 110.573 | -1.29 | -36.228 | -34.082 | +2.146 | 1021.228 | 1019.082 | -2.146 |
| race0 | tt | --HHHH | fall | 82.347 | 83.730 | +1.68 | 106.231 | 106.490 | +0.24 | -28.884 | -27.760 | +1.124 | 1013.884 | 1012.760 | -1.124 |
| race0 | tt | --HLLL | rise | 78.249 | 78.929 | +0.87 | 105.642 | 103.278 | -2.24 | -32.393 | -29.349 | +3.044 | 1017.393 | 1014.349 | -3.044 |
| race0 | tt | --HLLL | fall | 80.142 | 81.504 | +1.70 | 100.998 | 100.629 | -0.37 | -25.856 | -24.125 | +1.731 | 1010.856 | 1009.125 | -1.731 |
| race0 | tt | --LHLL | rise | 77.115 | 77.824 | +0.92 | 106.474 | 104.881 | -1.50 | -34.359 | -32.057 | +2.302 | 1019.359 | 1017.056 | -2.303 |
| race0 | tt | --LHLL | fall | 79.193 | 80.593 | +1.77 | 101.058 | 101.100 | +0.04 | -26.865 | -25.508 | +1.357 | 1011.865 | 1010.507 | -1.358 |
| race0 | tt | --LLHL | rise | 74.526 | 75.220 | +0.93 | 102.429 | 100.177 | -2.20 | -32.903 | -29.957 | +2.946 | 1017.903 | 1014.956 | -2.947 |
| race0 | tt | --LLHL | fall | 76.936 | 78.320 | +1.80 | 98.221 | 97.941 | -0.29 | -26.285 | -24.621 | +1.664 | 1011.285 | 1009.620 | -1.665 |
| race0 | tt | --LLLH | rise | 74.526 | 75.220 | +0.93 | 103.644 | 101.505 | -2.06 | -34.118 | -31.285 | +2.833 | 1019.118 | 1016.285 | -2.833 |
| race0 | tt | --LLLH | fall | 76.936 | 78.320 | +1.80 | 99.476 | 99.342 | -0.13 | -27.540 | -26.023 | +1.517 | 1012.540 | 1011.022 | -1.518 |
| race0 | ss | nominal | rise | 117.384 | 118.324 | +0.80 | 159.823 | 159.421 | -0.25 | -47.439 | -46.097 | +1.342 | 1032.439 | 1031.097 | -1.342 |
| race0 | ss | nominal | fall | 119.326 | 121.012 | +1.41 | 143.260 | 144.734 | +1.03 | -28.934 | -28.723 | +0.211 | 1013.934 | 1013.722 | -0.212 |
| race0 | ss | --LLLL | rise | 112.088 | 113.121 | +0.92 | 150.277 | 149.321 | -0.64 | -43.189 | -41.199 | +1.990 | 1028.189 | 1026.199 | -1.990 |
| race0 | ss | --LLLL | fall | 115.080 | 116.716 | +1.42 | 135.701 | 136.760 | +0.78 | -25.621 | -25.044 | +0.577 | 1010.621 | 1010.044 | -0.577 |
| race0 | ss | --HHHH | rise | 122.617 | 123.493 | +0.71 | 168.938 | 169.094 | +0.09 | -51.321 | -50.601 | +0.720 | 1036.321 | 1035.601 | -0.720 |
| race0 | ss | --HHHH | fall | 123.488 | 125.229 | +1.41 | 150.445 | 152.271 | +1.21 | -31.957 | -32.042 | -0.085 | 1016.957 | 1017.041 | +0.084 |
| race0 | ss | --HLLL | rise | 118.395 | 119.301 | +0.77 | 155.931 | 154.964 | -0.62 | -42.536 | -40.663 | +1.873 | 1027.536 | 1025.663 | -1.873 |
| race0 | ss | --HLLL | fall | 120.125 | 121.785 | +1.38 | 140.097 | 141.155 | +0.76 | -24.972 | -24.370 | +0.602 | 1009.972 | 1009.370 | -0.602 |
| race0 | ss | --LHLL | rise | 116.373 | 117.337 | +0.83 | 160.121 | 159.940 | -0.11 | -48.748 | -47.603 | +1.145 | 1033.748 | 1032.602 | -1.146 |
| race0 | ss | --LHLL | fall | 118.521 | 120.231 | +1.44 | 142.825 | 144.533 | +1.20 | -29.304 | -29.302 | +0.002 | 1014.304 | 1014.301 | -0.003 |
| race0 | ss | --LLHL | rise | 112.088 | 113.121 | +0.92 | 151.011 | 150.087 | -0.61 | -43.923 | -41.965 | +1.958 | 1028.923 | 1026.965 | -1.958 |
| race0 | ss | --LLHL | fall | 115.080 | 116.716 | +1.42 | 136.447 | 137.509 | +0.78 | -26.367 | -25.794 | +0.573 | 1011.367 | 1010.793 | -0.574 |
| race0 | ss | --LLLH | rise | 112.088 | 113.121 | +0.92 | 152.898 | 152.131 | -0.50 | -45.810 | -44.010 | +1.800 | 1030.810 | 1029.010 | -1.800 |
| race0 | ss | --LLLH | fall | 115.080 | 116.716 | +1.42 | 138.375 | 139.516 | +0.82 | -28.295 | -27.801 | +0.494 | 1013.295 | 1012.800 | -0.495 |
| race1 | tt | nominal | rise | 205.891 | 203.953 | -0.94 | 53.632 | 54.051 | +0.78 | 147.259 | 144.902 | -2.357 | 837.741 | 839.782 | +2.041 |
| race1 | tt | nominal | fall | 187.252 | 187.940 | +0.37 | 56.464 | 57.691 | +2.17 | 125.788 | 125.248 | -0.540 | 859.212 | 859.003 | -0.209 |
| race1 | tt | LLLLLL | rise | 196.584 | 194.507 | -1.06 | 51.035 | 51.491 | +0.89 | 140.549 | 138.016 | -2.533 | 844.451 | 846.657 | +2.206 |
| race1 | tt | LLLLLL | fall | 180.404 | 181.091 | +0.38 | 53.811 | 55.005 | +2.22 | 121.593 | 121.086 | -0.507 | 863.407 | 863.132 | -0.275 |
| race1 | tt | HHHHHH | rise | 214.870 | 213.115 | -0.82 | 56.217 | 56.581 | +0.65 | 153.653 | 151.534 | -2.119 | 831.347 | 833.185 | +1.838 |
| race1 | tt | HHHHHH | fall | 193.787 | 194.535 | +0.39 | 59.077 | 60.317 | +2.10 | 129.710 | 129.218 | -0.492 | 855.290 | 855.053 | -0.237 |
| race1 | tt | HLLLLL | rise | 200.075 | 197.870 | -1.10 | 51.035 | 51.491 | +0.89 | 144.040 | 141.379 | -2.661 | 840.960 | 843.285 | +2.325 |
| race1 | tt | HLLLLL | fall | 183.173 | 183.787 | +0.33 | 53.811 | 55.005 | +2.22 | 124.362 | 123.781 | -0.581 | 860.638 | 860.421 | -0.217 |
| race1 | tt | LHLLLL | rise | 200.318 | 198.617 | -0.85 | 51.035 | 51.491 | +0.89 | 144.283 | 142.125 | -2.158 | 840.717 | 842.581 | +1.864 |
| race1 | tt | LHLLLL | fall | 183.455 | 184.298 | +0.46 | 53.811 | 55.005 | +2.22 | 124.644 | 124.293 | -0.351 | 860.356 | 859.927 | -0.429 |
| race1 | tt | LLHLLL | rise | 201.024 | 198.938 | -1.04 | 51.035 | 51.491 | +0.89 | 144.989 | 142.447 | -2.542 | 840.011 | 842.241 | +2.230 |
| race1 | tt | LLHLLL | fall | 183.619 | 184.255 | +0.35 | 53.811 | 55.005 | +2.22 | 124.808 | 124.250 | -0.558 | 860.192 | 860.005 | -0.187 |
| race1 | tt | LLLHLL | rise | 203.451 | 201.348 | -1.03 | 51.035 | 51.491 | +0.89 | 147.416 | 144.857 | -2.559 | 837.584 | 839.824 | +2.240 |
| race1 | tt | LLLHLL | fall | 184.969 | 185.576 | +0.33 | 53.811 | 55.005 | +2.22 | 126.158 | 125.571 | -0.587 | 858.842 | 858.687 | -0.155 |
| race1 | tt | LLLLHL | rise | 196.582 | 194.507 | -1.06 | 55.980 | 56.353 | +0.67 | 135.602 | 133.154 | -2.448 | 849.398 | 851.519 | +2.121 |
| race1 | tt | LLLLHL | fall | 180.404 | 181.091 | +0.38 | 58.855 | 60.094 | +2.10 | 116.549 | 115.997 | -0.552 | 868.451 | 868.221 | -0.230 |
| race1 | tt | LLLLLH | rise | 196.584 | 194.507 | -1.06 | 51.272 | 51.723 | +0.88 | 140.312 | 137.783 | -2.529 | 844.688 | 846.889 | +2.201 |
| race1 | tt | LLLLLH | fall | 180.404 | 181.091 | +0.38 | 54.046 | 55.250 | +2.23 | 121.358 | 120.840 | -0.518 | 863.642 | 863.378 | -0.264 |
| race2 | tt | nominal | rise | 59.753 | 60.144 | +0.66 | 79.857 | 80.197 | +0.43 | -25.104 | -25.052 | +0.052 | 1010.104 | 1010.052 | -0.052 |
| race2 | tt | nominal | fall | 62.964 | 63.910 | +1.50 | 78.343 | 79.539 | +1.53 | -20.379 | -20.629 | -0.250 | 1005.379 | 1005.628 | +0.249 |
| race2 | tt | LLLLLL | rise | 58.116 | 58.473 | +0.61 | 76.409 | 76.680 | +0.35 | -23.293 | -23.206 | +0.087 | 1008.293 | 1008.206 | -0.087 |
| race2 | tt | LLLLLL | fall | 61.515 | 62.426 | +1.48 | 75.355 | 76.533 | +1.56 | -18.840 | -19.107 | -0.267 | 1003.840 | 1004.107 | +0.267 |
| race2 | tt | HHHHHH | rise | 61.352 | 61.789 | +0.71 | 83.194 | 83.539 | +0.42 | -26.842 | -26.750 | +0.092 | 1011.842 | 1011.750 | -0.092 |
| race2 | tt | HHHHHH | fall | 64.367 | 65.367 | +1.55 | 81.203 | 82.438 | +1.52 | -21.836 | -22.071 | -0.235 | 1006.836 | 1007.071 | +0.235 |
| race2 | tt | HLLLLL | rise | 60.259 | 60.650 | +0.65 | 76.409 | 76.680 | +0.35 | -21.150 | -21.030 | +0.120 | 1006.150 | 1006.029 | -0.121 |
| race2 | tt | HLLLLL | fall | 63.380 | 64.347 | +1.53 | 75.355 | 76.533 | +1.56 | -16.975 | -17.187 | -0.212 | 1001.975 | 1002.186 | +0.211 |
| race2 | tt | LHLLLL | rise | 59.229 | 59.618 | +0.66 | 76.409 | 76.680 | +0.35 | -22.180 | -22.062 | +0.118 | 1007.180 | 1007.062 | -0.118 |
| race2 | tt | LHLLLL | fall | 62.519 | 63.445 | +1.48 | 75.355 | 76.533 | +1.56 | -17.836 | -18.088 | -0.252 | 1002.836 | 1003.088 | +0.252 |
| race2 | tt | LLHLLL | rise | 58.116 | 58.473 | +0.61 | 77.896 | 78.215 | +0.41 | -24.780 | -24.741 | +0.039 | 1009.780 | 1009.741 | -0.039 |
| race2 | tt | LLHLLL | fall | 61.515 | 62.426 | +1.48 | 76.631 | 77.824 | +1.56 | -20.116 | -20.398 | -0.282 | 1005.116 | 1005.397 | +0.281 |
| race2 | tt | LLLHLL | rise | 58.116 | 58.473 | +0.61 | 78.839 | 79.206 | +0.47 | -25.723 | -25.733 | -0.010 | 1010.723 | 1010.733 | +0.010 |
| race2 | tt | LLLHLL | fall | 61.515 | 62.426 | +1.48 | 77.503 | 78.751 | +1.61 | -20.988 | -21.325 | -0.337 | 1005.988 | 1006.325 | +0.337 |
| race2 | tt | LLLLHL | rise | 58.116 | 58.473 | +0.61 | 76.767 | 77.027 | +0.34 | -23.651 | -23.553 | +0.098 | 1008.651 | 1008.553 | -0.098 |
| race2 | tt | LLLLHL | fall | 61.515 | 62.426 | +1.48 | 75.670 | 76.828 | +1.53 | -19.155 | -19.402 | -0.247 | 1004.155 | 1004.401 | +0.246 |
| race2 | tt | LLLLLH | rise | 58.116 | 58.473 | +0.61 | 78.992 | 79.268 | +0.35 | -25.876 | -25.795 | +0.081 | 1010.876 | 1010.794 | -0.082 |
| race2 | tt | LLLLLH | fall | 61.515 | 62.426 | +1.48 | 77.541 | 78.706 | +1.50 | -21.026 | -21.280 | -0.254 | 1006.026 | 1006.280 | +0.254 |

## Layer sensitivities

Changes in ps when one used layer goes from L to H with the other used layers at L, for the hold check of `ours dmp_ceff_elmore case`. The last column names each branch whose ngspice change is 2 ps or more, which the branch-change gate judges. The setup changes carry the same ngspice figures with the slack sign reversed, so they are left out here.

| race | PVT | layer | edge | data ngspice | data STA | clock ngspice | clock STA | hold slack ngspice | hold slack STA | error ps | judged |
|---|---|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | M4 | rise | +3.723 | +3.708 | +3.681 | +3.598 | +0.042 | +0.110 | +0.068 | data, clock |
| race0 | tt | M4 | fall | +3.206 | +3.185 | +3.266 | +3.212 | -0.060 | -0.027 | +0.033 | data, clock |
| race0 | tt | M5 | rise | +2.589 | +2.604 | +4.513 | +5.202 | -1.924 | -2.598 | -0.674 | data, clock |
| race0 | tt | M5 | fall | +2.257 | +2.273 | +3.326 | +3.683 | -1.069 | -1.410 | -0.341 | data, clock |
| race0 | tt | M6 | rise | +0.000 | +0.000 | +0.468 | +0.498 | -0.468 | -0.498 | -0.030 |  |
| race0 | tt | M6 | fall | +0.000 | +0.000 | +0.489 | +0.523 | -0.489 | -0.524 | -0.035 |  |
| race0 | tt | M7 | rise | +0.000 | +0.000 | +1.683 | +1.826 | -1.683 | -1.826 | -0.143 |  |
| race0 | tt | M7 | fall | +0.000 | +0.000 | +1.744 | +1.925 | -1.744 | -1.925 | -0.181 |  |
| race0 | ss | M4 | rise | +6.307 | +6.180 | +5.654 | +5.643 | +0.653 | +0.537 | -0.116 | data, clock |
| race0 | ss | M4 | fall | +5.045 | +5.069 | +4.396 | +4.395 | +0.649 | +0.674 | +0.025 | data, clock |
| race0 | ss | M5 | rise | +4.285 | +4.216 | +9.844 | +10.619 | -5.559 | -6.403 | -0.844 | data, clock |
| race0 | ss | M5 | fall | +3.441 | +3.516 | +7.124 | +7.773 | -3.683 | -4.257 | -0.574 | data, clock |
| race0 | ss | M6 | rise | +0.000 | +0.000 | +0.734 | +0.766 | -0.734 | -0.766 | -0.032 |  |
| race0 | ss | M6 | fall | +0.000 | +0.000 | +0.746 | +0.749 | -0.746 | -0.749 | -0.003 |  |
| race0 | ss | M7 | rise | +0.000 | +0.000 | +2.621 | +2.810 | -2.621 | -2.810 | -0.189 | clock |
| race0 | ss | M7 | fall | +0.000 | +0.000 | +2.674 | +2.756 | -2.674 | -2.756 | -0.082 | clock |
| race1 | tt | M2 | rise | +3.491 | +3.364 | +0.000 | +0.000 | +3.491 | +3.364 | -0.127 | data |
| race1 | tt | M2 | fall | +2.769 | +2.696 | +0.000 | +0.000 | +2.769 | +2.696 | -0.073 | data |
| race1 | tt | M3 | rise | +3.734 | +4.110 | +0.000 | +0.000 | +3.734 | +4.110 | +0.376 | data |
| race1 | tt | M3 | fall | +3.051 | +3.208 | +0.000 | +0.000 | +3.051 | +3.208 | +0.157 | data |
| race1 | tt | M4 | rise | +4.440 | +4.431 | +0.000 | +0.000 | +4.440 | +4.431 | -0.009 | data |
| race1 | tt | M4 | fall | +3.215 | +3.164 | +0.000 | +0.000 | +3.215 | +3.164 | -0.051 | data |
| race1 | tt | M5 | rise | +6.867 | +6.842 | +0.000 | +0.000 | +6.867 | +6.842 | -0.025 | data |
| race1 | tt | M5 | fall | +4.565 | +4.485 | +0.000 | +0.000 | +4.565 | +4.485 | -0.080 | data |
| race1 | tt | M6 | rise | -0.002 | +0.000 | +4.945 | +4.862 | -4.947 | -4.862 | +0.085 | clock |
| race1 | tt | M6 | fall | +0.000 | +0.000 | +5.044 | +5.089 | -5.044 | -5.089 | -0.045 | clock |
| race1 | tt | M7 | rise | +0.000 | +0.000 | +0.237 | +0.232 | -0.237 | -0.232 | +0.005 |  |
| race1 | tt | M7 | fall | +0.000 | +0.000 | +0.235 | +0.245 | -0.235 | -0.245 | -0.010 |  |
| race2 | tt | M2 | rise | +2.143 | +2.177 | +0.000 | +0.000 | +2.143 | +2.177 | +0.034 | data |
| race2 | tt | M2 | fall | +1.865 | +1.921 | +0.000 | +0.000 | +1.865 | +1.921 | +0.056 |  |
| race2 | tt | M3 | rise | +1.113 | +1.144 | +0.000 | +0.000 | +1.113 | +1.144 | +0.031 |  |
| race2 | tt | M3 | fall | +1.004 | +1.019 | +0.000 | +0.000 | +1.004 | +1.019 | +0.015 |  |
| race2 | tt | M4 | rise | +0.000 | +0.000 | +1.487 | +1.535 | -1.487 | -1.535 | -0.048 |  |
| race2 | tt | M4 | fall | +0.000 | +0.000 | +1.276 | +1.291 | -1.276 | -1.291 | -0.015 |  |
| race2 | tt | M5 | rise | +0.000 | +0.000 | +2.430 | +2.527 | -2.430 | -2.527 | -0.097 | clock |
| race2 | tt | M5 | fall | +0.000 | +0.000 | +2.148 | +2.218 | -2.148 | -2.218 | -0.070 | clock |
| race2 | tt | M6 | rise | +0.000 | +0.000 | +0.358 | +0.347 | -0.358 | -0.347 | +0.011 |  |
| race2 | tt | M6 | fall | +0.000 | +0.000 | +0.315 | +0.295 | -0.315 | -0.295 | +0.020 |  |
| race2 | tt | M7 | rise | +0.000 | +0.000 | +2.583 | +2.588 | -2.583 | -2.588 | -0.005 | clock |
| race2 | tt | M7 | fall | +0.000 | +0.000 | +2.186 | +2.173 | -2.186 | -2.173 | +0.013 | clock |

## Delay calculators and tie methods

Each STA variant of our Liberty over every row above. Arrival errors are absolute, over the four endpoint arrivals of both checks and both root edges. Slack changes are recomputed for each variant from the rows, as each layer-alone-H corner against the corner with that layer at L, for the hold check and both root edges. The stage judged `ours dmp_ceff_elmore case`.

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 1.06 | 2.24 | 0.844 |
| `ours dmp_ceff_two_pole case` | 1.07 | 2.39 | 1.114 |
| `ours arnoldi case` | 2.07 | 10.35 | 1.501 |
| `ours prima case` | 1.06 | 2.24 | 0.844 |
| `ours dmp_ceff_elmore logic` | 1.06 | 2.24 | 0.844 |
| `ours dmp_ceff_elmore netlist` | 1.06 | 2.24 | 0.844 |

The kit's shipped Liberty beside ours, with the same figures:

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 1.06 | 2.24 | 0.844 |
| `kit dmp_ceff_elmore case` | 2.07 | 5.30 | 0.327 |

## Slew at tied gates

OpenSTA 3.1.0 merges the output slew of a pin over every when group of the arc, disabled ones included, into its min and max slews. The table gives ngspice's slew at the output of each data gate with tied side inputs against the max and min slew of `ours dmp_ceff_elmore case`, at the nominal layer corner, in ps. The edge is the root edge.

| race | PVT | pin | cell | edge | ngspice | STA max | STA min | max error % | min error % |
|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 50.475 | 50.076 | 49.394 | -0.79 | -2.14 |
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 41.107 | 41.637 | 40.095 | +1.29 | -2.46 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | rise | 81.030 | 80.685 | 79.648 | -0.43 | -1.71 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | fall | 62.271 | 63.323 | 60.676 | +1.69 | -2.56 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 57.000 | 56.934 | 56.022 | -0.12 | -1.72 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 45.460 | 47.072 | 45.513 | +3.55 | +0.12 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | rise | 38.271 | 35.482 | 34.583 | -7.29 | -9.64 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | fall | 30.308 | 29.794 | 27.918 | -1.69 | -7.88 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | rise | 83.114 | 82.305 | 81.245 | -0.97 | -2.25 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | fall | 35.998 | 63.748 | 35.287 | +77.09 | -1.97 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 30.370 | 28.571 | 27.960 | -5.92 | -7.94 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 25.660 | 24.479 | 23.079 | -4.60 | -10.06 |

## Halving and runs

Each halving run repeats a race at its nominal layer corner with the maximum time step halved. The largest move of any pin arrival is held to 0.1 ps or 0.5 % of the arrival.

| race | PVT | maximum step ps | largest move ps | result |
|---|---|---|---|---|
| race0 | ff | 2.000 | 0.057 | passed |
| race0 | ss | 2.000 | 0.013 | passed |

The stage made 36 ngspice jobs, of which 1 were cache hits and 35 ran ngspice for 47.4 s in all. The results above come from 36 of them.

| solver setting | options | runs kept |
|---|---|---|
| 0 | `abstol=1e-10` | 36 |

No run failed.

