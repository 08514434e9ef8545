Cost and time step of plan ci
=============================

This report was written by ``pirb bench plans/ci.toml --report doc/bench.rst`` on a machine with 8 cores, with libngspice ``libngspice.so.0.0.13:ab1d511b8bbbe97a29f9df6813b0051744cd8bb503cb01b6ed616dbf7aeb6a28``. The load average was 10.22 when the bench started. The sample holds 76 cases of the plan: on every timed arc the first, middle and last points of its stored grid's diagonal and the first slew at the last load, and on every hidden-power arc the first and last slew, each on both input edges. It was run in worker sessions one job at a time, as separate ``ngspice -b`` processes one at a time, and in sessions again with a 1 ps maximum step.

Cost per cell
-------------

===================  =====  ==============  ================  ==================  ============  ==================  ===================
cell                 cases  model load (s)  session (s/case)  transient (s/case)  overhead (%)  with load (s/case)  ngspice -b (s/case)
===================  =====  ==============  ================  ==================  ============  ==================  ===================
sky130hd tt inv_8    8      11.52           0.203             0.202               0.4           1.643               9.63
sky130hd tt a21oi_2  68     10.60           0.246             0.245               0.5           0.402               10.28
===================  =====  ==============  ================  ==================  ============  ==================  ===================

Session and transient times are means over the cases as the worker timed them. Overhead is the session time beyond the transient as a share of the transient, and must stay below 20%. The column with load adds the model load shared over the session's cases. Each separate run loads the models itself and runs to the stop time of its tran line, where a session halts the transient once the integration window closes.

Time step
---------

==========  ==================  ===============  ==============================================================  ======
figure      worst difference    bound            case                                                            result
==========  ==================  ===============  ==============================================================  ======
delay       -0.084 ps           0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 10.0 ps, load 138.14 fF  within
transition  0.071 ps            0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 10.0 ps, load 138.14 fF  within
energy      0.313% (0.0205 fJ)  0.5% or 0.05 fJ  inv_8 A:Y:- rise edge, slew 10.0 ps, load 1136.35 fF            within
==========  ==================  ===============  ==============================================================  ======

Each difference is the figure at the chosen step less the figure at a 1 ps step, over 76 cases. The worst is the one furthest from its bound. An energy is judged against 0.5% of its 1 ps figure or 0.05 fJ, whichever is larger, so that energies near zero are not held to a share of almost nothing.

Preceding edge
--------------

A hidden-power edge follows the opposite edge of its input, which must settle before the measured edge starts, and a timed edge starts from the operating point. Each sample point was also run with the other start. On the timed arcs, the table gives each figure from the operating point less the same figure after the opposite edge, over 48 cases, judged against the time step's bounds.

==========  ==================  ===============  ==============================================================  ======
figure      worst difference    bound            case                                                            result
==========  ==================  ===============  ==============================================================  ======
delay       2.735 ps            0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 282.3 ps, load 13.28 fF  MISS
transition  0.697 ps            0.2 ps           a21oi_2 B1:Y:A1.1-A2.0 rise edge, slew 282.3 ps, load 10.50 fF  MISS
energy      1.271% (0.2535 fJ)  0.5% or 0.05 fJ  a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 185.9 ps, load 13.28 fF  MISS
==========  ==================  ===============  ==============================================================  ======

===================  ============  ================================  =================================  =========
cell                 hidden cases  after the opposite edge (s/case)  from the operating point (s/case)  added (%)
===================  ============  ================================  =================================  =========
sky130hd tt a21oi_2  28            0.331                             0.118                              181
===================  ============  ================================  =================================  =========

Times are the worker's session seconds per case of the sample's hidden-power points.

CI sizing
---------

====  ==============  =============  ============  ==============  ========  ===================  =============
cell  cases in run 2  cases (CPU s)  hidden cases  hidden (CPU s)  sessions  model loads (CPU s)  total (CPU s)
====  ==============  =============  ============  ==============  ========  ===================  =============
====  ==============  =============  ============  ==============  ========  ===================  =============

Cases are those that run 2 of the plan simulated, at the seconds each took in that run. Sessions are counted as one for each of the 21 rounds that the plan's limits allow and one more for every further chunk of case time, so the model loads are an upper bound.

Misses
------

- energy of inv_8 A:Y:- rise edge, slew 10.0 ps, load 1136.35 fF is -6.5349 fJ from the operating point against -6.5933 fJ after the opposite edge
- delay of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 10.0 ps, load 0.50 fF is 64.920 ps from the operating point against 62.949 ps after the opposite edge
- energy of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 10.0 ps, load 0.50 fF is 20.9249 fJ from the operating point against 20.6703 fJ after the opposite edge
- delay of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 185.9 ps, load 13.28 fF is 235.212 ps from the operating point against 232.526 ps after the opposite edge
- energy of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 185.9 ps, load 13.28 fF is 20.1965 fJ from the operating point against 19.9430 fJ after the opposite edge
- delay of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 1500.0 ps, load 138.14 fF is 1687.157 ps from the operating point against 1684.540 ps after the opposite edge
- transition of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 1500.0 ps, load 138.14 fF is 1484.596 ps from the operating point against 1484.937 ps after the opposite edge
- energy of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 1500.0 ps, load 138.14 fF is 20.3579 fJ from the operating point against 20.1425 fJ after the opposite edge
- delay of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 10.0 ps, load 138.14 fF is 1111.100 ps from the operating point against 1109.255 ps after the opposite edge
- energy of a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 10.0 ps, load 138.14 fF is 22.0089 fJ from the operating point against 21.7847 fJ after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 10.0 ps, load 0.50 fF is 30.664 ps from the operating point against 30.358 ps after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 282.3 ps, load 13.28 fF is 140.229 ps from the operating point against 139.760 ps after the opposite edge
- transition of a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 282.3 ps, load 13.28 fF is 92.319 ps from the operating point against 92.611 ps after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 1500.0 ps, load 138.14 fF is 817.756 ps from the operating point against 817.360 ps after the opposite edge
- transition of a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 1500.0 ps, load 138.14 fF is 645.499 ps from the operating point against 645.740 ps after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 10.0 ps, load 138.14 fF is 406.035 ps from the operating point against 405.746 ps after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 10.0 ps, load 0.50 fF is 85.845 ps from the operating point against 83.901 ps after the opposite edge
- energy of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 10.0 ps, load 0.50 fF is 27.2660 fJ from the operating point against 27.0093 fJ after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 282.3 ps, load 13.28 fF is 294.933 ps from the operating point against 292.198 ps after the opposite edge
- transition of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 282.3 ps, load 13.28 fF is 193.928 ps from the operating point against 194.387 ps after the opposite edge
- energy of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 282.3 ps, load 13.28 fF is 26.4692 fJ from the operating point against 26.2173 fJ after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 1500.0 ps, load 138.14 fF is 1709.987 ps from the operating point against 1707.429 ps after the opposite edge
- transition of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 1500.0 ps, load 138.14 fF is 1500.732 ps from the operating point against 1501.060 ps after the opposite edge
- energy of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 1500.0 ps, load 138.14 fF is 26.6577 fJ from the operating point against 26.4396 fJ after the opposite edge
- delay of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 10.0 ps, load 138.14 fF is 1129.680 ps from the operating point against 1127.878 ps after the opposite edge
- energy of a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 10.0 ps, load 138.14 fF is 27.4956 fJ from the operating point against 27.2748 fJ after the opposite edge
- transition of a21oi_2 B1:Y:A1.1-A2.0 rise edge, slew 282.3 ps, load 10.50 fF is 84.375 ps from the operating point against 83.678 ps after the opposite edge
- transition of a21oi_2 B1:Y:A1.1-A2.0 rise edge, slew 1500.0 ps, load 138.14 fF is 566.421 ps from the operating point against 565.955 ps after the opposite edge
- transition of a21oi_2 B1:Y:A1.1-A2.0 rise edge, slew 10.0 ps, load 138.14 fF is 302.702 ps from the operating point against 302.353 ps after the opposite edge
- run 2 simulated no case of sky130hd tt inv_8

