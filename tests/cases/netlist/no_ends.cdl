* lm_case_inv: the .ENDS is missing
.SUBCKT lm_case_inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
