/*
 * Power test library whose power tables run over input_net_transition
 */
library (uctile_power_fixture) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (uctile_power_fixture) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : uctile_power_fixture;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.3");
    index_2 ("0.001, 0.05");
  }
  power_lut_template (power_template_2) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.3");
  }
  power_lut_template (power_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.3");
    index_2 ("0.001, 0.05");
  }
  cell (uctile_dff) {
    area : 29;
    cell_leakage_power : 100;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        rise_power (power_template_2) {
          index_1 ("0.01, 0.3");
          values ("0.005, 0.004");
        }
        fall_power (power_template_2) {
          index_1 ("0.01, 0.3");
          values ("0.006, 0.005");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.05");
          values ("0.1, 0.5", "0.15, 0.55");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.05");
          values ("0.03, 0.7", "0.03, 0.7");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.05");
          values ("0.12, 0.4", "0.17, 0.45");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.05");
          values ("0.03, 0.4", "0.03, 0.4");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (power_template_2x2) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.05");
          values ("0.007, 0.008", "0.007, 0.008");
        }
        fall_power (power_template_2x2) {
          index_1 ("0.01, 0.3");
          index_2 ("0.001, 0.05");
          values ("0.006, 0.007", "0.006, 0.007");
        }
      }
    }
  }
}
