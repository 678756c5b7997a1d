* lm_case_inv: an NMOS of two fingers, w the total width
.SUBCKT lm_case_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
.ENDS
