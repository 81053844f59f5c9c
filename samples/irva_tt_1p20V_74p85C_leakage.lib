library (irva_tt_1p20V_74p85C_leakage) {
  comment : "Irva characterisation of ihp-sg13g2 cells from their netlists, ngspice, mos_tt; leakage only: no timing, internal power or capacitance at this corner";
  date : "2026-12-18";
  revision : "irva";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  nom_process : 1;
  nom_temperature : 74.85;
  nom_voltage : 1.2;
  operating_conditions (irva_tt_1p20V_74p85C_leakage) {
    process : 1;
    temperature : 74.85;
    voltage : 1.2;
  }
  default_operating_conditions : irva_tt_1p20V_74p85C_leakage;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    cell_footprint : "a21oi";
    cell_leakage_power : 532.624;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 317.15;
      when : "!A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 598.133;
      when : "!A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 470.396;
      when : "!A1&A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 602.657;
      when : "!A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 418.503;
      when : "A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 602.657;
      when : "A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 927.115;
      when : "A1&A2&!B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 324.378;
      when : "A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_o21ai_1) {
    area : 9.072;
    cell_footprint : "o21ai";
    cell_leakage_power : 503.032;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 191.34;
      when : "!A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 556.143;
      when : "!A1&!A2&B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 389.359;
      when : "!A1&A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 776.955;
      when : "!A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 389.359;
      when : "A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 721.127;
      when : "A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 409.773;
      when : "A1&A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 590.204;
      when : "A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*B1)+(A2*B1))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_a221oi_1) {
    area : 14.5152;
    cell_footprint : "a221oi";
    cell_leakage_power : 622.621;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 414.931;
      when : "!A1&!A2&!B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 652.383;
      when : "!A1&!A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 568.176;
      when : "!A1&!A2&!B1&B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 656.906;
      when : "!A1&!A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 516.284;
      when : "!A1&!A2&B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 656.906;
      when : "!A1&!A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 981.356;
      when : "!A1&!A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 378.633;
      when : "!A1&!A2&B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 568.175;
      when : "!A1&A2&!B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 656.906;
      when : "!A1&A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 721.421;
      when : "!A1&A2&!B1&B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 661.43;
      when : "!A1&A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 669.528;
      when : "!A1&A2&B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 661.429;
      when : "!A1&A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 985.87;
      when : "!A1&A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.16;
      when : "!A1&A2&B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 516.284;
      when : "A1&!A2&!B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 656.906;
      when : "A1&!A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 669.528;
      when : "A1&!A2&!B1&B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 661.43;
      when : "A1&!A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 617.636;
      when : "A1&!A2&B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 661.429;
      when : "A1&!A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 985.87;
      when : "A1&!A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.16;
      when : "A1&!A2&B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 927.126;
      when : "A1&A2&!B1&!B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 346.176;
      when : "A1&A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 952.99;
      when : "A1&A2&!B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 367.187;
      when : "A1&A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 952.989;
      when : "A1&A2&B1&!B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 367.187;
      when : "A1&A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 416.153;
      when : "A1&A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 308.337;
      when : "A1&A2&B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (C1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+(B1*B2)+C1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_footprint : "xor2";
    cell_leakage_power : 959.634;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 910.58;
      when : "!A&!B&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 928.27;
      when : "!A&B&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 894.174;
      when : "A&!B&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1105.51;
      when : "A&B&!X";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "(!A*B)+(!B*A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_footprint : "mux2";
    cell_leakage_power : 1282.01;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1035.23;
      when : "!A0&!A1&!S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1303.83;
      when : "!A0&!A1&S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1139.75;
      when : "!A0&A1&!S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1594.08;
      when : "!A0&A1&S&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1325.48;
      when : "A0&!A1&!S&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1408.35;
      when : "A0&!A1&S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1090.38;
      when : "A0&A1&!S&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1358.98;
      when : "A0&A1&S&X";
      related_pg_pin : VDD;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(A1*S)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_nand3_1) {
    area : 9.072;
    cell_footprint : "nand3";
    cell_leakage_power : 347.007;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 106.548;
      when : "!A&!B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 129.437;
      when : "!A&!B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 102.908;
      when : "!A&B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 282.681;
      when : "!A&B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 96.4628;
      when : "A&!B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 230.789;
      when : "A&!B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 195.582;
      when : "A&B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1631.65;
      when : "A&B&C&!Y";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_nor4_1) {
    area : 10.8864;
    cell_footprint : "nor4";
    cell_leakage_power : 337.597;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 877.477;
      when : "!A&!B&!C&!D&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 625.232;
      when : "!A&!B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 529.466;
      when : "!A&!B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 266.647;
      when : "!A&!B&C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 498.633;
      when : "!A&B&!C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 246.369;
      when : "!A&B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 239.611;
      when : "!A&B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 212.122;
      when : "!A&B&C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 472.04;
      when : "A&!B&!C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 225.967;
      when : "A&!B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 220.14;
      when : "A&!B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 199.833;
      when : "A&!B&C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 217.616;
      when : "A&B&!C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 189.087;
      when : "A&B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 188.878;
      when : "A&B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 192.426;
      when : "A&B&C&D&!Y";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A+B+C+D)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_footprint : "buf";
    cell_leakage_power : 4198.6;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 5013.77;
      when : "!A&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3383.43;
      when : "A&X";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 381.626;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 219.37;
      when : "!A&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 543.883;
      when : "A&!Y";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_footprint : "nand2";
    cell_leakage_power : 408.926;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 97.7807;
      when : "!A&!B&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 251.026;
      when : "!A&B&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 199.133;
      when : "A&!B&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1087.77;
      when : "A&B&!Y";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (irva_maj3) {
    area : 18.144;
    cell_footprint : "maj3";
    cell_leakage_power : 1512.98;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 1423.76;
      when : "!A&!B&!C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1665.41;
      when : "!A&!B&C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1703.72;
      when : "!A&B&!C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1510.71;
      when : "!A&B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1651.84;
      when : "A&!B&!C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1606.48;
      when : "A&!B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1572.34;
      when : "A&B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 969.588;
      when : "A&B&C&Y";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(A*B)+(A*C)+(B*C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
