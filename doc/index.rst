=====================
Pirb reference manual
=====================

Design
======

Pirb is a power regression bench for standard cells. It characterises cells of
sky130_fd_sc_hd and sky130_fd_sc_hdll with ngspice, which it drives
through the libngspice shared library from Rust. It writes Liberty with delay,
output slew, pin capacitance, internal power and hidden power tables that
OpenSTA and Yosys read. The CI sample holds inv_8, nand2_1 and buf_1 of both
kits, a21oi_2 of sky130hdll and the flip-flop dfrtp_1 of sky130hd, at corner tt
(1.80 V, 25 C).

A run is a sweep of cases. A case is one transient of one cell for one input
edge, and it is fixed by the kit, corner, option set, model set, cell, arc or
hidden-power edge, input direction, input slew and output load. Cases follow
from the kit file, the library-level attributes of the kit's Liberty header and
the cell's function in ``cells.toml``. Each case has a key, the SHA-256 hash of everything
that decides its result. A case whose key has a passing result in the store is
not simulated again. The other cases go to worker processes, each of which runs
one ngspice session, and their raw results go into the store. Delay, slew,
energy and capacitance are derived from the raw results when tables are built,
so a change to those formulas or to the Liberty writer takes effect on cached
results. The checks read the written Liberty, and two of them run separate
simulations.

.. code-block:: text

   kits/KIT.toml ──────┐
   kit Liberty header ─┤                    ┌─(hit)───────────────────────────┐
   cells.toml ─────────┼─> cases ─> store ──┤                                 v
   plans/PLAN.toml ────┘            lookup  └─(miss)─> workers ─> store ─> tables
                                                      (libngspice)           │
                                                                             v
                                      checks <── Liberty (OUTPUT/lib/KIT/TAG.lib)

``pirb run`` works through a plan in these steps:

1. A folder of the libraries and diff files that cannot be made (where a
   regular file stands in its path, or in a folder that cannot be written)
   fails the run with its name. Each job of the plan is set up.
   The kit file and the corner's Liberty header are read, the cell's arcs are
   enumerated, the session deck is rendered, and the files that ngspice will
   read for it are collected.
2. The load search finds, for each job, the load at which the worst output
   slew reaches the last slew of the table.
3. The first pass simulates 7 slews by 7 loads per timed arc and 7 slews per
   hidden-power side state, unless the plan caps the cell's grid, and
   refinement adds points where interpolation misses.
4. Each job of a changed tag is simulated at its baseline's stored grid points
   (see Diff).
5. Tables are assembled from the stored results, the final grids are saved,
   and one Liberty file is written per kit and tag that the plan builds in
   full.
6. When the plan names pairs, the diff of each changed tag against its
   baseline is printed and written as CSV.

Steps 2 and 3 are left out for the jobs of a changed tag that writes no library.
``pirb liberty`` repeats step 5 from the stored grids and results and simulates
nothing.

Plans
-----

A plan names the cells file, the sweep, the option sets, the limits and, for a
diff, its pairs. The sweep uses the three verbs of the reference (Automating
Circuit Simulations, Defining Sweeps (1), (2) and (3)). ``new`` forms the
cartesian product of value lists, ``multiply`` crosses the set with new
variables, and ``add`` appends rows over the variables the set already has. The
variables must be kit, corner, options and cell, and may include models, and
each row is a job. A value of models is ``default``, which stands for the kit's
``models``, or a name from the kit's ``model_sets``. A plan without the
variable runs every job on ``default``. A model set that the kit file does not
name fails the run with the kit file's name before any case is simulated.

A job's tag names what differs from the baseline in readable words, after the
sweep tags of Automating Circuit Simulations, Attaching Sweep Tags. It is the
corner, followed by the option set's name and then the model set's name, each
left out when it is ``default``. The tags of ``plans/diff.toml`` are therefore
``tt-gear`` and ``tt-older-models``, against the baseline ``tt``.

The paths that a plan gives in ``cells``, ``deck``, ``kits``, ``output`` and
``pending`` are read from the working folder that Pirb is started in, not from
the plan's folder. The plans in ``plans/`` and ``tests/cases/`` are therefore
run from the repository's root, as the Makefile and CI do. A message about a
file at a relative path names that working folder after the path.

A table ``cell_limits.CELL`` caps the grids of one cell's jobs, for example:

.. code-block:: toml

   [cell_limits.dfrtp_1]
   first_points = 5
   axis_points = 9
   refine_rounds = 1

``first_points`` sets the points per axis of the cell's first grid, which are
otherwise 7, and ``axis_points`` and ``refine_rounds`` take the place of the
plan's limits of the same names for that cell. A key left out keeps the plan's
value. The rules of Grids hold on a capped grid as on any other, so a table
whose checked centre misses the specification's bound is left out. The table
enters the plan's digest, and a plan without it keeps the digest that it had
before cells had limits of their own.

The values in the table below are read from ``plans/ci.toml`` itself, and
"(default)" marks a key that the file leaves out. A plan whose ``name`` is
empty, whose ``limits.axis_points`` is below the 7 points of the first grid or
whose ``limits.chunk_seconds`` is not above zero is refused with the plan's
path and the key. So is a ``cell_limits`` table that names a cell of no job or a
key other than the three, a ``first_points`` below 2, and an ``axis_points``
(the cell's, or else the plan's) below the cell's first points.

.. list-table:: Plan keys
   :header-rows: 1
   :widths: 28 32 40

   * - key
     - ``plans/ci.toml``
     - meaning
   * - ``name``
     - ``ci``
     - recorded with the run in the store
   * - ``cells``
     - ``cells.toml``
     - the cells file
   * - ``deck``
     - ``decks/arc.sp`` (default)
     - session deck template
   * - ``kits``
     - ``kits`` (default)
     - folder of the kit files, one ``KIT.toml`` each
   * - ``output``
     - ``build`` (default)
     - folder of everything the plan's commands write (see Output folder)
   * - ``pending``
     - ``signoff/pending`` (default)
     - the pending file whose rows name the cells left out of a library (see
       Left-out cells)
   * - ``sweep.new``, ``sweep.multiply``, ``sweep.add``
     - ``new`` over sky130hdll, tt, default and the cells inv_8, a21oi_2,
       nand2_1 and buf_1, and ``add`` of sky130hd, tt, default and the cells
       inv_8, nand2_1, buf_1 and dfrtp_1
     - the sweep
   * - ``options.NAME.init``
     - ``set ngbehavior=hsa``, ``set ng_nomodcheck``, ``set num_threads=1``
     - lines of the worker's ``.spiceinit``
   * - ``options.NAME.commands``
     - none
     - ngspice commands run after the session deck is loaded
   * - ``limits.max_points``
     - 50000
     - accepted time points allowed in one case
   * - ``limits.load_search_rounds``
     - 8
     - rounds of the load search
   * - ``limits.refine_rounds``
     - 6
     - rounds of grid refinement
   * - ``limits.axis_points``
     - 16
     - points allowed on one table axis
   * - ``limits.chunk_seconds``
     - 60
     - estimated simulation time of one session
   * - ``cell_limits.CELL.first_points``, ``cell_limits.CELL.axis_points``,
       ``cell_limits.CELL.refine_rounds``
     - 5, 9 and 1 for dfrtp_1
     - points per axis of the cell's first grid, and the cell's own cap on
       points per axis and rounds of splitting (see Refinement)
   * - ``pair.baseline``, ``pair.changed``
     - none (``tt`` against ``tt-gear`` and ``tt-older-models`` in
       ``plans/diff.toml``)
     - a changed tag of the sweep and the baseline tag that the diff compares
       it with
   * - ``pair.library``
     - none (false in ``plans/diff.toml``)
     - whether the changed tag is built in full and writes a library

Output folder
-------------

Each plan writes into its own output folder, so that two plans never share a
library, a report or a check's run folder. The CI plan and ``plans/diff.toml``
keep the default ``build``, and ``plans/release.toml`` sets
``build/release``. The store defaults to the output folder too, because the
release report counts the cases and CPU time of one run, and those figures
describe the cells only when the run found none of their results in the store.
The release run therefore simulates the cells of the CI sample again.
``--store`` names another store for a single command.

.. list-table:: Files under a plan's output folder OUTPUT
   :header-rows: 1
   :widths: 36 64

   * - path
     - written by
   * - ``OUTPUT/pirb.sqlite``
     - ``pirb run`` and the unseen-point check's batches. It is the store that
       ``pirb liberty``, ``pirb diff``, ``pirb bench``, ``pirb report`` and
       the checks read
   * - ``OUTPUT/runs/RUN/wN/``
     - the workers of ``pirb run``
   * - ``OUTPUT/lib/KIT/TAG.lib``
     - ``pirb run`` and ``pirb liberty``
   * - ``OUTPUT/lib/KIT/CHANGED.diff.csv``
     - ``pirb run`` and ``pirb diff``
   * - ``OUTPUT/reports/``
     - ``pirb check unseen`` and ``pirb check shipped``
   * - ``OUTPUT/runs/batch/``, ``OUTPUT/runs/paths/``
     - ``pirb check unseen`` and ``pirb check paths``

Source layout
-------------

The source is placed in five folders of modules and two files at the top of
``src``.

.. list-table:: Source layout
   :header-rows: 1
   :widths: 22 78

   * - path
     - contents
   * - ``src/kits``
     - the inputs of a run: the cells file with its functions, arcs and
       hidden-power side states (``cells``), kit files, corners and the
       Liberty header (``kit``), the CDL reader of plain cells (``cdl``), the
       files that a deck makes ngspice read (``includes``), plans with their
       sweep, jobs, tags and pairs (``sweep``) and the cell survey of
       ``pirb kits`` (``survey``)
   * - ``src/simulation``
     - everything from a case to its raw result: case setup, waveforms and
       breakpoints (``cases``), the session deck (``deck``), case keys
       (``key``), crossings and charge integration in ngspice's data callback
       (``measure``), the libngspice binding (``ngspice``), the runner with its
       store lookup and worker processes (``run``), the SQLite store and its
       lock (``store``) and the worker's session (``worker``)
   * - ``src/tables``
     - load search, first grid and refinement (``grid``), table interpolation
       (``interp``), figures and table assembly from raw results, pin
       capacitance included (``table``), the Liberty writer (``liberty``) and
       the reader of cells, pins and tables of a written or shipped Liberty
       file (``libread``)
   * - ``src/checks``
     - the unseen-point check (``unseen``), the shipped-table check
       (``reference``), the timed-path check (``paths``), the mapping check
       (``mapping``), ``pirb bench`` (``bench``) and the CSV helpers of the
       per-cell figures that the checks write and the release report reads
       (``figures``)
   * - ``src/reports``
     - the diff (``diff``), the release report of ``pirb report``
       (``report``) and the reStructuredText tables and headings of every
       page (``rst``)
   * - ``src/flow.rs``
     - the parts of a run that several commands share: job setup, the paths
       under the output folder and the default store, removal of old outputs,
       Liberty from characterised cells or from the store, and the diff's
       points
   * - ``src/main.rs``
     - the ``pirb`` command line and the sequence of each subcommand

Kits and cells
==============

Kit file
--------

A kit file holds the facts that the deck template needs and nothing measured.
Paths may name environment variables as ``$NAME`` or ``${NAME}``, and an unset
variable is an error that names the kit file and the key.

.. list-table:: Kit file keys
   :header-rows: 1
   :widths: 22 38 40

   * - key
     - ``kits/sky130hd.toml``
     - use
   * - ``name``
     - ``sky130hd``
     - the kit's name in messages (a plan picks the kit by its file name)
   * - ``prefix``
     - ``sky130_fd_sc_hd__``
     - put before the names of ``cells.toml`` to give the cell and subcircuit
       names
   * - ``models``
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
     - model library, read with ``.lib`` at the corner's section, and the
       baseline model set ``default``
   * - ``model_sets.NAME``
     - ``older-models`` is
       ``$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice``
     - another model library of the same process, which a plan picks by name
       (a set may not be named ``default``)
   * - ``netlist``
     - ``build/extracted/{cell}.spice``
     - the cell's netlist, ``{cell}`` being the full cell name (the C-only
       extraction that ``signoff extract`` writes)
   * - ``cdl``
     - the kit's ``sky130_fd_sc_hd.cdl``
     - the kit's CDL, read for plain cells
   * - ``plain``
     - none (``a21oi_2`` in ``kits/sky130hdll.toml``)
     - cells characterised from the kit's CDL instead of an extraction
   * - ``lef``
     - the kit's ``sky130_fd_sc_hd.lef``
     - cell area, from the macro's ``SIZE``
   * - ``power``
     - ``VPWR``, ``VPB``
     - pins held at the corner's supply, whose charge is the cell's energy
   * - ``ground``
     - ``VGND``, ``VNB``
     - pins held at 0 V
   * - ``pg_types``
     - ``VPWR`` primary_power, ``VGND`` primary_ground, ``VPB`` nwell,
       ``VNB`` pwell
     - ``pg_type`` of each ``pg_pin`` in the written Liberty, which must
       include a primary_power and a primary_ground pin
   * - ``corner.NAME.section``
     - ``tt``
     - section of the model library
   * - ``corner.NAME.vdd``
     - 1.8
     - supply in volts
   * - ``corner.NAME.temp``
     - 25
     - temperature in C, set with ``.temp``
   * - ``corner.NAME.header``
     - the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``
     - the kit's Liberty for this corner, read for its header
   * - ``sources``
     - the kit's ``sky130_fd_sc_hd.spice`` and ``sky130_fd_sc_hd.cdl``
     - netlists that ``pirb kits`` searches for the cells
   * - ``libraries``
     - the kit's ``sky130_fd_sc_hd__*.lib``
     - Liberty files of every corner, which ``pirb kits`` searches for the
       cells (a file name may hold ``*``)

Plain cells
-----------

A cell is characterised from its extracted layout unless the kit file lists it
under ``plain``. signoff refuses to extract the hdll a21oi_2, whose layout has
two separate nfet stacks where the CDL has one with ``m=2``, so that cell is
plain in the sky130hdll kit. A kit file with plain cells must name a ``cdl``
file.

When a job of a plain cell is set up, Pirb reads the cell's ``.SUBCKT`` from
the kit's CDL and writes it in the models' form to
``build/netlists/KIT/CELL.spice`` (for example
``build/netlists/sky130hdll/sky130_fd_sc_hdll__a21oi_2.spice``). The first line
of that file names the CDL as the kit file gives it. Every M device becomes an X
instance of the ``sky130_fd_pr__`` subcircuit of its model, so that
``MMPA0 pndA A1 VPWR VPB pfet_01v8_hvt ...`` becomes
``XMPA0 pndA A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ...``. Sizes stay in
microns as the CDL gives them. ``topography``, ``area`` and ``perim`` are
dropped and every other parameter is kept, because ``m``, ``mult``, ``sa``,
``sb`` and ``sd`` move the drain current by about 6 %. The file is rewritten
only when its text changes, and its contents enter the case keys with the
other files that the deck includes. The cell's entry in ``signoff/hdll.toml``
names the same file with ``netlist =``, so that signoff and Pirb simulate one
netlist.

A CDL without the cell fails with the file's name. Within the cell's
subcircuit, the reader fails with the file and line on:

* a device letter other than M, or a device without a name, four nodes and a
  model,
* a word that is no ``key=value`` parameter, a parameter without a name or a
  value, or a parameter or device given twice,
* a kept value that is not a plain number (a unit suffix would be read in
  metres),
* a ``.SUBCKT`` line without ports, with a port twice or with a parameter,
* a dot statement other than ``.ENDS``, or a ``.ENDS`` that names another
  subcircuit,
* a ``+`` line that continues no statement,
* a ``*.PININFO`` entry that is not ``PIN:DIRECTION`` or names no port, or a
  port that the ``*.PININFO`` lines leave out,
* a subcircuit without devices, a second definition of the cell, or no
  ``.ENDS``.

Liberty header
--------------

Thresholds and units are read from the kit's Liberty at run time with the
liberty-io crate (a file ending in ``.gz`` is decompressed first). Only
library-level attributes are read, and no table, index or cell of the kit's
Liberty is copied into Pirb's output. A missing attribute, a threshold outside 0
to 100 %, an upper slew threshold at or below the lower one, or a derate outside
(0, 1] fails the run. A file that the reader cannot parse fails it with the
file's path and the line where the reader stopped.

.. list-table:: Header attributes
   :header-rows: 1
   :widths: 45 55

   * - attribute
     - use
   * - ``input_threshold_pct_rise``, ``input_threshold_pct_fall``
     - input crossing that starts a delay
   * - ``output_threshold_pct_rise``, ``output_threshold_pct_fall``
     - output crossing that ends a delay
   * - ``slew_lower_threshold_pct_rise``, ``slew_upper_threshold_pct_rise``,
       ``slew_lower_threshold_pct_fall``, ``slew_upper_threshold_pct_fall``
     - input ramp length and output slew
   * - ``slew_derate_from_library``
     - input ramp length and output slew
   * - ``time_unit``, ``capacitive_load_unit``, ``voltage_unit``
     - units of the written indexes and values
   * - ``leakage_power_unit``, ``current_unit`` (if present)
     - copied into the written header

cells.toml
----------

Each ``[[cell]]`` entry gives the cell's name without the kit prefix, its class,
its inputs in order, its output and its function. The function uses ``!``,
``&``, ``^`` and ``|`` in that order of precedence, with parentheses, and may
name only the listed inputs. The class is ``combinational`` or
``sequential``. A sequential cell gives Liberty's ``ff`` group as ``ff = {
state, clocked_on, next_state, clear }``, each a function of the inputs, and
its output's function is the group's state. dfrtp_1 is

.. code-block:: toml

   function = "IQ"
   ff = { state = "IQ", clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }

Arcs and hidden-power edges follow from the function. For each input, in the
order of ``inputs``, every combination of the other inputs' levels is a side
state, counted in binary with the first of the other inputs as the most
significant bit. The function is evaluated with the input low and with it high.
If the output changes, the side state gives one timed arc, negative unate when
the output falls as the input rises and positive unate otherwise. If the output
stays, the input's edges in that side state are hidden power, and the level at
which the output is held is recorded. ``pirb cells`` prints the enumeration.
For a21oi_2 it reads:

.. code-block:: text

   a21oi_2 (combinational): Y = !((A1&A2)|B1)
     hidden A1 when !A2&!B1 (output held 1)
     hidden A1 when !A2&B1 (output held 0)
     arc    A1 -> Y when A2&!B1 (Negative)
     hidden A1 when A2&B1 (output held 0)
     hidden A2 when !A1&!B1 (output held 1)
     hidden A2 when !A1&B1 (output held 0)
     arc    A2 -> Y when A1&!B1 (Negative)
     hidden A2 when A1&B1 (output held 0)
     arc    B1 -> Y when !A1&!A2 (Negative)
     arc    B1 -> Y when !A1&A2 (Negative)
     arc    B1 -> Y when A1&!A2 (Negative)
     hidden B1 when A1&A2 (output held 0)

The cell has five timed arcs and seven hidden-power side states. inv_8 has one
arc, A to Y, with no side state. Keys, grids and reports name an arc as
``A1:Y:A2.1-B1.0`` and a hidden-power side state as ``A1:hidden:A2.0-B1.0``.

A flip-flop's arcs follow from its ``ff`` group. Each edge of each input is
taken in every side state and in each level of Q that the cell can hold there
(Q is low while the clear is asserted). The group gives Q after the edge: low
where the clear is asserted after it, D where ``clocked_on`` rises, and Q's
prior level otherwise. An edge that moves Q is timed, and an edge that leaves it
still is hidden power of its input. Where the input moves Q in some level of Q
in a side state, its hidden groups there are split by Q's prior level and their
``when`` names it, so that no group holds an edge that can also toggle Q and a
power tool does not count the clock's energy twice (P2). A side state in which
the input never moves Q gets one group without Q, measured with Q low. For
dfrtp_1 this gives the following groups.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - input
     - groups
     - tables
   * - CLK, timed
     - ``CLK:Q:-``, ``rising_edge``, non-unate: Q rises from ``D&RESET_B&!Q``
       and falls from ``!D&RESET_B&Q``, both on a rising CLK
     - rise and fall
   * - RESET_B, timed
     - ``RESET_B:Q:CLK.c-D.d``, ``clear``, positive unate, one per state of
       CLK and D, with Q high before the fall
     - fall
   * - CLK, hidden
     - ``D&RESET_B&Q``, ``!D&RESET_B&!Q``, ``D&!RESET_B``, ``!D&!RESET_B``
     - rise and fall
   * - CLK, hidden
     - ``D&RESET_B&!Q``, ``!D&RESET_B&Q`` (a rise there toggles Q)
     - fall
   * - D, hidden
     - each state of CLK and RESET_B
     - rise and fall
   * - RESET_B, hidden
     - each state of CLK and D, with ``!Q``
     - rise and fall

Cells in the kits
-----------------

``pirb kits`` looks up every cell of the cells file in the shipped files of
every kit file in the kits folder, under its full name (the kit's prefix
followed by the cell's name). It prints one row per kit and cell, with a
column for each kind of file.

.. list-table:: Files searched by pirb kits
   :header-rows: 1
   :widths: 16 16 68

   * - column
     - kit key
     - the cell is present where
   * - netlists
     - ``sources``
     - a ``.subckt`` line (in either case) names it, in every file of the key
   * - Liberty
     - ``libraries``
     - a ``cell`` group opens with its name, quoted or not, in every file that
       the key's paths match
   * - LEF
     - ``lef``
     - a ``MACRO`` line names it

Netlist and LEF entries name the files in which the cell was found. A Liberty
entry gives the number of matched files that hold the cell out of the number
matched. Files that lack the cell are named after "missing from", and any such
entry makes the command exit non-zero. Only the file name of a path may hold
``*``, and matched files are taken in name order.

The files are read as text, line by line, and a file ending in ``.gz`` is
decompressed as it is read. Liberty files are scanned rather than parsed,
because only the openings of the cell groups are needed. A path that matches no
file, a key that is missing or empty, an unset variable, a file that can't be
opened or read (a damaged gzip stream included), a file with no ``library``
group, ``.subckt`` line or ``MACRO`` at all, and a ``cell`` line that can't be
read each fail the command with a message that names the kit, its file and the
key.

With ``--report FILE`` the table is also written as a page that names the
command that wrote it and the files read. ``make kits`` writes the page Cells in
the kits for ``cells.toml`` and the two kit files of ``kits``, and in it every
cell is found in every file of both kits.

Measurement
===========

Deck template
-------------

The session deck is rendered once per job from ``decks/arc.sp`` with
MiniJinja, after the empty decks of Automating Circuit Simulations, Empty Deck
vs. Run Deck. An undefined field is an error, and the rendered deck must begin
with its title line. It contains:

* the title line, ``.lib`` of the models at the corner's section, ``.include``
  of the cell's netlist and ``.temp``,
* one DC source per supply pin, ``V_VPWR`` and ``V_VPB`` at the corner's supply
  and ``V_VGND`` and ``V_VNB`` at 0 V, so that the charge of each is integrated
  apart,
* one PWL source per input (``V_A1``, ``V_A2``, ``V_B1``) with a placeholder
  waveform,
* the cell ``X_DUT``, with its ports in the order of the netlist's ``.subckt``
  line,
* the 0 V sense source ``V_LOAD`` from the output to ``load_node`` and the load
  ``C_LOAD`` from ``load_node`` to ground, with a 1 fF placeholder,
* the zero-volt pulse sources ``V_RAMP_BREAK``, ``V_OUTPUT_BREAK``,
  ``V_PRIOR_BREAK`` and ``V_PRIOR_OUTPUT_BREAK``, each across a resistor, which
  only set breakpoints (see Step and stop),
* ``.save`` of time, the output, the inputs and the current of every source.

The deck holds no analysis. Each case sets the input waveforms and the load with
``alter`` and then runs a ``tran`` command, so one rendered deck serves every
case of its job.

Input ramp
----------

The switching input ramps linearly from one rail to the other, starting at
20 ps so that the transient's operating point is taken on a still circuit. A
table's input slew is the index value times ``slew_derate_from_library``,
measured between the slew thresholds of the edge's direction, so the ramp lasts

.. math::

   t_{ramp} = \frac{s \cdot d}{(u - l)/100}

from rail to rail, where *s* is the table slew, *d* the derate, and *u* and *l*
the upper and lower slew thresholds in percent. The other inputs are held at
their side-state levels.

Every measured edge follows the opposite edge of the same input, and one
transient measures both edges of a point. The input starts high at the
operating point, falls at 20 ps, and then rises and falls again. Each of the
two measured edges starts the settle allowance after the edge before it ends
(50 ns plus 10 expected output slews, the same allowance that the last edge
gets before the stop). The edge before must meet the settle rule of the
integration window when the next window is due, or both cases of the transient
fail. Three edges thus give two results, where a preceding edge for each
measured edge would take four. An internal node that the held output leaves floating
therefore starts where switching left it. From an operating point such a node
sits at a level set by a ratio of leakages, which describes a first edge after
an unbounded idle time and moves with every model drop. On a21oi_2 with A1 and
A2 high, the node between the A1 and A2 pull-ups and the B1 pull-ups sits at
1.8 V at the operating point and near 0.65 V after a rising B1, and the falling
B1 edge draws about 8 fJ from the first state and about 3 fJ from the second.

Timed edges first started from the operating point, while hidden-power edges
followed the opposite edge. ``pirb bench`` then ran its sample's timed points
both ways, and the start moved a21oi_2's A1 and A2 arcs with B1 low by up to
2.7 ps of delay, 0.7 ps of output slew and 1.3 % of energy, past the step
check's bounds (0.2 ps, 0.5 %). With A1 and A2 high and B1 low, the same node
is pulled towards the low output through the B1 pull-up alone, which passes a
low level only weakly. It sits at 0.49 V at the operating point and at 0.85 V
1 ns and 0.65 V 59 ns after a rising A1, as the test
``the_pull_up_node_remembers_the_edge`` prints from its hand-written deck.
Timed edges therefore follow the opposite edge too. The bench still runs every
sample point of a combinational cell from the operating point and reports the
difference (Cost and time step of plan ci, Preceding edge). A flip-flop's edges are never measured from the operating
point, which can settle in either state, and the report says so for each
flip-flop job.

The bench's sample holds only the cells of the CI plan. ``pirb preceding``
runs every grid point of every timed arc of a plan's libraries from the
operating point as well, and the page Preceding edge of plan release
(``doc/preceding_edge.rst``) gives, per kit and cell, the largest difference
in delay, output slew and energy with its point. It reads only grids that the
plan's own runs made, as ``pirb liberty`` does, and passes over the cells left
out of their libraries, which the page lists with their reasons (see Left-out
cells). It passes over flip-flops too, which have no case from the operating
point, and lists them on the page with that reason. A plan whose every cell
that is not left out is a flip-flop compares nothing, and the command fails.
A point that fails from the operating point is listed on the page with
ngspice's error, and the command then exits non-zero. The page was written from run 1
of the release store, started 2026-12-20 18:11 UTC with the build of commit
4ee2630, and run 1 of ``build/release/preceding.sqlite``, started 18:32 UTC
with the same build, which simulated the 11206 operating-point cases in
1466 CPU s. No point failed.

.. list-table:: Largest differences after the opposite edge, from the page Preceding edge of plan release
   :header-rows: 1
   :widths: 22 26 26 26

   * - cell
     - delay (hd, hdll)
     - output slew (hd, hdll)
     - energy (hd, hdll)
   * - inv_8
     - +0.01 ps, −0.01 ps
     - +0.04 ps, +0.04 ps
     - −0.46 %, −0.55 %
   * - a21oi_2
     - −7.87 ps, −3.76 ps
     - +6.87 ps, +4.44 ps
     - −1.35 %, −0.83 %
   * - nand4_1
     - −7.92 ps, −7.54 ps
     - +7.01 ps, +7.83 ps
     - +4.23 %, +3.01 %
   * - mux2i_1
     - −8.59 ps, −10.52 ps
     - −15.58 ps, −20.80 ps
     - −1.76 %, −1.81 %
   * - xor2_1
     - −11.13 ps, −13.35 ps
     - +5.65 ps, +8.54 ps
     - −17.32 %, −17.61 %
   * - nand2_1
     - −1.31 ps, −1.50 ps
     - +1.39 ps, +2.05 ps
     - +14.72 %, +6.41 %
   * - buf_1
     - −0.04 ps, −0.06 ps
     - −0.04 ps, +0.05 ps
     - +0.07 %, +0.06 %

Apart from xor2_1's delay and energy, every largest difference of the
multi-input cells lies at 0.5 fF, most of them at the slowest input slew. mux2i_1's
output slew with A1 falling, A0 low and S high at 1.5 ns is 328.1 ps after the
opposite edge against 343.7 ps from the operating point in hd, and 383.8 ps
against 404.6 ps in hdll. xor2_1's rising B with A low at 10 ps and the load
limit draws 1.25 fJ less in hd and 1.32 fJ less in hdll after the opposite
edge, about 17 % of its energy, and its delay there is 11 ps and 13 ps
shorter. inv_8 and buf_1 move by at most 0.06 ps and 0.55 %. The 14.7 % of
hd nand2_1 is 0.08 fJ on an energy of 0.53 fJ.

The written tables follow the opposite edge. In a design every edge of a cell
follows earlier edges, and a node that the held output leaves floating starts
where that switching left it. From an operating point the same node sits at a
level set by a ratio of leakages, which describes only the first edge after an
unbounded idle time and which a model drop moves. signoff's arcs decks start
each edge from an operating point, so the differences above enter its
comparison of the tables as error, and two of its hidden-power items on the
release libraries stand in ``signoff/pending`` as rows of the tool for that
reason.

Delay and output slew
---------------------

The data callback records threshold crossings by linear interpolation between
accepted time points, keeping up to 16 per level. Thresholds are the header's
percentages of the supply. The delay runs from the input's first crossing of
its threshold to the output's last crossing of its threshold. The output slew
is the time between the output's last crossings of the lower and upper slew
thresholds, divided by the derate.

Internal energy
---------------

Internal energy is the charge delivered by the power pins' sources less the
charge delivered to the load, times the supply, less the static energy over the
window:

.. math::

   E = V_{DD}\left(Q_{VPWR} + Q_{VPB} - \max(Q_{load}, 0)\right)
       - V_{DD}\,\frac{I_{before} + I_{after}}{2}\,T

*Q* of a supply is the charge its source delivers into the circuit.
Q\ :sub:`load` is the integral of the current of ``V_LOAD``, which is positive
while the cell charges the load, so a falling output delivers none and nothing
is subtracted. I\ :sub:`before` is the static current drawn from VPWR and VPB at
the first point of the transient, with the inputs at their starting levels, or,
for an edge that follows a preceding edge, at an operating point with the
inputs held at the levels before the measured edge. I\ :sub:`after` is the same
current at an operating point with the inputs held at their final levels. Both
operating points are taken once per set of levels in a session. T is the length
of the integration window. The window opens at time 0, or, after a preceding
edge, at the first time point at or after 20 ps before the measured edge, which
a PWL corner places exactly there. Charges are integrated by the trapezoidal
rule over every accepted time point of the window, and no waveform is kept.

Hidden energy
-------------

Hidden energy is the same formula on an input edge that leaves the output held,
at a load of 0.5 fF. No output crossing is needed. It is tabled per input edge over the
input slew.

Flip-flop sequences
-------------------

A flip-flop's operating point can settle in either state, so no case starts
from it. Its cases use ``decks/clocked.sp``, which has the supplies, load and
sense source of ``decks/arc.sp``, and each case drives CLK, D and RESET_B with a
sequence of edges. The sequence starts with RESET_B and CLK low and D at Q's
wanted level. RESET_B is released, unless the state keeps it low, and a CLK
rise sets Q. Any CLK rise captures D, so D then moves to its level while CLK is
high, and CLK moves last (F1 of the flip-flop review). The measured pin's last
edge before the measured one is its opposite edge, at the point's slew. Where
the opposite edge is the CLK rise that sets Q, as for a falling CLK with D
unlike Q, D moves after it. A hidden group with both table edges shares one
transient, in which the pin falls, rises and falls, as a combinational point
does.

Edges that set the state have a slew of 50 ps (``PRESET_SLEW``) and are 2 ns
plus ten output slews apart. The last edge before the measured window comes 20 ns
plus ten output slews before it (``CONDITIONING_GAP``) and is held to the settle
rule, and so is each measured edge, which is allowed 50 ns plus ten output slews
as a combinational edge is.

The breakpoints that step the output's edge finely last 1 ns longer for a
flip-flop (``CLOCKED_DELAY``), because CLK to Q takes 300 to 600 ps at light
loads, against tens of ps through a combinational cell. Without them Q's edge was
stepped at up to 20 ps, and at 0.5 fF the fall transition of CLK to Q read
between 32.2 ps and 35.0 ps from one slew to the next below 200 ps. With them it
reads 29.956 ps to 29.957 ps at the six slews from 10 ps to 25.7 ps that were run
again (the cases of ``tests/clocked.rs``'s plan, run through the Runner).

A flip-flop's transient steps no more than 20 ps (``CLOCKED_TAIL_STEP``), where a
combinational one steps up to 500 ps once its edges are past. With 500 ps steps
the trapezoidal rule left the supply current of the extracted hd dfrtp_1 off by
up to 400 nA for tens of ns after an edge. For a CLK rise at 87.8 ps and 1.28 fF
(``ngspice -b`` on the session deck and the case's own lines, with only the
maximum step changed), the supply charge from 20 ps before the edge to 23 ns
after it was 22.191 fC at 5 ps, 22.190 fC at 10 ps, 22.233 fC at 20 ps, 21.783 fC
at 50 ps and 21.829 fC at 500 ps, and the tail from 18 to 23 ns after the edge was
2.2 nA at 20 ps and below, against 283 nA at 500 ps.

Each case reads CLK, D, RESET_B and Q at the last accepted time point before its
measured edge. A node more than 10 % of the supply from the rail that the case
was built for fails the case with the state it found, as in ``the state before
measured edge 0 was CLK=1 D=1 Q=1 RESET_B=1 where the case was built for CLK=1
D=1 Q=0 RESET_B=1``. The state is read when the window is due, before the settle
rule of the edge before is judged, so a sequence that went wrong is named by the
state and not by the settle rule. ``tests/clocked.rs`` runs every table edge of
hd dfrtp_1 and checks the state read, and plants a sequence in which the CLK
rise sees D high, which must fail with Q high named.

The static currents of a flip-flop's case come from operating points with the
inputs held, as for a combinational case, and these can settle in either state
of Q. The test above requires the static current drawn from VPWR and VPB to be
below 0.1 nA before and after every table edge, so a wrong state moves it by
less than that, thirty times below the settle current, and moves an energy by
less than 0.02 fJ over a 100 ns window.

Pin capacitance
---------------

The pin capacitance of an input edge is the magnitude of the charge that the
input's source delivers over the window, divided by the supply. For each input
it is taken on the lightest-load case of each of its timed arcs at every slew,
and the median over slews and side states is kept separately for the rising
input edge (``rise_capacitance``) and the falling one (``fall_capacitance``).
A flip-flop's D has no timed arc, so every input of a sequential cell takes it
from all of its groups, the timed ones at their lightest load and the hidden
ones at their one load of 0.5 fF. Each case is sorted by the input's own
direction, so both table edges of the clock arc count as rising CLK.

Integration window
------------------

The window closes at the first accepted time point at which the following all
hold:

* The time is at or after the end of the input ramp.
* The output has been within 1 % of the supply from its final rail since a time
  t\ :sub:`band`. Leaving that band starts the count again.
* A hold has passed since t\ :sub:`band`. The hold is the larger of 20 ps and
  0.2 times the time from the edge start to t\ :sub:`band`.
* Over the last hold, the mean supply current beyond the final static current is
  below ``SETTLE_CURRENT`` (3 nA). The excess current of VPWR and VPB over
  I\ :sub:`after` is integrated alongside the charges, and the change of that
  integral over the span back to the newest recorded point at least one hold
  earlier, divided by the span, is compared with the bound.

A preceding edge is held to the same rule, with its own ramp end, the output's
level after it and the static current of the levels before the measured edge.
Its charges are not kept, nor are its crossings.

When the window closes, the integrator halts the background thread. The charge
is judged, not the sampled current, because trapezoidal integration leaves the
sampled capacitor currents ringing from point to point while their integral is
still. The bound is 3 nA because the body networks of the sky130 models leave
tails of tens of nA that fade over tens of ns, and the energy that follows once
the mean is below 3 nA is a small fraction of a fJ.

Step and stop
-------------

Each case's ``tran`` is chosen from its ramp and the output slew expected at its
point, and the ``tran`` line and the breakpoint lines are part of the case key.
A maximum step fine enough for the crossings would make the settling tail, which
can last tens of ns, cost tens of thousands of points. The deck therefore holds
zero-volt pulse sources, whose edges are breakpoints. After each
breakpoint ngspice takes a step of at most a tenth of the gap to the next, so
the pulses keep the step fine from the start of the edge until a few output
slews after it, and the coarse maximum step governs the tail. Each breakpoint
also drops ngspice to a first-order step for one step, which integrates the
well currents of a fast edge poorly, so the breakpoints are one fine step apart
and no sparser.

.. list-table:: Step and stop
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - rule
   * - edge start
     - 20 ps for the preceding edge (or for the one edge from the operating
       point), and for each measured edge the end of the edge before plus
       50 ns plus 10 times the expected output slew
   * - expected output slew
     - timed arcs: the largest of 1.5 ns times the load over the load limit,
       5 % of the input slew, and 5 ps. Hidden edges and load-search cases:
       1.5 ns
   * - fine step over the ramp
     - the smaller of the ramp and the expected output slew, divided by 20 and
       held between 0.5 ps and 10 ps, with a breakpoint every fine step from
       the edge start to the end of the ramp
   * - fine step over the output
     - the expected output slew divided by 20 and held between 1 ps and 10 ps,
       with a breakpoint every fine step from the end of the ramp to the larger
       of 3 expected output slews and 200 ps after it
   * - each edge of a transient
     - its own two sets of breakpoints, from its own pulse sources, the
       preceding edge's included. With the tail step alone, the trapezoidal
       rule leaves the supply current of a preceding edge that moves the output
       ringing, and the settle rule does not hold before the next edge is due
   * - maximum step
     - 500 ps
   * - stop
     - end of the ramp, plus 50 ns, plus 10 times the expected output slew

The 50 ns allowance is needed because the body networks of the sky130 models
take tens of ns to fade below the settle current. ``pirb bench`` compares the
chosen steps with a plain 1 ps maximum step, without the breakpoints, on a
fixed sample. A flip-flop's sequence runs for about 30 ns (a hidden group) to
100 ns (a timed arc at its heaviest load) before its measured edge, all of it at
1 ps in the comparison, so a flip-flop is compared on part of its sample: for each input, the first slew at the last load of the input's
first timed arc and the first slew of its first hidden-power arc. The report
gives the seconds of those cases at both steps. Its report, with the command
and run that made it, is in ``doc/bench.rst``.

The largest gap between breakpoints was 20 ps until the bench found two points
of the CI sample past its time-step bounds, both where a fast input drives the
load limit. The energy of hdll inv_8 was 0.78 % off the 1 ps step and the
delay of hd buf_1 0.27 ps. A probe on those two jobs left the energy unchanged
with a 200 ps tail step and with breakpoints over five output slews, and brought
both within their bounds with a largest gap of 10 ps or 5 ps. With 5 ps the
CI plan took 1365 s on two workers against 1019 s to 1117 s with 20 ps, and
with 10 ps it took 1037 s, so the gap is 10 ps. The bench's figures for it
are those of ``doc/bench.rst``.

Failed cases
------------

A case fails when:

* ngspice prints a line containing ``error``, ``timestep too small``,
  ``singular matrix``, ``simulation(s) aborted``, ``could not find``,
  ``unknown subckt`` or ``no such``, or asks to exit,
* the operating point for I\ :sub:`after` fails,
* the data callback counts more than ``max_points`` accepted time points, after
  which the run is halted,
* the transient reaches its stop before the window closes,
* a preceding edge has not met the settle rule when the measured edge's window
  is due to open, or no time point falls between the two,
* the input does not cross its threshold in its direction, or the output of a
  timed arc does not cross its delay threshold and both slew thresholds in its
  direction,
* the worker exits or sends a garbled line before answering the case. The
  message of a worker that exits gives its run folder, its exit status and the
  last eight lines of its ``worker.err``.

A failed case is stored with its error text and no result. Any failed case makes
``pirb run`` exit non-zero with a list of the failures.

Grids
=====

Every table starts from a slew axis of 7 points, or of its cell's
``first_points`` (see Plans), geometric from 10 ps to 1.5 ns. A timed arc's
load axis is geometric over as many points from 0.5 fF to the job's load
limit. A hidden-power table has the single load 0.5 fF and is one-dimensional
over slew.

Load search
-----------

The load limit is the load at which the worst output slew of the cell, over
every timed arc and both edges at the largest input slew (1.5 ns), reaches
1.5 ns. The first round simulates 5 fF and 50 fF. Each later round tries the
secant step through the last two points towards 1.5 ns, kept within a factor of
8 of the last load. The search ends when the worst slew at the last load is
within 1 % of 1.5 ns. A job that has not reached it after
``load_search_rounds``, or whose slew does not grow with load, fails the run.

Refinement
----------

Each round simulates the grid points of every table and the centre of every
interval not yet judged, on both input edges. Interpolation at a centre is the
mean of the interval's four corners. Its error against the simulated centre is
taken as a share of the allowance, which is the larger of 2 % of the simulated
value and a floor of 1 ps for delay and output slew or 0.5 fJ for energy. An
interval misses when its worst share, over delay, output slew and energy on
both edges, is above 1.

For each interval that misses, the midpoints of its edges are simulated (the
mid slew at both corner loads, and the mid load at both corner slews) to find
which axis bends. Each axis's share is the worst miss of straight-line
interpolation along it. The slew axis is split when its share is above 0.5, or
when neither share is above 0.5 and the slew share is the larger. The load axis
is split on the same rule with the roles swapped. When the wanted axis is full
and the other has a nonzero share, the other is split. A split is placed at the
geometric mean of the interval's ends. No axis grows past the job's
``axis_points``. Hidden-power tables are split along slew only.

Refinement ends when every centre is met or after ``refine_rounds`` rounds. The
points added by the last round are simulated but not judged. Each job splits in
no more than its own ``refine_rounds`` rounds. The last grid of a cell with
limits of its own is judged as well, and a centre that misses there is handled
as one whose axes are full. A cell with ``refine_rounds = 0`` thus keeps its
first grid and is judged at each of its centres, and its cases are the load
search, the grid points and the centres, with no edge midpoints.

A centre lies at the arithmetic middle of both axes, where bilinear
interpolation is the mean of the four corners. On the geometric axes of a first
grid, a table that bends in both axes can be off by more nearer the geometric
middle, which is where a split goes. The CI plan therefore gives dfrtp_1 one
round of splitting and 9 points per axis, which lets every interval of its
5-point first grid be split once, so that no interval of that grid whose centre
misses the 2 % target is kept. ``tests/clear_table.rs`` runs hd dfrtp_1's
clear arc with CLK low and Q high at 801.8 ps and 17.03 fF, the geometric
middles of the last slew interval and of the 8.41 fF to 34.49 fF load interval
of the 5-point grid, and at 1096.7 ps and 11.97 fF, and compares each delay with
the bilinear value of the committed library's ``cell_fall`` against 5 % or
2 ps.

Tables that still miss
----------------------

The 2 % target only decides where to split. A table is left out only when an
interval whose axes can no longer be split misses the specification's bound,
5 % or 2 ps for delay and output slew and 5 % or 1 fJ for energy, at its
simulated centre, or when refinement stops with centres unjudged. A table that
ends between the target and the bound is written, and the unseen-point check
judges it. A table left out leaves its cell out of the library. ``pirb run`` and
``pirb liberty`` print a ``left out`` line with the reason (for a miss, its share
of the bound and its point), the grid is stored with that reason, and the cell
stands in the plan's pending file with its error (see Left-out cells). When
every cell of a kit and tag is left out, no library is written at all, and
``pirb run`` and ``pirb liberty`` exit non-zero naming each cell with its reason.
``pirb run`` prints, for every table, the worst miss of the intervals of its
final grid as a share of the specification's bound.

The cap on points per axis was chosen from those misses and the cost of the
runs that measured them. The hd inv_8 job of ``plans/ci.toml`` was run alone on
a fresh store at each cap, with the method of commit f5581e3 (both edges of a
point in one transient):

.. list-table:: Cap on points per axis, hd inv_8 alone
   :header-rows: 1
   :widths: 14 14 20 22 30

   * - cap
     - cases
     - time points
     - worst final interval
     - result
   * - 10
     - 580
     - 1.45 million
     - 2.05 of the bound
     - left out (delay at slew 1.08 ns)
   * - 12
     - 832
     - 2.19 million
     - 1.08 of the bound
     - left out (delay at slew 1.24 ns)
   * - 16
     - 1332
     - 3.56 million
     - 0.40 of the bound
     - written

The misses lie on the delay of slow input edges into light loads, where the
delay is a few tens of ps and bends sharply with slew. The cap stays at 16,
which is the least of the three whose worst interval lies inside the bound. It
costs 1.6 times the points of a cap of 12, but a cap of 12 leaves inv_8 out of
the library.

Sessions, workers and the store
===============================

Workers and run folders
-----------------------

``pirb run`` records a run in the store and works in the folder ``runs/RUN/``
beside the store, where RUN is the run's number, so the CI plan's runs go to
``build/runs/RUN/`` and the release plan's to ``build/release/runs/RUN/``. A
store with another file name puts that name before the number (``build/runs/other.sqlite-1/`` for ``build/other.sqlite``), so that
two stores in one folder never share a run folder. The run uses ``--jobs``
worker slots at once (one per core by default), and a count of zero is refused
here as in ``pirb preceding``. A worker that ends a chunk
waits idle with its session loaded, through every round of the load search
and refinement, and up to four idle workers per slot are kept, the oldest
ending first. A free slot takes the longest chunk of a session that an idle
worker holds and runs it on that worker, or else the longest chunk, for which
it starts a worker in a folder of its own, ``wN/`` in the run folder, where N
counts the run's workers. It writes the job's session deck there as
``session.sp`` and starts ``pirb worker --folder`` on it. The worker writes the option set's ``init`` lines to
``.spiceinit``, which libngspice reads from the working folder, calls
``ngSpice_Init``, sources the session deck and runs the option set's
``commands``. The models are thus parsed once per session, and each model load
is recorded in the store with its job.

For each transient the worker finds the static currents with ``op`` (or reuses
them), sends the ``alter`` lines, and runs ``tran`` in ngspice's background
thread. The data callback feeds each accepted time point to the integrator,
which halts the thread once the last measured edge's window closes. ``destroy all`` follows every analysis. ngspice's
printed lines come through the output callback and are searched for errors,
and the process's own stdout, where anything printed past the callback would
land, goes to ``ngspice.log`` in the run folder. The worker's stderr
goes to ``worker.err`` there, where the worker writes its pid, the load of its
session and the key of each case as it starts, followed by any panic or error
that stops it. A worker killed from outside (by the kernel when memory runs
out, for example) can print nothing, and these lines then give its last case.

When the store refuses a write (on a full disk, for example), the round stops
at once. No further chunk is started, and every worker is killed and reaped
before the error is returned. A round that ends with failed cases also kills
its idle workers, and a runner that is dropped kills and reaps the idle workers
it keeps, so no worker outlives ``pirb run``.

.. list-table:: libngspice callbacks
   :header-rows: 1
   :widths: 25 75

   * - callback
     - use
   * - output
     - collects ngspice's printed lines, which are searched for error text after
       every command
   * - status
     - not used
   * - exit
     - marks the run finished and fails the command during which ngspice asked
       to exit
   * - data
     - passes each accepted time point to the integrator (charges, crossings,
       settle rule and point limit)
   * - init data
     - gives the vector names, which the integrator maps to the output, the
       watched nodes and the source currents
   * - background thread
     - reports the end of the background run

Cost of the CI plan
-------------------

The bench report's Cost steps table gives the CI plan's cost as each version of
the method made it, each in a store of its own from scratch, on the plan's
seven jobs. The stores were made by ``pirb run plans/ci.toml --jobs 2`` with
the builds of commits 19e3b6d (sessions-per-chunk), fc46406 (sessions-kept),
f5581e3 (edges-paired) and 1326046 (slots-apart), and sessions-pooled is the
CI dry run of dd00c80. They ran on cores shared with other runs,
so the accepted time points compare them better than the CPU seconds.

Keeping a worker's session across the rounds of the load search and
refinement cut the sessions from 73, as the first run printed them, to 46. The
next version made timed edges follow the opposite edge as well, with both
edges of a point in one transient, which raised the accepted time points from
12.4 M to 20.5 M. Leaving a session to the slot that holds it cut the
sessions to 39, and keeping idle workers for later chunks of their jobs cut
them to 7, with 46 CPU s of model loads in place of 556 s. The plan then needed
about 17.9 minutes on 2 cores. The last row, breaks-10ps, is the build of
commit 8118e41 with breakpoints at most 10 ps apart, whose store was made the
same way. It adds 15 % to the accepted time points, and the plan needs about
16.3 minutes on 2 cores.

The flip-flops of the CI plan may run at most 1,200 transients, which leaves
room for setup and hold. The bench's Flip-flop section counts the transients of
the plan's flip-flops in the run it sizes, the load search, grid points, centres
and edge midpoints included, with the cases, the seconds per transient and per
case, and the model loads. A transient gives one case, or the rise and the fall
of a hidden-power point that share it. The bench fails when the count passes
the budget, and, as for every job it sizes, when the run took cases from the
store.

The CI plan's one flip-flop, hd dfrtp_1, cost the following in run 1 of the CI
dry run of commit a0230b4, which characterised the whole plan on 2 cores in
35.6 minutes. The transients are counted from the keys of that run's cases, as
the bench counts them.

.. list-table:: hd dfrtp_1 in the CI plan
   :header-rows: 1
   :widths: 45 55

   * - figure
     - value
   * - cases, from the load search to the last round's centres
     - 934
   * - transients
     - 826, within the budget of 1,200
   * - time in worker sessions
     - 1839.6 s
   * - final grids
     - 6 by 6 points on the clock arc, 7 by 8 on each clear arc and 5 slews
       on each hidden group
   * - worst checked centre
     - 0.43 of the specification's bound, output slew of the clear arc when
       !CLK&!D

Chunks
------

The cases of a job that miss the store are grouped by transient and cut into
chunks, each run by one worker session, without splitting a transient. A job
gets as few chunks as keep each under ``chunk_seconds`` at the estimated cost
per case, with sizes as even as they can be. The estimate is the mean time of the cell's cases earlier in the run,
or 0.2 s before any has run. Chunks are handed out longest first.

JSON lines
----------

Cases go to the worker on stdin and results come back on stdout, one JSON line
each. A separate thread writes the cases so that neither pipe can fill and
stall.

.. list-table:: Worker lines
   :header-rows: 1
   :widths: 25 75

   * - line
     - fields
   * - session (first line in)
     - ``deck``, ``init``, ``options``
   * - case (each further line in)
     - ``key`` (of the case the line was sent for), ``transient`` (the key that
       the edges of the transient share), ``edge`` (the index of that case's
       edge), ``settle`` (for each measured edge, ``alter`` lines that hold the
       inputs at their levels after it), ``before`` (lines that hold them after
       the preceding edge), ``alter``, ``tran``, ``watch`` (output, sources,
       powered sources, supply, point limit, the preceding edge's start, end and
       output level, and for each measured edge its levels, start, end, final
       output level and window opening), ``required`` (for each measured edge,
       the crossings that must occur)
   * - ``Loaded`` (first line out)
     - ``seconds`` spent loading the deck
   * - ``Case`` (one per transient out)
     - ``key``, ``error`` or ``raws`` (the raw figures of each measured edge),
       ``seconds``, and ``analysis`` (the seconds spent in the transient). The
       coordinator records each edge as a case with its share of the seconds

Limits
------

Limits are counts: ``max_points`` per case, ``load_search_rounds``,
``refine_rounds`` and ``axis_points``, and a cell's own ``first_points``,
``axis_points`` and ``refine_rounds``. No case has a limit in seconds.
``chunk_seconds`` only sets the size of chunks.

Store
-----

The store is one SQLite file, ``pirb.sqlite`` in the plan's output folder
(``build/pirb.sqlite`` for the CI plan), opened through rusqlite with the
bundled library in WAL mode.

A run holds its store from start to end with ``flock(2)`` on the store file
itself, so every name of the file (a hard link, a symbolic link or a path
through a linked folder) meets the same lock. The run reads the plan and every
input before it makes the store file or takes the lock, so a run refused on its
inputs leaves neither behind. ``pirb check unseen``, which writes its batch
outputs into the store, holds the lock in the same way, and so does
``pirb preceding`` on its own ``preceding.sqlite``. The commands that only read
the store (``pirb liberty``, ``pirb diff``, ``pirb report``, ``pirb bench``,
the other checks, and ``pirb preceding`` on the plan's store) share it for as
long as they read it. A command is refused with a message naming the store, and simulates nothing, when the store
is held in a way that it can't share, so no command reads a store while a run
writes it and no run starts while a command reads it. The operating system
drops the lock when the process ends, so a crashed run never leaves the store
held.

A command that only reads opens the store read-only and changes nothing on
disk, so it also reads a store on a read-only mount. A store without a
write-ahead log (``FILE-wal``), or with an empty one, as SQLite leaves it after a
clean close, is opened as immutable and read from its own file alone. SQLite
otherwise reads a store only where it finds or can make the ``FILE-shm`` and
``FILE-wal`` files. A store whose write-ahead log was left by a writer that did
not close it is read through the log, and it can't be read where ``FILE-shm`` is
missing and can't be made. The store's layout is checked as for a writing open,
and a store file without tables is refused as empty. A table that lacks a column added to layout 2 is read as if the column were
there and empty, which is what a writing open would make of it, and the file
keeps its layout.

Every error that a command meets in the store, such as ``database or disk is
full`` or a column that holds a value of the wrong type, is given with the
store's path, and a stored grid that can't be read is named by its kit, tag,
cell and arc.

.. list-table:: Store tables
   :header-rows: 1
   :widths: 12 20 68

   * - table
     - key
     - contents
   * - ``runs``
     - ``id``
     - ``tag`` (the plan's name), ``plan`` (its path), ``options`` (the option
       sets of its jobs), ``simulator`` (libngspice identity), ``started``,
       ``digest`` (the SHA-256 of the plan's contents, see Commands)
   * - ``grids``
     - kit, tag, cell, arc
     - corner, options and models of the job, ``slews`` and ``loads`` in
       seconds and farads, ``left_out``, the reason a table was left out, and
       ``run``, the run that saved the grid
   * - ``cases``
     - ``key``
     - kit, tag, corner, options, models, cell, arc, edge, slew, load,
       ``status`` (``ok`` or ``failed``), ``error``, ``run``, ``seconds``
   * - ``results``
     - ``key``
     - ``raw``: the crossings, the charge of every source, the static currents
       before and after the edge, the window's start and length, the time the
       output entered its band, the time a preceding edge settled, and the
       number of time points
   * - ``batches``
     - batch key
     - the batch deck and ngspice's output, for ``pirb check unseen``
   * - ``run_limits``
     - ``run``
     - the plan's ``axis_points``, ``load_search_rounds`` and
       ``refine_rounds`` at the run
   * - ``store``
     - none
     - ``id``, the store's identifier, 32 random hexadecimal digits from
       SQLite's ``randomblob`` when the store is made, which written libraries
       name (see Liberty)

A result is served only for a case whose status is ``ok``. Recording a failure
deletes any earlier result under the same key.

Grids and case rows are kept by the job's whole tag, so the grids of ``tt`` and
``tt-older-models`` of one cell stand side by side and neither overwrites the
other. The store's layout is numbered in SQLite's ``user_version``, which is 2
for this layout. A store of the earlier layout, whose grids were keyed by
corner and options, is refused with a message that names the store and says
that it must be made again, because its grid of a cell could stand for more
than one tag. An empty file is made into a new store.

The grids' ``run`` column, the rounds of ``run_limits``, the runs' ``digest``
and the ``store`` table were added to layout 2 after its first stores were
made. A writing open adds any of these columns that a store lacks, empty, and
the table with a new identifier, so the layout number is unchanged and an
earlier pirb can still write the store. A read-only open of a store without the
table reads it as a store without an identifier, from which no library is
written. A run that an earlier
pirb recorded has no digest, and the commands that judge grids refuse its grids
(see Commands).

Case key
--------

The transient key is the SHA-256 over these fields, each labelled and prefixed
with its length, and a case's key is the transient key followed by the case's
edge (``-rise`` or ``-fall``):

* the rendered session deck,
* the option set's ``commands`` and its ``init`` lines,
* the simulator, which is the libngspice file name with the SHA-256 of its
  contents,
* the measurement version, the SHA-256 of ``src/simulation/measure.rs`` up to
  its tests and without its ``use`` lines, taken at build time,
* the digest of every file that ngspice reads for the deck,
* the case line without its keys and edge index, which holds the ``settle``,
  ``before`` and ``alter`` lines, the ``tran`` line, the watch and the required
  crossings.

The files are found by following ``.lib`` and ``.include`` from the deck,
through the model library's section and the netlist. Each file enters the
digest as the SHA-256 of its contents and the section read from it. Paths and
modification times are left out, so a moved but equal model tree keeps its
keys, and an include that can't be resolved fails the setup. The crate's tests
edit a nested model file in a copied model tree and change an option, and each
must change the key.

The ``use`` lines are left out of the measurement version because a module
that moves changes them and nothing that the file computes. They were left out
when the source was moved into its folders, and that move and this change
together changed every key once, so a store made before them is simulated
again in full.

Batch key
---------

The batch key is the SHA-256 of the rendered batch deck, the ``init`` lines, the
``ngspice`` executable on the PATH (file name and SHA-256 of its contents) and
the digest of the files the batch deck reads. The deck carries no energy of the
written library. Its points follow from the written index ranges and its steps
from the written transition tables, so a change that moves only energies reuses
the stored output.

Liberty
=======

``pirb run`` and ``pirb liberty`` write one library per kit and tag that the plan
builds in full, ``OUTPUT/lib/KIT/TAG.lib`` in the plan's output folder (for
example ``build/lib/sky130hd/tt.lib``), with the kit's cell names. A changed
tag without a library of its own (see Diff) writes none, and the libraries of a
baseline that the plan reads from the store are left alone. A library holds:

* a comment naming the Pirb version and the plan, four comment lines of the
  library's identity (below), and the library name ``pirb_KIT_TAG``,
* ``technology (cmos)``, ``delay_model : table_lookup``, the units and the nine
  threshold and derate attributes of the kit's header,
* ``nom_process``, ``nom_temperature`` and ``nom_voltage``, one
  ``operating_conditions`` group named after the corner, and
  ``default_operating_conditions``,
* a ``voltage_map`` for each pg pin, power and nwell pins at the supply and the
  others at 0 V,
* Pirb's templates, ``pirb_delay_RxC`` (``input_net_transition`` by
  ``total_output_net_capacitance``), ``pirb_power_RxC`` and, for hidden power,
  ``pirb_power_R`` (``input_transition_time``), one for each size of table that
  the library holds, a power group with one table among them,
* for each cell, ``area`` from the kit's LEF and ``pg_pin`` groups with
  ``pg_type``, ``voltage_name`` and, on well pins,
  ``physical_connection : device_layer``, and for a sequential cell its ``ff``
  group (see Flip-flop below),
* input pins with ``direction``, ``clock : true`` on a flip-flop's clock,
  ``related_power_pin``, ``related_ground_pin``, ``capacitance`` (the mean of
  rise and fall), ``rise_capacitance``, ``fall_capacitance``,
  ``max_transition`` and their hidden power,
* the output pin with ``direction``, ``function``, the related pins,
  ``max_capacitance``, ``max_transition``, and the timing and internal power of
  each arc.

The library holds no leakage power. It is written to a temporary file in the
same folder and renamed into place, so a tool that reads it meanwhile sees
either the old library or the whole new one.

The identity names the plan, the digest of its contents (see Commands), the
store by the identifier that it was given when it was made (see Store), the
store's path with every symbolic link resolved, and the run:

.. code-block:: text

   /* plan: NAME */
   /* plan contents: sha256 DIGEST */
   /* store: IDENTIFIER */
   /* store path: PATH */
   /* run: RUN */

``pirb run`` names its own run, and ``pirb liberty`` the plan's latest run in
the store. OpenSTA and Yosys read these lines as comments. Every check and
``pirb report`` compare them with the plan and store they read. The path is
given for the reader and is not compared, because a copy of the project and
its store in another folder holds the same results.

Index values are written in the header's ``time_unit`` and
``capacitive_load_unit``, capacitances in ``capacitive_load_unit``, and energies
in the capacitive load unit times the voltage unit squared. With the sky130hd
header (1 pF and 1 V) energies are in pJ.

Each timed arc has one ``timing`` group and one ``internal_power`` group on the
output pin, both with ``related_pin`` and, for a cell with side inputs, ``when``
and ``sdf_cond`` for its side state (``when : "A2&!B1"`` with
``sdf_cond : "A2 == 1'b1 && B1 == 1'b0"``). The timing group holds
``timing_sense``, ``timing_type : combinational``, ``cell_rise``,
``rise_transition``, ``cell_fall`` and ``fall_transition``. The internal power
group holds ``related_pg_pin`` and ``rise_power`` and ``fall_power``, taken from
the input edge that makes the output rise or fall.

Hidden power sits on the input pin, one ``internal_power`` group per side state
with ``when``, ``sdf_cond`` and ``related_pg_pin`` and no ``related_pin``. Its
``rise_power`` and ``fall_power`` belong to the rising and falling input edges
and are indexed by input slew alone.

``max_capacitance`` is the last load index of the cell's timed arcs (the
smallest, should they differ). ``max_transition`` is 1.5 ns on every pin, the
last slew index.

Flip-flop
---------

dfrtp_1 is written with the ``ff`` group that ``cells.toml`` gives it, as
``ff (IQ, IQ_N)`` with ``clocked_on : "CLK"``, ``next_state : "D"`` and
``clear : "!RESET_B"``. CLK carries ``clock : true``, and Q's function is
``"IQ"`` without the parentheses of a combinational function, because Yosys's
``dfflibmap`` matches the output to the state by its text and leaves the
flip-flops unmapped for ``"(IQ)"``. The cell's groups follow from the arcs that
Pirb enumerates from the ``ff`` group:

.. list-table:: Groups of dfrtp_1
   :header-rows: 1
   :widths: 10 26 12 24 28

   * - pin
     - group
     - related pin
     - ``when``
     - tables
   * - CLK
     - ``internal_power``, one per hidden state (six)
     - none
     - D and RESET_B, and Q where a rising CLK could move Q
       (``!D&RESET_B&Q``)
     - ``rise_power`` and ``fall_power``, or ``fall_power`` alone where a
       rising CLK would toggle Q
   * - D
     - ``internal_power``, four
     - none
     - CLK and RESET_B
     - ``rise_power``, ``fall_power``
   * - RESET_B
     - ``internal_power``, four
     - none
     - CLK, D and ``!Q``
     - ``rise_power``, ``fall_power``
   * - Q
     - ``timing``, ``rising_edge``, ``non_unate``
     - CLK
     - none
     - ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition``
   * - Q
     - ``internal_power``
     - CLK
     - none
     - ``rise_power``, ``fall_power``
   * - Q
     - ``timing``, ``clear``, ``positive_unate``
     - RESET_B
     - none
     - ``cell_fall`` and ``fall_transition`` of one state of CLK and D
   * - Q
     - ``internal_power``, one per state of CLK and D (four)
     - RESET_B
     - CLK and D
     - ``fall_power``

A group holds a table for each table edge that its arc has, and no other. A
flip-flop's groups carry no ``sdf_cond``, since its timing groups have no
``when`` and the ``when`` of its power groups may name Q. A table edge that the
arc has but the tables lack stops the library with the cell and the group, for
example ``writing sky130_fd_sc_hd__dfrtp_1: the timing group of Q related to
CLK: cell_fall: CLK:Q:- has no table of that edge``.

The clear timing group has no ``when``, so its delay must be that of the slowest
state of CLK and D at each grid point, within the bound of signoff's arcs check
(5% or 2 ps). The four clear arcs are refined separately and each has its own
grid, so the group takes both tables of one state, chosen as follows. Each
state is judged at its own grid points against the other three, which are
interpolated there from their own tables. At each point the gap to the slowest
of them is divided by the bound at that point (5% of the slower delay or 2 ps,
whichever is larger), and the state whose largest share is least is written. A tie goes to the state that is the slowest at the larger share of its
points, and then to the first in the order of the arcs. A state whose grid does
not reach a point of another fails the library. The least share is chosen,
rather than the state that is the slowest at the most points, because such a
state can trail another by more than the bound where it is not the slowest.

``pirb run`` and ``pirb liberty`` print one line for each clear group written:

.. code-block:: text

   KIT/TAG CELL RESET_B to Q clear: the tables of STATE, the slowest state at N of
   its M grid points and furthest behind OTHER at slew S ps and load L fF, by G ps
   (P%, F of the bound)

The line ends with ``past the bound`` where F exceeds 1, and reads "the slowest
state at each of its M grid points" where no state is ahead.

The writer is tested on hand-made tables of every arc that ``cells.toml`` gives
dfrtp_1, with clear states whose delays cross on four different grids. The
rendered library is read back with liberty-io and its groups, ``when``
conditions, tables, templates, chosen state and one figure of each kind are
compared with the numbers put in. The mapping check's own steps (see Mapping
and SDF) map ``tests/cases/flip_flop_clear.v``, a two-bit register with an
active-low asynchronous clear, to the same library with ``dfflibmap``
(``tests/cases/flip_flop_map.ys``) and time it in OpenSTA. A warning, a
flip-flop left unmapped or a CLK to Q delay more than 0.001 ps from the
bilinear figure worked by hand fails the test.

Diff
====

A diff compares a changed tag with its baseline tag, cell by cell and arc by
arc, on the baseline's grid points. A model drop, a simulator option set and a
corner are all sweep variables, so the changed tag is a job of the same kit and
cell that differs from its baseline in one of them, and a plan names each
changed tag with its baseline in a ``[[pair]]``.

Pairs
-----

Every job of a changed tag is simulated at each stored grid point of its
baseline, on both input edges. Each such case is made by the changed job's own
``Setup::case`` from the baseline's point, with the expected output slew that
the baseline's grid gives. The case therefore has the baseline's step, stop and
preceding edge, and differs from the baseline's case only in what the pair
changes. These cases serve the diff alone and enter no table.

.. list-table:: Changed tags
   :header-rows: 1
   :widths: 22 78

   * - ``library``
     - the changed tag's jobs
   * - true
     - get their own load search and refinement, and the tag writes its own
       library, so that a slower corner or a weaker model set does not take
       the baseline's ``max_capacitance``. The baseline's points are simulated
       as well, after the tag's own grids.
   * - false
     - are simulated at the baseline's points alone, with no load search and no
       refinement, and write no library. CI runs its diff this way.

The baseline of a changed job is the plan's own job of the baseline tag for the
same kit and cell, which the run characterises first. Where the sweep has no
such job, the baseline is read from the store. Its grids are looked up by kit,
baseline tag and cell, and they record the baseline job's corner, option set
and model set, so that the job's cases and their keys can be formed again. The
plan must define that option set. A baseline that is neither in the plan nor in
the store fails the run before any case is simulated. ``plans/diff.toml``
sweeps only its two changed tags, so its baseline ``tt`` is the hd inv_8 job
that ``plans/ci.toml`` builds, read from the store that ``make run`` fills, and
``build/lib/sky130hd/tt.lib`` is neither removed nor written by it.

A changed tag may be the baseline of another pair only if it writes a library,
since a diff-only tag has no grids. A changed tag belongs to one pair, and a
pair whose changed tag is not a tag of the sweep fails the plan.

Figures
-------

The diff is derived from the stored raw results of both tags with the code
that builds the tables (``table::figures`` and ``table::pin_capacitance``),
never from a written library. A point is paired by its arc, edge, slew and load
through the case keys of both jobs.

.. list-table:: Figures of the diff
   :header-rows: 1
   :widths: 25 45 30

   * - figure
     - compared
     - floor
   * - ``rise_power``, ``fall_power``
     - at every grid point of each timed arc (by the output's edge) and each
       hidden-power side state (by the input's edge)
     - 1 fJ
   * - ``cell_rise``, ``cell_fall``
     - at every grid point of each timed arc
     - 2 ps
   * - ``rise_transition``, ``fall_transition``
     - at every grid point of each timed arc
     - 2 ps
   * - ``rise_capacitance``, ``fall_capacitance``
     - once per input, each the median of the pin's lightest-load cases as the
       library gives it
     - 0.1 fF

A change is the changed figure less the baseline figure, divided by the larger
of the baseline's magnitude and the floor. The floors keep figures near zero
from dominating. inv_8's ``cell_fall`` crosses zero inside its grid, and a move
of 0.3 ps on a delay of 0.5 ps is 60 % of itself but 15 % of the 2 ps floor.
The capacitance floor lies far below the input pins of the committed hd sample
(4.7 fF to 19.2 fF), and only keeps a pin without capacitance from dividing by
zero.

For each pair, kit, cell, arc or hidden-power side state and figure, the diff
prints the number of points, the median and the worst change, and the point of
the worst (the input, its edge, the slew and the load). The worst is the change
of largest magnitude, with its sign. Each relative change is followed by the
absolute change (changed less baseline) in brackets, in ps, fJ or fF, and the
median's absolute change is the median of the absolute changes. The printout's
header states both rules. The last line of each pair gives the pair's worst
change.

Failures
--------

The diff fails, and ``pirb run`` or ``pirb diff`` exits non-zero, when:

* a baseline point has no partner in the store (the count and the first ten
  points are printed),
* the store holds no grid of the baseline tag for a cell or arc, or no result
  at one of the baseline's grid points,
* the store is missing, is not a database, has the earlier layout, or holds a
  grid or result that can't be read,
* with ``--fail-above PCT``, the worst change of any figure is larger in
  magnitude than PCT percent (a change equal to the bound passes).

Output
------

The diff of a changed tag in one kit is written as
``OUTPUT/lib/KIT/CHANGED.diff.csv``, beside the libraries of that kit (for
example ``build/lib/sky130hd/tt-older-models.diff.csv``), one line per printed
row. ``pirb run`` removes the file before its first case, with the libraries.

``pirb diff --report FILE`` also writes a short page for the documentation,
which names its command and run. It has one table per pair, with a row for each
kit, cell and figure over the cell's arcs, side states or pins that have the
figure. The row gives their number, the least and greatest of their median
changes, and the worst change with its arc and point. ``doc/older_models.rst``
is such a page.

.. list-table:: Columns of the diff CSV
   :header-rows: 1
   :widths: 30 70

   * - column
     - contents
   * - ``baseline``, ``changed``, ``kit``, ``cell``
     - the pair and the job
   * - ``arc``
     - the arc or side state, or ``pin A`` for a capacitance
   * - ``figure``, ``unit``
     - the figure's Liberty name, and ps, fJ or fF for the absolute columns
   * - ``points``
     - grid points compared, or the cases behind a capacitance's median
   * - ``median_pct``, ``median_abs``, ``worst_pct``, ``worst_abs``
     - the changes
   * - ``input``, ``edge``, ``slew_ps``, ``load_ff``
     - the point of the worst (empty for a capacitance but the input)
   * - ``baseline_at_worst``, ``changed_at_worst``
     - both figures there

The diff in CI
--------------

``plans/diff.toml`` compares hd inv_8 at tt with two diff-only tags:
``tt-gear``, whose option set adds ``option method=gear`` (Gear integration in
place of the trapezoidal rule), and ``tt-older-models``, which reads the older
model set. Its baseline is the hd inv_8 job of ``plans/ci.toml``, so
``make check`` runs it with ``make diff`` after ``make run``. ``--fail-above`` is
left off, because no bound that holds for both tags has been measured. The plan
gives each tag one session (``chunk_seconds`` of 600), so the older models,
which load several times slower than the baseline's, are loaded once per run,
and the two tags run side by side on two workers.

In the CI dry run of dcffee2, ``make diff`` (run 2 of the store, after the CI
plan's run 1) simulated the 240 grid points of inv_8's one table under each
changed tag, 960 cases in 480 transients. It took 272 s on two workers, with
470 s of session time and model loads of 10.5 s (gear) and 38.5 s (older
models).

.. list-table:: Worst change of hd inv_8 per changed tag
   :header-rows: 1
   :widths: 20 20 20 40

   * - tag
     - figure
     - worst change
     - at
   * - ``tt-gear``
     - rise_power
     - −0.47 % (−0.256 fJ)
     - A falling, slew 10 ps, load 62.63 fF
   * - ``tt-older-models``
     - cell_fall
     - −614.6 % (−22.06 ps)
     - A rising, slew 1.5 ns, load 12.52 fF
   * - ``tt-older-models``
     - fall_power
     - +115.4 % (+1.154 fJ)
     - A rising, slew 1.5 ns, load 17.27 fF
   * - ``tt-older-models``
     - rise_power
     - +10.70 % (+7.285 fJ)
     - A falling, slew 1.5 ns, load 0.5 fF

Gear integration moves no figure by more than 0.5 %. The older models move
inv_8's medians by +5.9 % on rise_power, −18.3 % on fall_power, −2.6 % on
cell_rise, −10.7 % on cell_fall, and +5.1 % on both pin capacitances. The worst
relative changes sit where a figure crosses zero, since cell_fall of a slow
input edge into a light load is a few ps either side of zero.

``make release-older`` ran the older model set on the grid points of run 1 of
the release store, as run 2 of that store, and ``doc/older_models.rst`` gives
its diff per cell and figure. Both runs used the build of commit 4359dd0,
whose breakpoints were up to 20 ps apart, and they have not been repeated
with 10 ps. In both kits the older models make every arc
faster, with arc medians of −2.6 % to −17 % on delay and −5 % to −21 % on
output slew. They move the two kits' power differently. In hd the arc medians
of energy lie between −42 % and +20 % and every pin capacitance rises by 4.5 %
to 5.7 %, while in hdll the energy medians lie between −0.5 % and +10.8 % and
the pin capacitances rise by 0.2 % to 1.2 %. The extracted hd inv_8 has
pull-ups of 0.15 µm length and the hdll inv_8 of 0.18 µm. Whether the model
sets differ by length, and so account for this, was not examined. The largest relative change is −909 % on
a21oi_2's cell_fall in hd, a move of −18.2 ps on a delay near zero.

Checks
======

Pirb's checks
-------------

Pirb's checks cover what signoff leaves to the project. Each exits non-zero on a
miss, on a missing or unreadable input, and on a simulation that failed. The
unseen-point check, the two grid-point comparisons and the pin capacitance check
run together in ``pirb check unseen``. Every check reads the plan's store and
passes over the cells left out of their library (see Left-out cells). Before
it judges anything, it refuses grids and libraries that are not those of the
plan and its store, by the rules of Commands.

.. list-table:: Pirb's checks
   :header-rows: 1
   :widths: 16 24 60

   * - check
     - bound
     - how
   * - unseen points
     - \|table − batch\| at most the larger of 5 % of \|batch\| and 1 fJ, on
       each edge's energy
     - Three off-grid (slew, load) points per power table, each on both input
       edges, drawn from a fixed seed and the cell and arc name, evenly on a
       log scale over the middle 90 % of the written index range (load 0.5 fF
       for hidden power), each after the opposite edge. One
       ``ngspice -b`` run of ``decks/batch.sp`` per cell, kit and tag steps
       through every point with ``alter`` in ``.control``, and its ``meas`` and
       ``let`` lines compute the energy. The table figure is bilinear
       interpolation of the written table. A flip-flop has two points per
       table, each on the table's own edges, in a batch deck of its own (see
       The flip-flop's batch).
   * - hidden energy at a grid point
     - the larger of 3 % and 0.3 fJ
     - The middle slew of the cell's first hidden-power table, both edges, in
       the same batch run. For a flip-flop, every power table at its middle
       slew and lightest load.
   * - pin capacitance at a grid point
     - 3 %
     - ``rise_capacitance`` and ``fall_capacitance`` of each input against the
       median, over the side states of the input's timed arcs, of the batch's
       input charge over the supply at each arc's middle slew and lightest load.
       The written figure is a median over side states too, and they differ:
       in the release run's first check, which took the first side state alone,
       xor2_1's B missed by 4.6 % (4.195 fF written against 4.396 fF with A
       low). A flip-flop's figure is the median over all of the pin's groups,
       timed and hidden, sorted by the input's own edge, and the batch takes
       the median over the same groups.
   * - shipped tables
     - median \|error\| of rise plus fall energy at most 35 %
     - Every entry of the written power tables inside the kit table's index
       range, against the kit's table interpolated there. The error is taken
       against the larger of the kit's magnitude and 1 fJ. A flip-flop's
       clocked and clear arcs are compared with the kit's energy of the
       related pin's edge added (see Clock and clear energy against the kit).
       Tables with axes other than slew then load are refused. A CSV of the
       points and a PNG histogram go to ``OUTPUT/reports/``.
   * - timed paths
     - \|OpenSTA − ngspice\| at most 10 % of the ngspice path delay, on each
       input edge
     - A chain built from the library's own cells, with one stage for each
       input and sense of each cell's timed arcs, switched in the first side
       state of that sense with the other inputs tied high or low. The stages
       repeat until there are at least four and an even number of each, so
       that the chain keeps the sense of its input. The input ramps with an
       80 ps slew and the output drives 10 fF. OpenSTA times the chain from
       the written Liberty with the side inputs set by
       ``set_case_analysis``, and ngspice runs ``decks/path.sp`` on the
       cells' netlists at a 1 ps step, with the edges 2 ns plus 0.5 ns per
       stage apart. The output must be within 1 % of its rail before each
       edge and one step (1 ps) before the transient ends.
   * - mapping and SDF
     - no warning or error from Yosys or OpenSTA, every cell mapped to the
       library, every arc annotated from the SDF read back, and one SDF delay
       within 1 fs of OpenSTA's on each edge
     - ``synth/adder.v`` mapped by Yosys to each written library and timed
       by OpenSTA, which writes its SDF and reads it back (see Mapping and
       SDF).

The batch deck builds its input waveforms with code of its own, apart from the
worker's stimulus, so that a fault in one is not copied into the other. Each
edge follows the opposite edge of its input, which starts at 20 ps, by a fixed
gap of 60 ns. The batch integrates from 20 ps before the measured edge to the end
of its ramp plus 50 ns, with a step of the smaller of the ramp and the written
output slew divided by 20, held between 0.5 ps and 10 ps, as both the step and
the maximum step. Its static currents are the mean supply current over the
2 ns before the window up to 2 ps before the edge, and over the last 2 ns of the window. The unseen-point bound is judged as
written, and the worst point is printed as a share of its bound.

A cell of a written library without any internal_power group has no point to
compare with the kit's tables, and it fails the shipped-table check by name.

Clock and clear energy against the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kits book the energy of a clock edge on the clock pin. Their CLK group of
dfrtp_1 has no ``when`` and is counted on every clock edge, and Q's groups
related to CLK leave that energy out. Pirb's Q groups hold the whole energy of
an edge that moves Q, and its hidden CLK groups hold only edges that leave Q
still. The kits book RESET_B's falling edge on RESET_B in the same way.
Compared group to group, the same physics would therefore read high. In the hd
tt tables at 10 ps and 0.5 fF, Q's rise and fall related to CLK sum to 35.2 fJ
and CLK's rise_power is 16.3 fJ. Both of Q's edges follow a rising CLK, so a
Pirb library of the same physics holds 35.2 + 2 × 16.3 = 67.8 fJ there, 93 %
above the kit's Q groups (see the design review, F5).

The check takes the booking from the kit's cell. Each timing group of an
output whose ``timing_type`` is ``rising_edge``, ``falling_edge``, ``clear``
or ``preset`` marks its related pin as booked, together with the edge of that
pin which moves the output. That edge is the rising one for ``rising_edge``
and the falling one for ``falling_edge``. A clear moves the output low and a
preset high, and ``timing_sense`` gives the pin's edge from that
(``positive_unate`` the same edge, ``negative_unate`` the opposite). dfrtp_1's
CLK is thus booked on its rising edge and RESET_B on its falling edge.
Combinational arcs book nothing apart, so the combinational cells are compared
group to group exactly as before.

.. list-table:: Groups of a booked pin and what they are compared with
   :header-rows: 1
   :widths: 40 60

   * - Pirb's group
     - kit energy at the same slew (and load)
   * - output related to a booked pin (Q related to CLK, rise and fall)
     - the kit's output group on the same edge, plus the booked pin's own
       group on the booked edge (CLK's rise_power on both of Q's edges, since
       both follow a rising CLK)
   * - output related to a booked pin, one edge (Q related to RESET_B in each
       state of CLK and D, fall_power only)
     - the kit's Q fall_power related to RESET_B, plus RESET_B's fall_power
   * - hidden group of a booked pin, with its ``when`` (CLK, RESET_B)
     - the pin's own kit group, on the edges that Pirb's group holds
   * - any other group (D, every combinational cell)
     - the kit's group as for a combinational cell, both edges required

For the output, the kit's group with the same ``when`` is taken, else the one
without a ``when``, else the only conditional group that holds a table for
the edge. The hdll kit needs the last rule, because it splits Q's groups
related to CLK by state (``(D&RESET_B)`` with the rise table and
``(!D&RESET_B)`` with the fall table, each holding a scalar 0 for the other
edge). A table of Liberty's ``scalar`` template has no index and is never
compared. A hidden CLK group holds no rise_power in the states where a rising
CLK moves Q (``!D&RESET_B&Q`` and ``D&RESET_B&!Q``), so it is compared on the
fall edge alone against the kit's CLK fall_power. A group of one edge adds
that edge alone to rise plus fall and no point to the other edge's median.

Both kits set ``switching_power_split_model``, which moves half of the load's
CV\ :sup:`2` from an output's fall_power to its rise_power. Rise plus fall undoes
that, but Q's groups related to RESET_B hold the fall alone, so the check puts
the half back on them: ``0.5 * C * nom_voltage^2`` at the point's load is added
to the kit's fall (taken from a kit's rise). At 175 fF that is 283 fJ, and
without it the hd kit's clear read from 16 fJ at 0.5 fF to -260 fJ at 175 fF.
A kit that sets the attribute without a ``nom_voltage``, or to a value other than
true or false, fails the check.

The points CSV has two columns for this. ``kit_booked_j`` holds the booked
pin's energy, which is already inside ``kit_rise_j`` and ``kit_fall_j``, and
``edges`` reads ``rise and fall``, ``fall only`` or ``rise only``. The check
prints each booked arc and each group of one edge. It fails, naming the
group, when the booked pin has no kit group, more than one, or one with a
``when``, when that group lacks a table for the booked edge, when a clear or
preset arc has another sense, when both edges of a pin move the output, and
when a group of a pin that is not booked holds one edge.

The rule is tested on a small flip-flop of its own (``tests/cases/flop_*.lib``,
pins CK, D and RN), booked the kit's way, split by state as in hdll, and
Pirb's way with the same edge energies. The two bookings agree to within
1e-9 % at every point, and one moved entry of each kind of group gives the
hand-calculated error. A Pirb-style dfrtp_1 with tables of its own is also
compared with each kit's tt Liberty at 10 ps and 0.5 fF.

The flip-flop's batch
---------------------

A flip-flop's points run from ``decks/clocked_batch.sp``, which holds the same
kit facts, supplies, load and sense source as ``decks/batch.sp``. Every point
sets its state with a sequence written in the batch's own code, apart from the
worker's. The clear is asserted and the clock low at the start, with D at Q's
wanted level. The clear is released, a clock rise sets Q from D, and D, the
clear and then the clock move to their levels, so that D moves while the clock
is high. The measured pin's opposite edge comes last, except for the clear's
release, which must come before the clock rise, and a clock rise that D must
follow. A measured pin that has not moved by then pulses. The opposite edge is
kept last because a floating stack node of dfrtp_1 keeps the level that the
last edge left it at: released after the clock has fallen with the clear
asserted, RESET_B took 0.9 fJ more in ``!CLK&D&!Q`` than after its own fall.

.. list-table:: Flip-flop batch points
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - preset edges
     - 50 ps slew, the first at 1 ns, each 2 ns after the one before ends; the
       measured pin's opposite edge at the point's slew
   * - measured edge
     - 30 ns after the last preset edge
   * - window
     - from 20 ps before the measured edge to 30 ns after its ramp
   * - step
     - 10 ps, as both the step and the maximum step
   * - transients
     - one per table edge, and one for both edges of a hidden group whose fall
       follows its rise in the same state: 20 for dfrtp_1's 32 table edges
   * - points
     - two off-grid draws per table, and every table at its middle slew and
       lightest load

Each point reads Q and every input 20 ps before each measured edge, and the
check fails, naming the state it found, when a level is more than 10 % of the
supply from the rail that the point was built for. The library must hold an
internal_power group for every arc with exactly the table edges the arc has:
a hidden group on its input with the arc's ``when``, the clock arc's group on
Q related to CLK without ``when``, and one group per clear arc on Q related to
RESET_B with its ``when``. A missing group or table fails the check by name,
and so does a table for an edge that the arc does not have. The rise and fall
tables of a hidden group share their slews. The batch reads no timing group.

The settle time and window come from the supply's tails. The longest follows
a clock edge that raises Q, still 1.5 nA at 30 ns, yet its energy over 30 ns
is within 0.16 fJ of its energy over 300 ns in both kits, at 10 ps and 1.5 ns
slews and loads up to 250 fF. A settle time of 100 ns instead of 30 ns moved
no figure of the hd batch by more than 0.04 fJ. A 10 ps step moves the energy
at a 10 ps slew by at most 0.2 % from a 1 ps step, and a 20 ps step by up to
6 %. The hd batch of dfrtp_1, 60 transients on the test library
``tests/cases/unseen_dfrtp_1.lib``, took 173 s on the shared development
machine, inside the 5-minute budget of one batch run, and its worst unseen
point was 0.18 of its bound. A third draw would add about 60 s.

Left-out cells
--------------

A cell whose stored grid carries a left-out reason for any of its arcs is not
in its library. ``pirb check``, ``pirb report`` and ``pirb preceding`` read those
reasons from the plan's store, print each with its measured error, and pass over
the cell. The cell must stand in the plan's pending file (the plan key ``pending``, by default
``signoff/pending``), which is read as one row per line, a key and its reason,
with blank lines and ``#`` comments passed over. A row names the cell when its
key is ``pirb:left_out:KIT/TAG/CELL`` or ``pirb:left_out:KIT/TAG/CELL/ARC``
with ARC one of the cell's arcs as the store names them (a row of one arc), for
example ``pirb:left_out:sky130hd/tt/buf_1`` or
``pirb:left_out:sky130hdll/tt/nand2_1/A:Y:B.1``. A key that holds ``*`` names
no cell. A check, the report or ``pirb preceding`` fails on a left-out cell that no row names, on a
pending file that is missing or has a key without a reason, and on a cell of
the plan with no stored grid for one of its arcs, since whether it was left out
is then not known. A check or ``pirb preceding`` also fails when every cell of the plan is left out,
because it then judged nothing. A kit and tag whose every cell is left out has
no library, and the checks pass over it with a printed line.

A ``pirb:left_out:`` row without ``*`` that names no cell of the plan's
libraries, or an arc that its cell does not have, fails the check or report by
itself, and the message names the row. A mistyped row therefore never excuses
a cell, and a pending file holds the rows of one plan. Two plans that leave out
different cells name their own files with ``pending``. A cell that the store
leaves out must also be absent from the library on disk, and a library that
holds it fails the check or report with the cell, the store and the library.

The test plan ``tests/cases/left_out/plan.toml`` leaves the hdll nand2_1 out by
a cap of 7 points per axis, the first grid's count, so that no interval can be
split, and keeps buf_1. Its checks and report pass with a pending file that
names nand2_1 by one of its arcs and fail with one that holds only a wildcard
and the rows of other cells, kits and tags, and with one that names nand2_1 by
an arc that it does not have.

Mapping and SDF
---------------

``pirb check mapping PLAN`` maps a small design of its own to every library
that the plan writes. The design is a 4-bit adder in plain Verilog,
``synth/adder.v`` (module ``adder``), with no flip-flop.

.. list-table:: Ports of ``adder``
   :header-rows: 1
   :widths: 30 30 40

   * - port
     - direction
     - width
   * - ``a``, ``b``
     - input
     - 4
   * - ``carry_in``
     - input
     - 1
   * - ``sum``
     - output
     - 4
   * - ``carry_out``
     - output
     - 1

For each library the check renders ``synth/map.ys`` into
``build/runs/mapping/KIT-TAG/`` and runs Yosys there. The script reads the
Liberty with ``read_liberty -lib``, runs ``synth -flatten``, maps the result
with ``abc -liberty``, removes unused wires, runs ``check -assert``, prints
``stat -liberty`` and writes ``adder.v``. Yosys keeps an on-disk SCL form of
each Liberty file under its path and modification time, and a library
rewritten within the same second was mapped to its old cells, so the script
turns that cache off with ``libcache -scl -disable``. Yosys runs with
``TMPDIR=/tmp`` and ``TERM=dumb``, because ABC can hang when the temporary
folder's path is long or TERM is unset.

The mapping fails on a non-zero exit, which is reported with Yosys's ERROR
line and ABC's own lines from standard error, on any ``Warning:``, ABC error
or ABC warning in the log (except ABC's note that the network is
combinational, which it prints for every design without registers), on a log
that does not reach the end of its script, and on any line of the last
statistics table that does not parse. The counts are taken from that table.
The cells must add up to the total, and a cell that is internal to Yosys
(``$_NAND_``, ``$_XOR_`` and so on) or not in the library fails the check.
The check prints the count of each cell.

ABC needs a two-input NAND, and its ``read_lib`` refuses a library whose cells
have fewer than three distinct functions, printing "Library with only 2 cell
classes cannot be used." An inverter and a NAND2 alone therefore cannot map
the design, and neither can inv_8 and a21oi_2. With exactly the three
functions of inv_8, a21oi_2 and nand2_1, the ABC of Yosys 0.69 stops with a
segmentation fault, which Yosys reports as "ABC failed with status B". It does
so on the kit's own hdll Liberty cut down to those three cells as well as on
Pirb's, and maps once buf_1 is added. The CI sample therefore holds nand2_1
and buf_1 in both kits. A library that cannot map fails the check with these
messages.

OpenSTA then runs ``sta/link.tcl`` on the same Liberty and the mapped netlist.
It links ``adder``, sets an 80 ps transition on every input and 10 fF on every
output, and prints the start, end and arrival of the worst path. It takes the
stage of that path nearest the output whose input has exactly one timing group
to the output, so that the SDF holds a single IOPATH for the arc whatever its
``sdf_cond``, and prints OpenSTA's rise and fall delay of that arc in ps with
six decimals. It writes ``adder.sdf`` with ``write_sdf -digits 6``, reads it
back with ``read_sdf``, prints the arc's delays again and prints
``report_annotated_delay``. Every line of OpenSTA's output is read, and a line
that the script does not print, a warning or error among them, fails the
check, as does a missing figure or an arc of any kind that the SDF left
unannotated.

The check reads the SDF itself, finds the instance's one IOPATH between the two
pins, and takes its max rise and fall delays in the SDF's timescale. Each must
lie within 1 fs of OpenSTA's figure before the SDF was read back and of the
figure after. Both come from one table at one slew and load, so they differ
only by the SDF's rounding to six decimals of 1 ns, which is at most 0.5 fs.
A swapped rise and fall or a delay off by a factor of 2 moves the figure of a
characterised cell by picoseconds.

The check was run on the two libraries that ``plans/ci.toml`` writes at commit
5dd222c, and both fail in ABC's ``read_lib``: the hd library (inv_8) has one
function and the hdll library (inv_8 and a21oi_2) has two. It was also run on
an hd library of inv_8, nand2_1 and buf_1 written by a plan outside the
repository, which maps. Since nand2_1 and buf_1 joined the CI sample, each CI
dry run maps both of its libraries, and ``make release`` maps both release
libraries (see Figures of the CI sample and Figures of the release run).

Tests of the mapping
~~~~~~~~~~~~~~~~~~~~

The parsers are tested on case logs under ``tests/cases/`` that were cut from
the check's own run files: a clean Yosys and OpenSTA log, each with a
warning, each with internal cells left unmapped, and a garbled one of each.
The SDF reader is tested on ``tests/cases/mapping_small.sdf``, whose arcs were
taken from an SDF of the adder that OpenSTA wrote, and the comparison on one of
them at 1 fs either side of the bound, with rise and fall swapped and with a
factor of 2. Two runs of the whole check use hand-written libraries with
constant tables.
``mapping_nand2_inv_buf.lib`` (inv_8, buf_1 and nand2_1) maps, and the
compared arc's SDF and OpenSTA delays equal its table values.
``mapping_nand2_inv.lib`` (inv_8 and nand2_1) fails with ABC's message. A
third run writes ``mapping_nand2_inv_buf.lib`` again at the same path and
modification time with nand2_1 renamed, and the mapping must use the new name.

Figures per cell
----------------

The unseen-point and shipped-table checks also leave one figure per cell in
``OUTPUT/reports/`` for the release report. ``pirb check unseen`` writes
``unseen_KIT_TAG.csv`` and ``pirb check shipped`` writes
``shipped_KIT_TAG_cells.csv`` for each library of the plan. Each check removes
its files of the plan's libraries before it starts, so a check that stops
leaves none. A cell whose batch run fails, or that is left out, gets no row. A
miss still writes the file, since the report is meant to show it.

.. list-table:: Columns of the per-cell files
   :header-rows: 1
   :widths: 30 70

   * - column
     - contents
   * - ``cell``
     - the full cell name, for example ``sky130_fd_sc_hd__inv_8``
   * - ``worst_share`` (unseen)
     - the cell's worst off-grid energy error as a share of its bound, so a
       value above 1 is a miss
   * - ``point`` (unseen)
     - the table, edge, slew and load of that point, with both energies
   * - ``points``, ``sum_median_pct``, ``rise_median_pct``,
       ``fall_median_pct`` (shipped)
     - the cell's compared points and median \|error\| of rise plus fall,
       rise and fall energy against the kit's tables, in percent
   * - ``library``, ``library_sha256``
     - the library judged and the SHA-256 of its contents, so that a file left
       by an earlier library is told apart

Figures of the CI sample
------------------------

The figures below were printed by the CI dry run of commit a0230b4: ``.ci/run``
in a fresh clone with an empty HOME, on two cores, whose characterisation was
run 1 of its store. The characterisation took 35.6 minutes.

.. list-table:: Kit medians of the CI sample
   :header-rows: 1
   :widths: 16 44 20 20

   * - kit
     - signoff ``reference`` (delay and slew against the kit's tables)
     - own shipped-energy median
     - points of the shipped check
   * - sky130hd
     - 7.11 % over 2692 entries, extracted netlists, bound 10 %
     - 11.27 %
     - 953
   * - sky130hdll
     - 7.49 % over 2244 entries for the extracted inv_8, nand2_1 and buf_1,
       bound 10 %, and 15.89 % over 2428 entries for a21oi_2, bound 25 %
     - 8.07 %
     - 1231

signoff judges a cell simulated from a netlist named with ``netlist =`` as a
plain netlist, with no parasitics, and gives it the bound of plain netlists,
25 %. It therefore splits the hdll reference into ``tt/plain`` (a21oi_2, from
the kit's CDL) and ``tt/extracted`` (the other cells), each with its own
figure. The plain a21oi_2 lies further from the kit's tables than the extracted
cells, since the kit characterised its layout with parasitics.

.. list-table:: Own shipped-energy median per cell, rise plus fall
   :header-rows: 1
   :widths: 30 20 25 25

   * - cell
     - points (hd, hdll)
     - sky130hd
     - sky130hdll
   * - inv_8
     - 225, 210
     - 6.01 %
     - 5.27 %
   * - a21oi_2
     - none, 656
     - not in the CI sample
     - 7.55 %
   * - nand2_1
     - 326, 302
     - 20.35 %
     - 15.81 %
   * - buf_1
     - 72, 63
     - 8.26 %
     - 7.20 %
   * - dfrtp_1
     - 330, none
     - 27.69 %
     - not in the CI sample

The worst unseen point was 0.18 of its bound (dfrtp_1's hidden CLK group when
D&RESET_B&Q, rise_power at slew 49.0 ps). The timed paths chain each library's
cells as the timed-path check builds them, eight stages in hd and fourteen in
hdll, and OpenSTA was within +1.61 % (rising input) and −1.28 % (falling) of
ngspice in hd and +0.16 % and +2.30 % in hdll. The adder mapped to 20 inv_8 and
28 nand2_1 in hd and to 3 a21oi_2, 20 inv_8 and 27 nand2_1 in hdll, and each
SDF delay lay within 0.43 fs of OpenSTA's figure.

Shipped tables before and after the preceding edge
--------------------------------------------------

Hidden-power edges started from an operating point until they were made to
follow the opposite edge of their input. The shipped-table check was run on the
library of ``plans/ci.toml`` from each method, each time as run 1 of a fresh
store made by ``make run JOBS=3`` in a clean clone (commit 93551b4 before and
14b9b86 after), followed by ``pirb check shipped plans/ci.toml``. The figures
below are what the check printed. The check of 93551b4 prints no bands, so the
earlier library's bands and largest error were printed by the later check on
the same library file. Timed arcs did not change, so every moved
point is hidden power.

.. list-table:: Rise plus fall energy against the kit's tt tables, 1084 points
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - from the operating point
     - after the opposite edge
   * - median \|error\|, all points
     - 16.40 %
     - 16.19 %
   * - median, inv_8 and a21oi_2
     - 6.01 % and 19.49 %
     - 6.01 % and 19.14 %
   * - points up to −100 % / −100 to −50 % / −50 to −25 %
     - 0 / 14 / 299
     - 0 / 23 / 303
   * - points −25 to −10 % / −10 to 10 % / 10 to 25 %
     - 106 / 455 / 178
     - 107 / 461 / 172
   * - points 25 to 50 % / 50 to 100 % / above 100 %
     - 20 / 5 / 7
     - 15 / 3 / 0
   * - largest error
     - +456.2 %, B1 when A1&A2 (4.912 fJ against 0.350 fJ)
     - −99.9 %, A1 when !A2&B1 (0.001 fJ against 2.013 fJ)

By side state, the median signed error of B1 when A1&A2 moved from +454 % to
−40 %, and that of A2 when A1&B1 from +35 % to +3 %. A1 when !A2&!B1 moved
from +19 % to −99 %, and A1 when A2&B1 from −84 % to −99.5 %. In those states
the rise and fall energies after the opposite edge cancel to within a few
hundredths of a fJ, while the kit's tables hold about 1.8 fJ for the pair. The
histograms are ``shipped_sky130hd_tt.png`` of each run's ``build/reports/``.

signoff's part
--------------

``signoff run signoff/hd.toml`` judges the written library as kind ``models``.
Its ``liberty`` check reads the library in OpenSTA and Yosys and compares it
with the other views, ``logic`` checks that the cell's transistors do what the
function says, ``arcs`` compares tables, pin capacitance and rise plus fall
energy with fresh ngspice runs, ``reference`` compares the delay and slew
medians with the kit's tables, ``rebuilt`` compares the committed
``lib/sky130hd/tt.lib`` with the one just written, and ``faults`` plants each
listed fault in a copy of the project. ``signoff help models`` gives the
bounds. Only a last line of SIGNOFF PASS signs the library off.

``signoff/hdll.toml`` judges ``build/lib/sky130hdll/tt.lib`` in the same way,
with its own locked limits and ``lib/sky130hdll/tt.lib`` as the committed
sample. Its a21oi_2 entry names the converted netlist (see Plain cells), and
the faults are listed in ``signoff/hd.toml`` alone, because the code they patch
serves both kits.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` whose first lines say it is a
deliberate test bug. signoff applies it in a copy of the project and its build
folder, store included, and runs the fault's build. For the faults of the table
builder and the writer the build is ``make liberty``, so the crate is rebuilt
and the Liberty is written again from the stored results. The copy's store
keeps the identifier of the store it was copied from, so the libraries in the
copy pass the identity check of the copy's checks, whether written again or
not. The cache key fault
changes every key, so no stored result matches in its copy and ``make liberty``
would stop on a missing result, which signoff counts as a crash. Its build is
``make build``, and its command runs the one test that catches it.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 25 35 40

   * - fault
     - planted in
     - caught by
   * - ``swapped_rise_fall``
     - the table builder, which swaps ``rise_power`` and ``fall_power``
     - ``make check-unseen``, which must print MISS
   * - ``energy_times_1000``
     - the Liberty writer's energy unit, which writes energies 1000 times too
       large
     - signoff's ``arcs`` check
   * - ``load_charge_kept``
     - the table builder's energy formula, which keeps the load's charge
     - ``make check-unseen``, which must print MISS
   * - ``cache_ignores_options``
     - the case key, which leaves out the option set's commands
     - the test ``one_case_under_two_option_sets_simulates_twice``, which runs
       one inv_8 case under ``plans/ci.toml``'s default option set and again
       with ``option method=gear`` added, and must count two simulations. It
       must print "was served from the store"

Release run
===========

Plan and configurations
-----------------------

``plans/release.toml`` characterises every built cell of both kits at tt:
inv_8, a21oi_2, nand4_1, mux2i_1, xor2_1, nand2_1, buf_1 and dfrtp_1. The plan
has the limits of ``plans/ci.toml`` without its cap on dfrtp_1's grid, so the
release refines the flip-flop's tables as it does the others, and the output folder
``build/release``, so its libraries are ``build/release/lib/sky130hd/tt.lib``
and ``build/release/lib/sky130hdll/tt.lib``. They are bulk results and are not
committed. The CI sample's libraries stay in ``build/lib`` and under ``lib/``,
where signoff's ``rebuilt`` check compares them.

``signoff/hd-release.toml`` and ``signoff/hdll-release.toml`` include the
locked limits file of their kit and judge that kit's release library with every
cell of the plan and ``parasitics = "c"``. The a21oi_2 entry of the hdll
configuration names the converted netlist, as in ``signoff/hdll.toml``. They
have no ``[[rebuilt]]`` entry, since no release library is committed, and no
``[[fault]]`` entry, since ``signoff/hd.toml`` plants the faults in the same
code.

signoff simulates a cell with ``parasitics = "c"`` from the netlist that
``signoff extract`` writes, so ``make extract-release`` extracts the release
cells of both kits. The hdll a21oi_2 is left out of its list, since signoff
refuses that layout and the cell is read from the kit's CDL. signoff 1.6c
extracted the other thirteen cells.

make release
------------

``make release`` builds the crate and extracts the release cells, and then
runs these steps:

.. list-table:: Steps of make release
   :header-rows: 1
   :widths: 8 52 40

   * - step
     - command
     - on a failure
   * - 1
     - ``pirb run plans/release.toml --jobs $(JOBS)``
     - the target stops, since a failed run leaves no library
   * - 2
     - ``pirb check unseen``, ``shipped``, ``paths`` and ``mapping`` on the
       release plan
     - the next steps still run
   * - 3
     - ``signoff run`` of ``signoff/hd-release.toml`` and
       ``signoff/hdll-release.toml``, into ``build/signoff/hd-release/`` and
       ``build/signoff/hdll-release/``
     - the next step still runs
   * - 4
     - ``pirb report plans/release.toml --signoff build/signoff/hd-release
       --signoff build/signoff/hdll-release --report doc/release.rst``
     - the target fails

The target exits non-zero when any step failed. A check's miss and a signoff
verdict other than PASS appear in the report, while a step that left no file
makes the report fail with that file's name.

Figures of the release run
--------------------------

``doc/release.rst`` gives, per kit and cell, the cases, CPU time, worst unseen
share, signoff verdict, reference median and energy median of run 1 of the
release store, started 2026-12-20 13:56 UTC with the build of commit dcffee2.
The run simulated 30462 cases in 2039 s on 4 workers, on cores shared with
other runs, and left no table out. Its cases took 2.0 CPU hours and its 19
model loads another 2.6 CPU minutes.
The figures below come from the checks and signoff runs of ``make release``
that followed it on the same store.

.. list-table:: Release libraries
   :header-rows: 1
   :widths: 36 32 32

   * - figure
     - sky130hd
     - sky130hdll
   * - signoff
     - OPEN, on the arcs rows of a21oi_2 B1 and nand4_1 A alone
     - PASS
   * - reference median (signoff)
     - 7.46 %
     - 7.15 % extracted, 15.89 % plain
   * - energy median against the kit (points)
     - 13.96 % (3201)
     - 14.85 % (2856)
   * - worst unseen share
     - 0.50 (nand4_1)
     - 0.50 (nand4_1)
   * - timed path, rising and falling input
     - +0.19 %, +0.61 %
     - +0.02 %, +0.24 %
   * - adder mapped to
     - 12 nand2_1, 8 xor2_1
     - 12 nand2_1, 8 xor2_1
   * - largest SDF gap
     - 0.32 fs
     - 0.15 fs

The open rows of hd-release are hidden-power sums that signoff takes from an
operating point, where a node that the held output leaves floating sits at a
leakage-set level. Pirb takes each edge after the opposite edge, and its
unseen-point batch follows the same sequence. Both rows stand in
``signoff/pending`` with the two figures. Each timed path chains 38 stages
through all seven cells, with both senses of xor2_1. The worst unseen point
is hdll nand4_1's hidden B fall with A high and C and D low, 4.41 fJ in the
table against 4.91 fJ in the batch.

Release report
--------------

``pirb report`` writes a page of the plan's latest run, which is the run with
the highest number whose tag is the plan's name in the plan's store. Its first
paragraph says that the page is generated, by which command, and which run it
reads, with the run's number, plan, start time in UTC and libngspice identity.
A run takes from the store every case that an earlier run simulated, so each
cell's cases are counted in the run of the plan that last simulated one of them,
which the cells table gives. The release that added dfrtp_1 simulated it in run
3 and took the other cells from run 1. It has one row per kit and cell of the
plan and one row per library. A cell
left out of its library has no row and is listed below the cells table with its
reason and the key of the pending row that names it, and a kit and tag whose
every cell is left out has no library row (see Left-out cells).

.. list-table:: Columns of the cells table
   :header-rows: 1
   :widths: 25 75

   * - column
     - contents
   * - run
     - the latest run of the plan that simulated a case of the kit, tag and
       cell
   * - cases, failed
     - cases of that run for the kit, tag and cell whose status is ``ok``, and
       those whose status is ``failed``
   * - CPU (min)
     - the sum of the ``seconds`` of those cases, as the workers timed them.
       Model loads of the runs of the table are given once below it
   * - worst unseen share
     - ``worst_share`` from ``unseen_KIT_TAG.csv``
   * - signoff
     - the worst state of the items of signoff's ``report.json`` whose name
       starts with the cell's full name and a slash: fail when one failed or
       erred without a pending row, open when one stands under a pending row,
       and pass otherwise, followed by the checks of those items. A check that
       could not run gives an item named ``run``, which counts against every
       cell
   * - reference median
     - the median, over the cell's rows of signoff's
       ``models/reference.CORNER.csv`` whose ``table`` is ``cell_rise``,
       ``cell_fall``, ``rise_transition`` or ``fall_transition``, of
       \|own_ps − kit_ps\| / max(\|kit_ps\|, 0.001 ps), in percent, with the
       number of rows
   * - energy median
     - ``sum_median_pct`` from ``shipped_KIT_TAG_cells.csv``

The reference median follows signoff's error, which divides by the larger of
the kit's magnitude and 1e-15 s, but it is taken from the CSV's values, which
signoff rounds to six significant digits. signoff's bound of 10 % (25 % for a
plain netlist) applies to the median over the library, which the libraries
table gives from signoff's figures, together with the configuration's name and
verdict. Items of ``report.json`` that name no cell of the library, such as the
reference median or a pending row, are listed below it when they did not pass.
Items that name a left-out cell are not listed.

The signoff folder of a library is the one whose ``report.json`` lists the
library's path under ``inputs``. Its SHA-256 there must be that of the library
as it stands, and so must the ``library_sha256`` of the rows read from the
per-cell files.

The report fails, and writes no page, when:

* the store, a run of the plan or a library of the plan is missing,
* none of the signoff folders given judged a library, more than one did, or
  the one that did judged other contents,
* a file is missing or empty, a line is not CSV or is of another width than the
  header, a column is missing, a number is not finite or is below zero, a
  digest is not SHA-256, or a cell has two rows,
* ``report.json`` is not JSON, lacks its name, verdict, checks, items,
  figures or inputs, or gives a verdict that signoff does not give,
* a cell of the plan has no row in a per-cell file or in the reference CSV,
  no case in the run, or no item in ``report.json``, or a case of the run was
  not timed,
* a cell is left out of its library and no row of the plan's pending file
  names it, a row names no cell or arc of the plan's libraries, or the
  pending file cannot be read,
* the store's grids or the plan's libraries are refused by the rules of
  Commands, or a library holds a cell that the store leaves out.

Commands
========

.. list-table:: pirb subcommands
   :header-rows: 1
   :widths: 40 60

   * - command
     - action
   * - ``pirb run PLAN [--jobs N] [--store FILE]``
     - characterises the plan's cells and writes their Liberty. It exits
       non-zero if any case fails or a library would hold no cell, and prints
       the cells left out. Before the first case it reads every input (see
       below) and removes every library and diff that it will write. When the
       plan names pairs, it simulates the baseline's points of each changed tag
       and ends with the diff
   * - ``pirb diff PLAN [--fail-above PCT] [--store FILE] [--report FILE]``
     - prints the diff of each pair of the plan from the stored results and
       writes its CSV, and with ``--report`` its page, simulating nothing. It exits non-zero on a failure of
       the diff and, with ``--fail-above``, when a worst change is larger than
       PCT percent (see Diff)
   * - ``pirb liberty PLAN [--store FILE]``
     - writes the plan's Liberty again from the stored grids and results,
       simulating nothing. A store that can't be opened or read leaves the old
       libraries as they are. Once the store has been read, a failure removes
       them, so a store that lacks the plan's grids, results or run leaves no
       library behind. It refuses grids that the plan as it stands did not
       make (see below)
   * - ``pirb check unseen PLAN``
     - off-grid energies, hidden energy and pin capacitance against batch runs
   * - ``pirb check shipped PLAN``
     - rise plus fall energy against the kit's tables
   * - ``pirb check paths PLAN``
     - chain delays in OpenSTA against ngspice
   * - ``pirb check mapping PLAN``
     - maps ``synth/adder.v`` to each written library with Yosys, prints the
       cell counts, times the netlist in OpenSTA and compares one delay of
       the SDF it writes and reads back (see Mapping and SDF)
   * - ``pirb cells [FILE]``
     - prints the arcs and hidden-power edges of ``cells.toml``
   * - ``pirb kits [--cells FILE] [--kits FOLDER] [--report FILE]``
     - looks up each cell in every kit's netlists, Liberty files and LEF,
       prints the table and writes it as a page with ``--report``. It exits
       non-zero when a cell is missing from any file (see Cells in the kits)
   * - ``pirb report PLAN --signoff FOLDER [--signoff FOLDER ...] --report FILE [--store FILE]``
     - writes the page of the plan's latest run (see Release report). It
       exits non-zero, writing nothing, on a missing or garbled input
   * - ``pirb bench PLAN --report FILE [--store FILE] [--folder DIR] [--step FILE ...]``
     - times a fixed sample of the plan's cases in sessions and as separate
       ``ngspice -b`` runs, compares the chosen steps with a 1 ps step (see Step
       and stop), estimates the plan's CPU time from its last run, counts the
       transients of its flip-flops there, and writes the report. It exits
       non-zero when the per-case overhead reaches 20 % of the transient, a
       step difference passes its bound, or the plan's flip-flops pass their
       budget of transients (see Cost of the CI plan)
   * - ``pirb preceding PLAN --report FILE [--jobs N] [--store FILE]``
     - simulates every grid point of every timed arc of the combinational cells
       of the plan's libraries again from the operating point, into
       ``preceding.sqlite`` beside the store, and writes the largest
       differences per cell against the stored results after the opposite edge
       (see Input ramp). The page lists the flip-flops, which it passes over
       with the reason. It refuses a page that cannot be written before it
       simulates anything, and grids made by a run of another plan or under
       other limits. It exits non-zero when a point fails, after listing it on
       the page with its error
   * - ``pirb worker --folder DIR``
     - one ngspice session, cases on stdin (hidden, started by ``pirb run``)

``--store`` defaults to ``pirb.sqlite`` in the plan's output folder, which the
checks always use. The command line that the diff page and the bench report
quote names ``--store`` only for a store other than that default. The checks judge the libraries of the tags that a plan
builds in full, and fail on a plan that builds none. Only ``pirb run`` makes a
store that is not there, apart from the bench's own store in its folder. The
other commands refuse a missing store with a message naming its path, and
create neither the file nor its folder.

Because one store can hold the runs of several plans (``plans/diff.toml``
reads the grids of ``plans/ci.toml`` from ``build/pirb.sqlite``), and a plan
can be edited under the same name, ``pirb liberty``, ``pirb preceding``, every
check and ``pirb report`` judge each grid of the plan's libraries by the run that saved
it. That run must carry the plan's name, its ``axis_points``, its rounds where
the run recorded them, and the digest of the plan's contents. The digest is the
SHA-256 of a canonical form of the plan's jobs (kit, corner, option set, model
set, cell, tag and whether the job builds a library), its limits, the ``init``
and ``commands`` of the option sets that its jobs use, and the model file that
the kit file gives each model set they use. The plan's name, path, output
folder and pending file are not part of it. A run that an earlier pirb recorded
has no digest, and its grids are refused, since whether it ran the plan as it
stands is not known. ``pirb run`` then characterises the plan again and takes
every case whose key is unchanged from the store. A grid saved by an earlier
pirb names no run. It is then judged by the run of each stored case that its
table reads, and a case without a run fails the command. The message names the
plan with its path, points per axis and digest, the store, and each run at
fault with its plan, limits and digest. Every grid is judged before any result
is read. A grid or result that the store lacks is named with the store and the
plan, and with a note when the plan's latest run in the store ran other
contents.

A written library names the plan, the digest of its contents, the store and
the run (see Liberty). ``pirb liberty`` names the plan's latest run in the
store, which must carry the plan's digest. Every check and ``pirb report``
refuse a library whose plan, digest, store or run differs from those they read,
the run being the plan's latest in the store, and a library without these
lines, which an earlier pirb wrote. The message gives both sides and the parts
that differ, and ``pirb liberty`` writes the library again. The store is
compared by its identifier, which a copy of the store keeps, so a copy of the
project and its store in another folder runs its checks on the libraries it
holds. A copy that then goes its own way keeps the identifier too, and only its
run numbers and grids tell it apart.

``pirb run`` reads and checks each job's inputs before it simulates a case: the
cells file entry and its arcs (every input must have a timed arc), the kit
file's paths and ``pg_types``, the corner's Liberty header, the cell's macro and
``SIZE`` in the kit's LEF, the netlist and its subcircuit, and the model file.
A cell without a macro in the LEF is one that the kit does not have. A run that
fails on an input or a case removes the old libraries, so it leaves none behind
for the checks to read. Only a run refused because another command holds its
store keeps them, since they are that command's. The message of each check names the
file at fault, and a missing netlist in ``build/extracted/`` comes with the
advice to run ``signoff extract``.

.. list-table:: make targets
   :header-rows: 1
   :widths: 20 80

   * - target
     - action
   * - ``build``
     - ``cargo build --release --locked``
   * - ``test``
     - ``cargo test --release --locked``
   * - ``extract``
     - ``signoff extract signoff/hd.toml`` of sky130_fd_sc_hd__inv_8,
       a21oi_2, nand2_1 and buf_1 (``$(CELLS)``), and
       ``signoff extract signoff/hdll.toml`` of sky130_fd_sc_hdll__inv_8,
       nand2_1 and buf_1 (``$(HDLL_CELLS)``)
   * - ``run``
     - build, extract and ``pirb run $(PLAN) --jobs $(JOBS)``
   * - ``diff``
     - build, extract and ``pirb run $(DIFF_PLAN) --jobs $(JOBS)``, which
       simulates the diff's points and prints the diff
   * - ``liberty``
     - build and ``pirb liberty $(PLAN)``
   * - ``check-unseen``, ``check-shipped``, ``check-paths``,
       ``check-mapping``
     - build and the one check
   * - ``checks``
     - the four checks
   * - ``signoff``
     - ``signoff run`` of ``signoff/hd.toml`` and ``signoff/hdll.toml``
   * - ``check``
     - the test command: ``extract``, ``test``, ``run``, ``diff``,
       ``checks`` and ``signoff``
   * - ``extract-release``
     - ``signoff extract`` of the release cells, ``$(RELEASE_HD_CELLS)`` with
       ``signoff/hd-release.toml`` and ``$(RELEASE_HDLL_CELLS)`` with
       ``signoff/hdll-release.toml``
   * - ``release``
     - build, ``extract-release`` and the steps of make release, ending with
       the report ``$(RELEASE_REPORT)``
   * - ``release-older``
     - after ``release``, ``pirb run plans/release-older.toml``, which
       simulates the release grid points under the older model set, and
       ``pirb diff plans/release-older.toml --report doc/older_models.rst``
   * - ``release-preceding``
     - after ``release``, ``pirb preceding $(RELEASE_PLAN) --report
       doc/preceding_edge.rst`` (see Input ramp)
   * - ``bench``
     - build, extract and ``pirb bench $(PLAN) --report doc/bench.rst``
   * - ``kits``
     - build and ``pirb kits --report doc/kits.rst``

``PLAN`` defaults to ``plans/ci.toml``, ``DIFF_PLAN`` to ``plans/diff.toml``,
``RELEASE_PLAN`` to ``plans/release.toml``, ``RELEASE_REPORT`` to
``doc/release.rst`` and ``JOBS`` to the number of cores. The ``diff`` target
reads the baseline from the store, so it follows ``run``.
``.ci/run`` installs what it uses, runs ``make check``, prints
``signoff/pending`` and fails if a row there names an accuracy check.

.. list-table:: What a run leaves
   :header-rows: 1
   :widths: 35 65

   * - path
     - contents
   * - ``build/extracted/``
     - the C-only extractions that ``signoff extract`` writes
   * - ``build/netlists/KIT/``
     - netlists of the kit's plain cells, converted from its CDL
   * - ``build/pirb.sqlite``
     - the store
   * - ``build/runs/RUN/wN/``
     - a worker's folder: ``session.sp``, ``.spiceinit``, ``ngspice.log``,
       ``worker.err``
   * - ``build/lib/KIT/TAG.lib``
     - the written library, for example ``build/lib/sky130hd/tt.lib``
   * - ``build/lib/KIT/CHANGED.diff.csv``
     - the diff of a changed tag, for example
       ``build/lib/sky130hd/tt-older-models.diff.csv``
   * - ``build/reports/``
     - ``shipped_KIT_TAG.csv``, ``shipped_KIT_TAG.png`` and
       ``shipped_KIT_TAG_cells.csv`` of the shipped-table check, and
       ``unseen_KIT_TAG.csv`` of the unseen-point check
   * - ``build/runs/batch/KIT-TAG-CELL/``
     - the unseen-point batch: ``batch.sp``, ``.spiceinit``, ``batch.log``
   * - ``build/runs/paths/KIT-TAG/``
     - the timed path: ``path.sp``, ``.spiceinit``, ``ngspice.log``, ``sta.log``
   * - ``build/runs/mapping/KIT-TAG/``
     - the mapping: ``map.ys``, ``yosys.log``, the mapped ``adder.v``,
       ``adder.sdf`` and ``sta.log``
   * - ``build/release/``
     - the same files of ``plans/release.toml`` (see Output folder)
   * - ``build/signoff/NAME/``
     - signoff's ``report.json``, scripts and tool logs for the configuration
       ``signoff/NAME.toml``, for example ``build/signoff/hd-release/``

Parts not built yet
===================

The parts below stand in ``signoff/pending``. Each must keep the rule given
here when it is built, because a reading of the plan found the failing case
that the rule prevents (see the design review, P2 and P5).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - rule
   * - the toggling flip-flop
     - OpenSTA's internal power of one dfrtp_1, with CLK at a fixed period and D
       changing so that Q toggles on every other clock edge, is compared with
       ngspice's supply charge less the load's CV2 over whole cycles. This is the
       check of the booking in which the hidden CLK groups name Q's prior state
       (P2).
   * - constraints, and the counter
     - Setup, hold, recovery, removal and pulse width of dfrtp_1, and
       ``synth/counter.v`` mapped through ``dfflibmap`` and timed with them, with
       its SDF read back.
   * - shards
     - ``pirb plan --shards`` writes the baseline's grids into each shard's plan
       and keeps every case of one arc in one shard, so that the diff's points
       pair across shards.
