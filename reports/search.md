# Layer corner search

Made by `itwire search --spec spec/population.toml --out build/population --jobs 6 --cache build/cache --report reports/search.md` at commit dfd3386. The summary was written by itwire search from spec/population.toml, seed 7. It ran on 8 cores with 6 workers in 534 s of wall time. We searched 100 races at the PVT corners tt, ff, ss. For each race, check and PVT corner, the N+1 search ran on OpenSTA slacks and on ngspice slacks, and ngspice timed every corner of the race's used layers. OpenSTA timed every corner too, with `dmp_ceff_elmore` and side inputs tied by `case`.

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
| sta | setup | 300 | 24 | 3 |

| race | PVT | check | search on | its corner | its slack | ngspice there | exhaustive worst | worst slack | gap |
|---|---|---|---|---|---|---|---|---|---|
| race5 | tt | setup | sta | HHLHLL fall | 992.341 | 995.373 | HHLHLL rise | 992.244 | 3.129 |
| race5 | ss | hold | sta | LLHLHH rise | -24.294 | -23.052 | LLHLHH fall | -24.481 | 1.429 |
| race5 | ss | setup | sta | HHLHLL fall | 989.525 | 992.864 | HHLHLL rise | 990.177 | 2.687 |
| race14 | ff | hold | sta | LLLLHH fall | 53.919 | 66.275 | LLLLHH rise | 61.518 | 4.757 |
| race18 | tt | setup | ngspice | HHHH-- fall | 833.184 | 833.184 | LHHH-- fall | 833.132 | 0.052 |
| race18 | tt | setup | sta | HHHH-- fall | 830.049 | 833.184 | LHHH-- fall | 833.132 | 0.052 |
| race32 | ss | setup | sta | HHLLLL fall | 897.338 | 899.133 | HHHLLL fall | 899.041 | 0.092 |
| race36 | tt | hold | sta | LLHHHH rise | -162.770 | -163.395 | LLHHHH fall | -165.473 | 2.078 |
| race36 | tt | setup | sta | HHLLLL fall | 1126.414 | 1129.447 | HHLLLL rise | 1127.766 | 1.681 |
| race36 | ff | hold | sta | LLHHHH rise | -120.301 | -121.274 | LLHHHH fall | -122.393 | 1.119 |
| race36 | ff | setup | sta | HHLLLL fall | 1091.924 | 1095.361 | HHLLLL rise | 1094.305 | 1.056 |
| race38 | ff | setup | ngspice | HHHHLL rise | 973.096 | 973.096 | LHHHLL rise | 973.065 | 0.031 |
| race38 | ff | setup | sta | HHHHLL rise | 973.341 | 973.096 | LHHHLL rise | 973.065 | 0.031 |
| race46 | tt | hold | sta | LLHHHH fall | -38.768 | -42.156 | LLLHHH fall | -42.445 | 0.289 |
| race47 | tt | hold | sta | LLLLHH rise | 38.492 | 39.572 | HLLLHH rise | 39.380 | 0.192 |
| race47 | ss | setup | ngspice | HHHHLL fall | 836.465 | 836.465 | LHHHLL fall | 836.253 | 0.212 |
| race47 | ss | setup | sta | HHHHLL fall | 839.684 | 836.465 | LHHHLL fall | 836.253 | 0.212 |
| race55 | tt | hold | sta | --LLHH fall | 64.739 | 71.096 | --LLHH rise | 69.934 | 1.162 |
| race55 | ff | hold | sta | --LLHH fall | 40.516 | 44.555 | --LLHH rise | 44.227 | 0.328 |
| race60 | ss | setup | sta | --HHLL rise | 925.153 | 921.061 | --HHLL fall | 920.300 | 0.761 |
| race61 | ss | hold | sta | --HL-- rise | -42.662 | -41.682 | --HL-- fall | -42.687 | 1.005 |
| race62 | tt | setup | sta | HHLHLL rise | 1037.900 | 1041.307 | HHHHLL rise | 1040.980 | 0.327 |
| race65 | tt | setup | sta | HHHHLL fall | 958.419 | 961.652 | HHHLLL fall | 960.684 | 0.968 |
| race65 | ff | setup | sta | HHHLLL fall | 976.771 | 977.882 | HHHLLL rise | 977.686 | 0.196 |
| race65 | ss | setup | sta | HHHHLL fall | 921.894 | 927.422 | HHHLLL fall | 926.730 | 0.692 |
| race68 | tt | setup | sta | HHHLLL fall | 910.389 | 910.393 | HHHHLL fall | 909.791 | 0.602 |
| race68 | ss | hold | ngspice | LLLLHH rise | 87.974 | 87.974 | LLLHHH rise | 87.895 | 0.079 |
| race70 | tt | setup | ngspice | HHHH-- fall | 888.389 | 888.389 | HHLH-- fall | 888.373 | 0.016 |
| race70 | tt | setup | sta | HHHH-- fall | 888.665 | 888.389 | HHLH-- fall | 888.373 | 0.016 |
| race70 | ss | setup | sta | HHHH-- rise | 833.701 | 833.295 | HHLH-- fall | 833.223 | 0.072 |
| race80 | ff | setup | sta | HHLL-- rise | 1064.289 | 1064.962 | HHLL-- fall | 1064.368 | 0.594 |
| race81 | tt | hold | sta | --LHHH rise | -13.428 | -7.473 | --LLHH fall | -12.237 | 4.764 |
| race81 | ff | hold | sta | --LHHH rise | -11.107 | -6.089 | --LLHH fall | -10.703 | 4.614 |
| race81 | ff | setup | sta | --HLLL rise | 986.369 | 985.068 | --HHLL rise | 985.004 | 0.064 |
| race81 | ss | hold | sta | --LHHH rise | -17.062 | -9.047 | --LLHH fall | -13.664 | 4.617 |
| race82 | tt | setup | sta | HHHLLL fall | 1002.146 | 1007.428 | HHHLLL rise | 1006.845 | 0.583 |
| race96 | tt | setup | sta | HHLLLL fall | 1038.145 | 1039.377 | HHLLLL rise | 1038.351 | 1.026 |
| race96 | ff | hold | sta | LLHHHH rise | -60.091 | -58.163 | LLHHHH fall | -58.461 | 0.298 |
| race97 | tt | setup | sta | HHHL-- fall | 874.016 | 873.050 | HHHH-- fall | 872.402 | 0.648 |
| race97 | ss | setup | ngspice | HHHL-- fall | 786.639 | 786.639 | HHHH-- fall | 786.436 | 0.203 |
| race97 | ss | setup | sta | HHHL-- fall | 789.261 | 786.639 | HHHH-- fall | 786.436 | 0.203 |
| race98 | tt | setup | sta | HHLLLL rise | 1042.795 | 1049.787 | HHLLLL fall | 1049.229 | 0.558 |
| race98 | ff | setup | sta | HHLLLL fall | 1033.188 | 1036.478 | HHHLLL fall | 1036.032 | 0.446 |

## Slacks of the three methods

`search-figure7.csv` holds, for every race, PVT corner, check and tool, the slack at all-L and at all-H and the traditional slack (the least of both), the layer-aware slack (the N+1 bound) with its corner and edge, the exhaustive ngspice worst with its corners, and the guard-banded slack (each branch alone over its own used layers, latest clock against earliest data for hold). `search-figure7.png` draws the OpenSTA hold slacks of the first three as the paper's Figure 7.

![hold slack histograms](search-figure7.png)

Medians over the races, in ps, each against the exhaustive ngspice worst of the same race (positive is optimistic):

| PVT | check | tool | traditional | layer-aware | guard-banded | traditional optimistic | guard band over worst |
|---|---|---|---|---|---|---|---|
| tt | hold | ngspice | +6.287 | +0.000 | -2.449 | 97 of 100 | 0 of 100 |
| tt | hold | sta | +5.985 | -0.081 | -2.306 | 93 of 100 | 25 of 100 |
| tt | setup | ngspice | +6.219 | +0.000 | -2.373 | 98 of 100 | 0 of 100 |
| tt | setup | sta | +5.122 | -0.997 | -4.037 | 91 of 100 | 11 of 100 |
| ff | hold | ngspice | +3.950 | +0.000 | -1.420 | 97 of 100 | 0 of 100 |
| ff | hold | sta | +4.042 | +0.321 | -1.314 | 93 of 100 | 33 of 100 |
| ff | setup | ngspice | +4.034 | +0.000 | -1.555 | 97 of 100 | 0 of 100 |
| ff | setup | sta | +3.329 | -0.818 | -2.543 | 93 of 100 | 13 of 100 |
| ss | hold | ngspice | +10.458 | +0.000 | -3.990 | 97 of 100 | 0 of 100 |
| ss | hold | sta | +9.371 | -1.588 | -4.989 | 91 of 100 | 20 of 100 |
| ss | setup | ngspice | +10.497 | +0.000 | -3.937 | 97 of 100 | 0 of 100 |
| ss | setup | sta | +8.753 | -1.447 | -6.281 | 92 of 100 | 12 of 100 |

## SDF

OpenSTA wrote the SDF of each race at its OpenSTA bounding corner for hold and for setup (600 race, PVT and layer corners), read it back with `read_sdf` with no warning, and timed the race again from it. The largest slack difference was 0.0002 ps.

## Failures

Nothing failed: every run, read-back, OpenSTA run, guard band and SDF read-back passed.

