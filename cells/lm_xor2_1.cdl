* lm_xor2_1: 2-input exclusive OR, pass-gate core, buffered output
.SUBCKT lm_xor2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 a_bar A VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP0 a_bar A VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN1 mid B A VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP1 mid B a_bar VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN2 mid A B VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP2 mid a_bar B VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN3 X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
