* lm_mux2x2_case: 2-input multiplexer, output inverter as two single-finger pairs
.SUBCKT lm_mux2x2_case A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 s_bar S VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 s_bar S VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 n0 A0 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 mid s_bar n0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 p0 A0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 mid S p0 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 n1 A1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 mid S n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP4 mid s_bar p1 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN5A X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5B X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5A X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP5B X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
