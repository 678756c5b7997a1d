* lm_saff_1 stand-in for the netlist comparison of the block_timing bench
.subckt lm_saff_1 CLK D Q QN VDD VSS
X0 d_bar D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X1 foot d_bar right VSS sg13_lv_nmos w=0.6u l=0.13u
.ends lm_saff_1
