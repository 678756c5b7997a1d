* lm_widestep_1: lm_mux2_1 with MN4 at 0.80u, a device wider than its stack neighbours
.SUBCKT lm_widestep_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 sb S VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP0 sb S VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN1 n0 A0 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MN2 mid sb n0 VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP1 p0 A0 VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MP2 mid S p0 VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN3 n1 A1 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MN4 mid S n1 VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MP3 p1 A1 VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MP4 mid sb p1 VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN5 X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
