/* Hand-written rise delays of lm_mux2_1 in picoseconds over femtofarads: a slope of 2.8 ps/fF */
library (leakage_case_drive) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (lm_mux2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "S";
        cell_rise (delay) {
          index_1 ("18.6, 96.6, 329.4");
          index_2 ("1, 23.4, 64.8, 180, 300");
          values ("30, 92.72, 208.64, 531.2, 867.2", \
                  "52.8, 115.52, 231.44, 554, 890", \
                  "90, 152.72, 268.64, 591.2, 927.2");
        }
      }
    }
  }
}
