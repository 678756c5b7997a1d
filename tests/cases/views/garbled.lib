/* Liberty made for the tests: cut off inside a cell */
library (garbled) {
  time_unit : "1ns";
  cell (lm_xor2_1) {
    pin (X) {
      direction : output;
