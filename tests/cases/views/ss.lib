/* Liberty made for the view writer's tests: the four central cells at ss, slower than tt with overlapping ranges. Each delay and pulse width is 1.6 times the tt entry plus 0.02 ns */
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
  cell (lm_einvn_1) {
    area : 18.144;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0744, 0.1176, 0.3096", \
            "0.0888, 0.132, 0.324", \
            "0.1528, 0.196, 0.388");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.06544, 0.1, 0.2536", \
            "0.07984, 0.1144, 0.268", \
            "0.1438, 0.1784, 0.332");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1064, 0.1496, 0.3416", \
            "0.1208, 0.164, 0.356", \
            "0.1848, 0.228, 0.42");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.09744, 0.132, 0.2856", \
            "0.1118, 0.1464, 0.3", \
            "0.1758, 0.2104, 0.364");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0776, 0.08048, 0.09328", \
            "0.08912, 0.092, 0.1048", \
            "0.1403, 0.1432, 0.156");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0856, 0.08848, 0.1013", \
            "0.09712, 0.1, 0.1128", \
            "0.1483, 0.1512, 0.164");
        }
      }
    }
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
          values ("0.1386, 0.1832, 0.3816", \
            "0.153, 0.1976, 0.396", \
            "0.217, 0.2616, 0.46");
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
          values ("0.148, 0.18, 0.276", \
            "0.148, 0.18, 0.276", \
            "0.148, 0.18, 0.276");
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
