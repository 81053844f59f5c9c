library (irva_tt_1p20V_25C) {
  comment : "Irva characterisation of ihp-sg13g2 cells from their netlists, ngspice, mos_tt";
  date : "2026-12-16";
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
  cell (sg13g2_a21oi_1) {
    area : 9.072;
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
      value : 96.2462;
      when : "A1&A2&B1&!Y";
      related_pg_pin : VDD;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00383801;
      rise_capacitance : 0.0038387;
      rise_capacitance_range (0.00381268, 0.00385525);
      fall_capacitance : 0.00383732;
      fall_capacitance_range (0.00381317, 0.00385548);
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00375071;
      rise_capacitance : 0.00378301;
      rise_capacitance_range (0.00375776, 0.00380082);
      fall_capacitance : 0.00371842;
      fall_capacitance_range (0.00367411, 0.00375013);
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00398822;
      rise_capacitance : 0.00398816;
      rise_capacitance_range (0.00398551, 0.00398886);
      fall_capacitance : 0.00398829;
      fall_capacitance_range (0.00398376, 0.00399633);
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
            "0.0450927, 0.176258, 0.26599, 0.414124, 0.661944, 1.0748, 1.76273", \
            "0.0699103, 0.203275, 0.293464, 0.441982, 0.69012, 1.10321, 1.79133", \
            "0.0850838, 0.227552, 0.31788, 0.466596, 0.714919, 1.12816, 1.81639", \
            "0.10421, 0.275991, 0.366501, 0.5154, 0.763943, 1.1774, 1.8658", \
            "0.125901, 0.354711, 0.46051, 0.613255, 0.862093, 1.2758, 1.96443", \
            "0.151226, 0.46446, 0.602407, 0.790719, 1.05836, 1.47274, 2.16168", \
            "0.179855, 0.608662, 0.796484, 1.04648, 1.38664, 1.8595, 2.55667" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297805, 0.209312, 0.334231, 0.540812, 0.886707, 1.46319, 2.424", \
            "0.0361859, 0.209314, 0.334237, 0.54083, 0.886715, 1.4632, 2.424", \
            "0.048075, 0.210085, 0.334239, 0.54083, 0.886717, 1.4632, 2.424", \
            "0.069988, 0.2238, 0.339243, 0.540857, 0.886714, 1.4632, 2.424", \
            "0.108762, 0.273877, 0.375463, 0.559282, 0.889434, 1.4632, 2.424", \
            "0.171621, 0.370983, 0.479765, 0.646911, 0.942109, 1.47844, 2.42401", \
            "0.268217, 0.53012, 0.6614, 0.85137, 1.1394, 1.61296, 2.48089" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382807, 0.132869, 0.196726, 0.301888, 0.477597, 0.770143, 1.25749", \
            "0.0668842, 0.163232, 0.22723, 0.332462, 0.508261, 0.800868, 1.28825", \
            "0.0876174, 0.194083, 0.258058, 0.363325, 0.539145, 0.831773, 1.31917", \
            "0.11681, 0.256196, 0.32071, 0.425745, 0.601424, 0.893981, 1.38135", \
            "0.156408, 0.352419, 0.438813, 0.552272, 0.727219, 1.01927, 1.50632", \
            "0.209357, 0.483311, 0.606879, 0.767998, 0.978552, 1.27175, 1.75744", \
            "0.280194, 0.657881, 0.832479, 1.06322, 1.36546, 1.75469, 2.26436" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287779, 0.15075, 0.235341, 0.375134, 0.609081, 0.998847, 1.6483", \
            "0.037878, 0.150768, 0.235356, 0.37516, 0.6091, 0.998859, 1.64831", \
            "0.0525005, 0.153577, 0.235401, 0.375165, 0.609096, 0.998859, 1.64831", \
            "0.0766608, 0.177238, 0.247065, 0.376639, 0.6091, 0.998858, 1.6483", \
            "0.114578, 0.247182, 0.30641, 0.41271, 0.618947, 0.998859, 1.64831", \
            "0.173527, 0.364379, 0.443508, 0.548514, 0.713289, 1.03782, 1.6499", \
            "0.267154, 0.544471, 0.658697, 0.805303, 0.997485, 1.26557, 1.77232" \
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
            "0.0529392, 0.183622, 0.27339, 0.421569, 0.669434, 1.08232, 1.77029", \
            "0.0795796, 0.211327, 0.301313, 0.449673, 0.697702, 1.11073, 1.79881", \
            "0.0976575, 0.236054, 0.326134, 0.474601, 0.722719, 1.13582, 1.82395", \
            "0.122071, 0.284974, 0.375252, 0.523867, 0.772113, 1.18532, 1.87354", \
            "0.151779, 0.366416, 0.470437, 0.622244, 0.870766, 1.28414, 1.97247", \
            "0.188434, 0.480733, 0.615658, 0.801661, 1.06757, 1.48162, 2.17018", \
            "0.234452, 0.632852, 0.815721, 1.0617, 1.39881, 1.86951, 2.56577" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373236, 0.217476, 0.342547, 0.549289, 0.895351, 1.47201, 2.43299", \
            "0.0416033, 0.217477, 0.342556, 0.549307, 0.89536, 1.47202, 2.43299", \
            "0.052902, 0.218034, 0.342558, 0.549306, 0.895361, 1.47202, 2.433", \
            "0.074536, 0.230701, 0.347062, 0.549317, 0.895361, 1.47202, 2.433", \
            "0.112804, 0.279101, 0.38192, 0.566916, 0.897867, 1.47202, 2.433", \
            "0.173174, 0.376021, 0.485002, 0.652773, 0.949495, 1.48684, 2.433", \
            "0.263498, 0.53405, 0.66606, 0.85648, 1.1449, 1.62003, 2.48919" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0428759, 0.137158, 0.200989, 0.306134, 0.481832, 0.774372, 1.26171", \
            "0.0707079, 0.166518, 0.230482, 0.335705, 0.511473, 0.804058, 1.29143", \
            "0.0915486, 0.194757, 0.258855, 0.364194, 0.540038, 0.832675, 1.32008", \
            "0.121637, 0.250249, 0.315692, 0.421271, 0.597275, 0.890023, 1.3775", \
            "0.161729, 0.339618, 0.421212, 0.535322, 0.711874, 1.00489, 1.49252", \
            "0.215464, 0.46854, 0.5808, 0.730228, 0.935964, 1.23413, 1.72228", \
            "0.290003, 0.646122, 0.806355, 1.01615, 1.29325, 1.66428, 2.18081" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028762, 0.15075, 0.23534, 0.375135, 0.609081, 0.998848, 1.6483", \
            "0.0333535, 0.15076, 0.235357, 0.375162, 0.609099, 0.998855, 1.6483", \
            "0.0438187, 0.152691, 0.235396, 0.375166, 0.609095, 0.998856, 1.64831", \
            "0.0643206, 0.169009, 0.243802, 0.376584, 0.6091, 0.998858, 1.64831", \
            "0.100879, 0.220555, 0.286748, 0.402856, 0.617333, 0.998864, 1.64831", \
            "0.159351, 0.316656, 0.391777, 0.503389, 0.686851, 1.02979, 1.65091", \
            "0.247351, 0.475221, 0.57308, 0.706583, 0.900443, 1.19933, 1.74433" \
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
            "0.0282819, 0.124872, 0.190775, 0.299542, 0.481508, 0.784681, 1.2899", \
            "0.0520262, 0.154695, 0.220823, 0.3298, 0.51199, 0.81533, 1.32067", \
            "0.065178, 0.185364, 0.251355, 0.36034, 0.542583, 0.846001, 1.35141", \
            "0.0824274, 0.245793, 0.31364, 0.422323, 0.604398, 0.907773, 1.4132", \
            "0.104368, 0.333187, 0.427466, 0.547944, 0.729453, 1.03234, 1.53749", \
            "0.13108, 0.44633, 0.581597, 0.755186, 0.97808, 1.28332, 1.78737", \
            "0.161563, 0.589039, 0.778367, 1.02665, 1.34911, 1.75983, 2.29078" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0212067, 0.155063, 0.248222, 0.402287, 0.660256, 1.0902, 1.80678", \
            "0.037079, 0.155068, 0.248227, 0.402303, 0.66027, 1.09021, 1.80679", \
            "0.051004, 0.159713, 0.248282, 0.402303, 0.660268, 1.09021, 1.80679", \
            "0.072606, 0.188184, 0.263265, 0.40444, 0.660267, 1.09022, 1.80678", \
            "0.10625, 0.262949, 0.329034, 0.445654, 0.671849, 1.09021, 1.80678", \
            "0.160531, 0.38092, 0.471963, 0.590367, 0.774532, 1.13322, 1.80839", \
            "0.251799, 0.55636, 0.68739, 0.85545, 1.073, 1.37463, 1.94021" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200659, 0.0703846, 0.104657, 0.161239, 0.255914, 0.413664, 0.676554", \
            "0.0432579, 0.105542, 0.139944, 0.196589, 0.29136, 0.449174, 0.712107", \
            "0.0562575, 0.140651, 0.175201, 0.231885, 0.326682, 0.484527, 0.747481", \
            "0.0737552, 0.197603, 0.243924, 0.303045, 0.397748, 0.555552, 0.818494", \
            "0.0961471, 0.27821, 0.347781, 0.43366, 0.540811, 0.698308, 0.961041", \
            "0.123291, 0.386875, 0.491475, 0.621443, 0.782759, 0.981495, 1.24685", \
            "0.153967, 0.528323, 0.682461, 0.877449, 1.12222, 1.42356, 1.79314" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100398, 0.0765124, 0.122812, 0.199384, 0.327601, 0.5413, 0.897465", \
            "0.0258356, 0.0779013, 0.122837, 0.19943, 0.327631, 0.541317, 0.897474", \
            "0.0387697, 0.0893502, 0.127518, 0.199588, 0.32763, 0.541318, 0.897471", \
            "0.0597321, 0.12652, 0.155269, 0.213984, 0.329722, 0.541314, 0.897475", \
            "0.0934623, 0.194058, 0.23106, 0.278957, 0.368954, 0.552213, 0.897472", \
            "0.148479, 0.301721, 0.357576, 0.426263, 0.513667, 0.650567, 0.937689", \
            "0.241017, 0.471003, 0.55744, 0.6629, 0.792376, 0.953312, 1.17205" \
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
            "0.0347353, 0.166399, 0.256127, 0.404206, 0.651933, 1.06467, 1.75247", \
            "0.0587352, 0.193206, 0.28328, 0.431694, 0.679745, 1.09272, 1.78068", \
            "0.073057, 0.221385, 0.311273, 0.459698, 0.707837, 1.12093, 1.80899", \
            "0.0921758, 0.279666, 0.368915, 0.516873, 0.764794, 1.17785, 1.86596", \
            "0.117477, 0.374466, 0.484079, 0.633745, 0.880612, 1.29298, 1.98074", \
            "0.150469, 0.498316, 0.651752, 0.851789, 1.11581, 1.5261, 2.21218", \
            "0.192685, 0.657165, 0.867992, 1.14798, 1.5169, 1.99634, 2.68093" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296432, 0.20931, 0.33423, 0.540813, 0.886708, 1.4632, 2.424", \
            "0.0439956, 0.209315, 0.33424, 0.540831, 0.886714, 1.4632, 2.42401", \
            "0.057616, 0.210608, 0.334239, 0.54083, 0.886718, 1.4632, 2.42401", \
            "0.079523, 0.231683, 0.341132, 0.540821, 0.886717, 1.4632, 2.42401", \
            "0.113668, 0.302111, 0.393629, 0.565686, 0.888798, 1.4632, 2.42401", \
            "0.168886, 0.424059, 0.535363, 0.688039, 0.961177, 1.47931, 2.424", \
            "0.261553, 0.60459, 0.75857, 0.96084, 1.23235, 1.66514, 2.49171" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0202452, 0.0705791, 0.104849, 0.161428, 0.256101, 0.413849, 0.676739", \
            "0.04356, 0.105837, 0.140238, 0.196875, 0.291639, 0.449448, 0.712376", \
            "0.0564601, 0.140948, 0.175501, 0.232186, 0.326979, 0.484816, 0.747765", \
            "0.0735814, 0.197917, 0.244231, 0.303337, 0.39805, 0.555852, 0.818789", \
            "0.0948283, 0.278286, 0.347997, 0.433929, 0.541069, 0.698594, 0.961334", \
            "0.118952, 0.385958, 0.491053, 0.621373, 0.782888, 0.981695, 1.24709", \
            "0.142425, 0.524105, 0.679678, 0.875815, 1.12143, 1.4233, 1.79315" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010029, 0.0765105, 0.122812, 0.199383, 0.327602, 0.5413, 0.897465", \
            "0.0255288, 0.0778207, 0.122838, 0.19943, 0.327632, 0.541318, 0.897473", \
            "0.0385462, 0.089109, 0.127403, 0.199565, 0.327629, 0.541317, 0.897472", \
            "0.0598518, 0.126174, 0.154968, 0.213827, 0.329667, 0.541313, 0.897476", \
            "0.0943531, 0.19397, 0.230812, 0.278662, 0.368752, 0.552127, 0.897472", \
            "0.150667, 0.302774, 0.358087, 0.426347, 0.51352, 0.650387, 0.937581", \
            "0.245068, 0.475198, 0.560564, 0.66485, 0.793331, 0.953619, 1.17204" \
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
            "0.0439085, 0.176001, 0.265869, 0.414067, 0.661888, 1.07469, 1.76254", \
            "0.0704808, 0.202863, 0.293061, 0.441576, 0.68971, 1.10274, 1.79075", \
            "0.0891272, 0.231002, 0.321047, 0.469584, 0.717806, 1.13096, 1.81906", \
            "0.114194, 0.289188, 0.378636, 0.526741, 0.774759, 1.18788, 1.87603", \
            "0.147097, 0.387677, 0.494676, 0.643548, 0.890548, 1.303, 1.99081", \
            "0.190124, 0.516917, 0.666709, 0.863649, 1.12568, 1.53608, 2.22223", \
            "0.245569, 0.682612, 0.888886, 1.16474, 1.53008, 2.00669, 2.69093" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0372819, 0.217476, 0.342548, 0.549289, 0.895351, 1.47201, 2.43299", \
            "0.0465934, 0.21748, 0.342558, 0.549302, 0.895363, 1.47201, 2.433", \
            "0.062405, 0.218199, 0.342554, 0.549306, 0.895361, 1.47201, 2.433", \
            "0.085976, 0.237291, 0.34835, 0.549305, 0.895361, 1.47201, 2.433", \
            "0.122182, 0.306105, 0.398645, 0.572464, 0.897067, 1.47201, 2.433", \
            "0.179406, 0.429523, 0.539847, 0.692554, 0.967499, 1.48729, 2.43299", \
            "0.273615, 0.6124, 0.765, 0.96598, 1.23662, 1.67099, 2.49937" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020432, 0.0708401, 0.105166, 0.161837, 0.256661, 0.414642, 0.677879", \
            "0.044047, 0.106101, 0.140562, 0.197292, 0.292202, 0.450244, 0.713517", \
            "0.0572396, 0.141236, 0.175825, 0.232602, 0.327541, 0.485612, 0.748907", \
            "0.0749181, 0.198427, 0.244653, 0.303756, 0.398616, 0.556646, 0.819931", \
            "0.0973035, 0.279279, 0.348809, 0.434602, 0.541645, 0.69939, 0.962477", \
            "0.123999, 0.388018, 0.492745, 0.622759, 0.784035, 0.982662, 1.24823", \
            "0.153583, 0.528497, 0.68331, 0.878805, 1.12388, 1.4253, 1.79482" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126885, 0.0816302, 0.127869, 0.204396, 0.332579, 0.54625, 0.902394", \
            "0.0325367, 0.0829307, 0.127884, 0.20444, 0.332608, 0.546267, 0.902402", \
            "0.0497414, 0.094171, 0.132436, 0.204572, 0.332605, 0.546267, 0.902401", \
            "0.07695, 0.131718, 0.159963, 0.218811, 0.334635, 0.546262, 0.902405", \
            "0.120332, 0.202144, 0.237009, 0.283593, 0.37369, 0.557062, 0.9024", \
            "0.189904, 0.315209, 0.367402, 0.433301, 0.518738, 0.655282, 0.942487", \
            "0.303418, 0.494219, 0.574832, 0.67543, 0.801124, 0.959404, 1.17691" \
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
            "0.0439085, 0.176001, 0.265869, 0.414067, 0.661888, 1.07469, 1.76254", \
            "0.0704808, 0.202863, 0.293061, 0.441576, 0.68971, 1.10274, 1.79075", \
            "0.0891272, 0.231002, 0.321047, 0.469584, 0.717806, 1.13096, 1.81906", \
            "0.114194, 0.289188, 0.378636, 0.526741, 0.774759, 1.18788, 1.87603", \
            "0.147097, 0.387677, 0.494676, 0.643548, 0.890548, 1.303, 1.99081", \
            "0.190124, 0.516917, 0.666709, 0.863649, 1.12568, 1.53608, 2.22223", \
            "0.245569, 0.682612, 0.888886, 1.16474, 1.53008, 2.00669, 2.69093" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0372819, 0.217476, 0.342548, 0.549289, 0.895351, 1.47201, 2.43299", \
            "0.0465934, 0.21748, 0.342558, 0.549302, 0.895363, 1.47201, 2.433", \
            "0.062405, 0.218199, 0.342554, 0.549306, 0.895361, 1.47201, 2.433", \
            "0.085976, 0.237291, 0.34835, 0.549305, 0.895361, 1.47201, 2.433", \
            "0.122182, 0.306105, 0.398645, 0.572464, 0.897067, 1.47201, 2.433", \
            "0.179406, 0.429523, 0.539847, 0.692554, 0.967499, 1.48729, 2.43299", \
            "0.273615, 0.6124, 0.765, 0.96598, 1.23662, 1.67099, 2.49937" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020432, 0.0708401, 0.105166, 0.161837, 0.256661, 0.414642, 0.677879", \
            "0.044047, 0.106101, 0.140562, 0.197292, 0.292202, 0.450244, 0.713517", \
            "0.0572396, 0.141236, 0.175825, 0.232602, 0.327541, 0.485612, 0.748907", \
            "0.0749181, 0.198427, 0.244653, 0.303756, 0.398616, 0.556646, 0.819931", \
            "0.0973035, 0.279279, 0.348809, 0.434602, 0.541645, 0.69939, 0.962477", \
            "0.123999, 0.388018, 0.492745, 0.622759, 0.784035, 0.982662, 1.24823", \
            "0.153967, 0.528497, 0.68331, 0.878805, 1.12388, 1.4253, 1.79482" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126885, 0.0816302, 0.127869, 0.204396, 0.332579, 0.54625, 0.902394", \
            "0.0325367, 0.0829307, 0.127884, 0.20444, 0.332608, 0.546267, 0.902402", \
            "0.0497414, 0.094171, 0.132436, 0.204572, 0.332605, 0.546267, 0.902401", \
            "0.07695, 0.131718, 0.159963, 0.218811, 0.334635, 0.546262, 0.902405", \
            "0.120332, 0.202144, 0.237009, 0.283593, 0.37369, 0.557062, 0.9024", \
            "0.189904, 0.315209, 0.367402, 0.433301, 0.518738, 0.655282, 0.942487", \
            "0.303418, 0.494219, 0.574832, 0.67543, 0.801124, 0.959404, 1.17691" \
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
            "0.00376975, 0.00409913, 0.00413693, 0.00416905, 0.00419355, 0.00421671, 0.00423582", \
            "0.0035295, 0.00392254, 0.00401404, 0.00408772, 0.00414723, 0.00419312, 0.00422555", \
            "0.0035129, 0.00381643, 0.00392122, 0.00401757, 0.00409884, 0.00416117, 0.00420805", \
            "0.00363147, 0.0037416, 0.00382703, 0.00392671, 0.00402467, 0.00410869, 0.00417273", \
            "0.00421103, 0.0038846, 0.00388295, 0.00391837, 0.00398451, 0.00406198, 0.0041344", \
            "0.00598024, 0.00474037, 0.00451875, 0.00434879, 0.00424221, 0.0041989, 0.00420088", \
            "0.0101489, 0.00749095, 0.00679687, 0.00614762, 0.00557885, 0.00512696, 0.00480595" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00395868, 0.00411148, 0.00413976, 0.00416752, 0.00419535, 0.004223, 0.00425045", \
            "0.00367449, 0.00395286, 0.00401313, 0.00406149, 0.00410754, 0.00414741, 0.00418242", \
            "0.0037164, 0.00390117, 0.00396851, 0.00402911, 0.00408429, 0.00413151, 0.00417155", \
            "0.00400865, 0.00393792, 0.00397519, 0.00402327, 0.00407481, 0.00412265, 0.00416503", \
            "0.0048447, 0.00430584, 0.00422499, 0.00418146, 0.00416983, 0.00417882, 0.0041979", \
            "0.00682508, 0.0055534, 0.00521359, 0.00491533, 0.00468182, 0.00452068, 0.00441943", \
            "0.011144, 0.00886588, 0.00806803, 0.0072503, 0.00648385, 0.00583647, 0.00533608" \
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
            "0.00465189, 0.00478559, 0.00481503, 0.00484544, 0.00487388, 0.0049043, 0.00493185", \
            "0.00449645, 0.00470482, 0.0047555, 0.00480049, 0.00484308, 0.00488119, 0.00491452", \
            "0.00448099, 0.00466061, 0.00471828, 0.00477347, 0.00482501, 0.00486973, 0.00490813", \
            "0.00457503, 0.00464484, 0.00469155, 0.00474567, 0.00480149, 0.00485278, 0.00489706", \
            "0.00508074, 0.00482229, 0.00480298, 0.00480618, 0.00482936, 0.0048637, 0.00490092", \
            "0.00670017, 0.00569457, 0.00547326, 0.00529043, 0.00515602, 0.00507214, 0.00503068", \
            "0.010558, 0.00846869, 0.00779837, 0.00714486, 0.00655691, 0.00607544, 0.00571364" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00479789, 0.00489121, 0.00491514, 0.00494005, 0.00496604, 0.00499251, 0.005019", \
            "0.00455649, 0.00477668, 0.00482196, 0.00485943, 0.00489725, 0.00493137, 0.00496342", \
            "0.0045105, 0.00472219, 0.00477947, 0.00483031, 0.00487674, 0.00491782, 0.00495392", \
            "0.00458896, 0.00469805, 0.00475081, 0.00480507, 0.00485743, 0.00490332, 0.00494359", \
            "0.00508126, 0.00487847, 0.0048682, 0.00487657, 0.00489862, 0.00492713, 0.00495723", \
            "0.00666953, 0.00575185, 0.0055442, 0.00537199, 0.00524299, 0.00515842, 0.00510808", \
            "0.0104895, 0.00847652, 0.00782971, 0.00719824, 0.00663089, 0.00616454, 0.00580854" \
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
            "0.00220455, 0.0026071, 0.00264667, 0.00267227, 0.00269007, 0.00269983, 0.00270675", \
            "0.00211818, 0.00236979, 0.00245922, 0.00253393, 0.00259507, 0.00263723, 0.00266615", \
            "0.0022758, 0.00231132, 0.00238334, 0.0024629, 0.00253874, 0.00259863, 0.00264068", \
            "0.00271367, 0.00240384, 0.00240171, 0.00243396, 0.00249158, 0.00255327, 0.0026066", \
            "0.00376735, 0.00290675, 0.00275317, 0.00264409, 0.00259069, 0.00258518, 0.00260756", \
            "0.00612958, 0.0043772, 0.00395649, 0.00356388, 0.00323188, 0.00299048, 0.00284277", \
            "0.0111817, 0.0080536, 0.00716896, 0.00626396, 0.00538031, 0.00458861, 0.00394782" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00209543, 0.00252478, 0.00255741, 0.00257832, 0.00259165, 0.00260004, 0.00260513", \
            "0.00188029, 0.00231985, 0.00241504, 0.00247805, 0.00253128, 0.00256641, 0.0025892", \
            "0.00200505, 0.00222493, 0.00233011, 0.00241872, 0.00249321, 0.00254534, 0.00258027", \
            "0.00242435, 0.00224068, 0.00229625, 0.00237153, 0.00245004, 0.00251477, 0.0025617", \
            "0.00347896, 0.00265166, 0.00255249, 0.00250852, 0.00251269, 0.00254057, 0.00257272", \
            "0.00585723, 0.00404633, 0.00364613, 0.00330583, 0.00304982, 0.00288302, 0.00278585", \
            "0.0109326, 0.00770204, 0.00677431, 0.00586413, 0.00502584, 0.0043228, 0.0037833" \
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
            "0.00220036, 0.00260805, 0.00264762, 0.00267307, 0.0026902, 0.00269821, 0.00270162", \
            "0.00210235, 0.00236608, 0.00245783, 0.0025357, 0.00259715, 0.00263775, 0.00266449", \
            "0.00224832, 0.00230174, 0.00237711, 0.00246021, 0.0025374, 0.00259671, 0.0026368", \
            "0.00265831, 0.00237982, 0.00238373, 0.00242175, 0.00248301, 0.00254692, 0.00259961", \
            "0.00364803, 0.00284733, 0.0027055, 0.0026077, 0.0025641, 0.00256634, 0.00259315", \
            "0.00587911, 0.00422979, 0.00383441, 0.00346517, 0.0031551, 0.0029331, 0.00280098", \
            "0.0106759, 0.00768786, 0.00685894, 0.00600678, 0.00517175, 0.00442433, 0.00382266" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00216157, 0.00259359, 0.00262474, 0.00264456, 0.00265697, 0.00266509, 0.00266998", \
            "0.00192624, 0.00242423, 0.00251856, 0.00257895, 0.00262964, 0.0026624, 0.00268314", \
            "0.00202672, 0.00232525, 0.00243651, 0.00252545, 0.00259764, 0.00264714, 0.00267967", \
            "0.00241462, 0.00231318, 0.00238879, 0.00247492, 0.0025567, 0.00262029, 0.00266486", \
            "0.0034164, 0.00266403, 0.00259665, 0.00258159, 0.00260493, 0.00264193, 0.00267575", \
            "0.00568734, 0.00395859, 0.00359242, 0.00329466, 0.00308133, 0.00294839, 0.00286991", \
            "0.0105357, 0.00743009, 0.0065398, 0.00567911, 0.00490345, 0.00426844, 0.00378683" \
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
            "0.00326303, 0.00359394, 0.00363867, 0.00367244, 0.00369946, 0.00371913, 0.00373431", \
            "0.00309017, 0.00336256, 0.00345615, 0.00353912, 0.00360839, 0.00365962, 0.00369733", \
            "0.00319788, 0.00329672, 0.00337688, 0.00346554, 0.0035503, 0.00361944, 0.00366977", \
            "0.0035565, 0.00336705, 0.00338114, 0.00342771, 0.00349732, 0.00357051, 0.00363396", \
            "0.00446782, 0.00381938, 0.00369461, 0.00361054, 0.0035781, 0.00359103, 0.00362822", \
            "0.00658491, 0.00517543, 0.00480696, 0.00445882, 0.00416508, 0.00395698, 0.00383624", \
            "0.0112412, 0.00858611, 0.00780082, 0.00698137, 0.00617103, 0.0054434, 0.00485716" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00294129, 0.00336726, 0.00339824, 0.00341803, 0.00343037, 0.00343849, 0.00344338", \
            "0.00270202, 0.00319827, 0.00329227, 0.00335253, 0.00340306, 0.00343581, 0.00345714", \
            "0.00279979, 0.00309924, 0.00321025, 0.00329904, 0.00337108, 0.00342056, 0.00345308", \
            "0.00318112, 0.00308686, 0.00316287, 0.00324851, 0.00333014, 0.00339371, 0.00343827", \
            "0.00416191, 0.003437, 0.00336999, 0.003355, 0.00337835, 0.00341534, 0.00344916", \
            "0.00639013, 0.00472925, 0.00436471, 0.00406764, 0.00385464, 0.00372116, 0.00364389", \
            "0.011171, 0.00819001, 0.00730815, 0.00645061, 0.00567644, 0.00504165, 0.00456015" \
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
            "0.00326303, 0.00359394, 0.00363867, 0.00367244, 0.00369946, 0.00371913, 0.00373431", \
            "0.00309017, 0.00336256, 0.00345615, 0.00353912, 0.00360839, 0.00365962, 0.00369733", \
            "0.00319788, 0.00329672, 0.00337688, 0.00346554, 0.0035503, 0.00361944, 0.00366977", \
            "0.0035565, 0.00336705, 0.00338114, 0.00342771, 0.00349732, 0.00357051, 0.00363396", \
            "0.00446782, 0.00381938, 0.00369461, 0.00361054, 0.0035781, 0.00359103, 0.00362822", \
            "0.00658491, 0.00517543, 0.00480696, 0.00445882, 0.00416508, 0.00395698, 0.00383624", \
            "0.0112412, 0.00858611, 0.00780082, 0.00698137, 0.00617103, 0.0054434, 0.00485716" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00294129, 0.00336726, 0.00339824, 0.00341803, 0.00343037, 0.00343849, 0.00344338", \
            "0.00270202, 0.00319827, 0.00329227, 0.00335253, 0.00340306, 0.00343581, 0.00345714", \
            "0.00279979, 0.00309924, 0.00321025, 0.00329904, 0.00337108, 0.00342056, 0.00345308", \
            "0.00318112, 0.00308686, 0.00316287, 0.00324851, 0.00333014, 0.00339371, 0.00343827", \
            "0.00416191, 0.003437, 0.00336999, 0.003355, 0.00337835, 0.00341534, 0.00344916", \
            "0.00639013, 0.00472925, 0.00436471, 0.00406764, 0.00385464, 0.00372116, 0.00364389", \
            "0.011171, 0.00819001, 0.00730815, 0.00645061, 0.00567644, 0.00504165, 0.00456015" \
          );
        }
      }
    }
  }
}
