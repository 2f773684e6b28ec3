/* ============================================================================
 * linear.lib        hand-written Liberty for the speed estimate tests
 * ============================================================================ */

// Made-up values. Every table is a + b x transition + c x load (or of the two
// transitions of a constraint), so that interpolation inside it is exact and
// a hand calculation gives the estimate. Rise and fall differ everywhere.
//   inv_1 A to Y   cell_rise 0.03 + 0.3 s + 5 C     rise_transition 0.02 + 0.2 s + 4 C
//                  cell_fall 0.02 + 0.1 s + 3 C     fall_transition 0.01 + 0.1 s + 2 C
//   buf_1 A to X   rise_transition 0.02 + 0.1 s + 5 C
//   dffr_1 CLK Q   cell_rise 0.2 + 0.1 s + 3 C      rise_transition 0.03 + 4 C
//                  cell_fall 0.25 + 0.05 s + 2 C    fall_transition 0.02 + 3 C
//   dffr_1 D setup rise_constraint 0.1 + 0.2 d + 0.1 c
//                  fall_constraint 0.05 + 0.3 d - 0.05 c
library (pecan_hv_linear) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.05");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.5");
    index_2 ("0.01, 0.5");
  }

  cell (pecan_hv_buf_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.055, 0.251", "0.104, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.026, 0.271", "0.075, 0.32");
        }
        cell_fall (delay_2x2) {
          values ("0.064, 0.211", "0.113, 0.26");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.216", "0.069, 0.265");
        }
      }
    }
  }

  cell (pecan_hv_dffr_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
    }
    pin (D) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.103, 0.152", "0.201, 0.25");
        }
        fall_constraint (constraint_2x2) {
          values ("0.0525, 0.028", "0.1995, 0.175");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.018, 0.031", "0.031, 0.08");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.0285, -0.004", "0.0205, 0.045");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.204, 0.351", "0.253, 0.4");
        }
        rise_transition (delay_2x2) {
          values ("0.034, 0.23", "0.034, 0.23");
        }
        cell_fall (delay_2x2) {
          values ("0.2525, 0.3505", "0.277, 0.375");
        }
        fall_transition (delay_2x2) {
          values ("0.023, 0.17", "0.023, 0.17");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.103, 0.201", "0.152, 0.25");
        }
        fall_transition (delay_2x2) {
          values ("0.024, 0.171", "0.073, 0.22");
        }
      }
    }
  }

  cell (pecan_hv_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.038, 0.283", "0.185, 0.43");
        }
        rise_transition (delay_2x2) {
          values ("0.026, 0.222", "0.124, 0.32");
        }
        cell_fall (delay_2x2) {
          values ("0.024, 0.171", "0.073, 0.22");
        }
        fall_transition (delay_2x2) {
          values ("0.013, 0.111", "0.062, 0.16");
        }
      }
    }
  }
}
