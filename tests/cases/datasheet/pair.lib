library (datasheet_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (case_1) {
    area : 10.0;
    cell_leakage_power : 0.005;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0030;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.10, 0.20, 0.30", "0.11, 0.21, 0.31", "0.12, 0.22, 0.32");
        }
        cell_fall (delay_3x3) {
          values ("0.15, 0.25, 0.35", "0.16, 0.26, 0.36", "0.17, 0.27, 0.37");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.06, 0.07", "0.05, 0.06, 0.07", "0.05, 0.06, 0.07");
        }
        fall_transition (delay_3x3) {
          values ("0.04, 0.05, 0.06", "0.04, 0.05, 0.06", "0.04, 0.05, 0.06");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.12, 0.22, 0.32", "0.13, 0.23, 0.33", "0.14, 0.24, 0.34");
        }
        cell_fall (delay_3x3) {
          values ("0.13, 0.23, 0.33", "0.14, 0.24, 0.34", "0.15, 0.25, 0.35");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.06, 0.07", "0.05, 0.06, 0.07", "0.05, 0.06, 0.07");
        }
        fall_transition (delay_3x3) {
          values ("0.04, 0.05, 0.06", "0.04, 0.05, 0.06", "0.04, 0.05, 0.06");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("9.0, 9.0, 9.0", "9.0, 9.0, 9.0", "9.0, 9.0, 9.0");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.010, 0.011, 0.012", "0.013, 0.014, 0.015", "0.016, 0.017, 0.018");
        }
        fall_power (energy_3x3) {
          values ("0.005, 0.006, 0.007", "0.008, 0.009, 0.010", "0.011, 0.012, 0.013");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          values ("0.020, 0.021, 0.022", "0.023, 0.024, 0.025", "0.026, 0.027, 0.028");
        }
        fall_power (energy_3x3) {
          values ("0.001, 0.002, 0.003", "0.004, 0.005, 0.006", "0.007, 0.008, 0.009");
        }
      }
    }
  }
}
