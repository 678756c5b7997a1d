/* Liberty made for the view writer's tests: lm_xor2_1 at ss whose A to X rise (1.6 times the tt entry plus 0.32 ns) lies above every tt value. Every other delay is 1.6 times the tt entry plus 0.02 ns */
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
  cell (lm_xor2_1) {
    area : 19.9584;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.4386, 0.4832, 0.6816", \
            "0.453, 0.4976, 0.696", \
            "0.517, 0.5616, 0.76");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1216, 0.1576, 0.3176", \
            "0.136, 0.172, 0.332", \
            "0.2, 0.236, 0.396");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1418, 0.1864, 0.3848", \
            "0.1562, 0.2008, 0.3992", \
            "0.2202, 0.2648, 0.4632");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1248, 0.1608, 0.3208", \
            "0.1392, 0.1752, 0.3352", \
            "0.2032, 0.2392, 0.3992");
        }
      }
    }
  }
}
