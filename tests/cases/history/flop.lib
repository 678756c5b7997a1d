/* history bench test case: lm_saff_1 clock-to-output tables, each output and edge apart */
library (history_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (lm_saff_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t) {
          index_1 ("0.0966, 0.6408");
          index_2 ("0.0078, 0.3");
          values ("0.45, 1.6", "0.58, 1.7");
        }
        cell_fall (t) {
          index_1 ("0.0966, 0.6408");
          index_2 ("0.0078, 0.3");
          values ("0.42, 1.4", "0.56, 1.5");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t) {
          index_1 ("0.0966, 0.6408");
          index_2 ("0.0078, 0.3");
          values ("0.55, 1.8", "0.69, 1.9");
        }
        cell_fall (t) {
          index_1 ("0.0966, 0.6408");
          index_2 ("0.0078, 0.3");
          values ("0.36, 1.3", "0.51, 1.4");
        }
      }
    }
  }
}
