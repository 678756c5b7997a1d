* lm_saff_1: sense-amplifier flip-flop
.SUBCKT lm_saff_1 CLK D Q QN VDD VSS
*.PININFO CLK:I D:I Q:O QN:O VDD:B VSS:B
MN0 d_bar D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 d_bar D VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP1 set_bar CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2 reset_bar CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP5 left CLK set_bar VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP6 right CLK reset_bar VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP3 set_bar reset_bar VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4 reset_bar set_bar VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN1 set_bar reset_bar left VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN2 reset_bar set_bar right VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN3 left D foot VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN4 right d_bar foot VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN5 left VDD right VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN6 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.20u l=0.13u ng=2
MP7 q_latch set_bar VDD VDD sg13_lv_pmos m=1 w=0.85u l=0.13u ng=1
MP8 q_latch qn_latch VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN7 q_latch set_bar q_stack VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN8 q_stack qn_latch VSS VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MP9 qn_latch reset_bar VDD VDD sg13_lv_pmos m=1 w=0.85u l=0.13u ng=1
MP10 qn_latch q_latch VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN9 qn_latch reset_bar qn_stack VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN10 qn_stack q_latch VSS VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MP11 Q qn_latch VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN11 Q qn_latch VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP12 QN q_latch VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN12 QN q_latch VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
