/* Liberty made for the view writer's tests: the four central cells at tt. Each delay is base + a * load + b * slew */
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
          values ("0.0442, 0.073, 0.201", \
            "0.0532, 0.082, 0.21", \
            "0.0932, 0.122, 0.25");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0538, 0.0772, 0.1812", \
            "0.0646, 0.088, 0.192", \
            "0.1126, 0.136, 0.24");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0462, 0.075, 0.203", \
            "0.0552, 0.084, 0.212", \
            "0.0952, 0.124, 0.252");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0558, 0.0792, 0.1832", \
            "0.0666, 0.09, 0.194", \
            "0.1146, 0.138, 0.242");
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
          values ("0.0642, 0.093, 0.221", \
            "0.0732, 0.102, 0.23", \
            "0.1132, 0.142, 0.27");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0738, 0.0972, 0.2012", \
            "0.0846, 0.108, 0.212", \
            "0.1326, 0.156, 0.26");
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
          values ("0.0692, 0.098, 0.226", \
            "0.0782, 0.107, 0.235", \
            "0.1182, 0.147, 0.275");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0788, 0.1022, 0.2062", \
            "0.0896, 0.113, 0.217", \
            "0.1376, 0.161, 0.265");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0692, 0.098, 0.226", \
            "0.0782, 0.107, 0.235", \
            "0.1182, 0.147, 0.275");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0788, 0.1022, 0.2062", \
            "0.0896, 0.113, 0.217", \
            "0.1376, 0.161, 0.265");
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
          values ("0.034, 0.061, 0.181", \
            "0.043, 0.07, 0.19", \
            "0.083, 0.11, 0.23");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0284, 0.05, 0.146", \
            "0.0374, 0.059, 0.155", \
            "0.0774, 0.099, 0.195");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.054, 0.081, 0.201", \
            "0.063, 0.09, 0.21", \
            "0.103, 0.13, 0.25");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0484, 0.07, 0.166", \
            "0.0574, 0.079, 0.175", \
            "0.0974, 0.119, 0.215");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.036, 0.0378, 0.0458", \
            "0.0432, 0.045, 0.053", \
            "0.0752, 0.077, 0.085");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.041, 0.0428, 0.0508", \
            "0.0482, 0.05, 0.058", \
            "0.0802, 0.082, 0.09");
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
          values ("0.0741, 0.102, 0.226", \
            "0.0831, 0.111, 0.235", \
            "0.1231, 0.151, 0.275");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0635, 0.086, 0.186", \
            "0.0725, 0.095, 0.195", \
            "0.1125, 0.135, 0.235");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0761, 0.104, 0.228", \
            "0.0851, 0.113, 0.237", \
            "0.1251, 0.153, 0.277");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.0655, 0.088, 0.188", \
            "0.0745, 0.097, 0.197", \
            "0.1145, 0.137, 0.237");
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
          values ("0.08, 0.1, 0.16", \
            "0.08, 0.1, 0.16", \
            "0.08, 0.1, 0.16");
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
