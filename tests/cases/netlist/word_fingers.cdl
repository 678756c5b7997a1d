* lm_case_inv: a finger count that is not a number
.SUBCKT lm_case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=x
.ENDS
