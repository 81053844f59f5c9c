// Irva test case: two and-or-invert stages, as RTL. z = !((!((a & b) | c) & d) | e)
module a21oi_pair (a, b, c, d, e, z);
  input a, b, c, d, e;
  output z;
  wire y = ~((a & b) | c);
  assign z = ~((y & d) | e);
endmodule
