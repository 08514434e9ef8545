Preceding edge of plan release
==============================

This page was written by ``pirb preceding plans/release.toml --jobs 4 --report doc/preceding_edge.rst`` with libngspice ``libngspice.so.0.0.13:ab1d511b8bbbe97a29f9df6813b0051744cd8bb503cb01b6ed616dbf7aeb6a28``. Every grid point of every timed arc of the plan's libraries, on both input edges, was simulated again from the operating point (run 1 of build/release/preceding.sqlite) and compared with the stored result of the same point after the opposite edge (run 1 of build/release/pirb.sqlite), 11206 points in all. Each figure is the value after the opposite edge less the value from the operating point, at the point where the difference is largest. Delay and transition are ranked by their difference in ps, and energy by its difference over the larger of 0.5% of the operating-point energy and 0.05 fJ.

==========  =======  ======  =================================  ===============================================================  ===============================  ===============================================================  ===================  ===============================================================
kit         cell     points  delay                              at                                                               transition                       at                                                               energy               at
==========  =======  ======  =================================  ===============================================================  ===============================  ===============================================================  ===================  ===============================================================
sky130hd    inv_8    480     +0.01 ps (226.7 against 226.7)     inv_8 A:Y:- rise edge, slew 528.1 ps, load 164.58 fF             +0.04 ps (67.4 against 67.4)     inv_8 A:Y:- rise edge, slew 35.0 ps, load 119.27 fF              -0.031 fJ (-0.46%)   inv_8 A:Y:- rise edge, slew 10.0 ps, load 313.40 fF
sky130hd    a21oi_2  1742    -7.87 ps (289.1 against 297.0)     a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 988.0 ps, load 0.50 fF    +6.87 ps (181.0 against 174.1)   a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 1500.0 ps, load 0.50 fF   -0.266 fJ (-1.35%)   a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 282.3 ps, load 0.50 fF
sky130hd    nand4_1  968     -7.92 ps (124.6 against 132.5)     nand4_1 D:Y:A.1-B.1-C.1 rise edge, slew 1500.0 ps, load 0.50 fF  +7.01 ps (176.4 against 169.4)   nand4_1 D:Y:A.1-B.1-C.1 rise edge, slew 1500.0 ps, load 0.50 fF  +0.103 fJ (+4.23%)   nand4_1 C:Y:A.1-B.1-D.1 rise edge, slew 1500.0 ps, load 0.50 fF
sky130hd    mux2i_1  1350    -8.59 ps (464.4 against 472.9)     mux2i_1 S:Y:A0.0-A1.1 fall edge, slew 1500.0 ps, load 0.50 fF    -15.58 ps (328.1 against 343.7)  mux2i_1 A1:Y:A0.0-S.1 fall edge, slew 1500.0 ps, load 0.50 fF    -0.188 fJ (-1.76%)   mux2i_1 A1:Y:A0.0-S.1 fall edge, slew 185.9 ps, load 0.50 fF
sky130hd    xor2_1   644     -11.13 ps (1107.1 against 1118.2)  xor2_1 B:X:A.0 rise edge, slew 10.0 ps, load 68.19 fF            +5.65 ps (206.7 against 201.1)   xor2_1 B:X:A.1 fall edge, slew 1500.0 ps, load 0.50 fF           -1.254 fJ (-17.32%)  xor2_1 B:X:A.0 rise edge, slew 10.0 ps, load 68.19 fF
sky130hd    nand2_1  624     -1.31 ps (57.5 against 58.8)       nand2_1 B:Y:A.1 rise edge, slew 988.0 ps, load 0.50 fF           +1.39 ps (114.0 against 112.6)   nand2_1 B:Y:A.1 rise edge, slew 988.0 ps, load 0.50 fF           +0.078 fJ (+14.72%)  nand2_1 B:Y:A.1 rise edge, slew 1500.0 ps, load 0.50 fF
sky130hd    buf_1    144     -0.04 ps (224.9 against 224.9)     buf_1 A:X:- rise edge, slew 10.0 ps, load 18.59 fF               -0.04 ps (113.3 against 113.3)   buf_1 A:X:- fall edge, slew 282.3 ps, load 18.59 fF              +0.004 fJ (+0.07%)   buf_1 A:X:- rise edge, slew 10.0 ps, load 18.59 fF
sky130hdll  inv_8    448     -0.01 ps (249.4 against 249.4)     inv_8 A:Y:- rise edge, slew 1500.0 ps, load 125.17 fF            +0.04 ps (63.9 against 63.9)     inv_8 A:Y:- rise edge, slew 122.5 ps, load 67.76 fF              -0.050 fJ (-0.55%)   inv_8 A:Y:- rise edge, slew 10.0 ps, load 788.90 fF
sky130hdll  a21oi_2  1330    -3.76 ps (187.3 against 191.1)     a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 988.0 ps, load 0.50 fF    +4.44 ps (185.0 against 180.5)   a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 1500.0 ps, load 0.50 fF   -0.146 fJ (-0.83%)   a21oi_2 A1:Y:A2.1-B1.0 fall edge, slew 282.3 ps, load 0.50 fF
sky130hdll  nand4_1  862     -7.54 ps (135.8 against 143.3)     nand4_1 D:Y:A.1-B.1-C.1 rise edge, slew 1500.0 ps, load 0.50 fF  +7.83 ps (191.9 against 184.1)   nand4_1 D:Y:A.1-B.1-C.1 rise edge, slew 1500.0 ps, load 0.50 fF  +0.049 fJ (+3.01%)   nand4_1 C:Y:A.1-B.1-D.1 rise edge, slew 1500.0 ps, load 0.50 fF
sky130hdll  mux2i_1  1328    -10.52 ps (458.0 against 468.5)    mux2i_1 S:Y:A0.0-A1.1 fall edge, slew 1500.0 ps, load 0.50 fF    -20.80 ps (383.8 against 404.6)  mux2i_1 A1:Y:A0.0-S.1 fall edge, slew 1500.0 ps, load 0.50 fF    -0.206 fJ (-1.81%)   mux2i_1 A1:Y:A0.0-S.1 fall edge, slew 185.9 ps, load 0.50 fF
sky130hdll  xor2_1   584     -13.35 ps (855.5 against 868.8)    xor2_1 B:X:A.0 rise edge, slew 10.0 ps, load 44.52 fF            +8.54 ps (227.5 against 219.0)   xor2_1 B:X:A.1 fall edge, slew 1500.0 ps, load 0.50 fF           -1.315 fJ (-17.61%)  xor2_1 B:X:A.0 rise edge, slew 10.0 ps, load 44.52 fF
sky130hdll  nand2_1  576     -1.50 ps (51.7 against 53.2)       nand2_1 B:Y:A.1 rise edge, slew 1500.0 ps, load 0.50 fF          +2.05 ps (167.2 against 165.1)   nand2_1 B:Y:A.1 rise edge, slew 1500.0 ps, load 0.50 fF          +0.046 fJ (+6.41%)   nand2_1 B:Y:A.1 rise edge, slew 1500.0 ps, load 0.50 fF
sky130hdll  buf_1    126     -0.06 ps (207.3 against 207.3)     buf_1 A:X:- rise edge, slew 10.0 ps, load 14.28 fF               +0.05 ps (138.5 against 138.4)   buf_1 A:X:- fall edge, slew 1500.0 ps, load 14.28 fF             +0.008 fJ (+0.06%)   buf_1 A:X:- fall edge, slew 10.0 ps, load 76.34 fF
==========  =======  ======  =================================  ===============================================================  ===============================  ===============================================================  ===================  ===============================================================

No point failed from the operating point.
