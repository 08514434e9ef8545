module chain (in, one, zero, out);
  input in;
  input one;
  input zero;
  output out;
  wire n1;
  wire n2;
  wire n3;

  inv_8 u1 (.A(in), .Y(n1));
  a21oi_2 u2 (.A1(n1), .A2(one), .B1(zero), .Y(n2));
  inv_8 u3 (.A(n2), .Y(n3));
  a21oi_2 u4 (.A1(zero), .A2(zero), .B1(n3), .Y(out));
endmodule
