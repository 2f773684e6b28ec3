/* ============================================================================
 * pecan_hv_small.lib        hand-written pecan_hv Liberty for the datasheet tests
 * ============================================================================ */

/* Made-up values. The datasheet's point of 0.1 ns and 0.01 pF is the first
   entry of every delay table, and the leakage unit is 1pW. */
library (pecan_hv_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.015");
  }

  cell (pecan_hv_inv_1) {
    area : 7.2576;
    cell_leakage_power : 0.5;
    pin (A) {
      direction : input;
      capacitance : 0.0058;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.075, 0.11", "0.12, 0.17");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.053, 0.08", "0.06, 0.11");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_nand2_1) {
    area : 12.096;
    cell_leakage_power : 0.56;
    pin (A) {
      direction : input;
      capacitance : 0.0062;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0057;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.07, 0.1", "0.11, 0.16");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.12", "0.1, 0.15");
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
          values ("0.2, 0.3", "0.4, 0.5");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.3", "0.4, 0.5");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_xor2_1) {
    area : 29.0304;
    cell_leakage_power : 2;
    pin (A) {
      direction : input;
      capacitance : 0.0131;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0135;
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
          values ("0.3, 0.4", "0.5, 0.6");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.3, 0.4", "0.5, 0.6");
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
          values ("0.31, 0.4", "0.5, 0.6");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.31, 0.4", "0.5, 0.6");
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
          values ("0.17, 0.2", "0.25, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.16, 0.2", "0.25, 0.3");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_dffr_1) {
    area : 77.4144;
    cell_leakage_power : 4.4;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0059;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0056;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0209;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.35, 0.4", "0.45, 0.5");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.37, 0.4", "0.45, 0.5");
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
          values ("0.6, 0.7", "0.8, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_buf_1) {
    area : 12.096;
    cell_leakage_power : 0.61;
    pin (A) {
      direction : input;
      capacitance : 0.0049;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.14, 0.2", "0.22, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.15, 0.21", "0.23, 0.31");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
  }

  cell (pecan_hv_tiehi) {
    area : 7.2576;
    cell_leakage_power : 0.004;
    leakage_power () {
      value : 0.004;
    }
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }

  cell (pecan_hv_tielo) {
    area : 7.2576;
    cell_leakage_power : 0.006;
    leakage_power () {
      value : 0.006;
    }
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
}
