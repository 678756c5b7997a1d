* lm_xor2_case: pass-gate exclusive OR
.SUBCKT lm_xor2_case A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 a_bar A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 a_bar A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 b_bar B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP1 b_bar B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN2 mid B A VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP2 mid b_bar A VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN3 mid b_bar a_bar VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP3 mid B a_bar VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN4 X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
