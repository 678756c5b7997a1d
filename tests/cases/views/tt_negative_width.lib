/* Liberty made for the view writer's tests: lm_saff_1 at tt with a high pulse width below 0 at the larger clock slews. Each delay is base + a * load + b * slew */
library (views_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.01, 0.1, 0.5");
  }
  cell (lm_saff_1) {
    area : 67.1328;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.16, -0.04, -0.71", \
            "0.16, -0.04, -0.71", \
            "0.16, -0.04, -0.71");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.07, 0.09, 0.15", \
            "0.07, 0.09, 0.15", \
            "0.07, 0.09, 0.15");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.04, 0.03, 0.02", \
            "0.06, 0.05, 0.04", \
            "0.12, 0.11, 0.1");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.05, 0.04, 0.03", \
            "0.07, 0.06, 0.05", \
            "0.13, 0.12, 0.11");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("-0.02, -0.01, 0.005", \
            "-0.03, -0.02, -0.005", \
            "-0.06, -0.05, -0.04");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("-0.025, -0.015, 0", \
            "-0.035, -0.025, -0.01", \
            "-0.065, -0.055, -0.045");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0935, 0.1205, 0.2405", \
            "0.098, 0.125, 0.245", \
            "0.118, 0.145, 0.265");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.088, 0.1105, 0.2105", \
            "0.0925, 0.115, 0.215", \
            "0.1125, 0.135, 0.235");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1035, 0.1305, 0.2505", \
            "0.108, 0.135, 0.255", \
            "0.128, 0.155, 0.275");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.098, 0.1205, 0.2205", \
            "0.1025, 0.125, 0.225", \
            "0.1225, 0.145, 0.245");
        }
      }
    }
  }
}
