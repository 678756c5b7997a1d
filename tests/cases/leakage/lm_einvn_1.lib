/* Hand-written leakage states of lm_einvn_1 at tt (1.2 V), a disabled output floating */
library (leakage_case_einvn) {
  leakage_power_unit : "1pW";
  cell (lm_einvn_1) {
    cell_leakage_power : 122.52;
    leakage_power () {
      when : "!A&!TE_B";
      value : 118.8;
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 193.88;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 77.652;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 99.732;
    }
  }
}
