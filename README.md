# itwire

itwire times clock and data races on ASAP7 against metal variation that differs from layer to layer. Each routing layer moves between a low and a high RC state on its own, and a race is timed at every combination of layer states, in OpenSTA from our own models and in ngspice at transistor level. The method follows the paper Process and Environmental Variation Impacts on ASIC Timing (section Modeling Inter-die Variation at the Chip Level).

The timing models are our own. Cells are characterised in ngspice from the kit's extracted netlists, with every resistor below 0.01 ohm raised to 0.01 ohm, into NLDM Liberty at the PVT corners tt, ff and ss, and every number in a written table comes from those runs. A failed run is never given a default value.

What is built today is the characterisation stage, the route stage (layer-tagged nets kept inside their drivers' tables) and the extract stage (SPEF and ngspice RC netlists at every layer corner with their read-back checks, and each net reduced to its Elmore delays and a moment-matched pi model, played back in ngspice). The central library (21 cells in each of R, L and SL at tt, ff and ss, 189 cell-corners) has been characterised and signed off outside CI with the resistor floor, the driver waveform, the step and stop rules and the pin-capacitance check in every side state at every corner: `signoff run` gave SIGNOFF PASS in each flavour with all 189 cell-corners written, and `itwire map` maps a small design onto every central Liberty (`reports/central-library.md`, recorded in `reports/central-library.toml`). Every arc is measured under the driver waveform, a kit gate's own edge, and OpenSTA times each input pin with the mean over its side states of the charge up to its 50 % crossing. The paths of `tests/test_paths.py` hold the path bound against ngspice on the Liberty of commit 3302e80: chains into pins that block, between -5.4 and +2.5 %, and chains whose receivers pass their input on light loads (five NAND2xp5 and five MAJIxp5 at tt, ff and ss, and a path of seven kinds of cell at ss). OpenSTA runs those chains fast on both sides, by up to 9.3 % early and 7.1 % late, so its late arrival through such a chain is optimistic for setup by as much. The race stage times the CI sample's races in OpenSTA from our Liberty and in ngspice from the kit's netlists, and gates their arrivals, slacks and layer sensitivities (`reports/races.md`). The search stage finds each race's bounding layer corner by N+1 runs in OpenSTA and in ngspice, times every corner of the race's used layers in ngspice, lists the misses, bounds the guard band and writes each race's SDF at its bounding corner (`reports/search.md`, on a population of 100 races at tt, ff and ss). `signoff/pending` lists every stage and format still to come.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with NumPy | the package (`pyproject.toml`) |
| ngspice with OSDI | every simulation, with the kit's BSIM-CMG model compiled to OSDI |
| OpenSTA | reads our Liberty (through `signoff`) and every SPEF written, and times the races |
| Yosys | reads our Liberty (through `signoff`) and maps a small design onto it with ABC |
| `signoff` | the project's sign-off of the Liberty against fresh ngspice runs and the kit's tables |

`PDK_ROOT` and `FLOW_HOME` must be set. The ASAP7 kit is read from `$PDK_ROOT/asap7` (cell netlists, models, and the BSIM-CMG model compiled for ngspice at `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`, which every deck's `.spiceinit` loads) and the platform from `$FLOW_HOME/platforms/asap7` (LEF sizes, the kit's load index spans, layer R and C). A missing variable, kit file or tool (ngspice, sta, yosys) stops the command before its first run with one line that names it, and `.ci/run` checks every tool first.

`signoff` is the project's sign-off, and only the last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`; CI accepts it only when every open row under a check of `signoff` is a `tool:` row or a cell-corner that an `omit` entry of the spec leaves out with its measured error (`itwire verdict`), and never for an arcs or reference row. Anything else fails.

The central library is signed off outside CI, and `itwire record` keeps each flavour's run in `reports/central-library.toml` with its verdict line, the cell-corners it signed off and the sign-off hash of its characterisation inputs. The hash covers the manifest's inputs (deck templates, measurement code, cell functions, kit netlists and models) but not the job control in `src/itwire/pool.py` and `src/itwire/characterise/stage.py`, which changes no number. `itwire record` takes only SIGNOFF PASS, or SIGNOFF OPEN whose open items are cell-corners left out by `omit` entries of the spec, and refuses anything else with exit status 2 and the record untouched. With `--recorded`, `itwire verdict` fails on a recorded run of any other verdict, hashes the inputs again and requires the pending row `stale:central_FLAVOUR` while they differ, and a `cell:` row for every central cell that no current run signs off at all its corners. A `stale:` or `cell:` row under which nothing is wrong fails too. The rules are under Releases in `doc/architecture.md`.

## Commands

Set up and run the main job on the CI sample (`spec/ci.toml`): every stage into its set under `build` (characterise, map, route, extract, reduce, race, search), then `signoff run signoff/itwire.toml` and CI's verdict on it. The first step that fails ends the flow with its own line and exit status, and a rerun goes on from the cache. The spec and the signoff configuration name the Liberty files in `build/lib`, so `--out` must be the folder that they name:

    python3 -m venv build/venv && build/venv/bin/pip install -q -e '.[test]' && build/venv/bin/itwire flow --spec spec/ci.toml --out build --jobs 2

Each stage can also be run alone, as below.

Record a flavour of the central library after its sign-off (here R):

    build/venv/bin/itwire characterise --spec spec/central_R.toml --out build/central/R && signoff run signoff/central_R.toml | tee build/central-signoff-R.txt && build/venv/bin/itwire record --flavour R --manifest build/central/R/manifest.json --signoff-output build/central-signoff-R.txt --signoff-report build/signoff/central_R/report.json --spec spec/central_R.toml --config signoff/central_R.toml --out reports/central-library.toml

Then write the report of all three flavours from their sets, signoff reports and printed outputs, with the signoff times as lines `signoff FLAVOUR rc=N SECONDS s` in `build/central-times.txt` (`--first` names the summary of an earlier run whose cache a rerun used):

    build/venv/bin/itwire central-report --out reports/central-library.md

Time the CI sample's races after characterisation, writing the report (the set goes to `build/races`, or to `build/races.failed` when a gate fails):

    build/venv/bin/itwire race --spec spec/ci.toml --out build/races --jobs 2 --report reports/races.md

Search the layer corners of the same races, or of the population of `spec/population.toml` (outside CI), writing the report with the slacks of the paper's Figure 7 beside it as CSV and PNG:

    build/venv/bin/itwire search --spec spec/ci.toml --out build/search --jobs 2 --report build/search.md
    build/venv/bin/itwire search --spec spec/population.toml --out build/population --jobs 6 --report reports/search.md

Set up and run the tests:

    python3 -m venv build/venv && build/venv/bin/pip install -q -e '.[test]' && build/venv/bin/python -m pytest -q

On two cores the whole of `.ci/run` took 1573 s, 930 s of it in characterisation (CI run on a clean clone of commit 0e96745, beside the central library's runs on six other workers; every step ran, and its verdict failed on the central record, stale until the central runs of that change). With the pin check at tt only it took 1746 s, 1076 s of it in characterisation (commit 8089b55), and before the step and stop rules 2497 s, 1724 s of it in characterisation (commit 28a9806). The race stage took 80 s on two cores with a cold cache at commit cbaf6ac; `reports/races.md` comes from the CI run of commit 0e96745, and the search of the CI races at tt 144 decks more. `.ci/run` runs `itwire flow` on a fresh clone, which maps `spec/map_design.v` onto each Liberty with Yosys and ABC (`itwire map`, every cell of the netlist must be a library cell), and it prints `signoff/pending`. NAND2xp5 is in the CI sample and among the central cells because ABC maps a design only when the library holds at least three kinds of cell and among them a two-input AND-like gate. The package must be installed editable, because the deck templates are read from `decks/` in the checkout.

## Output sets

Each stage writes its whole output into a new folder beside `--out` and moves it into place in one rename when the stage has passed, so `--out` holds the last good set and never a mix of two runs. A stage that fails or is interrupted leaves `--out` as it was and moves what it had written to `OUT.failed` for its logs.

| under `--out` | contents |
|---|---|
| the set | characterise: one Liberty file a PVT corner, `summary.json` and `netlists/` (each cell's netlist as characterised, which the sign-off configurations hand to `signoff`); route: one net description a net and `refused.txt`; extract: `spef/`, `rc/`, the design's Verilog and OpenSTA's log; reduce: `pi.csv` and `summary.json` |
| `manifest.json` | written last: the commit, the hash of the spec tables that the stage reads, the hash of every input (deck templates, measurement code, kit and platform files) and of the previous stages' manifests, and the hash of every file of the set |
| `work/` | run folders and netlists of the live run; a failed ngspice run keeps its folder there for its log |

A stage reads an earlier set only when that set's manifest matches what it reads: the files, the spec tables, the inputs and the manifests that it was made from. So a Liberty made before a change of a deck template is refused until `itwire characterise` has run again. A stage checks its whole spec (names, corners, flavour, paths and budget) before its first run. One Ctrl-C stops submitting runs, ends the running ngspice processes, keeps the cache and the last good set, and prints one line; a rerun continues from the cache.

SIGTERM is handled as a Ctrl-C, and the exit status is 130 after a Ctrl-C and 143 after SIGTERM. A stage killed with SIGKILL leaves its new folder beside `--out` and its run folders in `work/`, so each of them holds a `.lock` file that the writing process keeps locked with flock, and ngspice inherits the lock of its run folder. The kernel drops a lock when its holder dies, which a pid file cannot show, because pids are reused. The next run of the same stage on the same `--out` removes every new folder of that stage and every run folder whose lock is free, and never one whose lock a live process holds. A failed run's folder loses its lock file and stays for its log. A read-only folder, a cache that cannot store a run and a full disk each stop the stage with exit status 1 and one line that names the folder and the cause, and `--out` keeps its last good set.

## Characterisation

| item | rule |
|---|---|
| cells | `spec/cells.toml` gives each cell's function in Liberty syntax; the sample names the cells, flavour and corners |
| side states | every state of the other inputs under which the output follows the pin gets a `when` group; one group with no `when` holds the worst of the states at each grid point, the greatest delay, slew and energy each on its own, except where the states differ in sense (XOR2) |
| input edge | the driver waveform: the kit's INVx1 (R, tt) edge into 2 fF from a 20 ps ramp, scaled so that its 10 to 90 % time is the table's slew; each Liberty file carries it as `normalized_driver_waveform` |
| delay, slew | 50 % to 50 %, and 10 % to 90 % of the output's own edge (the far threshold's last crossing, so a coupling dip ahead of the edge is left out); every delay and slew row must rise with load, or its cell-corner fails with the row named |
| sound run | the output starts and ends within 1 % of VDD of its rails and crosses 50 % once, between its 10 and 90 % crossings; a delay may then be negative (fast SL cells under slow input edges) |
| grid | 7 points per axis (slew 5 to 320 ps, load over the kit's own span for that cell, with 0.36 fF put in front where that span starts higher), then midpoints where bilinear interpolation misses a simulated midpoint by more than 2.5 % and 1 ps, for at most 3 rounds and 13 points per axis; the group with no `when` is held against the worst of the states at each midpoint, and a midpoint past 5 % and 2 ps after the last round fails the cell-corner |
| maximum step | given in every `.tran`: the first load of a run at most 0.5 ps, every later load the smaller of the input-slew step (a tenth of the input slew, from 0.2 to 2 ps) and a twentieth of the previous load's output slew; at ff the first load of every slew row and the whole 5 ps row are rerun at half of every step and must move no delay or slew by more than 0.1 ps or 0.5 % |
| settled stop | a transient stops once its input edge has ended and its output lies within 0.1 % of its rail, but never in the last maximum step before its planned stop, or at its planned stop |
| pin capacitance | measured in every state of the other inputs under the pin's own 40 ps ramp, rise and fall apart, outputs loaded with 5.5 fF; `rise_capacitance` and `fall_capacitance` are the charge over the full swing, the largest over the states that pass the pin; both ends of `rise_capacitance_range` and `fall_capacitance_range`, which OpenSTA times with, are the mean over every state of the charge up to 50 % over half the swing, moved to the nearest value that holds every state within 9.5 % where the mean does not; at every corner INVx1 driving the pin in each state must match INVx1 driving that value within 10 % in delay |
| internal energy | VDD's energy over the run, less the leakage of the start and end states and less C V^2 of the load where VDD charges it |
| leakage | each input state at its operating point; the cell's figure is the mean |

Every ngspice run is cached under `~/.cache/itwire` (`--cache` moves it). The key is the hash of the deck with every included file's path replaced by the hash of its contents, of `.spiceinit` and the OSDI file it loads, of the ngspice version and of the whole module that parses ngspice's output (`src/itwire/ngspice.py`), so the same deck hits from any output folder and a corrected parser or model misses. A cache entry that cannot be read is named and run again. Each run has its own folder and one thread. The size of the CI sample is held by count: `spec/ci.toml` bounds the runs (from ngspice or the cache) and analyses, and characterisation stops at the first run past either. The printed summary gives the runs, the ngspice runs and the cache hits apart.

While `itwire characterise` and `itwire reduce` run, a progress bar on standard error shows the runs done against the runs submitted so far (the total grows as each cell submits its next wave), the cache hits, the ngspice seconds and, for characterisation, the cell-corners finished out of the sample. The bar is off when standard error is not a terminal, as in CI, and it never writes to standard output, which carries the stage's summary.

With `--scheduler ADDRESS`, `itwire characterise` and `itwire reduce` send the runs that miss the cache to a dask.distributed cluster at that address (dask-jobqueue starts such a cluster on Slurm, LSF or PBS and gives its address). `--scheduler local:N` starts a LocalCluster of N worker processes on this machine, each with `--jobs` threads, or one thread when `--jobs` is not given. With an address, `--jobs` is the number of runs kept on the cluster at once, by default the cluster's threads when the client connects. The counting, the budget, the cache reads and the interrupt stay in the client, and a worker runs the same code as the thread pool: it makes the run folder, runs ngspice, parses its output, writes the cache entry and removes the folder. The cache, the output folder and the kit must therefore be on storage that every worker sees, and a worker whose ngspice is another version fails its runs. A malformed `local:N`, or a scheduler that does not answer within 5 s, fails the command with one line and exit status 2. An interrupt cancels the runs that have not started and closes the cluster. A run that a worker has already started is left to finish there and its result is dropped. A Ctrl-C during the second or two in which a LocalCluster starts is lost.

CI characterises INVx1 at tt (`spec/ci_dask.toml`) on a LocalCluster of one worker with two threads and a cold cache of its own, and `itwire same-cells` fails the run unless that cell group is identical, character for character, to the one in the thread pool's tt Liberty of the CI sample. Only LocalCluster has been run. No dask-jobqueue cluster has been tried.

## Races

A race is a root ramp into a clock branch (a root buffer and one or two inverters or buffers, nets on M4 to M7) and a data branch (a launch buffer and one to three of AO22x1, XOR2xp5 and MAJIxp5 with their side inputs tied, nets on M2 to M5), each ending at an INVx1 pin. `itwire race` draws them from the seed of `[race]` in the spec, writes one TOML description, Verilog netlist, SPEF and RC netlist a layer corner for each, and times them at nominal, all-L, all-H and each used layer alone at H.

| item | rule |
|---|---|
| checks | hold slack = data arrival - clock arrival - `hold_ps`; setup slack = clock arrival + `period_ps` - data arrival - `setup_ps`; for each root edge |
| OpenSTA | `tcl/race.tcl`: `set_data_check` on the endpoints with `set_multicycle_path -setup 1` and `-hold -1`; any warning, unannotated race net or limit violation fails the race |
| ngspice | both root edges in one deck that powers up from 0 V; 2 ps maximum step, halved at ff and ss on the first race; a failed run sends its race and PVT corner to the next of four solver settings |
| settle time | `settle_ps` of each PVT corner in `[race]`, from power-up to the rising root edge; every path node must be within 1 % of VDD of its rail at half that time and again just before the edge |
| gates | arrival 10 %; slack 10 % of the longer branch; branch change per layer same sign and 25 % or 0.5 ps where ngspice moves 2 ps or more; slack change 25 % of the ngspice sum or 0.5 ps; at least three judged branch-layer pairs with both signs |
| comparisons | four delay calculators, three ways of tying side inputs, and the kit's own Liberty, all reported beside the gated timing |
| PVT corners | every race at `corners`, the first race also at `first_race_corners` (CI: every race at tt, the first also at ss) |
| budget | `budget_runs` in `[race]` counts every ngspice run, reruns included |

## Search

`itwire search` draws the races of `[race]` with the race stage's generator, so the same seed gives the same races, and searches them at the PVT corners of `[search]`. A corner names every used layer (`HL--HL`), so names that differ only in unused layers are one deck.

| item | rule |
|---|---|
| unit | each race, check (hold, setup), root edge and PVT corner; the race's worst is the least over its root edges, with that edge's corner |
| N+1 | all-L and each used layer alone at H; a layer goes to H where its slack change is negative and to L otherwise; the bounding corner's slack from one more corner; on OpenSTA slacks and on ngspice slacks |
| exhaustive | every corner of the used layers (2^U) in ngspice and in OpenSTA; the least slack is worst, and exactly equal slacks are all worst |
| miss | a search whose bounding corner and edge is not among the exhaustive ngspice worst, listed with both corners, both slacks and the gap; a miss fails nothing |
| guard band | each branch over its own corners, the latest clock against the earliest data for hold (the reverse for setup); a race whose ngspice guard band is over its exhaustive ngspice worst fails |
| traditional | the least slack at all-L and all-H |
| SDF | OpenSTA's `write_sdf -digits 6` at the OpenSTA bounding corner of each race's hold and setup, read back by `read_sdf` with no warning and every arc annotated, and the race timed again to within 0.01 ps of every slack |
| failures | a race and PVT corner whose runs fail under every solver setting, or whose nodes do not settle, is listed and the rest go on; the stage then fails after writing its summary |
| budget | `budget_runs` (ngspice runs, reruns included) and `budget_sta_runs` (OpenSTA runs at layer corners) in `[search]` |

## Study budget

Measured on the search population of `spec/population.toml` (100 races from seed 7, tt, ff and ss, `reports/search.md`) with a cold run cache. The run (`itwire search --spec spec/population.toml --jobs 5`, started at commit 9e0c105, whose race and search code are those of today) timed all three PVT corners on 5 workers, sharing the 8 cores with the central library's runs (3 workers) and a CI run (2 workers). `reports/search.md` comes from a second run, whose commit its header names, which took every ngspice result from that cache and ran OpenSTA afresh; its figures are those of the first run to the last digit.

| item | tt | ff | ss | all |
|---|---|---|---|---|
| race deck (settle, then two halves) | 1000 + 2 x 1000 ps | 700 + 2 x 500 ps | 1500 + 2 x 1500 ps | |
| decks in the exhaustive sweep | 4,912 | 4,912 | 4,912 | 14,736 |
| ngspice time per deck | 1.45 s | 0.93 s | 2.09 s | |
| ngspice time | 7,119 s | 4,571 s | 10,257 s | 21,947 s (6.10 core-hours) |
| corners read by N+1, both checks and tools | | | | 4,343 |
| OpenSTA runs (every corner and the SDF read-backs) | | | | 15,936 |
| wall time | | | | 4,770 s (5 workers) |

No deck needed a second solver setting. The CI sample's search (3 races at tt, 144 decks) is held to 300 ngspice and 160 OpenSTA runs by `[search]` in `spec/ci.toml`.

The set holds the race descriptions, `slacks.csv` (both tools' arrivals and slacks at every corner), `figure7.csv`, the SDF files and `summary.json`; the SPEF and RC netlists of every corner stay in `work/`. The report gives the misses, the runs of N+1 against the exhaustive sweep, the ngspice time at each PVT corner and the three slack histograms of the paper's Figure 7.

## Nets and layer corners

| item | rule |
|---|---|
| layer R and C | `set_layer_rc` of the platform's `setRC.tcl`, in kohm/um and fF/um; a routing layer under 0.01 fF/um is refused |
| layer spec | `spec/asap7_layers.toml`: C within 10 % and R within 15 % on every layer, an assumption of the spec |
| corner names | one letter per routing layer from M2 up: `H` (C high, R low), `L` (C low, R high), `-` for a layer the design does not use; `nominal` |
| net classes | data on M2/M3 or M4/M5, clock on M4/M5 or M6/M7; horizontal runs on M2, M4, M6 |
| sections | pi sections of at most 5 um, at least three per segment; vias with the platform's cut resistance, no capacitance |
| driver bounds | all-`L` capacitance with pins at least the driver's first load index, and all-`H` capacitance with pins at most its last; at ss, the driver's table slew at its own last input slew and the all-`H` load, plus ln 9 times the farthest sink's Elmore delay with every layer at `r_high` and `c_high`, at most the sink's last slew index |
| SPEF | IEEE 1481, 1 PS, 1 FF, 1 KOHM; an internal node's index is its metal number times 100000 plus a serial, so the read-back knows its layer |

`itwire extract` writes SPEF and an ngspice RC netlist for `nominal` and for every corner over the used layers, reads each back, and fails unless every layer's C rises and R falls by the spec's factors at `H` (the reverse at `L`), vias stay nominal, and the SPEF and RC netlist of each corner agree layer by layer. OpenSTA then reads every SPEF with the design's Verilog and our tt Liberty, and any warning, error or unannotated sample net fails the stage. Refused draws of the generator are listed in `build/nets/refused.txt`.

## Reduction

`itwire reduce` takes each net at every layer corner, with the sinks' pin capacitance from the tt Liberty as loads, and writes `build/reduce/pi.csv`: one row a sink with its Elmore delay and the net's O'Brien and Savarino pi model (near C, R, far C) from the first three moments of the driving-point admittance, found by path tracing. Neither OpenSTA nor Yosys reads these models, so they are checked in ngspice:

| check | rule | gate |
|---|---|---|
| pi playback | the net's driver cell into the pi model against the same driver into the full tree, at tt, ff and ss and at nominal, all-`H` and all-`L`, both input edges, 40 ps input slew; the driver pin's delay and slew must agree to 5 % or 2 ps | fails CI |
| Elmore bound | an ideal step into the RC tree at nominal, all-`H` and all-`L`; every sink's 50 % delay must not pass its Elmore delay by more than the run's maximum step | fails CI |
| Elmore error | Elmore against that step delay, by sink | reported |

`reports/reduction.md` and `reports/first-cells.md` hold the figures of the CI runs that they name.
