module flip_flop_clear (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input [1:0] d;
  output reg [1:0] q;

  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      q <= 2'b00;
    else
      q <= d;
endmodule
