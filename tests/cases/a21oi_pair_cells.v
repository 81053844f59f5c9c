// Irva test case: a21oi_pair written as two sg13g2_a21oi_1 instances (a library too small
// for ABC's mapper, which needs an inverter, is proven on this netlist instead).
module a21oi_pair (a, b, c, d, e, z);
  input a, b, c, d, e;
  output z;
  wire y;
  sg13g2_a21oi_1 u1 (.A1(a), .A2(b), .B1(c), .Y(y));
  sg13g2_a21oi_1 u2 (.A1(y), .A2(d), .B1(e), .Y(z));
endmodule
