/* Liberty made for the view writer's tests: lm_saff_1 at ss with a high pulse width below 0 at the larger clock slews. Each delay and pulse width is 1.6 times the tt entry plus 0.02 ns */
library (views_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  nom_voltage : 1.08;
  nom_temperature : 125;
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
          values ("0.276, -0.044, -1.116", \
            "0.276, -0.044, -1.116", \
            "0.276, -0.044, -1.116");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.132, 0.164, 0.26", \
            "0.132, 0.164, 0.26", \
            "0.132, 0.164, 0.26");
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
          values ("0.084, 0.068, 0.052", \
            "0.116, 0.1, 0.084", \
            "0.212, 0.196, 0.18");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("0.094, 0.078, 0.062", \
            "0.126, 0.11, 0.094", \
            "0.222, 0.206, 0.19");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("-0.022, -0.006, 0.018", \
            "-0.038, -0.022, 0.002", \
            "-0.086, -0.07, -0.054");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.01, 0.1, 0.5");
          values ("-0.027, -0.011, 0.013", \
            "-0.043, -0.027, -0.003", \
            "-0.091, -0.075, -0.059");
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
          values ("0.1696, 0.2128, 0.4048", \
            "0.1768, 0.22, 0.412", \
            "0.2088, 0.252, 0.444");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1608, 0.1968, 0.3568", \
            "0.168, 0.204, 0.364", \
            "0.2, 0.236, 0.396");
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
          values ("0.1856, 0.2288, 0.4208", \
            "0.1928, 0.236, 0.428", \
            "0.2248, 0.268, 0.46");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1768, 0.2128, 0.3728", \
            "0.184, 0.22, 0.38", \
            "0.216, 0.252, 0.412");
        }
      }
    }
  }
}
