/* ============================================================================
 * sg13g2_small.lib        hand-written kit Liberty for the datasheet tests
 * ============================================================================ */

/* Made-up values in the layout of the kit's Liberty. The datasheet's point of
   0.1 ns and 0.01 pF lies a third of the way along index_1 and halfway along
   index_2, and the leakage unit is 1nW. */
library (sg13g2_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.002, 0.018");
  }

  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.063;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.03, 0.07", "0.06, 0.12");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.05", "0.05, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
  }

  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 0.081;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.04, 0.08", "0.07, 0.13");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.09", "0.08, 0.14");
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
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }

  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 0.185;
    pin (X) {
      direction : "output";
      function : "(A^B)";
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
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.09, 0.13", "0.12, 0.18");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.07, 0.1", "0.1, 0.14");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0057;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0051;
    }
  }

  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 0.567;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.22, 0.26", "0.25, 0.31");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.24", "0.23, 0.28");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.5, 0.6", "0.7, 0.8");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.5, 0.6", "0.7, 0.8");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : "true";
      capacitance : 0.0028;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0051;
    }
  }

  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 0.11;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.06, 0.09", "0.09, 0.12");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.08", "0.08, 0.11");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.08", "0.07, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
    }
  }

  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_leakage_power : 0.058;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }

  cell (sg13g2_tielo) {
    area : 7.2576;
    cell_leakage_power : 0.0605;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
