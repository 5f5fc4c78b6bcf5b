# Race timing

Made by `itwire race --spec spec/ci.toml --out build/races --jobs 2 --cache build/race-cold --report reports/races.md` at commit 658fd56. The summary was written by itwire race from spec/ci.toml. We timed 3 races of a clock branch against a data branch at the PVT corner tt, in 25 combinations of race, PVT corner and layer corner, each in ngspice and in OpenSTA. ngspice is the reference, and every error is STA minus ngspice. The gates judge the STA variant `ours dmp_ceff_elmore case` (Liberty, delay calculator, tie method). Every gate passed.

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
| sta | every OpenSTA run finishes without a warning or error | 175 runs | passed |
| definition | OpenSTA's hold and setup slack within 0.01 ps of the slack from its own arrivals | 100 slacks | passed |
| halving | no pin arrival moves more than 0.1 ps and 0.5 % when the maximum time step is halved | 2 corners | passed |
| arrival | endpoint arrival within 10 % of ngspice | 200 arrivals | passed |
| slack | slack within 10 % of the longer branch's ngspice arrival | 100 slacks | passed |
| change | branch change of the same sign as ngspice and within 25 % or 0.5 ps, where ngspice moves 2 ps or more | 46 of 128 changes | passed |
| slack_change | slack change within 25 % of both branches' ngspice changes, or 0.5 ps | 64 slack changes | passed |
| sample | at least 3 judged race-branch-layer pairs, with slack effects of both signs | 12 pairs | passed |

No gate failed.

## Arrivals and slacks

Endpoint arrivals and slacks of `ours dmp_ceff_elmore case` after each root edge, in ps. The STA arrivals are the ones the hold check uses (earliest data, latest clock). Hold slack is data minus clock minus the hold margin, and setup slack is clock plus the period minus data minus the setup margin.

| race | PVT | layers | edge | data ngspice | data STA | error % | clock ngspice | clock STA | error % | hold ngspice | hold STA | error ps | setup ngspice | setup STA | error ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | nominal | rise | 77.577 | 78.604 | +1.32 | 107.193 | 109.084 | +1.76 | -34.616 | -35.480 | -0.864 | 1019.616 | 1020.480 | +0.864 |
| race0 | tt | nominal | fall | 79.594 | 80.530 | +1.18 | 102.166 | 105.655 | +3.42 | -27.572 | -30.126 | -2.554 | 1012.572 | 1015.125 | +2.553 |
| race0 | tt | --LLLL | rise | 74.412 | 75.426 | +1.36 | 101.952 | 103.382 | +1.40 | -32.540 | -32.956 | -0.416 | 1017.540 | 1017.956 | +0.415 |
| race0 | tt | --LLLL | fall | 76.853 | 77.787 | +1.21 | 97.718 | 100.957 | +3.32 | -25.864 | -28.170 | -2.306 | 1010.864 | 1013.169 | +2.305 |
| race0 | tt | --HHHH | rise | 80.680 | 81.730 | +1.30 | 112.009 | 114.146 | +1.91 | -36.328 | -37.416 | -1.088 | 1021.328 | 1022.416 | +1.088 |
| race0 | tt | --HHHH | fall | 82.267 | 83.201 | +1.14 | 106.211 | 109.840 | +3.42 | -28.945 | -31.639 | -2.694 | 1013.945 | 1016.638 | +2.693 |
| race0 | tt | --HLLL | rise | 78.135 | 79.160 | +1.31 | 105.628 | 106.954 | +1.25 | -32.493 | -32.794 | -0.301 | 1017.493 | 1017.794 | +0.301 |
| race0 | tt | --HLLL | fall | 80.059 | 80.973 | +1.14 | 100.980 | 104.295 | +3.28 | -25.921 | -28.322 | -2.401 | 1010.921 | 1013.321 | +2.400 |
| race0 | tt | --LHLL | rise | 77.003 | 78.060 | +1.37 | 106.468 | 108.503 | +1.91 | -34.464 | -35.443 | -0.978 | 1019.464 | 1020.443 | +0.978 |
| race0 | tt | --LHLL | fall | 79.115 | 80.061 | +1.20 | 101.045 | 104.622 | +3.54 | -26.931 | -29.561 | -2.630 | 1011.931 | 1014.560 | +2.630 |
| race0 | tt | --LLHL | rise | 74.412 | 75.426 | +1.36 | 102.422 | 103.920 | +1.46 | -33.010 | -33.493 | -0.484 | 1018.010 | 1018.493 | +0.483 |
| race0 | tt | --LLHL | fall | 76.853 | 77.787 | +1.21 | 98.206 | 101.468 | +3.32 | -26.353 | -28.681 | -2.328 | 1011.353 | 1013.680 | +2.327 |
| race0 | tt | --LLLH | rise | 74.412 | 75.426 | +1.36 | 103.631 | 105.268 | +1.58 | -34.220 | -34.841 | -0.622 | 1019.220 | 1019.841 | +0.622 |
| race0 | tt | --LLLH | fall | 76.853 | 77.787 | +1.21 | 99.465 | 102.774 | +3.33 | -27.611 | -29.988 | -2.376 | 1012.611 | 1014.987 | +2.375 |
| race1 | tt | nominal | rise | 205.713 | 207.890 | +1.06 | 53.613 | 53.473 | -0.26 | 147.100 | 149.417 | +2.318 | 837.900 | 835.252 | -2.649 |
| race1 | tt | nominal | fall | 187.112 | 188.368 | +0.67 | 56.433 | 56.776 | +0.61 | 125.679 | 126.592 | +0.914 | 859.321 | 857.620 | -1.701 |
| race1 | tt | LLLLLL | rise | 196.400 | 198.189 | +0.91 | 51.008 | 50.982 | -0.05 | 140.391 | 142.207 | +1.816 | 844.609 | 842.453 | -2.155 |
| race1 | tt | LLLLLL | fall | 180.253 | 181.315 | +0.59 | 53.785 | 54.210 | +0.79 | 121.468 | 122.104 | +0.636 | 863.532 | 862.070 | -1.462 |
| race1 | tt | HHHHHH | rise | 214.693 | 217.326 | +1.23 | 56.190 | 55.944 | -0.44 | 153.503 | 156.382 | +2.879 | 831.497 | 828.337 | -3.160 |
| race1 | tt | HHHHHH | fall | 193.654 | 195.186 | +0.79 | 59.053 | 59.326 | +0.46 | 129.601 | 130.860 | +1.258 | 855.399 | 853.372 | -2.027 |
| race1 | tt | HLLLLL | rise | 199.890 | 201.748 | +0.93 | 51.008 | 50.982 | -0.05 | 143.882 | 145.766 | +1.884 | 841.118 | 838.882 | -2.236 |
| race1 | tt | HLLLLL | fall | 183.029 | 184.127 | +0.60 | 53.783 | 54.210 | +0.79 | 124.246 | 124.917 | +0.671 | 860.754 | 859.240 | -1.515 |
| race1 | tt | LHLLLL | rise | 200.135 | 202.448 | +1.16 | 51.008 | 50.982 | -0.05 | 144.126 | 146.466 | +2.339 | 840.873 | 838.253 | -2.620 |
| race1 | tt | LHLLLL | fall | 183.322 | 184.577 | +0.68 | 53.783 | 54.210 | +0.79 | 124.539 | 125.367 | +0.827 | 860.461 | 858.813 | -1.647 |
| race1 | tt | LLHLLL | rise | 200.846 | 202.706 | +0.93 | 51.008 | 50.982 | -0.05 | 144.838 | 146.724 | +1.886 | 840.162 | 837.948 | -2.214 |
| race1 | tt | LLHLLL | fall | 183.478 | 184.597 | +0.61 | 53.785 | 54.210 | +0.79 | 124.693 | 125.386 | +0.693 | 860.307 | 858.829 | -1.478 |
| race1 | tt | LLLHLL | rise | 203.279 | 205.138 | +0.91 | 51.008 | 50.982 | -0.05 | 147.271 | 149.156 | +1.885 | 837.729 | 835.508 | -2.221 |
| race1 | tt | LLLHLL | fall | 184.825 | 185.961 | +0.61 | 53.785 | 54.210 | +0.79 | 126.040 | 126.751 | +0.711 | 858.960 | 857.468 | -1.493 |
| race1 | tt | LLLLHL | rise | 196.398 | 198.189 | +0.91 | 55.955 | 55.718 | -0.42 | 135.443 | 137.471 | +2.028 | 849.557 | 847.190 | -2.368 |
| race1 | tt | LLLLHL | fall | 180.260 | 181.315 | +0.58 | 58.829 | 59.108 | +0.47 | 116.432 | 117.207 | +0.776 | 868.568 | 866.967 | -1.601 |
| race1 | tt | LLLLLH | rise | 196.400 | 198.189 | +0.91 | 51.251 | 51.211 | -0.08 | 140.149 | 141.978 | +1.829 | 844.851 | 842.682 | -2.169 |
| race1 | tt | LLLLLH | fall | 180.257 | 181.315 | +0.59 | 54.014 | 54.431 | +0.77 | 121.243 | 121.883 | +0.640 | 863.757 | 862.291 | -1.466 |
| race2 | tt | nominal | rise | 59.670 | 60.002 | +0.56 | 79.820 | 80.376 | +0.70 | -25.150 | -25.374 | -0.224 | 1010.150 | 1010.373 | +0.224 |
| race2 | tt | nominal | fall | 62.922 | 63.269 | +0.55 | 78.306 | 78.670 | +0.46 | -20.384 | -20.401 | -0.017 | 1005.384 | 1005.400 | +0.017 |
| race2 | tt | LLLLLL | rise | 58.016 | 58.374 | +0.62 | 76.363 | 76.779 | +0.54 | -23.347 | -23.405 | -0.058 | 1008.346 | 1008.404 | +0.058 |
| race2 | tt | LLLLLL | fall | 61.480 | 61.840 | +0.58 | 75.325 | 75.635 | +0.41 | -18.845 | -18.795 | +0.049 | 1003.845 | 1003.794 | -0.050 |
| race2 | tt | HHHHHH | rise | 61.275 | 61.613 | +0.55 | 83.162 | 83.763 | +0.72 | -26.887 | -27.150 | -0.264 | 1011.887 | 1012.150 | +0.264 |
| race2 | tt | HHHHHH | fall | 64.323 | 64.685 | +0.56 | 81.174 | 81.605 | +0.53 | -21.851 | -21.919 | -0.069 | 1006.851 | 1006.919 | +0.068 |
| race2 | tt | HLLLLL | rise | 60.162 | 60.488 | +0.54 | 76.364 | 76.779 | +0.54 | -21.201 | -21.291 | -0.090 | 1006.201 | 1006.291 | +0.090 |
| race2 | tt | HLLLLL | fall | 63.343 | 63.681 | +0.53 | 75.311 | 75.635 | +0.43 | -16.968 | -16.954 | +0.013 | 1001.968 | 1001.954 | -0.014 |
| race2 | tt | LHLLLL | rise | 59.144 | 59.502 | +0.60 | 76.362 | 76.779 | +0.55 | -22.217 | -22.277 | -0.060 | 1007.217 | 1007.277 | +0.060 |
| race2 | tt | LHLLLL | fall | 62.474 | 62.849 | +0.60 | 75.318 | 75.635 | +0.42 | -17.844 | -17.786 | +0.058 | 1002.844 | 1002.785 | -0.059 |
| race2 | tt | LLHLLL | rise | 58.016 | 58.374 | +0.62 | 77.856 | 78.379 | +0.67 | -24.840 | -25.004 | -0.164 | 1009.840 | 1010.004 | +0.164 |
| race2 | tt | LLHLLL | fall | 61.480 | 61.840 | +0.58 | 76.593 | 76.949 | +0.46 | -20.112 | -20.109 | +0.004 | 1005.112 | 1005.108 | -0.004 |
| race2 | tt | LLLHLL | rise | 58.016 | 58.374 | +0.62 | 78.796 | 79.422 | +0.79 | -25.780 | -26.048 | -0.268 | 1010.780 | 1011.047 | +0.268 |
| race2 | tt | LLLHLL | fall | 61.480 | 61.840 | +0.58 | 77.477 | 77.908 | +0.56 | -20.997 | -21.068 | -0.071 | 1005.997 | 1006.067 | +0.071 |
| race2 | tt | LLLLHL | rise | 58.016 | 58.374 | +0.62 | 76.722 | 77.126 | +0.53 | -23.705 | -23.751 | -0.046 | 1008.705 | 1008.751 | +0.046 |
| race2 | tt | LLLLHL | fall | 61.480 | 61.840 | +0.58 | 75.639 | 75.930 | +0.38 | -19.159 | -19.090 | +0.069 | 1004.159 | 1004.089 | -0.070 |
| race2 | tt | LLLLLH | rise | 58.016 | 58.374 | +0.62 | 78.951 | 79.347 | +0.50 | -25.934 | -25.973 | -0.039 | 1010.934 | 1010.973 | +0.038 |
| race2 | tt | LLLLLH | fall | 61.480 | 61.840 | +0.58 | 77.515 | 77.789 | +0.35 | -21.034 | -20.949 | +0.085 | 1006.034 | 1005.948 | -0.086 |

## Layer sensitivities

Changes in ps when one used layer goes from L to H with the other used layers at L, for the hold check of `ours dmp_ceff_elmore case`. The last column names each branch whose ngspice change is 2 ps or more, which the branch-change gate judges. The setup changes carry the same ngspice figures with the slack sign reversed, so they are left out here.

| race | PVT | layer | edge | data ngspice | data STA | clock ngspice | clock STA | hold slack ngspice | hold slack STA | error ps | judged |
|---|---|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | M4 | rise | +3.723 | +3.733 | +3.676 | +3.571 | +0.047 | +0.162 | +0.114 | data, clock |
| race0 | tt | M4 | fall | +3.206 | +3.186 | +3.263 | +3.338 | -0.057 | -0.152 | -0.095 | data, clock |
| race0 | tt | M5 | rise | +2.592 | +2.634 | +4.516 | +5.120 | -1.924 | -2.487 | -0.563 | data, clock |
| race0 | tt | M5 | fall | +2.262 | +2.275 | +3.328 | +3.665 | -1.066 | -1.391 | -0.324 | data, clock |
| race0 | tt | M6 | rise | +0.000 | +0.000 | +0.469 | +0.538 | -0.469 | -0.538 | -0.068 |  |
| race0 | tt | M6 | fall | +0.000 | +0.000 | +0.489 | +0.511 | -0.489 | -0.511 | -0.022 |  |
| race0 | tt | M7 | rise | +0.000 | +0.000 | +1.679 | +1.885 | -1.679 | -1.885 | -0.206 |  |
| race0 | tt | M7 | fall | +0.000 | +0.000 | +1.747 | +1.817 | -1.747 | -1.817 | -0.070 |  |
| race1 | tt | M2 | rise | +3.491 | +3.559 | +0.000 | +0.000 | +3.491 | +3.559 | +0.068 | data |
| race1 | tt | M2 | fall | +2.776 | +2.812 | -0.002 | +0.000 | +2.777 | +2.812 | +0.035 | data |
| race1 | tt | M3 | rise | +3.735 | +4.259 | +0.000 | +0.000 | +3.735 | +4.259 | +0.524 | data |
| race1 | tt | M3 | fall | +3.069 | +3.262 | -0.002 | +0.000 | +3.071 | +3.262 | +0.191 | data |
| race1 | tt | M4 | rise | +4.446 | +4.517 | +0.000 | +0.000 | +4.446 | +4.517 | +0.071 | data |
| race1 | tt | M4 | fall | +3.225 | +3.282 | +0.000 | +0.000 | +3.225 | +3.282 | +0.057 | data |
| race1 | tt | M5 | rise | +6.880 | +6.949 | +0.000 | +0.000 | +6.880 | +6.949 | +0.069 | data |
| race1 | tt | M5 | fall | +4.571 | +4.646 | +0.000 | +0.000 | +4.571 | +4.646 | +0.075 | data |
| race1 | tt | M6 | rise | -0.001 | +0.000 | +4.947 | +4.736 | -4.949 | -4.736 | +0.212 | clock |
| race1 | tt | M6 | fall | +0.007 | +0.000 | +5.044 | +4.897 | -5.037 | -4.897 | +0.139 | clock |
| race1 | tt | M7 | rise | +0.000 | +0.000 | +0.242 | +0.229 | -0.242 | -0.229 | +0.013 |  |
| race1 | tt | M7 | fall | +0.004 | +0.000 | +0.229 | +0.221 | -0.225 | -0.221 | +0.004 |  |
| race2 | tt | M2 | rise | +2.146 | +2.113 | +0.001 | +0.000 | +2.145 | +2.113 | -0.032 | data |
| race2 | tt | M2 | fall | +1.863 | +1.841 | -0.014 | +0.000 | +1.877 | +1.841 | -0.036 |  |
| race2 | tt | M3 | rise | +1.128 | +1.127 | -0.001 | +0.000 | +1.129 | +1.127 | -0.002 |  |
| race2 | tt | M3 | fall | +0.993 | +1.009 | -0.007 | +0.000 | +1.000 | +1.009 | +0.009 |  |
| race2 | tt | M4 | rise | +0.000 | +0.000 | +1.494 | +1.600 | -1.494 | -1.600 | -0.106 |  |
| race2 | tt | M4 | fall | +0.000 | +0.000 | +1.268 | +1.314 | -1.268 | -1.314 | -0.046 |  |
| race2 | tt | M5 | rise | +0.000 | +0.000 | +2.433 | +2.643 | -2.433 | -2.643 | -0.210 | clock |
| race2 | tt | M5 | fall | +0.000 | +0.000 | +2.152 | +2.273 | -2.152 | -2.273 | -0.121 | clock |
| race2 | tt | M6 | rise | +0.000 | +0.000 | +0.359 | +0.347 | -0.359 | -0.347 | +0.012 |  |
| race2 | tt | M6 | fall | +0.000 | +0.000 | +0.314 | +0.294 | -0.314 | -0.294 | +0.020 |  |
| race2 | tt | M7 | rise | +0.000 | +0.000 | +2.588 | +2.569 | -2.588 | -2.569 | +0.019 | clock |
| race2 | tt | M7 | fall | +0.000 | +0.000 | +2.190 | +2.154 | -2.190 | -2.154 | +0.036 | clock |

## Delay calculators and tie methods

Each STA variant of our Liberty over every row above. Arrival errors are absolute, over the four endpoint arrivals of both checks and both root edges. Slack changes are recomputed for each variant from the rows, as each layer-alone-H corner against the corner with that layer at L, for the hold check and both root edges. The stage judged `ours dmp_ceff_elmore case`.

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 0.98 | 3.54 | 0.563 |
| `ours dmp_ceff_two_pole case` | 0.64 | 2.34 | 1.317 |
| `ours arnoldi case` | 1.86 | 14.58 | 1.378 |
| `ours prima case` | 0.98 | 3.54 | 0.563 |
| `ours dmp_ceff_elmore logic` | 0.98 | 3.54 | 0.563 |
| `ours dmp_ceff_elmore netlist` | 0.99 | 3.54 | 0.563 |

The kit's shipped Liberty beside ours, with the same figures:

| variant | mean arrival error % | largest arrival error % | largest slack-change error ps |
|---|---|---|---|
| `ours dmp_ceff_elmore case` (chosen) | 0.98 | 3.54 | 0.563 |
| `kit dmp_ceff_elmore case` | 1.62 | 5.28 | 0.328 |

## Slew at tied gates

OpenSTA 3.1.0 merges the output slew of a pin over every when group of the arc, disabled ones included, into its min and max slews. The table gives ngspice's slew at the output of each data gate with tied side inputs against the max and min slew of `ours dmp_ceff_elmore case`, at the nominal layer corner, in ps. The edge is the root edge.

| race | PVT | pin | cell | edge | ngspice | STA max | STA min | max error % | min error % |
|---|---|---|---|---|---|---|---|---|---|
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 50.458 | 51.426 | 50.833 | +1.92 | +0.74 |
| race0 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 41.074 | 42.691 | 41.234 | +3.94 | +0.39 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 56.968 | 57.612 | 56.870 | +1.13 | -0.17 |
| race1 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 45.412 | 47.234 | 45.868 | +4.01 | +1.00 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | rise | 38.211 | 36.764 | 35.918 | -3.79 | -6.00 |
| race1 | tt | d2/Y | AO22x1_ASAP7_75t_R | fall | 30.204 | 30.366 | 28.710 | +0.54 | -4.95 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | rise | 83.113 | 85.048 | 84.065 | +2.33 | +1.15 |
| race1 | tt | d3/Y | XOR2xp5_ASAP7_75t_R | fall | 35.975 | 63.733 | 36.467 | +77.16 | +1.37 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | rise | 30.338 | 29.935 | 29.339 | -1.33 | -3.29 |
| race2 | tt | d1/Y | AO22x1_ASAP7_75t_R | fall | 25.612 | 25.551 | 24.158 | -0.24 | -5.68 |

## Halving and runs

Each halving run repeats a race at its nominal layer corner with the maximum time step halved. The largest move of any pin arrival is held to 0.1 ps or 0.5 % of the arrival.

| race | PVT | maximum step ps | largest move ps | result |
|---|---|---|---|---|
| race0 | ff | 1.000 | 0.015 | passed |
| race0 | ss | 1.000 | 0.007 | passed |

The stage made 47 ngspice jobs, of which 0 were cache hits and 47 ran ngspice for 140.7 s in all. The results above come from 29 of them. The other 18 were set aside, because a run of their group (one race at one PVT corner) failed and the whole group was run again under the next solver setting. A group keeps one setting, so its layer corners compare like with like.

| solver setting | options | runs kept |
|---|---|---|
| 0 | ngspice defaults | 20 |
| 2 | `reltol=2e-3` | 9 |

The 6 failed runs that sent their group on:

- race2 tt nominal tmax 1 ps: ngspice exit 1 in run folder d84a7cca557eb98f-91dd49c9 (ngspice output line 28: meas tran n0_ve find v(root) at=1.298000e-09 failed!)
- race2 tt LLLLLL tmax 1 ps: ngspice exit 1 in run folder 8292aab3d32993af-66121e12 (ngspice output line 30: meas tran n0_ve find v(root) at=1.298000e-09 failed!)
- race2 tt HLLLLL tmax 1 ps: ngspice exit 1 in run folder 0646a64b30821440-0e13a563 (ngspice output line 38: meas tran n0_ve find v(root) at=1.298000e-09 failed!)
- race2 tt LHLLLL tmax 1 ps: ngspice exit 1 in run folder 4214e46681c11a68-14af6bdb (ngspice output line 37: meas tran t_root_rise when v(root)=0.35 rise=1 td=3.000000e-10 failed!)
- race2 tt LLLLHL tmax 1 ps: ngspice exit 1 in run folder 0a8efebb6bda0c81-16bf82a9 (ngspice output line 49: meas tran n0_ve find v(root) at=1.298000e-09 failed!)
- race2 tt LLLLLL tmax 1 ps solver setting 1: ngspice exit 1 in run folder a36d0a2626e57f56-d0fdacd1 (ngspice output line 34: meas tran n0_ve find v(root) at=1.298000e-09 failed!)

