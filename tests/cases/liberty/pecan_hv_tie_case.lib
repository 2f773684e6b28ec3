/* ============================================================================
 * pecan_hv_tie_case.lib        hand-written Liberty of buffer, tie and fill cells
 * ============================================================================ */

// Made-up values in the layout of the project's Liberty writer. Nothing here
// is characterised.
library (pecan_hv_tie_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;

  /* Templates */
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 0.8, 2");
    index_2 ("0.002, 0.006, 0.015, 0.035, 0.08");
  }

  cell (pecan_hv_buf_1) {
    area : 12.096;
    cell_leakage_power : 1.2;
    leakage_power () {
      value : 1.1;
      when : "!A&!X";
    }
    leakage_power () {
      value : 1.3;
      when : "A&X";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0051;
      rise_capacitance : 0.005;
      fall_capacitance : 0.0052;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 0.8, 2");
          index_2 ("0.002, 0.006, 0.015, 0.035, 0.08");
          values ( \
            "0.101, 0.111, 0.131, 0.171, 0.261", \
            "0.112, 0.1234, 0.142, 0.182, 0.272", \
            "0.143, 0.153, 0.173, 0.213, 0.303", \
            "0.194, 0.204, 0.224, 0.264, 0.354", \
            "0.295, 0.305, 0.325, 0.365, 0.455" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.03, 0.1, 0.3, 0.8, 2");
          index_2 ("0.002, 0.006, 0.015, 0.035, 0.08");
          values ( \
            "0.091, 0.101, 0.121, 0.161, 0.251", \
            "0.102, 0.1087, 0.132, 0.172, 0.262", \
            "0.133, 0.143, 0.163, 0.203, 0.293", \
            "0.184, 0.194, 0.214, 0.254, 0.344", \
            "0.285, 0.295, 0.315, 0.355, 0.445" \
          );
        }
      }
    }
  }

  cell (pecan_hv_fill_1) {
    area : 2.4192;
    dont_use : true;
    dont_touch : true;
  }

  cell (pecan_hv_fill_2) {
    area : 4.8384;
    dont_use : true;
    dont_touch : true;
  }

  cell (pecan_hv_tiehi) {
    area : 7.2576;
    cell_leakage_power : 0.25;
    leakage_power () {
      value : 0.25;
    }
    pin (L_HI) {
      direction : output;
      function : "1";
      max_capacitance : 0.08;
    }
  }

  cell (pecan_hv_tielo) {
    area : 7.2576;
    cell_leakage_power : 0.35;
    leakage_power () {
      value : 0.35;
    }
    pin (L_LO) {
      direction : output;
      function : "0";
      max_capacitance : 0.08;
    }
  }
}
