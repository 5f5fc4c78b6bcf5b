# Layer corner search

Made by `itwire search --spec spec/population.toml --out build/population --jobs 6 --cache build/cache --report reports/search.md` at commit b00c761. The summary was written by itwire search from spec/population.toml, seed 7. It ran on 8 cores with 6 workers in 324 s of wall time. We searched 100 races at the PVT corners tt, ff, ss. For each race, check and PVT corner, the N+1 search ran on OpenSTA slacks and on ngspice slacks, and ngspice timed every corner of the race's used layers. OpenSTA timed every corner too, with `dmp_ceff_elmore` and side inputs tied by `case`.

A corner gives H or L for each routing layer from M2 up, with - for a layer that the race does not use. A search misses where its bounding corner, taken on the root edge with the least slack, is not among the exhaustive ngspice worst, whose exactly equal slacks are all worst. The gap is ngspice's slack at the search's corner less the exhaustive worst. Misses are results of the method and fail nothing.

## Runs

| item | count |
|---|---|
| races searched | 100 |
| race, check and PVT records | 600 |
| corners timed in ngspice (2^U per race and PVT corner) | 14736 |
| corners read by N+1 (U+2 per race, check and PVT corner, in each tool) | 4343 |
| ngspice runs, reruns under later solver settings included | 14736 |
| ngspice processes / cache hits | 0 / 14736 |
| runs made again under a later solver setting | 0 |
| ngspice time | 0 s (0.00 core-hours) |
| OpenSTA runs | 15936 |

Per PVT corner, from the runs that missed the cache (reruns under later solver settings included):

| PVT | corners timed | ngspice runs | ngspice s | s per run |
|---|---|---|---|---|
| tt | 4912 | 0 | 0 | no run missed the cache |
| ff | 4912 | 0 | 0 | no run missed the cache |
| ss | 4912 | 0 | 0 | no run missed the cache |

## Misses

| search on | check | records | misses against ngspice | misses against its own sweep |
|---|---|---|---|---|
| ngspice | hold | 300 | 1 | 1 |
| ngspice | setup | 300 | 5 | 5 |
| sta | hold | 300 | 15 | 1 |
| sta | setup | 300 | 18 | 1 |

| race | PVT | check | search on | its corner | its slack | ngspice there | exhaustive worst | worst slack | gap |
|---|---|---|---|---|---|---|---|---|---|
| race4 | tt | hold | sta | LLLHHH rise | -31.408 | -30.455 | LLLHHH fall | -32.343 | 1.888 |
| race5 | ss | setup | sta | HHLHLL fall | 990.754 | 992.864 | HHLHLL rise | 990.177 | 2.687 |
| race14 | tt | hold | sta | LLLLHH fall | 86.912 | 99.807 | LLLLHH rise | 91.336 | 8.471 |
| race14 | ff | hold | sta | LLLLHH fall | 57.167 | 66.275 | LLLLHH rise | 61.518 | 4.757 |
| race16 | tt | setup | sta | HHLHLL rise | 802.032 | 801.811 | HHHHLL rise | 801.737 | 0.074 |
| race18 | tt | setup | ngspice | HHHH-- fall | 833.184 | 833.184 | LHHH-- fall | 833.132 | 0.052 |
| race18 | tt | setup | sta | HHHH-- fall | 832.987 | 833.184 | LHHH-- fall | 833.132 | 0.052 |
| race18 | ff | hold | sta | LLLL-- rise | 89.229 | 91.414 | HLLL-- rise | 91.271 | 0.143 |
| race26 | ss | setup | sta | HHHLLL rise | 750.957 | 749.163 | HHHHLL rise | 749.108 | 0.055 |
| race29 | tt | setup | sta | HLHHLL fall | 880.397 | 879.622 | HLHHLL rise | 877.675 | 1.947 |
| race32 | ss | setup | sta | HHLLLL fall | 900.382 | 899.133 | HHHLLL fall | 899.041 | 0.092 |
| race36 | ff | hold | sta | LLHHHH rise | -119.013 | -121.274 | LLHHHH fall | -122.393 | 1.119 |
| race36 | ff | setup | sta | HHLLLL fall | 1090.935 | 1095.361 | HHLLLL rise | 1094.305 | 1.056 |
| race38 | ff | setup | ngspice | HHHHLL rise | 973.096 | 973.096 | LHHHLL rise | 973.065 | 0.031 |
| race38 | ff | setup | sta | HHHHLL rise | 973.894 | 973.096 | LHHHLL rise | 973.065 | 0.031 |
| race41 | tt | setup | sta | --HHLL rise | 1026.461 | 1028.151 | --HHLL fall | 1028.073 | 0.078 |
| race46 | tt | hold | sta | LLHHHH fall | -41.700 | -42.156 | LLLHHH fall | -42.445 | 0.289 |
| race47 | tt | hold | sta | LLLLHH rise | 37.005 | 39.572 | HLLLHH rise | 39.380 | 0.192 |
| race47 | ss | setup | ngspice | HHHHLL fall | 836.465 | 836.465 | LHHHLL fall | 836.253 | 0.212 |
| race47 | ss | setup | sta | HHHHLL fall | 837.094 | 836.465 | LHHHLL fall | 836.253 | 0.212 |
| race55 | tt | hold | sta | --LLHH fall | 66.138 | 71.096 | --LLHH rise | 69.934 | 1.162 |
| race55 | ff | hold | sta | --LLHH fall | 41.654 | 44.555 | --LLHH rise | 44.227 | 0.328 |
| race60 | tt | hold | sta | --LLHH fall | 17.367 | 19.434 | --LLHH rise | 18.476 | 0.958 |
| race60 | ss | setup | sta | --HHLL rise | 921.369 | 921.061 | --HHLL fall | 920.300 | 0.761 |
| race68 | ss | hold | ngspice | LLLLHH rise | 87.974 | 87.974 | LLLHHH rise | 87.895 | 0.079 |
| race68 | ss | hold | sta | LLLLHH rise | 85.508 | 87.974 | LLLHHH rise | 87.895 | 0.079 |
| race70 | tt | setup | ngspice | HHHH-- fall | 888.389 | 888.389 | HHLH-- fall | 888.373 | 0.016 |
| race72 | tt | setup | sta | HHHHLL fall | 934.679 | 935.066 | HHHHLL rise | 934.555 | 0.511 |
| race81 | tt | hold | sta | --LHHH rise | -14.610 | -7.473 | --LLHH fall | -12.237 | 4.764 |
| race81 | ff | hold | sta | --LHHH rise | -11.145 | -6.089 | --LLHH fall | -10.703 | 4.614 |
| race81 | ff | setup | sta | --HLLL rise | 985.969 | 985.068 | --HHLL rise | 985.004 | 0.064 |
| race81 | ss | hold | sta | --LHHH rise | -20.076 | -9.047 | --LLHH fall | -13.664 | 4.617 |
| race82 | tt | setup | sta | HHHLLL fall | 1006.204 | 1007.428 | HHHLLL rise | 1006.845 | 0.583 |
| race84 | ff | setup | sta | HHLLLL fall | 897.111 | 894.867 | HHLLLL rise | 894.319 | 0.548 |
| race96 | ff | hold | sta | LLHHHH rise | -59.571 | -58.163 | LLHHHH fall | -58.461 | 0.298 |
| race97 | ss | setup | ngspice | HHHL-- fall | 786.639 | 786.639 | HHHH-- fall | 786.436 | 0.203 |
| race97 | ss | setup | sta | HHHL-- fall | 788.269 | 786.639 | HHHH-- fall | 786.436 | 0.203 |
| race98 | tt | setup | sta | HHLLLL rise | 1047.393 | 1049.787 | HHLLLL fall | 1049.229 | 0.558 |
| race98 | ff | setup | sta | HHLLLL rise | 1034.719 | 1037.198 | HHHLLL fall | 1036.032 | 1.166 |

## Slacks of the three methods

`search-figure7.csv` holds, for every race, PVT corner, check and tool, the slack at all-L and at all-H and the traditional slack (the least of both), the layer-aware slack (the N+1 bound) with its corner and edge, the exhaustive ngspice worst with its corners, and the guard-banded slack (each branch alone over its own used layers, latest clock against earliest data for hold). `search-figure7.png` draws the OpenSTA hold slacks of the first three as the paper's Figure 7.

![hold slack histograms](search-figure7.png)

Medians over the races, in ps, each against the exhaustive ngspice worst of the same race (positive is optimistic):

| PVT | check | tool | traditional | layer-aware | guard-banded | traditional optimistic | guard band over worst |
|---|---|---|---|---|---|---|---|
| tt | hold | ngspice | +6.468 | +0.000 | -2.449 | 97 of 100 | 0 of 100 |
| tt | hold | sta | +6.140 | -0.278 | -2.629 | 95 of 100 | 17 of 100 |
| tt | setup | ngspice | +6.359 | +0.000 | -2.373 | 98 of 100 | 0 of 100 |
| tt | setup | sta | +5.964 | -0.256 | -3.108 | 95 of 100 | 13 of 100 |
| ff | hold | ngspice | +3.961 | +0.000 | -1.420 | 97 of 100 | 0 of 100 |
| ff | hold | sta | +4.161 | +0.130 | -1.487 | 93 of 100 | 27 of 100 |
| ff | setup | ngspice | +4.034 | +0.000 | -1.555 | 97 of 100 | 0 of 100 |
| ff | setup | sta | +3.457 | -0.469 | -2.277 | 91 of 100 | 14 of 100 |
| ss | hold | ngspice | +10.612 | +0.000 | -3.990 | 97 of 100 | 0 of 100 |
| ss | hold | sta | +8.870 | -0.930 | -5.589 | 93 of 100 | 7 of 100 |
| ss | setup | ngspice | +10.624 | +0.000 | -3.937 | 97 of 100 | 0 of 100 |
| ss | setup | sta | +11.350 | +0.412 | -4.212 | 97 of 100 | 20 of 100 |

## SDF

OpenSTA wrote the SDF of each race at its OpenSTA bounding corner for hold and for setup (600 race, PVT and layer corners), read it back with `read_sdf` with no warning, and timed the race again from it. The largest slack difference was 0.0002 ps.

## Failures

Nothing failed: every run, read-back, OpenSTA run, guard band and SDF read-back passed.

