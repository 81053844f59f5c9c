// One output tied to 1: the design the library of CI's cells without logic arcs
// (build/irva_arcless_tt_1p20V_25C.lib, whose one cell with a function is sg13g2_tiehi) is
// proven on, through tests/cases/tie_high_cells.v (tests/test_yosys.py).
module tie_high (output one);
  assign one = 1'b1;
endmodule
