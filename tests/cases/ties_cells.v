// tests/cases/ties.v as a netlist of the kit's cells: the outputs tied by tie cells, and
// nand2_1's B and a21oi_1's B1 each driven by a tie cell of their own (y = !(a & 1),
// z = !((a & b) | 0)).
module ties (a, b, one, zero, y, z);
  input a;
  input b;
  output one;
  output zero;
  output y;
  output z;
  wire high;
  wire low;
  sg13g2_tiehi t_one (.L_HI(one));
  sg13g2_tielo t_zero (.L_LO(zero));
  sg13g2_tiehi t_high (.L_HI(high));
  sg13g2_tielo t_low (.L_LO(low));
  sg13g2_nand2_1 u1 (.A(a), .B(high), .Y(y));
  sg13g2_a21oi_1 u2 (.A1(a), .A2(b), .B1(low), .Y(z));
endmodule
