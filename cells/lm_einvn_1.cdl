* lm_einvn_1: three-state inverter, active-low enable
.SUBCKT lm_einvn_1 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 te TE_B VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP0 te TE_B VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN1A n1a A VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN2A Z te n1a VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN1B n1b A VSS VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN2B Z te n1b VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MP1A p1a A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2A Z TE_B p1a VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1B p1b A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2B Z TE_B p1b VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
