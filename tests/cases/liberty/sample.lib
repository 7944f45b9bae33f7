library (otkeep_tt) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 27;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.8;
    temperature : 27;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
    index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
  }
  cell (th22_1) {
    area : 16.2656;
    cell_leakage_power : 0.003;
    leakage_power () {
      when : "!A&!B&!Z";
      value : 0.003;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0015;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0015;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1584;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
          index_2 ("0.0005, 0.0013, 0.0034, 0.0089, 0.0232, 0.0607, 0.1584");
          values ("0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600", \
"0.1000, 0.1100, 0.1200, 0.1300, 0.1400, 0.1500, 0.1600");
        }
      }
    }
  }
}
