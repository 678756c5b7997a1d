* lm_mux4_case: 4-input multiplexer
.SUBCKT lm_mux4_case A0 A1 A2 A3 S0 S1 X VDD VSS
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I X:O VDD:B VSS:B
MN0 s0_low S0 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 s0_low S0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 n0 A0 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 low s0_low n0 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 p0 A0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 low S0 p0 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN3 n1 A1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 low S0 n1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP3 p1 A1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP4 low s0_low p1 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN5 s0_high S0 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP5 s0_high S0 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN6 n2 A2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7 high s0_high n2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP6 p2 A2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP7 high S0 p2 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN8 n3 A3 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN9 high S0 n3 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP8 p3 A3 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP9 high s0_high p3 VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN10 s1_bar S1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP10 s1_bar S1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN11 mid s1_bar low VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP11 mid S1 low VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN12 mid S1 high VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP12 mid s1_bar high VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN13 X mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP13 X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
