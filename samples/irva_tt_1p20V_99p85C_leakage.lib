library (irva_tt_1p20V_99p85C_leakage) {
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
  nom_temperature : 99.85;
  nom_voltage : 1.2;
  operating_conditions (irva_tt_1p20V_99p85C_leakage) {
    process : 1;
    temperature : 99.85;
    voltage : 1.2;
  }
  default_operating_conditions : irva_tt_1p20V_99p85C_leakage;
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
    cell_leakage_power : 1316.47;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 733.495;
      when : "!A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1469.39;
      when : "!A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1141.66;
      when : "!A1&A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1474.69;
      when : "!A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1051.87;
      when : "A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1474.69;
      when : "A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2436.44;
      when : "A1&A2&!B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 749.516;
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
    cell_leakage_power : 1223.18;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 387.312;
      when : "!A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1445.98;
      when : "!A1&!A2&B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 900.42;
      when : "!A1&A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1943.94;
      when : "!A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 900.42;
      when : "A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1873.17;
      when : "A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 924.128;
      when : "A1&A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1410.05;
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
    cell_leakage_power : 1495.49;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 913.969;
      when : "!A1&!A2&!B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1529.94;
      when : "!A1&!A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1322.14;
      when : "!A1&!A2&!B1&B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1535.23;
      when : "!A1&!A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.34;
      when : "!A1&!A2&B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1535.23;
      when : "!A1&!A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2496.93;
      when : "!A1&!A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 810.093;
      when : "!A1&!A2&B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1322.14;
      when : "!A1&A2&!B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1535.23;
      when : "!A1&A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1730.3;
      when : "!A1&A2&!B1&B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1540.53;
      when : "!A1&A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1640.51;
      when : "!A1&A2&B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1540.53;
      when : "!A1&A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2502.16;
      when : "!A1&A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 815.421;
      when : "!A1&A2&B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1232.34;
      when : "A1&!A2&!B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1535.23;
      when : "A1&!A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1640.51;
      when : "A1&!A2&!B1&B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1540.53;
      when : "A1&!A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1550.72;
      when : "A1&!A2&B1&!B2&!C1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1540.53;
      when : "A1&!A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2502.16;
      when : "A1&!A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 815.421;
      when : "A1&!A2&B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2492;
      when : "A1&A2&!B1&!B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 776.755;
      when : "A1&A2&!B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2508.8;
      when : "A1&A2&!B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 799.894;
      when : "A1&A2&!B1&B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2508.79;
      when : "A1&A2&B1&!B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 799.894;
      when : "A1&A2&B1&!B2&C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1000.96;
      when : "A1&A2&B1&B2&!C1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 608.481;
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
    cell_leakage_power : 2434.83;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 2245.82;
      when : "!A&!B&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2344.18;
      when : "!A&B&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2277.9;
      when : "A&!B&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2871.41;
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
    cell_leakage_power : 3229.01;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 2550.96;
      when : "!A0&!A1&!S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3253.76;
      when : "!A0&!A1&S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2872.89;
      when : "!A0&A1&!S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4090.95;
      when : "!A0&A1&S&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3388.17;
      when : "A0&!A1&!S&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3575.7;
      when : "A0&!A1&S&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2698.44;
      when : "A0&A1&!S&X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3401.24;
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
    cell_leakage_power : 826.751;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 159.424;
      when : "!A&!B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.101;
      when : "!A&!B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 186.545;
      when : "!A&B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 624.262;
      when : "!A&B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 177.714;
      when : "A&!B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 534.475;
      when : "A&!B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 488.999;
      when : "A&B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4226.49;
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
    cell_leakage_power : 805.192;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 2212.07;
      when : "!A&!B&!C&!D&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1499.49;
      when : "!A&!B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1326.1;
      when : "!A&!B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 558.517;
      when : "!A&!B&C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1314.42;
      when : "!A&B&!C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 538.021;
      when : "!A&B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 559.376;
      when : "!A&B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 403.405;
      when : "!A&B&C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1313.31;
      when : "A&!B&!C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 517.575;
      when : "A&!B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 539.631;
      when : "A&!B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 390.495;
      when : "A&!B&C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 572.035;
      when : "A&B&!C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 380.807;
      when : "A&B&!C&D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 414.929;
      when : "A&B&C&!D&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 342.886;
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
    cell_leakage_power : 10791.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 12935;
      when : "!A&!X";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 8647.18;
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
    cell_leakage_power : 980.928;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 553.022;
      when : "!A&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1408.83;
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
    cell_leakage_power : 1021.41;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 180.474;
      when : "!A&!B&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 588.642;
      when : "!A&B&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 498.852;
      when : "A&!B&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2817.67;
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
    cell_leakage_power : 3770.31;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 3458.18;
      when : "!A&!B&!C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4157.21;
      when : "!A&!B&C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4201.2;
      when : "!A&B&!C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3839.97;
      when : "!A&B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4111.39;
      when : "A&!B&!C&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4013.41;
      when : "A&!B&C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4034.06;
      when : "A&B&!C&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2347.03;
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
