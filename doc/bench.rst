Cost and time step of plan ci
=============================

This report was written by ``pirb bench plans/ci.toml --report doc/bench.rst`` on a machine with 8 cores, with libngspice ``libngspice.so.0.0.13:ab1d511b8bbbe97a29f9df6813b0051744cd8bb503cb01b6ed616dbf7aeb6a28``. The load average was 0.08 when the bench started. The sample holds 76 cases of the plan: on every timed arc the first, middle and last points of its stored grid's diagonal and the first slew at the last load, and on every hidden-power arc the first and last slew, each on both input edges. It was run in worker sessions one job at a time, as separate ``ngspice -b`` processes one at a time, and in sessions again with a 1 ps maximum step.

Cost per cell
-------------

===================  =====  ==============  ================  ==================  ============  ==================  ===================
cell                 cases  model load (s)  session (s/case)  transient (s/case)  overhead (%)  with load (s/case)  ngspice -b (s/case)
===================  =====  ==============  ================  ==================  ============  ==================  ===================
sky130hd tt inv_8    8      8.66            0.155             0.155               0.4           1.238               8.54
sky130hd tt a21oi_2  68     8.55            0.133             0.132               0.7           0.259               8.55
===================  =====  ==============  ================  ==================  ============  ==================  ===================

Session and transient times are means over the cases as the worker timed them. Overhead is the session time beyond the transient as a share of the transient, and must stay below 20%. The column with load adds the model load shared over the session's cases. Each separate run loads the models itself and runs to the stop time of its tran line, where a session halts the transient once the integration window closes.

Time step
---------

==========  ==================  ===============  ==============================================================  ======
figure      worst difference    bound            case                                                            result
==========  ==================  ===============  ==============================================================  ======
delay       -0.084 ps           0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 fall edge, slew 10.0 ps, load 138.14 fF  within
transition  0.071 ps            0.2 ps           a21oi_2 A2:Y:A1.1-B1.0 rise edge, slew 10.0 ps, load 138.14 fF  within
energy      0.313% (0.0205 fJ)  0.5% or 0.05 fJ  inv_8 A:Y:- rise edge, slew 10.0 ps, load 1136.34 fF            within
==========  ==================  ===============  ==============================================================  ======

Each difference is the figure at the chosen step less the figure at a 1 ps step, over 76 cases. The worst is the one furthest from its bound. An energy is judged against 0.5% of its 1 ps figure or 0.05 fJ, whichever is larger, so that energies near zero are not held to a share of almost nothing.

CI sizing
---------

===================  ===============  =============  ========  ===================  =============
cell                 cases in run 18  cases (CPU s)  sessions  model loads (CPU s)  total (CPU s)
===================  ===============  =============  ========  ===================  =============
sky130hd tt inv_8    1332             525            29        251                  777
sky130hd tt a21oi_2  4790             1467           45        385                  1852
===================  ===============  =============  ========  ===================  =============

Cases are those that run 18 of the plan simulated, at the seconds each took in that run. Sessions are counted as one for each of the 21 rounds that the plan's limits allow and one more for every further chunk of case time, so the model loads are an upper bound.
The plan needs about 43.8 CPU minutes, which is 21.9 minutes on 2 cores if the chunks share out evenly, against a budget of 25 minutes.

