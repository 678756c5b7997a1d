* lm_pullup_1: NMOS pull-down with an always-on PMOS whose gate is tied to VSS
.SUBCKT lm_pullup_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
.ENDS
