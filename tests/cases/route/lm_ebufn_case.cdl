* lm_ebufn_case: three-state buffer, active-low enable
.SUBCKT lm_ebufn_case A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 te TE_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 te TE_B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 a_bar A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 a_bar A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN2A n2a a_bar VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3A Z te n2a VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2B n2b a_bar VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3B Z te n2b VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2A p2a a_bar VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3A Z TE_B p2a VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2B p2b a_bar VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3B Z TE_B p2b VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
