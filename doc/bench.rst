Cost and time step of plan ci
=============================

This report was written by ``pirb bench plans/ci.toml --report doc/bench.rst --store build/steps/sessions-pooled.sqlite --step build/steps/sessions-per-chunk.sqlite --step build/steps/sessions-kept.sqlite --step build/steps/edges-paired.sqlite --step build/steps/slots-apart.sqlite`` on a machine with 2 cores, with libngspice ``libngspice.so.0.0.13:ab1d511b8bbbe97a29f9df6813b0051744cd8bb503cb01b6ed616dbf7aeb6a28``. The load average was 3.83 when the bench started. The sample holds 148 cases of the plan: on every timed arc the first, middle and last points of its stored grid's diagonal and the first slew at the last load, and on every hidden-power arc the first and last slew, each on both input edges. It was run in worker sessions one job at a time, as separate ``ngspice -b`` processes one at a time, and in sessions again with a 1 ps maximum step.

Cost per cell
-------------

=====================  =====  ==============  ================  ==================  ============  ==================  ===================
cell                   cases  model load (s)  session (s/case)  transient (s/case)  overhead (%)  with load (s/case)  ngspice -b (s/case)
=====================  =====  ==============  ================  ==================  ============  ==================  ===================
sky130hdll tt inv_8    8      7.81            0.285             0.285               0.2           1.261               10.91
sky130hdll tt a21oi_2  68     6.88            0.104             0.103               0.7           0.205               8.87
sky130hdll tt nand2_1  24     10.59           0.088             0.087               0.7           0.529               7.00
sky130hdll tt buf_1    8      8.52            0.078             0.078               0.5           1.143               9.71
sky130hd tt inv_8      8      7.32            0.271             0.271               0.2           1.186               7.01
sky130hd tt nand2_1    24     9.02            0.086             0.085               0.7           0.462               6.40
sky130hd tt buf_1      8      7.15            0.095             0.094               0.4           0.989               6.31
=====================  =====  ==============  ================  ==================  ============  ==================  ===================

Session and transient times are means over the cases as the worker timed them. Overhead is the session time beyond the transient as a share of the transient, and must stay below 20%. The column with load adds the model load shared over the session's cases. Each separate run loads the models itself and runs to the stop time of its tran line, where a session halts the transient once the integration window closes.

Time step
---------

==========  ==================  ===============  ==============================================================  ======
figure      worst difference    bound            case                                                            result
==========  ==================  ===============  ==============================================================  ======
delay       -0.269 ps           0.2 ps           buf_1 A:X:- rise edge, slew 10.0 ps, load 113.35 fF             MISS
transition  0.108 ps            0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 282.3 ps, load 18.05 fF  within
energy      0.783% (0.0722 fJ)  0.5% or 0.05 fJ  inv_8 A:Y:- rise edge, slew 10.0 ps, load 788.87 fF             MISS
==========  ==================  ===============  ==============================================================  ======

Each difference is the figure at the chosen step less the figure at a 1 ps step, over 148 cases. The worst is the one furthest from its bound. An energy is judged against 0.5% of its 1 ps figure or 0.05 fJ, whichever is larger, so that energies near zero are not held to a share of almost nothing.

Preceding edge
--------------

Every edge follows the opposite edge of its input, which must settle before the measured edge starts. Each sample point was also run from the operating point. On the timed arcs, the table gives each figure after the opposite edge less the same figure from the operating point, over 104 cases, against the time step's bounds, so that a difference past them is one that the start makes and not the step.

==========  ==================  ===============  ==============================================================  ======
figure      worst difference    bound            case                                                            result
==========  ==================  ===============  ==============================================================  ======
delay       -1.226 ps           0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 282.3 ps, load 18.05 fF  moved
transition  -0.609 ps           0.2 ps           a21oi_2 B1:Y:A1.1-A2.0 rise edge, slew 282.3 ps, load 11.53 fF  moved
energy      1.201% (0.1113 fJ)  0.5% or 0.05 fJ  inv_8 A:Y:- rise edge, slew 10.0 ps, load 788.87 fF             moved
==========  ==================  ===============  ==============================================================  ======

=====================  =====  ================================  =================================  =========
cell                   cases  after the opposite edge (s/case)  from the operating point (s/case)  added (%)
=====================  =====  ================================  =================================  =========
sky130hdll tt inv_8    8      0.285                             0.147                              94
sky130hdll tt a21oi_2  68     0.104                             0.071                              47
sky130hdll tt nand2_1  24     0.088                             0.066                              33
sky130hdll tt buf_1    8      0.078                             0.058                              33
sky130hd tt inv_8      8      0.271                             0.156                              74
sky130hd tt nand2_1    24     0.086                             0.072                              20
sky130hd tt buf_1      8      0.095                             0.073                              29
=====================  =====  ================================  =================================  =========

Times are the worker's session seconds per case of the sample. At these shares the preceding edge accounts for about 749 CPU s of the cases of run 1, 35.0% of the plan's 35.7 CPU minutes.

CI sizing
---------

=====================  ==============  =============  ============  ==============  ========  ===================  =============
cell                   cases in run 1  cases (CPU s)  hidden cases  hidden (CPU s)  sessions  model loads (CPU s)  total (CPU s)
=====================  ==============  =============  ============  ==============  ========  ===================  =============
sky130hdll tt inv_8    1220            447            0             0               1         7                    453
sky130hdll tt a21oi_2  3576            507            182           17              1         6                    513
sky130hdll tt nand2_1  1492            179            52            5               1         7                    186
sky130hdll tt buf_1    280             37             0             0               1         7                    44
sky130hd tt inv_8      1332            621            0             0               1         7                    627
sky130hd tt nand2_1    1616            257            52            5               1         7                    264
sky130hd tt buf_1      322             49             0             0               1         6                    55
=====================  ==============  =============  ============  ==============  ========  ===================  =============

Cases are those that run 1 of the plan simulated, at the seconds each took in that run. Sessions and model loads are those the run recorded.
The plan needs about 35.7 CPU minutes, which is 17.9 minutes on 2 cores if the chunks share out evenly, against a budget of 25 minutes.

Cost steps
----------

==================  ===  ============  =====  ============  ===============  =============  ============  ===================  ================
store               run  axis points   cases  hidden cases  time points (M)  cases (CPU s)  sessions      model loads (CPU s)  on 2 cores (min)
==================  ===  ============  =====  ============  ===============  =============  ============  ===================  ================
sessions-per-chunk  1    not recorded  9838   286           13.04            1976           not recorded  not recorded         not recorded
sessions-kept       1    16            9838   286           12.43            1884           46            556                  20.3
edges-paired        1    16            9838   286           20.52            2361           47            505                  23.9
slots-apart         1    16            9838   286           20.52            2020           39            392                  20.1
sessions-pooled     1    16            9838   286           20.52            2096           7             46                   17.9
==================  ===  ============  =====  ============  ===============  =============  ============  ===================  ================

Each row is the latest run of the plan in a store of its own, made from scratch by one version of the method, so that each step that cuts the cost shows beside the one before it. Sessions and model loads are those the run recorded. The CPU seconds were taken on a machine shared with other runs, so the accepted time points of the cases, which no load moves, compare the steps more fairly. The time on 2 cores assumes the chunks share out evenly.

Misses
------

- energy of inv_8 A:Y:- rise edge, slew 10.0 ps, load 788.87 fF is -9.1559 fJ at the chosen step against -9.2281 fJ at 1 ps
- delay of buf_1 A:X:- rise edge, slew 10.0 ps, load 113.35 fF is 1102.180 ps at the chosen step against 1102.448 ps at 1 ps

