* lm_einvn_stack_case: three-state inverter, two-finger stack
.SUBCKT lm_einvn_stack_case A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 te TE_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 te TE_B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN2 Z te n1 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP2 Z TE_B p1 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
