/* th22_1 with 2 by 2 delay tables, whose indices come from the template */
library (otkeep_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.053");
    index_2 ("0.0005, 0.0034");
  }
  cell (th22_1) {
    area : 16.2656;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.101, 0.102", \
                  "0.111, 0.112");
        }
        cell_fall (delay_2x2) {
          values ("0.201, 0.202", \
                  "0.211, 0.212");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          values ("0.301, 0.302", \
                  "0.311, 0.312");
        }
        cell_fall (delay_2x2) {
          values ("0.401, 0.402", \
                  "0.411, 0.412");
        }
      }
    }
  }
}
