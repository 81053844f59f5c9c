// tests/cases/tie_high.v as a netlist: sg13g2_tiehi drives the output.
module tie_high (one);
  output one;
  sg13g2_tiehi t_one (.L_HI(one));
endmodule
