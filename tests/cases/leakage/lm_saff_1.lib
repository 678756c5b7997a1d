/* Hand-written leakage states of lm_saff_1 at tt (1.2 V), over CLK, D and the stored IQ,
   in several of Liberty's ways of writing a condition */
library (leakage_case_saff) {
  leakage_power_unit : "1nW";
  cell (lm_saff_1) {
    cell_leakage_power : 0.31945;
    leakage_power () {
      when : "!CLK&!D&!IQ";
      value : 0.24623;
    }
    leakage_power () {
      when : "!CLK !D IQ";
      value : 0.24623;
    }
    leakage_power () {
      when : "!CLK*D*IQN";
      value : 0.2704;
    }
    leakage_power () {
      when : "(!CLK)&D&IQ";
      value : 0.2704;
    }
    leakage_power () {
      when : "CLK&!D&!IQ";
      value : 0.36852;
    }
    leakage_power () {
      when : "CLK&D'&IQ";
      value : 0.36852;
    }
    leakage_power () {
      when : "CLK&D&!IQ";
      value : 0.39268;
    }
    leakage_power () {
      when : "CLK&D&!IQN";
      value : 0.39268;
    }
  }
}
