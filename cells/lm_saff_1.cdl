* lm_saff_1: sense-amplifier flip-flop
.SUBCKT lm_saff_1 CLK D Q QN VDD VSS
*.PININFO CLK:I D:I Q:O QN:O VDD:B VSS:B
MN0 d_bar D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 d_bar D VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP1 set_bar CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2 reset_bar CLK VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP3 set_bar reset_bar VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4 reset_bar set_bar VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN1 set_bar reset_bar left VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN2 reset_bar set_bar right VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN3 left D foot VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN4 right d_bar foot VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN5 left VDD right VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN6 foot CLK VSS VSS sg13_lv_nmos m=1 w=1.20u l=0.13u ng=2
MN7 set set_bar VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP5 set set_bar VDD VDD sg13_lv_pmos m=1 w=0.65u l=0.13u ng=1
MN8 reset reset_bar VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP6 reset reset_bar VDD VDD sg13_lv_pmos m=1 w=0.65u l=0.13u ng=1
MP7 Q set_bar VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN9 Q reset VSS VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MP8 q_up QN VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP9 Q reset q_up VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN10 Q set_bar q_down VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN11 q_down QN VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP10 QN reset_bar VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN12 QN set VSS VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MP11 qn_up Q VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP12 QN set qn_up VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN13 QN reset_bar qn_down VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN14 qn_down Q VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
