/* Liberty made for the view writer's tests: lm_mux2_1 alone at ss. Each delay and pulse width is 1.6 times the tt entry plus 0.02 ns */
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
  cell (lm_mux2_1) {
    area : 21.7728;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.09072, 0.1368, 0.3416", \
            "0.1051, 0.1512, 0.356", \
            "0.1691, 0.2152, 0.42");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1061, 0.1435, 0.3099", \
            "0.1234, 0.1608, 0.3272", \
            "0.2002, 0.2376, 0.404");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.09392, 0.14, 0.3448", \
            "0.1083, 0.1544, 0.3592", \
            "0.1723, 0.2184, 0.4232");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1093, 0.1467, 0.3131", \
            "0.1266, 0.164, 0.3304", \
            "0.2034, 0.2408, 0.4072");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1227, 0.1688, 0.3736", \
            "0.1371, 0.1832, 0.388", \
            "0.2011, 0.2472, 0.452");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1381, 0.1755, 0.3419", \
            "0.1554, 0.1928, 0.3592", \
            "0.2322, 0.2696, 0.436");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1307, 0.1768, 0.3816", \
            "0.1451, 0.1912, 0.396", \
            "0.2091, 0.2552, 0.46");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1461, 0.1835, 0.3499", \
            "0.1634, 0.2008, 0.3672", \
            "0.2402, 0.2776, 0.444");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1307, 0.1768, 0.3816", \
            "0.1451, 0.1912, 0.396", \
            "0.2091, 0.2552, 0.46");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1461, 0.1835, 0.3499", \
            "0.1634, 0.2008, 0.3672", \
            "0.2402, 0.2776, 0.444");
        }
      }
    }
  }
}
