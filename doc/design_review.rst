Design review
=============

The design review of the Pirb architecture found ten failing cases (R1 to R10), and a second reading of the plan found five more (P1 to P5). This page gives each case, its severity, the fix in Pirb and the test or run that covers it. A case whose part is not built yet says so, and its part stands in ``signoff/pending``.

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
     - The store keeps raw crossings, charges, static currents and windows. Delay, slew, energy and capacitance are derived when tables are built, and the key carries the measurement version, a hash of ``src/measure.rs`` taken at build time.
     - signoff's faults check in CI: the swapped rise and fall power and the kept load charge are planted in the table builder, the factor of 1000 in the Liberty writer, and each copy rebuilds the crate and rewrites the Liberty from the copied store.
   * - R3
     - A diff of two runs pairs almost no points, because each run searches its own loads and refines its own grid.
     - high
     - Not built yet. The diff must pair points on the baseline's stored grids and fail on an unpaired baseline point.
     - Not covered yet (``pirb:method:diff`` in ``signoff/pending``).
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
     - Each run makes its own load search and refinement for the library it writes, which is how ``pirb run`` works now. When the diff is built, the baseline's points must be extra cases used only by the diff.
     - Not covered yet (``pirb:method:diff``).
   * - P4
     - The diff compares only internal energy and delay, so a moved pin capacitance or output slew is reported as unchanged.
     - medium
     - Not built yet. The diff must also compare output slew per arc and rise and fall capacitance per pin, and apply ``--fail-above`` to them.
     - Not covered yet (``pirb:method:diff``).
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
     - ``tests/hidden.rs``: the B1 rise and fall and the A1 rise against a hand-written ngspice sequence in ``tests/cases/hidden_sequence.sp``, within 5 % or 1 fJ, which the operating-point figures and a swapped edge miss. ``measure::tests::the_preceding_edge_settles_before_the_window``, ``an_unsettled_preceding_edge_fails``, ``a_window_that_opens_after_the_edge_fails``, ``cases::tests::an_edge_after_its_opposite_edge`` and ``unseen::tests::batch_sequences_by_hand``.
