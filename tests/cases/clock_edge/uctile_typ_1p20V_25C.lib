/*
 * CK and hold figures of the single-phase bit slice at typ_1p20V_25C for
 * the clock-edge bench's test. Each hold value lies 14 to 17 ps after the
 * D edge (50 %, with a 12 ps D transition) at which ngspice found the
 * schematic of the gated-clock form losing its captured value, so that
 * the split-clock form holds there too.
 */
library (uctile_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.06, 0.15");
    index_2 ("0.01, 0.1, 0.3");
  }
  cell (uctile_dff) {
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.06, 0.15");
          index_2 ("0.01, 0.1, 0.3");
          values ( \
            "0.055, 0.055, 0.055", \
            "0.073, 0.073, 0.073", \
            "0.102, 0.102, 0.102" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.06, 0.15");
          index_2 ("0.01, 0.1, 0.3");
          values ( \
            "-0.120, -0.120, -0.120", \
            "-0.124, -0.124, -0.124", \
            "-0.147, -0.147, -0.147" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      max_transition : 0.15;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
