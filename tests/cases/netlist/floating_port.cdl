* lm_case_inv: port B reaches no device
.SUBCKT lm_case_inv A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
.ENDS
