// Irva test case: and4_mux written as sg13g2_and4_2 and sg13g2_mux2_2 (a library without an
// inverter, which ABC's mapper needs, is proven on this netlist instead).
module and4_mux (a, b, c, d, p, q, z);
  input a, b, c, d, p, q;
  output z;
  wire s;
  sg13g2_and4_2 u1 (.A(a), .B(b), .C(c), .D(d), .X(s));
  sg13g2_mux2_2 u2 (.A0(q), .A1(p), .S(s), .X(z));
endmodule
