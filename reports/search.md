# Layer corner search

Made by `itwire search --spec spec/population.toml --out build/population --jobs 6 --cache build/cache --report reports/search.md` at commit 4a50db9. The summary was written by itwire search from spec/population.toml, seed 7. It ran on 8 cores with 6 workers in 424 s of wall time. We searched 100 races at the PVT corners tt, ff, ss. For each race, check and PVT corner, the N+1 search ran on OpenSTA slacks and on ngspice slacks, and ngspice timed every corner of the race's used layers. OpenSTA timed every corner too, with `dmp_ceff_elmore` and side inputs tied by `case`.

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
| sta | hold | 300 | 13 | 0 |
| sta | setup | 300 | 23 | 2 |

| race | PVT | check | search on | its corner | its slack | ngspice there | exhaustive worst | worst slack | gap |
|---|---|---|---|---|---|---|---|---|---|
| race5 | ss | setup | sta | HHLHLL fall | 988.155 | 992.864 | HHLHLL rise | 990.177 | 2.687 |
| race14 | tt | hold | sta | LLLLHH fall | 85.543 | 99.807 | LLLLHH rise | 91.336 | 8.471 |
| race14 | ff | hold | sta | LLLLHH fall | 56.286 | 66.275 | LLLLHH rise | 61.518 | 4.757 |
| race18 | tt | setup | ngspice | HHHH-- fall | 833.184 | 833.184 | LHHH-- fall | 833.132 | 0.052 |
| race18 | tt | setup | sta | HHHH-- fall | 828.374 | 833.184 | LHHH-- fall | 833.132 | 0.052 |
| race32 | ss | setup | sta | HHLLLL fall | 893.736 | 899.133 | HHHLLL fall | 899.041 | 0.092 |
| race36 | tt | hold | sta | LLHHHH rise | -164.058 | -163.395 | LLHHHH fall | -165.473 | 2.078 |
| race36 | tt | setup | sta | HHLLLL fall | 1128.002 | 1129.447 | HHLLLL rise | 1127.766 | 1.681 |
| race36 | ff | hold | sta | LLHHHH rise | -121.297 | -121.274 | LLHHHH fall | -122.392 | 1.118 |
| race36 | ff | setup | sta | HHLLLL fall | 1093.446 | 1095.361 | HHLLLL rise | 1094.305 | 1.056 |
| race38 | ff | setup | ngspice | HHHHLL rise | 973.096 | 973.096 | LHHHLL rise | 973.065 | 0.031 |
| race38 | ff | setup | sta | HHHHLL rise | 973.186 | 973.096 | LHHHLL rise | 973.065 | 0.031 |
| race46 | tt | hold | sta | LLHHHH fall | -39.427 | -42.156 | LLLHHH fall | -42.445 | 0.289 |
| race47 | tt | hold | sta | LLLLHH rise | 39.322 | 39.572 | HLLLHH rise | 39.380 | 0.192 |
| race47 | ss | setup | ngspice | HHHHLL fall | 836.465 | 836.465 | LHHHLL fall | 836.253 | 0.212 |
| race47 | ss | setup | sta | HHHHLL fall | 839.693 | 836.465 | LHHHLL fall | 836.253 | 0.212 |
| race55 | tt | hold | sta | --LLHH fall | 67.943 | 71.096 | --LLHH rise | 69.934 | 1.162 |
| race55 | ff | hold | sta | --LLHH fall | 42.168 | 44.555 | --LLHH rise | 44.227 | 0.328 |
| race55 | ff | setup | sta | --HHLL rise | 925.710 | 927.540 | --HHLL fall | 927.520 | 0.020 |
| race60 | ss | setup | sta | --HHLL rise | 922.733 | 921.061 | --HHLL fall | 920.300 | 0.761 |
| race61 | ss | hold | sta | --HL-- rise | -42.567 | -41.682 | --HL-- fall | -42.687 | 1.005 |
| race62 | tt | setup | sta | HHLHLL rise | 1038.072 | 1041.307 | HHHHLL rise | 1040.980 | 0.327 |
| race65 | tt | setup | sta | HHHHLL fall | 957.306 | 961.652 | HHHLLL fall | 960.683 | 0.969 |
| race65 | ff | setup | sta | HHHLLL fall | 975.935 | 977.882 | HHHLLL rise | 977.686 | 0.196 |
| race65 | ss | setup | sta | HHHHLL fall | 920.427 | 927.422 | HHHLLL fall | 926.730 | 0.692 |
| race68 | tt | setup | sta | HHHLLL fall | 910.648 | 910.393 | HHHHLL fall | 909.791 | 0.602 |
| race68 | ss | hold | ngspice | LLLLHH rise | 87.974 | 87.974 | LLLHHH rise | 87.895 | 0.079 |
| race70 | tt | setup | ngspice | HHHH-- fall | 888.389 | 888.389 | HHLH-- fall | 888.373 | 0.016 |
| race70 | tt | setup | sta | HHHH-- fall | 888.179 | 888.389 | HHLH-- fall | 888.373 | 0.016 |
| race70 | ss | setup | sta | HHHH-- rise | 833.323 | 833.295 | HHLH-- fall | 833.223 | 0.072 |
| race80 | ff | setup | sta | HHLL-- rise | 1065.337 | 1064.962 | HHLL-- fall | 1064.368 | 0.594 |
| race81 | tt | hold | sta | --LHHH rise | -13.137 | -7.473 | --LLHH fall | -12.237 | 4.764 |
| race81 | ff | hold | sta | --LHHH rise | -10.562 | -6.089 | --LLHH fall | -10.703 | 4.614 |
| race81 | ss | hold | sta | --LHHH rise | -17.568 | -9.047 | --LLHH fall | -13.664 | 4.617 |
| race82 | tt | setup | sta | HHHLLL fall | 1002.911 | 1007.428 | HHHLLL rise | 1006.845 | 0.583 |
| race82 | ff | setup | sta | HHHLLL fall | 1003.217 | 1006.147 | HHHLLL rise | 1005.619 | 0.528 |
| race96 | tt | setup | sta | HHLLLL fall | 1040.114 | 1039.377 | HHLLLL rise | 1038.351 | 1.026 |
| race96 | ff | hold | sta | LLHHHH rise | -61.410 | -58.163 | LLHHHH fall | -58.461 | 0.298 |
| race97 | tt | setup | sta | HHHL-- fall | 869.951 | 873.050 | HHHH-- fall | 872.402 | 0.648 |
| race97 | ss | setup | ngspice | HHHL-- fall | 786.639 | 786.639 | HHHH-- fall | 786.436 | 0.203 |
| race97 | ss | setup | sta | HHHL-- fall | 785.043 | 786.639 | HHHH-- fall | 786.436 | 0.203 |
| race98 | tt | setup | sta | HHLLLL rise | 1041.659 | 1049.787 | HHLLLL fall | 1049.229 | 0.558 |

## Slacks of the three methods

`search-figure7.csv` holds, for every race, PVT corner, check and tool, the slack at all-L and at all-H and the traditional slack (the least of both), the layer-aware slack (the N+1 bound) with its corner and edge, the exhaustive ngspice worst with its corners, and the guard-banded slack (each branch alone over its own used layers, latest clock against earliest data for hold). `search-figure7.png` draws the OpenSTA hold slacks of the first three as the paper's Figure 7.

![hold slack histograms](search-figure7.png)

Medians over the races, in ps, each against the exhaustive ngspice worst of the same race (positive is optimistic):

| PVT | check | tool | traditional | layer-aware | guard-banded | traditional optimistic | guard band over worst |
|---|---|---|---|---|---|---|---|
| tt | hold | ngspice | +6.287 | +0.000 | -2.449 | 97 of 100 | 0 of 100 |
| tt | hold | sta | +6.723 | +0.697 | -1.556 | 93 of 100 | 30 of 100 |
| tt | setup | ngspice | +6.219 | +0.000 | -2.373 | 98 of 100 | 0 of 100 |
| tt | setup | sta | +4.426 | -2.139 | -4.447 | 87 of 100 | 8 of 100 |
| ff | hold | ngspice | +3.950 | +0.000 | -1.420 | 97 of 100 | 0 of 100 |
| ff | hold | sta | +4.669 | +0.748 | -0.769 | 98 of 100 | 41 of 100 |
| ff | setup | ngspice | +4.034 | +0.000 | -1.555 | 97 of 100 | 0 of 100 |
| ff | setup | sta | +2.846 | -1.380 | -3.136 | 87 of 100 | 9 of 100 |
| ss | hold | ngspice | +10.612 | +0.000 | -3.990 | 97 of 100 | 0 of 100 |
| ss | hold | sta | +9.893 | -0.382 | -4.065 | 92 of 100 | 22 of 100 |
| ss | setup | ngspice | +10.497 | +0.000 | -3.937 | 97 of 100 | 0 of 100 |
| ss | setup | sta | +8.342 | -2.773 | -7.365 | 88 of 100 | 11 of 100 |

## SDF

OpenSTA wrote the SDF of each race at its OpenSTA bounding corner for hold and for setup (600 race, PVT and layer corners), read it back with `read_sdf` with no warning, and timed the race again from it. The largest slack difference was 0.0002 ps.

## Failures

Nothing failed: every run, read-back, OpenSTA run, guard band and SDF read-back passed.

