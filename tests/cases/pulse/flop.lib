/* pulse bench test case: lm_saff_1 with the parts that the bench reads, rise and fall tables apart */
library (pulse_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (lm_saff_1) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.0966, 0.6408");
          values ("0.2, 0.25, 0.5");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.0966, 0.6408");
          values ("0.6, 0.7, 1.1");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (delay_2x2) {
          index_1 ("0.0966, 0.6408");
          index_2 ("0.18, 0.3");
          values ("1.0, 1.6", "1.1, 1.7");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0966, 0.6408");
          index_2 ("0.18, 0.3");
          values ("0.7, 1.2", "0.8, 1.3");
        }
      }
    }
    pin (QN) {
      direction : output;
      max_capacitance : 0.25;
    }
  }
}
