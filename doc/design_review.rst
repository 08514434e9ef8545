Design review
=============

The design review of the Pirb architecture found ten failing cases (R1 to R10), a second reading of the plan found five more (P1 to P5), a review of the plan after it gained model sets and the diff found another five (D1 to D5), and a review of the flip-flop plan found five more (F1 to F5). This page gives each case, its severity, the fix in Pirb and the test or run that covers it. A case whose part is not built yet says so, and its part stands in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A model drop that edits only a file included from the model library leaves every key the same, so the changed run is served from the baseline.
     - high
     - The case key hashes the contents of every file that ngspice reads for the session deck, found by following ``.lib`` (its section only) and ``.include``. An include that can't be resolved fails the run.
     - ``tests/keys.rs``: a nested file of a copied model tree is edited and the key changes, a file of another section is edited and the key stays, a removed nested file fails. An option or init line that changes also changes the key.
   * - R2
     - An energy fault placed in the worker's formula is invisible when every case hits the store.
     - high
     - The store keeps raw crossings, charges, static currents and windows. Delay, slew, energy and capacitance are derived when tables are built, and the key carries the measurement version, a hash of ``src/simulation/measure.rs`` taken at build time.
     - signoff's faults check in CI: the swapped rise and fall power and the kept load charge are planted in the table builder, the factor of 1000 in the Liberty writer, and each copy rebuilds the crate and rewrites the Liberty from the copied store.
   * - R3
     - A diff of two runs pairs almost no points, because each run searches its own loads and refines its own grid.
     - high
     - A plan pairs each changed tag with its baseline tag. Every job of a changed tag is simulated at each stored grid point of its baseline with the baseline's step and stop, and the diff pairs the two tags through the case keys of those points. A baseline point without a partner fails the diff, which prints the count and the points.
     - ``tests/diff.rs``: ``every_baseline_point_is_asked_of_the_changed_tag`` (each of the baseline's four points gets a case of the changed tag under the key that the diff reads), ``an_unpaired_baseline_point_fails`` (one partner removed fails with the point named), and ``a_diff_only_tag_leaves_the_baseline_library_alone``, whose ``pirb run`` pairs all eight points of a simulated baseline under a second option set. The CI diff of ``plans/diff.toml`` on the refined inv_8 grid has not been run.
   * - R4
     - A floored ratio makes the unseen-point bound much tighter than 1 fJ for small references.
     - medium
     - The bound is judged as written: the absolute error must be at most the larger of 5% of the batch figure and 1 fJ.
     - ``unseen::tests::bound_at_19_and_21_fj`` and ``negative_references_use_their_magnitude``.
   * - R5
     - A case that fails to converge becomes a pending row and CI passes; a hung background thread has no limit.
     - high
     - Any failed case fails ``pirb run`` with the case's error text. The data callback counts accepted time points and halts the run past the plan's ``max_points``, and each case has a stop time derived from its ramp and expected output slew.
     - ``tests/runs.rs``: a committed deck fixture whose output cannot be followed gives "Timestep too small" and a non-zero exit; a missing netlist fails the run. ``measure::tests::point_limit_and_missing_vectors`` covers the point limit.
   * - R6
     - The hdll a21oi_2 CDL reader drops ``sa``, ``sb`` and ``sd``, so signoff and Pirb simulate different devices.
     - medium
     - The CDL reader keeps every parameter but ``topography``, ``area`` and ``perim``, writes ``build/netlists/sky130hdll/sky130_fd_sc_hdll__a21oi_2.spice`` when the cell is set up, and ``signoff/hdll.toml`` names that file for the cell with ``netlist =``.
     - ``cdl::tests::a21oi_2_of_hdll_by_hand`` on the committed CDL fixture, ``garbled_lines_fail_with_file_and_line``, ``tests/keys.rs`` ``a_plain_cell_follows_its_cdl``, and signoff's ``arcs`` check of hdll a21oi_2 in CI.
   * - R7
     - The plan's per-case budget was measured on a two-device netlist, far below the extracted cells' cost.
     - high
     - Per-case cost is measured on the extracted netlists by ``pirb bench``, cases change by ``alter`` without ``reset``, each case's step is chosen from its ramp and expected output slew and checked against 1 ps, and ``plans/ci.toml`` is a fixed sample sized from the bench.
     - ``doc/bench.rst`` (made by ``pirb bench``) and the overhead that ``pirb run`` logs per cell in CI.
   * - R8
     - Refinement midpoints were unbudgeted, and one session per cell puts a whole cell on one worker.
     - high
     - Cases of a cell are cut into chunks of about a minute, each a session with its own model load, handed out longest first. Midpoints and edge midpoints are part of the characterisation's budget.
     - ``run::tests::chunks_of_about_a_minute`` and the time per chunk that ``pirb run`` logs in CI.
   * - R9
     - One ``ngspice -b`` run per unseen point pays a model load each, and each fault copy pays them again.
     - high
     - One batch deck per cell and kit (``decks/batch.sp``) steps through its points with ``alter`` in ``.control`` and computes each energy with ``.meas``. Its output is stored under the batch key, which no product patch changes, so fault copies reuse it.
     - ``unseen::tests::batch_results_are_kept_under_their_key`` and the time of the unseen-point step in CI.
   * - R10
     - Adding ss and ff to the hd configuration triples the cases that CI must characterise.
     - medium
     - Corners beyond tt go into configurations of their own, which CI runs on a fixed cell or two.
     - Not covered yet (``pirb:release:ss_ff``).

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Unseen-point references are stored under the hash of the batch deck's text alone. A model drop edits a nested model file, the tables are simulated afresh, and the check compares them with references from the old models, so a wrong table can pass and a right one fail. A changed netlist or ngspice does the same.
     - high
     - The batch key holds the deck, the ``.spiceinit`` lines, the identity of the ``ngspice`` executable and the contents of every file that ngspice reads for the deck. Planted faults change none of these, so fault copies still reuse the results.
     - ``unseen::tests::batch_results_are_kept_under_their_key``: an edited included file and a changed init line each give a new batch run.
   * - P2
     - A flip-flop's clock table holds all the energy of a clock edge while CLK's hidden table holds the edge with Q still, so a power tool counts the clock's own energy twice on an edge that toggles Q.
     - high
     - Not built yet. Hidden groups for edges that can switch Q must carry Q's prior state in their ``when`` (for a rising CLK, D equal to Q), and OpenSTA's power for one toggling flip-flop must be compared with ngspice.
     - Not covered yet (``pirb:cells:sky130hd/dfrtp_1``).
   * - P3
     - A changed corner simulated on the baseline's grid writes the baseline's ``max_capacitance``, which lets a slower corner drive output slews far past its own tables.
     - medium
     - A changed tag whose pair has ``library = true`` is characterised like any other job, with its own load search and refinement, and writes its own library. The baseline's points are simulated afterwards as extra cases that enter no table. A changed tag with ``library = false`` writes no library at all.
     - ``tests/diff.rs``: ``a_changed_tag_with_a_library_is_built_in_full`` (both tags of such a plan are built in full and write their libraries, and the baseline is the plan's own job). No run of a changed tag with a library has been made.
   * - P4
     - The diff compares only internal energy and delay, so a moved pin capacitance or output slew is reported as unchanged.
     - medium
     - The diff compares ``rise_power`` and ``fall_power``, ``cell_rise`` and ``cell_fall``, ``rise_transition`` and ``fall_transition`` at every grid point, and ``rise_capacitance`` and ``fall_capacitance`` of every input, and ``--fail-above`` applies to the worst change of each.
     - ``tests/diff.rs``: ``a_diff_figure_by_hand`` (every figure of inv_8 from hand-written raw results, eight rows); ``diff::tests::each_figure_takes_its_own_edge`` (hidden power by the input's edge, an arc's figures by the output's) and ``diff::tests::fail_above_just_inside_and_just_past``.
   * - P5
     - Shards start without the baseline's grids, so their points do not pair with the baseline, and refinement breaks when a table's points lie in several stores.
     - medium
     - Not built yet. ``pirb plan --shards`` must write the baseline's grids into each shard's plan and keep every case of one arc in one shard.
     - Not covered yet (``pirb:method:diff``).

Cases found after the first landing
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - Every hidden-power case started from an operating point, where a node left floating by the held output sits at a leakage-set level. On a21oi_2 with A1 and A2 high, the falling B1 edge drew 7.88 fJ in the library against about 3 fJ when B1 toggles, and the rising A1 edge with A2 and B1 low drew -5.99 fJ against about -8.1 fJ. Power analysis multiplies these tables by toggle rates, and a model drop that moves leakage would move them in the diff.
     - high
     - A hidden-power edge follows the opposite edge of the same input, which must meet the settle rule before the measured edge starts. The integration opens 20 ps before the measured edge, and the static current before it comes from an operating point with the inputs at the levels before the edge. The unseen-point batch follows the same sequence with code of its own. ``pirb bench`` ran the timed points of its sample both ways, found that the same node moves a21oi_2's A1 and A2 arcs with B1 low by up to 2.7 ps and 1.3 % of energy, so timed edges follow the opposite edge too, and the bench keeps reporting the difference.
     - ``tests/sequence.rs``: the B1 rise and fall and the A1 rise against a hand-written ngspice sequence in ``tests/cases/hidden_sequence.sp``, within 5 % or 1 fJ, which the operating-point figures and a swapped edge miss. ``measure::tests::both_edges_follow_the_one_before``, ``an_unsettled_edge_before_fails``, ``a_window_that_opens_after_the_edge_fails``, ``cases::tests::a_rise_and_a_fall_after_a_preceding_fall``, ``every_case_follows_its_opposite_edge``, ``unseen::tests::batch_sequences_by_hand``, and ``tests/sequence.rs`` ``the_pull_up_node_remembers_the_edge`` for the node's level.

Cases from the review of the changed plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - ``tt`` and ``tt-older-models`` of inv_8 shared the grid key (kit, corner, options, cell, arc), so the changed run's own grid overwrote the baseline's, and a diff plan whose baseline held only inv_8 rewrote ``build/lib/sky130hd/tt.lib`` with one cell.
     - high
     - Grids and case rows are keyed by the job's whole tag, and case rows and grids record the corner, option set and model set too. A plan writes and removes only the libraries of the tags it builds in full, and a baseline outside the plan's sweep is read from the store. A store of the earlier layout is refused with its name and the advice that it must be made again.
     - ``store::tests::two_tags_of_one_cell_keep_their_grids``, ``store::tests::a_store_of_the_earlier_layout_must_be_made_again``, ``flow::tests::a_diff_only_tag_writes_no_library`` (the files of ``plans/diff.toml`` are its two diffs alone), and ``tests/diff.rs``: ``a_diff_only_tag_leaves_the_baseline_library_alone``, whose run leaves a baseline library of the same kit as it was and writes no library of the changed tag. signoff's ``rebuilt`` check after the CI diff has not been run.
   * - D2
     - Two changed tags of inv_8 with their own load search, each loading the older models round after round, brought CI to about 68 minutes on 2 cores.
     - high
     - ``plans/diff.toml`` holds diff-only tags, which simulate the baseline's points alone, and gives each tag one session, so the older models are loaded once per CI run. A worker keeps its session for its job across the rounds of the load search and refinement. The tail of each transient steps at 500 ps, and the two edges of a point share one transient after one preceding edge.
     - ``run::tests::a_slot_takes_its_own_session_first`` and ``tests/runs.rs`` ``sessions_are_kept_across_rounds``. The cost steps of the bench report (Cost and time step of plan ci, Cost steps) and the CI time on 2 cores in the closing note of the landing that built them.
   * - D3
     - inv_8's ``cell_fall`` crosses zero inside its grid, so a 0.3 ps move printed as 60 % and ``--fail-above 10`` failed on noise.
     - medium-high
     - A relative change divides by the larger of the baseline's magnitude and a floor, 2 ps for delay and slew and 1 fJ for energy (0.1 fF for capacitance), and the absolute change is printed beside it.
     - ``diff::tests::the_floor_keeps_a_delay_near_zero_from_dominating``. The review asked that 0.5 ps moved by 0.3 ps stay under a 10 % bound, but against the 2 ps floor that move is 15 %. The test shows 15 % in place of 60 %, a 0.19 ps move inside 10 % and a 0.21 ps move past it.
   * - D4
     - The cache-key fault drops the options from every key, so ``make liberty`` in the fault's copy finds no stored result and stops, which signoff counts as a crash.
     - medium
     - The fault's build is ``make build``, and its command runs the test that runs one case under two option sets and expects two simulations.
     - ``tests/keys.rs``: ``one_case_under_two_option_sets_simulates_twice``, with ``cache_ignores_options`` in signoff's faults check.
   * - D5
     - A table that missed the 2 % split target by 1.01 times at the cap left its whole cell out, although it lay well inside the specification's bound.
     - medium
     - 2 % stays the target for splitting. A table is left out only when a checked midpoint misses the specification's bound (5 % or 2 ps, 5 % or 1 fJ), and its arc then stands under ``pirb:left_out:`` with its error.
     - ``grid::tests::a_table_is_left_out_past_the_specification_alone`` (a centre past 2 % but inside 5 % is written, one 1.007 times past 5 % is left out) and ``grid::tests::the_worst_interval_is_one_of_the_final_grid``. The cap of 16 points per axis was chosen from the worst final interval of hd inv_8 at caps of 10, 12 and 16 (the manual, Grids, Tables that still miss).

Cases from the review of the flip-flop plan
-------------------------------------------

The review of the flip-flop plan found five failing cases (F1 to F5). F3 and F4 concern the constraint search, which is not built yet and stands in ``signoff/pending`` as ``pirb:method:constraints``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Falling CLK in ``RESET_B&D&!Q``: the preset sets Q low, D rises, and the opposite edge before the measured fall is a CLK rise, which captures D, so the edge is measured in ``D&Q``. RESET_B to Q with CLK high and D low fails the same way.
     - high
     - Every sequence starts from the clear with CLK low, sets Q with a CLK rise that sees D at Q's wanted level, moves D after that rise while CLK is high, and moves CLK last. Each case reads CLK, D, RESET_B and Q just before its measured edge and fails with the state it found when they are not the state it was built for.
     - ``clocked::tests::every_sequence_reaches_its_state_by_the_flip_flops_logic`` and ``states_with_data_unlike_the_output_move_data_after_the_clock_rise``; ``tests/clocked.rs``: ``every_table_edge_reaches_its_state`` runs every table edge of hd dfrtp_1 in ngspice and checks the state read, and ``a_sequence_that_captures_data_fails_naming_the_state`` plants a sequence whose CLK rise sees D high and expects the failure with Q high named.
   * - F2
     - One kit's dfrtp_1 at first pass is about 294 arc cases, 140 hidden cases and about 970 constraint transients, which would bring CI from 34 to 46 minutes to 46 to 69.
     - high
     - CI holds hd dfrtp_1 alone, on a first grid of 5 points per axis with one round of splitting and room for 9 points per axis (``cell_limits.dfrtp_1`` in ``plans/ci.toml``), so that every interval of the first grid can be split once. hdll dfrtp_1 and the fully refined grids are in the release. ``pirb bench`` counts the flip-flop's transients in the CI plan's run and fails past 1,200.
     - ``bench::tests::the_flip_flop_budget_counts_transients`` and ``sweep::tests::cell_limits_past_their_limits_are_refused``. ``tests/clear_table.rs`` compares the committed clear table with ngspice between grid points. The flip-flop's cost in the CI plan is in the manual, Cost of the CI plan.
   * - F5
     - The kit books a clock edge on CLK's group (no ``when``) and leaves it out of Q's groups, while Pirb's Q groups hold the whole edge, so the same physics compares as about +93 %.
     - medium
     - The shipped-table check reads the booking from the kit's timing groups. Q's energy related to CLK is compared with the kit's Q energy plus the kit's CLK rise_power at the same clock slew, on each of Q's edges, since both follow a rising CLK. Q's energy related to RESET_B is compared with the kit's plus RESET_B's fall_power. Pirb's hidden CLK and RESET_B groups are compared with the pin's own kit group on the edges they hold. The review's fix names the kit's CLK sum, and the rise alone is added because Pirb's hidden CLK groups already hold the falling clock; the review's +93 % is twice the CLK rise over the Q sum.
     - ``reference::tests::clock_and_clear_booked_on_their_own_pins_agree`` (a small flip-flop booked both ways agrees to within 1e-9 % at every point, and fails with the CLK energy left out, added as rise plus fall, or added twice), ``booked_errors_match_a_hand_calculation`` and ``both_kits_dfrtp_1_are_read_with_their_booking``.
