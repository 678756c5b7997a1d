* lm_mux2_1 stand-in for the netlist comparison of the block_timing bench
.subckt lm_mux2_1 A0 A1 S X VDD VSS
X0 X s_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends lm_mux2_1
