module chain (in, one, zero, out);
  input in;
  input one;
  input zero;
  output out;
  wire n1;
  wire n2;
  wire n3;

  sky130_fd_sc_hd__inv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(n1), .A2(one), .B1(zero), .Y(n2));
  sky130_fd_sc_hd__inv_8 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 u4 (.A1(zero), .A2(zero), .B1(n3), .Y(out));
endmodule
