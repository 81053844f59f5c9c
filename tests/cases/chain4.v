// Irva whole-path check: a six-stage chain of sg13g2 cells, every stage inverting.
// `a` is the timed input, `y` the output; `hi` and `lo` are tied to 1 and 0 by
// set_case_analysis (and by the supply rails in the transistor-level deck), so each
// stage passes `a`'s edge: nand2 with the other input at 1, a21oi through A1 with
// A2=1, B1=0, and through B1 with A1=A2=0 (its "(!A1 * !A2)" arc).
module chain4 (a, hi, lo, y);
  input a;
  input hi;
  input lo;
  output y;
  wire n1, n2, n3, n4, n5;

  sg13g2_inv_1   u1 (.A(a),   .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1),  .B(hi),  .Y(n2));
  sg13g2_a21oi_1 u3 (.A1(n2), .A2(hi), .B1(lo), .Y(n3));
  sg13g2_inv_1   u4 (.A(n3),  .Y(n4));
  sg13g2_a21oi_1 u5 (.A1(lo), .A2(lo), .B1(n4), .Y(n5));
  sg13g2_nand2_1 u6 (.A(hi),  .B(n5),  .Y(y));
endmodule
