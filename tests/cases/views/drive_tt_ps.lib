/* Liberty made for the drive tests: time in ps, load in pF, so a slope of 2950 ps/pF is 2.95 ns/pF */
library (drive_tt) {
  time_unit : "1ps";
  capacitive_load_unit (1, pf);
  cell (lm_einvn_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("32.95, 59.5, 177.5", \
            "42.95, 69.5, 187.5", \
            "82.95, 109.5, 227.5");
        }
      }
    }
  }
  cell (lm_xor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("53.4, 84, 220", \
            "63.4, 94, 230", \
            "103.4, 134, 270");
        }
      }
    }
  }
  cell (lm_mux2_1) {
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A0";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("42.3, 63, 155", \
            "52.3, 73, 165", \
            "92.3, 113, 205");
        }
      }
    }
  }
}
