/* ============================================================================
 * pecan_hv_small_ff.lib        hand-written pecan_hv Liberty of a fast corner
 * ============================================================================ */

/* Made-up values, faster and leakier than pecan_hv_small.lib. The datasheet's
   point of 0.1 ns and 0.01 pF is the first entry of every delay table, and
   the leakage unit is 1pW. */
library (pecan_hv_small_ff) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.6;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.015");
  }

  cell (pecan_hv_inv_1) {
    area : 7.2576;
    cell_leakage_power : 3.1;
    pin (A) {
      direction : input;
      capacitance : 0.0061;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.048, 0.07", "0.08, 0.11");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.036, 0.05", "0.04, 0.07");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_nand2_1) {
    area : 12.096;
    cell_leakage_power : 3.3;
    pin (A) {
      direction : input;
      capacitance : 0.0064;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0059;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.045, 0.07", "0.07, 0.1");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.058, 0.08", "0.07, 0.1");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.13, 0.2", "0.25, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.13, 0.2", "0.25, 0.3");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_xor2_1) {
    area : 29.0304;
    cell_leakage_power : 12;
    pin (A) {
      direction : input;
      capacitance : 0.0133;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0138;
    }
    pin (X) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.2, 0.27", "0.33, 0.4");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.27", "0.33, 0.4");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.21, 0.27", "0.33, 0.4");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.21, 0.27", "0.33, 0.4");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.11, 0.13", "0.16, 0.2");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.105, 0.13", "0.16, 0.2");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_dffr_1) {
    area : 77.4144;
    cell_leakage_power : 26;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.006;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0057;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0212;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.24, 0.27", "0.3, 0.33");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.25, 0.27", "0.3, 0.33");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.4, 0.47", "0.53, 0.6");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_buf_1) {
    area : 12.096;
    cell_leakage_power : 3.6;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.092, 0.13", "0.15, 0.2");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.097, 0.14", "0.15, 0.21");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_tiehi) {
    area : 7.2576;
    cell_leakage_power : 0.02;
    leakage_power () {
      value : 0.02;
    }
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }

  cell (pecan_hv_tielo) {
    area : 7.2576;
    cell_leakage_power : 0.03;
    leakage_power () {
      value : 0.03;
    }
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
}
