// Irva test case: a four-input and selecting between two inputs, as RTL, written in gates
// (with `s ? p : q` the proof found a counterexample at an undefined d).
module and4_mux (a, b, c, d, p, q, z);
  input a, b, c, d, p, q;
  output z;
  wire s = a & b & c & d;
  assign z = (s & p) | (~s & q);
endmodule
