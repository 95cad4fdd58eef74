/* Hand-written gate netlist in the form Yosys writes */

module small(clk, rst_n, a, y, q);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] a;
  output y;
  output [1:0] q;
  wire _0_;
  wire one;
  wire \x[0] ;
  sg13g2_nand2_1 _1_ (
    .A(a[1]),
    .B(a[0]),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (.A(_0_), .Y(y));
  sg13g2_tiehi _3_ (.L_HI(one));
  // the tie cell drives one flop, a constant the other
  sg13g2_dfrbpq_1 _4_ (.CLK(clk), .D(one), .Q(q[1]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \ff[0] (.CLK(clk), .D(1'h0), .Q(\x[0] ), .RESET_B(rst_n));
  assign q[0] = \x[0] ;
endmodule
