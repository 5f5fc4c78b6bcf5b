# itwire architecture

## The design

itwire times clock/data races on ASAP7 against metal variation that differs from layer to layer. We generate small routed RC nets whose segments carry their metal layer, move each routing layer between a low and a high RC state on its own, and time every race at every combination of layer states. The timing models are our own: NLDM Liberty characterised in ngspice from the kit's transistor netlists, and one SPEF file for each layer corner. OpenSTA times the races from these models and ngspice times the same races at transistor level, so every model is held against the circuit that it describes.

The method follows the paper Process and Environmental Variation Impacts on ASIC Timing (section Modeling Inter-die Variation at the Chip Level). Each metal layer is its own process step, so its R and C move independently of the other layers. A race whose clock and data branches use different layers can fail hold at a combination of layer states that neither the all-low nor the all-high corner shows. The paper finds the bounding corner of each race from N+1 sensitivity runs instead of 2^N corners; we do the same and check the result against all 2^N corners simulated in ngspice.

The flow has five stages. Each stage reads files and writes files, so a stage can be rerun alone and its output can be read by an engineer or by another tool.

| stage | reads | writes |
|---|---|---|
| characterise | kit cell netlists and models, PVT corners, cell list | Liberty for each PVT corner |
| route | layer R and C of the platform, layer spec, seed | net descriptions with layer-tagged segments |
| extract | net descriptions, layer spec | SPEF for each layer corner, reduced pi and Elmore tables |
| race | race descriptions, Liberty, SPEF, net descriptions | Verilog, Tcl, decks, STA and ngspice slacks for each corner |
| search | race slacks | bounding corner from N+1 runs, exhaustive worst corner, misses, slack histograms |

Every number in a written model comes from the project's own ngspice runs. No table is copied from a shipped Liberty file, and a failed run never gets a default value.

## Kit

ASAP7 is the only kit for now. Everything that is special to it lives in one module (`itwire/kits/asap7.py`), so IHP SG13G2 can be added as a second module later.

| item | ASAP7 |
|---|---|
| cell netlists | `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp`, extracted, with `PM_` subcircuits for the pin networks |
| device fix-up | MOS lines become OSDI instances (`N` prefix) and lose `W=`, because `nfin` sets the width |
| resistor floor | every resistor below 0.01 ohm in a cell netlist is raised to 0.01 ohm (below) |
| models | `models/ngspice/7nm_{TT,FF,SS}.pm`, with `models/osdi/bsimcmg.osdi` loaded by `osdi` in `.spiceinit` |
| PVT corners | tt 0.70 V 25 C, ff 0.77 V 0 C, ss 0.63 V 100 C (the conditions of the kit's own Liberty, so the reference comparison is like for like) |
| Liberty units | 1 ps, 1 fF, 1 kohm, 1 V, 1 mA, 1 pW leakage; internal energy in fJ (V times fF) |
| thresholds | delay at 50 %, slew between 10 % and 90 % |
| layer R and C | `$FLOW_HOME/platforms/asap7/setRC.tcl`, `set_layer_rc` per layer in kohm/um and fF/um, per via in kohm per cut |
| routing layers | M2 to M7 (`MIN_ROUTING_LAYER`, `MAX_ROUTING_LAYER` of the platform), so N = 6 and 2^N = 64; clock nets from M4 (`MIN_CLK_ROUTING_LAYER`) |
| layer directions | M2, M4, M6 horizontal; M3, M5, M7 vertical (technology LEF) |

Two hazards of the platform files are handled where they are read:

- The file sets M1's capacitance to 1e-10 as a placeholder. We never route on M1, and the reader refuses any routing layer whose capacitance is below 0.01 fF/um.
- The units of `set_layer_rc` are the platform Liberty's. The reader takes them from the kit module, and a test holds one M2 segment against a hand calculation (10 um of M2 is 0.462 kohm and 1.845 fF).
- The cell netlists hold resistors of 1e-5 ohm, 251 in each flavour's file in 112 of its 208 cells (among the central cells in BUFx2 to BUFx5, XOR2x1, XOR2x2 and MAJx2). Their 1e5 S conductance leaves rounding noise of about 1.5e-11 A in solved branch currents, ten times ngspice's tolerance on a leakage-sized current, so an operating point converged or not by rounding luck (it flipped with the linear solver, with 0.001 C and with the nodeset). A design review's probe, over 22 input states of the failing cell-corners of the first central run at 5 temperatures within 0.01 C (110 states), measured the starts below; the fix-up takes the best of them and raises every resistor below 0.01 ohm to 0.01 ohm. The kit's next values, 0.0309 and 0.0463 ohm, stay.

  | start | failing states clean | healthy cells against the first deck | leakage spread over 0.02 C |
  |---|---|---|---|
  | the first central run's deck | 95 of 110 | - | 1.91 % |
  | power-up from 0 V (`uic`) | 44 of 110 | 0.45 % | 9.37 % |
  | `.nodeset` of every internal node | 96 of 110 | 0.44 % | 0.11 % |
  | every resistor below 0.01 ohm raised to 0.01 ohm | 110 of 110 | 0.00 % | 0.11 % |

  `tests/test_kit.py` holds a 1e-5 ohm line raised and a 0.0309 ohm line kept, and `tests/test_floor.py` holds BUFx2 R at tt (A rising, 20 ps, 1.44 fF) within 0.01 % of the kit's own netlist in delay and slew, by a second simulation of each. `signoff` must simulate the same netlist (design review R4-1), or its own runs of these cells pass or fail by the same rounding luck: the characterise stage writes each cell's netlist as characterised into its set (`netlists/CELL.sp`), and every sign-off configuration hands it over with the `netlist` key that `signoff help models` documents. `signoff` itself raises every resistor below 0.05 ohm in the netlist of its transient runs and below 1 ohm in that of its leakage runs (its run folders hold the raised copies, `netlist.0.05.spice` and `netlist.1.spice`; the 0.05 ohm copy of INVx1 is our `netlists/INVx1_ASAP7_75t_R.sp` with exactly that change, read at the CI sign-off of this build), so its netlists and ours differ in those resistors only.

## Characterisation

We characterise the kit's cells from their extracted SPICE netlists with the resistor floor above, and hand `signoff` the same netlists. The central cells are the same in each threshold flavour (R, L, SL):

| kind | cells |
|---|---|
| inverter | INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8 |
| buffer | BUFx2, BUFx3, BUFx4, BUFx5, BUFx6f, BUFx8 (the kit has no BUFx1) |
| AND-OR | AO22x1, AO22x2 |
| XOR | XOR2xp5, XOR2x1, XOR2x2 |
| majority | MAJIxp5, MAJx2 |
| NAND | NAND2xp5, because ABC maps a design only with a two-input AND-like gate among at least three kinds of cell |

That is 21 cells a flavour, 63 cells, and 189 cell-corners, with 126 arc tables a flavour and corner (an arc table is one input pin, side state and output edge: 14 for the inverters, 12 for the buffers, 48 for AO22, 24 each for XOR2 and MAJ, 4 for NAND2). The counts live in the central specs (`spec/central_{R,L,SL}.toml`), and `tests/test_central_counts.py` computes them from there and holds this paragraph and the sign-off configurations to them (design review R4-5).

Method:

- Deck templates live in `decks/` as plain ngspice decks with a title line and `{name}` fields. One template measures one arc at one side state and one input slew over a list of loads, in a `.control` loop (`alterparam`, `reset`, `tran`, `meas`). Other templates measure pin capacitance and leakage.
- The input edge is the driver waveform: the output edge of the kit's INVx1 (R, tt) into 2 fF under a 20 ps straight ramp, the mean of its rising and falling edge, scaled in time so that its 10 to 90 % time is the table's slew (`src/itwire/characterise/waveform.py`, written by `driver_edge.py` beside it, whose ngspice run `tests/test_waveform.py` repeats). It leaves its rail fast, crosses 50 % at 0.42 of its 10 to 90 % time after the 10 % point (a straight ramp: 0.5), and ends in a tail that lasts 0.64 of that time past 90 %. Each Liberty file carries it as its default `normalized_driver_waveform`, which `signoff` reads for its own runs of every arc. A gate switches on the tail of the edge that drives it. In a probe of issue 36 (not committed), NAND2xp5 B (A high) at ss drove NAND2xp5 B, rising: the second gate's delay was 12.35 ps under a straight ramp of the first gate's slew into a capacitor of the pin's timed value, 13.22 ps under a copy of the first gate's own edge into that capacitor, and 13.82 ps behind the real first gate. Under straight ramps OpenSTA timed chains of such gates 10 to 13 % fast. The driver waveform takes the first step. The second, 0.60 ps there, is the receiving pin's Miller charge after its 50 % crossing, which draws the driver's tail out further and which one NLDM capacitance cannot hold (`later:receiver-capacitance`).
- The logic function of each cell is written once in a small table (Liberty syntax). From it we enumerate, for each input pin, the side states that make the output follow that pin, and the unateness at each state.
- Each side state gets its own timing group with a `when` condition, and one more group with no `when` holds, at each grid point, the worst of the states value by value: the greatest delay, the greatest slew and the greatest energy, each on its own. The state that is slowest in delay does not always hold the greatest slew, and where two states tie in delay within a fraction of a picosecond and lie several picoseconds apart in slew, a table of the slowest state's slews steps between the states and interpolates to a slew that neither has (MAJIxp5 C at ss, 320 ps, 0.5868 fF, between the grid loads 0.36 and 0.72 fF: 62.85 against 66.70 ps in the Liberty of commit 5db81e7, by `tests/test_slowest_group.py`). XOR2's states differ in sense (positive and negative unate), so it has only `when` groups. Races tie side inputs to constants, and OpenSTA then times each path through the group whose `when` matches (the hand-timed race case proves it), although it takes the output pin's early and late slews over every group of the arc, the disabled ones included. Every pick of the worst value has a test with unequal values in both orders.
- Grid: the slew index spans 5 to 320 ps and the load index spans the range of the kit's template for that drive, with 0.36 fF put in front where that range starts higher. We start from 7 points per axis (8 loads where 0.36 fF was added) and add a midpoint wherever bilinear interpolation misses a simulated midpoint by more than half the arc bound (2.5 % or 1 ps), for at most three rounds and 13 points per axis. The tables of the group without `when` are held at each midpoint against the worst of the states' runs there. A midpoint still past the arc bound (5 % and 2 ps) after the last round fails the cell-corner. Each table carries its own `index_1` and `index_2`.
- Every output pin gets `max_capacitance` at its last load index, and every input pin `max_transition` at the last slew index, so no user of the library is led outside the tables.
- A 50 % to 50 % delay can be negative: a fast cell (SL at ff) under a slow input edge and a light load switches its output before its input crosses 50 %, and the kit's own SL tables hold such delays. A negative delay is kept where the run is sound and refused otherwise. Every arc run is held to the same rules, whatever the sign of its delay: the output starts and ends within 1 % of VDD of its rails, it crosses 50 % exactly once (its first and last crossing agree to 0.01 ps, at the delay's own crossing), and its 10, 50 and 90 % crossings come in order.
- The load index must cover the lightest load that a race hands the cell (one INVx1 pin behind a short wire, about 0.6 fF), because OpenSTA extrapolates below the first index in silence just as it does past the last. We do both: every output's index starts at 0.36 fF (the kit's first index of its xp5 cells), and the route and race stages refuse a net whose all-`L` load, pins included, lies below its driver's first index, as they refuse one whose all-`H` load passes the last. A spec may start a cell's index at the kit's own first index instead (`kit_first_load`, with its reason), where a row falls with load below that index for the circuit's own reasons: in SL at ff under a 320 ps input edge the fall transition of INVx8 drops from 77.035 ps at 0.36 fF to 76.943 ps at 2.88 fF, and that of XOR2x1 (B high) from 93.658 to 93.619 ps at 0.72 fF, and both drops stay, a little larger, at a tenth of the maximum step. The output follows the slow input edge there, and a heavier load moves its edge later along the ramp, where the gate is driven harder, until the load itself takes over. The rule that every delay and slew row rises with load stands; such a cell starts at 5.76 fF (INVx8) or 0.72 fF (XOR2x1), and lighter loads are refused. `tests/test_nets.py` holds a load 1 % below and 1 % above the first index.
- Pin capacitance is measured in every state of the other inputs, those that block the pin included, rise and fall apart, under the input's own 40 ps ramp with every output loaded by 5.5 fF. That load does not follow the table grid: it is the median wire capacitance of the search population's nets at nominal (559 nets of `spec/population.toml`, run at 4a50db9), because a load that followed the first load index moved INVx2's input capacitance at ss by 7 %. `rise_capacitance` and `fall_capacitance` are the charge over the full swing, the largest over the states that pass the pin, as the kit's own Liberty gives them and as `signoff` checks them. OpenSTA times with `rise_capacitance_range` and `fall_capacitance_range` instead, which it reads in their place, early paths from the low end and late paths from the high end. Both ends are the mean over every state of the charge up to the pin's 50 % crossing over half the swing. A driver's 50 % delay is set by that charge, while the Miller charge of a receiver whose output switches comes mostly after it, and a state that blocks the pin switches no output at all. At ff, NAND2xp5 B falling takes 0.443 fF up to 50 % with A high and 0.272 fF with A low, against 0.449 fF over the full swing. Liberty gives a pin no capacitance for each state, so one value must serve them all. Where the mean leaves a state past the check's bound below, the value moves to the nearest one that holds every state within 9.5 %, found on a quadratic through INVx1's delays into the least, the mean and the largest state value, and is simulated again; that quadratic followed INVx1's delay into 0.3 to 0.6 fF to 0.16 % (a sweep at tt, ff and ss, not committed), and the half percent keeps the second simulation inside the bound. The pin check holds it by a second simulation at every PVT corner: in one deck the kit's INVx1 of the flavour, under a 20 ps input ramp, drives the cell's real input in one state and beside it a capacitor of the timed value, and the two driver delays must agree within the path bound (10 %) in every state. A row past the bound leaves its cell-corner out with its figures. In the CI run of commit 0e96745 the largest error is +9.56 % (MAJIxp5 A falling with B and C low, at ff), and no value moved; `reports/first-cells.md` gives every row. In the central run of `reports/central-library.md` all 189 cell-corners held it, 20 pins and edges with a moved value (AO22x2 and MAJx2 in every flavour, MAJIxp5 and NAND2xp5 in L and SL, AO22x1 in SL, all at ff but one input of MAJx2 SL at tt), the largest error +9.99 % (XOR2x2_ASAP7_75t_SL A falling with B low, at ff); `reports/central-pincheck.csv` gives every row. Whole paths are held to the path bound in `tests/test_paths.py`, timed by OpenSTA from the committed Liberty with the side inputs under `set_case_analysis` and by ngspice on the same cells from a straight ramp at the path input. Where load pins block, six INVx1 that each drive three pins held in states that block them, five XOR2xp5 in a row, and one XOR2xp5 with two INVx1 loads, at tt and ff. Where receivers pass their input on light loads, five MAJIxp5 through A and five NAND2xp5 through B (with no wire and with 0.1 fF on each net) at tt, ff and ss, with 5 and 10 ps inputs, and at ss a path through INVx1, BUFx2, AO22x1, XOR2xp5, MAJIxp5, NAND2xp5 and INVx2 with 0.2 fF and one more INVx1 pin on each net. On the CI-sample Liberty of commit 9e0c105 every case holds 10 % on the early and the late side. Chains whose receivers pass run fast, by 6.6 to 9.3 % early and 4.3 to 7.1 % late; the closest to the bound are the mixed path at ss (-9.3 % early) and the MAJIxp5 chain with a 5 ps input at tt and ss (-9.1 % early). Where pins block, the errors lie between -5.4 % (five XOR2xp5 at ff, early) and +2.5 % (the INVx1 chain at ff).
- A slew is measured on the output's own edge: from the last crossing of the far threshold to the first crossing of the near one. A coupling dip ahead of the edge (XOR2x1 R at ss dips below 90 % before its fall, and the first central run read its fall transition as 41.2 ps at 0.63 fF) is not part of the transition, and a dip that crosses 50 % fails the run on the single-crossing rule. `tests/test_arc_deck.py` runs the deck on hand-set output waveforms: a dip to 85 % ahead of a 16 ps fall reads 16 ps, and a dip to 43 % fails.
- Internal energy is the supply energy of one transition less leakage and the load's C V^2 where the supply charges the load. Leakage is given for each input state, and the cell's leakage is their mean.
- Leakage is the power of VDD and the input sources at the operating point, with VDD's current taken as the current that returns through VSS and the inputs. The kit's pin networks hold resistors of a few milliohms, and the solved VDD branch current carries a residual across them, while the VSS and input currents agree between solvers. `tests/test_leakage_residual.py` runs BUFx2 at tt with A low: the sum of the source currents is over 10 pA with the kit's netlist and under 1 pA under the resistor floor and with those resistors raised to 1 ohm, and the VSS current moves by less than 0.1 %. With the floor the VDD branch current would serve as well; the measure still takes the returning current.
- Every deck uses the KLU solver and sets each output's `.nodeset` to its logic level. With the default solver the operating point of BUFx2 with A low does not converge at tt and ss.
- A run fails on any ngspice line that reports an error, a failed measurement, an interrupted analysis, a singular matrix or a time step too small, with four exceptions, each matched line by line and tested in `tests/test_ngspice.py`:
  - a singular matrix in an operating point that ngspice's dynamic gmin stepping then completes, the warning coming just before the stepping starts or inside it with nothing else between start and completion. The warning names an internal node (AO22x1 SL at tt, `nm5#t` of one device's OSDI model; a playback run of clock3 at ff, `n_4_12` of its driver), and the stepping ends at the normal gmin, so the solution is the circuit's own;
  - an operating point that dynamic and true gmin stepping both failed to solve and source stepping then completed, the six notes and warnings in that order with nothing between (the pin check of AO22x2_ASAP7_75t_R at ss, B1 falling with A1 low and A2 and B2 high). Source stepping ends at the full supplies, so the solution is the circuit's own;
  - a time step too small at a point's stop time, where that point's last time point is its stop time. The point's last time point is then its stop time, and ngspice reports the failure at that time with a step at its smallest (BUFx2 SL at tt, 92.16 fF). On that deck 4 of 80 stop times between 1.6 and 1.8 ns failed this way, and the failing ones changed with the print step, so no deck setting avoids it. Every measurement ends a maximum step before the stop time, and exit status 1 is accepted only for such a run. The deck prints the planned stop time and the last time point apart, so a failure at 210 ps of a planned 700 ps is not forgiven (design review R4-9);
  - the pause of a settled stop (below): the line that names the met condition, `doAnalyses: pause requested` and `tran simulation interrupted`, in that order with only blank lines between. Where the transient's operating point came from a completed dynamic gmin stepping, its note the line before the condition, ngspice prints that stepping's stale `doAnalyses: Too many iterations without convergence` in place of the pause request (XOR2xp5 R at ff, A rising with B low), and only there is that line forgiven.
- Every `.tran` gives its maximum step (the fourth argument) explicitly. Without it ngspice takes the print step as the maximum step whenever the print step is below a fiftieth of the span, so a fine print step silently becomes a fine internal step. The maximum step is a rule of the fastest edge in the run, input or output, fixed by a halving test: halving every step of the rule moves no delay or slew by more than 0.1 ps or 0.5 %. The output can be the faster edge: INVx2 at tt under a 20 ps input fall and 0.36 fF switches in about 5.7 ps, and a step of a tenth of the input slew capped at 2 ps read its slew 0.7 ps high (a design review's runs). The input-slew step is a tenth of the input slew, from 0.2 to 2 ps. The deck runs a row's loads lightest first and sizes each load's step in its `.control` loop: the first load of every run (refinement and retries included), which has no previous load and the fastest output of its row, takes at most 0.5 ps (measured within 0.06 ps of a fine step at 10 to 40 ps; design review R4-6), and every later load the smaller of the input-slew step and a twentieth of the previous load's output slew. Never the output's step alone: five trial decks that used it stopped with a time step too small inside the input ramp (R4-8). The deck prints each load's step, and the characteriser refuses a run whose step is not the rule's. The error follows the ratio of step to output slew, so the halving test at ff halves the first load of every slew row and reruns the whole 5 ps row (R4-7), and one race deck is halved at ff and at ss. `tests/test_arc_deck.py` holds a deck whose output is slower than its input to the input-slew step, one whose output is faster to the output's share, and a step off the rule either way to a failure.
- A transient stops once its input edge has ended and its output lies within 0.1 % of its rail (`stop when`, on both sides of the rail, so an undershoot does not stop it), instead of running to a stop time sized for the last load. No stop is taken in the last maximum step before that planned stop time: ngspice keeps the pause of a stop met at a run's last time point and ends the deck's next run at its initial solution, which failed INVx6_ASAP7_75t_R at ss in a central run (the 5 ps row, 184.32 fF after 92.16 fF; `tests/test_switch_cells.py` holds a row of a switch cell where it happens). A design review found 63 % of the time points of 192 analyses in that settled tail, and a settled stop ran 104 rows 1.93 times faster with every delay and slew identical; at 0.5 % three runs failed the end check. The energy integral and the end checks take the time at which the run stopped. A run that ended before its planned stop must end with its output within 0.1 % of its rail. The parser's version in the cache key is the hash of its whole module (R4-10), so a changed rule of what ngspice may print misses every old entry. (Planning figures, timed once on an 8-core machine before the project's own runs and not repeated since: a 2 ns race deck took 232 s with a 0.2 ps print step and no maximum step, 1.45 s with a 0.25 ps print step and a 2 ps maximum step, and 7.0 s with a 1 ps maximum step, all within 0.02 ps of each other.)

`signoff run` judges the Liberty (kind `models`): OpenSTA and Yosys read it, its arcs and senses agree with the netlist, delays and slews agree with fresh ngspice runs at grid points and between them to 5 % or 2 ps, and the median error against the kit's own tables is held to 10 %. The kit's `.sp` netlists carry its extracted parasitics, so the locked limits tighten `reference_plain_pct` from 25 to the 10 % that extracted netlists get. A cell or corner whose model misses is left out of the written library and listed in `signoff/pending` by name with its measured error.

## Nets

A net description is the single source of each net. SPEF, the reduced models and the SPICE RC netlists are all written from it.

- Pins: one driver and one to four sinks, placed by a seeded generator inside a box whose side is drawn from a list of lengths (5 to 200 um).
- Routing: a rectilinear Steiner tree built by joining each sink to the nearest point of the tree (Prim order), each joint routed as an L. Horizontal runs go on a horizontal layer and vertical runs on a vertical layer of the layer pair chosen for the net. Vias join runs on different layers, with the platform's via resistance and no via capacitance.
- Net classes: data nets use M2 to M5 and clock nets use M4 to M7. The classes overlap on M4 and M5, so a race's two branches can share layers, and a shared layer moves both arrivals at once.
- Each segment is cut into pi sections no longer than 5 um, at least three per segment.
- A net is kept only when its driver can drive it inside the driver's tables: its total capacitance with every layer at `H`, pins included, is at most the driver's last load index, and the slew at its farthest sink at ss is at most the last slew index at every layer corner. That slew is bounded by the driver's table slew at its own last input slew and the all-`H` load (a driver-dominated net is slowest at `H`), plus ln 9 times the farthest sink's Elmore delay with every layer's R at `r_high` and C at `c_high` together (a wire-dominated net is slowest at `L`). Otherwise the generator draws again, up to a fixed count, or moves to the next drive strength, and it reports what it refused. Tests hold a net 1 % past each limit (refused) and 1 % inside (kept).
- The description is a TOML file: pins with their cell and pin name, nodes, and segments with layer, length and end nodes. The same seed always gives the same file.

## Layer corners

The layer spec is a TOML file with a low and a high scale factor for R and for C on every routing layer. A layer is in state `H` (C times `c_high`, R times `r_low`) or `L` (C times `c_low`, R times `r_high`), so R and C move in opposite directions, as they do when a line comes out wider or narrower. The reader requires `c_low < 1 < c_high` and `r_low < 1 < r_high` on every routing layer and stops with the file's line otherwise.

A corner is named by one letter per routing layer from M2 up, so `HLLHHL` has M2, M5 and M6 high. `HHHHHH` and `LLLLLL` are the two traditional corners, and `nominal` has every factor at 1. Vias stay nominal at every corner. A layer that carries no segment of a race is written `-` in that race's corner names (`HL--HL`): it has no sensitivity run and takes no part in comparing corners.

One function maps a corner name to the factors of each layer. The SPEF writer, the ngspice RC writer and every read-back call it, and nothing else parses corner names.

The project's default spec for ASAP7 takes C within plus or minus 10 % and R within plus or minus 15 % on every layer. These are assumptions of the spec and not kit data, and the spec file says so.

## Extraction and reduction

SPEF follows IEEE 1481: one `*D_NET` per net, `*CONN` with the driver and sink pins, ground `*CAP` and `*RES`, units 1 PS, 1 FF and 1 KOHM. An internal node's index is its metal number times 100000 plus a serial, so a reader recovers each element's layer from the file alone: a resistor between two nodes of one layer is that layer's, any other is a via. One file is written for each layer corner (64 and nominal). After writing, each SPEF file and each ngspice RC netlist is read back and, for each layer, its total R and C are compared with nominal: at an `H` state C must rise and R must fall, and the reverse at `L`. The SPEF and the RC netlist of the same race and corner must also agree layer by layer. These output checks catch a layer whose R and C track the same way, and a writer that reads the corner letters in another order, in whichever writer the fault sits. Each of those faults is a `[[fault]]` entry.

Each net is also reduced, from the same description:

- Moments of the tree by path tracing: the Elmore delay to each sink is the first moment, and the first three moments of the driving-point admittance give an O'Brien and Savarino pi model (near C, R, far C).
- A test holds the pi model of a uniform line against the closed form (C/6, 12R/25, 5C/6), and the Elmore delay of one segment against R C/2 plus R times its load.

OpenSTA 3.1.0 does not read SPEF `*R_NET` reduced nets (it stops at `*DRIVER_REDUCTION`), so the reduced models are a model that neither tool reads. They are played back in ngspice: a driver cell into the pi model against the same driver into the full tree. The driver pin's delay and slew must agree to 5 % or 2 ps, at tt, ff and ss, at nominal, all-`H` and all-`L`, for both input edges at a 40 ps input slew. The sinks are loaded with their pin capacitance from our Liberty of that PVT corner, in the pi model's moments and as capacitors on the full tree alike. Elmore is an upper bound of the 50 % step delay of an RC tree, and it is checked as a bound at every sink with an ideal step (0.01 ps rise) at the same three layer corners, allowing the run's maximum step (a thousandth of the largest Elmore delay); its error against ngspice is reported, not gated.

## Races

A race has a common root driven by an ideal ramp, a clock branch and a data branch.

| part | contents |
|---|---|
| clock branch | a root buffer, one or two inverters or buffers, clock nets on M4 to M7, ending at a capture pin |
| data branch | a launch buffer, one to three gates from AO22, XOR2 and MAJ, data nets on M2 to M5, ending at a data pin |
| endpoints | the input pins of two INVx1 loads, so the endpoint loads are real pins in both STA and ngspice |
| checks | hold: slack = data arrival minus clock arrival minus hold margin; setup: slack = clock arrival plus period minus data arrival minus setup margin; for each edge that the root launches |

Races are drawn from a seed and written as TOML, one file a race with a `[[stage]]` table for each cell on a branch (instance, cell, path pin, side ties, sense, the net it drives) and a `[[net]]` table for each net in the net description's own form. Stages are named `c0`, `c1` and so on from the root on the clock branch and `d0`, `d1` on the data branch, the loads `cap` and `dat`. Each stage's net has one sink, the next stage's path pin or the branch's load. A gate's path pin and side state are drawn from the states under which its output follows the pin (the cell's Liberty function), and its other inputs are tied to that state. Each net is kept by the route stage's bounds against the ss Liberty, with its driver's input slew taken from the bound of the net before it (the root's ramp for the first stage), so a race is drawn again when any net leaves its driver's tables.

For each race we write a Verilog netlist and an OpenSTA Tcl script (`tcl/race.tcl`). The script reads the Liberty of the PVT corner and the SPEF of the layer corner, defines the root as a clock with the deck's input transition, ties the side inputs, constrains the endpoint pair with `set_data_check` for the endpoint edges that each root edge launches, runs the maximum slew and capacitance checks, and writes every path pin's arrival and slew and every check as JSON. Any OpenSTA warning or error, an unannotated race net, a slew or capacitance violation, or a missing check fails the race.

OpenSTA 3.1.0 compares a data check's setup in the same cycle and its hold one cycle apart. The script moves both with `set_multicycle_path -setup 1` and `-hold -1` between the root and itself, so that hold compares the same root edge and setup the next one, as defined above. Every timed race also checks that OpenSTA's slack equals our definition computed from OpenSTA's own endpoint arrivals to 0.01 ps (data min and clock max for hold, data max and clock min for setup), and a hand-timed case on constant tables pins both checks.

The same race is an ngspice deck built from the kit's cell netlists and the RC netlist of the same layer corner. Both root edges are in one transient: the supplies ramp up from 0 V, the root rises after the PVT corner's settle time and falls half a deck later. The deck starts from that power-up (`uic`) instead of an operating point, because ngspice's Newton, gmin and source stepping failed to find the operating point of about a third of the race decks with the OSDI BSIM-CMG devices. Every path pin must sit within 1 % of VDD of its rail at half the settle time and again before the rising edge, cross 50 % exactly once in its own sense after each root edge, and be back at its rail before the falling edge and at the end. On the two CI races whose operating point converged (with a 1 GOhm shunt at every node), the arrivals of the power-up start differ from those of an operating-point start by 0.03 ps at most. Each half of the deck lasts 1000 ps at tt, 500 ps at ff and 1500 ps at ss. A half must hold the slowest branch and the tail in which its last node settles to within 1 % of its rail: at 500 ps, 8 of the population's 100 races at tt still had a path node 1.0 to 1.4 % off its rail before the falling edge or at the end, and the search listed those races as failed (commit d7d6ab2).

The settle time is measured. Nodes behind off transistors settle slowly after power-up: at tt with the root rising at 300 ps, 76 of 100 races of the population still had a path node more than 1 % of VDD off its rail at 150 ps, and some at 300 ps. A probe of the population's 100 races read every path node every 50 ps after power-up and found the last node within 1 % of its rail by 450 ps at tt (all-`H`), 300 ps at ff (all-`L`) and 700 ps at ss (all-`H`). The settle time is twice that plus 100 ps: 1000, 700 and 1500 ps. Every run checks every node at half the settle time, so a race that settles more slowly than the probe's fails by name instead of passing on a node that is still moving.

ngspice stopped with a time step too small on about one race deck in ten when the quiet time after the falling edge lasted a nanosecond, and on two in a hundred at 500 ps, at an internal node of a cell's OSDI model. A failed run sends the runs of its race at that PVT corner to the next of four solver settings (a current tolerance of 1e-10 A, Gear of order 2 with a relative tolerance of 2e-3, Gear of order 2, and a relative tolerance of 2e-3), so that the layer corners compared with each other share one setting. The first setting loosens ngspice's default current tolerance of 1 pA, under which 19 of 25 runs of one CI race that had stopped in the quiet time stopped again. At 1e-10 A all 25 ran, the 144 runs of the CI search ran clean, and no arrival of 16 clean decks moved by more than 0.008 ps. The race stage stops on a race that fails under all four, while the search stage lists it and goes on. The report counts the runs made again.

The maximum step of a race deck is 2 ps, and the halving test runs the first race of the sample at ff and ss with 2 and 1 ps: no arrival may move by more than 0.1 ps or 0.5 %. It was 1 ps until the search population, whose 14,736 runs would have taken about 5 hours on 6 workers. On 30 races of the population at ss (all-`H`), 2 ps moved no arrival by more than 0.047 ps (0.10 %) from 1 ps and ran 1.8 times faster.

Accuracy gates (CI fails when one is missed), at every layer corner that CI runs:

- each endpoint's STA arrival is within 10 % of ngspice's, and the STA slack is within 10 % of the longer branch's ngspice arrival;
- the effect under study must also agree, because the 10 % path bound can be as large as the whole layer spread. The gate is taken on each branch, because a slack sensitivity is the difference of two branch effects: where a layer is shared, a small error in each branch makes a large error in their difference, and a large error in one branch can hide behind the other. For every branch and layer whose ngspice arrival change (that layer alone from `L` to `H`) is at least 2 ps, the STA change has the same sign and lies within 25 % of it or 0.5 ps, whichever is larger, so that a factor of 2 either way fails (second review, case 1). The slack sensitivity of each layer must also lie within 25 % of the sum of the two branches' ngspice changes, or 0.5 ps;
- the CI race sample holds at least three branch-layer pairs at or over 2 ps, with both signs among their slack effects, or the sensitivity gate would have nothing to judge, and the stage fails.

Two behaviours of OpenSTA 3.1.0 bear on these gates, both measured on paths built from our Liberty:

- With side inputs tied, it takes each delay from the `when` group of the tied state but merges the output slew over every group of the pin, disabled ones included, into both its minimum and its maximum slew (XOR2xp5 output fall slew 41.2 ps in STA against 24.5 ps in ngspice in the review's case). Upstream fixed part of this after 3.1.0. A test pins it on a small Liberty of our own. The race stage times every race with the side inputs tied by `set_case_analysis`, by `set_logic_zero` and `set_logic_one`, and by constants in the netlist, and reports the slew at every tied gate's output.
- The delay calculator is chosen by measurement. Every race is timed with `dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi` and `prima`, and the report gives each one's arrival and slack-change errors against ngspice. The spec names the one the gates judge.

On the CI sample (3 races at tt and the first at ss too, 32 race and layer corners, `reports/races.md`, the CI run of commit 0e96745, whose every stage passed and whose verdict failed on the central record, stale until the central runs of this change), the gates judge `dmp_ceff_elmore` with side inputs under `set_case_analysis`:

| variant | mean arrival error | largest arrival error | largest slack-change error |
|---|---|---|---|
| `dmp_ceff_elmore` | 1.06 % | 2.24 % | 0.844 ps |
| `dmp_ceff_two_pole` | 1.07 % | 2.39 % | 1.114 ps |
| `arnoldi` | 2.07 % | 10.35 % | 1.501 ps |
| `prima` | 1.06 % | 2.24 % | 0.844 ps |
| kit Liberty, `dmp_ceff_elmore` | 2.07 % | 5.30 % | 0.327 ps |

`dmp_ceff_two_pole` is no closer on arrivals, and its layer effects are further off, which is what the gates and the search stand on. `prima` gave the same figures as `dmp_ceff_elmore` to the last digit in every run. The three ways of tying side inputs gave the same slacks to 0.01 ps, so the choice among them changes nothing on these races, and `set_case_analysis` is kept. The slew merge shows at the XOR2xp5 output of `race1`, whose maximum fall slew at tt is 77 % over ngspice's while its minimum is 2.0 % under. That pin drives only the endpoint, so no arrival moves. The largest slack-change error, 0.996 ps, is on `race0` at ss, where the clock net `clk0` (116 um of M4 and M5 behind a BUFx2) overstates M5's clock change by 10 % in OpenSTA (+10.86 ps against +9.84 ps) while the data change agrees to 0.02 ps. Before the fixed pin-capacitance load (commit cbaf6ac) the chosen calculator's figures were 1.14 %, 3.80 % and 1.041 ps, and before the half-swing pin capacitance (commit 8089b55) 0.79 %, 2.42 % and 0.997 ps.

The same races are also timed with the kit's shipped NLDM Liberty, read where it lies and never copied, and its errors against ngspice are reported beside ours. OpenSTA warns on reading one of the kit's files (a timing group on an output port), and those warnings are listed in the run's summary instead of failing it. The gates apply to our own Liberty.

`reports/races.md` gives, for each race and corner, both tools' arrivals and slacks with their errors, each layer's sensitivity in both tools, the calculators and tie methods, the kit Liberty's errors beside ours, the halving test and the run counts.

## Search

For each race, check (hold, setup), root edge and PVT corner, because the two root edges can have opposite layer sensitivities and folding them into one slack makes misses that the method does not make. The race's worst is the least over its edges, with that edge's corner. The search stage draws its races with the race stage's generator from the same `[race]` table, so a seed gives the same races in both stages, and it searches them at the PVT corners of its own `[search]` table.

- N+1 search: one run at all-L (`LLLLLL` over the used layers), then one run for each used layer with that layer alone at `H`. The sensitivity of layer i is its slack change. The bounding corner puts layer i at `H` where that change is negative and at `L` otherwise, so a zero change stays at `L`. One more run at the bounding corner gives its slack. That is U+2 runs (U used layers), against 2^U.
- The search runs twice: on OpenSTA slacks (the paper's place for it) and on ngspice slacks.
- Exhaustive sweep: every corner of the used layers in ngspice, and in OpenSTA too, which costs a fraction of a second a corner. Names that differ only in unused layers are one name (`HL--HL`), so each distinct deck runs once. The worst corner has the least slack over both root edges.
- A miss is a search whose bounding corner and edge is not among the exhaustive ngspice worst. Corners whose slacks are exactly equal are all worst. Misses are listed by race, check and PVT corner with the search's corner, its slack, ngspice's slack there, the exhaustive worst corners and slack, and the gap. They are results of the method and do not fail CI. A miss is not excused by a near tie: the list gives the gap and the reader judges it. The OpenSTA search is also held against OpenSTA's own sweep, which tells a miss of the method from a miss of the models.
- Reported beside them: the slack at all-L and all-H (the two traditional corners, whose least is the traditional slack), and the guard-banded slack. The guard band times each branch alone over its own used layers and pairs the latest clock arrival with the earliest data arrival for hold (the reverse for setup), which no die can show. A branch's arrival does not depend on the other branch's layers, so the sweep holds every corner of each branch alone. A race whose ngspice guard band exceeds its exhaustive ngspice worst fails. A net that is slower at `L` than at `H` (a wire-dominated net behind a strong driver) is the case that a naive all-`H` against all-`L` pairing gets wrong, and it is a test. Over a race population this gives the three slack histograms of the paper's Figure 7 (traditional, layer-aware, guard-banded) as PNG and CSV.
- The stage writes both tools' arrivals and slacks at every corner into `slacks.csv` and judges the races from that file, so a missing corner or a garbled line fails the stage instead of shrinking the sweep.
- OpenSTA writes each race's SDF at its OpenSTA bounding corner of hold and of setup (`write_sdf -digits 6`), reads it back with `read_sdf` and times the race again from it. Any warning, an arc left unannotated, or a slack that moves by more than 0.01 ps fails the race. OpenSTA 3.1.0 cannot read back the SDF that it writes from the kit's own Liberty, because its SDF reader drops the last name of a `COND` expression that ends in a plain pin name (`(A2 & ~B1 & B2)`), so SDF is written only from our Liberty, whose `when` strings it reads back.
- A race and PVT corner whose runs fail under every solver setting, or whose nodes do not settle, is listed and the search of the others goes on. The stage writes its summary and report and then fails.

On the population of `spec/population.toml` (100 races from seed 7 at tt, ff and ss, `reports/search.md`, whose run took its ngspice results from the cache of the run that the README's Study budget names), 70 races use all six routing layers, 26 use four and 4 use two, so the sweep is 14,736 distinct decks and the N+1 searches read 4,343 corners over the 600 race, check and PVT records. Every run ran clean under the first solver setting.

| search | misses against the exhaustive ngspice worst | largest gap |
|---|---|---|
| N+1 on ngspice slacks | 6 of 600 (5 setup, 1 hold) | 0.212 ps |
| N+1 on OpenSTA slacks | 33 of 600 (18 setup, 15 hold) | 8.471 ps (race14, tt, hold) |
| N+1 on OpenSTA slacks, against OpenSTA's own sweep | 2 of 600 | |

The method itself misses by a fraction of a picosecond, where two layers interact. The OpenSTA misses come from the models: in 17 of the 33, OpenSTA picks the exhaustive worst corner but on the other root edge, because the two edges' slacks at that corner come in the other order in OpenSTA than in ngspice. The largest gap is such a case: race14 at tt (hold) picks `LLLLHH` on the falling root edge, where the worst is the rising one. The traditional slack (the least at all-L and all-H) is optimistic against the exhaustive worst in 97 or 98 of 100 races at every PVT corner, by a median of 6.5, 4.0 and 10.6 ps of hold slack at tt, ff and ss and at most 36.1 ps of setup slack at ss. In 6, 3 and 3 races at tt, ff and ss it shows a hold slack of zero or more where the exhaustive worst is negative, which is the paper's case of hardware that fails hold after a clean traditional sign-off. The guard band lies a median of 1.4 to 4.0 ps under the exhaustive worst, and at most 22.5 ps (ss). In OpenSTA it lies over ngspice's exhaustive worst in 7 to 27 of the 100 races at a PVT corner, because OpenSTA's slack error, which the path gate holds to 10 % of the longer branch, is as large as the band.

## Job pool and cache

- Each ngspice run is a job. Its key is the sha256 of the deck text with no machine path in it, the contents of every included file, `.spiceinit`, the ngspice version, the OSDI file's contents and the version of the code that parses ngspice's output, so the same deck hits from any output folder and a corrected parser or model misses.
- The cache is a folder keyed by that hash (default `~/.cache/itwire`, option `--cache`). It holds the parsed measurements as JSON and the tail of the log, never waveforms. A hit runs nothing.
- Each job runs in its own folder, named by its key and a unique suffix, with its own `.spiceinit`, so jobs that share a worker (dask threads) never share files. ngspice runs with one thread (`set num_threads=1`, `OMP_NUM_THREADS=1`). The number of workers is a count (default: the cores).
- A cache entry is written to a temporary file and moved into place, and it holds its own key, which is checked on every read. A truncated or unreadable entry is reported by path and run again. A failed or timed-out run is never cached.
- Each stage writes its whole output set into a new folder and moves that folder into place once, at the end, so a set is never a mix of two runs, and a stage that fails leaves the set of its last good run as it was. The set's manifest, written last, holds the commit, the hash of the spec and the hash of the stage's inputs (deck templates, measurement code, the previous stage's manifest). The spec hash covers only the tables of the spec that the stage reads, so an edit of another stage's table keeps the set, and what a failed stage wrote goes to `OUT.failed` for its logs. The next stage refuses a set whose manifest does not match what it reads: its files, the spec tables, the inputs as they are now and the manifests it was made from. A stage checks its whole spec before its first run, stops at the first run past its budget's count, and stops on one interrupt, ending the ngspice processes that it started.
- Limits are counts: time points, Newton iterations, refinement rounds, grid points. A wall-clock guard only turns a hung run into a failure; it is set from a calibration deck timed when the pool starts, so it scales with the machine.
- A run that fails (an ngspice error, a measure that did not trigger, a non-zero exit) raises. Its table is not written, and nothing downstream uses a default.
- By default a thread pool of `--jobs` threads runs the jobs, each thread waiting on one ngspice process. `--scheduler ADDRESS` sends them to a dask.distributed cluster instead, which also fronts Slurm, LSF and PBS through dask-jobqueue, and `--scheduler local:N` starts a LocalCluster of N processes with `--jobs` threads each. The client keeps the counting, the budget, the cache reads and the abort, and a client thread submits each job that missed the cache to a worker and waits for it. The worker calls the same function as the thread pool, which makes the run folder, runs ngspice, parses the output, writes the cache entry and removes the folder. The cache folder then sits on shared storage. An abort cancels the pending jobs and closes the client, and a run that a worker has started finishes there while its result is dropped. CI runs INVx1 at tt through a LocalCluster of one worker with two threads, on a cold cache of its own, and requires its cell group to be identical, character for character, to the thread pool's (`itwire same-cells`).
- The pool drives a progress bar (tqdm) on standard error with the jobs done against the jobs submitted so far, the cache hits and the ngspice seconds, and characterisation adds the cell-corners finished. The bar is off when standard error is not a terminal, so CI logs and redirected output hold none of it.

## Releases

The central library (189 cell-corners) and the race population are never run whole in CI. A central cell leaves `signoff/pending` only when a recorded `signoff run` has signed it off at every corner of its spec, and the record of that run carries the characterisation-input hash of its manifest. When the deck templates or the measurement code change, that hash no longer matches and the recorded sign-off is stale. CI then requires a pending row that says so until the library is run and signed off again. No release is cut while the pending list holds a row (second review, case 3).

We keep the record in `reports/central-library.toml`, one `[[run]]` table a flavour. `itwire record` writes a flavour's run, or replaces it, from the characterise manifest, the printed output of `signoff run` and its `report.json`. It refuses a report that read a Liberty file other than the one the manifest lists, and a report that disagrees with the printed output (its verdict, its open checks or checks not run). Only SIGNOFF PASS is recorded, and SIGNOFF OPEN when every open item is the liberty check's `CELL/CORNER/present` for a cell-corner that an `omit` entry of the spec leaves out. Every refusal is one line with exit status 2, and the record file is not touched.

| key | contents |
|---|---|
| `flavour` | R, L or SL |
| `spec`, `config` | the central spec and the signoff configuration |
| `command` | the `itwire record` command that wrote the run |
| `commit` | the commit in the characterise manifest |
| `verdict` | the last line printed by `signoff run` |
| `inputs` | each characterisation input with its SHA-256, as the manifest names it (`decks/arc.sp`, `$PDK_ROOT/...`) |
| `inputs_sha256` | the sign-off hash of `inputs` |
| `signed_off` | the signed-off cell-corners, as `CELL/CORNER` |

The sign-off hash is the SHA-256 of the lines `PATH SHA256` of `inputs`, sorted by path. The inputs are those of the manifest: deck templates, the measurement code with `src/itwire/ngspice.py`, the cell functions, and the kit's netlists and models. The job control (`src/itwire/pool.py` and `src/itwire/characterise/stage.py`) is left out, because scheduling and the run cache change no number in a table, and an edit there must not send the whole library back to ngspice. The cache key itself is guarded by the tests of the pool.

With SIGNOFF PASS every cell of the configuration is signed off at every corner. With SIGNOFF OPEN every cell-corner is signed off except the left-out ones. Those are absent from the Liberty, so every cell-corner that the Liberty holds has passed every check.

`itwire verdict --recorded` applies these rules to the record and `signoff/pending`:

- A run counts only with the verdict SIGNOFF PASS, or SIGNOFF OPEN with liberty as its only open check. Any other run fails CI, stale or not, until its flavour is signed off and recorded again.
- A current run may leave unsigned only cell-corners that an `omit` entry of its spec names. A stale run is not held to today's `omit` entries, because the spec is not among the hashed inputs and an entry may have been removed since the run.
- Each run's inputs are hashed again. While the hash differs from `inputs_sha256`, the row `stale:central_FLAVOUR` must be pending, and the verdict names the first changed or unreadable path. A stale run signs off nothing.
- A `stale:` row under a current run, or with no run of its flavour, fails, because a row under which nothing is wrong must be removed.
- Every cell of the three central specs, by its kit name (`INVx3_ASAP7_75t_SL`), needs a `cell:` row unless a current run signs it off at every corner of its spec. A signed-off cell must not have one.
- A missing or garbled record, or a run without its inputs or whose `inputs_sha256` is not the hash of its inputs, fails.

A cell-corner whose model misses is left out of the written library by an explicit `omit` entry of its spec, with its measured error, and it stands on the list under `signoff`'s key for a left-out part. A new miss that no `omit` entry names fails CI.

## Formats and tools

| format | written by | read by | check |
|---|---|---|---|
| Liberty (NLDM, power, leakage) | characterise | OpenSTA, Yosys, `signoff` | `signoff run`, and Yosys maps a small design with each Liberty (`abc -liberty`, every cell mapped) |
| SPEF (detailed, per layer corner) | extract | OpenSTA | read with no error or warning; layer direction check on read-back |
| SDF (per race, bounding corner) | OpenSTA `write_sdf` | OpenSTA `read_sdf` | read back with no error or warning and every race arc annotated; the race timed again from it to within 0.01 ps of every slack |
| Verilog netlist (per race) | race | OpenSTA | linked with no warning |
| pi and Elmore tables (CSV) | extract | ngspice playback | 5 % or 2 ps on the driver pin |
| reports (Markdown, CSV, PNG) | search | people | each names the command and commit that made it |

## Repository layout

| path | contents |
|---|---|
| `src/itwire/` | the package: one subpackage a stage of more than two modules (`characterise/`, `nets/`, `races/`, `search/`), `kits/`, and the shared modules (`spec.py` reads the spec files and checks the race and search tables, `corners.py`, `spef.py`, `reduce.py`, `pool.py`, `ngspice.py`, `outputs.py`, `verdict.py`, `record.py`, `cli.py`) |
| `src/itwire/races/` | `description.py` (race descriptions and their generator), `deck.py` (race decks), `sta.py` (Verilog, OpenSTA runs, SDF), `gates.py` (accuracy gates), `stage.py`, `report.py` |
| `src/itwire/search/` | `method.py` (N+1, exhaustive worst, misses, guard band, the slack file), `stage.py`, `report.py` |
| `decks/` | ngspice deck templates |
| `tcl/` | OpenSTA and Yosys scripts |
| `spec/` | layer spec, cell list, race population, CI sample |
| `signoff/` | `itwire.toml`, the locked `itwire.limits.toml`, `pending` |
| `lib/` | small committed Liberty samples, rebuilt and compared in CI |
| `reports/` | short reports, each naming the run that made it |
| `doc/` | notes, `design_review.rst` |
| `tests/cases/` | inputs that the project writes itself |
| `tests/fixtures/` | files taken from elsewhere |
| `tests/faults/` | planted faults as patches, each headed as a deliberate test bug |

The command is `itwire` with one subcommand per stage (`characterise`, `map`, `route`, `extract`, `reduce`, `race`, `search`) and `flow`, which runs them all on a spec, each into its set under `--out`, then `signoff run` and CI's verdict on it, and stops at the first step that fails. The embedded default is the CI sample on one machine with a local cache.

## CI

`.ci/run` installs what it uses (pip packages from `pyproject.toml`, Debian packages where needed), passes with an empty HOME, and then:

1. runs `itwire flow` on the CI sample: characterises it afresh, maps a small design onto each Liberty, routes, extracts and reduces the CI nets, draws the CI races and times them at tt with their gates, searches their layer corners at tt (N+1 in both tools and every corner in ngspice), then runs `signoff run signoff/itwire.toml`, whole, and passes only on SIGNOFF PASS, or on SIGNOFF OPEN where every open row under a check of `signoff` is a `tool:` row or a cell-corner left out by an `omit` entry (`itwire verdict`, rule under Releases); the first step that fails ends the flow, and CI fails after the next two steps have run;
2. characterises INVx1 at tt again on a dask LocalCluster, whose cell group must match the flow's;
3. runs the test suite (the README's test command);
4. prints `signoff/pending`.

The CI sample is fixed in `spec/ci.toml`. Its size is held by count: a test counts the ngspice runs that each stage of the sample makes and fails above fixed numbers, which are set from per-run times measured on the decks as they run, so that the whole run ends within 45 minutes on two cores.

## Budgets

The single-run times below are planning figures, timed once on an 8-core machine before the project's own runs. The characterisation figures measured by the project are in `reports/first-cells.md` (CI sample) and `reports/central-library.md` (central library).

| run | time |
|---|---|
| INVx1 arc, one point, 600 ps transient, 1 ps maximum step | 0.06 s wall |
| the same with a 0.1 ps print step and no maximum step | 0.32 s wall |
| race deck of the search population, 2 ps maximum step, tt / ff / ss (measured, below) | 1.45 / 0.93 / 2.09 s of ngspice time |
| `signoff run` on one inverter at one corner | 2.4 s wall |

From these:

- The central library of 20 cells a flavour (180 cell-corners), measured in the first central run (commit 84e7373, 7 ngspice workers on 8 cores; `reports/central-library.md` now gives the later run and sets this one's totals beside it): 18,055 ngspice runs holding 119,299 analyses (an analysis is one grid or midpoint load of one arc at one input slew, or one operating point), 8.35 core-hours of ngspice time and 4,540 s of wall time for the three flavours. The plan had counted 100,000 to 130,000 analyses and 5 to 7 core-hours. XOR2x2 is the slowest cell: its 5 ps rows at ss run for 4 to 5 minutes each. It is never run whole in CI.
- A race deck holds both root edges, after the PVT corner's settle time: 1000 + 2 x 1000 ps at tt, 700 + 2 x 500 ps at ff and 1500 + 2 x 1500 ps at ss, at a 2 ps maximum step. Measured on the search population (100 races, 7 to 12 cells, cold cache, the run started at commit 9e0c105 on 5 workers, which shared the 8 cores with the central library's runs and a CI run), a deck runs for 1.45 s of ngspice time at tt, 0.93 s at ff and 2.09 s at ss. The whole sweep of 14,736 decks is 21,947 s (6.10 core-hours) of ngspice time, and 15,936 OpenSTA runs add little. The run took 4,770 s of wall time for all three PVT corners. Earlier runs on another machine of the same kind measured 2.20, 1.48 and 3.34 s a deck on an idle machine (commits d7d6ab2 and 52424b9). The N+1 search alone reads 4,343 of the sweep's corners.
- The central library of 21 cells a flavour (189 cell-corners) under the resistor floor, the driver waveform, the step and stop rules and the pin check in every side state at every corner, measured in the central run of `reports/central-library.md` (the code of commit 5001589, 8 cores): 23,578 runs holding 124,979 analyses for the three flavours. SL ran on a cold cache but for 296 runs, on 3 ngspice workers beside the other flavours' runs: 7,761 runs holding 40,445 analyses, 4,597 s of ngspice time (1.28 core-hours) and 1,595 s of wall time. R took 4,204 of its runs from the cache of the CI sample, whose seven cells it holds, and L 6,844 from its own first run, which was stopped and started again on 8 workers. The central run of commit e3ce84c took 3.88 core-hours and 2,460 s, with 31 cell-corners left out before their arcs by the pin check at tt, and the first central run 9.29 core-hours and 6,655 s.
- The CI sample (21 cell-corners) under the step and stop rules of design review R4-6 to R4-10 and the pin-capacitance check, cold cache but for 213 runs, 7 workers on 8 cores, at 28a9806 with issue 18's changes: 3,438 runs holding 19,450 analyses and 2,294 s of ngspice time, against 3,034 runs, 17,698 analyses and about 3,180 s before (`reports/first-cells.md` of commit 121a6a1). The settled stop more than pays for the finer first-load step and the wider halving test. With the pin check in every side state at every corner, the same sample on a cold cache took 3,882 runs holding 19,894 analyses and 2,465 s of ngspice time (7 workers on 8 cores, 382 s of wall time, the code of commit a09c0bd before its commit). Under the driver waveform it took 3,398 runs holding 17,392 analyses and 1,992 s of ngspice time (CI of commit 3302e80, cold cache, 2 workers on a machine whose other cores ran the central library and the search population, 1,049 s of wall time); its tables needed fewer points between the grid points (INVx1 at tt: 8 x 10 points a table against 9 x 12). `spec/ci.toml` bounds it at 4,650 runs and 23,900 analyses.
- The CI sample is set by count from these figures, measured again on two cores.

## Later

- Per-layer derates: a derate for each net from its layer content and the layer sensitivities, as a one-run alternative to the N+1 search.
- IHP SG13G2 as a second kit, from its platform in `$FLOW_HOME` and its models on the machine.
