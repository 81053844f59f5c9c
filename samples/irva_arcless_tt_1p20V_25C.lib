library (irva_arcless_tt_1p20V_25C) {
  comment : "Irva characterisation of ihp-sg13g2 cells from their netlists, ngspice, mos_tt";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (irva_arcless_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irva_arcless_tt_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  char_config () {
    internal_power_calculation : exclude_switching_on_rise_and_fall;
  }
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
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    cell_leakage_power : 58.0328;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L_HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sg13g2_decap_4) {
    area : 7.2576;
    cell_footprint : "decap";
    cell_leakage_power : 395.599;
    is_decap_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    is_filler_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (sg13g2_sighold) {
    area : 9.072;
    cell_footprint : "sighold";
    cell_leakage_power : 155.813;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 178.481;
      when : "!SH";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 133.145;
      when : "SH";
      related_pg_pin : VDD;
    }
    pin (SH) {
      direction : inout;
      driver_type : bus_hold;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0210052;
      rise_capacitance : 0.0315653;
      rise_capacitance_range (0.00261418, 0.103466);
      fall_capacitance : 0.010445;
      fall_capacitance_range (0.00201138, 0.0308219);
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00501495, 0.006398, 0.00789457, 0.010968, 0.0171461, 0.0294464, 0.0539695" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00407858, 0.0041966, 0.00473122, 0.00638319, 0.0107203, 0.0207968, 0.0427568" \
          );
        }
      }
    }
  }
}
