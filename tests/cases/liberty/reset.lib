/* th22r0_1 with 3 by 3 delay tables: RESET_B has a clear group with cell_fall
   and a combinational group with cell_rise; every value differs */
library (otkeep_reset) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.053");
    index_2 ("0.0005, 0.0015, 0.0034");
  }
  cell (th22r0_1) {
    area : 16.2656;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.03, 0.053");
          index_2 ("0.0005, 0.0015, 0.0034");
          values ("0.1000, 0.1010, 0.1020", \
                  "0.1100, 0.1110, 0.1120", \
                  "0.1200, 0.1210, 0.1220");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.03, 0.053");
          index_2 ("0.0005, 0.0015, 0.0034");
          values ("0.2000, 0.2010, 0.2020", \
                  "0.2100, 0.2110, 0.2120", \
                  "0.2200, 0.2210, 0.2220");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.03, 0.053");
          index_2 ("0.0005, 0.0015, 0.0034");
          values ("0.3000, 0.3010, 0.3020", \
                  "0.3100, 0.3110, 0.3120", \
                  "0.3200, 0.3210, 0.3220");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.03, 0.053");
          index_2 ("0.0005, 0.0015, 0.0034");
          values ("0.4000, 0.4010, 0.4020", \
                  "0.4100, 0.4110, 0.4120", \
                  "0.4200, 0.4210, 0.4220");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.03, 0.053");
          index_2 ("0.0005, 0.0015, 0.0034");
          values ("0.5000, 0.5010, 0.5020", \
                  "0.5100, 0.5110, 0.5120", \
                  "0.5200, 0.5210, 0.5220");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.03, 0.053");
          index_2 ("0.0005, 0.0015, 0.0034");
          values ("0.6000, 0.6010, 0.6020", \
                  "0.6100, 0.6110, 0.6120", \
                  "0.6200, 0.6210, 0.6220");
        }
      }
    }
  }
}
