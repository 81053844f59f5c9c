library (irva_tt_1p20V_25C) {
  comment : "Irva characterisation of ihp-sg13g2 cells from their netlists, ngspice, mos_tt";
  date : "2026-12-17";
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
  operating_conditions (irva_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irva_tt_1p20V_25C;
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
    cell_leakage_power : 109.918;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      value : 87.8394;
      when : "!A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 121.896;
      when : "!A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 105.594;
      when : "!A1&A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 124.989;
      when : "!A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 78.969;
      when : "A1&!A2&!B1&Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 124.989;
      when : "A1&!A2&B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 138.819;
      when : "A1&A2&!B1&!Y";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 96.2464;
      when : "A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00303975;
      rise_capacitance : 0.00301061;
      rise_capacitance_range (0.00281055, 0.00325008);
      fall_capacitance : 0.00306888;
      fall_capacitance_range (0.00268046, 0.00347878);
      internal_power () {
        related_pg_pin : VDD;
        when : "(!A2 * !B1)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000716939, -0.000717171, -0.000717012, -0.000716976, -0.000716838, -0.000716717, -0.000716236" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0010504, 0.001051, 0.00105087, 0.00105073, 0.00105061, 0.00105055, 0.00105061" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "(!A2 * B1)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-8.56365e-05, -8.5444e-05, -8.54073e-05, -8.53881e-05, -8.54458e-05, -8.54591e-05, -8.55156e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "8.69408e-05, 8.65532e-05, 8.65466e-05, 8.65562e-05, 8.6498e-05, 8.66346e-05, 8.64086e-05" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "(A2 * B1)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000353663, 0.000209483, 0.000176825, 0.000148865, 0.000125765, 0.000106661, 9.06348e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000120607, 0.00012059, 0.000120435, 0.000120196, 0.000120408, 0.000120461, 0.000120416" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000353663, 0.000209483, 0.000176825, 0.000148865, 0.000125765, 0.000106661, 9.06348e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0010504, 0.001051, 0.00105087, 0.00105073, 0.00105061, 0.00105055, 0.00105061" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00312402;
      rise_capacitance : 0.00317585;
      rise_capacitance_range (0.00279298, 0.00350942);
      fall_capacitance : 0.00307219;
      fall_capacitance_range (0.00276226, 0.00342877);
      internal_power () {
        related_pg_pin : VDD;
        when : "(!A1 * !B1)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-5.88058e-05, -5.88977e-05, -5.87435e-05, -5.86992e-05, -5.86407e-05, -5.86257e-05, -5.86915e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000444025, 0.000361512, 0.000341564, 0.000323462, 0.00030746, 0.000293258, 0.000280412" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "(!A1 * B1)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-8.50065e-05, -8.4706e-05, -8.46693e-05, -8.46921e-05, -8.47798e-05, -8.47571e-05, -8.48076e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "8.64186e-05, 8.60466e-05, 8.58332e-05, 8.58302e-05, 8.5772e-05, 8.59506e-05, 8.57288e-05" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        when : "(A1 * B1)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000354269, 0.000210149, 0.000177479, 0.000149585, 0.000126473, 0.000107357, 9.13368e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000120271, 0.000119906, 0.000119619, 0.000119578, 0.00011973, 0.000119747, 0.00011972" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000354269, 0.000210149, 0.000177479, 0.000149585, 0.000126473, 0.000107357, 9.13368e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000444025, 0.000361512, 0.000341564, 0.000323462, 0.00030746, 0.000293258, 0.000280412" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00297151;
      rise_capacitance : 0.0030442;
      rise_capacitance_range (0.00257895, 0.00349902);
      fall_capacitance : 0.00289882;
      fall_capacitance_range (0.00264888, 0.00325265);
      internal_power () {
        related_pg_pin : VDD;
        when : "(A1 * A2)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00114134, 0.00114096, 0.00114077, 0.00114077, 0.00114088, 0.00114089, 0.00114103" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "5.6035e-06, 6.2689e-06, 6.4465e-06, 6.7087e-06, 6.9427e-06, 6.9343e-06, 7.0711e-06" \
          );
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00114134, 0.00114096, 0.00114077, 0.00114077, 0.00114088, 0.00114089, 0.00114103" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "5.6035e-06, 6.2689e-06, 6.4465e-06, 6.7087e-06, 6.9427e-06, 6.9343e-06, 7.0711e-06" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0475696, 0.178437, 0.268051, 0.416053, 0.663733, 1.07644, 1.76423", \
            "0.0740455, 0.206331, 0.296352, 0.444702, 0.692639, 1.10552, 1.79343", \
            "0.090442, 0.230766, 0.320936, 0.469476, 0.71761, 1.13064, 1.81864", \
            "0.110689, 0.279129, 0.369495, 0.518252, 0.766641, 1.17999, 1.86819", \
            "0.131511, 0.35798, 0.463356, 0.615839, 0.864595, 1.27819, 1.96677", \
            "0.152875, 0.467002, 0.604862, 0.793001, 1.06042, 1.47482, 2.1637", \
            "0.179871, 0.609521, 0.797719, 1.04798, 1.38825, 1.86111, 2.5583" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297829, 0.209312, 0.33424, 0.540832, 0.886734, 1.46325, 2.4241", \
            "0.0343941, 0.209315, 0.334239, 0.540829, 0.886735, 1.46323, 2.4241", \
            "0.0449944, 0.209812, 0.33424, 0.540831, 0.88673, 1.46323, 2.4241", \
            "0.0650475, 0.222632, 0.338736, 0.540837, 0.886733, 1.46325, 2.42406", \
            "0.102985, 0.271674, 0.374044, 0.558588, 0.889261, 1.46324, 2.4241", \
            "0.169233, 0.368746, 0.477878, 0.645485, 0.941349, 1.47821, 2.42409", \
            "0.26819, 0.529209, 0.66021, 0.850111, 1.1383, 1.61229, 2.48068" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382687, 0.132904, 0.196763, 0.301928, 0.477639, 0.770192, 1.25755", \
            "0.066879, 0.163233, 0.227244, 0.332536, 0.50834, 0.800951, 1.28835", \
            "0.0876144, 0.194084, 0.258063, 0.363353, 0.53918, 0.831816, 1.31923", \
            "0.11681, 0.256196, 0.320711, 0.42575, 0.601422, 0.893982, 1.38136", \
            "0.156408, 0.35242, 0.438813, 0.552274, 0.727209, 1.01924, 1.50627", \
            "0.209347, 0.483313, 0.606879, 0.767998, 0.978542, 1.27173, 1.75737", \
            "0.280194, 0.657881, 0.832478, 1.06322, 1.36545, 1.75467, 2.26433" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287984, 0.150754, 0.235352, 0.375156, 0.609137, 0.998936, 1.64845", \
            "0.0378954, 0.150765, 0.235356, 0.37516, 0.609135, 0.998939, 1.64845", \
            "0.05251, 0.153578, 0.235395, 0.375165, 0.60913, 0.998928, 1.64842", \
            "0.076658, 0.177237, 0.247061, 0.376646, 0.609135, 0.998937, 1.6484", \
            "0.114574, 0.247182, 0.30641, 0.412697, 0.618985, 0.998943, 1.64845", \
            "0.173529, 0.364371, 0.443508, 0.548514, 0.713349, 1.03793, 1.65009", \
            "0.267157, 0.544473, 0.658692, 0.805305, 0.997531, 1.26567, 1.7725" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0554184, 0.185803, 0.27545, 0.423496, 0.671215, 1.08396, 1.77178", \
            "0.083353, 0.214389, 0.304216, 0.452408, 0.700237, 1.11305, 1.80092", \
            "0.102449, 0.239275, 0.329198, 0.477498, 0.725426, 1.13831, 1.82622", \
            "0.127809, 0.28811, 0.378256, 0.52673, 0.774829, 1.18793, 1.87596", \
            "0.156889, 0.369647, 0.473267, 0.624838, 0.873276, 1.28656, 1.97483", \
            "0.190098, 0.483232, 0.618086, 0.803933, 1.06965, 1.48369, 2.17221", \
            "0.234481, 0.633676, 0.816919, 1.06317, 1.40041, 1.87111, 2.5674" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373342, 0.21748, 0.342558, 0.549308, 0.895373, 1.47207, 2.43308", \
            "0.0403561, 0.21748, 0.342558, 0.549307, 0.895384, 1.47205, 2.43309", \
            "0.0504333, 0.217807, 0.342558, 0.549308, 0.895376, 1.47206, 2.43308", \
            "0.0704769, 0.229619, 0.346592, 0.549312, 0.895371, 1.47206, 2.43308", \
            "0.108074, 0.276991, 0.380557, 0.566239, 0.897716, 1.47206, 2.43306", \
            "0.171145, 0.373877, 0.483184, 0.651392, 0.948759, 1.48659, 2.43307", \
            "0.263461, 0.533196, 0.664938, 0.85527, 1.14383, 1.61935, 2.48897" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0428653, 0.137192, 0.201025, 0.306173, 0.481874, 0.774417, 1.26176", \
            "0.0707064, 0.166521, 0.230495, 0.335747, 0.511519, 0.804113, 1.29149", \
            "0.0915459, 0.194759, 0.258866, 0.364235, 0.540105, 0.832749, 1.32016", \
            "0.121638, 0.250249, 0.315695, 0.421288, 0.59733, 0.890175, 1.37769", \
            "0.161726, 0.339619, 0.421213, 0.535324, 0.711888, 1.00493, 1.49266", \
            "0.215451, 0.468539, 0.580801, 0.730225, 0.935965, 1.23414, 1.7223", \
            "0.290003, 0.646125, 0.806356, 1.01615, 1.29324, 1.66428, 2.18082" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287791, 0.150756, 0.235358, 0.375156, 0.609137, 0.998938, 1.64842", \
            "0.0333695, 0.15076, 0.235356, 0.375164, 0.609122, 0.998939, 1.64846", \
            "0.0438311, 0.152689, 0.2354, 0.375168, 0.609119, 0.998936, 1.64844", \
            "0.0643192, 0.169005, 0.243807, 0.376591, 0.609119, 0.998937, 1.64845", \
            "0.100878, 0.220556, 0.286751, 0.402876, 0.617387, 0.998929, 1.64842", \
            "0.159325, 0.316661, 0.391777, 0.503396, 0.686913, 1.0299, 1.65107", \
            "0.247338, 0.475235, 0.573078, 0.706588, 0.900496, 1.19947, 1.7446" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * !A2)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282713, 0.124901, 0.190809, 0.299583, 0.481553, 0.784738, 1.28997", \
            "0.0520244, 0.154695, 0.22083, 0.329856, 0.512047, 0.815399, 1.32074", \
            "0.0651767, 0.185364, 0.251358, 0.360351, 0.542583, 0.845992, 1.3514", \
            "0.0824274, 0.245792, 0.31364, 0.422326, 0.604374, 0.907705, 1.41312", \
            "0.104368, 0.333188, 0.427467, 0.547941, 0.729441, 1.03229, 1.53737", \
            "0.131077, 0.446329, 0.5816, 0.755184, 0.978075, 1.2833, 1.78729", \
            "0.161565, 0.589039, 0.778367, 1.02665, 1.34911, 1.75982, 2.29077" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0212106, 0.155064, 0.248231, 0.402308, 0.660287, 1.09026, 1.80688", \
            "0.0370945, 0.155065, 0.248233, 0.402311, 0.660296, 1.09026, 1.80686", \
            "0.0510112, 0.159712, 0.248277, 0.402305, 0.660296, 1.09026, 1.80687", \
            "0.0726045, 0.188188, 0.263267, 0.404423, 0.660287, 1.09026, 1.80688", \
            "0.106248, 0.262949, 0.329027, 0.445659, 0.671893, 1.09027, 1.80686", \
            "0.16052, 0.380909, 0.471967, 0.590365, 0.774564, 1.1333, 1.80857", \
            "0.251807, 0.556361, 0.687388, 0.855448, 1.07304, 1.37475, 1.9404" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200553, 0.0704241, 0.104701, 0.161289, 0.255968, 0.413732, 0.676628", \
            "0.0432532, 0.105544, 0.139951, 0.196648, 0.291419, 0.449244, 0.712188", \
            "0.0562547, 0.140651, 0.175204, 0.231896, 0.326662, 0.484475, 0.747449", \
            "0.0737557, 0.197601, 0.243926, 0.303043, 0.397713, 0.555442, 0.818331", \
            "0.0961489, 0.27821, 0.347781, 0.433654, 0.540791, 0.698229, 0.960831", \
            "0.123296, 0.386876, 0.491478, 0.621444, 0.782739, 0.981442, 1.24675", \
            "0.153965, 0.528323, 0.682461, 0.877447, 1.12221, 1.42352, 1.79306" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100477, 0.0765217, 0.122831, 0.199418, 0.327685, 0.541408, 0.897708", \
            "0.0258609, 0.0779054, 0.12283, 0.199432, 0.32766, 0.541419, 0.897664", \
            "0.0387795, 0.0893449, 0.127515, 0.19959, 0.327672, 0.541444, 0.897625", \
            "0.0597319, 0.126522, 0.155264, 0.214018, 0.329798, 0.541417, 0.897687", \
            "0.0934636, 0.194057, 0.231053, 0.278955, 0.369051, 0.552419, 0.897703", \
            "0.148487, 0.301717, 0.357574, 0.426263, 0.513753, 0.650717, 0.938014", \
            "0.241021, 0.471002, 0.55744, 0.662897, 0.792432, 0.953466, 1.17237" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * A2)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347232, 0.166422, 0.256155, 0.404239, 0.651971, 1.06471, 1.75253", \
            "0.0587331, 0.193206, 0.283284, 0.431749, 0.679809, 1.09279, 1.78077", \
            "0.0730559, 0.221384, 0.311274, 0.459708, 0.707845, 1.12094, 1.80901", \
            "0.0921756, 0.279666, 0.368915, 0.516874, 0.764772, 1.17781, 1.86593", \
            "0.117478, 0.374465, 0.484079, 0.633745, 0.8806, 1.29293, 1.98066", \
            "0.150471, 0.498316, 0.651752, 0.85179, 1.11581, 1.52608, 2.2121", \
            "0.192682, 0.657165, 0.86799, 1.14798, 1.51689, 1.99634, 2.68091" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296452, 0.209315, 0.334241, 0.540826, 0.886741, 1.46325, 2.42409", \
            "0.0440057, 0.209315, 0.334235, 0.540831, 0.886741, 1.46325, 2.42409", \
            "0.0576252, 0.210606, 0.334239, 0.540825, 0.886741, 1.46325, 2.42408", \
            "0.0795173, 0.231686, 0.341131, 0.540826, 0.886741, 1.46324, 2.4241", \
            "0.113662, 0.302114, 0.393629, 0.565681, 0.888818, 1.46323, 2.4241", \
            "0.168868, 0.424047, 0.535354, 0.688039, 0.96121, 1.47938, 2.42409", \
            "0.261542, 0.604578, 0.758579, 0.960832, 1.23238, 1.66519, 2.49185" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0202357, 0.0706176, 0.104891, 0.161472, 0.256155, 0.413913, 0.67682", \
            "0.0435544, 0.105836, 0.140243, 0.19694, 0.291711, 0.449526, 0.712484", \
            "0.0564587, 0.140947, 0.175503, 0.232194, 0.326957, 0.484793, 0.747754", \
            "0.0735814, 0.197916, 0.24423, 0.303336, 0.39801, 0.555735, 0.818626", \
            "0.0948242, 0.278285, 0.347999, 0.433925, 0.541051, 0.698507, 0.961121", \
            "0.118949, 0.385959, 0.491051, 0.621372, 0.782871, 0.981642, 1.24698", \
            "0.142422, 0.524104, 0.679679, 0.875816, 1.12142, 1.42326, 1.79308" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100411, 0.0765245, 0.122835, 0.199427, 0.327677, 0.541424, 0.897664", \
            "0.0255453, 0.0778178, 0.122834, 0.199435, 0.32768, 0.541433, 0.897648", \
            "0.0385566, 0.0891016, 0.127394, 0.199577, 0.327688, 0.541411, 0.897636", \
            "0.0598535, 0.126173, 0.154979, 0.213841, 0.32975, 0.541441, 0.897699", \
            "0.0943498, 0.193971, 0.230808, 0.278649, 0.36881, 0.552342, 0.897702", \
            "0.15065, 0.302779, 0.358081, 0.426348, 0.513609, 0.650545, 0.937855", \
            "0.245061, 0.475188, 0.560568, 0.664848, 0.793383, 0.953768, 1.17239" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        sdf_cond : "(A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A1 * !A2)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438956, 0.176025, 0.265897, 0.4141, 0.661925, 1.07474, 1.76259", \
            "0.0704786, 0.202862, 0.293064, 0.441632, 0.689773, 1.10281, 1.79083", \
            "0.089126, 0.231002, 0.321048, 0.469591, 0.717812, 1.13097, 1.81909", \
            "0.114194, 0.289188, 0.378635, 0.526742, 0.774737, 1.18784, 1.87599", \
            "0.1471, 0.387677, 0.494676, 0.643547, 0.890535, 1.30295, 1.99072", \
            "0.190118, 0.516916, 0.66671, 0.863649, 1.12568, 1.53606, 2.22215", \
            "0.245572, 0.682611, 0.888885, 1.16474, 1.53008, 2.00669, 2.6909" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037291, 0.21748, 0.342554, 0.549308, 0.895384, 1.47207, 2.43307", \
            "0.0466057, 0.21748, 0.342554, 0.549309, 0.895386, 1.47206, 2.43306", \
            "0.0624146, 0.218198, 0.342557, 0.549302, 0.895384, 1.47205, 2.43309", \
            "0.0859805, 0.237293, 0.348348, 0.549306, 0.895386, 1.47206, 2.43305", \
            "0.122169, 0.306107, 0.398644, 0.572467, 0.897099, 1.47206, 2.43308", \
            "0.179375, 0.429524, 0.539837, 0.692555, 0.967541, 1.48737, 2.43305", \
            "0.273603, 0.612409, 0.764991, 0.96598, 1.23665, 1.67107, 2.49949" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204212, 0.0708792, 0.105208, 0.161885, 0.256709, 0.414696, 0.677944", \
            "0.0440478, 0.1061, 0.14056, 0.19735, 0.292261, 0.450309, 0.7136", \
            "0.0572413, 0.141236, 0.175822, 0.232607, 0.327514, 0.485567, 0.74887", \
            "0.0749195, 0.198426, 0.244651, 0.303745, 0.398568, 0.556521, 0.819756", \
            "0.0973002, 0.279279, 0.348809, 0.434601, 0.541622, 0.699299, 0.962253", \
            "0.123925, 0.388016, 0.492745, 0.62276, 0.784025, 0.982618, 1.24811", \
            "0.153605, 0.528497, 0.683309, 0.878805, 1.12387, 1.42527, 1.79474" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126857, 0.0816293, 0.127881, 0.204422, 0.332634, 0.546353, 0.902584", \
            "0.0325296, 0.0829178, 0.127886, 0.204423, 0.332632, 0.546347, 0.902592", \
            "0.049743, 0.0941619, 0.132433, 0.204556, 0.332628, 0.546321, 0.902586", \
            "0.0769512, 0.131711, 0.15995, 0.218817, 0.33473, 0.546368, 0.902594", \
            "0.120329, 0.202145, 0.237008, 0.283577, 0.373727, 0.55722, 0.902596", \
            "0.189893, 0.315217, 0.3674, 0.433307, 0.518817, 0.655457, 0.942678", \
            "0.303393, 0.494212, 0.574835, 0.675428, 0.801169, 0.959552, 1.17721" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438956, 0.176025, 0.265897, 0.4141, 0.661925, 1.07474, 1.76259", \
            "0.0704786, 0.202862, 0.293064, 0.441632, 0.689773, 1.10281, 1.79083", \
            "0.089126, 0.231002, 0.321048, 0.469591, 0.717812, 1.13097, 1.81909", \
            "0.114194, 0.289188, 0.378635, 0.526742, 0.774737, 1.18784, 1.87599", \
            "0.1471, 0.387677, 0.494676, 0.643547, 0.890535, 1.30295, 1.99072", \
            "0.190118, 0.516916, 0.66671, 0.863649, 1.12568, 1.53606, 2.22215", \
            "0.245572, 0.682611, 0.888885, 1.16474, 1.53008, 2.00669, 2.6909" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037291, 0.21748, 0.342554, 0.549308, 0.895384, 1.47207, 2.43307", \
            "0.0466057, 0.21748, 0.342554, 0.549309, 0.895386, 1.47206, 2.43306", \
            "0.0624146, 0.218198, 0.342557, 0.549302, 0.895384, 1.47205, 2.43309", \
            "0.0859805, 0.237293, 0.348348, 0.549306, 0.895386, 1.47206, 2.43305", \
            "0.122169, 0.306107, 0.398644, 0.572467, 0.897099, 1.47206, 2.43308", \
            "0.179375, 0.429524, 0.539837, 0.692555, 0.967541, 1.48737, 2.43305", \
            "0.273603, 0.612409, 0.764991, 0.96598, 1.23665, 1.67107, 2.49949" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204212, 0.0708792, 0.105208, 0.161885, 0.256709, 0.414696, 0.677944", \
            "0.0440478, 0.1061, 0.14056, 0.19735, 0.292261, 0.450309, 0.7136", \
            "0.0572413, 0.141236, 0.175822, 0.232607, 0.327514, 0.485567, 0.74887", \
            "0.0749195, 0.198426, 0.244651, 0.303745, 0.398568, 0.556521, 0.819756", \
            "0.0973002, 0.279279, 0.348809, 0.434601, 0.541622, 0.699299, 0.962253", \
            "0.123925, 0.388016, 0.492745, 0.62276, 0.784025, 0.982618, 1.24811", \
            "0.153965, 0.528497, 0.683309, 0.878805, 1.12387, 1.42527, 1.79474" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126857, 0.0816293, 0.127881, 0.204422, 0.332634, 0.546353, 0.902584", \
            "0.0325296, 0.0829178, 0.127886, 0.204423, 0.332632, 0.546347, 0.902592", \
            "0.049743, 0.0941619, 0.132433, 0.204556, 0.332628, 0.546321, 0.902586", \
            "0.0769512, 0.131711, 0.15995, 0.218817, 0.33473, 0.546368, 0.902594", \
            "0.120329, 0.202145, 0.237008, 0.283577, 0.373727, 0.55722, 0.902596", \
            "0.189893, 0.315217, 0.3674, 0.433307, 0.518817, 0.655457, 0.942678", \
            "0.303393, 0.494212, 0.574835, 0.675428, 0.801169, 0.959552, 1.17721" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00405294, 0.0043524, 0.00437697, 0.00439294, 0.00440306, 0.0044094, 0.00441319", \
            "0.00379756, 0.00416369, 0.00424463, 0.00430731, 0.00435196, 0.00438167, 0.00440066", \
            "0.00375498, 0.00404943, 0.00414546, 0.00423133, 0.00429907, 0.00434709, 0.00437906", \
            "0.00379631, 0.00394932, 0.00403321, 0.00412722, 0.00421604, 0.00428773, 0.00433956", \
            "0.00421739, 0.00402171, 0.00403766, 0.00408316, 0.00415159, 0.00422586, 0.00429093", \
            "0.00582779, 0.00474593, 0.00456797, 0.00443469, 0.00435411, 0.00432554, 0.00433274", \
            "0.00997425, 0.00736803, 0.00671512, 0.00611542, 0.00559556, 0.00518385, 0.00489012" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00395895, 0.00411592, 0.00414448, 0.00417236, 0.00420005, 0.0042274, 0.00425448", \
            "0.00367474, 0.00395567, 0.00401851, 0.00407242, 0.00411848, 0.00415802, 0.00419287", \
            "0.00371653, 0.00390322, 0.00397214, 0.00403605, 0.00409139, 0.00413826, 0.00417809", \
            "0.00400869, 0.00393939, 0.00397761, 0.0040276, 0.00407966, 0.00412718, 0.00416905", \
            "0.00484471, 0.00430655, 0.0042264, 0.00418404, 0.00417325, 0.00418235, 0.0042009", \
            "0.00682493, 0.00555371, 0.00521409, 0.00491621, 0.00468376, 0.00452287, 0.00442137", \
            "0.0111433, 0.00886554, 0.00806786, 0.00725029, 0.00648435, 0.00583763, 0.00533745" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00493631, 0.00504273, 0.00505908, 0.00507407, 0.00508822, 0.00510176, 0.00511484", \
            "0.00476702, 0.00494824, 0.00498863, 0.00502288, 0.0050511, 0.00507404, 0.00509316", \
            "0.00473119, 0.00489615, 0.00494496, 0.00498967, 0.00502762, 0.00505823, 0.00508271", \
            "0.00475886, 0.0048564, 0.00490081, 0.00494905, 0.00499522, 0.00503484, 0.0050669", \
            "0.005112, 0.00496452, 0.00496143, 0.00497398, 0.0049992, 0.00503007, 0.00506039", \
            "0.00655876, 0.0057035, 0.00552515, 0.00537866, 0.00527038, 0.00520166, 0.00516479", \
            "0.0103837, 0.00834636, 0.00771692, 0.00711305, 0.00657508, 0.00613402, 0.00579985" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00479854, 0.00490197, 0.00492616, 0.0049512, 0.00497704, 0.00500329, 0.00502966", \
            "0.00455675, 0.0047799, 0.00482731, 0.00486956, 0.00490733, 0.00494134, 0.00497268", \
            "0.00451071, 0.00472441, 0.00478297, 0.00483623, 0.00488308, 0.00492363, 0.0049593", \
            "0.00458909, 0.00469957, 0.00475304, 0.00480855, 0.00486087, 0.00490702, 0.0049472", \
            "0.00508127, 0.00487933, 0.00486957, 0.00487861, 0.00490092, 0.00492948, 0.00495946", \
            "0.0066693, 0.00575218, 0.00554471, 0.00537277, 0.00524463, 0.00515955, 0.00510905", \
            "0.0104889, 0.00847624, 0.00782959, 0.00719826, 0.00663104, 0.0061651, 0.00580924" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VDD;
        when : "(!A1 * !A2)";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00220525, 0.00260969, 0.00264936, 0.00267573, 0.00269276, 0.00270345, 0.00270999", \
            "0.00211844, 0.00237101, 0.0024622, 0.00254148, 0.00260262, 0.00264535, 0.00267363", \
            "0.00227602, 0.00231215, 0.00238501, 0.0024674, 0.00254332, 0.0026029, 0.0026453", \
            "0.00271384, 0.00240414, 0.00240244, 0.00243642, 0.00249421, 0.00255626, 0.00260904", \
            "0.00376756, 0.00290671, 0.00275323, 0.00264491, 0.00259175, 0.00258692, 0.00260954", \
            "0.00612982, 0.00437712, 0.00395623, 0.00356371, 0.00323218, 0.00299131, 0.00284376", \
            "0.0111816, 0.00805328, 0.00716859, 0.00626349, 0.00537988, 0.00458896, 0.00394907" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00209726, 0.00253706, 0.00256981, 0.00259076, 0.00260392, 0.00261206, 0.00261697", \
            "0.00188056, 0.00232365, 0.00242447, 0.0025007, 0.00255412, 0.00258927, 0.00261157", \
            "0.00200524, 0.00222681, 0.00233509, 0.00243121, 0.00250584, 0.00255817, 0.00259269", \
            "0.00242452, 0.00224076, 0.0022985, 0.00237769, 0.00245682, 0.00252128, 0.00256784", \
            "0.00347916, 0.00265151, 0.0025521, 0.00251078, 0.00251606, 0.00254407, 0.0025755", \
            "0.00585744, 0.00404608, 0.00364579, 0.00330527, 0.00305007, 0.00288482, 0.00278763", \
            "0.0109323, 0.00770146, 0.00677364, 0.00586337, 0.00502527, 0.00432269, 0.00378439" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VDD;
        when : "(!A1 * A2)";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0022009, 0.00260949, 0.00264923, 0.00267564, 0.00269265, 0.00270314, 0.00270957", \
            "0.00210255, 0.00236677, 0.0024593, 0.00253939, 0.00260117, 0.0026443, 0.00267278", \
            "0.00224849, 0.00230221, 0.00237799, 0.0024626, 0.00254002, 0.00260062, 0.0026437", \
            "0.00265842, 0.00237997, 0.00238406, 0.00242315, 0.00248504, 0.00255013, 0.00260504", \
            "0.00364815, 0.00284724, 0.00270546, 0.00260799, 0.0025646, 0.00256795, 0.00259673", \
            "0.00587919, 0.00422957, 0.003834, 0.00346489, 0.00315499, 0.00293355, 0.00280255", \
            "0.0106756, 0.00768734, 0.00685838, 0.00600611, 0.00517099, 0.00442403, 0.00382367" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00216341, 0.00260578, 0.00263705, 0.00265688, 0.00266933, 0.00267695, 0.00268153", \
            "0.00192651, 0.00242791, 0.00252775, 0.00260113, 0.00265176, 0.00268463, 0.00270536", \
            "0.00202688, 0.00232703, 0.00244138, 0.00253774, 0.0026099, 0.0026594, 0.00269166", \
            "0.00241476, 0.00231326, 0.00239098, 0.002481, 0.00256318, 0.0026266, 0.0026709", \
            "0.00341655, 0.00266389, 0.00259626, 0.00258381, 0.00260811, 0.0026449, 0.00267852", \
            "0.00568745, 0.00395833, 0.00359203, 0.00329403, 0.00308194, 0.00294965, 0.00287191", \
            "0.0105353, 0.00742945, 0.00653909, 0.00567828, 0.00490301, 0.00426814, 0.00378793" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VDD;
        when : "(A1 * !A2)";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00326372, 0.0035971, 0.00364232, 0.00367729, 0.00370469, 0.00372652, 0.00374502", \
            "0.00309051, 0.00336476, 0.00345948, 0.00354513, 0.00361528, 0.00366878, 0.00370851", \
            "0.00319815, 0.00329859, 0.00337949, 0.00347009, 0.00355548, 0.00362587, 0.00367976", \
            "0.0035567, 0.00336837, 0.003383, 0.003431, 0.0035017, 0.00357639, 0.00364191", \
            "0.00446797, 0.00382023, 0.00369589, 0.00361251, 0.00358094, 0.00359515, 0.00363459", \
            "0.00658497, 0.00517588, 0.00480752, 0.00445989, 0.00416713, 0.00395964, 0.00384061", \
            "0.011241, 0.00858612, 0.00780093, 0.00698168, 0.00617196, 0.00544481, 0.00486007" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00294312, 0.00337944, 0.00341059, 0.00343037, 0.0034428, 0.00345041, 0.003455", \
            "0.00270228, 0.00320193, 0.00330147, 0.00337472, 0.00342525, 0.0034581, 0.00347884", \
            "0.00279995, 0.00310109, 0.00321516, 0.00331138, 0.00338348, 0.0034329, 0.00346507", \
            "0.00318123, 0.00308704, 0.00316471, 0.00325462, 0.00333675, 0.0034001, 0.00344439", \
            "0.00416201, 0.00343684, 0.00336959, 0.00335728, 0.00338159, 0.00341847, 0.00345199", \
            "0.00639018, 0.00472893, 0.00436435, 0.004067, 0.00385519, 0.00372301, 0.0036453", \
            "0.0111706, 0.00818937, 0.00730747, 0.00644983, 0.00567565, 0.00504118, 0.0045612" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00326372, 0.0035971, 0.00364232, 0.00367729, 0.00370469, 0.00372652, 0.00374502", \
            "0.00309051, 0.00336476, 0.00345948, 0.00354513, 0.00361528, 0.00366878, 0.00370851", \
            "0.00319815, 0.00329859, 0.00337949, 0.00347009, 0.00355548, 0.00362587, 0.00367976", \
            "0.0035567, 0.00336837, 0.003383, 0.003431, 0.0035017, 0.00357639, 0.00364191", \
            "0.00446797, 0.00382023, 0.00369589, 0.00361251, 0.00358094, 0.00359515, 0.00363459", \
            "0.00658497, 0.00517588, 0.00480752, 0.00445989, 0.00416713, 0.00395964, 0.00384061", \
            "0.011241, 0.00858612, 0.00780093, 0.00698168, 0.00617196, 0.00544481, 0.00486007" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00294312, 0.00337944, 0.00341059, 0.00343037, 0.0034428, 0.00345041, 0.003455", \
            "0.00270228, 0.00320193, 0.00330147, 0.00337472, 0.00342525, 0.0034581, 0.00347884", \
            "0.00279995, 0.00310109, 0.00321516, 0.00331138, 0.00338348, 0.0034329, 0.00346507", \
            "0.00318123, 0.00308704, 0.00316471, 0.00325462, 0.00333675, 0.0034001, 0.00344439", \
            "0.00416201, 0.00343684, 0.00336959, 0.00335728, 0.00338159, 0.00341847, 0.00345199", \
            "0.00639018, 0.00472893, 0.00436435, 0.004067, 0.00385519, 0.00372301, 0.0036453", \
            "0.0111706, 0.00818937, 0.00730747, 0.00644983, 0.00567565, 0.00504118, 0.0045612" \
          );
        }
      }
    }
  }
}
