Cost and time step of plan ci
=============================

This report was written by ``pirb bench plans/ci.toml --report doc/bench.rst --store build/steps/breaks-10ps.sqlite --step build/steps/sessions-per-chunk.sqlite --step build/steps/sessions-kept.sqlite --step build/steps/edges-paired.sqlite --step build/steps/slots-apart.sqlite --step build/steps/sessions-pooled.sqlite`` on a machine with 2 cores, with libngspice ``libngspice.so.0.0.13:ab1d511b8bbbe97a29f9df6813b0051744cd8bb503cb01b6ed616dbf7aeb6a28``. The load average was 7.49 when the bench started. The sample holds 148 cases of the plan: on every timed arc the first, middle and last points of its stored grid's diagonal and the first slew at the last load, and on every hidden-power arc the first and last slew, each on both input edges. It was run in worker sessions one job at a time, as separate ``ngspice -b`` processes one at a time, and in sessions again with a 1 ps maximum step.

Cost per cell
-------------

=====================  =====  ==============  ================  ==================  ============  ==================  ===================
cell                   cases  model load (s)  session (s/case)  transient (s/case)  overhead (%)  with load (s/case)  ngspice -b (s/case)
=====================  =====  ==============  ================  ==================  ============  ==================  ===================
sky130hdll tt inv_8    8      12.88           0.410             0.409               0.2           2.020               10.06
sky130hdll tt a21oi_2  68     10.33           0.213             0.212               0.5           0.365               9.40
sky130hdll tt nand2_1  24     10.57           0.186             0.185               0.4           0.626               9.46
sky130hdll tt buf_1    8      10.91           0.161             0.160               0.4           1.525               9.48
sky130hd tt inv_8      8      10.50           0.445             0.444               0.2           1.757               11.14
sky130hd tt nand2_1    24     9.91            0.151             0.150               0.6           0.564               10.48
sky130hd tt buf_1      8      10.08           0.154             0.153               0.3           1.414               11.07
=====================  =====  ==============  ================  ==================  ============  ==================  ===================

Session and transient times are means over the cases as the worker timed them. Overhead is the session time beyond the transient as a share of the transient, and must stay below 20%. The column with load adds the model load shared over the session's cases. Each separate run loads the models itself and runs to the stop time of its tran line, where a session halts the transient once the integration window closes.

Time step
---------

==========  ==================  ===============  ==============================================================  ======
figure      worst difference    bound            case                                                            result
==========  ==================  ===============  ==============================================================  ======
delay       -0.042 ps           0.2 ps           a21oi_2 A1:Y:A2.1-B1.0 rise edge, slew 185.9 ps, load 11.53 fF  within
transition  0.089 ps            0.2 ps           a21oi_2 B1:Y:A1.0-A2.1 rise edge, slew 185.9 ps, load 11.53 fF  within
energy      0.456% (0.0298 fJ)  0.5% or 0.05 fJ  inv_8 A:Y:- rise edge, slew 10.0 ps, load 1136.38 fF            within
==========  ==================  ===============  ==============================================================  ======

Each difference is the figure at the chosen step less the figure at a 1 ps step, over 148 cases. The worst is the one furthest from its bound. An energy is judged against 0.5% of its 1 ps figure or 0.05 fJ, whichever is larger, so that energies near zero are not held to a share of almost nothing.

Preceding edge
--------------

Every edge follows the opposite edge of its input, which must settle before the measured edge starts. Each sample point was also run from the operating point. On the timed arcs, the table gives each figure after the opposite edge less the same figure from the operating point, over 104 cases, against the time step's bounds, so that a difference past them is one that the start makes and not the step.

==========  ====================  ===============  ==============================================================  ======
figure      worst difference      bound            case                                                            result
==========  ====================  ===============  ==============================================================  ======
delay       -1.232 ps             0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 282.3 ps, load 18.05 fF  moved
transition  -0.591 ps             0.2 ps           a21oi_2 B1:Y:A1.1-A2.0 rise edge, slew 282.3 ps, load 11.53 fF  moved
energy      -0.748% (-0.1361 fJ)  0.5% or 0.05 fJ  a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 185.9 ps, load 11.53 fF  moved
==========  ====================  ===============  ==============================================================  ======

=====================  =====  ================================  =================================  =========
cell                   cases  after the opposite edge (s/case)  from the operating point (s/case)  added (%)
=====================  =====  ================================  =================================  =========
sky130hdll tt inv_8    8      0.410                             0.230                              78
sky130hdll tt a21oi_2  68     0.213                             0.101                              110
sky130hdll tt nand2_1  24     0.186                             0.092                              103
sky130hdll tt buf_1    8      0.161                             0.081                              100
sky130hd tt inv_8      8      0.445                             0.251                              77
sky130hd tt nand2_1    24     0.151                             0.098                              54
sky130hd tt buf_1      8      0.154                             0.108                              42
=====================  =====  ================================  =================================  =========

Times are the worker's session seconds per case of the sample. At these shares the preceding edge accounts for about 856 CPU s of the cases of run 1, 43.7% of the plan's 32.6 CPU minutes.

CI sizing
---------

=====================  ==============  =============  ============  ==============  ========  ===================  =============
cell                   cases in run 1  cases (CPU s)  hidden cases  hidden (CPU s)  sessions  model loads (CPU s)  total (CPU s)
=====================  ==============  =============  ============  ==============  ========  ===================  =============
sky130hdll tt inv_8    1220            392            0             0               1         7                    399
sky130hdll tt a21oi_2  3576            497            182           31              2         15                   512
sky130hdll tt nand2_1  1492            164            52            7               1         7                    171
sky130hdll tt buf_1    280             34             0             0               1         7                    41
sky130hd tt inv_8      1332            521            0             0               1         7                    529
sky130hd tt nand2_1    1616            234            52            8               2         17                   251
sky130hd tt buf_1      322             46             0             0               1         8                    54
=====================  ==============  =============  ============  ==============  ========  ===================  =============

Cases are those that run 1 of the plan simulated, at the seconds each took in that run. Sessions and model loads are those the run recorded.
The plan needs about 32.6 CPU minutes, which is 16.3 minutes on 2 cores if the chunks share out evenly, against a budget of 25 minutes.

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
breaks-10ps         1    16            9838   286           23.71            1889           9             68                   16.3
==================  ===  ============  =====  ============  ===============  =============  ============  ===================  ================

Each row is the latest run of the plan in a store of its own, made from scratch by one version of the method, so that each step that cuts the cost shows beside the one before it. Sessions and model loads are those the run recorded. The CPU seconds were taken on a machine shared with other runs, so the accepted time points of the cases, which no load moves, compare the steps more fairly. The time on 2 cores assumes the chunks share out evenly.

