/* ============================================================================
 * pecan_hv_case.lib        hand-written Liberty for the reader and Verilog tests
 * ============================================================================ */

// Made-up values in the layout of the project's Liberty writer, so that every
// arc has its own numbers. Nothing here is characterised.
library (pecan_hv_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (tt_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : tt_3p30V_25C;

  /* Templates */
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.8, 2");
    index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.8, 2");
    index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.3, 0.8, 2");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.3, 1.2");
    index_2 ("0.05, 0.3, 1.2");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.3, 1.2");
  }

  cell (pecan_hv_inv_1) {
    area : 7.2576;
    cell_leakage_power : 41.3;
    leakage_power () {
      value : 35.2;
      when : "A";
    }
    leakage_power () {
      value : 47.4;
      when : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00412;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          values ("0.001108, 0.00114, 0.00122, 0.00142, 0.0019");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          values ("0.00131, 0.00135, 0.00145, 0.0017, 0.0023");
        }
      }
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.045526, 0.076156, 0.16192, 0.40696, 1.2646", \
            "0.07923, 0.11038, 0.1976, 0.4468, 1.319", \
            "0.16349, 0.19594, 0.2868, 0.5464, 1.455", \
            "0.37414, 0.40984, 0.5098, 0.7954, 1.795", \
            "0.8797, 0.9232, 1.045, 1.393, 2.611" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.03088, 0.07968, 0.21632, 0.60672, 1.97312", \
            "0.04096, 0.08976, 0.2264, 0.6168, 1.9832", \
            "0.06616, 0.11496, 0.2516, 0.642, 2.0084", \
            "0.12916, 0.17796, 0.3146, 0.705, 2.0714", \
            "0.28036, 0.32916, 0.4658, 0.8562, 2.2226" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.034518, 0.056108, 0.11656, 0.28928, 0.8938", \
            "0.05939, 0.08134, 0.1428, 0.3184, 0.933", \
            "0.12157, 0.14442, 0.2084, 0.3912, 1.031", \
            "0.27702, 0.30212, 0.3724, 0.5732, 1.276", \
            "0.6501, 0.6806, 0.766, 1.01, 1.864" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.01957, 0.04967, 0.13395, 0.37475, 1.21755", \
            "0.02577, 0.05587, 0.14015, 0.38095, 1.22375", \
            "0.04127, 0.07137, 0.15565, 0.39645, 1.23925", \
            "0.08002, 0.11012, 0.1944, 0.4352, 1.278", \
            "0.17302, 0.20312, 0.2874, 0.5282, 1.371" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.004127, 0.004182, 0.004336, 0.004776, 0.006316", \
            "0.004191, 0.004246, 0.0044, 0.00484, 0.00638", \
            "0.004351, 0.004406, 0.00456, 0.005, 0.00654", \
            "0.004751, 0.004806, 0.00496, 0.0054, 0.00694", \
            "0.005711, 0.005766, 0.00592, 0.00636, 0.0079" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.003723, 0.003768, 0.003894, 0.004254, 0.005514", \
            "0.003779, 0.003824, 0.00395, 0.00431, 0.00557", \
            "0.003919, 0.003964, 0.00409, 0.00445, 0.00571", \
            "0.004269, 0.004314, 0.00444, 0.0048, 0.00606", \
            "0.005109, 0.005154, 0.00528, 0.00564, 0.0069" \
          );
        }
      }
    }
  }

  cell (pecan_hv_nand2_1) {
    area : 12.096;
    cell_leakage_power : 58.6;
    pin (A) {
      direction : "input";
      capacitance : 0.00431;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00445;
    }
    pin (Y) {
      direction : "output";
      function : "!(A & B)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.051228, 0.083368, 0.17336, 0.43048, 1.3304", \
            "0.08654, 0.11924, 0.2108, 0.4724, 1.388", \
            "0.17482, 0.20892, 0.3044, 0.5772, 1.532", \
            "0.39552, 0.43312, 0.5384, 0.8392, 1.892", \
            "0.9252, 0.9712, 1.1, 1.468, 2.756" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.03448, 0.08568, 0.22904, 0.63864, 2.07224", \
            "0.04504, 0.09624, 0.2396, 0.6492, 2.0828", \
            "0.07144, 0.12264, 0.266, 0.6756, 2.1092", \
            "0.13744, 0.18864, 0.332, 0.7416, 2.1752", \
            "0.29584, 0.34704, 0.4904, 0.9, 2.3336" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.056634, 0.097804, 0.21308, 0.54244, 1.6952", \
            "0.08637, 0.12822, 0.2454, 0.5802, 1.752", \
            "0.16071, 0.20426, 0.3262, 0.6746, 1.894", \
            "0.34656, 0.39436, 0.5282, 0.9106, 2.249", \
            "0.7926, 0.8506, 1.013, 1.477, 3.101" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.03383, 0.09123, 0.25195, 0.71115, 2.31835", \
            "0.04123, 0.09863, 0.25935, 0.71855, 2.32575", \
            "0.05973, 0.11713, 0.27785, 0.73705, 2.34425", \
            "0.10598, 0.16338, 0.3241, 0.7833, 2.3905", \
            "0.21698, 0.27438, 0.4351, 0.8943, 2.5015" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.054524, 0.087144, 0.17848, 0.43944, 1.3528", \
            "0.09062, 0.12372, 0.2164, 0.4812, 1.408", \
            "0.18086, 0.21516, 0.3112, 0.5856, 1.546", \
            "0.40646, 0.44376, 0.5482, 0.8466, 1.891", \
            "0.9479, 0.9924, 1.117, 1.473, 2.719" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.0365, 0.0885, 0.2341, 0.6501, 2.1061", \
            "0.0473, 0.0993, 0.2449, 0.6609, 2.1169", \
            "0.0743, 0.1263, 0.2719, 0.6879, 2.1439", \
            "0.1418, 0.1938, 0.3394, 0.7554, 2.2114", \
            "0.3038, 0.3558, 0.5014, 0.9174, 2.3734" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.063232, 0.105392, 0.22344, 0.56072, 1.7412", \
            "0.09456, 0.13736, 0.2572, 0.5996, 1.798", \
            "0.17288, 0.21728, 0.3416, 0.6968, 1.94", \
            "0.36868, 0.41708, 0.5526, 0.9398, 2.295", \
            "0.8386, 0.8966, 1.059, 1.523, 3.147" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.03721, 0.09601, 0.26065, 0.73105, 2.37745", \
            "0.04501, 0.10381, 0.26845, 0.73885, 2.38525", \
            "0.06451, 0.12331, 0.28795, 0.75835, 2.40475", \
            "0.11326, 0.17206, 0.3367, 0.8071, 2.4535", \
            "0.23026, 0.28906, 0.4537, 0.9241, 2.5705" \
          );
        }
      }
    }
  }

  cell (pecan_hv_xor2_1) {
    area : 29.0304;
    cell_leakage_power : 132.8;
    pin (A) {
      direction : "input";
      capacitance : 0.00862;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00918;
    }
    pin (X) {
      direction : "output";
      function : "(A ^ B)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.09833, 0.13398, 0.2338, 0.519, 1.5172", \
            "0.13925, 0.1755, 0.277, 0.567, 1.582", \
            "0.24155, 0.2793, 0.385, 0.687, 1.744", \
            "0.4973, 0.5388, 0.655, 0.987, 2.149", \
            "1.1111, 1.1616, 1.303, 1.707, 3.121" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.06302, 0.11982, 0.27886, 0.73326, 2.32366", \
            "0.07526, 0.13206, 0.2911, 0.7455, 2.3359", \
            "0.10586, 0.16266, 0.3217, 0.7761, 2.3665", \
            "0.18236, 0.23916, 0.3982, 0.8526, 2.443", \
            "0.36596, 0.42276, 0.5818, 1.0362, 2.6266" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.089622, 0.120732, 0.20784, 0.45672, 1.3278", \
            "0.12731, 0.15886, 0.2472, 0.4996, 1.383", \
            "0.22153, 0.25418, 0.3456, 0.6068, 1.521", \
            "0.45708, 0.49248, 0.5916, 0.8748, 1.866", \
            "1.0224, 1.0644, 1.182, 1.518, 2.694" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.04803, 0.09143, 0.21295, 0.56015, 1.77535", \
            "0.05743, 0.10083, 0.22235, 0.56955, 1.78475", \
            "0.08093, 0.12433, 0.24585, 0.59305, 1.80825", \
            "0.13968, 0.18308, 0.3046, 0.6518, 1.867", \
            "0.28068, 0.32408, 0.4456, 0.7928, 2.008" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.110432, 0.147592, 0.25164, 0.54892, 1.5894", \
            "0.15456, 0.19236, 0.2982, 0.6006, 1.659", \
            "0.26488, 0.30428, 0.4146, 0.7298, 1.833", \
            "0.54068, 0.58408, 0.7056, 1.0528, 2.268", \
            "1.2026, 1.2556, 1.404, 1.828, 3.312" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.07034, 0.12954, 0.2953, 0.7689, 2.4265", \
            "0.08354, 0.14274, 0.3085, 0.7821, 2.4397", \
            "0.11654, 0.17574, 0.3415, 0.8151, 2.4727", \
            "0.19904, 0.25824, 0.424, 0.8976, 2.5552", \
            "0.39704, 0.45624, 0.622, 1.0956, 2.7532" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.08362, 0.11372, 0.198, 0.4388, 1.2816", \
            "0.1181, 0.1486, 0.234, 0.478, 1.332", \
            "0.2043, 0.2358, 0.324, 0.576, 1.458", \
            "0.4198, 0.4538, 0.549, 0.821, 1.773", \
            "0.937, 0.977, 1.089, 1.409, 2.529" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.04505, 0.08705, 0.20465, 0.54065, 1.71665", \
            "0.05365, 0.09565, 0.21325, 0.54925, 1.72525", \
            "0.07515, 0.11715, 0.23475, 0.57075, 1.74675", \
            "0.1289, 0.1709, 0.2885, 0.6245, 1.8005", \
            "0.2579, 0.2999, 0.4175, 0.7535, 1.9295" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.110432, 0.147592, 0.25164, 0.54892, 1.5894", \
            "0.15456, 0.19236, 0.2982, 0.6006, 1.659", \
            "0.26488, 0.30428, 0.4146, 0.7298, 1.833", \
            "0.54068, 0.58408, 0.7056, 1.0528, 2.268", \
            "1.2026, 1.2556, 1.404, 1.828, 3.312" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.07034, 0.12954, 0.2953, 0.7689, 2.4265", \
            "0.08354, 0.14274, 0.3085, 0.7821, 2.4397", \
            "0.11654, 0.17574, 0.3415, 0.8151, 2.4727", \
            "0.19904, 0.25824, 0.424, 0.8976, 2.5552", \
            "0.39704, 0.45624, 0.622, 1.0956, 2.7532" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.089622, 0.120732, 0.20784, 0.45672, 1.3278", \
            "0.12731, 0.15886, 0.2472, 0.4996, 1.383", \
            "0.22153, 0.25418, 0.3456, 0.6068, 1.521", \
            "0.45708, 0.49248, 0.5916, 0.8748, 1.866", \
            "1.0224, 1.0644, 1.182, 1.518, 2.694" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.04803, 0.09143, 0.21295, 0.56015, 1.77535", \
            "0.05743, 0.10083, 0.22235, 0.56955, 1.78475", \
            "0.08093, 0.12433, 0.24585, 0.59305, 1.80825", \
            "0.13968, 0.18308, 0.3046, 0.6518, 1.867", \
            "0.28068, 0.32408, 0.4456, 0.7928, 2.008" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.121828, 0.157968, 0.25916, 0.54828, 1.5602", \
            "0.16834, 0.20504, 0.3078, 0.6014, 1.629", \
            "0.28462, 0.32272, 0.4294, 0.7342, 1.801", \
            "0.57532, 0.61692, 0.7334, 1.0662, 2.231", \
            "1.273, 1.323, 1.463, 1.863, 3.263" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.0768, 0.1344, 0.29568, 0.75648, 2.36928", \
            "0.09072, 0.14832, 0.3096, 0.7704, 2.3832", \
            "0.12552, 0.18312, 0.3444, 0.8052, 2.418", \
            "0.21252, 0.27012, 0.4314, 0.8922, 2.505", \
            "0.42132, 0.47892, 0.6402, 1.101, 2.7138" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.104124, 0.135744, 0.22428, 0.47724, 1.3626", \
            "0.14342, 0.17552, 0.2654, 0.5222, 1.421", \
            "0.24166, 0.27496, 0.3682, 0.6346, 1.567", \
            "0.48726, 0.52356, 0.6252, 0.9156, 1.932", \
            "1.0767, 1.1202, 1.242, 1.59, 2.808" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.05527, 0.09937, 0.22285, 0.57565, 1.81045", \
            "0.06507, 0.10917, 0.23265, 0.58545, 1.82025", \
            "0.08957, 0.13367, 0.25715, 0.60995, 1.84475", \
            "0.15082, 0.19492, 0.3184, 0.6712, 1.906", \
            "0.29782, 0.34192, 0.4654, 0.8182, 2.053" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.114934, 0.151604, 0.25428, 0.54764, 1.5744", \
            "0.15747, 0.19482, 0.2994, 0.5982, 1.644", \
            "0.26381, 0.30286, 0.4122, 0.7246, 1.818", \
            "0.52966, 0.57296, 0.6942, 1.0406, 2.253", \
            "1.1677, 1.2212, 1.371, 1.799, 3.297" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.07306, 0.13146, 0.29498, 0.76218, 2.39738", \
            "0.08578, 0.14418, 0.3077, 0.7749, 2.4101", \
            "0.11758, 0.17598, 0.3395, 0.8067, 2.4419", \
            "0.19708, 0.25548, 0.419, 0.8862, 2.5214", \
            "0.38788, 0.44628, 0.6098, 1.077, 2.7122" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.110826, 0.142956, 0.23292, 0.48996, 1.3896", \
            "0.15253, 0.18518, 0.2766, 0.5378, 1.452", \
            "0.25679, 0.29074, 0.3858, 0.6574, 1.608", \
            "0.51744, 0.55464, 0.6588, 0.9564, 1.998", \
            "1.143, 1.188, 1.314, 1.674, 2.934" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.05856, 0.10336, 0.2288, 0.5872, 1.8416", \
            "0.06896, 0.11376, 0.2392, 0.5976, 1.852", \
            "0.09496, 0.13976, 0.2652, 0.6236, 1.878", \
            "0.15996, 0.20476, 0.3302, 0.6886, 1.943", \
            "0.31596, 0.36076, 0.4862, 0.8446, 2.099" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.121934, 0.158604, 0.26128, 0.55464, 1.5814", \
            "0.16847, 0.20582, 0.3104, 0.6092, 1.655", \
            "0.28481, 0.32386, 0.4332, 0.7456, 1.839", \
            "0.57566, 0.61896, 0.7402, 1.0866, 2.299", \
            "1.2737, 1.3272, 1.477, 1.905, 3.403" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.07696, 0.13536, 0.29888, 0.76608, 2.40128", \
            "0.09088, 0.14928, 0.3128, 0.78, 2.4152", \
            "0.12568, 0.18408, 0.3476, 0.8148, 2.45", \
            "0.21268, 0.27108, 0.4346, 0.9018, 2.537", \
            "0.42148, 0.47988, 0.6434, 1.1106, 2.7458" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.110826, 0.142956, 0.23292, 0.48996, 1.3896", \
            "0.15253, 0.18518, 0.2766, 0.5378, 1.452", \
            "0.25679, 0.29074, 0.3858, 0.6574, 1.608", \
            "0.51744, 0.55464, 0.6588, 0.9564, 1.998", \
            "1.143, 1.188, 1.314, 1.674, 2.934" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.05856, 0.10336, 0.2288, 0.5872, 1.8416", \
            "0.06896, 0.11376, 0.2392, 0.5976, 1.852", \
            "0.09496, 0.13976, 0.2652, 0.6236, 1.878", \
            "0.15996, 0.20476, 0.3302, 0.6886, 1.943", \
            "0.31596, 0.36076, 0.4862, 0.8446, 2.099" \
          );
        }
      }
    }
  }

  cell (pecan_hv_dffr_1) {
    area : 77.4144;
    cell_leakage_power : 402.5;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00388;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.05, 0.3, 1.2");
          values ("0.201456, 0.231456, 0.311456");
        }
        fall_constraint (width_3) {
          index_1 ("0.05, 0.3, 1.2");
          values ("0.257913, 0.287913, 0.367913");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00402;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.2");
          index_2 ("0.05, 0.3, 1.2");
          values ( \
            "0.133, 0.1555, 0.2365", \
            "0.1855, 0.208, 0.289", \
            "0.3745, 0.397, 0.478" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.2");
          index_2 ("0.05, 0.3, 1.2");
          values ( \
            "0.1595, 0.187, 0.286", \
            "0.2245, 0.252, 0.351", \
            "0.4585, 0.486, 0.585" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.2");
          index_2 ("0.05, 0.3, 1.2");
          values ( \
            "-0.05, -0.02, 0.088", \
            "-0.07, -0.04, 0.068", \
            "-0.142, -0.112, -0.004" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.2");
          index_2 ("0.05, 0.3, 1.2");
          values ( \
            "-0.0265, 0.011, 0.146", \
            "-0.0415, -0.004, 0.131", \
            "-0.0955, -0.058, 0.077" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00677;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.05, 0.3, 1.2");
          values ("0.288264, 0.318264, 0.398264");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.2");
          index_2 ("0.05, 0.3, 1.2");
          values ( \
            "0.1355, 0.123, 0.078", \
            "0.1905, 0.178, 0.133", \
            "0.3885, 0.376, 0.331" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.3, 1.2");
          index_2 ("0.05, 0.3, 1.2");
          values ( \
            "0.027, 0.072, 0.234", \
            "0.037, 0.082, 0.244", \
            "0.073, 0.118, 0.28" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.228222, 0.261332, 0.35404, 0.61892, 1.546", \
            "0.25871, 0.29226, 0.3862, 0.6546, 1.594", \
            "0.33493, 0.36958, 0.4666, 0.7438, 1.714", \
            "0.52548, 0.56288, 0.6676, 0.9668, 2.014", \
            "0.9828, 1.0268, 1.15, 1.502, 2.734" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.14124, 0.19404, 0.34188, 0.76428, 2.24268", \
            "0.15036, 0.20316, 0.351, 0.7734, 2.2518", \
            "0.17316, 0.22596, 0.3738, 0.7962, 2.2746", \
            "0.23016, 0.28296, 0.4308, 0.8532, 2.3316", \
            "0.36696, 0.41976, 0.5676, 0.99, 2.4684" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.247716, 0.273296, 0.34492, 0.54956, 1.2658", \
            "0.27418, 0.30008, 0.3726, 0.5798, 1.305", \
            "0.34034, 0.36704, 0.4418, 0.6554, 1.403", \
            "0.50574, 0.53444, 0.6148, 0.8444, 1.648", \
            "0.9027, 0.9362, 1.03, 1.298, 2.236" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.12679, 0.16249, 0.26245, 0.54805, 1.54765", \
            "0.13339, 0.16909, 0.26905, 0.55465, 1.55425", \
            "0.14989, 0.18559, 0.28555, 0.57115, 1.57075", \
            "0.19114, 0.22684, 0.3268, 0.6124, 1.612", \
            "0.29014, 0.32584, 0.4258, 0.7114, 1.711" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.182714, 0.207284, 0.27608, 0.47264, 1.1606", \
            "0.20597, 0.23082, 0.3004, 0.4992, 1.195", \
            "0.26411, 0.28966, 0.3612, 0.5656, 1.281", \
            "0.40946, 0.43676, 0.5132, 0.7316, 1.496", \
            "0.7583, 0.7898, 0.878, 1.13, 2.012" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.006, 0.02, 0.06, 0.2");
          values ( \
            "0.09431, 0.12861, 0.22465, 0.49905, 1.45945", \
            "0.10011, 0.13441, 0.23045, 0.50485, 1.46525", \
            "0.11461, 0.14891, 0.24495, 0.51935, 1.47975", \
            "0.15086, 0.18516, 0.2812, 0.5556, 1.516", \
            "0.23786, 0.27216, 0.3682, 0.6426, 1.603" \
          );
        }
      }
    }
  }

  cell (pecan_hv_tap_1) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
  }
}
