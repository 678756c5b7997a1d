/* step bench test case: lm_mux2_1 S to X in both side states, the two arcs apart */
library (step_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (lm_mux2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "S";
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.2, 1.5", "0.52, 1.8");
        }
        cell_fall (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.18, 1.1", "0.49, 1.4");
        }
        rise_transition (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.03, 1.2", "0.0371, 1.2");
        }
        fall_transition (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.04, 0.9", "0.0412, 0.9");
        }
      }
      timing () {
        related_pin : "S";
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.21, 1.5", "0.51, 1.8");
        }
        cell_fall (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.19, 1.1", "0.48, 1.4");
        }
        rise_transition (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.03, 1.2", "0.0384, 1.2");
        }
        fall_transition (t) {
          index_1 ("0.0966, 2.5074");
          index_2 ("0.001, 0.3");
          values ("0.04, 0.9", "0.0413, 0.9");
        }
      }
    }
  }
}
