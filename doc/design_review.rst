Design review findings
======================

The design review of the architecture raised ten findings, DR1 to DR10. A second review of the plan added the
cases R2-1 to R2-3, a review of the changes after the first build R3-1 to R3-5, a review of the changes after the
race stage R4-1 to R4-5, a review of the step and stop rules R4-6 to R4-10, a prototype of the per-layer
derates R4-11 to R4-13, and a review of the tied edges, stale reports and pin capacitance range R5-1 to R5-3. Each row names the test or run that covers it, or says that the part is not built yet.
Parts not built yet stand in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With no maximum step in ``.tran``, ngspice takes the print step as the maximum step, so a fine print step
       made a 2 ns race deck take minutes.
     - high
     - Every ``.tran`` gives its maximum step: in an arc deck the step rule of R4-6 to R4-8. A deck whose ``tran``
       line lacks it is refused when rendered. At ff the first load of every slew row and the whole 5 ps row are
       rerun at half of every step of the rule.
     - The halving test runs in ``itwire characterise`` at ff and fails the cell-corner when a delay or slew moves
       by more than 0.1 ps and 0.5 % (largest moves in ``reports/first-cells.md``); ``tests/test_decks.py`` holds
       the refused deck. ``itwire race`` runs the first CI race at ff and ss with a 2 ps and a 1 ps maximum step and
       fails when an arrival moves by more than 0.1 ps and 0.5 % (largest moves in ``reports/races.md``); the
       search population was timed at 2 ps after 30 of its races at ss moved by 0.047 ps at most from 1 ps.
   * - DR2
     - Race nets drove cells past their last load and slew index, and OpenSTA extrapolated in silence.
     - high
     - Every output pin carries ``max_capacitance`` at its last load index and every input pin ``max_transition``
       at its last slew index. The route stage keeps a net only when its all-L load is at least the driver's
       first load index, its all-H load is inside the last, and its sink slew, bounded over every layer corner,
       inside the sink's last slew index; it steps up the drive or draws again, and lists what it refused. Every
       load index starts at 0.36 fF, below one INVx1 pin.
     - ``tests/test_nets.py`` holds a net 1 % past and 1 % inside each bound, the first load index among them,
       and the load and wire slew against hand figures. ``signoff run`` reads both attributes in the
       Liberty check. Every OpenSTA run of ``itwire race`` runs the slew and capacitance checks and fails on a
       violation; ``tests/test_races.py`` holds a race whose every draw passes the driver's last load index
       (refused) and a race net 1 % inside and 1 % past each limit, and ``tests/test_sta.py`` a violation line.
   * - DR3
     - Unused layers gave exact ties, and the miss list depended on loop order.
     - high
     - Unused layers are written ``-`` and take no part in comparing corners; exactly equal slacks are all worst.
     - ``tests/test_search.py::test_exact_tie_of_two_worst_corners_in_both_orders`` holds two corners tied for
       worst in both orders of the sweep, with a search corner outside the tie listed as a miss and one inside it
       not; the ``[[fault]]`` entry ``ties_first_only`` keeps only the first corner of a tie.
       ``test_every_corner_of_the_used_layers_only`` holds 2^U names with ``-`` in every unused layer. ``itwire
       search`` sweeps every corner of the used layers of the CI races at tt in CI (144 runs) and of the
       population at tt, ff and ss (``reports/search.md``).
   * - DR4
     - A writer that read corner letters in reverse order stayed inside the 10 % path gate.
     - high
     - One corner-name function for every writer, direction and agreement checks on read-back, and a sign gate on
       layer sensitivities.
     - ``itwire extract`` runs both checks on every SPEF and RC netlist of the CI sample in CI, and
       ``tests/test_spef.py`` holds each failing direction. The ``[[fault]]`` entries ``spef_rc_same``,
       ``rc_netlist_rc_same`` and ``corner_letters_reversed`` are caught by ``signoff run``. The branch change gate
       of ``itwire race`` (same sign, 25 % or 0.5 ps) judges every branch and layer of the CI races that moves
       2 ps or more in ngspice; ``tests/test_gates.py`` holds a swapped sign in both orders, and the
       ``[[fault]]`` entry ``change_sign_ignored`` compares magnitudes only.
   * - DR5
     - AO22 side states differed between the Liberty's slowest table and the tied side inputs of a race.
     - medium
     - A ``when`` group for each side state beside the slowest group; XOR2 gets ``when`` groups only.
     - AO22x1, XOR2xp5 and MAJIxp5 are characterised in CI with a group for each side state and signed off by
       ``signoff run``. ``tests/test_cell_kinds.py`` checks every ``when`` string against its cell's function
       over every input vector and the slowest pick of every cell kind in both orders of the states.
       ``tests/test_sta.py`` times a hand-timed race on constant tables: the tied AO22 takes its ``when`` group's
       delay and not the default group's, and both slacks equal our definition from OpenSTA's own arrivals to
       0.01 ps at both root edges (the ``[[fault]]`` entry ``data_check_same_cycle`` drops the cycle shift). The
       same test pins OpenSTA 3.1.0's slew merge over disabled groups.
   * - DR6
     - Dask threads shared one run folder and could cache a sibling's result under their own key.
     - high
     - One folder for each run, named by key and a unique suffix; cache entries written to a temporary file,
       moved into place and holding their own key, which is checked on read; failures never cached.
     - ``.ci/run`` characterises INVx1 at tt (``spec/ci_dask.toml``) on a LocalCluster of one worker with two
       threads and a cold cache of its own, and ``itwire same-cells`` fails CI unless its cell group is identical
       to the thread pool's. ``tests/test_scheduler.py`` holds the same comparison on small decks with one run
       folder a job, and the bad addresses.
   * - DR7
     - Pairing branches at opposite extremes did not bound the real worst die.
     - medium
     - Each branch timed alone over its own layers; the guard band must never exceed the exhaustive worst slack.
     - ``tests/test_search.py::test_guard_band_with_a_clock_net_slower_at_low`` holds the worked case (a clock
       net slower at all-L, 186.5 against 177.2 ps): the guard band equals the hand figure and lies under the
       exhaustive worst, while the naive all-L data against all-H clock lies over it; the ``[[fault]]`` entry
       ``guard_band_naive`` plants that pairing. ``test_guard_band_just_over_the_worst_fails`` holds the race
       check at the worst and 1e-9 ps over it. ``itwire search`` fails a race whose guard band is over its
       exhaustive ngspice worst, in CI and on the population.
   * - DR8
     - The CI sample did not fit in 45 minutes on two cores.
     - high
     - An explicit maximum step, and the sample held by count.
     - ``itwire characterise`` fails when the CI sample's ngspice runs or analyses pass the numbers in
       ``spec/ci.toml`` (``tests/test_stage.py`` holds a count one over the limit); the CI time on two cores is
       given in each closing note.
   * - DR9
     - The study and library budgets left out both root edges, long enough race decks and the midpoints.
     - medium
     - Budgets count both edges, decks of 3 ns or more, midpoints and per-cell run times.
     - Characterisation counts and times are in ``reports/first-cells.md``. Race decks hold both root edges and
       their counts and ngspice time are in ``reports/races.md``. The study budget measured on the search
       population (100 races at tt, ff and ss, 14,736 decks, 10.05 core-hours of ngspice time) is the README's
       table Study budget, from the run that it names.
   * - DR10
     - The median against the kit's tables was held to the plain-netlist bound of 25 %.
     - low
     - The locked limits set ``reference_plain_pct = 10``.
     - ``signoff run`` reference check at tt, ff and ss in CI.
   * - R2-1
     - A sign gate on layer sensitivities passes a library that shows a tenth of the layer effect. Three clock
       layers at -3 ps each in ngspice and -0.3 ps in STA give a hold slack of -4 ps at transistor level and
       +4.1 ps in STA, and every path and sign gate passes.
     - high
     - For every layer whose ngspice sensitivity is at least 2 ps, the STA sensitivity must also lie within 25 %
       of it or 0.5 ps, whichever is larger, so a factor of 2 either way fails. The rule is in the Races section
       of ``doc/architecture.md``.
     - ``itwire race`` judges every branch change of 2 ps or more on the CI races; ``tests/test_gates.py`` holds
       each limit just inside and just past, and a factor of 2 over and under in both orders of the records.
   * - R2-2
     - A stale cache after a correction: the run key held the deck, ``.spiceinit`` and included files but not the
       OSDI file's contents nor the code that parses ngspice's output, so a corrected parser or a rebuilt model
       library kept hitting old entries. The deck's absolute netlist path also tied the key to the output folder.
     - high
     - The key hashes every included file and the OSDI file that ``.spiceinit`` loads, puts each file's hash in
       place of its path in the deck, and adds the ngspice version and a hash of the parsing code. A truncated or
       unreadable entry is named and run again.
     - ``tests/test_pool.py``: a changed parser version misses, a changed OSDI file changes the key and a moved
       one does not, the same deck from another folder hits, a changed include misses, and a truncated or
       unreadable entry is named and run again.
   * - R2-3
     - Most of the library, and races at two PVT corners, could ship without a sign-off.
     - high
     - No cell-corner leaves ``signoff/pending`` until a recorded ``signoff run`` over it has passed, and no release
       is cut while the pending list holds a row. The rule is in the Releases section of ``doc/architecture.md``.
     - The cells not signed off stand in ``signoff/pending`` by name. ``itwire record`` and the ``--recorded``
       check of ``itwire verdict`` are tested in ``tests/test_record.py``. The record itself waits for the
       central library run (``release:recorded-signoff``).
   * - R3-1
     - The sensitivity gate judged a difference of two branch effects, so a shared layer hid or made errors.
     - high
     - The gate is taken on each branch's arrival change per layer, and the slack sensitivity is held to the sum
       of both branches' changes.
     - ``tests/test_gates.py`` holds the worked case in both orders: the clock change 7.7 % low passes both gates,
       and 30 % low fails the branch gate while its slack change stays inside the slack limit. ``itwire race``
       applies both gates to the CI races, where data and clock share M4 and M5 in ``race0``.
   * - R3-2
     - CI accepted any SIGNOFF OPEN, so an accuracy row on the pending list would also pass.
     - medium
     - CI passes on SIGNOFF PASS, or on SIGNOFF OPEN where every open row under a check of ``signoff`` is a
       ``tool:`` row or a cell-corner that an ``omit`` entry of the spec leaves out; an arcs or reference row
       always fails.
     - ``itwire verdict`` in ``.ci/run``; ``tests/test_verdict.py`` holds a ``tool:`` row, a left-out row with and
       without its ``omit`` entry, an arcs and a reference row, another row under a check of ``signoff``, a
       project row, the other endings, an empty output and garbled rows.
   * - R3-3
     - Outputs were not tied to the code that made them, and an interrupted stage left a mix of old and new files.
     - high
     - Each stage writes its set into a new folder, moved into place once with a manifest written last (commit,
       spec hash, input hashes, upstream manifests); the next stage refuses a set that does not match.
     - ``tests/test_outputs.py``: an interrupted rerun leaves the old set whole, and a changed deck template,
       spec table, set file or upstream set is refused. ``tests/test_cli.py``: an extract interrupted after 20 of
       its 65 corners leaves the old set whole, a route rerun with a bad spec keeps the nets, and reduce refuses
       an extract of nets that were routed again. ``tests/test_record.py``: a changed deck template, measurement
       file or kit model, or a missing input, makes a recorded sign-off stale and CI then needs its ``stale:``
       row, while job control does not. The record of the central library waits for its run
       (``release:recorded-signoff``).
   * - R3-4
     - Folding both root edges into one slack made misses that searching each edge does not make.
     - medium
     - Search, sweep, misses and guard band are per race, check, root edge and PVT corner.
     - ``tests/test_search.py::test_each_root_edge_searched_alone`` holds the worked case: searching each edge
       finds the exhaustive worst ``LH`` on the rising edge at 7 ps and lists no miss, while the folded slack
       picks ``HH``. The ``[[fault]]`` entry ``edges_folded`` folds the edges.
   * - R3-5
     - The keep rule checked the sink slew only at all-L, so a net could pass OpenSTA's slew limit at no corner
       with its layers high.
     - medium
     - The driver's slew at the all-H load plus the wire's slew with R and C both at their high factors.
     - ``tests/test_nets.py`` holds a net 1 % past and 1 % inside each bound and the slew bounded at both extremes,
       and ``tests/test_races.py`` the same rule on race nets with the input slew taken from the net before.
       OpenSTA's slew check found no violation on the CI races at any layer corner.
   * - R4-1
     - ``signoff`` simulated the kit's raw ``.sp`` with its 1e-5 ohm resistors, so its runs of BUFx2 to BUFx5,
       XOR2x1, XOR2x2 and MAJx2 would pass or fail by rounding luck while ours had the floor.
     - high
     - The characterise stage writes each cell's netlist as characterised into its set (``netlists/CELL.sp``), and
       every sign-off configuration hands it to ``signoff`` with its ``netlist`` key.
     - ``tests/test_floor.py`` holds BUFx2 R at tt at one grid point on the floored netlist within 0.01 % of the
       kit's own; ``tests/test_kit.py`` a 1e-5 ohm line raised and a 0.0309 ohm line kept. The CI sign-off runs
       on the floored netlists (``signoff/itwire.toml``). The central run on them is issue 19's.
   * - R4-2 to R4-4, R4-11 to R4-13
     - Derates: ratios on negative delays, the derate stage's inputs, the cell derate's edge and ratio, and a
       slack check that hides a branch miss.
     - high to low
     - Taken into the plan.
     - Not built yet: ``later:layer-derates``.
   * - R4-3
     - The leaf and stub net classes did not fit the old box lists.
     - medium
     - Taken into the plan: a box list for each class and a keep report.
     - Not built yet: ``later:net-classes``.
   * - R4-5
     - Counts left from before NAND2xp5 joined the central cells.
     - low
     - The counts live in the central specs: 21 cells a flavour, 189 cell-corners, 126 arc tables a flavour and
       corner.
     - ``tests/test_central_counts.py`` computes the counts from the specs and holds the architecture's statement
       and the sign-off configurations to them. The central run of ``reports/central-library.md`` characterised the
       189 cell-corners and signed off the 158 written to the Liberty, and ``itwire map`` ran on each flavour's
       Liberty.
   * - R4-6
     - The first load of a row has no previous load, and at ff its slew was 0.40 to 0.91 ps off under the 2 ps cap.
     - high
     - The first load of every run, refinement and retries included, takes at most 0.5 ps.
     - The deck prints each load's step and ``check_steps`` refuses a run off the rule; ``tests/test_arc_deck.py``
       holds a first load at 0.5 ps and a step 0.01 ps past the rule either way to a failure. The halving test
       below.
   * - R4-7
     - Halving only the 5 ps row could pass a wrong rule.
     - high
     - At ff the halving test halves every step of the rule on the first load of every slew row, and the whole
       5 ps row.
     - ``itwire characterise`` in CI at ff (largest moves in ``reports/first-cells.md``);
       ``tests/test_arc_deck.py::test_halving_halves_every_step``.
   * - R4-8
     - A step from the output slew alone stopped runs inside the input ramp.
     - medium
     - Each later load takes the smaller of the input-slew step and a twentieth of the previous load's output slew.
     - ``tests/test_arc_deck.py::test_output_slower_than_input_keeps_the_input_step`` and its converse, on a deck
       run in ngspice.
   * - R4-9
     - With the stop printed as the last time point, a step failure at 210 ps of a planned 700 ps was forgiven.
     - medium
     - The deck prints the planned stop and the last time point apart; a step failure is forgiven only at the
       planned stop, and a run that stopped early must end within 0.1 % of its rail.
     - ``tests/test_ngspice.py::test_step_failure_where_a_run_stopped_short_of_its_plan_fails`` and its forgiven
       twin at 700 ps; the pause lines in and out of their form; ``tests/test_measure.py`` an early stop 0.69 mV
       and 0.71 mV off a 0.7 V rail; ``tests/test_arc_deck.py`` a run that stops at 99.9 ps and one that never
       settles.
   * - R4-10
     - The parser's version hashed a named list of functions, so new parsing code would keep old cache entries.
     - low
     - The version is the hash of the parsing module's whole source.
     - ``tests/test_ngspice.py::test_parser_version_follows_every_line_of_the_module``.
   * - R5-1
     - With a tied side input, OpenSTA takes the slews of the groups that the tie disables at the gate's output.
     - serious
     - The race script disables every edge into a tied gate's output that the ties disable.
     - Not built yet: ``later:tied-edges``.
   * - R5-2
     - A report's input hash over manifests that CI cannot rebuild would be stale on every landing.
     - serious
     - Each report carries the source files of its chain with their SHA-256, and CI hashes them again.
     - Not built yet: ``later:report-hashes``.
   * - R5-3
     - Pin values below INVx1's first load index let a path extrapolate in silence.
     - minor
     - The route and race stages take a sink's light load at the low end of its capacitance range.
     - ``tests/test_nets.py::test_first_load_index_takes_the_least_timed_pin`` holds a load 1 % either side of the
       first index. The pin check itself is an ngspice run and reads no table.

Findings of the L and SL review run
-----------------------------------

A review run of the unchanged characteriser on six cells in L and SL at tt, ff and ss failed five SL cell-corners.
Each cause is repaired in the method and held by a test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - SL-1
     - MAJIxp5 at tt and ff and XOR2xp5 at ff gave true negative delays (-0.3 to -11 ps at slow input edges
       and light loads), and the measurement refused every delay that was not positive.
     - A delay of any sign stands where the run is sound: the output starts and ends at its rails, crosses 50 %
       once, at the delay's own crossing, between its 10 and 90 % crossings.
     - ``tests/test_measure.py`` holds a sound negative delay in both senses, a second crossing 0.01 ps past the
       match and just inside it, a crossing away from the edge, thresholds out of order and an output off its
       start rail. The ``[[fault]]`` entry ``second_crossing_kept`` drops the one-crossing rule.
   * - SL-2
     - BUFx2 at tt: ngspice stopped with a time step too small at exactly the stop time of its last load point
       and exited 1.
     - The deck prints each point's stop time and last time point; such a failure is accepted only at a point's
       stop time where that point reached it, with ngspice's batch trailer, and exit status 1 only then.
     - ``tests/test_ngspice.py`` holds the line as ngspice printed it, a failure before the stop time, one 2e-6
       past the match, a point that stopped short, a deck without stop values and the trailer alone. The
       ``[[fault]]`` entry ``step_failure_anywhere`` forgives it at any time.
   * - SL-3
     - AO22x1 at tt: a singular matrix at an internal OSDI node in the first Newton solve of a pin-capacitance
       operating point, which ngspice's gmin stepping then solved, failed the run.
     - Accepted only where dynamic gmin stepping then completes, the warning coming just before the stepping
       starts or inside it with nothing else between start and completion. The second form came up in the
       reduce stage (clock3 at ff) and in the leakage of AO22x2 SL at ff.
     - ``tests/test_ngspice.py`` holds both forms as ngspice printed them, and each with the stepping missing,
       failed or not completed, and another warning inside.
   * - L-1
     - An INVx2 drove 0.52 fF, below its first load index of 1.44 fF, and OpenSTA extrapolated (stage error 17
       to 22 %).
     - Every load index starts at 0.36 fF, and route refuses a net whose all-L load lies below its driver's first
       load index.
     - ``tests/test_nets.py::test_first_load_index`` holds a load 1 % below and 1 % above the first index.

Findings of the timed paths
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - P-1
     - Paths into blocked pins ran 18 % late in OpenSTA.
     - Timed range: mean half-swing charge over every state, moved where a state would pass 10 %.
     - ``tests/test_paths.py`` (paths A, B and C).
   * - P-2
     - MAJIxp5 C at ss: the group without ``when`` read a slew neither state had.
     - Worst of the states, value by value, checked between points.
     - ``tests/test_slowest_group.py``, ``tests/test_arcs.py``.
   * - P-3
     - Chains whose receivers pass on light loads (NAND2xp5, MAJIxp5) ran 10 to 13 % fast in OpenSTA.
     - Every arc measured under the driver waveform, a kit gate's edge into a capacitor.
     - ``tests/test_paths.py`` (paths D, E, F), ``tests/test_waveform.py``.
