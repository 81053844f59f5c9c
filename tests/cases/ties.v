// Constants for the tie cells (tests/test_yosys.py): two outputs tied to 1 and 0, and two
// gates each with a constant input, which synthesis folds (y = !(a & 1) is !a, z = !((a & b) | 0)
// is !(a & b)); mapped with `hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO`, the
// constants are driven by tie cells. tests/cases/ties_cells.v is a netlist of it written by
// hand whose gates take their constant input from a tie cell.
module ties (input a, input b, output one, output zero, output y, output z);
  assign one = 1'b1;
  assign zero = 1'b0;
  assign y = ~(a & 1'b1);
  assign z = ~((a & b) | 1'b0);
endmodule
