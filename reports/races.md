# Race timing

Made by `itwire race --spec spec/ci.toml --out build/races --jobs 2 --cache build/race-cold --report reports/races.md` at commit cbaf6ac. The summary was written by itwire race from spec/ci.toml. We timed 3 races of a clock branch against a data branch at the PVT corners ss, tt, in 32 combinations of race, PVT corner and layer corner, each in ngspice and in OpenSTA. ngspice is the reference, and every error is STA minus ngspice. The gates judge the STA variant `ours dmp_ceff_elmore case` (Liberty, delay calculator, tie method). Every gate passed.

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
| race0 | tt | nominal | rise | 77.682 | 78.604 | +1.19 | 107.202 | 109.084 | +1.76 | -34.520 | -35.480 | -0.960 | 1019.520 | 1020.480 | +0.960 |
| race0 | tt | nominal | fall | 79.670 | 80.530 | +1.08 | 102.182 | 105.655 | +3.40 | -27.512 | -30.126 | -2.614 | 1012.512 | 1015.125 | +2.613 |
| race0 | tt | --LLLL | rise | 74.526 | 75.426 | +1.21 | 101.961 | 103.382 | +1.39 | -32.435 | -32.956 | -0.521 | 1017.435 | 1017.956 | +0.521 |
| race0 | tt | --LLLL | fall | 76.936 | 77.787 | +1.11 | 97.732 | 100.957 | +3.30 | -25.796 | -28.170 | -2.374 | 1010.796 | 1013.169 | +2.373 |
| race0 | tt | --HHHH | rise | 80.789 | 81.730 | +1.16 | 112.017 | 114.146 | +1.90 | -36.228 | -37.416 | -1.188 | 1021.228 | 1022.416 | +1.188 |
| race0 | tt | --HHHH | fall | 82.347 | 83.201 | +1.04 | 106.231 | 109.840 | +3.40 | -28.884 | -31.639 | -2.755 | 1013.884 | 1016.638 | +2.754 |
| race0 | tt | --HLLL | rise | 78.249 | 79.160 | +1.16 | 105.642 | 106.954 | +1.24 | -32.393 | -32.794 | -0.401 | 1017.393 | 1017.794 | +0.401 |
| race0 | tt | --HLLL | fall | 80.142 | 80.973 | +1.04 | 100.998 | 104.295 | +3.26 | -25.856 | -28.322 | -2.466 | 1010.856 | 1013.321 | +2.465 |
| race0 | tt | --LHLL | rise | 77.115 | 78.060 | +1.23 | 106.474 | 108.503 | +1.91 | -34.359 | -35.443 | -1.084 | 1019.359 | 1020.443 | +1.084 |
| race0 | tt | --LHLL | fall | 79.193 | 80.061 | +1.10 | 101.058 | 104.622 | +3.53 | -26.865 | -29.561 | -2.696 | 1011.865 | 1014.560 | +2.695 |
| race0 | tt | --LLHL | rise | 74.526 | 75.426 | +1.21 | 102.429 | 103.920 | +1.46 | -32.903 | -33.493 | -0.590 | 1017.903 | 1018.493 | +0.590 |
| race0 | tt | --LLHL | fall | 76.936 | 77.787 | +1.11 | 98.221 | 101.468 | +3.31 | -26.285 | -28.681 | -2.396 | 1011.285 | 1013.680 | +2.395 |
| race0 | tt | --LLLH | rise | 74.526 | 75.426 | +1.21 | 103.644 | 105.268 | +1.57 | -34.118 | -34.841 | -0.723 | 1019.118 | 1019.841 | +0.723 |
| race0 | tt | --LLLH | fall | 76.936 | 77.787 | +1.11 | 99.476 | 102.774 | +3.32 | -27.540 | -29.988 | -2.448 | 1012.540 | 1014.987 | +2.447 |
| race0 | ss | nominal | rise | 117.384 | 118.270 | +0.76 | 159.823 | 164.688 | +3.04 | -47.439 | -51.418 | -3.979 | 1032.439 | 1036.418 | +3.979 |
| race0 | ss | nominal | fall | 119.326 | 119.942 | +0.52 | 143.260 | 148.562 | +3.70 | -28.934 | -33.620 | -4.686 | 1013.934 | 1018.620 | +4.686 |
| race0 | ss | --LLLL | rise | 112.088 | 112.997 | +0.81 | 150.277 | 154.440 | +2.77 | -43.189 | -46.443 | -3.254 | 1028.189 | 1031.443 | +3.254 |
| race0 | ss | --LLLL | fall | 115.080 | 115.688 | +0.53 | 135.701 | 140.397 | +3.46 | -25.621 | -29.709 | -4.088 | 1010.621 | 1014.708 | +4.087 |
| race0 | ss | --HHHH | rise | 122.617 | 123.522 | +0.74 | 168.938 | 174.320 | +3.19 | -51.321 | -55.798 | -4.477 | 1036.321 | 1040.798 | +4.477 |
| race0 | ss | --HHHH | fall | 123.488 | 124.122 | +0.51 | 150.445 | 155.997 | +3.69 | -31.957 | -36.875 | -4.918 | 1016.957 | 1021.875 | +4.918 |
| race0 | ss | --HLLL | rise | 118.395 | 119.251 | +0.72 | 155.931 | 160.233 | +2.76 | -42.536 | -45.982 | -3.446 | 1027.536 | 1030.982 | +3.446 |
| race0 | ss | --HLLL | fall | 120.125 | 120.716 | +0.49 | 140.097 | 144.903 | +3.43 | -24.972 | -29.186 | -4.214 | 1009.972 | 1014.186 | +4.214 |
| race0 | ss | --LHLL | rise | 116.373 | 117.281 | +0.78 | 160.121 | 165.324 | +3.25 | -48.748 | -53.043 | -4.295 | 1033.748 | 1038.043 | +4.295 |
| race0 | ss | --LHLL | fall | 118.521 | 119.158 | +0.54 | 142.825 | 148.253 | +3.80 | -29.304 | -34.094 | -4.790 | 1014.304 | 1019.094 | +4.790 |
| race0 | ss | --LLHL | rise | 112.088 | 112.997 | +0.81 | 151.011 | 155.180 | +2.76 | -43.923 | -47.183 | -3.260 | 1028.923 | 1032.183 | +3.260 |
| race0 | ss | --LLHL | fall | 115.080 | 115.688 | +0.53 | 136.447 | 141.172 | +3.46 | -26.367 | -30.483 | -4.116 | 1011.367 | 1015.483 | +4.116 |
| race0 | ss | --LLLH | rise | 112.088 | 112.997 | +0.81 | 152.898 | 157.119 | +2.76 | -45.810 | -49.121 | -3.311 | 1030.810 | 1034.121 | +3.311 |
| race0 | ss | --LLLH | fall | 115.080 | 115.688 | +0.53 | 138.375 | 143.184 | +3.48 | -28.295 | -32.496 | -4.201 | 1013.295 | 1017.495 | +4.200 |
| race1 | tt | nominal | rise | 205.891 | 207.890 | +0.97 | 53.632 | 53.473 | -0.30 | 147.259 | 149.417 | +2.158 | 837.741 | 835.252 | -2.489 |
| race1 | tt | nominal | fall | 187.252 | 188.368 | +0.60 | 56.464 | 56.776 | +0.55 | 125.788 | 126.592 | +0.804 | 859.212 | 857.620 | -1.592 |
| race1 | tt | LLLLLL | rise | 196.584 | 198.189 | +0.82 | 51.035 | 50.982 | -0.10 | 140.549 | 142.207 | +1.658 | 844.451 | 842.453 | -1.998 |
| race1 | tt | LLLLLL | fall | 180.404 | 181.315 | +0.50 | 53.811 | 54.210 | +0.74 | 121.593 | 122.104 | +0.511 | 863.407 | 862.070 | -1.337 |
| race1 | tt | HHHHHH | rise | 214.870 | 217.326 | +1.14 | 56.217 | 55.944 | -0.49 | 153.653 | 156.382 | +2.729 | 831.347 | 828.337 | -3.010 |
| race1 | tt | HHHHHH | fall | 193.787 | 195.186 | +0.72 | 59.077 | 59.326 | +0.42 | 129.710 | 130.860 | +1.150 | 855.290 | 853.372 | -1.918 |
| race1 | tt | HLLLLL | rise | 200.075 | 201.748 | +0.84 | 51.035 | 50.982 | -0.10 | 144.040 | 145.766 | +1.726 | 840.960 | 838.882 | -2.078 |
| race1 | tt | HLLLLL | fall | 183.173 | 184.127 | +0.52 | 53.811 | 54.210 | +0.74 | 124.362 | 124.917 | +0.555 | 860.638 | 859.240 | -1.398 |
| race1 | tt | LHLLLL | rise | 200.318 | 202.448 | +1.06 | 51.035 | 50.982 | -0.10 | 144.283 | 146.466 | +2.183 | 840.717 | 838.253 | -2.464 |
| race1 | tt | LHLLLL | fall | 183.455 | 184.577 | +0.61 | 53.811 | 54.210 | +0.74 | 124.644 | 125.367 | +0.723 | 860.356 | 858.813 | -1.543 |
| race1 | tt | LLHLLL | rise | 201.024 | 202.706 | +0.84 | 51.035 | 50.982 | -0.10 | 144.989 | 146.724 | +1.735 | 840.011 | 837.948 | -2.063 |
| race1 | tt | LLHLLL | fall | 183.619 | 184.597 | +0.53 | 53.811 | 54.210 | +0.74 | 124.808 | 125.386 | +0.578 | 860.192 | 858.829 | -1.363 |
| race1 | tt | LLLHLL | rise | 203.451 | 205.138 | +0.83 | 51.035 | 50.982 | -0.10 | 147.416 | 149.156 | +1.740 | 837.584 | 835.508 | -2.076 |
| race1 | tt | LLLHLL | fall | 184.969 | 185.961 | +0.54 | 53.811 | 54.210 | +0.74 | 126.158 | 126.751 | +0.593 | 858.842 | 857.468 | -1.374 |
| race1 | tt | LLLLHL | rise | 196.582 | 198.189 | +0.82 | 55.980 | 55.718 | -0.47 | 135.602 | 137.471 | +1.869 | 849.398 | 847.190 | -2.208 |
| race1 | tt | LLLLHL | fall | 180.404 | 181.315 | +0.50 | 58.855 | 59.108 | +0.43 | 116.549 | 117.207 | +0.658 | 868.451 | 866.967 | -1.484 |
| race1 | tt | LLLLLH | rise | 196.584 | 198.189 | +0.82 | 51.272 | 51.211 | -0.12 | 140.312 | 141.978 | +1.666 | 844.688 | 842.682 | -2.006 |
| race1 | tt | LLLLLH | fall | 180.404 | 181.315 | +0.50 | 54.046 | 54.431 | +0.71 | 121.358 | 121.883 | +0.525 | 863.642 | 862.291 | -1.351 |
| race2 | tt | nominal | rise | 59.753 | 60.002 | +0.42 | 79.857 | 80.376 | +0.65 | -25.104 | -25.374 | -0.270 | 1010.104 | 1010.373 | +0.269 |
| race2 | tt | nominal | fall | 62.964 | 63.269 | +0.48 | 78.343 | 78.670 | +0.42 | -20.379 | -20.401 | -0.022 | 1005.379 | 1005.400 | +0.021 |
| race2 | tt | LLLLLL | rise | 58.116 | 58.374 | +0.44 | 76.409 | 76.779 | +0.48 | -23.293 | -23.405 | -0.112 | 1008.293 | 1008.404 | +0.111 |
| race2 | tt | LLLLLL | fall | 61.515 | 61.840 | +0.53 | 75.355 | 75.635 | +0.37 | -18.840 | -18.795 | +0.045 | 1003.840 | 1003.794 | -0.046 |
| race2 | tt | HHHHHH | rise | 61.352 | 61.613 | +0.43 | 83.194 | 83.763 | +0.68 | -26.842 | -27.150 | -0.308 | 1011.842 | 1012.150 | +0.308 |
| race2 | tt | HHHHHH | fall | 64.367 | 64.685 | +0.49 | 81.203 | 81.605 | +0.49 | -21.836 | -21.919 | -0.083 | 1006.836 | 1006.919 | +0.083 |
| race2 | tt | HLLLLL | rise | 60.259 | 60.488 | +0.38 | 76.409 | 76.779 | +0.48 | -21.150 | -21.291 | -0.141 | 1006.150 | 1006.291 | +0.141 |
| race2 | tt | HLLLLL | fall | 63.380 | 63.681 | +0.47 | 75.355 | 75.635 | +0.37 | -16.975 | -16.954 | +0.021 | 1001.975 | 1001.954 | -0.021 |
| race2 | tt | LHLLLL | rise | 59.229 | 59.502 | +0.46 | 76.409 | 76.779 | +0.48 | -22.180 | -22.277 | -0.097 | 1007.180 | 1007.277 | +0.097 |
| race2 | tt | LHLLLL | fall | 62.519 | 62.849 | +0.53 | 75.355 | 75.635 | +0.37 | -17.836 | -17.786 | +0.050 | 1002.836 | 1002.785 | -0.051 |
| race2 | tt | LLHLLL | rise | 58.116 | 58.374 | +0.44 | 77.896 | 78.379 | +0.62 | -24.780 | -25.004 | -0.224 | 1009.780 | 1010.004 | +0.224 |
| race2 | tt | LLHLLL | fall | 61.515 | 61.840 | +0.53 | 76.631 | 76.949 | +0.41 | -20.116 | -20.109 | +0.007 | 1005.116 | 1005.108 | -0.008 |
| race2 | tt | LLLHLL | rise | 58.116 | 58.374 | +0.44 | 78.839 | 79.422 | +0.74 | -25.723 | -26.048 | -0.325 | 1010.723 | 1011.047 | +0.324 |
| race2 | tt | LLLHLL | fall | 61.515 | 61.840 | +0.53 | 77.503 | 77.908 | +0.52 | -20.988 | -21.068 | -0.080 | 1005.988 | 1006.067 | +0.079 |
| race2 | tt | LLLLHL | rise | 58.116 | 58.374 | +0.44 | 76.767 | 77.126 | +0.47 | -23.651 | -23.751 | -0.100 | 1008.651 | 1008.751 | +0.100 |
| race2 | tt | LLLLHL | fall | 61.515 | 61.840 | +0.53 | 75.670 | 75.930 | +0.34 | -19.155 | -19.090 | +0.065 | 1004.155 | 1004.089 | -0.066 |
| race2 | tt | LLLLLH | rise | 58.116 | 58.374 | +0.44 | 78.992 | 79.347 | +0.45 | -25.876 | -25.973 | -0.097 | 1010.876 | 1010.973 | +0.097 |
| race2 | tt | LLLLLH | fall | 61.515 | 61.840 | +0.53 | 77.541 | 77.789 | +0.32 | -21.026 | -20.949 | +0.077 | 1006.026 | 1005.948 | -0.078 |

## Layer sensitivities

Changes in ps when one used layer goes from L to H with the other used layers at L, for the hold check of `ours dmp_ceff_elmore case`. The last column names each branch whose ngspice change is 2 ps or more, which the branch-change gate judges. The setup changes carry the same ngspice figures with the slack sign reversed, so they are left out here.

| race | PVT | layer | edge | data ngspice | data STA | clock ngspice | clock STA | hold slack ngspice | hold slack STA | error ps | judged |
|---|---|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | M4 | rise | +3.723 | +3.733 | +3.681 | +3.571 | +0.042 | +0.162 | +0.120 | data, clock |
| race0 | tt | M4 | fall | +3.206 | +3.186 | +3.266 | +3.338 | -0.060 | -0.152 | -0.092 | data, clock |
| race0 | tt | M5 | rise | +2.589 | +2.634 | +4.513 | +5.120 | -1.924 | -2.487 | -0.563 | data, clock |
| race0 | tt | M5 | fall | +2.257 | +2.275 | +3.326 | +3.665 | -1.069 | -1.391 | -0.322 | data, clock |
| race0 | tt | M6 | rise | +0.000 | +0.000 | +0.468 | +0.538 | -0.468 | -0.538 | -0.070 |  |
| race0 | tt | M6 | fall | +0.000 | +0.000 | +0.489 | +0.511 | -0.489 | -0.511 | -0.022 |  |
| race0 | tt | M7 | rise | +0.000 | +0.000 | +1.683 | +1.885 | -1.683 | -1.885 | -0.202 |  |
| race0 | tt | M7 | fall | +0.000 | +0.000 | +1.744 | +1.817 | -1.744 | -1.817 | -0.073 |  |
| race0 | ss | M4 | rise | +6.307 | +6.253 | +5.654 | +5.792 | +0.653 | +0.461 | -0.192 | data, clock |
| race0 | ss | M4 | fall | +5.045 | +5.028 | +4.396 | +4.505 | +0.649 | +0.523 | -0.126 | data, clock |
| race0 | ss | M5 | rise | +4.285 | +4.284 | +9.844 | +10.884 | -5.559 | -6.600 | -1.041 | data, clock |
| race0 | ss | M5 | fall | +3.441 | +3.470 | +7.124 | +7.856 | -3.683 | -4.385 | -0.702 | data, clock |
| race0 | ss | M6 | rise | +0.000 | +0.000 | +0.734 | +0.740 | -0.734 | -0.740 | -0.006 |  |
| race0 | ss | M6 | fall | +0.000 | +0.000 | +0.746 | +0.775 | -0.746 | -0.775 | -0.029 |  |
| race0 | ss | M7 | rise | +0.000 | +0.000 | +2.621 | +2.678 | -2.621 | -2.678 | -0.057 | clock |
| race0 | ss | M7 | fall | +0.000 | +0.000 | +2.674 | +2.787 | -2.674 | -2.787 | -0.113 | clock |
| race1 | tt | M2 | rise | +3.491 | +3.559 | +0.000 | +0.000 | +3.491 | +3.559 | +0.068 | data |
| race1 | tt | M2 | fall | +2.769 | +2.812 | +0.000 | +0.000 | +2.769 | +2.812 | +0.043 | data |
| race1 | tt | M3 | rise | +3.734 | +4.259 | +0.000 | +0.000 | +3.734 | +4.259 | +0.525 | data |
| race1 | tt | M3 | fall | +3.051 | +3.262 | +0.000 | +0.000 | +3.051 | +3.262 | +0.211 | data |
| race1 | tt | M4 | rise | +4.440 | +4.517 | +0.000 | +0.000 | +4.440 | +4.517 | +0.077 | data |
| race1 | tt | M4 | fall | +3.215 | +3.282 | +0.000 | +0.000 | +3.215 | +3.282 | +0.067 | data |
| race1 | tt | M5 | rise | +6.867 | +6.949 | +0.000 | +0.000 | +6.867 | +6.949 | +0.082 | data |
| race1 | tt | M5 | fall | +4.565 | +4.646 | +0.000 | +0.000 | +4.565 | +4.646 | +0.081 | data |
| race1 | tt | M6 | rise | -0.002 | +0.000 | +4.945 | +4.736 | -4.947 | -4.736 | +0.211 | clock |
| race1 | tt | M6 | fall | +0.000 | +0.000 | +5.044 | +4.897 | -5.044 | -4.897 | +0.147 | clock |
| race1 | tt | M7 | rise | +0.000 | +0.000 | +0.237 | +0.229 | -0.237 | -0.229 | +0.008 |  |
| race1 | tt | M7 | fall | +0.000 | +0.000 | +0.235 | +0.221 | -0.235 | -0.221 | +0.014 |  |
| race2 | tt | M2 | rise | +2.143 | +2.113 | +0.000 | +0.000 | +2.143 | +2.113 | -0.030 | data |
| race2 | tt | M2 | fall | +1.865 | +1.841 | +0.000 | +0.000 | +1.865 | +1.841 | -0.024 |  |
| race2 | tt | M3 | rise | +1.113 | +1.127 | +0.000 | +0.000 | +1.113 | +1.127 | +0.014 |  |
| race2 | tt | M3 | fall | +1.004 | +1.009 | +0.000 | +0.000 | +1.004 | +1.009 | +0.005 |  |
| race2 | tt | M4 | rise | +0.000 | +0.000 | +1.487 | +1.600 | -1.487 | -1.600 | -0.113 |  |
| race2 | tt | M4 | fall | +0.000 | +0.000 | +1.276 | +1.314 | -1.276 | -1.314 | -0.038 |  |
| race2 | tt | M5 | rise | +0.000 | +0.000 | +2.430 | +2.643 | -2.430 | -2.643 | -0.213 | clock |
| race2 | tt | M5 | fall | +0.000 | +0.000 | +2.148 | +2.273 | -2.148 | -2.273 | -0.125 | clock |
| race2 | tt | M6 | rise | +0.000 | +0.000 | +0.358 | +0.347 | -0.358 | -0.347 | +0.011 |  |
| race2 | tt | M6 | fall | +0.000 | +0.000 | +0.315 | +0.294 | -0.315 | -0.294 | +0.021 |  |
| race2 | tt | M7 | rise | +0.000 | +0.000 | +2.583 | +2.569 | -2.583 | -2.569 | +0.014 | clock |
| race2 | tt | M7 | fall | +0.000 | +0.000 | +2.186 | +2.154 | -2.186 | -2.154 | +0.032 | clock |

## Delay calculators and tie methods

Each STA variant of our Liberty over every row above. Arrival errors are absolute, over the four endpoint arrivals of both checks and both root edges. Slack changes are recomputed for each variant from the rows, as each layer-alone-H corner against the corner with that layer at L, for the hold check and both root edges. The stage judged `ours dmp_ceff_elmore case`.

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 1.14 | 3.80 | 1.041 |
| `ours dmp_ceff_two_pole case` | 0.83 | 3.44 | 1.314 |
| `ours arnoldi case` | 2.14 | 14.56 | 1.530 |
| `ours prima case` | 1.14 | 3.80 | 1.041 |
| `ours dmp_ceff_elmore logic` | 1.14 | 3.80 | 1.041 |
| `ours dmp_ceff_elmore netlist` | 1.15 | 3.80 | 1.041 |

The kit's shipped Liberty beside ours, with the same figures:

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 1.14 | 3.80 | 1.041 |
| `kit dmp_ceff_elmore case` | 2.07 | 5.30 | 0.327 |

## Slew at tied gates

OpenSTA 3.1.0 merges the output slew of a pin over every when group of the arc, disabled ones included, into its min and max slews. The table gives ngspice's slew at the output of each data gate with tied side inputs against the max and min slew of `ours dmp_ceff_elmore case`, at the nominal layer corner, in ps. The edge is the root edge.

| race | PVT | pin | cell | edge | ngspice | STA max | STA min | max error % | min error % |
|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 50.475 | 51.426 | 50.833 | +1.88 | +0.71 |
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 41.107 | 42.691 | 41.234 | +3.85 | +0.31 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | rise | 81.030 | 82.724 | 81.913 | +2.09 | +1.09 |
| race0 | ss | d1/Y | AO22x1_ASAP7_75t_R | fall | 62.271 | 64.772 | 62.232 | +4.02 | -0.06 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 57.000 | 57.612 | 56.870 | +1.07 | -0.23 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 45.460 | 47.234 | 45.868 | +3.90 | +0.90 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | rise | 38.271 | 36.764 | 35.918 | -3.94 | -6.15 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | fall | 30.308 | 30.366 | 28.710 | +0.19 | -5.27 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | rise | 83.114 | 85.048 | 84.065 | +2.33 | +1.14 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | fall | 35.998 | 63.733 | 36.467 | +77.04 | +1.30 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 30.370 | 29.935 | 29.339 | -1.43 | -3.39 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 25.660 | 25.551 | 24.158 | -0.43 | -5.85 |

## Halving and runs

Each halving run repeats a race at its nominal layer corner with the maximum time step halved. The largest move of any pin arrival is held to 0.1 ps or 0.5 % of the arrival.

| race | PVT | maximum step ps | largest move ps | result |
|---|---|---|---|---|
| race0 | ff | 2.000 | 0.057 | passed |
| race0 | ss | 2.000 | 0.014 | passed |

The stage made 36 ngspice jobs, of which 1 were cache hits and 35 ran ngspice for 64.7 s in all. The results above come from 36 of them.

| solver setting | options | runs kept |
|---|---|---|
| 0 | `abstol=1e-10` | 36 |

No run failed.

